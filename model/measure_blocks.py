#!/usr/bin/env python3
"""Block measurements for the link model"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from catrx import bench, measure as waveform, pi_sweep, prbs, pulse, spice  # noqa: E402
from model import eye, link  # noqa: E402
from model import tables as table_set  # noqa: E402

sys.path.insert(0, str(ROOT / "channel"))
import stripline  # noqa: E402

LEAVES = bench.LEAVES
LEVELS = bench.LEVELS
CHANNEL = "ch14"
BOLTZMANN = 1.380649e-23
# Channel thermal noise of a short-channel input device, taken at the long-channel bound of 1 rather
# than 2/3 so that the slicer noise errs high.
GAMMA = 1.0

# front end
AC_POINTS_PER_DECADE = 50
AC_START_HZ, AC_STOP_HZ = 1e6, 40e9
NOISE_START_HZ, NOISE_STOP_HZ = 1e6, 20e9
# Every operating point after a code change costs a gmin stepping, so noise and offset are taken at
# these codes and interpolated between them.
NOISE_CODES = (0, 8, 15)
ROUTE_STEP_HZ, ROUTE_STOP_HZ = 10e6, 20e9
PULSE_STEP_S = table_set.UI_S / 100
PULSE_POINTS = 20000
PULSE_CENTRE_S = 1e-9
ROUTE_CHECK_CODE = 8
ROUTE_LIMIT_PCT = 5.0
# ngspice runs side by side in one measurement; set CATRX_MEASURE_WORKERS on a machine with fewer cores
MEASURE_WORKERS = int(os.environ.get("CATRX_MEASURE_WORKERS", "4"))
LOAD_HZ = 1e9
BIAS_LINES = "ibias{s} 0 ibias{s} 50u\nrbias{s} ibias{s} 0 1meg\ncbias{s} ibias{s} 0 1p\n"

# ctle_buf transfer
BUF_SWEEP_V = 0.8
BUF_STEPS = 81

# slicer
SLICER_OUTPUT_F = 10e-15
# vcms of the slicer decks until ctle_buf's run gives its level
SLICER_COMMON_FRACTION = 0.62
TRIP_CYCLES = 4
TRIP_COUNTED = 3
TRIP_WINDOW_V = 0.04
TRIP_RESOLUTION_V = 0.5e-3
TRIP_LSB_MAX_V = 6e-3
# Sampling instant: a step of the input across zero placed at a swept time about the clock's
# rising crossing, one clock cycle per placement
APERTURE_STEP_V = 0.02
APERTURE_FROM_S = -100e-12
APERTURE_TO_S = 150e-12
APERTURE_STEP_S = 5e-12
APERTURE_EDGE_S = 50e-12
KICK_SOURCE_OHM = 400
KICK_SOURCE_F = 60e-15
KICK_STOP_S = 10e-9
KICK_SINE_HZ = 125e6
KICK_SINE_V = 0.01

# interpolator
PI_CLOCK_CODE = 0
# RJ that clk_rx and the data interpolator add at ckd: the larger of the seeded-noise transients of
# tools/clock_jitter (0.21 ps at tt, 0.39 ps at slow, doc/clock_jitter.md), taken at every corner
ASSUMED_CLOCK_RJ_S = 0.39e-12

# deserialiser, on ideal clocks as in benches/unit/deser_words.sp
DESER_FIRST_EDGE_S = 1e-9
DESER_CLOCK_EDGE_S = 50e-12
DESER_TCQ_S = 250e-12
DESER_RELEASE_S = 5.3e-9
DESER_STOP_S = 45e-9
DESER_STEP_S = 10e-12
DESER_MAX_STEP_S = 20e-12
DESER_SAMPLES = 168
DESER_WORDS_MIN = 6
DESER_SPREAD_S = 50e-12



class MeasureError(RuntimeError):
    pass


def log(text):
    print(f"model: {text}", flush=True)


# deck pieces

class Setup:
    """Corner header, block netlists and the conditions read from the header."""

    def __init__(self, header, netlist, workdir, corner_vdd, corner="tt", channel=CHANNEL):
        self.workdir = pathlib.Path(workdir)
        self.channel = channel
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(corner_vdd)
        if header:
            header = pathlib.Path(header)
            if not header.is_file():
                raise MeasureError(f"corner header missing: {header}")
            self.header_text = header.read_text()
            self.header_lines = f".include {header}"
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        else:
            self.header_text = spice.corner_header(corner)
            self.header_lines = self.header_text
            self.corner = corner
        found = re.search(r"^\s*\.temp\s+(\S+)", self.header_text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise MeasureError("the corner header sets no .temp")
        self.temp_c = float(found.group(1))
        if netlist:
            netlist = pathlib.Path(netlist)
            if not netlist.is_file():
                raise MeasureError(f"block netlist missing: {netlist}")
            self.cell_text = netlist.read_text()
            self.cell_lines = f".include {netlist}"
            extracted = re.findall(r"^\* (\w+), extracted by", self.cell_text, re.MULTILINE)
            self.cells_from = "schematic" + "".join(f", {cell} extracted" for cell in extracted)
        else:
            paths = [ROOT / "blocks" / f"{leaf}.sp" for leaf in LEAVES]
            self.cell_text = "\n".join(path.read_text() for path in paths)
            self.cell_lines = "\n".join(f".include {path}" for path in paths)
            self.cells_from = "schematic"
        self.level_lines = "\n".join(f".include {ROOT / 'blocks' / 'levels' / (level + '.sp')}" for level in LEVELS)
        self.slicer_ports = subckt_ports(self.cell_text, "slicer")
        self.trim_bits = trim_bits(self.slicer_ports)
        self.input_devices = gate_devices(self.cell_text, "slicer")
        self.slicer_bias(SLICER_COMMON_FRACTION * self.vdd)

    def slicer_bias(self, vcms_v):
        """vcms that the slicer decks drive, as ctle_buf sets it."""
        self.vcms_v = float(vcms_v)

    def preamble(self, title, options=""):
        return "\n".join([f"* {title}", self.header_lines, self.cell_lines, self.level_lines,
                          f".include {ROOT / 'channel' / (self.channel + '.sp')}", f"vdd vdd 0 {self.vdd}",
                          options, ""])

    def slicer(self, name, inp, inn, clock, trims, q, qb):
        """Instance line of a slicer, ports by name so that the trim width follows the netlist.

        vcms is the node vcms (vcms_source drives it where no ctle_buf does).
        """
        nodes = {"inp": inp, "inn": inn, "clk": clock, "q": q, "qb": qb, "vcms": "vcms", "vdd": "vdd", "vss": "0"}
        for bit, node in enumerate(trims):
            nodes[f"trim{bit}"] = node
        missing = [port for port in self.slicer_ports if port not in nodes]
        if missing:
            raise MeasureError(f"no node for slicer port(s) {missing}")
        return f"x{name} " + " ".join(nodes[port] for port in self.slicer_ports) + " slicer\n"

    def vcms_source(self):
        """vcms held at the level ctle_buf gives it in the lane."""
        return f"vvcms vcms 0 dc {self.vcms_v:.5g}\n" if "vcms" in self.slicer_ports else ""


def subckt_ports(text, name):
    for line in spice.logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            return [token.lower() for token in tokens[2:] if "=" not in token]
    raise MeasureError(f"subcircuit {name} not found in the block netlist")


def trim_bits(ports):
    bits = sorted(int(port[4:]) for port in ports if re.fullmatch(r"trim\d+", port))
    if not bits or bits != list(range(len(bits))):
        raise MeasureError(f"slicer trim ports are not trim0..trimN: {ports}")
    return len(bits)


def gate_devices(text, name):
    """MOSFET instances of a subcircuit whose gate is inp or inn, as (instance, model, gate)."""
    inside = False
    found = []
    for line in spice.logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = tokens[1].lower() == name
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x" and len(tokens) >= 6:
            model = tokens[5].lower()
            if model in ("sg13_lv_nmos", "sg13_lv_pmos") and tokens[2].lower() in ("inp", "inn"):
                found.append((keyword, model, tokens[2].lower()))
    if not any(gate == "inp" for _, _, gate in found) or not any(gate == "inn" for _, _, gate in found):
        raise MeasureError(f"no input devices on inp and inn found in subcircuit {name}")
    return found


def run_deck(setup, deck, name, nodesets=True):
    """Run a deck in the run folder; KLU is never used.

    Every analysis of a deck starts from a fresh operating point, which gmin stepping makes slow. With
    nodesets, one operating point of the same circuit is solved first and its node voltages are set
    as nodesets of the deck, so that each later point converges directly. If that run fails to
    converge, the deck runs again on gmin stepping alone.
    """
    workdir = setup.workdir / name
    body, control = deck.split(".control\n", 1)
    tries = []
    if nodesets:
        unsaved = re.sub(r"^\.save .*$", "", body, flags=re.MULTILINE)
        op_deck = unsaved.replace("SOLVER_OPTIONS", ".option noopiter") + (
            ".control\nop\nprint all > nodes.txt\nquit\n.endc\n.end\n")
        try:
            spice.run(op_deck, workdir, f"{name}_op")
        except RuntimeError:
            # A 10 Gohm shunt on every node lets the stepping through where latches start undecided
            # (the deser at slow_cold); the deck itself runs without it, from these nodesets.
            log(f"{name}: no operating point, solving it again with a 10 Gohm shunt on every node")
            try:
                spice.run(op_deck.replace(".option noopiter", ".option noopiter rshunt=1e10", 1), workdir,
                          f"{name}_op")
            except RuntimeError as error:
                raise MeasureError(str(error)) from None
        tries.append(("", body + nodeset_lines(workdir / "nodes.txt") + ".control\n" + control))
    tries.append((".option noopiter", deck))
    for attempt, (options, text) in enumerate(tries):
        try:
            return spice.run(text.replace("SOLVER_OPTIONS", options), workdir, name), workdir
        except RuntimeError as error:
            log_path = workdir / f"{name}.log"
            log_text = log_path.read_text(errors="replace") if log_path.exists() else ""
            converged = not any(word in log_text for word in ("operating point", "singular matrix",
                                                              "Too many iterations", "Timestep too small"))
            if converged or attempt == len(tries) - 1:
                raise MeasureError(str(error)) from None
            log(f"{name}: no convergence from the nodesets, running again on gmin stepping")


def nodeset_lines(path):
    text = pathlib.Path(path).read_text()
    lines = []
    for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        node, value = match.groups()
        if "#" in node or node.startswith("@") or node in ("0", "gnd"):
            continue
        lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise MeasureError(f"{path}: no node voltages for the nodesets")
    return "\n".join(lines) + "\n"


def figures(text, names):
    """Values printed as 'name = number' by a deck; a missing or unparsed one fails."""
    out = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"the deck printed no {name}")
        try:
            out[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{name} printed as {found[-1]!r}, not a number") from None
        if not math.isfinite(out[name]):
            raise MeasureError(f"{name} is {out[name]}")
    return out


def read_columns(path, count):
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or data.shape[0] < 2:
        raise MeasureError(f"{path}: shape {data.shape}, expected {count} columns")
    return data


# front end

def controls(vdd, code=0):
    lines = [f"ven{i} en{i} 0 {vdd if i < code else 0}" for i in range(15)]
    return "\n".join(lines + ["vcal cal 0 0", "vtz tz 0 0", f"vckh ckh 0 {vdd}", "vckl ckl 0 0"]) + "\n"


def slicer_loads(setup, inp, inn, tag):
    """The four slicers on a pair of nodes, two in evaluation and two in reset, as ckd and ckdb leave them."""
    text = ""
    for index, clock_node in enumerate(("ckh", "ckl", "ckh", "ckl")):
        q, qb = f"q{tag}{index}", f"qb{tag}{index}"
        text += setup.slicer(f"s{tag}{index}", inp, inn, clock_node, ["tz"] * setup.trim_bits, q, qb)
        text += f"c{q} {q} 0 {SLICER_OUTPUT_F:.3g}\nc{qb} {qb} 0 {SLICER_OUTPUT_F:.3g}\n"
    return text


def load_deck(setup, common_v):
    deck = setup.preamble("model slicer input capacitance", "SOLVER_OPTIONS")
    deck += controls(setup.vdd)
    deck += f"vinp inp 0 dc {common_v} ac 0.5\nvinn inn 0 dc {common_v} ac 0.5 180\n"
    deck += setup.vcms_source() + slicer_loads(setup, "inp", "inn", "a")
    deck += (f".control\nac lin 3 {0.5 * LOAD_HZ:g} {1.5 * LOAD_HZ:g}\n"
             f"let cin = -imag(i(vinp)) / (2 * pi * {LOAD_HZ:g} * 0.5)\n"
             "let c1 = cin[1]\necho \"cin = $&c1\"\nquit\n.endc\n.end\n")
    return deck


def measure_load(setup, common_v):
    """Capacitance per side that the four slicers put on ctle_buf's outputs, at 1 GHz, differential drive."""
    text, _ = run_deck(setup, load_deck(setup, common_v), "load")
    cin = figures(text, ["cin"])["cin"]
    if not 0 < cin < 1e-12:
        raise MeasureError(f"slicer load of {cin:.3g} F per side is not plausible")
    log(f"slicer load: {cin * 1e15:.1f} fF per side for four slicers, two of them in evaluation")
    return cin


def frontend_deck(setup, load_f):
    """Pads driven through 50 ohm and the board couplings; AC, offset and noise at every code."""
    bus = " ".join(f"en{i}" for i in range(15))
    deck = setup.preamble("model front end: AC and noise per CTLE code", "SOLVER_OPTIONS")
    deck += BIAS_LINES.format(s="") + controls(setup.vdd)
    deck += ("vsp sp 0 dc 0.6 ac 0.5\nrsp sp spr 50\ncsp spr rxp 100n\n"
             "vsn sn 0 dc 0.6 ac 0.5 180\nrsn sn snr 50\ncsn snr rxn 100n\n")
    deck += f"xafe rxp rxn vinp vinn {bus} cal vcm vcms ibias vdd 0 rx_afe\n"
    deck += f"* four slicers and their route\ncvinp vinp 0 {load_f:.4g}\ncvinn vinn 0 {load_f:.4g}\n"
    # No .save, because ngspice keeps no noise data under one. Without sqrnoise set, onoise_total is
    # already the integrated rms voltage.
    deck += ".control\n"
    for code in range(table_set.CTLE_CODES):
        if code:
            deck += f"alter ven{code - 1} dc = {setup.vdd}\n"
        deck += (f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}\n"
                 f"wrdata fe_{code}.txt v(vinp,vinn) v(rxp,rxn)\n")
        if code in NOISE_CODES:
            deck += ("op\nlet offset = v(vinp) - v(vinn)\nlet common = (v(vinp) + v(vinn)) / 2\n"
                     f"echo \"offset_{code} = $&offset\"\necho \"common_{code} = $&common\"\n"
                     f"noise v(vinp,vinn) vsp dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}\n"
                     f"let noise = onoise_total\necho \"noise_{code} = $&noise\"\n")
    deck += "quit\n.endc\n.end\n"
    return deck


def route_deck(setup, load_f):
    """The lane bench's AC route through the channel netlist at one code."""
    bus = " ".join(f"en{i}" for i in range(15))
    deck = setup.preamble("model front end through the channel netlist", "SOLVER_OPTIONS")
    deck += BIAS_LINES.format(s="") + controls(setup.vdd, ROUTE_CHECK_CODE)
    deck += ("vtxp txp 0 dc 0.6 ac 0.5\nvtxn txn 0 dc 0.6 ac 0.5 180\n"
             "rtp txp txp_l 50\nrtn txn txn_l 50\n")
    deck += f"xch txp_l txn_l rxp rxn {setup.channel}\n"
    deck += f"xafe rxp rxn vinp vinn {bus} cal vcm vcms ibias vdd 0 rx_afe\n"
    deck += f"cvinp vinp 0 {load_f:.4g}\ncvinn vinn 0 {load_f:.4g}\n"
    points = int(round(ROUTE_STOP_HZ / ROUTE_STEP_HZ))
    deck += (f".save v(vinp) v(vinn)\n.control\nac lin {points} {ROUTE_STEP_HZ:g} {ROUTE_STOP_HZ:g}\n"
             "wrdata route.txt v(vinp,vinn)\nquit\n.endc\n.end\n")
    return deck


def interpolate_response(freq, h, target):
    """Complex response on new frequencies by log-magnitude and unwrapped phase against log f."""
    x = np.log(freq)
    at = np.log(np.clip(target, freq[0], freq[-1]))
    magnitude = np.interp(at, x, np.log(np.abs(h)))
    phase = np.interp(at, x, np.unwrap(np.angle(h)))
    out = np.exp(magnitude + 1j * phase)
    out[np.asarray(target) > freq[-1]] = 0.0
    return out


def channel_length(name=CHANNEL):
    info = ROOT / "channel" / f"{name}.json"
    if not info.exists():
        raise MeasureError(f"channel description missing: {info}")
    return float(json.loads(info.read_text())["length_m"])


def pad_response(freq, z_in, length):
    """Differential pad voltage per volt of differential EMF: channel S-parameters into the front end's input."""
    def response(f):
        f = np.asarray(f, dtype=float)
        s = stripline.channel_network(length, f, rx_pad=False).s
        z_leg = interpolate_response(freq, z_in, f) / 2
        gamma = (z_leg - stripline.PORT_OHM) / (z_leg + stripline.PORT_OHM)
        return 0.5 * s[:, 1, 0] * (1 + gamma) / (1 - s[:, 1, 1] * gamma)
    return response


def combined_response(freq, h_fe, z_in, length):
    """Slicer input per volt of differential EMF: channel S-parameters into the front end's input."""
    pad = pad_response(freq, z_in, length)

    def response(f):
        f = np.asarray(f, dtype=float)
        return pad(f) * interpolate_response(freq, h_fe, f)
    return response


def impulse_response(response, dt, points):
    """Impulse response (per second) on points samples dt apart, by inverse FFT of a response callable.

    The DC bin takes the real part at a thousandth of the bin spacing, as in pulse.pulse_response.
    """
    frequency = np.arange(points // 2 + 1) / (points * dt)
    spectrum = np.concatenate([np.asarray(response(np.array([frequency[1] * 1e-3]))).real,
                               np.asarray(response(frequency[1:]))])
    return np.fft.irfft(spectrum, n=points) / dt


def measure_frontend(setup, load_f):
    log(f"front end: AC for 16 CTLE codes, offset and noise at codes {NOISE_CODES}")
    text, folder = run_deck(setup, frontend_deck(setup, load_f), "frontend")
    names = [f"{kind}_{code}" for code in NOISE_CODES for kind in ("offset", "common", "noise")]
    values = figures(text, names)
    codes = np.arange(table_set.CTLE_CODES)

    def per_code(kind):
        return np.interp(codes, NOISE_CODES, [values[f"{kind}_{c}"] for c in NOISE_CODES])

    length = channel_length(setup.channel)
    pulses, h_all, z_all = [], [], []
    for code in codes:
        data = read_columns(folder / f"fe_{code}.txt", 6)
        freq = data[:, 0]
        vin = data[:, 1] + 1j * data[:, 2]
        vpad = data[:, 4] + 1j * data[:, 5]
        h_fe = vin / vpad
        # the pads see 1 V differential through 2 x 50 ohm and the two couplings
        series = 2 * stripline.PORT_OHM + 2 / (2j * np.pi * freq * 100e-9)
        z_in = vpad * series / (1 - vpad)
        response = combined_response(freq, h_fe, z_in, length)
        pulses.append(pulse.pulse_response(response, dt=PULSE_STEP_S, points=PULSE_POINTS, center=PULSE_CENTRE_S))
        h_all.append(h_fe)
        z_all.append(z_in)
    save_frontend(setup.workdir / "frontend.npz", freq, np.array(h_all), np.array(z_all))
    return {
        "pulses": pulses,
        "offset_v": per_code("offset"),
        "common_v": per_code("common"),
        "noise_v": per_code("noise"),
    }


def save_frontend(path, freq, h_fe, z_in):
    """Front end's own response per code, pad to slicer inputs, with its impulse response on the pulse grid."""
    grid = np.arange(PULSE_POINTS // 2 + 1) / (PULSE_POINTS * PULSE_STEP_S)
    impulse = np.array([np.fft.irfft(np.concatenate([[h[0].real], interpolate_response(freq, h, grid[1:])]),
                                     n=PULSE_POINTS) / PULSE_STEP_S for h in h_fe])
    np.savez(path, freq_hz=freq, h_fe=h_fe, z_in_ohm=z_in, impulse_per_s=impulse, impulse_step_s=PULSE_STEP_S)


def measure_route(setup, load_f):
    log(f"front end: the bench's AC route through {setup.channel}.sp at code {ROUTE_CHECK_CODE}")
    _, folder = run_deck(setup, route_deck(setup, load_f), "route")
    route = read_columns(folder / "route.txt", 3)
    return route_pulse_response(route[:, 0], route[:, 1] + 1j * route[:, 2])


def route_pulse_response(freq, h):
    """Pulse of the bench's AC route, on the same record as the combined pulses."""
    if not np.allclose(np.diff(freq), freq[1] - freq[0], rtol=1e-6):
        raise MeasureError("the route AC is not on a uniform grid")

    def response(f):
        f = np.asarray(f, dtype=float)
        return (np.interp(f, freq, h.real, left=h[0].real, right=0.0)
                + 1j * np.interp(f, freq, h.imag, left=0.0, right=0.0))
    return pulse.pulse_response(response, dt=PULSE_STEP_S, points=PULSE_POINTS, center=PULSE_CENTRE_S)


# ctle_buf large-signal transfer

def buffer_deck(setup):
    deck = setup.preamble("model ctle_buf DC transfer", "SOLVER_OPTIONS")
    deck += BIAS_LINES.format(s="") + controls(setup.vdd)
    deck += "xbias ibias ib0 ib1 ib2 vdd 0 bias_gen\nxterm tp tn vcm vdd 0 rx_term\n"
    deck += "* a floating sweep source, centred on vcm by two equal resistors that carry no net current\n"
    deck += "vdiff bufp bufn dc 0\nrcp bufp vcm 1k\nrcn bufn vcm 1k\n"
    deck += "xbuf bufp bufn outp outn vcm vcms ib2 vdd 0 ctle_buf\n"
    deck += slicer_loads(setup, "outp", "outn", "a")
    step = 2 * BUF_SWEEP_V / (BUF_STEPS - 1)
    deck += (f".control\ndc vdiff {-BUF_SWEEP_V} {BUF_SWEEP_V} {step:.6g}\n"
             "let vo = v(outp) - v(outn)\nlet vm = (v(outp) + v(outn)) / 2\nlet vi = v(bufp) - v(bufn)\n"
             "wrdata buffer.txt vi vo vm v(vcm) v(vcms)\n")
    deck += "quit\n.endc\n.end\n"
    return deck


def measure_buffer(setup):
    log(f"ctle_buf: DC transfer over +-{BUF_SWEEP_V} V differential at its input")
    _, folder = run_deck(setup, buffer_deck(setup), "buffer")
    data = read_columns(folder / "buffer.txt", 10)
    vd, out, common, vcm, vcms = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    if data.shape[0] != BUF_STEPS or not np.allclose(vd, np.linspace(-BUF_SWEEP_V, BUF_SWEEP_V, BUF_STEPS),
                                                      atol=1e-6):
        raise MeasureError("the ctle_buf sweep did not cover its input range")
    centre = BUF_STEPS // 2
    out = out - out[centre]
    gain = (out[centre + 1] - out[centre - 1]) / (vd[centre + 1] - vd[centre - 1])
    if not gain > 0:
        raise MeasureError(f"ctle_buf small-signal gain {gain:.3g} is not positive")
    if np.any(np.diff(out) <= 0):
        raise MeasureError("ctle_buf's transfer is not monotonic")
    linear = gain * vd
    compression_db = 20 * np.log10(np.abs(out[[0, -1]]) / np.abs(linear[[0, -1]]))
    log(f"ctle_buf: small-signal gain {gain:.3f}, {out[-1] * 1e3:.0f} mV out for "
        f"{linear[-1] * 1e3:.0f} mV linear ({compression_db.min():.2f} dB), output CM "
        f"{common[centre]:.3f} V, vcm {vcm[centre]:.3f} V, vcms {vcms[centre]:.3f} V")
    if not 0 < vcms[centre] < setup.vdd:
        raise MeasureError(f"vcms at {vcms[centre]:.3g} V lies outside the supply")
    return {"buf_in_v": linear, "buf_out_v": out, "gain": gain, "output_cm_v": common[centre],
            "vcm_v": vcm[centre], "vcms_v": vcms[centre]}


# slicer

def trim_levels(setup, code):
    """Logic levels of the trim bits for a signed code, sign in the top bit."""
    magnitude = abs(int(code))
    levels = [setup.vdd * ((magnitude >> bit) & 1) for bit in range(setup.trim_bits - 1)]
    return levels + [setup.vdd if code < 0 else 0.0]


def slicer_under_test(setup):
    """One slicer on inp, inn and clk, its trim lines at zero and its outputs loaded."""
    trims = [f"t{bit}" for bit in range(setup.trim_bits)]
    lines = "".join(f"vt{bit} t{bit} 0 0\n" for bit in range(setup.trim_bits)) + setup.vcms_source()
    lines += setup.slicer("dut", "inp", "inn", "clk", trims, "q", "qb")
    return lines + f"cq q 0 {SLICER_OUTPUT_F:.3g}\ncqb qb 0 {SLICER_OUTPUT_F:.3g}\n"


def trip_deck(setup, common_v):
    """Trip point of one slicer at five codes, by bisection on the majority of its last decisions.

    Code 0 is searched first, then the top code over a wide window, and the other codes in narrow
    windows about the line through those two.
    """
    top = 2 ** (setup.trim_bits - 1) - 1
    half = top // 2
    plan = [
        (0, f"{-TRIP_WINDOW_V}", f"{TRIP_WINDOW_V}"),
        (top, "trip_0 - 0.005", f"trip_0 + {top * TRIP_LSB_MAX_V}"),
        (-top, "2 * trip_0 - trip_1 - 0.005 - 0.1 * abs(trip_1 - trip_0)",
         "2 * trip_0 - trip_1 + 0.005 + 0.1 * abs(trip_1 - trip_0)"),
        (half, f"trip_0 + {half / top} * (trip_1 - trip_0) - 0.005 - 0.3 * abs(trip_1 - trip_0)",
         f"trip_0 + {half / top} * (trip_1 - trip_0) + 0.005 + 0.3 * abs(trip_1 - trip_0)"),
        (-half, f"trip_0 + {half / top} * (trip_2 - trip_0) - 0.005 - 0.3 * abs(trip_2 - trip_0)",
         f"trip_0 + {half / top} * (trip_2 - trip_0) + 0.005 + 0.3 * abs(trip_2 - trip_0)"),
    ]
    deck = setup.preamble("model slicer trip points", "SOLVER_OPTIONS")
    deck += f"vclk clk 0 pulse(0 {setup.vdd} 0.5n 50p 50p 450p 1n)\n"
    deck += f"vinp inp 0 {common_v}\nvinn inn 0 {common_v}\n"
    deck += slicer_under_test(setup)
    deck += ".save v(q)\n.control\n"

    # Vectors made while const is the current plot outlive each transient, which destroy removes.
    for index, (code, low, high) in enumerate(plan):
        for bit, level in enumerate(trim_levels(setup, code)):
            deck += f"alter vt{bit} dc = {level}\n"
        deck += (f"setplot const\nlet lo = {low}\nlet hi = {high}\nlet low_start = lo\nlet high_start = hi\n"
                 "let steps = ceil(log((hi - lo) / " + f"{TRIP_RESOLUTION_V}" + ") / log(2))\n"
                 "let step = 0\nwhile step < steps\n"
                 f"  let mid = (lo + hi) / 2\n  let vp = {common_v} + mid / 2\n  let vn = {common_v} - mid / 2\n"
                 "  alter vinp dc = $&vp\n  alter vinn dc = $&vn\n"
                 f"  tran 10p {TRIP_CYCLES}n 0 20p\n  let ones = 0\n  let cycle = {TRIP_CYCLES - TRIP_COUNTED}\n"
                 f"  while cycle < {TRIP_CYCLES}\n    let tq = cycle * 1n + 0.95n\n"
                 "    meas tran qs find v(q) at=$&tq\n"
                 f"    let ones = ones + (qs gt {setup.vdd / 2})\n    let cycle = cycle + 1\n  end\n"
                 "  set count = $&ones\n  setplot const\n  destroy all\n"
                 f"  if $count > {TRIP_COUNTED // 2}\n    let hi = mid\n  else\n    let lo = mid\n  end\n"
                 "  let step = step + 1\nend\n"
                 f"let trip_{index} = (lo + hi) / 2\nlet low_edge = lo - low_start\nlet high_edge = high_start - hi\n"
                 f"echo \"code_{index} = {code}\"\necho \"trip_{index} = $&trip_{index}\"\n"
                 f"echo \"low_edge_{index} = $&low_edge\"\necho \"high_edge_{index} = $&high_edge\"\n")
    deck += "quit\n.endc\n.end\n"
    return deck, [code for code, _, _ in plan]


def measure_trim(setup, common_v):
    top = 2 ** (setup.trim_bits - 1) - 1
    log(f"slicer: {setup.trim_bits}-bit trim, trip points at five codes, input common mode {common_v:.3f} V")
    deck, codes = trip_deck(setup, common_v)
    text, _ = run_deck(setup, deck, "trip")
    values = figures(text, [f"{kind}_{i}" for i in range(len(codes)) for kind in ("trip", "low_edge", "high_edge")])
    trips = np.array([values[f"trip_{i}"] for i in range(len(codes))])
    for i, code in enumerate(codes):
        if min(values[f"low_edge_{i}"], values[f"high_edge_{i}"]) < TRIP_RESOLUTION_V / 4:
            raise MeasureError(f"slicer trip at code {code} sits on the edge of its search window "
                               f"({trips[i] * 1e3:.2f} mV)")
    order = np.argsort(codes)
    codes_sorted = np.array(codes)[order]
    trips_sorted = trips[order]
    if np.any(np.diff(trips_sorted) <= 0):
        raise MeasureError(f"slicer trip points do not rise with the code: {np.round(trips_sorted * 1e3, 2)} mV")
    lsb = (trips[1] - trips[2]) / (2 * top)

    # fill every signed code of the 7-bit interface; a narrower slicer holds its end codes
    signed = np.arange(table_set.TRIM_CODES) - 63
    step = np.interp(np.clip(signed, -top, top), codes_sorted, trips_sorted) - trips[0]
    log(f"slicer: trip {trips[0] * 1e3:.2f} mV at code 0, LSB {lsb * 1e3:.3f} mV, range "
        f"{(trips[2] - trips[0]) * 1e3:.1f} to {(trips[1] - trips[0]) * 1e3:+.1f} mV at codes -{top} and +{top}")
    return {"lsb_v": lsb, "trim_step_v": step, "trip0_v": trips[0], "codes": codes, "trips_v": trips}


def aperture_deck(setup, common_v):
    """One slicer clocked at 1 GHz whose input steps from -APERTURE_STEP_V to +APERTURE_STEP_V at a
    later time in each cycle, relative to the clock's rising crossing; the input falls back while
    the clock is low."""
    delays = np.arange(APERTURE_FROM_S, APERTURE_TO_S + APERTURE_STEP_S / 2, APERTURE_STEP_S)
    period, rise_at = 1e-9, 0.5e-9
    crossing = rise_at + APERTURE_EDGE_S / 2
    half = APERTURE_STEP_V / 2
    points = [(0.0, -half)]
    for cycle, delay in enumerate(delays):
        step = cycle * period + crossing + delay
        points += [(step, -half), (step + 10e-12, half), (cycle * period + 0.97e-9, half),
                   (cycle * period + 0.99e-9, -half)]
    wave = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
    stop = len(delays) * period
    deck = setup.preamble("model slicer sampling instant", "SOLVER_OPTIONS")
    deck += (f"vclk clk 0 pulse(0 {setup.vdd} {rise_at:.3e} {APERTURE_EDGE_S:.3e} {APERTURE_EDGE_S:.3e} "
             f"{period / 2 - APERTURE_EDGE_S:.3e} {period:.3e})\n")
    deck += f"vdiff d 0 pwl({wave})\n"
    deck += f"einp inp cm d 0 0.5\neinn inn cm d 0 -0.5\nvcm cm 0 {common_v}\n"
    deck += slicer_under_test(setup)
    deck += ".save v(q) v(qb)\n"
    deck += f".tran 2p {stop:.4e} 0 10p\n.control\nrun\n"
    for cycle in range(len(delays)):
        at = cycle * period + 0.95e-9
        deck += f"meas tran q_{cycle} find v(q) at={at:.5e}\nmeas tran qb_{cycle} find v(qb) at={at:.5e}\n"
    deck += "quit\n.endc\n.end\n"
    return deck, delays


def measure_aperture(setup, common_v):
    """Time from the clock's rising crossing to the instant at which the slicer takes its input."""
    log(f"slicer: sampling instant from a {APERTURE_STEP_V * 1e3:.0f} mV step swept about the clock edge")
    deck, delays = aperture_deck(setup, common_v)
    text, _ = run_deck(setup, deck, "aperture")
    values = figures(text, [f"{kind}_{k}" for k in range(len(delays)) for kind in ("q", "qb")])
    decisions = np.array([values[f"q_{k}"] > values[f"qb_{k}"] for k in range(len(delays))])

    # a step early enough is seen high, a late one low, with one change between
    changes = np.flatnonzero(np.diff(decisions.astype(int)))
    if not decisions[0] or decisions[-1] or len(changes) != 1:
        raise MeasureError(f"slicer decisions over the step times are not one high run then one low run: "
                           f"{''.join('1' if d else '0' for d in decisions)}")
    index = int(changes[0])
    aperture = (delays[index] + delays[index + 1]) / 2
    log(f"slicer: samples {aperture * 1e12:+.1f} ps after its clock's rising crossing")
    return aperture


def kick_deck(setup, common_v):
    deck = setup.preamble("model slicer kickback and input-pair gm", "SOLVER_OPTIONS")
    deck += (f"vclk clk 0 pulse(0 {setup.vdd} 0.5n 50p 50p 450p 1n)\n"
             f"vclkb clkb 0 pulse({setup.vdd} 0 0.5n 50p 50p 450p 1n)\n")
    deck += (f"vsp sp 0 sin({common_v} {KICK_SINE_V / 2} {KICK_SINE_HZ:g})\n"
             f"vsn sn 0 sin({common_v} {-KICK_SINE_V / 2} {KICK_SINE_HZ:g})\n"
             f"rsp sp inp {KICK_SOURCE_OHM}\nrsn sn inn {KICK_SOURCE_OHM}\n"
             f"cinp inp 0 {KICK_SOURCE_F:.3g}\ncinn inn 0 {KICK_SOURCE_F:.3g}\n")
    deck += "vtz tz 0 0\n" + setup.vcms_source()
    deck += setup.slicer("dut", "inp", "inn", "clk", ["tz"] * setup.trim_bits, "q", "qb")
    deck += setup.slicer("nbr", "inp", "inn", "clkb", ["tz"] * setup.trim_bits, "qn", "qnb")
    deck += "".join(f"c{n} {n} 0 {SLICER_OUTPUT_F:.3g}\n" for n in ("q", "qb", "qn", "qnb"))
    probes = [f"@n.xdut.{name}.n{model}[gm]" for name, model, _ in setup.input_devices]
    vectors = ["v(inp)", "v(inn)", "v(sp)", "v(sn)", "v(clk)", "v(q)", "v(qb)", "v(qn)"] + probes
    deck += ".save " + " ".join(vectors) + "\n"
    deck += (f".control\ntran 5p {KICK_STOP_S:.4g} 0 10p\nlinearize\nwrdata kick.txt {' '.join(vectors)}\n"
             "quit\n.endc\n.end\n")
    return deck, len(vectors)


def measure_kick(setup, common_v):
    log("slicer: kickback with an antiphase neighbour, and the input pair's gm over each evaluation")
    deck, count = kick_deck(setup, common_v)
    _, folder = run_deck(setup, deck, "kick")
    data = read_columns(folder / "kick.txt", 2 * count)
    t = data[:, 0]
    column = {name: data[:, 2 * k + 1] for k, name in
              enumerate(["inp", "inn", "sp", "sn", "clk", "q", "qb", "qn"]
                        + [f"gm{k}" for k in range(len(setup.input_devices))])}
    return kick_from_wave(t, column, setup.vdd, [gate for _, _, gate in setup.input_devices], setup.temp_c)


def kick_from_wave(t, column, vdd, gates, temp_c):
    """Signed kick at the slicer's sampling instants and its noise from the input pair's integrated gm.

    The disturbance of the shared input at each rising clock is fitted as a term proportional to the
    source's slope (the RC lag), a constant, and kick_v times the neighbour's last decision (+1 or -1).
    """
    rises = waveform.rising_crossings(t, column["clk"], vdd / 2)
    rises = rises[(rises > 2e-9) & (rises < t[-1] - 1e-9)]
    if rises.size < 4:
        raise MeasureError("too few clock cycles in the kick run")
    error = (column["inp"] - column["inn"]) - (column["sp"] - column["sn"])
    source = column["sp"] - column["sn"]
    slope = np.gradient(source, t)
    neighbour = np.interp(rises - 20e-12, t, column["qn"]) > vdd / 2
    if neighbour.all() or not neighbour.any():
        raise MeasureError("the neighbour slicer decided one way only in the kick run")
    basis = np.column_stack([np.interp(rises, t, slope), np.ones(rises.size), 2.0 * neighbour - 1])
    fit, *_ = np.linalg.lstsq(basis, np.interp(rises, t, error), rcond=None)
    kick = float(fit[2])

    # integrate each input device's gm from the clock edge until it falls below half its peak
    per_device = [[] for _ in gates]
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t < start + (stop - start) / 2)
        for k in range(len(gates)):
            gm = np.abs(column[f"gm{k}"][inside])
            if gm.size < 3 or gm.max() <= 0:
                raise MeasureError("no gm in an evaluation phase of the kick run")
            peak = int(np.argmax(gm))
            end = peak + int(np.argmax(gm[peak:] < gm.max() / 2)) if np.any(gm[peak:] < gm.max() / 2) else gm.size
            per_device[k].append(np.trapezoid(gm[:max(end, 2)], t[inside][:max(end, 2)]))
    total_inp = float(sum(np.median(per_device[k]) for k, gate in enumerate(gates) if gate == "inp"))
    total_inn = float(sum(np.median(per_device[k]) for k, gate in enumerate(gates) if gate == "inn"))
    kt = BOLTZMANN * (temp_c + 273.15)
    noise = math.sqrt(8 * kt * GAMMA / (total_inp + total_inn))
    return {"kick_v": kick, "noise_v": noise, "gm_integral_s": (total_inp, total_inn), "cycles": rises.size}


# interpolator

def measure_clock_path(setup):
    """ckd, ckdb, cke and ckeb after the bench's I clock at one code, through clk_rx and both interpolators."""
    log(f"interpolator: clock path through clk_rx at code {PI_CLOCK_CODE}")
    order = (PI_CLOCK_CODE,)
    wave = pi_sweep.run(setup.workdir / "clock_path", vdd=setup.vdd, models=setup.header_lines,
                        cells=setup.cell_lines + "\n" + setup.level_lines, order=order, front="clk_rx",
                        name="clock_path")
    absolute = {}
    for output in ("ckd", "ckdb", "cke", "ckeb"):
        (_, _, phases), = pi_sweep.edge_phases(wave, order, vdd=setup.vdd, output=output,
                                               start=pi_sweep.START["clk_rx"])
        absolute[output] = float(phases[-1])
    return absolute


def measure_sweep(setup):
    """Phase of ckd and ckdb per code from the stepped sweep of one interpolator on bench phases."""
    log("interpolator: stepped 64-code sweep on bench phases")
    wave = pi_sweep.run(setup.workdir / "pi_sweep", vdd=setup.vdd, models=setup.header_lines,
                        cells=setup.cell_lines + "\n" + setup.level_lines, front="sources", name="pi_sweep")
    return {"ckd": pi_sweep.phases(wave, vdd=setup.vdd, output="ckd"),
            "ckdb": pi_sweep.phases(wave, vdd=setup.vdd, output="ckdb")}


def interpolator_table(absolute, relative):
    """Delay per code after the I clock: the clock path's delay at one code plus the sweep's move from it."""
    period = table_set.CLOCK_PERIOD_S
    delay = (absolute["ckd"] + relative["ckd"] - relative["ckd"][PI_CLOCK_CODE]) % period
    ckb = (absolute["ckdb"] + relative["ckdb"] - relative["ckdb"][PI_CLOCK_CODE]) % period
    linearity = pi_sweep.linearity(relative["ckd"])
    edge_code = (PI_CLOCK_CODE + 16) % 64
    edge_error = ((absolute["cke"] - delay[edge_code]) + period / 2) % period - period / 2
    log(f"interpolator: ckd lags I by {absolute['ckd'] * 1e12:.1f} ps at code {PI_CLOCK_CODE}, ckdb by "
        f"{absolute['ckdb'] * 1e12:.1f} ps; sweep INL {linearity['inl_deg']:.1f} deg, DNL "
        f"{linearity['dnl_lsb']:.2f} LSB; cke at code {edge_code} sits {edge_error * 1e12:+.1f} ps from the table")
    return {"pi_delay_s": delay, "pi_ckb_delay_s": ckb, "linearity": linearity, "edge_error_s": edge_error}


# deserialiser

def deser_stream():
    """Slicer decisions in time order, d0 e0 d1 e1 each cycle, from PRBS7: any 16 in a row are unique."""
    return prbs.prbs7(DESER_SAMPLES)


def deser_deck(setup):
    """The deser on ideal clocks (ckd rising at 1 ns + n ns) with slicer outputs DESER_TCQ_S after their clocks."""
    vdd = setup.vdd
    rise = DESER_FIRST_EDGE_S - DESER_CLOCK_EDGE_S / 2
    high = table_set.UI_S - DESER_CLOCK_EDGE_S
    deck = setup.preamble("model deserialiser latency", "SOLVER_OPTIONS")

    # half-rate clocks, the complements starting high
    for name, delay, start in (("ckd", 0.0, 0), ("cke", 0.25e-9, 0), ("ckdb", 0.0, 1), ("ckeb", 0.25e-9, 1)):
        low, top = (vdd, 0) if start else (0, vdd)
        deck += (f"v{name} {name} 0 pulse({low} {top} {rise + delay:.4e} {DESER_CLOCK_EDGE_S:.3e} "
                 f"{DESER_CLOCK_EDGE_S:.3e} {high:.4e} {table_set.CLOCK_PERIOD_S:.4e})\n")

    # slicer decisions with 40 ps edges
    stream = deser_stream()
    for slot, name in enumerate(("d0", "e0", "d1", "e1")):
        bits = stream[slot::4]
        points = [(0.0, 0.0)]
        level = 0
        for cycle, bit in enumerate(bits):
            change = DESER_FIRST_EDGE_S + cycle * table_set.CLOCK_PERIOD_S + slot * 0.25e-9 + DESER_TCQ_S
            if bit != level:
                points += [(change - 20e-12, level * vdd), (change + 20e-12, bit * vdd)]
                level = bit
        body = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
        deck += f"v{name} {name} 0 pwl({body})\n"
    deck += f"vrstn rstn 0 pwl(0 0 {DESER_RELEASE_S:.4e} 0 {DESER_RELEASE_S + 40e-12:.4e} {vdd})\n"

    # the deser, ports by name
    outputs = [f"dout{i}" for i in range(8)] + [f"eout{i}" for i in range(8)] + ["clk250"]
    nodes = {name: name for name in ["d0", "d1", "e0", "e1", "ckd", "ckdb", "cke", "ckeb", "rstn"] + outputs}
    nodes.update(vdd="vdd", vss="0")
    ports = subckt_ports(setup.cell_text, "deser")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MeasureError(f"no node for deser port(s) {missing}")
    deck += "xdut " + " ".join(nodes[port] for port in ports) + " deser\n"
    # logic input and route on every output
    deck += "".join(f"cl_{name} {name} 0 10f\n" for name in outputs)
    vectors = [f"v({name})" for name in outputs]
    deck += ".save " + " ".join(vectors) + "\n"
    deck += (f".control\ntran {DESER_STEP_S:.3g} {DESER_STOP_S:.4g} 0 {DESER_MAX_STEP_S:.3g}\nlinearize\n"
             f"wrdata deser.txt {' '.join(vectors)}\nquit\n.endc\n.end\n")
    return deck, outputs


def deser_latency(t, column, vdd, stream, first_edge_s):
    """Time from the ckd edge that sampled dout0 to the clk250 edge that presents it.

    Each rising clk250 edge reads dout0..7 and eout0..7 as d0 e0 d1 e1 of four cycles. The first
    half-word that matches the stream at a cycle boundary, at one place only, fixes the alignment,
    and every later one must be the next 16 samples of the stream until the stream ends.
    """
    edges = waveform.rising_crossings(t, column["clk250"], vdd / 2)
    order = [f"{kind}{2 * cycle + half}" for cycle in range(4) for half in (0, 1) for kind in ("dout", "eout")]
    stream = [int(bit) for bit in stream]
    found = []
    for edge in edges:
        bits = [int(np.interp(edge, t, column[name]) > vdd / 2) for name in order]
        if not found:
            matches = [start for start in range(0, len(stream) - 15, 4) if stream[start:start + 16] == bits]
            if len(matches) > 1:
                raise MeasureError(f"the half-word presented at {edge * 1e9:.2f} ns matches the stream in "
                                   f"{len(matches)} places")
            if matches:
                found.append((edge, matches[0]))
            continue
        start = found[-1][1] + 16
        if start + 16 > len(stream):
            break
        if stream[start:start + 16] != bits:
            raise MeasureError(f"the half-word presented at {edge * 1e9:.2f} ns is not the next 16 slicer "
                               "decisions of the stream")
        found.append((edge, start))
    if len(found) < DESER_WORDS_MIN:
        raise MeasureError(f"only {len(found)} half-words of the deser run follow the slicer stream")
    latencies = np.array([edge - (first_edge_s + start // 4 * table_set.CLOCK_PERIOD_S) for edge, start in found])
    if np.ptp(latencies) > DESER_SPREAD_S:
        raise MeasureError(f"deser latency spreads {np.ptp(latencies) * 1e12:.0f} ps over the words")
    return float(np.median(latencies)), len(found)


def measure_deser(setup):
    log(f"deserialiser: latency from ckd to the presenting clk250 edge, slicer outputs {DESER_TCQ_S * 1e12:.0f} ps "
        "after their clocks")
    deck, outputs = deser_deck(setup)
    _, folder = run_deck(setup, deck, "deser")
    data = read_columns(folder / "deser.txt", 2 * len(outputs))
    column = {name: data[:, 2 * k + 1] for k, name in enumerate(outputs)}
    latency, words = deser_latency(data[:, 0], column, setup.vdd, deser_stream(), DESER_FIRST_EDGE_S)
    log(f"deserialiser: {latency * 1e9:.3f} ns from the ckd edge that samples dout0 to the clk250 edge that "
        f"presents it, over {words} half-words")
    return latency


# outputs

def pulse_summary(pulses, tables, folder):
    """Per-code pulse responses into pulses.npz and a short text table beside them."""
    ui = table_set.UI_S
    rows = []
    arrays = {}
    for code, shape in enumerate(pulses):
        peak = shape.peak_time
        cursor = lambda k: float(shape.at(peak + k * ui)) * table_set.TX_EMF_V
        result = eye.model_eye(tables, code, 0, 0.0)
        rows.append((code, cursor(0) * 1e3, peak * 1e9, cursor(-1) * 1e3, cursor(1) * 1e3, cursor(2) * 1e3,
                     result["height"] * 1e3, result["width_ui"], tables["ctle_noise_v"][code] * 1e3,
                     tables["ctle_offset_v"][code] * 1e3))
        arrays[f"code{code}_v"] = shape.value
    np.savez(folder / "pulses.npz", time_s=pulses[0].time, **arrays)
    header = ("code  cursor_mv  peak_ns  pre1_mv  post1_mv  post2_mv  eye_mv  eye_ui  noise_mv  offset_mv")
    lines = [header] + [f"{r[0]:4d}  {r[1]:9.2f}  {r[2]:7.3f}  {r[3]:7.2f}  {r[4]:8.2f}  {r[5]:8.2f}  "
                        f"{r[6]:6.1f}  {r[7]:6.3f}  {r[8]:8.3f}  {r[9]:9.3f}" for r in rows]
    (folder / "pulses.txt").write_text(
        "Pulse per CTLE code at the slicer inputs for the TX's full 800 mVppd bit (model tables)\n"
        + "\n".join(lines) + "\n")
    return rows


def best_code(tables):
    results = [eye.model_eye(tables, code, 0, 0.0) for code in range(table_set.CTLE_CODES)]
    return max(range(table_set.CTLE_CODES), key=lambda c: (results[c]["width_ui"], results[c]["height"]))


def measure(header, netlist, workdir, corner_vdd, corner="tt", channel=CHANNEL):
    """Measure every block the model needs at one corner and return its table set."""
    started = clock.perf_counter()
    setup = Setup(header, netlist, workdir, corner_vdd, corner, channel)
    log(f"corner {setup.corner}, vdd {setup.vdd} V, {setup.temp_c:g} C, {setup.trim_bits}-bit slicer trim, "
        f"run folder {setup.workdir}, {MEASURE_WORKERS} ngspice runs at a time")

    # MEASURE_WORKERS ngspice runs at a time, each job started once its inputs exist; the front end's run
    # is the longest, so the others finish beside it (each run is its own deck, so the tables don't
    # depend on the order)
    with concurrent.futures.ThreadPoolExecutor(max_workers=MEASURE_WORKERS) as pool:
        buffer_job = pool.submit(measure_buffer, setup)
        path_job = pool.submit(measure_clock_path, setup)
        buffer = buffer_job.result()
        common = buffer["output_cm_v"]
        setup.slicer_bias(buffer["vcms_v"])
        load_f = measure_load(setup, common)
        frontend_job = pool.submit(measure_frontend, setup, load_f)
        route_job = pool.submit(measure_route, setup, load_f)
        # the deser's transient is the longest after the front end's, so it goes beside it
        deser_job = pool.submit(measure_deser, setup)
        trim_job = pool.submit(measure_trim, setup, common)
        kick_job = pool.submit(measure_kick, setup, common)
        aperture_job = pool.submit(measure_aperture, setup, common)
        sweep_job = pool.submit(measure_sweep, setup)
        frontend, route_shape = frontend_job.result(), route_job.result()
        trim, kick, aperture = trim_job.result(), kick_job.result(), aperture_job.result()
        clock_table = interpolator_table(path_job.result(), sweep_job.result())
        deser = deser_job.result()

    check = pulse.compare(route_shape, frontend["pulses"][ROUTE_CHECK_CODE])
    log(f"front end: code {ROUTE_CHECK_CODE} pulse from the scikit-rf channel and the front end's AC against "
        f"the AC route through {setup.channel}.sp: worst {check['worst_percent']:.2f} % of the main cursor "
        f"{check['main_cursor'] * 1e3:.2f} mV per volt (shift {check['shift_s'] * 1e12:+.1f} ps)")
    if check["worst_percent"] > ROUTE_LIMIT_PCT:
        raise MeasureError(f"the combined pulse misses the channel netlist's route by {check['worst_percent']:.1f} %")

    shape = frontend["pulses"][0]
    tables = table_set.validate({
        "version": table_set.VERSION,
        "corner": setup.corner,
        "source": f"ngspice, {setup.cells_from}, channel {setup.channel}",
        "ui_s": table_set.UI_S,
        "tx_emf_v": table_set.TX_EMF_V,
        "tx_start_s": table_set.TX_START_S,
        "i_clock_rise_s": table_set.I_CLOCK_RISE_S,
        "tx_rj_s": table_set.TX_RJ_S,
        "pulse_step_s": PULSE_STEP_S,
        "pulse_start_s": float(shape.time[0]),
        "pulse_v": np.array([p.value for p in frontend["pulses"]]),
        "buf_in_v": buffer["buf_in_v"],
        "buf_out_v": buffer["buf_out_v"],
        "ctle_noise_v": frontend["noise_v"],
        "ctle_offset_v": frontend["offset_v"],
        "slicer_noise_v": kick["noise_v"],
        "slicer_offset_v": np.full(4, -trim["trip0_v"]),
        "trim_step_v": trim["trim_step_v"],
        "lsb_v": trim["lsb_v"],
        "kick_v": kick["kick_v"],
        "pi_delay_s": clock_table["pi_delay_s"],
        "pi_ckb_delay_s": clock_table["pi_ckb_delay_s"],
        "clock_rj_s": ASSUMED_CLOCK_RJ_S,
        "deser_latency_s": deser,
    })
    tables["best_code"] = best_code(tables)
    tables["route_check_pct"] = check["worst_percent"]
    tables["trim_bits"] = setup.trim_bits
    tables["slicer_load_f"] = load_f
    tables["slicer_aperture_s"] = aperture
    rows = pulse_summary(frontend["pulses"], tables, setup.workdir)
    log(f"slicer: noise {kick['noise_v'] * 1e3:.3f} mV rms (8 kT gamma over the input pair's integrated gm, "
        f"gamma {GAMMA:g}), kick {kick['kick_v'] * 1e3:+.3f} mV per neighbour decision")
    log(f"best CTLE code {tables['best_code']} (widest model eye), main cursor {rows[tables['best_code']][1]:.1f} mV, "
        f"CTLE output noise {frontend['noise_v'][tables['best_code']] * 1e3:.3f} mV rms there")
    log(f"clk_rx and interpolator RJ {ASSUMED_CLOCK_RJ_S * 1e12:.2g} ps rms, from the slow corner's seeded-noise "
        "transient (doc/clock_jitter.md)")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"measured in {clock.perf_counter() - started:.0f} s, {cpu.ru_utime + cpu.ru_stime:.0f} CPU s in ngspice")
    return tables


def summary(tables):
    """Key numbers of a table set, as figures."""
    code = int(tables["best_code"])
    centre = eye.centre_code(tables, code)
    result = eye.model_eye(tables, code, centre, 0.0)
    shape = pulse.Pulse(tables["pulse_start_s"] + np.arange(tables["pulse_v"].shape[1]) * tables["pulse_step_s"],
                        tables["pulse_v"][code])
    delay = tables["pi_delay_s"]
    return {
        "model_best_code": code,
        "model_cursor_mv": shape.main_cursor * tables["tx_emf_v"] * 1e3,
        "model_eye_height_mv": result["height"] * 1e3,
        "model_eye_width_ui": result["width_ui"],
        "model_centre_code": centre,
        "model_lsb_mv": tables["lsb_v"] * 1e3,
        "model_trim_range_mv": (tables["trim_step_v"][-1] - tables["trim_step_v"][0]) / 2 * 1e3,
        "model_ctle_noise_mv": tables["ctle_noise_v"][code] * 1e3,
        "model_slicer_noise_mv": tables["slicer_noise_v"] * 1e3,
        "model_kick_mv": abs(tables["kick_v"]) * 1e3,
        "model_pi_delay_min_ps": delay.min() * 1e12,
        "model_pi_delay_max_ps": delay.max() * 1e12,
        "model_pi_step_max_ps": np.max(np.diff(np.unwrap(delay * 2 * np.pi / table_set.CLOCK_PERIOD_S))
                                       / (2 * np.pi) * table_set.CLOCK_PERIOD_S) * 1e12,
        "model_route_error_pct": float(tables["route_check_pct"]),
        "model_rj_ps": link.total_rj_s(tables, None) * 1e12,
        "model_deser_latency_ns": tables["deser_latency_s"] * 1e9,
        "model_aperture_ps": tables.get("slicer_aperture_s", float("nan")) * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description="measure the blocks and write the link model's tables")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--out", default=None, help="table file (default: tables.npz in the run folder)")
    parser.add_argument("--channel", default=CHANNEL, help="channel the pulses are taken through (channel/NAME.json)")
    args = parser.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    known = spice.conditions(args.corner)
    vdd = known["vdd"] if known else float(os.environ["SIGNOFF_VDD"])
    workdir = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / args.corner)
    try:
        tables = measure(header, netlist, workdir, vdd, args.corner, args.channel)
    except (MeasureError, RuntimeError, ValueError) as error:
        print(f"model: measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    path = table_set.save(args.out or workdir / "tables.npz", tables)
    log(f"tables written to {path}")
    for name, value in summary(tables).items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
