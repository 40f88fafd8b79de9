"""Link model tests"""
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
    assert loaded["deser_latency_words"] == tables["deser_latency_words"]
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
    (lambda t: t.update(version=2), "version"),
    (lambda t: t.update(pulse_v=np.zeros((15, 10))), "pulse_v"),
    (lambda t: t.update(buf_out_v=np.zeros(3)), "buf_out_v"),
    (lambda t: t.update(ctle_noise_v=np.full(16, np.nan)), "NaN"),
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
    assert jtol.operating_point(tables)[0] == best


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
    tables = table_set.synthetic(lsb_v=lsb, kick_v=0.0, deser_latency_words=0)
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
    tables = table_set.synthetic(lsb_v=1.6e-3, kick_v=0.0, deser_latency_words=0)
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
    tables = table_set.synthetic(deser_latency_words=0)
    centre = eye.centre_code(tables, 8)
    bits = received(link.LinkModel(tables, seed=3), 40, centre)
    assert best_rotation(bits)[1] == 0


@pytest.mark.parametrize("ppm", [2000.0, -2000.0])
def test_ppm_walks_the_sampling_phase(ppm):
    # 2000 ppm moves the sampling point by 8 x 0.002 UI a half-word, one bit every 62.5 half-words
    tables = table_set.synthetic(deser_latency_words=0)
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


def test_deser_latency_delays_the_words():
    tables = table_set.synthetic(deser_latency_words=2)
    model = link.LinkModel(tables, noise=False)
    words = [model.word(controls())[0] for _ in range(4)]
    direct = link.LinkModel(table_set.synthetic(deser_latency_words=0), noise=False)
    first = direct.word(controls())[0]
    assert not words[0].any() and not words[1].any()
    assert np.array_equal(words[2], first)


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
    tables = table_set.synthetic(kick_v=0.5, deser_latency_words=0)
    model = link.LinkModel(tables, noise=False)
    bits = np.concatenate([model.word(controls())[0] for _ in range(4)])
    assert len(set(bits.tolist())) == 1


# jitter tolerance

def test_loop_that_cannot_track_tolerates_less():
    tables = table_set.synthetic()
    tracking = jtol.search(tables, bits=20000, high=1.0, resolution=0.05, log=None)
    frozen = jtol.search(tables, bits=20000, high=1.0, resolution=0.05, log=None, freeze=True)
    slow = jtol.search(tables, bits=20000, high=1.0, resolution=0.05, log=None, kp_shift=2, ki_shift=12)
    print(f"jtol: tracking {tracking['jtol_uipp']}, slow {slow['jtol_uipp']}, frozen {frozen['jtol_uipp']} UIpp")
    assert frozen["jtol_uipp"] == 0.0
    assert tracking["jtol_uipp"] > slow["jtol_uipp"] > frozen["jtol_uipp"]


def test_jtol_counts_bits_and_sees_a_dead_lane():
    tables = table_set.synthetic()
    result = jtol.run(tables, 0.0, bits=8000)
    assert result["bits"] == 8000 and result["errors"] == 0
    dead = table_set.synthetic(cursor_v=0.0)
    point = (8, 0, np.zeros(4, dtype=int))
    assert jtol.run(dead, 0.0, bits=8000, point=point)["errors"] > 2000
    assert jtol.run(dead, 0.0, bits=8000, point=point, noise=False)["errors"] == 8000


# measurement helpers

SLICER_TEXT = """* slicer
.subckt slicer inp inn clk trim0 trim1 trim2
+ trim3 trim4 trim5 trim6 q qb vdd vss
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
