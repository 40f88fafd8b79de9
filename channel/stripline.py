#!/usr/bin/env python3
"""Stripline channel generator"""
import argparse
import json
import pathlib
import sys
import time as clock

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from catrx import pulse, spice  # noqa: E402

SPEED_OF_LIGHT_M_PER_S = 299792458.0
MU0_H_PER_M = 4e-7 * np.pi

# stripline leg, FR-4 class laminate
Z0_OHM = 50.0
EPS_R = 4.0
TAN_DELTA = 0.02
SPEC_FREQUENCY_HZ = 1e9
TRACE_WIDTH_M = 125e-6
TRACE_THICKNESS_M = 17.5e-6
COPPER_S_PER_M = 5.8e7

# Keep eps_r and tan(delta) at 1 GHz causal with a wideband Debye spread over these
# corners, which holds G = 2 pi f C tan(delta) within 1 % from 10 MHz to 10 GHz.
DEBYE_LOW_HZ = 1e5
DEBYE_HIGH_HZ = 1e12

# package, pads and board
PAD_F = 200e-15
STUB_LENGTH_M = 2e-3
STUB_EPS_R = 4.0
VIA_H = 0.3e-9
AC_COUPLING_F = 100e-9
PORT_OHM = 50.0

# ladder
FIT_LOW_HZ = 10e6
FIT_HIGH_HZ = 10e9
SECTIONS = 14
SECTION_TAPER = 0.2
SERIES_BRANCHES = 5
SHUNT_BRANCHES = 5
BRANCH_GROUPS = 2
# Leave 4 % of C in the loss sections. Near 1 GHz that capacitance roughly cancels the
# reflection of the skin inductance in the same section, and it is about the least the
# dielectric branches need to reach G at 5 GHz.
T_CAPACITANCE_FRACTION = 0.96
T_REL = 10

TARGETS_DB = {"ch14": 14.0, "ch17": 17.0}
CHANNEL_DIR = ROOT / "channel"
BUILD_DIR = ROOT / "build" / "channel"
PLOT_PATH = ROOT / "doc" / "channel.png"

# derived line constants per metre, at SPEC_FREQUENCY_HZ
RDC_OHM_PER_M = 1 / (COPPER_S_PER_M * TRACE_WIDTH_M * TRACE_THICKNESS_M)
# Rs / 2w for the two trace faces plus about as much again in the return planes
RS_OHM_PER_M_RTHZ = np.sqrt(np.pi * MU0_H_PER_M / COPPER_S_PER_M) / TRACE_WIDTH_M
L_H_PER_M = Z0_OHM * np.sqrt(EPS_R) / SPEED_OF_LIGHT_M_PER_S
C_F_PER_M = np.sqrt(EPS_R) / (Z0_OHM * SPEED_OF_LIGHT_M_PER_S)


def _debye_log(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return np.log((DEBYE_HIGH_HZ + 1j * frequency) / (DEBYE_LOW_HZ + 1j * frequency))


# scale the Debye spread so that eps' = EPS_R and eps''/eps' = TAN_DELTA at the spec frequency
_LOG_SPEC = _debye_log(SPEC_FREQUENCY_HZ)
DEBYE_SPREAD = -EPS_R * TAN_DELTA / _LOG_SPEC.imag
EPS_INFINITY = EPS_R - DEBYE_SPREAD * _LOG_SPEC.real


def permittivity(frequency):
    return EPS_INFINITY + DEBYE_SPREAD * _debye_log(frequency)


def series_impedance(frequency):
    """Z per metre: Rdc + Rs sqrt(f) with its internal inductance, plus the external L."""
    frequency = np.asarray(frequency, dtype=float)
    skin = RS_OHM_PER_M_RTHZ * np.sqrt(frequency) * (1 + 1j)
    return RDC_OHM_PER_M + skin + 2j * np.pi * frequency * L_H_PER_M


def shunt_admittance(frequency):
    """Y per metre, G + j omega C(f) from the dispersive permittivity."""
    frequency = np.asarray(frequency, dtype=float)
    return 2j * np.pi * frequency * C_F_PER_M * permittivity(frequency) / EPS_R


# scikit-rf channel

def _frequency(frequency):
    return skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")


def channel_network(length, frequency, rx_pad=True):
    """One leg from die pad to die pad as a scikit-rf two-port with 50 ohm ports.

    The legs are uncoupled and identical, so this S21 is the channel's SDD21.
    """
    band = _frequency(frequency)
    omega = 2 * np.pi * band.f
    z = series_impedance(band.f)
    y = shunt_admittance(band.f)
    board = skrf.media.DefinedGammaZ0(band, z0_port=PORT_OHM, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    stub = skrf.media.DefinedGammaZ0(band, z0_port=PORT_OHM, z0=Z0_OHM,
                                     gamma=1j * omega * np.sqrt(STUB_EPS_R) / SPEED_OF_LIGHT_M_PER_S)
    lumped = skrf.media.DefinedGammaZ0(band, z0_port=PORT_OHM, z0=PORT_OHM)
    parts = [
        lumped.shunt_capacitor(PAD_F),
        stub.line(STUB_LENGTH_M, unit="m"),
        lumped.inductor(VIA_H),
        board.line(length, unit="m"),
        lumped.capacitor(AC_COUPLING_F),
        lumped.inductor(VIA_H),
        stub.line(STUB_LENGTH_M, unit="m"),
    ]
    if rx_pad:
        parts.append(lumped.shunt_capacitor(PAD_F))
    return skrf.network.cascade_list(parts)


def sdd21(length, frequency):
    return channel_network(length, frequency).s[:, 1, 0]


def loss_db(length, frequency=SPEC_FREQUENCY_HZ):
    return float(-20 * np.log10(np.abs(sdd21(length, [frequency])[0])))


def solve_length(target_db):
    return brentq(lambda length: loss_db(length) - target_db, 0.05, 5.0, xtol=1e-7)


# ladder fit

FIT_FREQUENCY = np.logspace(np.log10(FIT_LOW_HZ), np.log10(FIT_HIGH_HZ), 301)


def _rl_branch(f, corner):
    return (1j * f / corner) / (1 + 1j * f / corner)


def _rc_branch(f, corner):
    return 2j * np.pi * f / (1 + 1j * f / corner)


def _fit_branches(count, basis, target, weight_real, weight_imag, extra=None):
    """Fit `count` first-order branches with free corners and non-negative values.

    Corners are refined by least squares from a log-spaced start within a fixed
    evaluation budget. Returns corners (Hz), values and the fitted response.
    """
    f = FIT_FREQUENCY

    def solve(corners):
        columns = basis(f[:, None], corners[None, :])
        if extra is not None:
            columns = np.hstack([columns, extra(f)[:, None]])
        matrix = np.vstack([columns.real * weight_real[:, None], columns.imag * weight_imag[:, None]])
        values, _ = nnls(matrix, np.concatenate([target.real * weight_real, target.imag * weight_imag]))
        return values, columns @ values

    def residual(log_corners):
        _, fitted = solve(10 ** log_corners)
        return np.concatenate([(fitted - target).real * weight_real, (fitted - target).imag * weight_imag])

    start = np.linspace(np.log10(FIT_LOW_HZ) - 0.3, np.log10(FIT_HIGH_HZ) + 0.3, count)
    result = least_squares(residual, start, bounds=(5, 12), max_nfev=400)
    corners = np.sort(10 ** result.x)
    values, fitted = solve(corners)
    return corners, values, fitted


def fit_ladder():
    """Skin and dielectric branches per metre, and the L and C that the T segments carry."""
    f = FIT_FREQUENCY
    omega = 2 * np.pi * f

    # fit the skin term, weighted by the whole resistance
    skin = RS_OHM_PER_M_RTHZ * np.sqrt(f) * (1 + 1j)
    resistance = RDC_OHM_PER_M + RS_OHM_PER_M_RTHZ * np.sqrt(f)
    series_corner, series_r, series_fit = _fit_branches(
        SERIES_BRANCHES, _rl_branch, skin, 1 / resistance, 1 / resistance)

    # fit the dielectric above what the T segments carry, weighted by G
    base_c = C_F_PER_M * T_CAPACITANCE_FRACTION
    dielectric = shunt_admittance(f) - 1j * omega * base_c
    conductance = omega * C_F_PER_M * TAN_DELTA
    shunt_corner, shunt_values, shunt_fit = _fit_branches(
        SHUNT_BRANCHES, _rc_branch, dielectric, 1 / conductance, 1 / (0.01 * omega * C_F_PER_M),
        extra=lambda frequency: 2j * np.pi * frequency)

    # drop empty branches and hand the constant part of the fit to the T segments
    keep = series_r > 0
    shunt_c = shunt_values[:-1]
    keep_shunt = shunt_c > 0
    in_band = f <= 5e9
    return {
        "t_l_h_per_m": L_H_PER_M,
        "t_c_f_per_m": base_c + shunt_values[-1],
        "rdc_ohm_per_m": RDC_OHM_PER_M,
        "series_corner_hz": series_corner[keep],
        "series_r_ohm_per_m": series_r[keep],
        "shunt_corner_hz": shunt_corner[keep_shunt],
        "shunt_c_f_per_m": shunt_c[keep_shunt],
        "resistance_error": float(np.max(np.abs((series_fit - skin).real) / resistance)),
        "conductance_error_5ghz": float(np.max(np.abs((shunt_fit - dielectric).real / conductance)[in_band])),
        "conductance_error": float(np.max(np.abs((shunt_fit - dielectric).real) / conductance)),
        "capacitance_error": float(np.max(np.abs((shunt_fit - dielectric).imag) / (omega * C_F_PER_M))),
    }


# ladder

def section_lengths(length, sections=SECTIONS):
    """Section lengths, tapered linearly by +-SECTION_TAPER about the mean.

    Equal sections would put every loss section's small reflection in phase at the
    same Bragg frequencies (multiples of 1 / (2 * section delay), 0.77 GHz for 14 equal
    sections of ch14), which shows up as dips in S21. The taper spreads them out.
    """
    weights = np.linspace(1 - SECTION_TAPER, 1 + SECTION_TAPER, sections)
    return length * weights / weights.sum()


def ladder_sections(length, fit, sections=SECTIONS):
    """Element values of every lumped loss section of a line `length` long.

    The branches are dealt out over BRANCH_GROUPS neighbouring sections, each group
    scaled up so the line as a whole carries every branch once, to keep the element
    count down. Rdc sits in every section.
    """
    steps = section_lengths(length, sections)
    out = []
    for index, step in enumerate(steps):
        group = index % BRANCH_GROUPS
        share = step * length / steps[group::BRANCH_GROUPS].sum()
        series = [(r * share, r * share / (2 * np.pi * corner))
                  for k, (r, corner) in enumerate(zip(fit["series_r_ohm_per_m"], fit["series_corner_hz"]))
                  if k % BRANCH_GROUPS == group]
        shunt = [(c * share, 1 / (2 * np.pi * corner * c * share))
                 for k, (c, corner) in enumerate(zip(fit["shunt_c_f_per_m"], fit["shunt_corner_hz"]))
                 if k % BRANCH_GROUPS == group]
        out.append({"length": step, "rdc": fit["rdc_ohm_per_m"] * step, "series": series, "shunt": shunt,
                    "shunt_first": index % 2 == 1})
    return out


def t_segments(length, fit, sections=SECTIONS):
    """Impedance of the T segments and the delay of each, half sections at both ends."""
    impedance = np.sqrt(fit["t_l_h_per_m"] / fit["t_c_f_per_m"])
    per_metre = np.sqrt(fit["t_l_h_per_m"] * fit["t_c_f_per_m"])
    steps = section_lengths(length, sections)
    pieces = np.concatenate([[steps[0] / 2], (steps[:-1] + steps[1:]) / 2, [steps[-1] / 2]])
    return impedance, per_metre * pieces


def _abcd_line(impedance, phase):
    matrix = np.empty(np.shape(phase) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = np.cos(phase)
    matrix[..., 0, 1] = 1j * impedance * np.sin(phase)
    matrix[..., 1, 0] = 1j * np.sin(phase) / impedance
    matrix[..., 1, 1] = np.cos(phase)
    return matrix


def _abcd_series(z):
    matrix = np.zeros(np.shape(z) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 0, 1] = z
    return matrix


def _abcd_shunt(y):
    matrix = np.zeros(np.shape(y) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 1, 0] = y
    return matrix


def ladder_sdd21(length, fit, frequency, sections=SECTIONS):
    """SDD21 of the netlist from its own element values, with the same pads and ports."""
    f = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * f
    impedance, delays = t_segments(length, fit, sections)
    stub_delay = STUB_LENGTH_M * np.sqrt(STUB_EPS_R) / SPEED_OF_LIGHT_M_PER_S
    pad = _abcd_shunt(1j * omega * PAD_F)
    stub = _abcd_stub(omega, stub_delay)
    via = _abcd_series(1j * omega * VIA_H)

    total = pad @ stub @ via @ _abcd_line(impedance, omega * delays[0])
    for index, section in enumerate(ladder_sections(length, fit, sections)):
        z = section["rdc"] + sum(1j * omega * l * r / (r + 1j * omega * l) for r, l in section["series"])
        y = sum(1j * omega * c / (1 + 1j * omega * r * c) for c, r in section["shunt"]) + 0 * omega
        lump = _abcd_shunt(y) @ _abcd_series(z) if section["shunt_first"] else _abcd_series(z) @ _abcd_shunt(y)
        total = total @ lump @ _abcd_line(impedance, omega * delays[index + 1])
    total = total @ _abcd_series(1 / (1j * omega * AC_COUPLING_F)) @ via @ stub @ pad
    a, b, c, d = total[..., 0, 0], total[..., 0, 1], total[..., 1, 0], total[..., 1, 1]
    return 2 / (a + b / PORT_OHM + c * PORT_OHM + d)


def _value(number):
    return f"{number:.6g}"


# The package traces are lumped pi sections, not T lines: ngspice limits its time step to the
# shortest T line's delay, and a 13 ps trace would hold the whole lane at a few ps per step.
STUB_SECTIONS = 4


def _stub_values(stub_delay):
    inductance = Z0_OHM * stub_delay / STUB_SECTIONS
    capacitance = stub_delay / Z0_OHM / STUB_SECTIONS
    return inductance, capacitance


def _abcd_stub(omega, stub_delay):
    inductance, capacitance = _stub_values(stub_delay)
    half = _abcd_shunt(1j * omega * capacitance / 2)
    section = half @ _abcd_series(1j * omega * inductance) @ half
    total = section
    for _ in range(STUB_SECTIONS - 1):
        total = total @ section
    return total


def _stub_lines(name, node_a, node_b, stub_delay):
    inductance, capacitance = _stub_values(stub_delay)
    nodes = [node_a] + [f"{name}_{k}" for k in range(1, STUB_SECTIONS)] + [node_b]
    lines = []
    for k in range(STUB_SECTIONS):
        lines.append(f"L{name}_{k} {nodes[k]} {nodes[k + 1]} {_value(inductance)}")
    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, STUB_SECTIONS) else 1.0
        lines.append(f"C{name}_{k} {node} 0 {_value(share * capacitance)}")
    return lines


def netlist(name, length, fit, sections=SECTIONS):
    """Text of the channel subcircuit and its element count per leg."""
    impedance, delays = t_segments(length, fit, sections)
    stub_delay = STUB_LENGTH_M * np.sqrt(STUB_EPS_R) / SPEED_OF_LIGHT_M_PER_S
    lines = [
        "* generated by channel/stripline.py, do not edit by hand",
        f"* {name}: {length * 1e3:.2f} mm stripline, SDD21 -{TARGETS_DB[name]:.1f} dB at 1 GHz with both pads",
        f".subckt {name} txp txn rxp rxn",
    ]
    count = 0
    for leg in ("p", "n"):
        body = []

        # TX pad, package trace and via
        body.append(f"Ctxpad_{leg} tx{leg} 0 {_value(PAD_F)}")
        body += _stub_lines(f"pkgtx_{leg}", f"tx{leg}", f"{leg}pt", stub_delay)
        body.append(f"Lviatx_{leg} {leg}pt {leg}0 {_value(VIA_H)}")

        # stripline sections
        body.append(f"T{leg}0 {leg}0 0 {leg}1a 0 z0={_value(impedance)} td={_value(delays[0])} rel={T_REL}")
        for index, section in enumerate(ladder_sections(length, fit, sections), start=1):
            node_in, node_out = f"{leg}{index}a", f"{leg}{index}b"
            chain = [node_in, f"{leg}{index}r"] + [f"{leg}{index}s{k}" for k in range(1, len(section["series"]))]
            chain.append(node_out)
            body.append(f"Rdc{leg}{index} {chain[0]} {chain[1]} {_value(section['rdc'])}")
            for k, (r, l) in enumerate(section["series"], start=1):
                body.append(f"Rs{leg}{index}_{k} {chain[k]} {chain[k + 1]} {_value(r)}")
                body.append(f"Ls{leg}{index}_{k} {chain[k]} {chain[k + 1]} {_value(l)}")
            shunt_node = node_in if section["shunt_first"] else node_out
            for k, (c, r) in enumerate(section["shunt"], start=1):
                body.append(f"Cd{leg}{index}_{k} {shunt_node} {leg}{index}d{k} {_value(c)}")
                body.append(f"Rd{leg}{index}_{k} {leg}{index}d{k} 0 {_value(r)}")
            next_node = f"{leg}line" if index == sections else f"{leg}{index + 1}a"
            body.append(f"T{leg}{index} {node_out} 0 {next_node} 0 z0={_value(impedance)} "
                        f"td={_value(delays[index])} rel={T_REL}")

        # board AC coupling near the RX package, then via and package trace
        body += [f"Cac_{leg} {leg}line {leg}ac {_value(AC_COUPLING_F)}",
                 f"Lviarx_{leg} {leg}ac {leg}pr {_value(VIA_H)}"]
        body += _stub_lines(f"pkgrx_{leg}", f"{leg}pr", f"rx{leg}", stub_delay)
        lines.append(f"* {'positive' if leg == 'p' else 'negative'} leg")
        lines += body
        count = len(body)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", count


# pulse check

PULSE_DELAY_S = 1e-9
TRAN_STOP_S = 100e-9
TRAN_STEP_S = 2e-12


def reference_pulse(length, dt=5e-12, points=2 ** 19):
    return pulse.pulse_response(lambda f: sdd21(length, f), dt=dt, points=points)


def pulse_deck(name, netlist_path, data_name):
    """ngspice deck driving one unit bit through the channel into the RX pads and 50 ohm loads."""
    center = PULSE_DELAY_S + pulse.RAMP_S + (pulse.UI_S - pulse.RAMP_S) / 2
    width = pulse.UI_S - pulse.RAMP_S
    source = f"0 {{level}} {_value(PULSE_DELAY_S)} {_value(pulse.RAMP_S)} {_value(pulse.RAMP_S)} {_value(width)} 1"
    deck = "\n".join([
        f"* {name} pulse response",
        spice.corner_header("tt"),
        f".include {netlist_path}",
        "* one unit bit, 1 V differential into a matched load",
        "vsrcp srcp 0 pulse(" + source.format(level=1) + ")",
        "vsrcn srcn 0 pulse(" + source.format(level=-1) + ")",
        f"rsrcp srcp txp {_value(PORT_OHM)}",
        f"rsrcn srcn txn {_value(PORT_OHM)}",
        f"xch txp txn rxp rxn {name}",
        "* RX pads and termination",
        f"crxp rxp 0 {_value(PAD_F)}",
        f"crxn rxn 0 {_value(PAD_F)}",
        f"rrxp rxp 0 {_value(PORT_OHM)}",
        f"rrxn rxn 0 {_value(PORT_OHM)}",
        f".tran {_value(TRAN_STEP_S)} {_value(TRAN_STOP_S)} 0 {_value(TRAN_STEP_S)}",
        ".control",
        "run",
        "let vd = v(rxp) - v(rxn)",
        f"wrdata {data_name} vd",
        ".endc",
        ".end",
        "",
    ])
    return deck, center


def check_pulse(name="ch14", workdir=None):
    """Run the ngspice pulse of a generated netlist and compare it with the IFFT of its S21."""
    netlist_path = CHANNEL_DIR / f"{name}.sp"
    info_path = CHANNEL_DIR / f"{name}.json"
    for path in (netlist_path, info_path):
        if not path.exists():
            raise FileNotFoundError(f"{path} missing, run channel/stripline.py first")
    length = json.loads(info_path.read_text())["length_m"]
    workdir = pathlib.Path(workdir or BUILD_DIR / f"{name}_pulse")

    deck, center = pulse_deck(name, netlist_path, f"{name}_pulse.txt")
    print(f"stripline: ngspice transient of {name}, {TRAN_STOP_S * 1e9:.0f} ns, in {workdir}", flush=True)
    started = clock.perf_counter()
    spice.run(deck, workdir, name=f"{name}_pulse")
    elapsed = clock.perf_counter() - started
    simulated = pulse.read_ngspice_pulse(workdir / f"{name}_pulse.txt", center)

    reference = reference_pulse(length)
    result = pulse.compare(reference, simulated)
    result["ngspice_s"] = elapsed
    result["reference"] = reference
    result["simulated"] = simulated
    print(f"stripline: {name} pulse, ngspice against IFFT: worst {result['worst_percent']:.2f} % of "
          f"main cursor {result['main_cursor']:.4f} (shift {result['shift_s'] * 1e12:+.1f} ps, "
          f"peak {result['peak_time_s'] * 1e9:.3f} ns IFFT, {result['simulated_peak_time_s'] * 1e9:.3f} ns ngspice, "
          f"ngspice {elapsed:.1f} s)", flush=True)
    return result


# generation

def generate(fit):
    """Write both netlists and their JSON summaries; return the summaries."""
    summaries = {}
    for name, target in TARGETS_DB.items():
        length = solve_length(target)
        text, count = netlist(name, length, fit)
        (CHANNEL_DIR / f"{name}.sp").write_text(text)
        reference = reference_pulse(length)
        impedance, delays = t_segments(length, fit)
        summary = {
            "generated": "by channel/stripline.py from its constants; do not edit by hand",
            "name": name,
            "length_m": length,
            "loss_db_1ghz": loss_db(length),
            "loss_db_1ghz_ladder": float(-20 * np.log10(np.abs(ladder_sdd21(length, fit, [SPEC_FREQUENCY_HZ])[0]))),
            "flight_time_s": reference.peak_time,
            "main_cursor": reference.main_cursor,
            "pulse": {"amplitude_v": 1.0, "width_s": pulse.UI_S, "edge_20_80_s": pulse.EDGE_20_80_S,
                      "source_ohm": PORT_OHM, "load_ohm": PORT_OHM, "rx_pad_f": PAD_F},
            "rlgc": {
                "z0_ohm": Z0_OHM, "eps_r": EPS_R, "tan_delta": TAN_DELTA, "at_hz": SPEC_FREQUENCY_HZ,
                "rdc_ohm_per_m": RDC_OHM_PER_M, "rs_ohm_per_m_per_sqrt_hz": RS_OHM_PER_M_RTHZ,
                "l_h_per_m": L_H_PER_M, "c_f_per_m": C_F_PER_M,
                "debye_low_hz": DEBYE_LOW_HZ, "debye_high_hz": DEBYE_HIGH_HZ,
                "trace_width_m": TRACE_WIDTH_M, "trace_thickness_m": TRACE_THICKNESS_M,
            },
            "netlist": {
                "sections": SECTIONS, "elements_per_leg": count,
                "section_taper": SECTION_TAPER, "t_z0_ohm": impedance,
                "t_delay_s": [float(delays[1:-1].min()), float(delays[1:-1].max())],
                "series_branches": len(fit["series_r_ohm_per_m"]), "shunt_branches": len(fit["shunt_c_f_per_m"]),
                "fit_band_hz": [FIT_LOW_HZ, FIT_HIGH_HZ],
                "resistance_error": fit["resistance_error"], "conductance_error": fit["conductance_error"],
                "conductance_error_to_5ghz": fit["conductance_error_5ghz"],
                "capacitance_error": fit["capacitance_error"],
            },
        }
        (CHANNEL_DIR / f"{name}.json").write_text(json.dumps(summary, indent=2) + "\n")
        print(f"stripline: {name} {length * 1e3:.1f} mm, loss {summary['loss_db_1ghz']:.3f} dB "
              f"(ladder {summary['loss_db_1ghz_ladder']:.3f} dB), flight {summary['flight_time_s'] * 1e9:.3f} ns, "
              f"cursor {summary['main_cursor']:.4f}, {count} elements per leg", flush=True)
        summaries[name] = summary
    return summaries


def plot(summaries, fit, check):
    """Draw SDD21 of both channels and the 14 dB pulse response into doc/channel.png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    f = np.logspace(7, np.log10(5e9), 400)
    for name, summary in summaries.items():
        length = summary["length_m"]
        line = left.semilogx(f, 20 * np.log10(np.abs(sdd21(length, f))), label=f"{name} scikit-rf")[0]
        left.semilogx(f, 20 * np.log10(np.abs(ladder_sdd21(length, fit, f))), "--", color=line.get_color(),
                      label=f"{name} ladder")
        left.plot([SPEC_FREQUENCY_HZ], [-summary["loss_db_1ghz"]], "o", color=line.get_color(), markersize=4)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("SDD21 (dB)")
    left.set_title("channel loss, pads included")
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)

    reference, simulated = check["reference"], check["simulated"]
    peak = reference.peak_time
    window = (reference.time > peak - 3e-9) & (reference.time < peak + 8e-9)
    right.plot(reference.time[window] * 1e9, reference.value[window], label="IFFT of S21")
    shown = (simulated.time > peak - 3e-9) & (simulated.time < peak + 8e-9)
    right.plot(simulated.time[shown] * 1e9, simulated.value[shown], "--", label="ngspice ch14.sp")
    right.set_xlabel("time from bit centre (ns)")
    right.set_ylabel("pulse response (V)")
    right.set_title(f"ch14 pulse, worst difference {check['worst_percent']:.2f} %")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7)
    figure.tight_layout()
    PLOT_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT_PATH)
    plt.close(figure)
    print(f"stripline: wrote {PLOT_PATH.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="regenerate the stripline channel netlists, summaries and plot")
    parser.add_argument("--check", action="store_true",
                        help="only run the ngspice pulse check of the committed ch14.sp")
    args = parser.parse_args()

    if args.check:
        result = check_pulse("ch14")
        return 0 if result["worst_percent"] <= 2.0 else 1

    # fit and write the netlists
    print("stripline: fitting skin and dielectric branches", flush=True)
    fit = fit_ladder()
    print(f"stripline: fit error R {fit['resistance_error'] * 100:.2f} %, G {fit['conductance_error_5ghz'] * 100:.2f} % "
          f"to 5 GHz ({fit['conductance_error'] * 100:.2f} % to 10 GHz), C {fit['capacitance_error'] * 100:.3f} %",
          flush=True)
    summaries = generate(fit)

    # check both netlists in ngspice and draw the plot
    results = {name: check_pulse(name) for name in TARGETS_DB}
    plot(summaries, fit, results["ch14"])
    return 0 if all(result["worst_percent"] <= 2.0 for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
