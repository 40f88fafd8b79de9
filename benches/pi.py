#!/usr/bin/env python3
"""Interpolator sign-off bench"""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from catrx import pi_sweep, spice  # noqa: E402


def setup(args):
    """Models, cells, supply and run folder: signoff's when it runs the bench, else the corner's."""
    if "SIGNOFF_NETLIST" in os.environ:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
            if key not in os.environ:
                raise RuntimeError(f"{key} is not set, though SIGNOFF_NETLIST is")
        models = f".include {os.environ['SIGNOFF_HEADER']}"
        cells = f".include {os.environ['SIGNOFF_NETLIST']}"
        label = os.environ.get("SIGNOFF_CORNER", "?")
        if os.environ.get("SIGNOFF_SEED"):
            label += f" sample {os.environ['SIGNOFF_SEED']}"
        return models, cells, float(os.environ["SIGNOFF_VDD"]), pathlib.Path(os.environ["SIGNOFF_DIR"]), label
    if spice.conditions(args.corner) is None:
        raise RuntimeError(f"unknown corner {args.corner!r}")
    workdir = pathlib.Path(args.dir or ROOT / "build" / "pi" / args.corner)
    return (spice.corner_header(args.corner), f".include {ROOT / 'blocks' / 'pi.sp'}",
            spice.conditions(args.corner)["vdd"], workdir, args.corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow", help="corner for a run outside signoff")
    parser.add_argument("--dir", help="run folder for a run outside signoff")
    parser.add_argument("--order", help="codes to visit, with commas (default: 0 to 63, then 0)")
    parser.add_argument("--dwell", type=float, help="seconds at each word")
    parser.add_argument("--edges", action="store_true", help="print the phase of every edge of each code")
    args = parser.parse_args()

    models, cells, vdd, workdir, label = setup(args)
    order = [int(c) for c in args.order.split(",")] if args.order else pi_sweep.ORDER
    options = {} if args.dwell is None else {"dwell": args.dwell}

    # run the sweep
    words = len(pi_sweep.walk(order))
    print(f"pi: {label}, {words} words on bench clocks in {workdir}", flush=True)
    before = os.times()
    wave = pi_sweep.run(workdir, vdd=vdd, models=models, cells=cells, order=order, name="pi", **options)
    after = os.times()
    cpu = sum(after[:4]) - sum(before[:4])
    print(f"pi: transient done, {cpu:.0f} CPU s", flush=True)

    if args.edges:
        for code, after, phase in pi_sweep.edge_phases(wave, order, vdd=vdd, **options):
            cells_text = "  ".join(f"{a * 1e12:7.1f}:{p * 1e12:8.3f}" for a, p in zip(after, phase))
            print(f"pi: code {code:2d} ps after the change:phase  {cells_text}")
    if args.order:
        return

    # measure the phases and figures
    rise = pi_sweep.phases(wave, vdd=vdd)
    fall_b = pi_sweep.phases(wave, vdd=vdd, output="ckdb", falling=True)
    skew = (fall_b - rise + pi_sweep.PERIOD / 2) % pi_sweep.PERIOD - pi_sweep.PERIOD / 2
    rise_b = pi_sweep.phases(wave, vdd=vdd, output="ckdb")
    spacing_error = (rise_b - rise) % pi_sweep.PERIOD - pi_sweep.PERIOD / 2
    figures = pi_sweep.linearity(rise)
    windows = pi_sweep.windows()
    t = wave["scale"]
    busy = (t >= windows[0][0]) & (t <= windows[-1][0] + pi_sweep.DWELL["sources"])
    keep = np.concatenate([np.diff(t[busy]) > 0, [True]])
    power = -vdd * np.trapezoid(wave["idd"][busy][keep], t[busy][keep]) / np.ptp(t[busy][keep])

    table = workdir / "pi_delays.csv"
    table.write_text("code,delay_ps,step_ps,ckdb_fall_minus_ckd_rise_ps\n" + "".join(
        f"{c},{rise[c] * 1e12:.4f},{s * 1e12:.4f},{k * 1e12:.4f}\n"
        for c, (s, k) in enumerate(zip(pi_sweep.steps(rise), skew))))
    print(f"pi: delay table in {table}", flush=True)

    print(f"codes_per_period = {figures['codes_per_period']}")
    print(f"reversals = {figures['reversals']}")
    print(f"inl_deg = {figures['inl_deg']:.4f}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"span_ps = {figures['span_s'] * 1e12:.3f}")
    print(f"delay_ps = {rise[0] * 1e12:.3f}")
    print(f"skew_ps = {np.max(np.abs(skew)) * 1e12:.3f}")
    print(f"spacing_error_ps = {np.max(np.abs(spacing_error)) * 1e12:.3f}")
    print(f"pi_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pi: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
