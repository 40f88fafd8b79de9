#!/usr/bin/env python3
"""Jitter tolerance of the link model with the RTL's loop"""
import argparse
import math
import pathlib
import sys
import time as clock

import numba
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import cdr, eye, link  # noqa: E402
from model import tables as table_set  # noqa: E402

CHUNK_TICKS = 8192
WARMUP_WORDS = 20000
SJ_HIGH_UIPP = 4.0
RESOLUTION_UIPP = 0.01
CODES_PER_UI = table_set.PI_CODES * table_set.UI_S / table_set.CLOCK_PERIOD_S

# integer state layout
I_TICK, I_DIV, I_FIRST_D, I_FIRST_E, I_DATA_Q, I_EDGE_Q, I_HISTORY, I_PRIMED, I_ERRORS, I_COUNT, I_ONES = range(11)
I_CDR = 11
I_LAST = I_CDR + 10
I_INTS = I_LAST + 2
# float state layout
F_PHASE_D, F_PHASE_E, F_DELAY_D, F_DELAY_E, F_TRACK, F_TRACK_MIN, F_TRACK_MAX, F_TRACK_PREVIOUS = range(8)
F_FLOATS = 8


@numba.njit(cache=True)
def _unwrap(previous, delay, period):
    return (delay - previous + period / 2) % period - period / 2


@numba.njit(cache=True)
def run_chunk(ticks, wave, samples_per_ui, timing, delay, ckb, offset, threshold, kick_v, normals,
              fifo_d, fifo_e, ints, floats, kp_shift, ki_shift, freeze, counting):
    """Advance the lane and its loop by a number of clk250 ticks.

    Each tick first clocks the logic with the half-word that the deserialiser presents (deser16,
    then the loop on clk125), then samples a new half-word with the lines the loop now drives.
    """
    period = timing[link.T_PERIOD]
    depth = fifo_d.size
    dout = np.empty(8, dtype=np.int64)
    eout = np.empty(8, dtype=np.int64)
    last = ints[I_LAST:I_LAST + 2]
    for n in range(ticks):
        tick = ints[I_TICK]
        slot = tick % depth
        data_in = fifo_d[slot]
        edge_in = fifo_e[slot]

        # check the presented bits against PRBS7, self-synchronised
        for bit in range(8):
            received = (data_in >> bit) & 1
            history = ints[I_HISTORY]
            if ints[I_PRIMED] >= 7 and counting:
                expected = ((history >> 6) ^ (history >> 5)) & 1
                if expected != received:
                    ints[I_ERRORS] += 1
                ints[I_COUNT] += 1
                ints[I_ONES] += received
            ints[I_HISTORY] = ((history << 1) | received) & 0x7F
            ints[I_PRIMED] += 1

        # clock deser16 and, on clk125, the loop
        if ints[I_DIV] == 0:
            state = cdr.cdr_word(ints[I_CDR], ints[I_CDR + 1], ints[I_CDR + 2], ints[I_CDR + 3],
                                 ints[I_CDR + 4], ints[I_CDR + 5], ints[I_CDR + 6], ints[I_CDR + 7],
                                 ints[I_CDR + 8], ints[I_CDR + 9], ints[I_DATA_Q], ints[I_EDGE_Q],
                                 kp_shift, ki_shift, 0, freeze)
            for i in range(10):
                ints[I_CDR + i] = state[i]
            ints[I_FIRST_D] = data_in
            ints[I_FIRST_E] = edge_in
        else:
            ints[I_DATA_Q] = (data_in << 8) | ints[I_FIRST_D]
            ints[I_EDGE_Q] = (edge_in << 8) | ints[I_FIRST_E]
        ints[I_DIV] ^= 1

        # follow the lines with continuous clock phases
        code_d = cdr.decode(ints[I_CDR + 4], ints[I_CDR + 5], ints[I_CDR + 6])
        code_e = cdr.decode(ints[I_CDR + 7], ints[I_CDR + 8], ints[I_CDR + 9])
        floats[F_PHASE_D] += _unwrap(floats[F_DELAY_D], delay[code_d], period)
        floats[F_PHASE_E] += _unwrap(floats[F_DELAY_E], delay[code_e], period)
        floats[F_DELAY_D] = delay[code_d]
        floats[F_DELAY_E] = delay[code_e]

        # sample the next half-word
        link.slice_half_word(wave, samples_per_ui, tick, timing, floats[F_PHASE_D], floats[F_PHASE_E],
                             ckb[code_d], ckb[code_e], False, offset, threshold, kick_v, last,
                             normals[n], dout, eout)
        packed_d = 0
        packed_e = 0
        for bit in range(8):
            packed_d |= dout[bit] << bit
            packed_e |= eout[bit] << bit
        fifo_d[slot] = packed_d
        fifo_e[slot] = packed_e

        # track the data sampling point against the jittered bit, without random jitter
        t = timing[link.T_I_RISE] + 4 * tick * period + floats[F_PHASE_D]
        x = ((t - timing[link.T_START]) * timing[link.T_RATE]
             + timing[link.T_SJ_AMPLITUDE] * math.sin(timing[link.T_SJ_OMEGA] * t))
        position = x - math.floor(x)
        step = (position - floats[F_TRACK_PREVIOUS] + 0.5) % 1.0 - 0.5
        floats[F_TRACK_PREVIOUS] = position
        floats[F_TRACK] += step
        if counting:
            floats[F_TRACK_MIN] = min(floats[F_TRACK_MIN], floats[F_TRACK])
            floats[F_TRACK_MAX] = max(floats[F_TRACK_MAX], floats[F_TRACK])
        ints[I_TICK] = tick + 1


def operating_point(tables, ctle_code=None):
    """CTLE code (widest model eye unless given), centre code, and trims that cancel the tables' offsets."""
    if ctle_code is None:
        widths = [eye.model_eye(tables, code, 0, 0.0) for code in range(table_set.CTLE_CODES)]
        ctle_code = int(max(range(table_set.CTLE_CODES), key=lambda c: (widths[c]["width_ui"], widths[c]["height"])))
    centre = eye.centre_code(tables, ctle_code)
    offset = link.slicer_offsets(tables, None)[:, ctle_code]
    lsb = tables["lsb_v"] if tables["lsb_v"] > 0 else 1.0
    trims = np.clip(np.round(offset / lsb), -63, 63).astype(int)
    return ctle_code, centre, trims


def run(tables, sj_uipp, ppm=200.0, sj_hz=2e6, bits=1_000_000, seed=1, ctle_code=None, noise=True,
        rj_ps=None, kp_shift=cdr.KP_SHIFT_DEFAULT, ki_shift=cdr.KI_SHIFT_DEFAULT, freeze=False,
        warmup_words=WARMUP_WORDS, point=None):
    """One JTOL point: errors over `bits` checked data bits after the loop's warm-up, and the loop's dither."""
    tables = table_set.validate(tables)
    waves, samples_per_ui = link.pattern_waves(tables)
    ctle_code, centre, trims = point if point is not None else operating_point(tables, ctle_code)
    rj_s = link.total_rj_s(tables, rj_ps)
    timing = np.array([tables["i_clock_rise_s"], table_set.CLOCK_PERIOD_S, tables["tx_start_s"],
                       (1 + ppm * 1e-6) / tables["ui_s"], sj_uipp / 2, 2 * math.pi * sj_hz,
                       rj_s if noise else 0.0, tables["ctle_noise_v"][ctle_code] if noise else 0.0,
                       tables["slicer_noise_v"] if noise else 0.0])
    delay = np.asarray(tables["pi_delay_s"], dtype=float)
    ckb = (tables["pi_ckb_delay_s"] - delay) % table_set.CLOCK_PERIOD_S
    offset = link.slicer_offsets(tables, None)[:, ctle_code].copy()
    threshold = np.array([tables["trim_step_v"][t + 63] for t in trims])
    depth = 1 + tables["deser_latency_words"]
    fifo_d = np.zeros(depth, dtype=np.int64)
    fifo_e = np.zeros(depth, dtype=np.int64)

    # start the loop at the eye centre with its lines settled
    ints = np.zeros(I_INTS, dtype=np.int64)
    ints[I_CDR:I_CDR + 10] = cdr.reset_state(code=centre)
    floats = np.zeros(F_FLOATS)
    code_d = cdr.decode(*ints[I_CDR + 4:I_CDR + 7])
    code_e = cdr.decode(*ints[I_CDR + 7:I_CDR + 10])
    floats[F_PHASE_D] = floats[F_DELAY_D] = delay[code_d]
    floats[F_PHASE_E] = floats[F_PHASE_D] + (delay[code_e] - delay[code_d]) % table_set.CLOCK_PERIOD_S
    floats[F_DELAY_E] = delay[code_e]
    floats[F_TRACK_MIN], floats[F_TRACK_MAX] = np.inf, -np.inf

    rng = np.random.Generator(np.random.PCG64(seed))
    wave = waves[ctle_code]
    total_ticks = 2 * warmup_words + int(math.ceil(bits / 8))
    done = 0
    while done < total_ticks:
        ticks = min(CHUNK_TICKS, total_ticks - done)
        counting = done >= 2 * warmup_words
        if not counting:
            ticks = min(ticks, 2 * warmup_words - done)
        normals = rng.standard_normal((ticks, link.NORMALS_PER_WORD))
        run_chunk(ticks, wave, samples_per_ui, timing, delay, ckb, offset, threshold, tables["kick_v"],
                  normals, fifo_d, fifo_e, ints, floats, kp_shift, ki_shift, freeze, counting)
        done += ticks

    # A stuck stream passes the self-synchronised check, so count it as all errors.
    errors = int(ints[I_ERRORS])
    if ints[I_COUNT] and abs(ints[I_ONES] / ints[I_COUNT] - 0.5) > 0.05:
        errors = int(ints[I_COUNT])
    dither_ui = floats[F_TRACK_MAX] - floats[F_TRACK_MIN]
    return {
        "errors": errors,
        "bits": int(ints[I_COUNT]),
        "dither_codes_pp": float(dither_ui * CODES_PER_UI),
        "dither_ps_pp": float(dither_ui * tables["ui_s"] * 1e12),
        "ctle_code": ctle_code,
        "start_code": centre,
        "rj_ps": rj_s * 1e12 if noise else 0.0,
    }


def search(tables, ppm=200.0, sj_hz=2e6, bits=1_000_000, seed=1, high=SJ_HIGH_UIPP,
           resolution=RESOLUTION_UIPP, log=print, point=None, **options):
    """Largest SJ amplitude (UIpp) with no error, by bisection; assumes errors only grow with SJ.

    point is (CTLE code, starting loop code, trims d0 d1 e0 e1), for example the codes that the
    logic found; by default the widest model eye, its centre and trims that cancel the tables' offsets.
    """
    tables = table_set.validate(tables)
    if point is None:
        point = operating_point(tables, options.pop("ctle_code", None))

    def passes(amplitude):
        result = run(tables, amplitude, ppm=ppm, sj_hz=sj_hz, bits=bits, seed=seed, point=point, **options)
        if log:
            log(f"jtol:   {amplitude:.3f} UIpp: {result['errors']} errors in {result['bits']} bits")
        return result["errors"] == 0

    if not passes(0.0):
        return {"jtol_uipp": 0.0, "bounded": True, "point": point}
    if passes(high):
        return {"jtol_uipp": high, "bounded": False, "point": point}
    low = 0.0
    while high - low > resolution:
        middle = round((low + high) / 2, 6)
        if passes(middle):
            low = middle
        else:
            high = middle
    return {"jtol_uipp": low, "bounded": True, "point": point}


def report(tables, bits=1_000_000, seed=1, log=print, point=None):
    """JTOL at 2 MHz and 200 ppm and the loop's dither, printed as figures and returned."""
    started = clock.perf_counter()
    rj_s = link.total_rj_s(tables, None)
    log(f"jtol: SJ at 2 MHz, 200 ppm, {bits} bits a point, seed {seed}, CTLE noise "
        f"{tables['ctle_noise_v'].max() * 1e3:.3g} mV rms, slicer noise {tables['slicer_noise_v'] * 1e3:.3g} mV rms")
    found = search(tables, bits=bits, seed=seed, log=log, point=point)
    quiet = run(tables, 0.0, bits=bits, seed=seed, point=found["point"])
    loaded = run(tables, found["jtol_uipp"], bits=bits, seed=seed, point=found["point"])
    figures = {
        "model_rj_ps": rj_s * 1e12,
        "jtol_uipp": found["jtol_uipp"],
        "dither_codes_pp": quiet["dither_codes_pp"],
        "dither_ps_pp": quiet["dither_ps_pp"],
        "dither_jtol_codes_pp": loaded["dither_codes_pp"],
        "jtol_ctle_code": found["point"][0],
    }
    if not found["bounded"]:
        log(f"jtol: no error up to {found['jtol_uipp']} UIpp, the top of the search")
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    log(f"jtol: {clock.perf_counter() - started:.1f} s")
    return figures


def main():
    parser = argparse.ArgumentParser(description="JTOL of the link model at 2 MHz with 200 ppm")
    parser.add_argument("tables", help="table file written by model.tables.save")
    parser.add_argument("--bits", type=int, default=1_000_000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    report(table_set.load(args.tables), bits=args.bits, seed=args.seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
