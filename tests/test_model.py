"""Link model tests"""
import json
import types

import numpy as np
import pytest

from catrx import prbs
from model import cdr, eye, jtol, link, measure_blocks
from model import tables as table_set

UI = table_set.UI_S
STEP = UI / 100
TRIMS = {"d0": 0, "d1": 0, "e0": 0, "e1": 0}


def controls(ctle_code=8, cal=False, trim=None, pi_code=0):
    return {"ctle_code": ctle_code, "cal": cal, "trim": dict(TRIMS, **(trim or {})),
            "pi_d": cdr.encode(pi_code), "pi_e": cdr.encode(pi_code + 16)}


def staircase_tables(main_v, post_v, **options):
    """A flat-topped pulse: main_v over its own UI and post_v over the next, per volt of EMF."""
    tables = table_set.synthetic(**options)
    time = np.arange(-200, 400) * STEP
    shape = np.where((time >= -UI / 2) & (time < UI / 2), main_v, 0.0)
    shape += np.where((time >= UI / 2) & (time < 3 * UI / 2), post_v, 0.0)
    tables["pulse_v"] = np.tile(shape, (table_set.CTLE_CODES, 1))
    tables["pulse_start_s"] = float(time[0])
    tables["pulse_step_s"] = STEP
    return table_set.validate(tables)


# tables file

def test_tables_round_trip(tmp_path):
    tables = table_set.synthetic(best_code=5)
    path = table_set.save(tmp_path / "t.npz", tables)
    loaded = table_set.load(path)
    assert loaded["corner"] == "synthetic"
    assert loaded["deser_latency_s"] == tables["deser_latency_s"]
    assert np.array_equal(loaded["pulse_v"], tables["pulse_v"])


def test_tables_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        table_set.load(tmp_path / "none.npz")


def test_tables_garbled_file_fails(tmp_path):
    path = tmp_path / "t.npz"
    path.write_bytes(b"not a table file at all")
    with pytest.raises(table_set.TablesError, match="not a readable"):
        table_set.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("kick_v"), "lack key"),
    (lambda t: t.update(pi_delay_s=np.zeros(63)), "pi_delay_s"),
    (lambda t: t.update(version=3), "version"),
    (lambda t: t.update(pulse_v=np.zeros((15, 10))), "pulse_v"),
    (lambda t: t.update(buf_out_v=np.zeros(3)), "buf_out_v"),
    (lambda t: t.update(ctle_noise_v=np.full(16, np.nan)), "NaN"),
    (lambda t: t.update(version=1, deser_latency_words=2), "version"),
    (lambda t: t.pop("deser_latency_s"), "lack key"),
    (lambda t: t.update(deser_latency_s=2e-9), "deser_latency_s"),
    (lambda t: t.update(deser_latency_s=9.1), "deser_latency_s"),
])
def test_tables_bad_key_fails(tmp_path, change, message):
    tables = table_set.synthetic()
    change(tables)
    with np.errstate(all="ignore"):
        np.savez(tmp_path / "t.npz", **{k: np.asarray(v) for k, v in tables.items()})
    with pytest.raises(table_set.TablesError, match=message):
        table_set.load(tmp_path / "t.npz")


# eye

def test_known_isi_gives_known_eye():
    main, post = 0.25, 0.06
    expected = 2 * table_set.TX_EMF_V * (main - post)
    for sign in (1, -1):
        result = eye.model_eye(staircase_tables(main, sign * post), 8, 0, 0.0)
        print(f"post-cursor {sign * post}: eye {result['height'] * 1e3:.1f} mV, expected {expected * 1e3:.1f}")
        assert result["height"] == pytest.approx(expected, rel=0.01)
        assert result["width_ui"] > 0.9


def test_compression_flattens_the_eye():
    linear = staircase_tables(0.25, 0.0)
    clipped = staircase_tables(0.25, 0.0, compression_v=0.1)
    height = eye.model_eye(clipped, 8, 0, 0.0)["height"]
    assert eye.model_eye(linear, 8, 0, 0.0)["height"] == pytest.approx(0.4, rel=0.01)
    assert height == pytest.approx(2 * 0.1 * np.tanh(2.0), rel=0.01)


@pytest.mark.parametrize("best", [3, 12])
def test_best_code_is_the_widest_eye(best):
    tables = table_set.synthetic(best_code=best)
    assert measure_blocks.best_code(tables) == best


def test_centre_code_follows_the_flight_time():
    early = eye.centre_code(table_set.synthetic(flight_s=0.0), 8)
    late = eye.centre_code(table_set.synthetic(flight_s=125e-12), 8)
    assert (late - early) % 32 == 8


# link model

def test_lines_map_to_the_same_codes_as_the_loop():
    for sa in (0, 1):
        for sb in (0, 1):
            for count in range(17):
                assert link.lines_to_code(sa, sb, count) == cdr.decode(sa, sb, count)
    for code in range(64):
        assert link.lines_to_code(*cdr.encode(code)) == code


@pytest.mark.parametrize("offset_mv", [7.3, -7.3])
def test_zero_noise_slicer_flips_at_rounded_trim(offset_mv):
    lsb = 1.6e-3
    tables = table_set.synthetic(lsb_v=lsb, kick_v=0.0)
    flip = round(offset_mv * 1e-3 / lsb)
    ones = {}
    for trim in range(-10, 11):
        model = link.LinkModel(tables, noise=False, offsets_mv={"d0": offset_mv})
        dout = np.concatenate([model.word(controls(cal=True, trim={"d0": trim}))[0] for _ in range(3)])
        ones[trim] = dout[0::2].mean()
    above = [t for t in ones if ones[t] == 0]
    below = [t for t in ones if ones[t] == 1]
    assert len(above) + len(below) == len(ones)
    assert (max(below), min(above)) == (np.floor(offset_mv / 1.6), np.ceil(offset_mv / 1.6))
    assert flip in (max(below), min(above))


def test_per_code_offset_follows_the_ctle_code():
    tables = table_set.synthetic(lsb_v=1.6e-3, kick_v=0.0)
    offsets = np.linspace(-20, 20, 16)
    for code in (2, 13):
        model = link.LinkModel(tables, noise=False, offsets_mv={"e1": offsets})
        trim = round(offsets[code] / 1.6) - 1
        eout = np.concatenate([model.word(controls(ctle_code=code, cal=True, trim={"e1": trim}))[1]
                               for _ in range(3)])
        assert eout[1::2].mean() == 1
        model = link.LinkModel(tables, noise=False, offsets_mv={"e1": offsets})
        eout = np.concatenate([model.word(controls(ctle_code=code, cal=True, trim={"e1": trim + 2}))[1]
                               for _ in range(3)])
        assert eout[1::2].mean() == 0


def best_rotation(bits):
    period = prbs.prbs7_period()
    errors = [np.count_nonzero(np.resize(np.roll(period, -r), bits.size) != bits) for r in range(127)]
    return int(np.argmin(errors)), min(errors)


def received(model, words, pi_code):
    return np.concatenate([model.word(controls(pi_code=pi_code))[0] for _ in range(words)])


def test_data_follow_the_prbs_at_the_eye_centre():
    tables = table_set.synthetic()
    centre = eye.centre_code(tables, 8)
    bits = received(link.LinkModel(tables, seed=3), 40, centre)
    assert best_rotation(bits)[1] == 0


@pytest.mark.parametrize("ppm", [2000.0, -2000.0])
def test_ppm_walks_the_sampling_phase(ppm):
    # 2000 ppm moves the sampling point by 8 x 0.002 UI a half-word, one bit every 62.5 half-words
    tables = table_set.synthetic()
    model = link.LinkModel(tables, ppm=ppm, noise=False)
    centre = eye.centre_code(tables, 8)
    stretches = []
    for _ in range(6):
        bits = received(model, 50, centre)
        stretches.append(best_rotation(bits[:80])[0])
    nominal = 50 * 8
    drift = [((b - a - nominal + 63) % 127) - 63 for a, b in zip(stretches, stretches[1:])]
    print(f"ppm {ppm}: rotation per 50 half-words {drift}")
    assert sum(drift) == round(np.sign(ppm) * 5 * 50 * 8 * abs(ppm) * 1e-6)


@pytest.mark.parametrize("latency_ns, cycle", [(9.1, 2), (8.3, 1), (9.6, 3)])
def test_lines_act_after_the_presenting_edge(latency_ns, cycle):
    # Code 32 puts ckd 500 ps after the I clock. Lines set at call 5 come from the edge that presents
    # half-word 4, latency_ns after its ckd edge: 16 + 0.5 + latency ns after the I clock's first edge.
    tables = table_set.synthetic(deser_latency_s=latency_ns * 1e-9)
    model = link.LinkModel(tables, noise=False)
    delay = tables["pi_delay_s"]
    phases = []
    for call in range(8):
        model.word(controls(pi_code=32 if call < 5 else 40))
        phases.append(model.cycle_phase_d.copy())
    expected = np.full((8, 4), delay[32])
    expected[6, cycle:] = delay[40]
    expected[7:] = delay[40]
    print(f"latency {latency_ns} ns: data phases (ps)\n{np.round(np.array(phases) * 1e12, 1)}")
    assert np.allclose(phases, expected, rtol=0, atol=1e-15)


@pytest.mark.parametrize("direction", [1, -1])
def test_lines_keep_their_delay_after_the_phase_slips(direction):
    # two turns of the code move the unwrapped phase by 2 ns, and a change must still land at cycle 2
    tables = table_set.synthetic(deser_latency_s=9.1e-9)
    model = link.LinkModel(tables, noise=False)
    codes = [(32 + direction * k) % 64 for k in range(129)] + [32] * 12
    for code in codes:
        model.word(controls(pi_code=code))
    before = model.phase_d
    assert before == pytest.approx(tables["pi_delay_s"][32] + direction * 2e-9, abs=1e-15)
    phases = []
    for call in range(4):
        model.word(controls(pi_code=40))
        phases.append(model.cycle_phase_d - before)
    step = tables["pi_delay_s"][40] - tables["pi_delay_s"][32]
    print(f"slip {direction * 2} ns: data phases from the one before the change (ps)\n"
          f"{np.round(np.array(phases) * 1e12, 1)}")
    assert np.allclose(phases, [[0, 0, 0, 0], [0, 0, step, step], [step] * 4, [step] * 4], rtol=0, atol=1e-15)


def test_controls_of_the_first_call_act_at_once():
    model = link.LinkModel(table_set.synthetic(), noise=False)
    model.word(controls(pi_code=20))
    assert np.allclose(model.cycle_phase_d, model.tables["pi_delay_s"][20], rtol=0, atol=1e-15)


@pytest.mark.parametrize("bad", [
    {"ctle_code": 16}, {"cal": 2}, {"trim": {"d0": 64, "d1": 0, "e0": 0, "e1": 0}},
    {"trim": {"d0": 0}}, {"pi_d": (0, 0)}, {"pi_e": (0, 2, 3)}, {"pi_d": (0, 0, 17)},
])
def test_garbled_controls_fail(bad):
    model = link.LinkModel(table_set.synthetic())
    with pytest.raises(ValueError):
        model.word(dict(controls(), **bad))


def test_unknown_slicer_offset_fails():
    with pytest.raises(ValueError, match="slicer"):
        link.LinkModel(table_set.synthetic(), offsets_mv={"d2": 1.0})


def test_kick_follows_the_neighbour():
    # with a kick larger than the input, each data decision repeats the one before it
    tables = table_set.synthetic(kick_v=0.5)
    model = link.LinkModel(tables, noise=False)
    bits = np.concatenate([model.word(controls())[0] for _ in range(4)])
    assert len(set(bits.tolist())) == 1


# jitter tolerance

def synthetic_point(tables, ctle_code=8, data_offset=0):
    return jtol.OperatingPoint(ctle_code, eye.centre_code(tables, ctle_code), [0, 0, 0, 0], data_offset)


def test_loop_that_cannot_track_tolerates_less():
    tables = table_set.synthetic()
    point = synthetic_point(tables)
    options = dict(bits=20000, step=0.05, cap=1.5, log=None)
    tracking = jtol.search(tables, point, **options)
    frozen = jtol.search(tables, point, freeze=True, **options)
    slow = jtol.search(tables, point, kp_shift=2, ki_shift=12, **options)
    print(f"jtol: tracking {tracking['jtol_uipp']}, slow {slow['jtol_uipp']}, frozen {frozen['jtol_uipp']} UIpp")
    assert frozen["jtol_uipp"] == 0.0 and frozen["first_fail_uipp"] == 0.0
    assert tracking["jtol_uipp"] > slow["jtol_uipp"] > frozen["jtol_uipp"]


def test_jtol_counts_bits_and_sees_a_dead_lane():
    tables = table_set.synthetic()
    result = jtol.run(tables, 0.0, synthetic_point(tables), bits=8000)
    assert result["bits"] == 8000 and result["errors"] == 0
    dead = table_set.synthetic(cursor_v=0.0)
    point = jtol.OperatingPoint(8, 0, [0, 0, 0, 0], 0)
    assert jtol.run(dead, 0.0, point, bits=8000)["errors"] > 2000
    assert jtol.run(dead, 0.0, point, bits=8000, noise=False)["errors"] == 8000


@pytest.mark.parametrize("data_offset", [4, -4])
def test_data_offset_moves_the_sampling_phase(data_offset):
    # the edge sampler stays on the transitions, so the data sampler moves by the offset's 15.625 ps codes
    tables = table_set.synthetic()
    centred = jtol.run(tables, 0.0, synthetic_point(tables), bits=80000, noise=False)
    moved = jtol.run(tables, 0.0, synthetic_point(tables, data_offset=data_offset), bits=80000, noise=False)
    shift = (moved["sampling_ui"] - centred["sampling_ui"] + 0.5) % 1.0 - 0.5
    print(f"offset {data_offset:+d}: data sampler moved {shift:+.4f} UI, expected {data_offset / 32:+.4f}")
    assert centred["errors"] == 0 and moved["errors"] == 0
    assert shift == pytest.approx(data_offset / 32, abs=0.015)


def test_jtol_loop_follows_the_link_model_edge_by_edge():
    # the RTL's loop closed through LinkModel, one clk250 edge a call, must end where the JTOL kernel does
    tables = table_set.synthetic(deser_latency_s=9.3e-9)
    point = synthetic_point(tables, data_offset=3)
    result = jtol.run(tables, 0.4, point, ppm=500.0, bits=8000, noise=False, warmup_words=200)
    model = link.LinkModel(tables, ppm=500.0, sj_uipp=0.4, noise=False)
    state = cdr.reset_state(code=point.loop_code, data_offset=point.data_offset)
    first = (0, 0)
    words = (0, 0)
    presented = None
    for index in range(result["presented"] + 1):
        if presented is not None:
            data, edge = presented
            if index % 2 == 1:
                state = cdr.cdr_word(*state, *words, cdr.KP_SHIFT_DEFAULT, cdr.KI_SHIFT_DEFAULT,
                                     point.data_offset, False)
                first = (data, edge)
            else:
                words = ((data << 8) | first[0], (edge << 8) | first[1])
        if index == result["presented"]:
            break
        dout, eout = model.word(dict(controls(ctle_code=point.ctle_code), pi_d=tuple(state[4:7]),
                                     pi_e=tuple(state[7:10])))
        presented = (int(np.dot(dout, 1 << np.arange(8))), int(np.dot(eout, 1 << np.arange(8))))
    print(f"after {result['presented']} edges: JTOL {result['loop_state']}, link model {tuple(state)}")
    assert tuple(state) == result["loop_state"]


def test_jtol_refuses_a_garbled_point():
    tables = table_set.synthetic()
    for point in [(8, 0, [0, 0, 0], 0), (8, 64, [0] * 4, 0), (16, 0, [0] * 4, 0), (8, 0, [0] * 4, 1.5),
                  (8, 0, [0] * 4), (8, 0, [0, 0, 0, 64], 0), None]:
        with pytest.raises(ValueError):
            jtol.run(tables, 0.0, point, bits=800)


def fake_run(threshold):
    calls = []

    def run(tables, amplitude, point, **options):
        calls.append(amplitude)
        return {"errors": int(amplitude > threshold), "bits": 1000, "dither_codes_pp": 1.0}
    return run, calls


@pytest.mark.parametrize("threshold, first_fail, tolerated, scanned", [
    (0.83, 0.85, 0.8, [0.3, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85]),
    (0.42, 0.45, 0.4, [0.3, 0.5, 0.35, 0.4, 0.45]),
    (0.47, 0.5, 0.45, [0.3, 0.5, 0.35, 0.4, 0.45]),
    (0.12, 0.15, 0.1, [0.3, 0.5, 0.0, 0.05, 0.1, 0.15]),
    (-1.0, 0.0, 0.0, [0.3, 0.5, 0.0]),
    (3.0, None, 2.0, [0.3, 0.5] + [round(0.55 + 0.05 * k, 9) for k in range(30)]),
])
def test_scan_runs_the_limits_then_finds_the_first_failure(monkeypatch, threshold, first_fail, tolerated, scanned):
    run, calls = fake_run(threshold)
    monkeypatch.setattr(jtol, "run", run)
    tables = table_set.synthetic()
    found = jtol.search(tables, synthetic_point(tables), log=None)
    print(f"errors above {threshold} UIpp: ran {calls}, first failure {found['first_fail_uipp']}")
    assert calls == pytest.approx(scanned)
    assert found["first_fail_uipp"] == (None if first_fail is None else pytest.approx(first_fail))
    assert found["jtol_uipp"] == pytest.approx(tolerated)


def test_scan_on_a_synthetic_table_set():
    tables = table_set.synthetic()
    found = jtol.search(tables, synthetic_point(tables), bits=20000, step=0.1, cap=1.5, log=print)
    amplitudes = list(found["runs"])
    assert amplitudes[:2] == [0.3, 0.5]
    fail = found["first_fail_uipp"]
    assert fail is not None and found["runs"][fail]["errors"] > 0
    below = [a for a in amplitudes if a < fail]
    assert all(found["runs"][a]["errors"] == 0 for a in below)
    assert found["jtol_uipp"] == pytest.approx(fail - 0.1)


def test_report_states_the_noise_of_the_code_it_ran():
    tables = table_set.synthetic()
    tables["ctle_noise_v"] = np.linspace(1e-3, 4e-3, 16)
    lines = []
    figures = jtol.report(tables, synthetic_point(tables, ctle_code=5, data_offset=-2), bits=8000, log=lines.append)
    assert figures["jtol_ctle_noise_mv"] == pytest.approx(2.0)
    assert figures["jtol_data_offset"] == -2 and figures["jtol_ctle_code"] == 5
    assert any("CTLE noise 2 mV rms at code 5" in line for line in lines)


def test_run_injects_the_noise_of_its_own_code():
    tables = table_set.synthetic()
    noisy = dict(tables, ctle_noise_v=np.where(np.arange(16) == 9, 0.2, 0.0))
    assert jtol.run(noisy, 0.0, synthetic_point(tables, ctle_code=9), bits=8000)["errors"] > 100
    assert jtol.run(noisy, 0.0, synthetic_point(tables, ctle_code=8), bits=8000)["errors"] == 0


def test_training_point_needs_a_run_result(tmp_path):
    good = {"state": "RUN", "ctle_code": 4, "loop_code": 60, "data_offset": -3,
            "trim": {"d0": 1, "d1": -2, "e0": 0, "e1": 5}}
    path = tmp_path / "training.json"
    path.write_text(json.dumps(good))
    assert jtol.training_point(path) == (4, 60, [1, -2, 0, 5], -3)
    with pytest.raises(FileNotFoundError):
        jtol.training_point(tmp_path / "none.json")
    path.write_text(json.dumps(dict(good, state="FAIL")))
    with pytest.raises(ValueError, match="FAIL"):
        jtol.training_point(path)
    path.write_text(json.dumps({k: v for k, v in good.items() if k != "data_offset"}))
    with pytest.raises(ValueError, match="not a training result"):
        jtol.training_point(path)
    path.write_text("{garbled")
    with pytest.raises(ValueError, match="not a training result"):
        jtol.training_point(path)


# measurement helpers

SLICER_TEXT = """* slicer
.subckt slicer inp inn clk trim0 trim1 trim2
+ trim3 trim4 trim5 trim6 q qb vcms vdd vss
xminp dip inp tail vss sg13_lv_nmos w=1u l=0.13u
xminn din inn tail vss sg13_lv_nmos w=1u l=0.13u
xmtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends slicer
"""


def test_slicer_ports_give_the_trim_width():
    ports = measure_blocks.subckt_ports(SLICER_TEXT, "slicer")
    assert measure_blocks.trim_bits(ports) == 7
    assert measure_blocks.trim_bits(["inp", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]) == 6
    assert [gate for _, _, gate in measure_blocks.gate_devices(SLICER_TEXT, "slicer")] == ["inp", "inn"]
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.trim_bits(["inp", "trim0", "trim2"])
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.subckt_ports(SLICER_TEXT, "pi")


def test_slicer_instance_takes_vcms(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(SLICER_TEXT)
    setup = measure_blocks.Setup(None, netlist, tmp_path, 1.2, "tt")
    assert setup.vcms_source() == "vvcms vcms 0 dc 0.744\n"

    setup.slicer_bias(0.75)
    line = setup.slicer("dut", "inp", "inn", "clk", ["tz"] * 7, "q", "qb")
    assert line == "xdut inp inn clk tz tz tz tz tz tz tz q qb vcms vdd 0 slicer\n"
    assert setup.vcms_source() == "vvcms vcms 0 dc 0.75\n"


def test_trim_levels_are_sign_magnitude_with_the_sign_last(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(SLICER_TEXT)
    setup = measure_blocks.Setup(None, netlist, tmp_path, 1.2, "tt")
    assert measure_blocks.trim_levels(setup, 5) == [1.2, 0, 1.2, 0, 0, 0, 0.0]
    assert measure_blocks.trim_levels(setup, -5) == [1.2, 0, 1.2, 0, 0, 0, 1.2]
    assert measure_blocks.trim_levels(setup, 63) == [1.2] * 6 + [0.0]
    assert measure_blocks.trim_levels(setup, 0) == [0] * 6 + [0.0]


def test_missing_or_garbled_figures_fail():
    assert measure_blocks.figures("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(measure_blocks.MeasureError, match="no c"):
        measure_blocks.figures("a = 1\n", ["c"])
    with pytest.raises(measure_blocks.MeasureError, match="not a number"):
        measure_blocks.figures("a = x1\n", ["a"])


@pytest.mark.parametrize("kick", [0.5e-3, -0.5e-3])
def test_kick_and_noise_from_a_known_wave(kick):
    vdd, period = 1.2, 1e-9
    t = np.arange(0, 12e-9, 2e-12)
    phase = (t - 0.5e-9) % period
    clock = np.where(phase < period / 2, vdd, 0.0)
    decisions = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1])
    cycle = np.floor((t - 0.5e-9 + 0.25e-9) / period).astype(int)
    neighbour = vdd * decisions[np.clip(cycle, 0, decisions.size - 1)]
    source = 0.005 * np.sin(2 * np.pi * 125e6 * t)
    error = kick * (2 * decisions[np.clip(cycle, 0, decisions.size - 1)] - 1) + 0.2e-3
    # each input device carries 1 mS for 100 ps after the clock edge
    gm = np.where(phase < 100e-12, 1e-3, 1e-6)
    column = {"clk": clock, "inp": source / 2 + error / 2, "inn": -source / 2 - error / 2,
              "sp": source / 2, "sn": -source / 2, "qn": neighbour, "gm0": gm, "gm1": gm}
    result = measure_blocks.kick_from_wave(t, column, vdd, ["inp", "inn"], 27.0)
    assert result["kick_v"] == pytest.approx(kick, rel=0.05)
    expected = np.sqrt(8 * 1.380649e-23 * 300.15 / (2 * 1e-3 * 100e-12))
    assert result["noise_v"] == pytest.approx(expected, rel=0.1)


def test_response_interpolation_keeps_a_delay():
    freq = np.logspace(6, 10.5, 226)
    h = 0.5 * np.exp(-2j * np.pi * freq * 80e-12)
    target = np.linspace(1e8, 2e10, 50)
    out = measure_blocks.interpolate_response(freq, h, target)
    assert np.allclose(out, 0.5 * np.exp(-2j * np.pi * target * 80e-12), atol=2e-3)


def test_interpolator_table_adds_the_sweep_to_the_clock_path():
    codes = np.arange(64)
    relative = {"ckd": 100e-12 + codes * 15.625e-12 + 3e-12 * np.sin(codes / 64 * 2 * np.pi),
                "ckdb": 560e-12 + codes * 15.625e-12}
    absolute = {"ckd": 700e-12, "ckdb": 170e-12, "cke": 950e-12, "ckeb": 420e-12}
    table = measure_blocks.interpolator_table(absolute, relative)
    assert table["pi_delay_s"][0] == pytest.approx(700e-12)
    assert table["pi_delay_s"][32] == pytest.approx((700e-12 + 500e-12) % 1e-9, abs=1e-15)
    assert table["pi_ckb_delay_s"][16] == pytest.approx(170e-12 + 250e-12)
    expected_edge = 950e-12 - (700e-12 + relative["ckd"][16] - relative["ckd"][0])
    assert table["edge_error_s"] == pytest.approx(expected_edge, abs=1e-15)


def deser_waves(latency_s, words=9, swap=False, garble_at=None):
    """clk250 and the deser outputs for the stream, each half-word presented latency_s after its dout0 clock."""
    # the first presented half-word starts at the fourth ckd edge (4 ns), stream sample 12
    stream = measure_blocks.deser_stream()
    t = np.arange(0, 4 * words + 14, 0.005) * 1e-9
    first_clock, first_sample = 4e-9, 12
    edges = first_clock + latency_s + 4e-9 * np.arange(words)
    column = {"clk250": np.where(((t - edges[0] + 4e-9) % 4e-9) < 2e-9, 1.2, 0.0)}
    names = [f"{kind}{2 * cycle + half}" for cycle in range(4) for half in (0, 1) for kind in ("dout", "eout")]
    if swap:
        names = [n.replace("dout", "x").replace("eout", "dout").replace("x", "eout") for n in names]
    for name in names:
        column[name] = np.zeros(t.size)
    for k, edge in enumerate(edges):
        start = first_sample + 16 * k
        bits = stream[start:start + 16].copy()
        if k == garble_at:
            bits[5] ^= 1
        inside = (t >= edge - 2e-9) & (t < edge + 2e-9)
        for name, bit in zip(names, bits):
            column[name][inside] = 1.2 * bit
    return t, column, stream


@pytest.mark.parametrize("latency_ns", [9.1, 8.35])
def test_deser_latency_from_a_known_wave(latency_ns):
    t, column, stream = deser_waves(latency_ns * 1e-9)
    latency, words = measure_blocks.deser_latency(t, column, 1.2, stream, 1e-9)
    print(f"deser latency {latency * 1e9:.3f} ns over {words} half-words, built with {latency_ns} ns")
    assert latency == pytest.approx(latency_ns * 1e-9, abs=10e-12)
    assert words >= measure_blocks.DESER_WORDS_MIN


def test_deser_latency_refuses_swapped_or_garbled_words():
    t, column, stream = deser_waves(9.1e-9, swap=True)
    with pytest.raises(measure_blocks.MeasureError, match="follow the slicer stream"):
        measure_blocks.deser_latency(t, column, 1.2, stream, 1e-9)
    t, column, stream = deser_waves(9.1e-9, garble_at=4)
    with pytest.raises(measure_blocks.MeasureError, match="not the next 16"):
        measure_blocks.deser_latency(t, column, 1.2, stream, 1e-9)
    t, column, stream = deser_waves(9.1e-9)
    column["clk250"][:] = 0.0
    with pytest.raises(measure_blocks.MeasureError, match="follow the slicer stream"):
        measure_blocks.deser_latency(t, column, 1.2, stream, 1e-9)


def test_sampling_margins_place_instants_in_the_eye():
    ui = eye.UI_S
    result = {"centre_time": 1.0e-9, "width_ui": 0.8}
    where = eye.sampling_margins(result, [1.0e-9 + 50e-12, 1.0e-9 - 3 * ui - 100e-12])
    assert np.allclose(where["offset_s"], [50e-12, -100e-12])
    assert np.allclose(where["early_ui"], [0.4 + 0.1, 0.4 - 0.2])
    assert np.allclose(where["late_ui"], [0.4 - 0.1, 0.4 + 0.2])


def test_sampling_margins_of_a_closed_eye_are_nan():
    where = eye.sampling_margins({"centre_time": None, "width_ui": 0.0}, [1e-9])
    assert np.isnan(where["early_ui"]).all() and np.isnan(where["late_ui"]).all()


def centred_tables(flight_s=0.0):
    """Symmetric pulses with no pre-cursor or tail, so each code's eye centre sits exactly mid-bit."""
    return table_set.synthetic(best_code=8, precursor=0.0, tail=0.0, flight_s=flight_s)


def test_data_sample_times_are_the_tables_clock_edges():
    tables = centred_tables()
    tables["pi_delay_s"][5], tables["pi_ckb_delay_s"][5] = 700e-12, 180e-12
    tables["pi_delay_s"][6], tables["pi_ckb_delay_s"][6] = 300e-12, 820e-12

    # ckdb comes first when its delay is the smaller one
    times = eye.data_sample_times(tables, 5, 10e-9, 11e-9)
    print(f"code 5 edges {times * 1e9} ns")
    assert np.allclose(times, [10.43e-9, 10.95e-9], rtol=0, atol=1e-15)
    assert np.allclose(eye.data_sample_times(tables, 6, 10e-9, 11e-9), [10.07e-9, 10.55e-9], rtol=0, atol=1e-15)

    # the window holds its start and leaves out its stop
    assert np.allclose(eye.data_sample_times(tables, 5, 10.43e-9, 11.43e-9), [10.43e-9, 10.95e-9],
                       rtol=0, atol=1e-15)


@pytest.mark.parametrize("code, start, stop, message", [
    (-1, 10e-9, 11e-9, "0..63"),
    (64, 10e-9, 11e-9, "0..63"),
    (5.0, 10e-9, 11e-9, "0..63"),
    (True, 10e-9, 11e-9, "0..63"),
    (5, 11e-9, 10e-9, "empty"),
])
def test_data_sample_times_refuse_a_bad_code_or_window(code, start, stop, message):
    with pytest.raises(ValueError, match=message):
        eye.data_sample_times(centred_tables(), code, start, stop)


@pytest.mark.parametrize("flight_ps", [0.0, 130.0, 371.0])
def test_model_eye_centre_sits_mid_bit_after_the_flight(flight_ps):
    tables = centred_tables(flight_ps * 1e-12)
    result = eye.model_eye(tables, 8, 0, flight_ps * 1e-12)
    phase = (result["centre_time"] - tables["tx_start_s"] - flight_ps * 1e-12) % UI
    print(f"flight {flight_ps} ps: centre {phase * 1e12:.2f} ps into the bit, width {result['width_ui']:.3f} UI")
    assert result["window"][0] <= result["centre_time"] < result["window"][0] + UI
    assert phase == pytest.approx(UI / 2, abs=1e-12)


@pytest.mark.parametrize("ckd_ps, ckdb_ps", [(0.0, 20.0), (20.0, 0.0), (-35.0, 60.0)])
def test_sampling_instants_after_the_aperture_land_on_known_offsets(ckd_ps, ckdb_ps):
    tables = centred_tables()
    aperture = 30e-12
    centre = tables["tx_start_s"] + UI / 2
    code = 11
    period = table_set.CLOCK_PERIOD_S
    tables["pi_delay_s"][code] = (centre - aperture + ckd_ps * 1e-12 - tables["i_clock_rise_s"]) % period
    tables["pi_ckb_delay_s"][code] = (centre + UI - aperture + ckdb_ps * 1e-12 - tables["i_clock_rise_s"]) % period
    result = eye.model_eye(tables, 8, code, 0.0)
    start = result["window"][0]
    instants = eye.data_sample_times(tables, code, start, start + 2 * UI) + aperture
    where = eye.sampling_margins(result, instants)
    print(f"ckd {ckd_ps:+} ps, ckdb {ckdb_ps:+} ps: offsets {where['offset_s'] * 1e12} ps")
    expected = np.array([ckd_ps, ckdb_ps]) * 1e-12
    assert np.allclose(where["offset_s"], expected, rtol=0, atol=1e-13)
    half = result["width_ui"] / 2
    assert np.allclose(where["early_ui"], half + expected / UI)
    assert np.allclose(where["late_ui"], half - expected / UI)


def shunt_only_run(calls, converges=True):
    """A stand-in for spice.run whose operating point converges only with the node shunt."""
    def run(deck, workdir, name):
        calls.append((name, deck))
        if name.endswith("_op"):
            if "rshunt" not in deck or not converges:
                raise RuntimeError("ngspice failed: no operating point")
            workdir.mkdir(parents=True, exist_ok=True)
            (workdir / "nodes.txt").write_text("a = 5.000000e-01\n")
        return "done"
    return run


SHUNT_DECK = "* op retry\nSOLVER_OPTIONS\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"


def test_run_deck_solves_the_operating_point_again_with_a_shunt(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(measure_blocks.spice, "run", shunt_only_run(calls))
    setup = types.SimpleNamespace(workdir=tmp_path)
    measure_blocks.run_deck(setup, SHUNT_DECK, "retry")
    print("runs:", [name for name, _ in calls])
    assert [name for name, _ in calls] == ["retry_op", "retry_op", "retry"]
    assert "rshunt=1e10" in calls[1][1]
    final = calls[-1][1]
    assert ".nodeset v(a)=5.000000e-01" in final and "rshunt" not in final


def test_run_deck_without_any_operating_point_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(measure_blocks.spice, "run", shunt_only_run(calls, converges=False))
    with pytest.raises(measure_blocks.MeasureError, match="no operating point"):
        measure_blocks.run_deck(types.SimpleNamespace(workdir=tmp_path), SHUNT_DECK, "retry")
    assert [name for name, _ in calls] == ["retry_op", "retry_op"]
