"""Deserialiser margin tool"""
import importlib.machinery
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
loader = importlib.machinery.SourceFileLoader("deser_margins", str(ROOT / "tools" / "deser_margins"))
spec = importlib.util.spec_from_loader("deser_margins", loader)
margins = importlib.util.module_from_spec(spec)
loader.exec_module(margins)

HEADER = "code,ckd_delay_ps,ckd_to_ckdb_ps,ckd_to_cke_ps,cke_to_ckeb_ps"
TCQ_LOG = """trip_mv_5mv_pos63 = 105.2
tcq_max_ps_5mv_pos63 = 367.0
tcq_max_ps_5mv_neg63 = 363.0
tcq_min_ps_300mv = 180.5
tcq_max_ps_300mv = 190.0
"""


def spacing_rows(ckdb, ckeb, cke=250.0):
    return [HEADER] + [f"{code},{code * 15.6:.4f},{ckdb[code]:.4f},{cke:.4f},{ckeb[code]:.4f}"
                       for code in range(64)]


def write(tmp_path, lines):
    path = tmp_path / "spacing.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spacing_takes_the_shortest_code(tmp_path):
    ckdb = np.full(64, 455.0)
    ckdb[17] = 447.5
    ckeb = np.full(64, 452.0)
    ckeb[40] = 448.0
    found = margins.read_spacing(write(tmp_path, spacing_rows(ckdb, ckeb)))
    assert found["ckdb_delay"] == pytest.approx(447.5) and found["ckdb_code"] == 17
    assert found["ckeb_delay"] == pytest.approx(448.0) and found["ckeb_code"] == 40
    assert found["cke_delay"] == pytest.approx(250.0)


def test_spacing_worst_in_either_order(tmp_path):
    ckdb = np.linspace(447.0, 457.0, 64)
    first = margins.read_spacing(write(tmp_path, spacing_rows(ckdb, ckdb)))
    last = margins.read_spacing(write(tmp_path, spacing_rows(ckdb[::-1], ckdb[::-1])))
    assert first["ckdb_delay"] == last["ckdb_delay"] == pytest.approx(447.0)
    assert first["ckdb_code"] == 0 and last["ckdb_code"] == 63


@pytest.mark.parametrize("edit", [lambda rows: rows[:-1], lambda rows: rows[1:],
                                  lambda rows: rows[:5] + ["5,78.0,nan,250.0,452.0"] + rows[6:],
                                  lambda rows: rows[:5] + ["5,78.0,4.5.2,250.0,452.0"] + rows[6:],
                                  lambda rows: rows[:5] + ["5,78.0,452.0"] + rows[6:]])
def test_garbled_spacing_fails(tmp_path, edit):
    rows = spacing_rows(np.full(64, 452.0), np.full(64, 452.0))
    with pytest.raises(margins.FigureError):
        margins.read_spacing(write(tmp_path, edit(rows)))


def test_missing_spacing_fails(tmp_path):
    with pytest.raises(margins.FigureError):
        margins.read_spacing(tmp_path / "spacing.csv")


def test_rise_time_of_a_ramp():
    t = np.arange(0, 10e-9, 1e-12)
    phase = (t % 1e-9) / 1e-9
    # rise linearly over 200 ps, high until 500 ps, fall over 200 ps
    v = np.clip(np.minimum(phase / 0.2, (0.9 - phase) / 0.2), 0, 1) * 1.2
    assert margins.rise_time(t, v, 1.2) * 1e12 == pytest.approx(120.0, abs=0.5)


def test_rise_time_without_edges_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(margins.FigureError):
        margins.rise_time(t, np.zeros_like(t), 1.2)


def test_slicer_extremes_in_either_order():
    assert margins.slicer_extremes(TCQ_LOG) == pytest.approx((367.0, 180.5))
    swapped = TCQ_LOG.replace("367.0", "TMP").replace("363.0", "367.0").replace("TMP", "363.0")
    assert margins.slicer_extremes(swapped) == pytest.approx((367.0, 180.5))


@pytest.mark.parametrize("log", [TCQ_LOG.replace("tcq_min_ps_300mv = 180.5\n", ""),
                                 TCQ_LOG.replace("363.0", "nan"), TCQ_LOG.replace("367.0", "3.6.7"),
                                 TCQ_LOG + "slicer tcq: a trip point search failed, the trimmed figures above "
                                 "are not valid\n", TCQ_LOG.replace("180.5", "400.0"), ""])
def test_missing_or_garbled_slicer_fails(log):
    with pytest.raises(margins.FigureError):
        margins.slicer_extremes(log)


def margin_log(**changes):
    figures = {"first_stage_ends_ok": 1, "flop_setup_ps": 40.0, "flop_hold_ps": -20.0, "resolution_ps": 2.9}
    for stream in margins.STREAMS:
        figures[f"a_{stream}_setup_slack_ps"] = 150.0
        figures[f"a_{stream}_hold_slack_ps"] = 300.0
    for stage, _, period in margins.STAGES[1:]:
        for stream in margins.STREAMS:
            if stage == "b" and stream != "d0":
                continue
            for side in ("setup", "hold"):
                figures[f"{stage}_{stream}_{side}_window_ps"] = period / 2
                figures[f"{stage}_{stream}_{side}_slack_ps"] = period / 2 - 30.0
    for loop, period in margins.LOOPS:
        for side in ("setup", "hold"):
            figures[f"{loop}_{side}_window_ps"] = period / 2
            figures[f"{loop}_{side}_slack_ps"] = period / 2 - 30.0
    figures.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def test_slack_table_and_misses():
    table = margins.slack_table(margins.read_figures(margin_log(a_d0_setup_slack_ps=81.5,
                                                                c_d1_hold_slack_ps=95.0)))
    assert table["a", "d0"] == pytest.approx((81.5, 300.0))
    assert ("b", "e0") not in table and ("div2", "") in table
    found = margins.misses(table)
    assert [(stage, stream, side) for stage, stream, side, _ in found] == [("a", "d0", "setup"),
                                                                         ("c", "d1", "hold")]


def test_misses_worst_first_in_either_order():
    table = {("a", "d0"): (90.0, 300.0), ("c", "e1"): (300.0, 70.0)}
    reverse = dict(reversed(list(table.items())))
    assert margins.misses(table)[0][:3] == margins.misses(reverse)[0][:3] == ("c", "e1", "hold")


@pytest.mark.parametrize("log", [margin_log(first_stage_ends_ok=0), margin_log(e_d1_hold_window_ps=1e12),
                                 margin_log().replace("w_e1_setup_slack_ps = 1970.0\n", ""),
                                 margin_log(a_e0_hold_slack_ps="nan"), margin_log(o_d0_setup_slack_ps="1.2.3"),
                                 ""])
def test_missing_or_garbled_margin_fails(log):
    with pytest.raises(margins.FigureError):
        margins.slack_table(margins.read_figures(log))


def test_parameters_replaced_once():
    deck = ".param td_d0=150p td_flop=150p\n.param ckdb_delay=500p clock_edge=50p\nvx x 0 {ckdb_delay}\n"
    text = margins.set_parameters(deck, {"ckdb_delay": "447.9p", "td_d0": "1p"})
    assert ".param ckdb_delay=447.9p clock_edge=50p" in text and ".param td_d0=1p td_flop=150p" in text
    with pytest.raises(margins.FigureError):
        margins.set_parameters(deck, {"tedge": "100p"})
