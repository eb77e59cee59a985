#!/usr/bin/env python3
"""Settling of the transistor loop"""

import argparse
import re
import sys
from pathlib import Path

import control
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durix import measure, model, sim  # noqa: E402

N = 16
HOLD_CYCLES = 16


def cycle_figures(time, ph0, vtune, ref_edges, vdd):
    """PH0 frequency in Hz and time-averaged VTUNE in volts over each period between ref_edges."""
    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if vtune.shape != time.shape:
        raise ValueError(f"VTUNE has {vtune.size} values against {time.size} time points")
    edges = measure.crossings(time, ph0, vdd / 2, "rise")
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2 or np.any(np.diff(ref) <= 0):
        raise ValueError("the reference edges must be at least two and increasing")

    frequency, mean = [], []
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size < 3:
            raise ValueError(f"{inside.size} PH0 edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        frequency.append((inside.size - 1) / (inside[-1] - inside[0]))

        # Average VTUNE over the period, with its ends interpolated
        kept = (time > start) & (time < stop)
        times = np.r_[start, time[kept], stop]
        volts = np.r_[np.interp(start, time, vtune), vtune[kept], np.interp(stop, time, vtune)]
        mean.append(np.sum(np.diff(times) * (volts[1:] + volts[:-1]) / 2) / (stop - start))
    return np.array(frequency), np.array(mean)


def linear_step_errors(icp, kvco, n, filter_values, step, cycles, period=model.REF_PERIOD):
    """Phase error in seconds at each of `cycles` reference edges of the linear loop after a phase step.

    icp in A, kvco in Hz/V, filter_values as (R1, C1, C2, R3, C3). C2 or C3 may be zero.
    """
    r1, c1, c2, r3, c3 = (float(value) for value in filter_values)
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("R1", r1), ("C1", c1)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    s = control.tf("s")
    admittance = c2 * s + c1 * s / (1 + r1 * c1 * s)
    if c3:
        admittance = admittance + c3 * s / (1 + r3 * c3 * s)
    impedance = control.minreal(1 / admittance / (1 + r3 * c3 * s), verbose=False)
    error = control.feedback(1, icp * kvco * impedance / (n * s))
    times = np.arange(cycles) * period
    _, response = control.step_response(error, times)
    return step * np.asarray(response)


def corner_of(folder):
    """(vdd, rscale, cscale, VTUNE preset) of a loop run, from its header and its log."""
    header = (folder / "header.spice").read_text()
    log = (folder / "command.log").read_text()
    values = {}
    for name in ("vdd", "rscale", "cscale"):
        found = re.search(rf"^\.param {name}=([-+0-9.eE]+)\s*$", header, re.M)
        if not found:
            raise ValueError(f"{folder / 'header.spice'} sets no {name}")
        values[name] = float(found.group(1))
    found = re.search(r"^vtune_preset = ([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise ValueError(f"{folder / 'command.log'} has no vtune_preset")
    return values["vdd"], values["rscale"], values["cscale"], float(found.group(1))


def report_run(folder):
    vdd, _, _, preset = corner_of(folder)
    data = sim.read(folder / "loop.dat")

    # Drop repeated time points at source breakpoints
    kept = np.concatenate([[True], np.diff(data["time"]) > 0])
    data = {name: values[kept] for name, values in data.items()}
    time = data["time"]

    # Take reference edges as the loop bench does
    enabled = measure.crossings(time, data["v(pump_en)"], vdd / 2, "rise")
    if enabled.size != 1:
        raise ValueError(f"the pump was enabled {enabled.size} times")
    ref = measure.crossings(time, data["v(xdut.ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    ref = ref[(ref > enabled[0]) & (ref < fb[-1] + model.REF_PERIOD / 2)]
    errors = measure.phase_error(ref, fb)
    frequency, vtune = cycle_figures(time, data["v(ph0)"], data["v(xdut.vtune)"], ref, vdd)

    print(f"{folder}: VDD {vdd} V, VTUNE preset {preset:.6f} V", flush=True)
    before = np.interp(enabled[0] - 0.2e-9, time, data["v(xdut.vtune)"])
    print(f"VTUNE 0.2 ns before the pump enable: {(before - preset) * 1e3:+.2f} mV from the preset")
    print("ref edge ns  error ps  PH0 GHz  VTUNE mean, mV from preset")
    for edge, error, hertz, volts in zip(ref, errors, frequency, vtune):
        print(f"{edge * 1e9:11.1f}  {error * 1e12:8.2f}  {hertz * 1e-9:7.4f}  {(volts - preset) * 1e3:+8.2f}")
    print(f"{ref[-1] * 1e9:11.1f}  {errors[-1] * 1e12:8.2f}")
    print(f"hold error over the last {HOLD_CYCLES} cycles: {measure.hold_error(errors, HOLD_CYCLES) * 1e12:.2f} ps")


def report_linear(icp_ua, kvco_ghz, scale, step_ps, lengths):
    values = model.filter_values(scale, scale)
    longest = max(lengths)
    errors = linear_step_errors(icp_ua * 1e-6, kvco_ghz * 1e9, N, values, step_ps * 1e-12, longest)
    print(f"linear loop: Icp {icp_ua} uA, Kvco {kvco_ghz} GHz/V, R and C x {scale}, {step_ps} ps step", flush=True)
    print(f"trough {errors.min() * 1e12:.1f} ps at reference edge {int(errors.argmin())}")
    for length in lengths:
        hold = measure.hold_error(errors[:length], HOLD_CYCLES)
        print(f"hold error over the last {HOLD_CYCLES} of {length} cycles: {hold * 1e12:.2f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="per-cycle figures of a loop bench run folder")
    run.add_argument("folder", type=Path)
    linear = commands.add_parser("linear", help="phase-step settling of the linear loop at N = 16")
    linear.add_argument("--icp", type=float, required=True, help="pump current in uA")
    linear.add_argument("--kvco", type=float, required=True, help="oscillator gain in GHz/V")
    linear.add_argument("--scale", type=float, default=1.0, help="the corner's rscale and cscale")
    linear.add_argument("--step", type=float, default=120.0, help="first phase error in ps")
    linear.add_argument("--cycles", type=int, nargs="+", default=[38, 63])
    args = parser.parse_args()
    try:
        if args.command == "run":
            report_run(args.folder)
        else:
            report_linear(args.icp, args.kvco, args.scale, args.step, args.cycles)
    except (OSError, ValueError, sim.SimulationError) as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
