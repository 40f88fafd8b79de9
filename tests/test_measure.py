"""Lane measurement tests"""
import numpy as np
import pytest

from catrx import measure
from catrx.prbs import prbs7, prbs7_period

UI = 500e-12
PHASES = 64
STEP = UI / PHASES


def pwl(knot_t, knot_v, t_end, points, seed=1):
    """Piecewise-linear waveform on a random time grid that holds every knot."""
    rng = np.random.default_rng(seed)
    t = np.union1d(rng.uniform(0, t_end, points), np.asarray(knot_t)[(knot_t >= 0) & (knot_t <= t_end)])
    t = np.union1d(t, [0.0, t_end])
    return t, np.interp(t, knot_t, knot_v)


def nrz(bits, delay, ramp, main, post=0.0, extra=None, offset=0.0, tail=4):
    """Differential NRZ of bits from delay, linear ramps centred on the bit edges.

    Bit k settles at main*s[k] + post*s[k-1] (+ extra[k]), with s = 2*bit - 1.
    """
    signs = 2 * np.asarray(bits) - 1
    levels = main * signs + post * np.concatenate([[-1], signs[:-1]])
    if extra is not None:
        for k, value in extra.items():
            levels[k] += value
    starts = delay + np.arange(len(bits)) * UI
    knot_t = np.concatenate([[0.0, delay - ramp / 2], np.column_stack([starts + ramp / 2, starts + UI - ramp / 2]).ravel()])
    knot_v = np.concatenate([[-main - post] * 2, np.repeat(levels, 2)])
    t_end = starts[-1] + tail * UI
    t, v = pwl(knot_t, knot_v, t_end, points=40 * (len(bits) + tail))
    return t, v + offset


# words_to_bits

def test_words_flatten_dout0_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]]
    bits = measure.words_to_bits(words)
    assert bits.tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]
    assert measure.words_to_bits(np.array(words, dtype=bool)).tolist() == bits.tolist()


@pytest.mark.parametrize("words, message", [
    ([], "no words"),
    ([[1, 0, 1]], "8 bits"),
    ([[1, 0, 0, 0, 0, 0, 0, 0], [1, 0]], "ragged|8 bits"),
    ([[1, 0, 0, 2, 0, 0, 0, 0]], "only 0 and 1"),
    ([[1, 0, 0, np.nan, 0, 0, 0, 0]], "only 0 and 1"),
    ([list("10000000")], "bits 0/1"),
])
def test_bad_words_fail(words, message):
    with pytest.raises(ValueError, match=message):
        measure.words_to_bits(words)


# rising_crossings

def test_crossings_interpolate_and_ignore_ringing():
    # rise 0 -> 1.2 V over 100 ps at 1 ns, then ring back to 0.55 V and up again
    knot_t = np.array([0, 1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9, 1.4e-9, 2.0e-9, 2.1e-9, 3.0e-9, 3.1e-9])
    knot_v = np.array([0, 0, 1.2, 0.55, 1.2, 1.2, 1.2, 0, 0, 1.2])
    t, v = pwl(knot_t, knot_v, 4e-9, 300)
    plain = measure.rising_crossings(t, v, 0.6)
    print(f"crossings without hysteresis: {plain}")
    ring = 1.2e-9 + 0.05 / 0.65 * 0.1e-9
    assert plain == pytest.approx([1.05e-9, ring, 3.05e-9], abs=1e-15)
    schmitt = measure.rising_crossings(t, v, 0.6, hysteresis=0.24)
    assert schmitt == pytest.approx([1.05e-9, 3.05e-9], abs=1e-15)


# sample_bus

def bus_bench(vdd=1.2, period=4e-9, launch=0.2e-9, edge=50e-12, n=12):
    """Clock plus two data lines that change launch after every rising clock edge."""
    rng = np.random.default_rng(7)
    values = {"d0": rng.integers(0, 2, n), "d1": rng.integers(0, 2, n)}
    rises = period * (np.arange(n) + 0.5)
    clock_t = np.column_stack([rises - edge / 2, rises + edge / 2,
                               rises + period / 2 - edge / 2, rises + period / 2 + edge / 2]).ravel()
    clock_v = np.tile([0, vdd, vdd, 0], n)
    t_end = period * (n + 0.5)
    knots = {}
    for name, bits in values.items():
        change = rises + launch
        knot_t = np.concatenate([[0.0], np.column_stack([change - edge / 2, change + edge / 2]).ravel()])
        previous = np.concatenate([[0], bits[:-1]])
        knot_v = np.concatenate([[0.0], np.column_stack([previous, bits]).ravel() * vdd])
        knots[name] = (knot_t, knot_v)

    # one shared random grid holding every knot
    all_knots = np.concatenate([clock_t] + [k[0] for k in knots.values()])
    t, clock = pwl(np.concatenate([[0.0], clock_t]), np.concatenate([[0.0], clock_v]), t_end, 3000)
    t = np.union1d(t, all_knots[all_knots <= t_end])
    clock = np.interp(t, np.concatenate([[0.0], clock_t]), np.concatenate([[0.0], clock_v]))
    vectors = {name: np.interp(t, *knots[name]) for name in values}
    return t, clock, vectors, values


def test_sample_bus_after_and_before_edge():
    t, clock, vectors, values = bus_bench()

    # sample 1 ns after each edge: the bit launched by that edge
    after = measure.sample_bus(t, vectors, clock, 1.2, 1e-9)
    print(f"d0 after edge: {after['d0']}")
    assert after["d0"].tolist() == values["d0"].tolist()
    assert after["d1"].tolist() == values["d1"].tolist()

    # sample 1 ns before each edge: the bit of the edge before
    before = measure.sample_bus(t, vectors, clock, 1.2, -1e-9)
    assert before["d0"].tolist() == [0] + values["d0"][:-1].tolist()
    assert before["d1"].tolist() == [0] + values["d1"][:-1].tolist()


def test_sample_bus_ignores_clock_ringing():
    # ring the third rising edge back down to 0.5 V and up again
    t, clock, vectors, values = bus_bench()
    ring = (t > 10.2e-9) & (t < 10.3e-9)
    clock = np.where(ring, 0.5, clock)
    assert len(measure.rising_crossings(t, clock, 0.6)) == len(values["d0"]) + 1
    samples = measure.sample_bus(t, vectors, clock, 1.2, 1e-9)
    assert samples["d0"].tolist() == values["d0"].tolist()


def test_sample_bus_takes_clock_by_name():
    t, clock, vectors, values = bus_bench()
    vectors = dict(vectors, clk250=clock)
    samples = measure.sample_bus(t, vectors, "clk250", 1.2, 1e-9)
    assert samples["d1"].tolist() == values["d1"].tolist()
    assert samples["clk250"].tolist() == [1] * len(values["d1"])


def test_sample_bus_rejects_undefined_level():
    t, clock, vectors, values = bus_bench()
    vectors["d0"] = np.where((t > 6.5e-9) & (t < 7.5e-9), 0.6, vectors["d0"])
    with pytest.raises(ValueError, match="d0 is 0.600 V at .*undefined logic level"):
        measure.sample_bus(t, vectors, clock, 1.2, 1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda t, c, v: (t, c, {"d0": v["d0"][:-1]}), "d0 has"),
    (lambda t, c, v: (t, c, {"d0": np.where(t > 5e-9, np.nan, v["d0"])}), "non-finite"),
    (lambda t, c, v: (t, c, {}), "non-empty dict"),
    (lambda t, c, v: (t, c, dict(v, clk="x")), "not numeric"),
    (lambda t, c, v: (t[::-1], c, v), "must not decrease"),
    (lambda t, c, v: (t, np.zeros_like(c), v), "no rising clock edge"),
    (lambda t, c, v: (t[:0], c[:0], v), "t is empty"),
])
def test_sample_bus_bad_input_fails(change, message):
    t, clock, vectors, values = bus_bench()
    t, clock, vectors = change(t, clock, vectors)
    with pytest.raises(ValueError, match=message):
        measure.sample_bus(t, vectors, clock, 1.2, 1e-9)


# compare_bits

@pytest.mark.parametrize("rotation", [5, 120])
def test_compare_finds_rotation(rotation):
    pattern = prbs7_period()
    received = np.resize(np.roll(pattern, -rotation), 200)
    errors, checked, found = measure.compare_bits(received, pattern, 127)
    print(f"rotation {rotation}: errors {errors}, checked {checked}, found {found}")
    assert (errors, checked, found) == (0, 200, rotation)


@pytest.mark.parametrize("flipped", [[0], [199], [0, 50, 199]])
def test_compare_counts_errors_first_and_last(flipped):
    pattern = prbs7_period()
    received = np.resize(np.roll(pattern, -33), 200)
    received[flipped] ^= 1
    assert measure.compare_bits(received, pattern, 127) == (len(flipped), 200, 33)


def test_compare_does_not_accept_inverted_stream():
    pattern = prbs7_period()
    errors, checked, rotation = measure.compare_bits(1 - pattern, pattern, 127)
    print(f"inverted: {errors} errors in {checked}")
    assert errors == 63 and checked == 127


@pytest.mark.parametrize("received, message", [
    (np.zeros(100, dtype=int), "only 100 bits received, at least 127"),
    ([], "received is empty"),
    (np.full(130, 2), "only 0 and 1"),
    (np.r_[np.zeros(129), np.nan], "only 0 and 1"),
    (np.zeros((130, 1)), "one-dimensional"),
])
def test_compare_bad_input_fails(received, message):
    with pytest.raises(ValueError, match=message):
        measure.compare_bits(received, prbs7_period(), 127)


# widest_run

@pytest.mark.parametrize("mask, expected", [
    ([0, 1, 1, 0, 1, 1, 1, 0], (4, 3)),
    ([0, 1, 1, 1, 0, 1, 1, 0], (1, 3)),
    ([1, 1, 0, 1, 0, 0, 1, 1], (6, 4)),
    ([1, 1, 1, 1], (0, 4)),
    ([0, 0, 0], (0, 0)),
])
def test_widest_run_is_circular(mask, expected):
    assert measure.widest_run(np.array(mask, dtype=bool)) == expected


# eye

def eye_case(post=0.04, ramp=400e-12, extra=None, offset=0.0, shift=0.0):
    """PRBS7 NRZ delayed by 3.2 ns, window from bit 20 plus half a phase step (and shift)."""
    bits = prbs7(300)
    delay = 3.2e-9
    t, v = nrz(bits, delay, ramp, main=0.1, post=post, extra=extra, offset=offset)
    t_start = delay + 20 * UI + STEP / 2 + shift
    return bits, delay, t_start, measure.eye(t, v, bits, UI, t_start, 127, PHASES)


def test_eye_with_post_cursor():
    # A 0.04 V post-cursor delays a crossing after a run by ramp * post / (2 * main) = 80 ps,
    # so the eye is 0.12 V high and open from 80 ps to 500 ps after the bit edge.
    bits, delay, t_start, result = eye_case()
    print(f"eye: {result['height']:.4f} V, {result['width_ui']:.4f} UI, latency {result['latency_s']:.4e} s")
    assert result["height"] == pytest.approx(0.12, rel=1e-6)
    assert result["width_ui"] == pytest.approx(0.84, rel=0.01)
    assert t_start <= result["centre_time"] < t_start + UI
    assert result["centre_time"] == pytest.approx(delay + 20 * UI + 290e-12, abs=STEP)
    assert result["correlation"] > 0.8

    # open phases 10..63 of the window, so the centre is phase 36.5
    assert result["width_ui"] == 54 / PHASES
    assert result["centre_time"] == pytest.approx(t_start + 36.5 * STEP, abs=1e-16)
    assert abs(result["mean"]) < 0.005


@pytest.mark.parametrize("shift", [0.0, 0.3 * UI, UI / 2])
def test_eye_latency_without_isi(shift):
    bits, delay, t_start, result = eye_case(post=0.0, ramp=100e-12, shift=shift)
    assert result["latency_s"] == pytest.approx(delay, abs=STEP)
    assert result["height"] == pytest.approx(0.2, rel=1e-6)

    # every crossing sits on the bit edge, so no sampled phase is closed
    assert result["width_ui"] == 1.0


def test_eye_latency_with_post_cursor():
    # The label edge settles where the signed transitions sum to zero. A transition after
    # a run starts from -post and slews at 2*main/ramp, one after a change starts from 0
    # and slews at 2*(main - post)/ramp, so the edge is late by
    # runs*post*ramp / (2*main*runs + 2*(main - post)*changes), 50 ps for equal counts.
    bits, delay, t_start, result = eye_case()
    window = bits[19:148]
    edges = np.flatnonzero(window[1:-1] != window[2:]) + 1
    runs = np.count_nonzero(window[edges] == window[edges - 1])
    changes = edges.size - runs
    late = runs * 0.04 * 400e-12 / (2 * 0.1 * runs + 2 * 0.06 * changes)
    print(f"{runs} transitions after a run, {changes} after a change: edge {late * 1e12:.1f} ps late, "
          f"found {(result['latency_s'] - delay) * 1e12:.1f} ps")
    assert result["latency_s"] == pytest.approx(delay + late, abs=STEP)


def test_eye_repeated_pattern_takes_smallest_latency():
    # bits 150 and 23 of the repeated PRBS are the same, so 3.2 ns and 66.7 ns fit equally
    bits, delay, t_start, result = eye_case(shift=130 * UI)
    print(f"late window: latency {result['latency_s'] * 1e9:.4f} ns")
    assert result["latency_s"] == pytest.approx(delay, abs=100e-12)
    assert result["height"] == pytest.approx(0.12, rel=1e-6)


def test_eye_centre_wraps_in_window():
    # start the window mid-eye: the open run wraps around the end of the UI
    bits, delay, t_start, result = eye_case(shift=UI / 2)
    assert result["width_ui"] == pytest.approx(0.84, rel=0.01)
    assert result["centre_time"] == pytest.approx(delay + 20 * UI + 290e-12, abs=STEP)
    assert t_start <= result["centre_time"] < t_start + UI


def test_eye_mean_of_unequal_levels():
    # ones at 0.15 V and zeros at -0.1 V: 64 ones and 63 zeros give 0.02598 V
    bits = prbs7(300)
    t, v = nrz(bits, 3.2e-9, 100e-12, main=0.125, offset=0.025)
    result = measure.eye(t, v, bits, UI, 3.2e-9 + 20 * UI + STEP / 2, 127, PHASES)
    expected = (0.15 * bits[20:147].sum() - 0.1 * (127 - bits[20:147].sum())) / 127
    print(f"mean {result['mean'] * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
    assert result["mean"] == pytest.approx(expected, abs=1e-5)
    assert result["height"] == pytest.approx(0.25, rel=1e-6)


def test_eye_mean_and_offset():
    _, _, _, clean = eye_case()
    _, _, _, shifted = eye_case(offset=0.02)
    assert shifted["mean"] - clean["mean"] == pytest.approx(0.02, abs=1e-9)
    assert shifted["height"] == pytest.approx(clean["height"], rel=1e-6)

    # the 0 V threshold moves into the zeros, so the eye narrows
    assert shifted["width_ui"] < clean["width_ui"] - 0.05


def test_eye_offset_closes_width_not_height():
    # post-cursor 0.07 of 0.1 leaves 0.06 V, and -0.07 V of offset pulls the weakest ones below 0 V
    _, _, _, result = eye_case(post=0.07, offset=-0.07)
    print(f"offset eye: {result['height']:.4f} V, {result['width_ui']} UI")
    assert result["height"] == pytest.approx(0.06, rel=1e-6)
    assert result["width_ui"] == 0.0
    assert result["centre_time"] is None


def test_eye_closed_reads_negative():
    # pull an isolated one (0 1 0) down to -0.15 V, 0.05 V below the zeros
    bits = prbs7(300)
    k = next(k for k in range(21, 146) if bits[k - 1:k + 2].tolist() == [0, 1, 0])
    _, _, _, result = eye_case(post=0.0, ramp=100e-12, extra={k: -0.25})
    print(f"closed eye: {result['height']:.4f} V, {result['width_ui']} UI")
    assert result["height"] == pytest.approx(-0.05, rel=1e-6)
    assert result["width_ui"] == 0.0


@pytest.mark.parametrize("level, which", [(1, "first"), (1, "last"), (0, "first"), (0, "last")])
def test_eye_worst_bit_first_or_last(level, which):
    # a single bit 0.03 V nearer the threshold lowers the eye from 0.2 V to 0.17 V
    bits = prbs7(300)
    window = np.flatnonzero(bits[20:147] == level) + 20
    k = window[0] if which == "first" else window[-1]
    dip = -0.03 if level == 1 else 0.03
    _, _, _, result = eye_case(post=0.0, ramp=100e-12, extra={k: dip})
    print(f"{which} {level} at bit {k}: {result['height']:.4f} V")
    assert result["height"] == pytest.approx(0.17, rel=1e-6)


def test_eye_inverted_signal_reads_closed():
    bits = prbs7(300)
    t, v = nrz(bits, 3.2e-9, 100e-12, main=0.1)
    result = measure.eye(t, -v, bits, UI, 3.2e-9 + 20 * UI, 127, PHASES)
    assert result["height"] < 0
    assert result["correlation"] < 0.5


def eye_inputs():
    bits = prbs7(300)
    t, v = nrz(bits, 3.2e-9, 100e-12, main=0.1)
    return t, v, bits


@pytest.mark.parametrize("change, message", [
    (lambda t, v, b, s: (t, v[:-1], b, s), "v has"),
    (lambda t, v, b, s: (t, np.where(t > 20e-9, np.nan, v), b, s), "non-finite"),
    (lambda t, v, b, s: (t, v, b[:100], s), "sent_bits has 100 bits"),
    (lambda t, v, b, s: (t, v, np.where(np.arange(len(b)) == 7, 3, b), s), "only 0 and 1"),
    (lambda t, v, b, s: (t, v, b, 100e-9), "outside the waveform"),
    (lambda t, v, b, s: (t, np.zeros_like(v), b, s), "flat"),
    (lambda t, v, b, s: (t[::200], v[::200], b, s), "too coarse"),
    (lambda t, v, b, s: (np.array([]), np.array([]), b, s), "t is empty"),
])
def test_eye_bad_input_fails(change, message):
    t, v, bits = eye_inputs()
    t, v, bits, t_start = change(t, v, bits, 15e-9)
    with pytest.raises(ValueError, match=message):
        measure.eye(t, v, bits, UI, t_start, 127, PHASES)


# energy_pj_per_bit

def test_energy_of_constant_current():
    t = np.sort(np.random.default_rng(3).uniform(0, 10e-9, 500))
    energy = measure.energy_pj_per_bit(t, np.full(t.size, 10e-3), 1.2, 1e-9, 9e-9, 2e9)
    print(f"10 mA at 1.2 V, 2 Gb/s: {energy:.4f} pJ/bit")
    assert energy == pytest.approx(6.0, rel=1e-9)


def test_energy_of_current_ramp_uses_window():
    # 0 to 20 mA over 10 ns: mean 10 mA in the middle half, 5 mA in the first half
    t = np.union1d(np.random.default_rng(4).uniform(0, 10e-9, 300), [0, 10e-9])
    current = 20e-3 * t / 10e-9
    assert measure.energy_pj_per_bit(t, current, 1.2, 2.5e-9, 7.5e-9, 2e9) == pytest.approx(6.0, rel=1e-9)
    assert measure.energy_pj_per_bit(t, current, 1.2, 0.0, 5e-9, 2e9) == pytest.approx(3.0, rel=1e-9)
    supply = np.full(t.size, 1.2)
    assert measure.energy_pj_per_bit(t, current, supply, 0.0, 5e-9, 1e9) == pytest.approx(6.0, rel=1e-9)


def test_repeated_time_points_are_merged():
    # wrdata prints steps below its precision as equal times
    t = np.repeat(np.linspace(0, 10e-9, 101), [1] * 50 + [3] + [1] * 50)
    assert measure.energy_pj_per_bit(t, np.full(t.size, 10e-3), 1.2, 1e-9, 9e-9, 2e9) == pytest.approx(6.0, rel=1e-9)
    t_square, v_square = square(0.4)
    doubled = np.repeat(np.arange(t_square.size), 2)
    assert measure.duty_cycle(t_square[doubled], v_square[doubled], 0.6, 0.0, t_square[-1])[0] == pytest.approx(0.4, abs=1e-9)
    bits = prbs7(300)
    t_eye, v_eye = nrz(bits, 3.2e-9, 100e-12, main=0.1)
    doubled = np.repeat(np.arange(t_eye.size), 2)
    result = measure.eye(t_eye[doubled], v_eye[doubled], bits, UI, 3.2e-9 + 20 * UI + STEP / 2, 127, PHASES)
    assert result["height"] == pytest.approx(0.2, rel=1e-6)
    t_bus, clock, vectors, values = bus_bench()
    doubled = np.repeat(np.arange(t_bus.size), 2)
    vectors = {name: wave[doubled] for name, wave in vectors.items()}
    assert measure.sample_bus(t_bus[doubled], vectors, clock[doubled], 1.2, 1e-9)["d0"].tolist() == values["d0"].tolist()


@pytest.mark.parametrize("change, message", [
    (lambda t, i: (t, -i, 1e-9, 9e-9), "not positive"),
    (lambda t, i: (t, i, 5e-9, 5e-9), "empty window"),
    (lambda t, i: (t, i, 6e-9, 5e-9), "empty window"),
    (lambda t, i: (t, i, 1e-9, 20e-9), "outside the waveform"),
    (lambda t, i: (t[::-1], i, 1e-9, 9e-9), "must not decrease"),
    (lambda t, i: (np.r_[t[:10], t[8], t[11:]], i, 1e-9, 9e-9), "must not decrease"),
    (lambda t, i: (t, i[:-3], 1e-9, 9e-9), "current has"),
    (lambda t, i: (t, np.where(t > 4e-9, np.nan, i), 1e-9, 9e-9), "non-finite"),
    (lambda t, i: (t[:0], i[:0], 1e-9, 9e-9), "t is empty"),
])
def test_energy_bad_input_fails(change, message):
    t = np.linspace(0, 10e-9, 101)
    t, current, t0, t1 = change(t, np.full(101, 10e-3))
    with pytest.raises(ValueError, match=message):
        measure.energy_pj_per_bit(t, current, 1.2, t0, t1, 2e9)


# duty_cycle

def square(duty, period=1e-9, edge=50e-12, vdd=1.2, cycles=10):
    rises = period * (np.arange(cycles) + 0.3)
    falls = rises + duty * period
    knot_t = np.column_stack([rises - edge / 2, rises + edge / 2, falls - edge / 2, falls + edge / 2]).ravel()
    knot_v = np.tile([0, vdd, vdd, 0], cycles)
    return pwl(np.r_[0.0, knot_t], np.r_[0.0, knot_v], period * cycles, 2000)


@pytest.mark.parametrize("duty", [0.40, 0.25, 0.75])
def test_duty_reads_high_fraction(duty):
    t, v = square(duty)
    measured, period = measure.duty_cycle(t, v, 0.6, 0.0, t[-1])
    print(f"duty {duty}: {measured:.5f}, period {period:.4e} s")
    assert measured == pytest.approx(duty, abs=1e-9)
    assert period == pytest.approx(1e-9, rel=1e-9)

    # the complement reads the other way round
    inverted, _ = measure.duty_cycle(t, 1.2 - v, 0.6, 0.0, t[-1])
    assert inverted == pytest.approx(1 - duty, abs=1e-9)


@pytest.mark.parametrize("window, message", [
    ((0.0, 1.5e-9), "1 whole periods"),
    ((3e-9, 3e-9), "empty window"),
    ((0.0, 20e-9), "outside the waveform"),
])
def test_duty_bad_window_fails(window, message):
    t, v = square(0.4)
    with pytest.raises(ValueError, match=message):
        measure.duty_cycle(t, v, 0.6, *window)


@pytest.mark.parametrize("start, level", [(4.5e-9, 0.0), (4.8e-9, 1.2)])
def test_duty_glitch_fails(start, level):
    t, v = square(0.4)
    t = np.union1d(t, [start - 1e-12, start + 21e-12])
    v = np.where((t > start) & (t < start + 20e-12), level, np.interp(t, *square(0.4)))
    with pytest.raises(ValueError, match="off the median"):
        measure.duty_cycle(t, v, 0.6, 0.0, t[-1])


def test_duty_garbled_input_fails():
    t, v = square(0.4)
    with pytest.raises(ValueError, match="non-finite"):
        measure.duty_cycle(t, np.where(t > 2e-9, np.inf, v), 0.6, 0.0, t[-1])
    with pytest.raises(ValueError, match="v has"):
        measure.duty_cycle(t, v[1:], 0.6, 0.0, t[-1])
