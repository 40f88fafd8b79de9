"""Crossed-corner figures and tables"""
import importlib.machinery
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
loader = importlib.machinery.SourceFileLoader("crossed_corners", str(ROOT / "tools" / "crossed_corners"))
spec = importlib.util.spec_from_loader("crossed_corners", loader)
crossed = importlib.util.module_from_spec(spec)
loader.exec_module(crossed)

STAGES = [row[0] for row in crossed.RUNS[0][2]]

STAGES_LOG = """ctle_stages: operating point at code 0
vcm_v = 0.602767
i_hf_ua = 409.32
i_mf_ua = 558.767
i_buf_ua = 565.698
i_ctle_ua = 1533.79
cm_out_mv = 0.0191832
gdc                 =  5.971197e+00
g1g_code0 = 11.8749
peak_code0_db = 5.9037
g1g_code15 = 11.7031
peak_code15_db = 16.9168
g1g_min_db = 11.6864
buf_bw_ghz = 2.74486
i_hf_code15_ua = 402.371
"""

LANE_LOG = """lane: training the logic on the model
lane:   ctle_code: 7
ctle_code = 7
bit_errors = 2
bits_checked = 136
eye_height_mv = -21.4
eye_width_ui = 0
"""


def cmfb_log(normal, up, down):
    return (f"cm_error_mv = {normal}\ncm_error_up_mv = {up}\ncm_error_down_mv = {down}\n"
            "loop_gain_db        =  3.625412e+01\nloop_gain_db = 3.6254120000e+01\n"
            "f_unity_mhz = 3.9524110000e+01\nphase_margin_deg = 7.2114800000e+01\nsettle_1mv_ns = 8.01\n")


def result(figures, ok=True, deck="ctle_stages", corner="tt"):
    return dict(deck=deck, corner=corner, ok=ok, seconds=1.0, figures=figures, errors=[], log="x")


def test_stage_figures_read():
    values = crossed.read_figures("ctle_stages", STAGES_LOG, STAGES)
    assert values["i_hf_ua"] == pytest.approx(409.32)
    assert values["g1g_min_db"] == pytest.approx(11.6864)
    assert values["buf_bw_ghz"] == pytest.approx(2.74486)
    assert values["gdc"] == pytest.approx(5.971197)


def test_worst_cm_error_keeps_its_sign_in_either_order():
    assert crossed.figures("ctle_mf_cmfb", cmfb_log(-25.0, 3.0, 10.0))["cm_worst_mv"] == -25.0
    assert crossed.figures("ctle_buf_cmfb", cmfb_log(3.0, 10.0, -25.0))["cm_worst_mv"] == -25.0
    assert crossed.figures("ctle_buf_cmfb", cmfb_log(-3.0, 12.0, 4.0))["cm_worst_mv"] == 12.0


def test_hf_loop_takes_the_lower_margin_of_either_code():
    first = "code 0: cm_err_mv 3.2, loop gain 42.4 dB, crossover 5.26e7 Hz, phase margin 59.8 deg\n"
    second = "code 15: cm_err_mv -6.7, loop gain 45.8 dB, crossover 6.49e7 Hz, phase margin 16.0 deg\n"
    for log in (first + second, second + first):
        values = crossed.figures("ctle_hf_cmfb", log)
        assert values["phase_margin_deg"] == 16.0
        assert values["loop_gain_db"] == 42.4
        assert values["cm_err_mv"] == -6.7
        assert values["crossover_mhz"] == pytest.approx(52.6)


def test_garbled_log_names_the_missing_figures():
    garbled = STAGES_LOG.replace("g1g_min_db = 11.6864", "g1g_min_db = nan").replace("i_mf_ua", "i_mf")
    with pytest.raises(crossed.FigureError, match=r"ctle_stages: no i_mf_ua, g1g_min_db in the log"):
        crossed.read_figures("ctle_stages", garbled, STAGES)
    with pytest.raises(crossed.FigureError, match="log is empty"):
        crossed.read_figures("ctle_stages", "", STAGES)


def test_finish_marks_exit_status_and_missing_figures(tmp_path):
    where = crossed.ROOT / "build" / "x.out"
    good = crossed.finish("ctle_stages", "tt", 0, STAGES_LOG, STAGES, 1.0, where)
    assert good["ok"] and not good["errors"]
    crashed = crossed.finish("ctle_stages", "tt", 1, STAGES_LOG, STAGES, 1.0, where)
    assert not crashed["ok"] and crashed["errors"] == ["exit status 1"]
    short = crossed.finish("ctle_stages", "tt", 0, STAGES_LOG.replace("buf_bw_ghz", "bw"), STAGES, 1.0, where)
    assert not short["ok"] and "no buf_bw_ghz" in short["errors"][0]
    assert short["figures"]["i_hf_ua"] == pytest.approx(409.32)


def test_stage_current_judged_against_tt():
    check = crossed.STAGE_CURRENT
    results = {"tt": result({"i_hf_ua": 400.0}), "slow_cold": result({"i_hf_ua": 130.0}),
               "fast_hot": result({"i_hf_ua": 470.0})}
    assert crossed.judge(results, "slow_cold", "i_hf_ua", check) == ("**130 (x0.33)**", True)
    assert crossed.judge(results, "fast_hot", "i_hf_ua", check) == ("470 (x1.18)", False)
    results["fast_hot"]["figures"]["i_hf_ua"] = 490.0
    assert crossed.judge(results, "fast_hot", "i_hf_ua", check)[1]
    verdict = crossed.verdict(results, ["tt", "slow_cold", "fast_hot"], "i_hf_ua", check)
    assert verdict == "misses at slow_cold, fast_hot"


def test_limits_pick_the_failing_side():
    results = {"tt": result({"g1g_min_db": 11.7}), "slow_cold": result({"g1g_min_db": -6.4})}
    assert crossed.judge(results, "tt", "g1g_min_db", crossed.at_least(6)) == ("11.7", False)
    assert crossed.judge(results, "slow_cold", "g1g_min_db", crossed.at_least(6)) == ("**-6.4**", True)
    results = {"tt": result({"cm_worst_mv": -25.0})}
    assert crossed.judge(results, "tt", "cm_worst_mv", crossed.magnitude_at_most(20))[1]


def test_failed_run_is_an_error_never_a_blank():
    results = {"tt": result({"i_hf_ua": 400.0}), "slow_cold": result({}, ok=False)}
    assert crossed.judge(results, "slow_cold", "i_hf_ua", crossed.STAGE_CURRENT)[0] == "error"
    results["slow_cold"] = result({"i_hf_ua": 380.0}, ok=False)
    assert crossed.judge(results, "slow_cold", "i_hf_ua", crossed.STAGE_CURRENT)[0] == "380 (x0.95) (error)"
    assert "run error at slow_cold" in crossed.verdict(results, ["tt", "slow_cold"], "i_hf_ua", crossed.STAGE_CURRENT)


def test_lane_table_rows():
    values = crossed.read_figures("lane", LANE_LOG, crossed.LANE_FIGURES)
    results = {"slow_cold": result(values, deck="lane", corner="slow_cold"),
               "fast_hot": result({}, ok=False, deck="lane", corner="fast_hot")}
    text = crossed.lane_table(results, ["slow_cold", "fast_hot"])
    assert ("| bit errors / bits checked | **2 / 136** | error | 0 / >= 127 | run error at fast_hot; "
            "no figure at fast_hot; misses at slow_cold |") in text
    assert "| CTLE code found by the logic | 7 | error | 4 to 11 |" in text
    assert "**-21.4**" in text
    assert "not run" not in text
    skipped = crossed.lane_table(None, ["slow_cold", "fast_hot"])
    assert skipped.count("not run (--no-lane)") == 2


def test_main_exits_non_zero_when_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)

    def fake_deck(deck, corner, names, slots, order):
        log = STAGES_LOG if corner == "tt" else STAGES_LOG.replace("g1g_min_db = 11.6864\n", "")
        return crossed.finish(deck.stem, corner, 0, log, names, 1.0, crossed.ROOT / "x.out")

    monkeypatch.setattr(crossed, "run_deck", fake_deck)
    status = crossed.main(["--decks", "ctle_stages", "--corners", "slow_cold", "--no-lane", "--jobs", "2"])
    table = (tmp_path / "table.md").read_text()
    assert status == 1
    assert "no figure at slow_cold" in table
    assert "not run (--no-lane)" in table

    def good_deck(deck, corner, names, slots, order):
        return crossed.finish(deck.stem, corner, 0, STAGES_LOG, names, 1.0, crossed.ROOT / "x.out")

    monkeypatch.setattr(crossed, "run_deck", good_deck)
    assert crossed.main(["--decks", "ctle_stages", "--corners", "slow_cold", "--no-lane"]) == 0


def test_arguments_reject_unknown_names():
    with pytest.raises(SystemExit):
        crossed.parse_arguments(["--corners", "nokit_cold"])
    with pytest.raises(SystemExit):
        crossed.parse_arguments(["--decks", "ctle_nothing"])
    with pytest.raises(SystemExit):
        crossed.parse_arguments(["--decks", "", "--no-lane"])
    args = crossed.parse_arguments(["--corners", "slow_cold,tt", "--no-lane"])
    assert args.corners == ["tt", "slow_cold"] and args.no_lane


def test_slots_follow_the_queue_and_a_lane_takes_two():
    import threading
    slots = crossed.Slots(2)
    started, running, peak = [], [0], [0]
    lock = threading.Lock()

    def job(order, count):
        with slots.hold(count, order):
            with lock:
                started.append(order)
                running[0] += count
                peak[0] = max(peak[0], running[0])
            threading.Event().wait(0.02)
            with lock:
                running[0] -= count

    jobs = [(0, 2), (1, 1), (2, 1), (3, 2), (4, 1)]
    threads = [threading.Thread(target=job, args=item) for item in reversed(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert started == [0, 1, 2, 3, 4]
    assert peak[0] == 2


def test_a_crashed_job_is_a_failed_run():
    def broken(order):
        raise OSError("no such file: ngrun")

    found = crossed.guarded(broken, "ctle_stages", "slow_cold", 3)
    assert not found["ok"] and found["figures"] == {}
    assert found["errors"] == ["OSError: no such file: ngrun"]


def test_lane_netlist_swaps_in_the_extracted_leaf(tmp_path):
    drawn = tmp_path / "ctle_hf.spice"
    drawn.write_text(".subckt ctle_hf a b\n* extracted\n.ends ctle_hf\n")
    path = crossed.lane_netlist(tmp_path / "cells.spice", {"ctle_hf": drawn})
    text = path.read_text()
    assert "* extracted" in text
    assert "ctle_hf_seg" not in text
    assert ".subckt slicer" in text and ".subckt ctle_mf" in text
    assert text.count(".subckt ctle_hf ") == 1


def test_lane_netlist_without_the_extraction_names_the_step(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff run signoff/ctle_hf.toml"):
        crossed.lane_netlist(tmp_path / "cells.spice", {"ctle_hf": tmp_path / "absent.spice"})


def test_lane_netlist_names_a_missing_schematic_as_such(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError, match="schematic .* is missing") as error:
        crossed.lane_netlist(tmp_path / "cells.spice", {})
    assert "signoff run" not in str(error.value)
