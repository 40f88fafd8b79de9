"""Stepped-code interpolator sweep"""
import math
import pathlib

import numpy as np

from catrx import bench, measure, spice

CODES = 64
PERIOD = 1e-9
LSB = PERIOD / CODES

# every code once, then code 0 again one period later
ORDER = tuple(range(CODES + 1))

# Each window holds one word, and its last output edge is measured. That edge lands 1 to 2 ns after
# the word changed (2 to 3 ns with clk_rx in front), so the input edges that made it came at least
# 0.18 ns after the change at slow, where the interpolator's latency is 0.82 ns (1.07 ns from the
# I pins). Such an edge is within 0.02 ps of its final phase (doc/pi_spread.md).
DWELL = {"sources": 2e-9, "clk_rx": 3e-9}
START = {"sources": 3e-9, "clk_rx": 20e-9}
# A 25 ps largest step halves the two-path interpolator's CPU time against 10 ps (96 against 214 CPU s at
# slow) and moves its INL by 0.09 deg and its DNL by 0.001 LSB.
MAX_STEP = 25e-12

# bench quadrature clocks for the sources front: clk_rx's outputs at slow (doc/pi_spread.md)
CLOCK_EDGE_2080 = 62e-12
CLOCK_FIRST_RISE = 0.1e-9

# control lines as the logic drives them: a 50 ps ramp behind a cell's output resistance and the route
CONTROL_RAMP = 50e-12
CONTROL_OHMS = 1e3
CONTROL_WIRE = 10e-15

# slicer clock pin on each interpolator output, from its small-signal capacitance (doc/pi_spread.md)
SLICER_CLOCK_PIN = 30e-15

LINES = ["sa", "sb"] + [f"w{i}" for i in range(16)]
OUTPUTS = {"sources": ["ckd", "ckdb"], "clk_rx": ["ckd", "ckdb", "cke", "ckeb"]}


def controls(code):
    """(sa, sb, count) of an interpolator code; count is the number of units on bank B."""
    quadrant, step = divmod(code % CODES, 16)
    sa = int(quadrant in (1, 2))
    sb = int(quadrant in (2, 3))
    count = step if quadrant in (0, 2) else 16 - step
    return sa, sb, count


def walk(order):
    """Control words that visit the codes of order, one line a word.

    Returns a list of (word, code). A select flips only when its bank has no weight (count 16 for
    bank A, 0 for bank B), so a move across a quadrant takes a word of its own; such words and other
    intermediate words carry code None.
    """
    codes = [int(c) % CODES for c in order]
    if not codes:
        raise ValueError("the code order is empty")
    words = [(controls(codes[0]), codes[0])]
    for code in codes[1:]:
        target = controls(code)
        sa, sb, count = words[-1][0]
        path = []

        # empty each bank whose select must flip, then flip it
        for line, zero in ((0, 16), (1, 0)):
            if (sa, sb)[line] != target[line]:
                while count != zero:
                    count += 1 if zero > count else -1
                    path.append((sa, sb, count))
                if line == 0:
                    sa = target[0]
                else:
                    sb = target[1]
                path.append((sa, sb, count))

        # move the units to the target
        while count != target[2]:
            count += 1 if target[2] > count else -1
            path.append((sa, sb, count))

        if not path:
            path = [target]
        words += [(word, None) for word in path[:-1]] + [(path[-1], code)]
    return words


def line_levels(word):
    sa, sb, count = word
    return [sa, sb] + [int(i < count) for i in range(16)]


def timing(front="sources", dwell=None, start=None):
    """Dwell and first window of a front, unless given."""
    if front not in OUTPUTS:
        raise ValueError(f"unknown front {front!r}; expected one of {sorted(OUTPUTS)}")
    return (DWELL[front] if dwell is None else dwell), (START[front] if start is None else start)


def windows(order=ORDER, front="sources", dwell=None, start=None):
    """(start time, word, code) of each dwell window of a sweep."""
    dwell, start = timing(front, dwell, start)
    return [(start + k * dwell, word, code) for k, (word, code) in enumerate(walk(order))]


def stop_time(order=ORDER, front="sources", dwell=None, start=None):
    dwell, start = timing(front, dwell, start)
    return start + len(walk(order)) * dwell


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def control_sources(order, dwell, start, vdd, suffix, offset=0):
    """PWL drivers of one interpolator's lines, each through a resistor onto a marked route."""
    plan = windows([c + offset for c in order], dwell=dwell, start=start)
    text = ""
    for index, line in enumerate(LINES):
        levels = [line_levels(word)[index] for _, word, _ in plan]
        points = [(0.0, levels[0] * vdd)]
        for (t0, _, _), before, after in zip(plan[1:], levels[:-1], levels[1:]):
            if after != before:
                points += [(t0, before * vdd), (t0 + CONTROL_RAMP, after * vdd)]
        pin = line[:2] + suffix + line[2:] if line.startswith("s") else f"w{suffix}{line[1:]}"
        text += (f"vctl_{pin} {pin}_drv 0 {_pwl(points)}\n"
                 f"rctl_{pin} {pin}_drv {pin} {CONTROL_OHMS:g}\n"
                 f"* wire: ~100 um route from the logic\n"
                 f"cw_{pin} {pin} 0 {CONTROL_WIRE:.3g}\n")
    return text


def _tanh_sharpness(edge_2080, period):
    """k of tanh(k sin(wt))/tanh(k) whose 20-80 % edge takes edge_2080."""
    target = math.sin(math.pi * edge_2080 / period)
    low, high = 0.5, 200.0
    for _ in range(100):
        k = (low + high) / 2
        if math.atanh(0.6 * math.tanh(k)) / k > target:
            low = k
        else:
            high = k
    return k


def bench_clocks(vdd, edge_2080=CLOCK_EDGE_2080):
    """Four rail-to-rail phases at 1 GHz from 50 ohm sources.

    Smooth edges carry no breakpoints, which keeps the time steps between edges long.
    """
    k = _tanh_sharpness(edge_2080, PERIOD)
    omega = 2 * math.pi / PERIOD
    text = "* quadrature phases, 50 ohm each\n"
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        rise = CLOCK_FIRST_RISE + index * PERIOD / 4
        wave = f"tanh({k:.5f}*sin({omega:.6e}*(time-{rise:.6e})))/{math.tanh(k):.8f}"
        text += (f"b{name} {name}_src 0 v={vdd / 2:.6g}+{vdd / 2:.6g}*{wave}\n"
                 f"r{name} {name}_src {name} 50\n")
    return text


CLOCK_LOAD = f"""* next stage of an interpolator output: the deser's clock input stage and a slicer's clock pin
.subckt pi_clock_load in vdd vss
xmn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wire: ~100 um route
cw_out out vss 10f
* slicer clock pin, 24 to 60 fF at slow
cslicer in vss {SLICER_CLOCK_PIN:.3g}
.ends pi_clock_load
"""


def deck(order=ORDER, *, vdd, models, cells, front="sources", dwell=None, start=None,
         max_step=MAX_STEP, probes=None, title=None, data="sweep.txt"):
    """Deck text of one stepped-code transient.

    models and cells are SPICE text (the corner's model lines and the blocks, or their .include
    lines). Front "sources" puts four bench phases through 50 ohm straight into one interpolator.
    Front "clk_rx" puts the lane's I and Q pairs into clk_rx and both interpolators, the edge one
    16 codes ahead as the logic drives it, and needs blocks/levels/rx_clk.sp among the cells. The
    run writes to data the time, the outputs of OUTPUTS[front], the reference (crossing zero as the
    clock rises), the data interpolator's supply current (sources only) and each probe, a name
    mapped to a vector.
    """
    dwell, start = timing(front, dwell, start)
    stop = stop_time(order, front, dwell, start)
    lines = [f"* {title or 'interpolator code sweep'}", models, cells, CLOCK_LOAD]

    # add the supplies
    lines.append("vdd vdd 0 {vdd}")

    if front == "sources":
        lines.append("vpi vddpi 0 {vdd}")
        lines.append(bench_clocks(vdd))
        lines.append(control_sources(order, dwell, start, vdd, "d"))
        pins = "sad sbd " + " ".join(f"wd{i}" for i in range(16))
        lines.append(f"xpi ck0 ck90 ck180 ck270 {pins} ckd ckdb vddpi 0 pi")
        reference = f"v(ck0)-{vdd / 2:.6g}"
        extra = ["i(vpi)"]
    else:
        # both walks must change word at the same instants
        if len(walk(order)) != len(walk([c + 16 for c in order])):
            raise ValueError("with clk_rx in front the order must move the data code one step at a time")
        lines.append(bench.quadrature_clocks())
        lines.append(control_sources(order, dwell, start, vdd, "d"))
        lines.append(control_sources(order, dwell, start, vdd, "e", offset=16))
        pins = ("ckip ckin ckqp ckqn sad sbd " + " ".join(f"wd{i}" for i in range(16)) + " sae sbe "
                + " ".join(f"we{i}" for i in range(16)))
        lines.append(f"xclk {pins} ckd ckdb cke ckeb vdd 0 rx_clk")
        reference = "v(ckip)-v(ckin)"
        extra = []

    # load each output
    for name in OUTPUTS[front]:
        lines.append(f"xload_{name} {name} vdd 0 pi_clock_load")

    vectors = [f"v({n})" for n in OUTPUTS[front]] + ["ref"] + extra + list(dict(probes or {}).values())
    saved = [f"v({n})" for n in OUTPUTS[front]] + extra + list(dict(probes or {}).values())
    saved += ["v(ck0)"] if front == "sources" else ["v(ckip)", "v(ckin)"]
    lines.append(".save " + " ".join(dict.fromkeys(saved)))
    lines.append(f".tran 1p {stop:.6e} 0 {max_step:.3e}")
    lines.append(".control\nrun\n"
                 f"let ref = {reference}\n"
                 f"wrdata {data} {' '.join(vectors)}\n"
                 "quit\n.endc\n.end\n")
    return "\n".join(lines)


def columns(front="sources", probes=()):
    """Names of the columns that a deck of this front writes, for read()."""
    extra = ["idd"] if front == "sources" else []
    return OUTPUTS[front] + ["ref"] + extra + list(dict(probes or {}))


def read(path, front="sources", probes=()):
    return spice.read_wrdata(path, columns(front, probes))


def run(workdir, *, vdd, models, cells, order=ORDER, front="sources", name="sweep", **options):
    """Run a sweep in workdir and return its waveform columns; raises RuntimeError if ngspice fails."""
    workdir = pathlib.Path(workdir)
    probes = dict(options.get("probes") or {})
    text = deck(order, vdd=vdd, models=models, cells=cells, front=front, data=f"{name}.txt", **options)
    spice.run(text, workdir, name)
    return read(workdir / f"{name}.txt", front, probes)


def _wave_column(wave, key):
    if key not in wave:
        raise ValueError(f"the waveform has no column {key!r} (columns: {sorted(wave)})")
    return np.asarray(wave[key], dtype=float)


def edge_phases(wave, order=ORDER, *, vdd, front="sources", output="ckd", dwell=None, start=None,
                falling=False):
    """Phase of every output edge in each code window against the reference's last rising crossing.

    Returns a list, one entry a window that holds a code, of (code, times, phases): the edges' times
    after the window opened and their phases in [0, PERIOD). Raises ValueError when a column is
    missing or garbled, the reference does not run at PERIOD, the waveform ends early or a code
    window holds no edge.
    """
    vdd = float(vdd)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    t = _wave_column(wave, "scale")
    v = _wave_column(wave, output)
    reference = _wave_column(wave, "ref")
    dwell, start = timing(front, dwell, start)
    plan = windows(order, front, dwell, start)
    if t.size < 2 or t[-1] < plan[-1][0] + dwell * 0.999:
        end = t[-1] if t.size else float("nan")
        raise ValueError(f"the waveform ends at {end:.4g} s, before the last window closes at "
                         f"{plan[-1][0] + dwell:.4g} s")

    # find the reference crossings and check their period
    refs = measure.rising_crossings(t, reference, 0.0, hysteresis=0.1 * np.ptp(reference) / 2)
    refs = refs[refs >= plan[0][0] - 2 * PERIOD]
    gaps = np.diff(refs)
    if refs.size < 2 or np.any(np.abs(gaps - PERIOD) > 0.02 * PERIOD):
        raise ValueError(f"the reference does not run at {PERIOD * 1e12:.0f} ps "
                         f"({refs.size} rising crossings after the first window)")

    signal = -v if falling else v
    edges = measure.rising_crossings(t, signal, -vdd / 2 if falling else vdd / 2, hysteresis=0.1 * vdd)
    result = []
    for t0, _, code in plan:
        if code is None:
            continue
        inside = edges[(edges >= t0) & (edges < t0 + dwell)]
        if inside.size == 0:
            raise ValueError(f"no {'falling' if falling else 'rising'} edge of {output} in the window of "
                             f"code {code} ({t0 * 1e9:.3f} to {(t0 + dwell) * 1e9:.3f} ns)")
        before = np.searchsorted(refs, inside, side="right") - 1
        if np.any(before < 0):
            raise ValueError(f"an edge of {output} at code {code} comes before the first reference crossing")
        result.append((code, inside - t0, (inside - refs[before]) % PERIOD))
    return result


def phases(wave, order=ORDER, *, vdd, front="sources", output="ckd", dwell=None, start=None, falling=False):
    """Delay of each of the 64 codes (s), from the last edge of its windows, unwrapped to rise with the code.

    delays[0] lies in [0, PERIOD); each later code is placed within half a period of one step past
    the code before it, so a reversal shows as a step at or below zero. A code visited more than once
    takes the mean of its visits.
    """
    visits = {}
    for code, _, window in edge_phases(wave, order, vdd=vdd, front=front, output=output, dwell=dwell,
                                       start=start, falling=falling):
        visits.setdefault(code, []).append(window[-1])
    missing = sorted(set(range(CODES)) - set(visits))
    if missing:
        raise ValueError(f"the sweep does not visit codes {missing}")

    # average repeated visits about the first, so a wrap at the period edge can't split them
    wrapped = np.empty(CODES)
    for code, values in visits.items():
        values = np.asarray(values)
        values = values[0] + (values - values[0] + PERIOD / 2) % PERIOD - PERIOD / 2
        wrapped[code] = values.mean() % PERIOD

    delays = np.empty(CODES)
    delays[0] = wrapped[0]
    for code in range(1, CODES):
        expected = delays[code - 1] + LSB
        delays[code] = wrapped[code] + PERIOD * np.round((expected - wrapped[code]) / PERIOD)
    return delays


def steps(delays):
    """Phase step (s) from each code to the next, the last one wrapping to code 0 one period later."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"expected {CODES} finite delays, got shape {delays.shape}")
    return np.diff(np.append(delays, delays[0] + PERIOD))


def linearity(delays):
    """Figures of a delay table: codes per period, reversals, INL (deg) and DNL (LSB).

    The INL is taken against the end-point line through code 0 and code 64, which is code 0 one
    period later. That line has the ideal slope of one period per 64 codes, which the ring of codes
    forces, and no fitted offset, so the figure is at most twice that against a best offset.
    """
    delays = np.asarray(delays, dtype=float)
    step = steps(delays)
    span = delays[CODES - 1] - delays[0] + LSB
    if abs(span - PERIOD) <= LSB / 2:
        codes_per_period = CODES
    elif span > PERIOD:
        codes_per_period = int(np.count_nonzero(delays - delays[0] < PERIOD))
    else:
        codes_per_period = int(round(PERIOD / ((delays[CODES - 1] - delays[0]) / (CODES - 1))))
    error = delays - delays[0] - np.arange(CODES) * LSB
    return dict(
        codes_per_period=codes_per_period,
        reversals=int(np.count_nonzero(step <= 0)),
        inl_deg=float(np.max(np.abs(error)) / PERIOD * 360),
        dnl_lsb=float(np.max(np.abs(step / LSB - 1))),
        span_s=float(span),
    )
