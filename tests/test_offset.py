"""Offset calibration and trip search tests"""
import importlib.util
import pathlib
import shutil

import pytest

from catrx import offset

ROOT = pathlib.Path(__file__).resolve().parent.parent
COUNT = 3


def linear_slicer(trip0, lsb, level, count=COUNT):
    """Decisions of a noiseless slicer whose trip point is trip0 + trim * lsb, with level at its input."""
    def decide(trim):
        return count if level > trip0 + trim * lsb else 0
    return decide


def load_bench():
    spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# calibration

def test_known_offset_ends_at_the_code_below_the_input():
    # trip points -10 + 2 k mV; 5.3 mV lies between codes 7 and 8, and a tie keeps the lower one
    result = offset.calibrate(linear_slicer(-10e-3, 2e-3, 5.3e-3), COUNT)
    print(f"kept {result.code} after {len(result.steps)} steps")
    assert not result.beyond
    assert (result.low, result.high, result.code) == (7, 8, 7)


def test_search_order_follows_the_logic():
    result = offset.calibrate(linear_slicer(-10e-3, 2e-3, 5.3e-3), COUNT)
    trims = [trim for trim, _ in result.steps]
    assert trims[:4] == [-63, 63, 0, 31]
    assert len(trims) == 2 + 7


@pytest.mark.parametrize("level, side", [(0.2, "above"), (-0.2, "below")])
def test_beyond_range_on_either_side(level, side):
    result = offset.calibrate(linear_slicer(0.0, 1.5e-3, level), COUNT)
    print(f"input {side} the range: kept {result.code}")
    assert result.beyond
    assert len(result.steps) == 2
    assert result.code == -63


def test_end_nearer_half_is_kept():
    # ones counts that fall gradually: code 4 gives 3 of 3, code 5 gives 1 of 3, nearer half
    counts = {trim: 3 if trim <= 4 else (1 if trim == 5 else 0) for trim in range(-63, 64)}
    result = offset.calibrate(counts.get, COUNT)
    assert (result.low, result.high) == (4, 5)
    assert result.code == 5


def test_step_by_step_search_takes_the_same_steps():
    decide = linear_slicer(-10e-3, 2e-3, 5.3e-3)
    search = offset.TrimSearch(COUNT)
    while (trim := search.next_trim()) is not None:
        search.record(decide(trim))
    assert search.result() == offset.calibrate(decide, COUNT)
    with pytest.raises(offset.OffsetError):
        search.record(COUNT)


def test_unfinished_search_has_no_result():
    search = offset.TrimSearch(COUNT)
    search.record(0)
    with pytest.raises(offset.OffsetError):
        search.result()


# final choice between the two ends

@pytest.mark.parametrize("target, kept, residual", [(-0.7e-3, 4, 0.3e-3), (0.2e-3, 5, -0.6e-3)])
def test_end_whose_trip_is_nearer_is_kept(target, kept, residual):
    # trim 4 trips at -1.0 mV and trim 5 at +0.8 mV
    trim, left = offset.nearer_end(target, 4, -1.0e-3, 5, 0.8e-3)
    print(f"target {target * 1e3:+.1f} mV: kept {trim}, residual {left * 1e3:+.2f} mV")
    assert trim == kept
    assert left == pytest.approx(residual)


@pytest.mark.parametrize("target, kept", [(0.5e-3, -3), (-0.5e-3, -2)])
def test_nearer_end_with_trips_falling_with_the_trim(target, kept):
    trim, _ = offset.nearer_end(target, -3, 1.0e-3, -2, -1.0e-3)
    assert trim == kept


def test_exact_tie_keeps_the_lower_trim():
    assert offset.nearer_end(0.0, 7, -1e-3, 8, 1e-3) == (7, 1e-3)


@pytest.mark.parametrize("target, low_trip, high_trip", [
    (float("nan"), -1e-3, 1e-3), (0.0, None, 1e-3), (0.0, -1e-3, "1e-3"), (0.0, -1e-3, float("inf")),
    (2e-3, -1e-3, 1e-3), (0.0, 1e-3, 1e-3), (True, -1e-3, 1e-3)])
def test_missing_or_garbled_trips_fail(target, low_trip, high_trip):
    with pytest.raises(offset.OffsetError):
        offset.nearer_end(target, 4, low_trip, 5, high_trip)


def test_a_decision_that_is_no_count_fails():
    with pytest.raises(offset.OffsetError):
        offset.calibrate(lambda trim: 4, COUNT)
    with pytest.raises(offset.OffsetError):
        offset.calibrate(lambda trim: True, COUNT)


# trip search

def test_trip_search_finds_a_known_trip():
    trip = 3.21e-3
    calls = []

    def decide(volts):
        calls.append(volts)
        return volts > trip

    value, half = offset.find_trip(decide, 0.0, 4e-3, 0.05e-3)
    print(f"trip {value * 1e3:.3f} mV +- {half * 1e3:.3f} mV in {len(calls)} decisions")
    assert abs(value - trip) <= half <= 0.05e-3


@pytest.mark.parametrize("trip", [-0.07, 0.09])
def test_trip_search_reaches_out_from_one_known_side(trip):
    below, above = (None, 0.0) if trip < 0 else (0.0, None)
    value, half = offset.find_trip(lambda v: v > trip, 0.0, 4e-3, 0.5e-3, below, above)
    assert abs(value - trip) <= half


def test_trip_search_beyond_its_limit_fails():
    with pytest.raises(offset.OffsetError):
        offset.find_trip(lambda v: v > 0.8, 0.0, 4e-3, 0.5e-3, limit=0.5)
    with pytest.raises(offset.OffsetError):
        offset.find_trip(lambda v: True, 0.0, 4e-3, 0.5e-3, limit=0.5)


def test_trip_search_with_ones_below_zeros_fails():
    with pytest.raises(offset.OffsetError):
        offset.find_trip(lambda v: v > 0, 0.0, 4e-3, 0.5e-3, below=2e-3, above=1e-3)


# figures

def results(residuals, beyond=()):
    return {code: {"offset_v": 0.01, "residual_v": residual, "trim": 3, "beyond": code in beyond}
            for code, residual in residuals}


@pytest.mark.parametrize("order", [[(0, 0.5e-3), (8, -1.5e-3), (15, 1.0e-3)],
                                   [(15, 1.0e-3), (8, -1.5e-3), (0, 0.5e-3)]])
def test_worst_residual_is_picked_in_either_order(order):
    figures = offset.summary(results(order))
    assert figures["residual_mv"] == pytest.approx(1.5)
    assert figures["beyond_range"] == 0


def test_residual_in_steps_is_the_largest_ratio():
    figures = offset.summary({0: {"offset_v": 0.01, "residual_v": -0.9e-3, "step_v": 1.8e-3, "trim": 3, "beyond": False},
                              8: {"offset_v": 0.01, "residual_v": 0.8e-3, "step_v": 1.0e-3, "trim": 2, "beyond": False}})
    assert figures["residual_mv"] == pytest.approx(0.9)
    assert figures["residual_lsb"] == pytest.approx(0.8)


def test_a_code_beyond_range_leaves_the_residual_out():
    figures = offset.summary(results([(0, 0.5e-3), (8, 5e-3)], beyond={8}))
    assert figures["beyond_range"] == 1
    assert figures["residual_mv"] == pytest.approx(0.5)
    assert "residual_code8_mv" not in figures


def test_no_residual_when_no_code_calibrates():
    figures = offset.summary(results([(0, 0.5e-3)], beyond={0}))
    assert figures["beyond_range"] == 1
    assert "residual_mv" not in figures
    with pytest.raises(offset.OffsetError):
        offset.summary({})


# ngspice output

def test_values_are_read():
    text = "dq1                 =  1.199961e+00\nc0_outp = 7.5e-01\n"
    assert offset.read_values(text, ["dq1", "c0_outp"]) == {"dq1": pytest.approx(1.199961), "c0_outp": 0.75}


@pytest.mark.parametrize("text", ["", "dq1 = \n", "dq1 = abc\n", "dq1 = nan\n", "dq1 = 1.2.3\n"])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(offset.OffsetError):
        offset.read_values(text, ["dq1"])


def test_same_draws_are_accepted_and_other_draws_fail():
    devices = ["n.xslicer.xm1.nsg13_lv_nmos"]
    first = "@n.xslicer.xm1.nsg13_lv_nmos[delvto] = 1.5e-03\n@n.xslicer.xm1.nsg13_lv_nmos[factuo] = 9.9e-01\n"
    assert offset.same_draws(first, first, devices) == 2
    with pytest.raises(offset.OffsetError):
        offset.same_draws(first, first.replace("1.5e-03", "1.6e-03"), devices)
    with pytest.raises(offset.OffsetError):
        offset.same_draws(first, first.splitlines()[0], devices)


# netlist

NETLIST = """* cells
.subckt unit a b vss w=1u
xm a b vss vss sg13_lv_nmos w={w} l=0.13u
.ends unit
.subckt slicer inp inn q vdd vss
xmi q inp vss vss sg13_lv_nmos w=1u l=0.13u $ input
xu1 q inn vss unit w=2u
+ $ continued
xmp q q vdd vdd sg13_lv_pmos w=1u l=0.13u
rload q vss 1k
.ends slicer
"""


def test_devices_are_named_through_the_hierarchy():
    table = offset.subckts(NETLIST)
    assert table["slicer"]["ports"] == ["inp", "inn", "q", "vdd", "vss"]
    assert offset.mos_devices(table, "slicer", "xs") == [
        "n.xs.xmi.nsg13_lv_nmos", "n.xs.xu1.xm.nsg13_lv_nmos", "n.xs.xmp.nsg13_lv_pmos"]


def test_instance_takes_nodes_by_port_name():
    table = offset.subckts(NETLIST)
    line = offset.instance("xs", "slicer", table, {"inp": "a", "inn": "b", "q": "c", "vdd": "vdd", "vss": "0"})
    assert line == "xs a b c vdd 0 slicer\n"
    with pytest.raises(offset.OffsetError):
        offset.instance("xs", "slicer", table, {"inp": "a"})
    with pytest.raises(offset.OffsetError):
        offset.instance("xs", "latch", table, {})


def test_trim_levels_are_sign_magnitude():
    bench = load_bench()
    assert bench.trim_levels(5, 1.2) == [1.2, 0, 1.2, 0, 0, 0, 0]
    assert bench.trim_levels(-5, 1.2) == [1.2, 0, 1.2, 0, 0, 0, 1.2]
    assert bench.trim_levels(0, 1.2) == [0] * 7
    with pytest.raises(offset.OffsetError):
        bench.trim_levels(64, 1.2)


# ngspice kept open

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_reads_values_and_fails_on_errors(tmp_path):
    (tmp_path / "divider.sp").write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    session = offset.Session("divider.sp", tmp_path, "divider")
    try:
        text = session.command("op\nprint v(b)")
        assert offset.read_values(text, ["v(b)"])["v(b)"] == pytest.approx(0.5)
        with pytest.raises(offset.OffsetError):
            session.command("print v(nowhere)")
    finally:
        session.close()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_that_ends_early_fails(tmp_path):
    (tmp_path / "divider.sp").write_text("* divider\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    session = offset.Session("divider.sp", tmp_path, "divider")
    try:
        with pytest.raises(offset.OffsetError):
            session.command("quit")
    finally:
        session.close()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_paused_transient_resumes_with_altered_source(tmp_path):
    (tmp_path / "rc.sp").write_text("* rc\nv1 a 0 0\nr1 a b 1k\nc1 b 0 1p\n.end\n")
    session = offset.Session("rc.sp", tmp_path, "rc")
    try:
        session.command("stop when time > 10n\ntran 0.1n 40n")
        session.command("alter v1 dc = 1\ndelete all\nstop when time > 30n\nresume")
        text = session.command("meas tran early find v(b) at=9n\nmeas tran late find v(b) at=29n")
        values = offset.read_values(text, ["early", "late"])
        print(f"before the change {values['early']:.4f} V, after {values['late']:.4f} V")
        assert values["early"] == pytest.approx(0.0, abs=1e-6)
        assert values["late"] == pytest.approx(1.0, abs=1e-3)
        with pytest.raises(offset.OffsetError):
            session.command("meas tran beyond find v(b) at=35n")
    finally:
        session.close()
