"""CTLE noise contributors"""
import importlib.machinery
import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
loader = importlib.machinery.SourceFileLoader("ctle_noise", str(ROOT / "tools" / "ctle_noise"))
spec = importlib.util.spec_from_loader("ctle_noise", loader)
noise = importlib.util.module_from_spec(spec)
loader.exec_module(noise)

# a printed noise plot: an OSDI transistor whose own total is not the sum of its generators, a
# resistor whose generator names hold spaces, a top-level resistor, and one flicker name twice
PLOT = """inoise_total = 5.8344562305e-02
inoise_total_n.xmf.xgmpn.nsg13_lv_nmos_idid = 1.0e-02
onoise_total = 5.0990195136e-04
onoise_total_n.xmf.xgmpn.nsg13_lv_nmos = 5.2086923226e-03
onoise_total_n.xmf.xgmpn.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xmf.xgmpn.nsg13_lv_nmos_flicker = 1.0e-04
onoise_total_n.xmf.xgmpn.nsg13_lv_nmos_idid = 2.0e-04
onoise_total_n.xmf.xgmpn.nsg13_lv_nmos_igig = 2.0e-04
onoise_total_n.xhf.xshdp.xsrc.nsg13_lv_pmos = 9.0e-03
onoise_total_n.xhf.xshdp.xsrc.nsg13_lv_pmos_idid = 4.0e-04
onoise_total_n.xbuf.xrln.nr1 = 2.9e-03
onoise_total_n.xbuf.xrln.nr1_body thermal noise = 1.0e-04
onoise_total_n.xbuf.xrln.nr1_end 1 resistance thermal noise = 0.0e+00
onoise_total_rsp = 0.0
onoise_total_rsp_thermal = 0.0
onoise_total_rsp_1overf = 0.0
"""


def test_known_plot_ranks_devices_in_power():
    entries, total = noise.read_generators(PLOT)
    assert total == pytest.approx(5.0990195136e-4)
    ranked = noise.contributors(entries, total)
    assert [device for device, _ in ranked[:3]] == ["xhf.xshdp.xsrc", "xmf.xgmpn", "xbuf.xrln"]
    assert dict(ranked)["xmf.xgmpn"] == pytest.approx(3e-4)
    assert dict(ranked)["xbuf.xrln"] == pytest.approx(1e-4)
    assert noise.block_of("xmf.xgmpn") == "ctle_mf" and noise.block_of("rsp") == "source"
    blocks = dict(noise.block_totals(ranked))
    assert blocks["ctle_hf"] == pytest.approx(4e-4)
    assert math.sqrt(sum(value ** 2 for value in blocks.values())) == pytest.approx(total)


def test_ranking_does_not_follow_the_printed_order():
    lines = PLOT.splitlines()
    header, body = lines[:3], lines[3:]
    entries, total = noise.read_generators("\n".join(header + body[::-1]))
    assert [device for device, _ in noise.contributors(entries, total)[:3]] == \
        ["xhf.xshdp.xsrc", "xmf.xgmpn", "xbuf.xrln"]


def test_device_of_a_flattened_instance():
    assert noise.device_of("n.xmf.xshinp.xsrc.nsg13_lv_pmos") == "xmf.xshinp.xsrc"
    assert noise.device_of("d.xpadp.xesdn.diodevss_2kv") == "xpadp.xesdn"
    assert noise.device_of("rsp") == "rsp"


@pytest.mark.parametrize("plot", [
    PLOT.replace("onoise_total = 5.0990195136e-04\n", ""),
    PLOT.replace("nsg13_lv_nmos_igig = 2.0e-04", "nsg13_lv_nmos_igig = nan"),
    PLOT.replace("onoise_total_rsp = 0.0", "onoise_total_rsp 0.0"),
    ""])
def test_missing_or_garbled_plot_fails(plot):
    with pytest.raises(noise.NoiseError):
        noise.read_generators(plot)


def test_lost_generator_fails_the_sum():
    entries, total = noise.read_generators(PLOT.replace(
        "onoise_total_n.xhf.xshdp.xsrc.nsg13_lv_pmos_idid = 4.0e-04\n", ""))
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.contributors(entries, total)


def test_instance_by_port_name():
    text = ".subckt ctle_buf inp inn outp outn vcm vcms ibn vdd vss\n.ends ctle_buf\n"
    ports = noise.subckt_ports(text, "ctle_buf")
    nodes = {"inp": "a", "inn": "b", "outp": "c", "outn": "d", "vcm": "vcm", "vcms": "vcms", "ibn": "ib",
             "vdd": "vdd", "vss": "0"}
    assert noise.instance("xbuf", "ctle_buf", ports, nodes) == "xbuf a b c d vcm vcms ib vdd 0 ctle_buf\n"
    del nodes["vcms"]
    with pytest.raises(noise.NoiseError, match="vcms"):
        noise.instance("xbuf", "ctle_buf", ports, nodes)
