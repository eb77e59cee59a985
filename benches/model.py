#!/usr/bin/env python3
"""Behavioural model bench"""

import resource
import sys

from durix import model, sim

# Icp x R1 x Kvco at N = 16 and typical, from this bench at tt (model fitted to the schematic)
LEVELS = ["ring.sp", "divider.sp"]
TYPICAL_LOOP_GAIN_HZ = 896.123e6
LOOP_GAIN_RATIO = 16


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    corner, vdd, temp, params = sim.corner()
    rscale, cscale = params.get("rscale", 1.0), params.get("cscale", 1.0)
    print(f"model bench at {corner}: VDD {vdd} V, {temp} C, rscale {rscale}, cscale {cscale}", flush=True)

    # Measure the ring's bands on transistors
    print(f"measuring {model.BANDS} bands at VMID and both window ends", flush=True)
    table = model.measure_oscillator()
    bands = model.fit_bands(table)
    print("band  centre GHz  slope GHz/V  curvature GHz/V^2  (fit, schematic)", flush=True)
    for band, (centre, slope, curve) in enumerate(bands):
        print(f"{band:4d}  {centre * 1e-9:10.3f}  {slope * 1e-9:11.3f}  {curve * 1e-9:17.3f}", flush=True)
    print(f"  CPU so far {cpu_seconds():.0f} s", flush=True)

    # Measure pump, leakage and the HOLD clamp at DC
    print(f"measuring the pump at codes {model.CODES[0]} to {model.CODES[-1]}, leakage and the clamp", flush=True)
    pump = model.measure_pump()
    unit_up, unit_down, mismatch = model.fit_pump(pump["up"], pump["down"])
    print(f"  unit current up {unit_up * 1e6:.4f} uA, down {unit_down * 1e6:.4f} uA, apart {mismatch:+.3f} %", flush=True)
    print(f"  leakage into the filter: pump {pump['pump_leak'] * 1e9:+.4f} nA, HOLD gate {pump['hold_leak'] * 1e9:+.4f} nA, "
          f"clamp {pump['hold_ron'] * 1e-3:.3f} kohm", flush=True)

    # Measure PFD reset pulse and divider timing
    print("measuring the PFD reset pulse", flush=True)
    pulse, offset = model.measure_pfd()
    print(f"  reset pulse {pulse * 1e12:.1f} ps, static offset {offset * 1e12:+.2f} ps", flush=True)
    print(f"measuring the divider at {model.DIVIDER_GHZ} GHz for N = {model.DIVIDER_RATIOS}", flush=True)
    timing = model.measure_divider()
    for n, (delay, extra, count) in timing.items():
        print(f"  N = {n}: steady delay {delay * 1e12:.1f} ps, first edge {extra * 1e12:+.1f} ps later, "
              f"first FB on input edge {count} after release", flush=True)
    wake_errors = sum(count != 1 for _, _, count in timing.values())
    top = max(model.band_frequency(bands, model.BANDS - 1, offset) for offset in model.OFFSETS)
    print(f"measuring divider fmax above the ring's fastest {top * 1e-9:.3f} GHz", flush=True)
    fmax, bound = model.measure_fmax(top)
    print(f"  divider fmax {'at least ' if bound else ''}{fmax * 1e-9:.3f} GHz", flush=True)
    print(f"  CPU so far {cpu_seconds():.0f} s", flush=True)

    # Fit the linear loop at every N
    filter_values = model.filter_values(rscale, cscale)
    bandwidth, margin, gains = {}, {}, {}
    print("N   band  VTUNE-VMID V  Kvco GHz/V  Icp uA  bandwidth MHz  margin deg  (fitted linear loop)", flush=True)
    for n in model.RATIOS:
        band, tune, kvco = model.lock_point(bands, n * model.REF_HZ)
        icp = n * (unit_up + unit_down) / 2
        bandwidth[n], margin[n] = model.loop_figures(icp, kvco, n, *filter_values)
        gains[n] = icp * filter_values[0] * kvco
        print(f"{n:2d}  {band:4d}  {tune:+12.4f}  {kvco * 1e-9:10.3f}  {icp * 1e6:6.2f}  {bandwidth[n] * 1e-6:13.3f}  "
              f"{margin[n]:10.2f}", flush=True)

    # Report the model's figures
    print("figures below come from the model fitted to the schematic at this corner", flush=True)
    low, high = model.worst(bandwidth, min), model.worst(bandwidth, max)
    worst_margin = model.worst(margin, min)
    print(f"model: smallest bandwidth at N = {low[0]}, largest at N = {high[0]}, smallest margin at N = {worst_margin[0]}",
          flush=True)
    sim.report("bw_min_mhz", low[1] * 1e-6)
    sim.report("bw_max_mhz", high[1] * 1e-6)
    sim.report("pm_min_deg", worst_margin[1])
    gain = gains[LOOP_GAIN_RATIO]
    print(f"model: Icp x R1 x Kvco at N = {LOOP_GAIN_RATIO} is {gain * 1e-6:.2f} MHz", flush=True)
    sim.report("loop_gain_mhz", gain * 1e-6)
    spread = model.spread_pct(gain, TYPICAL_LOOP_GAIN_HZ)
    print(f"model: loop gain {spread:+.2f} % from typical ({TYPICAL_LOOP_GAIN_HZ * 1e-6:.2f} MHz)", flush=True)
    sim.report("loop_gain_spread_pct", abs(spread))
    sim.report("unit_up_ua", unit_up * 1e6)
    sim.report("unit_down_ua", unit_down * 1e6)
    sim.report("reset_pulse_ps", pulse * 1e12)
    sim.report("divider_delay_ps", timing[LOOP_GAIN_RATIO][0] * 1e12)
    sim.report("t_fix_ps", timing[LOOP_GAIN_RATIO][1] * 1e12)
    sim.report("wake_count_errors", wake_errors)
    sim.report("divider_fmax_ghz", fmax * 1e-9)
    print(f"CPU time of the simulations: {cpu_seconds():.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
