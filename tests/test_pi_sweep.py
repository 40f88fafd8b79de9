"""Interpolator sweep tests"""
import numpy as np
import pytest

from catrx import pi_sweep
from catrx.pi_sweep import CODES, LSB, PERIOD

VDD = 1.2
RAMP = 40e-12
REFERENCE_RISE = 0.1e-9


def ideal(offset=120e-12):
    return offset + np.arange(CODES) * LSB


def synthetic(delays, order=pi_sweep.ORDER, stall=None):
    """Reference and ckd waveforms of a sweep whose code c sits at delays[c] after the reference.

    Each output edge takes the word of the window in which its reference edge falls and lands
    delays[code] later, so it may land in the next window, as the interpolator's latency makes it.
    Windows without a code keep the last code. With stall = code, no edge leaves in that code's windows.
    """
    plan = pi_sweep.windows(order)
    starts = np.array([t0 for t0, _, _ in plan])
    stop = plan[-1][0] + pi_sweep.DWELL["sources"]
    references = REFERENCE_RISE + np.arange(int(stop / PERIOD) + 2) * PERIOD

    # reference: a triangle through zero, rising at each reference time
    ref_t = np.sort(np.concatenate([references - PERIOD / 4, references + PERIOD / 4]))
    ref_v = np.tile([-1.0, 1.0], references.size)

    # output: each edge delayed by the code its reference edge met
    knots_t, knots_v = [0.0], [0.0]
    delay = delays[plan[0][2]]
    for reference in references:
        window = max(int(np.searchsorted(starts, reference, side="right")) - 1, 0)
        code = plan[window][2]
        if code is not None:
            delay = delays[code]
        rise = reference + delay
        if code is not None and code == stall:
            continue
        if rise - RAMP / 2 <= knots_t[-1] or rise + PERIOD / 2 + RAMP / 2 > stop + PERIOD:
            continue
        knots_t += [rise - RAMP / 2, rise + RAMP / 2, rise + PERIOD / 2 - RAMP / 2, rise + PERIOD / 2 + RAMP / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    knots_t.append(stop + PERIOD)
    knots_v.append(0.0)

    rng = np.random.default_rng(3)
    t = np.union1d(np.union1d(rng.uniform(0, stop, 40000), knots_t), ref_t)
    t = t[(t >= 0) & (t <= stop)]
    return {"scale": t, "ckd": np.interp(t, knots_t, knots_v), "ref": np.interp(t, ref_t, ref_v)}


# code map and walk

def test_controls_follow_the_quadrants():
    assert pi_sweep.controls(0) == (0, 0, 0)
    assert pi_sweep.controls(15) == (0, 0, 15)
    assert pi_sweep.controls(16) == (1, 0, 16)
    assert pi_sweep.controls(17) == (1, 0, 15)
    assert pi_sweep.controls(32) == (1, 1, 0)
    assert pi_sweep.controls(48) == (0, 1, 16)
    assert pi_sweep.controls(63) == (0, 1, 1)
    assert pi_sweep.controls(64) == pi_sweep.controls(0)


@pytest.mark.parametrize("order", [pi_sweep.ORDER, tuple(reversed(pi_sweep.ORDER)), (5, 40, 3)])
def test_walk_changes_one_line_and_flips_at_zero_weight(order):
    words = pi_sweep.walk(order)
    for (before, _), (after, _) in zip(words, words[1:]):
        changed = np.flatnonzero(np.array(pi_sweep.line_levels(before)) != pi_sweep.line_levels(after))
        assert changed.size == 1
        if before[0] != after[0]:
            assert before[2] == after[2] == 16
        if before[1] != after[1]:
            assert before[2] == after[2] == 0
    visited = [code for _, code in words if code is not None]
    assert visited == [c % CODES for c in order]


def test_walk_crosses_a_quadrant_in_one_extra_word():
    words = pi_sweep.walk([15, 16, 17])
    assert words == [((0, 0, 15), 15), ((0, 0, 16), None), ((1, 0, 16), 16), ((1, 0, 15), 17)]
    assert len(pi_sweep.walk(pi_sweep.ORDER)) == CODES + 1 + 4


# phase extraction

def test_phases_of_an_ideal_sweep():
    delays = ideal()
    found = pi_sweep.phases(synthetic(delays), vdd=VDD)
    assert np.max(np.abs(found - delays)) < 0.05e-12
    figures = pi_sweep.linearity(found)
    assert figures["codes_per_period"] == 64
    assert figures["reversals"] == 0
    assert figures["inl_deg"] < 0.02
    assert figures["dnl_lsb"] < 0.01


def test_phases_unwrap_past_the_period_edge():
    delays = ideal(offset=900e-12)
    found = pi_sweep.phases(synthetic(delays % PERIOD), vdd=VDD)
    assert found[0] == pytest.approx(900e-12, abs=0.05e-12)
    assert found[63] == pytest.approx(900e-12 + 63 * LSB, abs=0.05e-12)


@pytest.mark.parametrize("order", [pi_sweep.ORDER, tuple(reversed(pi_sweep.ORDER))])
def test_reversal_is_found_in_either_walk(order):
    delays = ideal()
    delays[20] = delays[19] - 3e-12
    found = pi_sweep.phases(synthetic(delays, order), order, vdd=VDD)
    assert np.max(np.abs(found - delays)) < 0.05e-12
    figures = pi_sweep.linearity(found)
    assert figures["reversals"] == 1
    step = pi_sweep.steps(found)
    assert step[19] == pytest.approx(-3e-12, abs=0.05e-12)


def test_reversal_at_the_wrap_is_counted():
    delays = ideal()
    delays[63] = delays[0] + PERIOD + 2e-12
    assert pi_sweep.linearity(delays)["reversals"] == 1


def test_inl_of_a_known_bow():
    # a bow of 10 ps in every quadrant, zero at the quadrant ends: 3.6 degrees
    code = np.arange(CODES)
    bow = 10e-12 * np.sin(np.pi * (code % 16) / 16)
    assert pi_sweep.linearity(ideal() + bow)["inl_deg"] == pytest.approx(3.6, abs=0.01)
    assert pi_sweep.linearity(ideal() - bow)["inl_deg"] == pytest.approx(3.6, abs=0.01)


def test_inl_is_taken_from_the_end_point_line():
    # a cosine over the turn reaches twice its amplitude from the code-0 end point
    code = np.arange(CODES)
    error = 5e-12 * np.cos(2 * np.pi * code / CODES)
    assert pi_sweep.linearity(ideal() + error)["inl_deg"] == pytest.approx(3.6, abs=0.01)


def test_dnl_takes_the_worse_of_a_long_and_a_short_step():
    delays = ideal()
    delays[10:] += 6e-12
    delays[40:] -= 3e-12
    assert pi_sweep.linearity(delays)["dnl_lsb"] == pytest.approx(6 / 15.625, abs=1e-3)
    delays = ideal()
    delays[10:] += 3e-12
    delays[40:] -= 6e-12
    assert pi_sweep.linearity(delays)["dnl_lsb"] == pytest.approx(6 / 15.625, abs=1e-3)


def test_codes_per_period_counts_a_long_and_a_short_turn():
    code = np.arange(CODES)
    assert pi_sweep.linearity(100e-12 + code * LSB * 1.1)["codes_per_period"] == 59
    assert pi_sweep.linearity(100e-12 + code * LSB * 0.9)["codes_per_period"] == 71


# missing or garbled input

def test_missing_column_fails():
    wave = synthetic(ideal())
    del wave["ckd"]
    with pytest.raises(ValueError, match="no column 'ckd'"):
        pi_sweep.phases(wave, vdd=VDD)


def test_short_waveform_fails():
    wave = synthetic(ideal())
    keep = wave["scale"] < 100e-9
    with pytest.raises(ValueError, match="ends at"):
        pi_sweep.phases({k: v[keep] for k, v in wave.items()}, vdd=VDD)


def test_stopped_clock_fails_with_its_code():
    with pytest.raises(ValueError, match="code 30"):
        pi_sweep.phases(synthetic(ideal(), stall=30), vdd=VDD)


def test_garbled_reference_fails():
    wave = synthetic(ideal())
    wave["ref"] = wave["ref"].copy()
    wave["ref"][1000] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        pi_sweep.phases(wave, vdd=VDD)


def test_reference_at_the_wrong_rate_fails():
    wave = synthetic(ideal())
    wave["ref"] = np.sin(2 * np.pi * wave["scale"] / 1.3e-9)
    with pytest.raises(ValueError, match="does not run at 1000 ps"):
        pi_sweep.phases(wave, vdd=VDD)


def test_wrong_table_size_fails():
    with pytest.raises(ValueError, match="expected 64"):
        pi_sweep.linearity(ideal()[:63])
