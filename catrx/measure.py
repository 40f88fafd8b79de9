"""Lane waveform measurements"""
import numbers

import numpy as np


def _number(value, name, positive=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _count(value, name, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _real_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} holds a non-finite value ({array[bad[0]]}) at index {bad[0]}")
    return array


def _time(t):
    t = _real_array(t, "t")
    steps = np.diff(t)
    if np.any(steps < 0):
        k = int(np.flatnonzero(steps < 0)[0])
        raise ValueError(f"t must not decrease: t[{k}]={t[k]:.6g}, t[{k + 1}]={t[k + 1]:.6g}")
    if np.count_nonzero(steps > 0) < 1:
        raise ValueError(f"t needs at least 2 distinct points, got {t.size} points")
    return t


def _distinct(t):
    # Keep the last sample of each repeated time. wrdata prints the tiny steps that
    # ngspice takes after a breakpoint as equal times, even at numdgt=10.
    return np.concatenate([np.diff(t) > 0, [True]])


def _wave(values, t, name):
    wave = _real_array(values, name)
    if wave.size != t.size:
        raise ValueError(f"{name} has {wave.size} points but t has {t.size}")
    return wave


def _bits(values, name):
    array = np.asarray(values)
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must hold bits 0/1, got dtype {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero((array != 0) & (array != 1))
    if bad.size:
        raise ValueError(f"{name} must hold only 0 and 1, got {array[bad[0]]!r} at index {bad[0]}")
    return array.astype(int)


def _window(t, t0, t1):
    t0 = _number(t0, "t0")
    t1 = _number(t1, "t1")
    if not t1 > t0:
        raise ValueError(f"empty window: t1 ({t1:.6g}) must be after t0 ({t0:.6g})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] lies outside the waveform [{t[0]:.6g}, {t[-1]:.6g}]")
    return t0, t1


def rising_crossings(t, v, threshold, hysteresis=0.0):
    """Return the times at which v rises through threshold, by linear interpolation.

    With hysteresis h > 0, a crossing counts only once v has been below
    threshold - h since the last one and goes on above threshold + h, so
    ringing around the threshold gives one edge. The time reported is the
    first upward crossing after the last low sample.
    """
    t = _time(t)
    v = _wave(v, t, "v")
    keep = _distinct(t)
    t, v = t[keep], v[keep]
    threshold = _number(threshold, "threshold")
    hysteresis = _number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis}")

    # find upward crossings (index of the first sample at or above)
    above = v >= threshold
    up = np.flatnonzero(~above[:-1] & above[1:]) + 1

    if hysteresis > 0:
        low = v < threshold - hysteresis
        high = v > threshold + hysteresis

        # track the Schmitt trigger state
        defined = low | high
        last = np.maximum.accumulate(np.where(defined, np.arange(v.size), -1))
        state = np.where(last >= 0, high[np.maximum(last, 0)], False)
        armed = np.where(last >= 0, low[np.maximum(last, 0)], False)
        events = np.flatnonzero(armed[:-1] & state[1:]) + 1

        # take the first threshold crossing after the last low sample
        last_low = np.maximum.accumulate(np.where(low, np.arange(v.size), -1))[events - 1]
        up = up[np.searchsorted(up, last_low, side="right")]

    before = up - 1
    fraction = (threshold - v[before]) / (v[up] - v[before])
    return t[before] + fraction * (t[up] - t[before])


def words_to_bits(words):
    """Flatten 8-bit words (dout0 first in each word) into one bit stream."""
    try:
        array = np.asarray(words)
    except ValueError as error:
        raise ValueError(f"words are ragged: {error}") from None
    if array.size == 0:
        raise ValueError("no words given")
    if array.ndim != 2 or array.shape[1] != 8:
        raise ValueError(f"each word must have exactly 8 bits, got shape {array.shape}")
    return _bits(array.reshape(-1), "words")


def sample_bus(t, vectors, clock, vdd, edge_offset):
    """Sample logic waveforms at each rising edge of clock plus edge_offset.

    vectors maps a name to a waveform on t. clock is a waveform on t or a key
    of vectors. Edges are the rising crossings of vdd/2 (armed below 0.3 vdd).
    Sample times outside t are dropped. Returns a dict of name to an
    int array of 0/1 (threshold vdd/2), one entry per edge. A sample between
    0.3 and 0.7 vdd raises ValueError because it is not a logic level.
    """
    t = _time(t)
    vdd = _number(vdd, "vdd", positive=True)
    edge_offset = _number(edge_offset, "edge_offset")
    if not isinstance(vectors, dict) or not vectors:
        raise ValueError("vectors must be a non-empty dict of name to waveform")
    if isinstance(clock, str):
        if clock not in vectors:
            raise ValueError(f"clock {clock!r} is not among the vectors {sorted(vectors)}")
        clock = vectors[clock]
    clock = _wave(clock, t, "clock")
    keep = _distinct(t)
    printed, t, clock = t, t[keep], clock[keep]

    # find sample times
    edges = rising_crossings(t, clock, vdd / 2, hysteresis=0.2 * vdd)
    times = edges + edge_offset
    times = times[(times >= t[0]) & (times <= t[-1])]
    if times.size == 0:
        raise ValueError(f"no rising clock edge (+{edge_offset:.3g} s) inside the waveform")

    # sample and check levels
    samples = {}
    for name, values in vectors.items():
        wave = _wave(values, printed, str(name))[keep]
        levels = np.interp(times, t, wave)
        undefined = np.flatnonzero((levels > 0.3 * vdd) & (levels < 0.7 * vdd))
        if undefined.size:
            k = undefined[0]
            raise ValueError(f"{name} is {levels[k]:.3f} V at {times[k]:.6g} s, between 0.3 and 0.7 vdd "
                             f"(undefined logic level, {undefined.size} of {times.size} samples)")
        samples[name] = (levels > vdd / 2).astype(int)
    return samples


def compare_bits(received, pattern, min_bits):
    """Compare received bits with a periodic pattern at its best rotation.

    The received stream is taken as a stretch of the repeated pattern starting
    at an unknown phase. Every rotation is tried and the one with the fewest
    mismatches wins (the lowest rotation on a tie). No inversion is tried, so
    an inverted stream reads about half its bits in error.
    Returns (errors, bits_checked, rotation), where received[0] lines up with
    pattern[rotation].
    """
    received = _bits(received, "received")
    pattern = _bits(pattern, "pattern")
    min_bits = _count(min_bits, "min_bits", 1)
    if received.size < min_bits:
        raise ValueError(f"only {received.size} bits received, at least {min_bits} needed")

    n = received.size
    repeated = np.resize(pattern, pattern.size + n)
    errors = np.array([np.count_nonzero(repeated[r:r + n] != received) for r in range(pattern.size)])
    rotation = int(np.argmin(errors))
    return int(errors[rotation]), n, rotation


def widest_run(mask):
    """Return (start, length) of the longest circular run of True in mask.

    A mask that is all True gives (0, len), all False gives (0, 0). On a tie
    the run met first after the first False entry is kept.
    """
    mask = np.asarray(mask)
    if mask.dtype.kind != "b" or mask.ndim != 1 or mask.size == 0:
        raise ValueError("mask must be a non-empty one-dimensional boolean array")
    n = mask.size
    if mask.all():
        return 0, n
    if not mask.any():
        return 0, 0

    # rotate a False entry to the front so that no run wraps
    offset = int(np.flatnonzero(~mask)[0])
    rolled = np.roll(mask, -offset).astype(int)
    edges = np.diff(np.concatenate([[0], rolled, [0]]))
    starts = np.flatnonzero(edges == 1)
    lengths = np.flatnonzero(edges == -1) - starts
    k = int(np.argmax(lengths))
    return int((starts[k] + offset) % n), int(lengths[k])


def eye(t, v, sent_bits, ui, t_start, n_bits, phases=64):
    """Measure the inner eye of v (differential, 0 V threshold) over n_bits UI from t_start.

    sent_bits[k] is taken as sent over [k*ui, (k+1)*ui) and v as that pattern
    delayed by an unknown latency. v is resampled at `phases` points per UI
    over the window.

    The latency is found by correlating the resampled window (mean removed)
    with the +-1 sequence of sent_bits, held for one UI per bit, at every
    whole-bit shift and every sub-UI shift of ui/phases, and taking the peak.
    Shifts that tie within 1e-9 of the peak (a repeated pattern) resolve to the
    smallest latency that is not negative. At the peak the label edges sit
    where the signed transitions of v sum to zero, which is inside the
    crossing region, so ISI moves the latency by a fraction of the crossing
    spread and not into the open eye. Each sample is then labelled with the
    bit that the latency puts there. sent_bits must reach one bit past the
    last one in the window.

    Returns a dict:
      height       inner eye, min(ones) - max(zeros), at the best phase (V, negative if closed)
      width_ui     widest circular run of phases with min(ones) > 0 and max(zeros) < 0 (UI)
      centre_time  time of the centre of that run in the first UI, in [t_start, t_start + ui),
                   or None when no phase is open
      best_time    time of the best-height phase in the first UI
      latency_s    delay from sent_bits to v (s), resolved to ui/phases
      mean         mean of v over the window (V)
      correlation  normalised correlation at the peak (near 1 for a clean eye)
      heights      inner eye per phase (V), phase 0 at t_start
    """
    t = _time(t)
    v = _wave(v, t, "v")
    keep = _distinct(t)
    t, v = t[keep], v[keep]
    bits = _bits(sent_bits, "sent_bits")
    ui = _number(ui, "ui", positive=True)
    t_start = _number(t_start, "t_start")
    n_bits = _count(n_bits, "n_bits", 2)
    phases = _count(phases, "phases", 2)
    t_stop = t_start + n_bits * ui
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"eye window [{t_start:.6g}, {t_stop:.6g}] lies outside the waveform "
                         f"[{t[0]:.6g}, {t[-1]:.6g}]")
    if np.count_nonzero((t >= t_start) & (t <= t_stop)) < 2 * n_bits:
        raise ValueError(f"waveform too coarse: fewer than 2 points per UI in the eye window")
    if bits.size < n_bits + 1:
        raise ValueError(f"sent_bits has {bits.size} bits, the window needs at least {n_bits + 1}")

    # resample the window, one row per UI
    step = ui / phases
    offsets = np.arange(n_bits)[:, None] * phases + np.arange(phases)[None, :]
    samples = np.interp(t_start + offsets * step, t, v)
    centred = samples - samples.mean()
    if not np.any(centred):
        raise ValueError("v is flat over the eye window")

    # correlate for every bit shift m and sub-UI shift q
    signs = 2 * bits - 1
    partial = np.concatenate([np.zeros((n_bits, 1)), np.cumsum(centred, axis=1)], axis=1)
    shifts = bits.size - n_bits
    score = np.empty((shifts, phases))
    for q in range(phases):
        early = partial[:, phases - q]
        late = partial[:, -1] - early
        score[:, q] = (np.correlate(signs[:-1], early, "valid")
                       + np.correlate(signs[1:], late, "valid"))

    # choose the peak, smallest non-negative latency on a tie
    peak = score.max()
    m_index, q_index = np.nonzero(score >= peak - 1e-9 * abs(peak))
    latencies = t_start - (m_index + q_index / phases) * ui
    causal = latencies >= -0.5 * step
    pick = np.argmin(np.where(causal, latencies, np.inf)) if causal.any() else np.argmax(latencies)
    m, q = int(m_index[pick]), int(q_index[pick])
    latency = float(latencies[pick])
    correlation = peak / np.sqrt(np.sum(centred ** 2) * centred.size)

    # label samples with their bits
    carry = (np.arange(phases) >= phases - q).astype(int)
    labels = bits[m + np.arange(n_bits)[:, None] + carry[None, :]]
    ones = np.where(labels == 1, samples, np.inf).min(axis=0)
    zeros = np.where(labels == 0, samples, -np.inf).max(axis=0)
    if not (np.all(np.isfinite(ones)) and np.all(np.isfinite(zeros))):
        raise ValueError("the eye window must hold both ones and zeros at every phase")

    # measure height, width and centre
    heights = ones - zeros
    best = int(np.argmax(heights))
    start, length = widest_run((ones > 0) & (zeros < 0))
    if length == phases:
        centre_time = t_start + best * step
    elif length:
        centre_time = t_start + ((start + (length - 1) / 2) % phases) * step
    else:
        centre_time = None

    return {
        "height": float(heights[best]),
        "width_ui": length / phases,
        "centre_time": centre_time,
        "best_time": t_start + best * step,
        "latency_s": latency,
        "mean": float(samples.mean()),
        "correlation": float(correlation),
        "heights": heights,
    }


def energy_pj_per_bit(t, current, vdd, t0, t1, bit_rate):
    """Return the mean of vdd*current over [t0, t1] divided by bit_rate, in pJ.

    current is the current drawn from the supply (positive), for example
    -i(vvdd) of an ngspice source. vdd is a number or a waveform on t. The
    window ends are interpolated and the mean is trapezoidal. A mean power that
    is not positive raises ValueError because it points at a sign error.
    """
    t = _time(t)
    current = _wave(current, t, "current")
    if np.ndim(vdd) == 0:
        supply = np.full(t.size, _number(vdd, "vdd", positive=True))
    else:
        supply = _wave(vdd, t, "vdd")
    keep = _distinct(t)
    t, current, supply = t[keep], current[keep], supply[keep]
    bit_rate = _number(bit_rate, "bit_rate", positive=True)
    t0, t1 = _window(t, t0, t1)

    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    power = np.interp(times, t, supply * current)
    mean_power = np.trapezoid(power, times) / (t1 - t0)
    if not mean_power > 0:
        raise ValueError(f"mean supply power is {mean_power:.4g} W, not positive: "
                         "pass the current drawn from the supply")
    return mean_power / bit_rate * 1e12


def duty_cycle(t, v, threshold, t0, t1):
    """Return (duty, period) of v over the whole periods between rising crossings in [t0, t1].

    duty is the high fraction (v above threshold) of those periods. At least
    2 whole periods must lie in the window, and a period more than 20 % off
    the median raises ValueError because a glitch would otherwise add a
    short period.
    """
    t = _time(t)
    v = _wave(v, t, "v")
    keep = _distinct(t)
    t, v = t[keep], v[keep]
    threshold = _number(threshold, "threshold")
    t0, t1 = _window(t, t0, t1)

    rises = rising_crossings(t, v, threshold)
    falls = rising_crossings(t, -v, -threshold)
    rises = rises[(rises >= t0) & (rises <= t1)]
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole periods in the window, at least 2 needed")

    # reject glitches, which show up as short periods
    periods = np.diff(rises)
    typical = np.median(periods)
    irregular = np.flatnonzero(np.abs(periods - typical) > 0.2 * typical)
    if irregular.size:
        k = int(irregular[0])
        raise ValueError(f"period starting at {rises[k]:.6g} s is {periods[k]:.4g} s, "
                         f"more than 20 % off the median {typical:.4g} s (glitch or missing edge)")
    falls = falls[np.searchsorted(falls, rises[:-1])]

    span = rises[-1] - rises[0]
    duty = float(np.sum(falls - rises[:-1]) / span)
    return duty, float(span / (rises.size - 1))
