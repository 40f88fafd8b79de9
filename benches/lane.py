#!/usr/bin/env python3
"""Transistor lane bench"""
import argparse
import json
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from catrx import measure, prbs, spice  # noqa: E402
from catrx.pi_sweep import controls as pi_controls  # noqa: E402
from model.eye import PATTERN_BITS, WARMUP_UI  # noqa: E402

from catrx.bench import (CLOCK_EDGE_2080, CLOCK_EMF, CLOCK_PERIOD, COMMON_MODE, I_CLOCK_RISE,  # noqa: E402
                         LEAVES, LEVELS, SLICERS, T_START, TX_EDGE, TX_EMF, UI, quadrature_clocks)

BIT_RATE = 1 / UI
PI_STEP = CLOCK_PERIOD / 64
TRIM_BITS = 7
TRIM_MAX = 2 ** (TRIM_BITS - 1) - 1
CTLE_CODES = 16
RESET_RELEASE = 3e-9


def bus(prefix, count):
    return [f"{prefix}{i}" for i in range(count)]


def trim_lines(value):
    """Sign-magnitude trim lines, bit 0 first and the sign last."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"trim must be an integer, got {value!r}")
    if not -TRIM_MAX <= value <= TRIM_MAX:
        raise ValueError(f"trim {value} is outside +-{TRIM_MAX}")
    magnitude = abs(int(value))
    return [(magnitude >> i) & 1 for i in range(TRIM_BITS - 1)] + [int(value < 0)]


def scan_controls(ctle_code, pi_code):
    """Lane controls for a code pair picked by the bench's own scan, every trim at zero."""
    lines = {}
    for name, code in (("pi_d", pi_code), ("pi_e", pi_code + 16)):
        sa, sb, count = pi_controls(code)
        lines[name] = (sa, sb, (1 << count) - 1)
    return dict(ctle_code=ctle_code, cal=False, trim={s: 0 for s in SLICERS}, **lines)


def check_controls(controls):
    """Reject a control set the lane can't apply, before any simulation starts."""
    missing = {"ctle_code", "cal", "trim", "pi_d", "pi_e"} - set(controls)
    if missing:
        raise ValueError(f"lane controls lack {sorted(missing)}")
    if not 0 <= int(controls["ctle_code"]) < CTLE_CODES:
        raise ValueError(f"CTLE code {controls['ctle_code']} is outside 0..{CTLE_CODES - 1}")
    if set(controls["trim"]) != set(SLICERS):
        raise ValueError(f"trims must name exactly {SLICERS}, got {sorted(controls['trim'])}")
    for slicer in SLICERS:
        trim_lines(controls["trim"][slicer])
    for key in ("pi_d", "pi_e"):
        sa, sb, weights = controls[key]
        if sa not in (0, 1) or sb not in (0, 1) or not 0 <= weights < 1 << 16:
            raise ValueError(f"{key} lines {controls[key]} are not (sa, sb, w[15:0])")


class Lane:
    def __init__(self, corner, workdir, channel="ch14", header=None, netlist=None, stand_ins=()):
        self.corner = corner
        self.workdir = pathlib.Path(workdir)
        self.channel = channel
        known = spice.conditions(corner)
        self.vdd = known["vdd"] if known else float(os.environ["SIGNOFF_VDD"])
        self.header = header
        self.netlist = netlist
        self.stand_ins = set(stand_ins)
        info = ROOT / "channel" / f"{channel}.json"
        if not info.exists():
            raise FileNotFoundError(f"channel description missing: {info} (run channel/stripline.py)")
        self.channel_info = json.loads(info.read_text())

    # deck pieces

    def preamble(self, title):
        lines = [f"* {title}"]
        if self.header:
            lines.append(f".include {self.header}")
        else:
            lines.append(spice.corner_header(self.corner))
        if self.netlist:
            lines.append(f".include {self.netlist}")
        else:
            for leaf in LEAVES:
                folder = ROOT / ("benches/stand_ins" if leaf in self.stand_ins else "blocks")
                lines.append(f".include {folder / (leaf + '.sp')}")
        for level in LEVELS:
            lines.append(f".include {ROOT / 'blocks' / 'levels' / (level + '.sp')}")
        lines.append(f".include {ROOT / 'channel' / (self.channel + '.sp')}")
        lines.append(f"vdd vdd 0 {self.vdd}")
        lines.append("SOLVER_OPTIONS")
        return "\n".join(lines) + "\n"

    def control_sources(self, controls):
        check_controls(controls)
        lines = ["* logic-level controls"]
        for i in range(CTLE_CODES - 1):
            lines.append(f"ven{i} en{i} 0 {self.vdd if i < controls['ctle_code'] else 0}")
        lines.append(f"vcal cal 0 {self.vdd if controls['cal'] else 0}")
        for name in ("d", "e"):
            sa, sb, weights = controls[f"pi_{name}"]
            lines.append(f"vsa{name} sa{name} 0 {sa * self.vdd}")
            lines.append(f"vsb{name} sb{name} 0 {sb * self.vdd}")
            for i in range(16):
                lines.append(f"vw{name}{i} w{name}{i} 0 {self.vdd if weights >> i & 1 else 0}")
        for slicer in SLICERS:
            for i, bit in enumerate(trim_lines(controls["trim"][slicer])):
                lines.append(f"vtr{slicer}_{i} tr{slicer}_{i} 0 {bit * self.vdd}")
        return "\n".join(lines) + "\n"

    def bias_source(self):
        return ("* bias: 50 uA through 1 Mohm || 1 pF\n"
                "ibias 0 ibias 50u\nrbias ibias 0 1meg\ncbias ibias 0 1p\n")

    @staticmethod
    def pwl(points):
        body = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
        return f"pwl({body})"

    def tx_sources(self, bits):
        """Differential NRZ EMF, 50 ohm per side, held at common mode until T_START."""
        amplitude = TX_EMF / 4
        points_p, points_n = [(0, COMMON_MODE), (T_START, COMMON_MODE)], [(0, COMMON_MODE), (T_START, COMMON_MODE)]
        level = 0.0
        for k, bit in enumerate(bits):
            target = amplitude if bit else -amplitude
            if target != level:
                t0 = T_START + k * UI
                if t0 > points_p[-1][0]:
                    points_p.append((t0, COMMON_MODE + level))
                    points_n.append((t0, COMMON_MODE - level))
                points_p.append((t0 + TX_EDGE, COMMON_MODE + target))
                points_n.append((t0 + TX_EDGE, COMMON_MODE - target))
                level = target
        return (f"vtxp txp_src 0 {self.pwl(points_p)}\nvtxn txn_src 0 {self.pwl(points_n)}\n"
                "rtxp txp_src txp 50\nrtxn txn_src txn 50\n")

    def lane_instance(self):
        ports = (["rxp", "rxn", "ckip", "ckin", "ckqp", "ckqn", "ibias"] + bus("en", 15) + ["cal", "sad", "sbd"]
                 + bus("wd", 16) + ["sae", "sbe"] + bus("we", 16)
                 + [f"tr{s}_{i}" for s in SLICERS for i in range(TRIM_BITS)]
                 + ["rstn"] + bus("dout", 8) + bus("eout", 8) + ["clk250", "vinp", "vinn", "vcm", "vdd", "0"])
        loads = "".join(f"cload_{n} {n} 0 5f\n" for n in bus("dout", 8) + bus("eout", 8) + ["clk250"])
        return "xlane " + " ".join(ports) + " rx_lane\n" + loads

    # runs

    def ctle_scan(self):
        """AC of channel and front end for every boost code; returns the code with the widest pulse eye."""
        print("lane: CTLE code scan, AC of channel + rx_afe for 16 codes", flush=True)
        fstep, fstop = 10e6, 20e9
        points = int(round(fstop / fstep))
        deck = self.preamble("lane ctle code scan")
        deck += self.bias_source()
        deck += "vtxp txp 0 dc 0.6 ac 0.5\nvtxn txn 0 dc 0.6 ac 0.5 180\n"
        deck += "rtp txp txp_l 50\nrtn txn txn_l 50\n"
        deck += f"xch txp_l txn_l rxp rxn {self.channel}\n"
        deck += "xafe rxp rxn vinp vinn " + " ".join(bus("en", 15)) + " cal vcm vcms ibias vdd 0 rx_afe\n"
        deck += "cvinp vinp 0 60f\ncvinn vinn 0 60f\n"
        deck += self.control_sources(scan_controls(0, 0))
        deck += ".save v(vinp) v(vinn)\n.control\n"
        for code in range(16):
            if code > 0:
                deck += f"alter ven{code - 1} dc = {self.vdd}\n"
            deck += f"ac lin {points} {fstep} {fstop}\n"
            deck += f"wrdata ac_{code}.txt v(vinp,vinn)\n"
        deck += "quit\n.endc\n.end\n"
        run_deck(deck, self.workdir, "ctle_scan")
        best = None
        results = []
        for code in range(16):
            raw = np.loadtxt(self.workdir / f"ac_{code}.txt", ndmin=2)
            # wrdata writes real and imaginary parts of a complex vector
            freq, h = raw[:, 0], raw[:, 1] + 1j * raw[:, 2]
            height, t_opt = pulse_eye(freq, h)
            results.append((code, height, t_opt))
            print(f"lane:   code {code:2d}: pulse eye {height * 1e3:7.1f} mV at {t_opt * 1e12:7.1f} ps", flush=True)
            if best is None or height > best[1]:
                best = (code, height, t_opt)
        return best

    def clock_delay(self, code):
        """Delay from the I clock's rising crossing to ckd at one data code, from a clock-path transient."""
        print(f"lane: clock path delay at interpolator code {code}", flush=True)
        stop = 12e-9
        deck = self.preamble(f"lane clock delay code {code}")
        deck += quadrature_clocks()
        deck += self.control_sources(scan_controls(0, code))
        ports = (["ckip", "ckin", "ckqp", "ckqn", "sad", "sbd"] + bus("wd", 16) + ["sae", "sbe"] + bus("we", 16)
                 + ["ckd", "ckdb", "cke", "ckeb", "vdd", "0"])
        deck += "xclk " + " ".join(ports) + " rx_clk\n"
        deck += "".join(f"cl_{n} {n} 0 60f\n" for n in ("ckd", "ckdb", "cke", "ckeb"))
        deck += ".save v(ckd) v(ckip) v(ckin)\n"
        deck += f".tran 2p {stop} 0 50p\n.control\nrun\nlinearize\nwrdata clock.txt v(ckd) v(ckip,ckin)\nquit\n.endc\n.end\n"
        run_deck(deck, self.workdir, f"clock_delay_{code}")
        wave = spice.read_wrdata(self.workdir / "clock.txt", ["ckd", "cki"])
        t = wave["scale"]
        rise_ckd = rising_after(t, wave["ckd"], self.vdd / 2, t_min=stop - 4e-9)
        rise_i = rising_after(t, wave["cki"], 0.0, t_min=stop - 5e-9)
        if len(rise_ckd) < 2 or len(rise_i) < 2:
            raise RuntimeError("clock path gave no running ckd")
        delay = (rise_ckd[-1] - rise_i[rise_i < rise_ckd[-1]][-1]) % CLOCK_PERIOD
        print(f"lane:   ckd lags the I clock by {delay * 1e12:.1f} ps at code {code}", flush=True)
        return delay

    def lane_run(self, bits, controls, stop, name):
        deck = self.preamble(f"lane PRBS7 {self.channel} ctle {controls['ctle_code']}")
        deck += self.bias_source()
        deck += self.tx_sources(bits)
        deck += f"xch txp txn rxp rxn {self.channel}\n"
        deck += quadrature_clocks()
        deck += self.control_sources(controls)
        deck += f"vrstn rstn 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 50e-12:.3e} {self.vdd})\n"
        deck += self.lane_instance()
        vectors = (["v(vinp,vinn)", "v(clk250)", "i(vdd)", "v(xlane.ckd)", "v(xlane.ckdb)",
                    "v(xlane.xclk.ck0)"]
                   + [f"v({n})" for n in bus("dout", 8) + bus("eout", 8)])
        # keep only what is measured, resampled on a 4 ps grid
        saved = ["v(vinp)", "v(vinn)", "i(vdd)"] + [v for v in vectors if v.startswith("v(") and "," not in v]
        deck += ".save " + " ".join(saved) + "\n"
        deck += (f".tran 4p {stop:.4e} 0 50p\n.control\nrun\nlinearize\n"
                 f"wrdata {name}.txt {' '.join(vectors)}\nquit\n.endc\n.end\n")
        print(f"lane: transient {stop * 1e9:.1f} ns, ctle code {controls['ctle_code']}, "
              f"data interpolator lines {controls['pi_d']}, trims {controls['trim']}", flush=True)
        run_deck(deck, self.workdir, name)
        names = ["vin", "clk250", "idd", "ckd", "ckdb", "ck0"] + bus("dout", 8) + bus("eout", 8)
        return spice.read_wrdata(self.workdir / f"{name}.txt", names)

    def evaluate(self, wave, bits, flight):
        t = wave["scale"]
        t_window = T_START + flight + WARMUP_UI * UI
        window_end = t_window + PATTERN_BITS * UI
        eye = measure.eye(t, wave["vin"], bits, UI, t_window, PATTERN_BITS)
        rises = rising_after(t, wave["ckd"], self.vdd / 2, t_min=t_window)
        if eye["centre_time"] is None:
            phase_error = float("nan")
        else:
            phase_error = ((rises[0] - eye["centre_time"]) + UI / 2) % UI - UI / 2
        # words whose bits were all sampled after the warm-up
        first_valid = t_window + self.deser_latency
        keep = t >= first_valid
        digital = {n: wave[n][keep] for n in bus("dout", 8)}
        sampled = measure.sample_bus(t[keep], digital, wave["clk250"][keep], self.vdd, 0.0)
        words = np.array([sampled[f"dout{k}"] for k in range(8)]).T
        received = measure.words_to_bits(words)
        # fewer than the pattern's bits is a figure of its own (prbs_bits), not a crash
        errors, checked, rotation = measure.compare_bits(received, prbs.prbs7_period(), 1)
        if checked < PATTERN_BITS:
            print(f"lane:   only {checked} bits reached the words, fewer than the {PATTERN_BITS} of the pattern",
                  flush=True)
        if self.stand_ins:
            # behavioural stand-ins draw little or no supply current
            energy = float("nan")
        else:
            energy = measure.energy_pj_per_bit(t, -wave["idd"], self.vdd, t_window, t[-1], BIT_RATE)
        duty, period = measure.duty_cycle(t, wave["ck0"], self.vdd / 2, t_window, t[-1])

        # data clocks' rising crossings at the slicers, the first of each in the window
        clock_edges = []
        for name in ("ckd", "ckdb"):
            edges = rising_after(t, wave[name], self.vdd / 2, t_min=t_window)
            clock_edges.append(edges[0] if len(edges) else float("nan"))
        return dict(eye=eye, phase_error=phase_error, errors=errors, checked=checked,
                    energy=energy, duty=duty, window=(t_window, window_end), wave=wave,
                    clock_edges=clock_edges)

    deser_latency = 16e-9



# The whole lane's operating point is fragile. Under KLU the direct Newton solve meets a singular matrix
# at the PSP model's internal noise node of a deserialiser device; gmin stepping recovers at tt and slow
# but at fast every stepping failed, and the sparse solver that did converge there took 33 minutes for
# the transient against 21 under KLU. A 1 Tohm shunt on every node (rshunt) gives those noise nodes a DC
# path, so KLU converges at all three corners without singular-matrix warnings; it adds 1 pA per volt,
# and the fast lane's eye moved by 0.2 mV. Where gmin stepping still fails (seen once at tt on an
# intermediate version of the slicers' trim ladders and ctle_buf's vcms follower, not on the committed
# blocks), a 10 Gohm shunt lets source stepping through, as in the model's deser run. The older settings
# stay behind them in case a netlist still fails. Each run tries them in turn and says which one converged.
SOLVER_TRIES = [".option klu noopiter rshunt=1e12", ".option klu noopiter rshunt=1e10", ".option klu noopiter",
                "* sparse solver"]
SOLVER_FAILURES = ("operating point could not be simulated", "singular matrix")


def run_deck(deck, workdir, name):
    for attempt, options in enumerate(SOLVER_TRIES):
        try:
            log = spice.run(deck.replace("SOLVER_OPTIONS", options), workdir, name)
        except RuntimeError:
            log = (pathlib.Path(workdir) / f"{name}.log").read_text(errors="replace")
            if not any(failure in log for failure in SOLVER_FAILURES) or attempt == len(SOLVER_TRIES) - 1:
                raise
            print(f"lane:   {name}: the solver failed with '{options}', trying the next setting",
                  flush=True)
            continue
        if attempt:
            print(f"lane:   {name}: converged with '{options}'", flush=True)
        return log


def rising_after(t, v, level, t_min=0.0):
    times = measure.rising_crossings(t, v, level)
    return times[times >= t_min]


def pulse_eye(freq, h):
    """Peak-distortion eye of a 1.6 Vppd EMF NRZ through H(f); returns (height, sample time).

    freq must be the uniform grid df, 2 df, ... and h the differential response on it.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or h.shape != freq.shape:
        raise ValueError(f"need matching frequency and response vectors, got {freq.shape} and {h.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError("frequency response holds NaN or inf")
    df = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), df, rtol=1e-6) or abs(freq[0] - df) > 1e-6 * df:
        raise ValueError("frequencies must be the uniform grid df, 2 df, ...")
    n = 2 * len(freq)
    spectrum = np.zeros(n // 2 + 1, dtype=complex)
    spectrum[1:len(freq) + 1] = h
    spectrum[0] = h[0].real
    t_step = 1 / (n * df)
    t = np.arange(n) * t_step
    # 500 ps bit with 100 ps linear edges
    f = np.arange(n // 2 + 1) * df
    edge = np.sinc(f * TX_EDGE)
    bit = UI * np.sinc(f * UI) * edge * np.exp(-1j * np.pi * f * (UI + TX_EDGE))
    pulse = np.fft.irfft(spectrum * bit, n) / t_step
    samples_per_ui = int(round(UI / t_step))
    peak = int(np.argmax(np.abs(pulse)))
    offsets = np.arange(-samples_per_ui, samples_per_ui)
    heights = np.empty(offsets.size)
    for k, offset in enumerate(offsets):
        i0 = peak + offset
        cursors = pulse[i0 % samples_per_ui::samples_per_ui]
        heights[k] = TX_EMF * (2 * pulse[i0] - np.sum(np.abs(cursors)))

    # centre of the plateau around the best phase, so a flat-topped pulse samples mid-bit
    best = int(np.argmax(heights))
    flat = np.abs(heights - heights[best]) <= 1e-3 * abs(heights[best])
    low, high = best, best
    while low > 0 and flat[low - 1]:
        low -= 1
    while high < flat.size - 1 and flat[high + 1]:
        high += 1
    centre = (low + high) // 2
    return float(heights[centre]), float(t[peak + offsets[centre]])


def eye_samples(wave, eye, window):
    """Slicer input folded over two UI about the eye centre, in UI and mV."""
    t, v = wave["scale"], wave["vin"]
    t0 = eye["centre_time"] - UI if eye["centre_time"] is not None else window[0]
    keep = (t >= window[0]) & (t <= window[1])
    return ((t[keep] - t0) % (2 * UI)) / UI, v[keep] * 1e3


def save_eye(path, wave, eye, window, ctle_code, title):
    """Keep the folded eye beside the run, so that tools/plots can draw it without the waveform."""
    phase, v_mv = eye_samples(wave, eye, window)
    np.savez_compressed(path, phase_ui=phase, v_mv=v_mv, height_mv=eye["height"] * 1e3,
                        width_ui=eye["width_ui"], ctle_code=ctle_code, title=title)
    print(f"lane: eye samples written to {path}", flush=True)


def plot_eye(wave, eye, window, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    phase, v_mv = eye_samples(wave, eye, window)
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.plot(phase, v_mv, ",", color="tab:blue", alpha=0.5)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("slicer input (mV, differential)")
    ax.set_title(f"{title}: {eye['height'] * 1e3:.0f} mV, {eye['width_ui']:.2f} UI", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    print(f"lane: eye plot written to {path}", flush=True)


def scan_codes(lane):
    """The bench's own code pick: an AC scan for the CTLE code and two clock-path runs for the interpolator."""
    ctle_code, _, t_opt = lane.ctle_scan()
    print(f"lane: the bench picked CTLE code {ctle_code} by its own AC scan", flush=True)
    # bit k is sampled best at T_START + k UI + t_opt; ckd rises at I_CLOCK_RISE + delay(code)
    delay = lane.clock_delay(0)
    pi_code = int(round(((T_START + t_opt - I_CLOCK_RISE - delay) % UI) / PI_STEP)) % 64
    delay = lane.clock_delay(pi_code)
    residual = ((T_START + t_opt - I_CLOCK_RISE - delay) + UI / 2) % UI - UI / 2
    pi_code = (pi_code + int(round(residual / PI_STEP))) % 64
    print(f"lane: the bench picked interpolator code {pi_code} by its own clock-path runs", flush=True)
    return scan_controls(ctle_code, pi_code), {"ctle_code": ctle_code, "pi_code": pi_code}


def train_codes(lane, stage):
    """Measure the blocks at this corner, build the model's tables and train the logic on them.

    Returns the lane controls that the logic found (None when training failed), the figures to print
    and the reasons training failed.
    """
    from logic import train as logic_train
    from model import eye as model_eye
    from model import jtol as model_jtol
    from model import measure_blocks
    from model import tables as model_tables

    model_dir = lane.workdir / "model"
    tables = measure_blocks.measure(lane.header, lane.netlist, model_dir, lane.vdd, lane.corner, lane.channel)
    tables_path = model_tables.save(model_dir / "tables.npz", tables)
    figures = {name: value for name, value in measure_blocks.summary(tables).items()
               if name in ("model_best_code", "model_centre_code", "model_lsb_mv", "model_trim_range_mv",
                           "model_slicer_noise_mv", "model_kick_mv", "model_rj_ps", "model_deser_latency_ns",
                           "model_aperture_ps")}

    print(f"lane: training the logic on the model in Icarus at {TRAIN_PPM:g} ppm, seed {TRAIN_SEED}", flush=True)
    result = logic_train.train(tables_path, seed=TRAIN_SEED, ppm=TRAIN_PPM,
                               json_path=lane.workdir / "training.json", work=lane.workdir / "train")
    for line in logic_train.report(result).splitlines():
        print(f"lane:   {line.replace(' = ', ': ')}", flush=True)
    problems = logic_train.problems(result)
    controls = None
    if problems:
        print(f"lane: training did not end in RUN: {'; '.join(problems)}", flush=True)
    else:
        controls = dict(ctle_code=int(result["ctle_code"]), cal=False,
                        trim={s: int(result["trim"][s]) for s in SLICERS},
                        pi_d=(result["pi_d"]["sa"], result["pi_d"]["sb"], result["pi_d"]["w"]),
                        pi_e=(result["pi_e"]["sa"], result["pi_e"]["sb"], result["pi_e"]["w"]))
        check_controls(controls)
        figures.update(ctle_code=controls["ctle_code"], pi_code=int(result["pi_d"]["code"]),
                       margin_span_codes=int(result["margin_span"]), train_words=int(result["words"]),
                       model_ctle_noise_mv=tables["ctle_noise_v"][controls["ctle_code"]] * 1e3)
        eye = model_eye.model_eye(tables, controls["ctle_code"], int(result["pi_d"]["code"]),
                                  lane.channel_info["flight_time_s"])
        figures.update(model_eye_height_mv=eye["height"] * 1e3, model_eye_width_ui=eye["width_ui"])

        # place the data slicers' sampling instants in the model's eye
        start = eye["window"][0]
        edges = model_eye.data_sample_times(tables, int(result["pi_d"]["code"]), start, start + 2 * UI)
        where = model_eye.sampling_margins(eye, edges + tables["slicer_aperture_s"])
        figures.update(sampling_figures(where, "model_"))

    # run JTOL where RUN left the lane, and nowhere else
    if stage == "model" and controls:
        point = model_jtol.OperatingPoint(controls["ctle_code"], int(result["loop_code"]),
                                          [controls["trim"][s] for s in SLICERS], int(result["data_offset"]))
        figures.update(model_jtol.report(tables, point, log=lambda text: print(f"lane:   {text}", flush=True)))
    elif stage == "model":
        print("lane: no JTOL and no jtol_uipp: training did not end in RUN, so there is no operating point",
              flush=True)
    return controls, figures, problems


# Train at the transistor lane's own frequency offset (none), so that the codes line up with its clocks
TRAIN_SEED = 1
TRAIN_PPM = 0.0


def main():
    parser = argparse.ArgumentParser(description="PRBS7 through the channel and the transistor lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--channel", default="ch14")
    parser.add_argument("--stage", choices=("model", "lane"), default="lane",
                        help="model: measure, build the model and train the logic; lane: then run the transistor lane")
    parser.add_argument("--codes", choices=("train", "scan"), default="train",
                        help="train: codes the logic finds on the model; scan: the bench's own AC and clock scan")
    parser.add_argument("--stand-ins", default="", help="comma-separated leaves to replace by behavioural stand-ins")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="leaf netlist in place of blocks/ (signoff's, or one with extracted leaves)")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plot", default=None, help="write the eye at the slicer inputs to this PNG")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist
    stand_ins = [s for s in args.stand_ins.split(",") if s]
    if stand_ins == ["all"]:
        stand_ins = LEAVES
    if not header and spice.conditions(args.corner) is None:
        sys.exit(f"lane: unknown corner {args.corner}; outside signoff the corner is one of "
                 f"{', '.join(list(spice.CORNERS) + list(spice.CROSSED))}")
    if netlist and not pathlib.Path(netlist).is_file():
        sys.exit(f"lane: block netlist missing: {netlist}")
    if (header or netlist) and stand_ins:
        sys.exit("lane: stand-ins take the leaves from blocks/, never under signoff or with --netlist")
    if stand_ins and args.codes == "train":
        sys.exit("lane: the model measures transistor blocks, so stand-in runs take --codes scan")
    if args.stage == "model" and args.codes == "scan":
        sys.exit("lane: the model stage trains the logic, so it takes --codes train")
    workdir = args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / f"{args.channel}-{args.corner}"
    lane = Lane(args.corner, workdir, args.channel, header, netlist, stand_ins)
    if stand_ins:
        print(f"lane: behavioural stand-ins for {', '.join(stand_ins)}", flush=True)

    if args.codes == "train":
        controls, figures, problems = train_codes(lane, args.stage)
    else:
        controls, figures = scan_codes(lane)
    if args.stage == "model":
        print_figures(figures)
        return
    if controls is None:
        print_figures(figures)
        sys.exit(f"lane: no codes to run the transistor lane on: {'; '.join(problems)}")

    flight = lane.channel_info["flight_time_s"]
    stop = T_START + flight + (WARMUP_UI + PATTERN_BITS) * UI + lane.deser_latency + 4 * CLOCK_PERIOD
    n_bits = int(math.ceil(stop / UI)) + 2
    bits = prbs.prbs7(n_bits)
    wave = lane.lane_run(bits, controls, stop, "lane")
    result = lane.evaluate(wave, bits, flight)
    print(f"lane:   {result['errors']} errors in {result['checked']} bits, sampling phase "
          f"{result['phase_error'] * 1e12:.1f} ps from the eye centre", flush=True)

    eye = result["eye"]
    figures.update({
        "bit_errors": result["errors"],
        "bits_checked": result["checked"],
        "eye_height_mv": eye["height"] * 1e3,
        "eye_width_ui": eye["width_ui"],
        "energy_pj_per_bit": result["energy"],
        "slicer_mean_mv": abs(eye["mean"]) * 1e3,
        "clk_duty_pct": result["duty"] * 100,
        "pi_phase_error_ps": abs(result["phase_error"]) * 1e12,
    })
    if "model_eye_height_mv" in figures:
        from model import eye as model_eye
        figures["model_error_pct"] = model_eye.model_error_pct(figures["model_eye_height_mv"],
                                                               figures["eye_height_mv"])
    if args.codes == "train":
        try:
            ami = ami_eye(lane, lane.workdir / "model", controls["ctle_code"], bits)
        except Exception as error:  # noqa: BLE001 - any failure of the AMI run leaves the figure unprinted
            print(f"lane: no AMI eye and no ami_error_pct: {type(error).__name__}: {error}", flush=True)
        else:
            from model import eye as model_eye
            figures["ami_eye_height_mv"] = ami["height"] * 1e3
            figures["ami_error_pct"] = model_eye.model_error_pct(figures["ami_eye_height_mv"],
                                                                 figures["eye_height_mv"])
    if "model_aperture_ps" in figures:
        from model import eye as model_eye
        instants = np.array(result["clock_edges"]) + figures["model_aperture_ps"] * 1e-12
        where = model_eye.sampling_margins(eye, instants)
        figures.update(sampling_figures(where))
        print(f"lane:   data slicers sample {figures['model_aperture_ps']:.1f} ps after ckd and ckdb rise, "
              f"{where['offset_s'][0] * 1e12:+.1f} and {where['offset_s'][1] * 1e12:+.1f} ps from the eye's "
              f"centre, margins {figures['margin_early_ui']:.3f} UI early and {figures['margin_late_ui']:.3f} UI "
              "late", flush=True)
    print_figures(figures)
    title = f"{args.channel}, {args.corner}, CTLE code {controls['ctle_code']}"
    save_eye(lane.workdir / "eye.npz", result["wave"], result["eye"], result["window"], controls["ctle_code"], title)
    if args.plot:
        plot_eye(result["wave"], result["eye"], result["window"], args.plot,
                 f"{title}, " + ("schematic" if netlist is None else f"leaves from {pathlib.Path(netlist).name}"))


# AMI run: 32 samples a UI over a 128 ns channel record
AMI_SAMPLES_PER_UI = 32
AMI_CHANNEL_POINTS = 8192


def tx_wave(bits, dt):
    """The bench TX's differential EMF, linear TX_EDGE edges, bit k from k UI, sampled every dt."""
    time = np.arange(int(round(len(bits) * UI / dt))) * dt
    levels = (2.0 * np.asarray(bits, dtype=float) - 1.0) * TX_EMF / 2
    index = np.minimum((time / UI).astype(int), len(bits) - 1)
    previous = np.concatenate([[levels[0]], levels[:-1]])[index]
    ramp = np.clip((time - index * UI) / TX_EDGE, 0.0, 1.0)
    return previous + (levels[index] - previous) * ramp


def ami_eye(lane, model_dir, ctle_code, bits):
    """Eye of the AMI model built from this run's tables, on the pad wave of the bench's TX and channel.

    The model's CDR is left off, because the eye is measured over every phase as in the lane.
    """
    from ami import make_tables
    from ami import run as ami_run
    from model import measure_blocks

    folder = lane.workdir / "ami"
    folder.mkdir(parents=True, exist_ok=True)
    tables_cpp, ami_file = folder / "tables.cpp", folder / "catrx_rx.ami"
    make_tables.write(tables_cpp, {lane.corner: model_dir}, ami_file)
    library = ami_run.build(folder / "libcatrx_rx.so", tables=tables_cpp)

    # channel into the front end's own input impedance at this code, as an IBIS tool hands it over
    front = np.load(model_dir / "frontend.npz")
    dt = UI / AMI_SAMPLES_PER_UI
    response = measure_blocks.pad_response(front["freq_hz"], front["z_in_ohm"][ctle_code],
                                           measure_blocks.channel_length(lane.channel))
    channel = measure_blocks.impulse_response(response, dt, AMI_CHANNEL_POINTS)
    emf = tx_wave(bits, dt)
    pad = np.convolve(emf, channel)[:emf.size] * dt

    session = ami_run.Session(channel, dt, library_path=library, ami_file=ami_file, corner=lane.corner,
                              ctle_code=ctle_code, cdr=False)
    out, _ = session.get_wave(pad)
    return ami_run.eye(out, bits, UI, dt, delay_s=lane.channel_info["flight_time_s"])


def sampling_figures(where, prefix=""):
    """The worse of the two data slicers: offset from the eye's centre and margin to each edge."""
    return {f"{prefix}sample_offset_ps": float(np.max(np.abs(where["offset_s"]))) * 1e12,
            f"{prefix}margin_early_ui": float(np.min(where["early_ui"])),
            f"{prefix}margin_late_ui": float(np.min(where["late_ui"]))}


def print_figures(figures):
    for name, value in figures.items():
        if not math.isnan(value):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
