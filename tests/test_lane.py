"""Lane bench helpers"""
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

FREQ = np.arange(1, 2001) * 10e6
CENTRE = (lane.UI + lane.TX_EDGE) / 2


def test_pi_code_map_quadrants():
    assert lane.pi_controls(0) == (0, 0, 0)
    assert lane.pi_controls(5) == (0, 0, 5)
    assert lane.pi_controls(16) == (1, 0, 16)
    assert lane.pi_controls(20) == (1, 0, 12)
    assert lane.pi_controls(32) == (1, 1, 0)
    assert lane.pi_controls(40) == (1, 1, 8)
    assert lane.pi_controls(48) == (0, 1, 16)
    assert lane.pi_controls(63) == (0, 1, 1)
    assert lane.pi_controls(64) == lane.pi_controls(0)


def test_pi_steps_move_one_unit_and_flip_at_zero_weight():
    # a select line flips only after the unit step has left its bank with no weight
    for code in range(64):
        sa0, sb0, w0 = lane.pi_controls(code)
        sa1, sb1, w1 = lane.pi_controls(code + 1)
        assert abs(w1 - w0) == 1, code
        if sa0 != sa1:
            assert w1 == 16, f"bank A flips under load at code {code}"
        if sb0 != sb1:
            assert w1 == 0, f"bank B flips under load at code {code}"
        assert not (sa0 != sa1 and sb0 != sb1), code


def test_pulse_eye_flat_channel():
    height, t_opt = lane.pulse_eye(FREQ, np.full(FREQ.size, 0.5 + 0j))
    assert height == pytest.approx(0.8, rel=0.01)
    assert t_opt == pytest.approx(CENTRE, abs=30e-12)


def test_pulse_eye_delay_moves_sample_time():
    delay = 1e-9
    height, t_opt = lane.pulse_eye(FREQ, 0.5 * np.exp(-2j * np.pi * FREQ * delay))
    assert height == pytest.approx(0.8, rel=0.01)
    assert t_opt == pytest.approx(CENTRE + delay, abs=30e-12)


@pytest.mark.parametrize("sign", [+1, -1])
def test_pulse_eye_one_cursor_either_side(sign):
    # a cursor one UI after (post) or before (pre) the main one of 0.5
    h = 0.5 + 0.1 * np.exp(-2j * np.pi * FREQ * sign * lane.UI)
    height, _ = lane.pulse_eye(FREQ, h)
    assert height == pytest.approx(1.6 * (0.5 - 0.1), rel=0.02)


def test_pulse_eye_inverted_channel_reads_closed():
    height, _ = lane.pulse_eye(FREQ, np.full(FREQ.size, -0.5 + 0j))
    assert height < 0


def test_pulse_eye_rejects_bad_input():
    with pytest.raises(ValueError):
        lane.pulse_eye(FREQ[:1], np.array([0.5 + 0j]))
    with pytest.raises(ValueError):
        lane.pulse_eye(FREQ, np.full(FREQ.size - 1, 0.5 + 0j))
    with pytest.raises(ValueError):
        lane.pulse_eye(FREQ, np.full(FREQ.size, np.nan + 0j))


def _clock_sides(text, name):
    # evaluate the bench's B-source expressions of one clock pair with numpy
    lines = {line.split()[0]: line.split("v=", 1)[1] for line in text.splitlines() if line.startswith("bck")}
    t = np.arange(0, 6e-9, 0.1e-12)
    env = {"tanh": np.tanh, "sin": np.sin, "time": t}
    return t, eval(lines[f"bck{name}p"], env), eval(lines[f"bck{name}n"], env)


def test_clock_source_edges_and_phases():
    text = lane.quadrature_clocks()
    t, p, n = _clock_sides(text, "i")
    diff = p - n
    assert np.allclose(p + n, 2 * lane.COMMON_MODE)
    assert abs(diff[t < 0.2e-9]).max() < 1e-3
    late = t > 3e-9
    swing = diff[late].max() - diff[late].min()
    assert swing == pytest.approx(lane.CLOCK_EMF, rel=0.02)
    low, high = diff[late].min() + 0.2 * swing, diff[late].min() + 0.8 * swing
    t_late, d_late = t[late], diff[late]
    t20 = t_late[np.argmax(d_late > low)]
    t80 = t_late[np.argmax(d_late > high)]
    assert t80 - t20 == pytest.approx(80e-12, abs=3e-12)
    rising = t_late[1:][(d_late[:-1] <= 0) & (d_late[1:] > 0)]
    assert (rising[0] - lane.I_CLOCK_RISE) % lane.CLOCK_PERIOD == pytest.approx(0, abs=1e-12)
    tq, pq, nq = _clock_sides(text, "q")
    dq = (pq - nq)[late]
    rising_q = t_late[1:][(dq[:-1] <= 0) & (dq[1:] > 0)]
    assert (rising_q[0] - rising[0]) % lane.CLOCK_PERIOD == pytest.approx(lane.CLOCK_PERIOD / 4, abs=1e-12)


def _scripted_runs(monkeypatch, tmp_path, logs):
    """Replace ngspice by a list of log texts; None stands for a clean run."""
    calls = []

    def fake_run(deck, workdir, name):
        calls.append(deck)
        text = logs[len(calls) - 1]
        (pathlib.Path(workdir) / f"{name}.log").write_text(text or "clean")
        if text is not None:
            raise RuntimeError(text)
        return "clean"

    monkeypatch.setattr(lane.spice, "run", fake_run)
    return calls


@pytest.mark.parametrize("failure", ["Warning: singular matrix:  check node x.an",
                                     "Error: operating point could not be simulated"])
def test_run_deck_moves_to_next_solver(monkeypatch, tmp_path, failure):
    calls = _scripted_runs(monkeypatch, tmp_path, [failure, None])
    assert lane.run_deck("t\nSOLVER_OPTIONS\n.end\n", tmp_path, "scan") == "clean"
    assert lane.SOLVER_TRIES[0] in calls[0]
    assert lane.SOLVER_TRIES[1] in calls[1] and "SOLVER_OPTIONS" not in calls[1]


def test_run_deck_gives_up_after_every_setting(monkeypatch, tmp_path):
    failure = "Warning: singular matrix:  check node x.an"
    calls = _scripted_runs(monkeypatch, tmp_path, [failure] * len(lane.SOLVER_TRIES))
    with pytest.raises(RuntimeError):
        lane.run_deck("t\nSOLVER_OPTIONS\n.end\n", tmp_path, "scan")
    assert len(calls) == len(lane.SOLVER_TRIES)


def test_run_deck_does_not_retry_other_errors(monkeypatch, tmp_path):
    calls = _scripted_runs(monkeypatch, tmp_path, ["Error: unknown subckt: xafe", None])
    with pytest.raises(RuntimeError):
        lane.run_deck("t\nSOLVER_OPTIONS\n.end\n", tmp_path, "scan")
    assert len(calls) == 1


def test_trim_lines_sign_magnitude():
    assert lane.trim_lines(0) == [0, 0, 0, 0, 0, 0, 0]
    assert lane.trim_lines(5) == [1, 0, 1, 0, 0, 0, 0]
    assert lane.trim_lines(-5) == [1, 0, 1, 0, 0, 0, 1]
    assert lane.trim_lines(63) == [1, 1, 1, 1, 1, 1, 0]
    assert lane.trim_lines(-63) == [1, 1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("value", [64, -64, 1.5, True, "3"])
def test_trim_lines_reject_out_of_range(value):
    with pytest.raises(ValueError):
        lane.trim_lines(value)


def test_scan_controls_edge_leads_data_by_sixteen_codes():
    controls = lane.scan_controls(3, 10)
    assert controls["pi_d"] == (0, 0, (1 << 10) - 1)
    assert controls["pi_e"] == (1, 0, (1 << 6) - 1)
    assert controls["trim"] == {"d0": 0, "d1": 0, "e0": 0, "e1": 0}
    lane.check_controls(controls)


def test_control_sources_drive_every_line():
    bench = lane.Lane.__new__(lane.Lane)
    bench.vdd = 1.2
    controls = lane.scan_controls(2, 0)
    controls["trim"]["e1"] = -3
    text = bench.control_sources(controls)
    assert "ven1 en1 0 1.2" in text and "ven2 en2 0 0" in text
    assert "vtre1_0 tre1_0 0 1.2" in text and "vtre1_6 tre1_6 0 1.2" in text and "vtre1_2 tre1_2 0 0" in text
    assert "vwe15 we15 0 1.2" in text and "vwd0 wd0 0 0" in text


@pytest.mark.parametrize("change", [
    {"ctle_code": 16}, {"pi_d": (2, 0, 0)}, {"pi_e": (0, 0, 1 << 16)}, {"trim": {"d0": 0}},
])
def test_check_controls_rejects_bad_sets(change):
    controls = lane.scan_controls(0, 0)
    controls.update(change)
    with pytest.raises(ValueError):
        lane.check_controls(controls)


def test_check_controls_rejects_missing_key():
    controls = lane.scan_controls(0, 0)
    del controls["cal"]
    with pytest.raises(ValueError):
        lane.check_controls(controls)


def test_missing_netlist_stops_before_any_run(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr("sys.argv", ["lane.py", "--stage", "model", "--corner", "tt",
                                     "--netlist", str(tmp_path / "absent.spice"), "--dir", str(tmp_path)])
    with pytest.raises(SystemExit, match="block netlist missing"):
        lane.main()
    assert not any(tmp_path.iterdir())


def _train_model_stage(monkeypatch, tmp_path, state):
    """train_codes at the model stage on synthetic tables, with training and JTOL replaced."""
    from logic import train as logic_train
    from model import jtol, measure_blocks
    from model import tables as table_set

    tables = table_set.synthetic(best_code=3)
    tables["ctle_noise_v"] = np.linspace(1.0e-3, 2.5e-3, 16)
    tables.update(best_code=3, route_check_pct=0.5, trim_bits=7, slicer_load_f=20e-15, slicer_aperture_s=30e-12)
    monkeypatch.setattr(measure_blocks, "measure", lambda *args: dict(tables))
    result = {
        "state": state, "ctle_code": 6, "trim": {"d0": 2, "d1": -1, "e0": 0, "e1": 4},
        "pi_d": {"sa": 1, "sb": 0, "w": (1 << 15) - 1, "code": 17},
        "pi_e": {"sa": 1, "sb": 1, "w": (1 << 4) - 1, "code": 36},
        "loop_code": 20, "data_offset": -3, "margin_centre": -3, "margin_span": 12, "words": 30000,
        "flags": [] if state == "RUN" else ["SEARCH_FAIL"], "limit_reached": False,
        "walk_violations": 0, "unknown_controls": 0,
    }
    monkeypatch.setattr(logic_train, "train", lambda *args, **options: result)
    monkeypatch.setattr(logic_train, "report", lambda result: f"state {result['state']}")
    monkeypatch.setattr(logic_train, "problems", lambda result: [] if result["state"] == "RUN" else ["stopped"])
    points = []

    def report(tables, point, **options):
        points.append(point)
        return {"jtol_uipp": 0.6, "jtol_data_offset": point.data_offset}
    monkeypatch.setattr(jtol, "report", report)
    bench = lane.Lane.__new__(lane.Lane)
    bench.workdir, bench.header, bench.netlist, bench.vdd, bench.corner = tmp_path, None, None, 1.2, "tt"
    bench.channel = "ch14"
    bench.channel_info = {"flight_time_s": 0.0}
    return lane.train_codes(bench, "model"), points


def test_model_stage_runs_jtol_at_the_trained_point(monkeypatch, tmp_path):
    (controls, figures, problems), points = _train_model_stage(monkeypatch, tmp_path, "RUN")
    assert not problems
    assert points == [(6, 20, [2, -1, 0, 4], -3)]
    assert figures["jtol_data_offset"] == -3 and figures["jtol_uipp"] == 0.6
    assert figures["model_ctle_noise_mv"] == pytest.approx(1.6)
    margins = figures["model_margin_early_ui"] + figures["model_margin_late_ui"]
    assert 0 < margins <= figures["model_eye_width_ui"] + 1e-9


def test_model_stage_prints_no_jtol_without_run(monkeypatch, tmp_path, capsys):
    (controls, figures, problems), points = _train_model_stage(monkeypatch, tmp_path, "FAIL")
    assert controls is None and problems
    assert points == []
    assert not any(name.startswith("jtol") for name in figures)
    assert "model_ctle_noise_mv" not in figures
    assert "no JTOL and no jtol_uipp" in capsys.readouterr().out


def test_eye_samples_fold_about_the_centre():
    print("eye samples: a sample at the eye centre folds to 1 UI, 0.2 UI after the next bit's start to 0.4 UI")
    t = np.array([0.0, 1e-9, 1.7e-9, 2e-9, 3e-9])
    wave = {"scale": t, "vin": np.array([0.1, 0.2, -0.3, 0.4, 0.5])}
    eye = {"centre_time": 1.0e-9, "height": 0.2, "width_ui": 0.7}
    phase, v_mv = lane.eye_samples(wave, eye, (0.9e-9, 2.6e-9))
    assert phase == pytest.approx([1.0, 0.4, 1.0])
    assert v_mv == pytest.approx([200.0, -300.0, 400.0])


def test_saved_eye_reads_back(tmp_path):
    t = np.linspace(0, 10e-9, 2001)
    wave = {"scale": t, "vin": 0.1 * np.sin(2 * np.pi * t / lane.UI)}
    eye = {"centre_time": 2e-9, "height": 0.15, "width_ui": 0.6}
    lane.save_eye(tmp_path / "eye.npz", wave, eye, (1e-9, 9e-9), 7, "ch14, tt, CTLE code 7")
    with np.load(tmp_path / "eye.npz") as data:
        assert float(data["height_mv"]) == pytest.approx(150.0)
        assert int(data["ctle_code"]) == 7
        assert str(data["title"]) == "ch14, tt, CTLE code 7"
        assert data["phase_ui"].shape == data["v_mv"].shape and data["phase_ui"].max() < 2.0
