#!/usr/bin/env python3
"""Temperature drift bench"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from durix import drift, model, sim, tuning

LEVELS = tuning.LEVELS
WINDOW = drift.WINDOW
# Frequencies only, as in the oscillator bench
STEP = 2e-12
SIDE_BY_SIDE = 2


def stem_name(kind, temp):
    return f"{kind}_{temp:g}".replace("-", "m").replace(".", "p")


def measure(points, temp, stem, step):
    """{(band, offset): Hz} at temp C, with any window too short for two edges measured again longer."""
    found = tuning.curves(points, step, stem, short_ok=True, temp=temp)
    return model.remeasure_short(found, step, stem, temp=temp)


def at_temperatures(jobs, step):
    """{temp: {(band, offset): Hz}} of each (temp, points, stem) job, two transients at a time."""
    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        futures = {temp: pool.submit(measure, points, temp, stem, step) for temp, points, stem in jobs}
        return {temp: future.result() for temp, future in futures.items()}


def main():
    corner, vdd, _, params = sim.corner()
    step = sim.switch("DURIX_DRIFT_STEP", STEP)
    print(f"drift bench at {corner}: VDD {vdd} V, rscale {params.get('rscale')}, cscale {params.get('cscale')}, "
          f"bands picked at {' and '.join(f'{temp:g}' for temp in drift.CALIBRATIONS)} C, window VMID +-{WINDOW} V, "
          f"{step * 1e12:.2f} ps maximum step", flush=True)

    # Pick each target's band from the centres at both ends of the range
    centres = [(band, 0.0) for band in range(tuning.BITS, -1, -1)]
    print(f"simulating the {len(centres)} band centres at each calibration temperature, one transient each",
          flush=True)
    table = at_temperatures([(temp, centres, stem_name("centres", temp)) for temp in drift.CALIBRATIONS], step)
    picked = drift.picks(table)
    for (target, calibration), band in picked.items():
        print(f"  {target:.1f} GHz calibrated at {calibration:g} C: band {band}, "
              f"{table[calibration][(band, 0.0)] / 1e9:.3f} GHz at VMID", flush=True)

    # Measure those bands' window ends at every temperature, and their centres in between
    bands = sorted(set(picked.values()), reverse=True)
    jobs = []
    for temp in drift.TEMPERATURES:
        offsets = (-WINDOW, WINDOW) if temp in drift.CALIBRATIONS else (-WINDOW, 0.0, WINDOW)
        jobs.append((temp, [(band, offset) for band in bands for offset in offsets], stem_name("windows", temp)))
    print(f"simulating the windows of bands {', '.join(map(str, bands))} at "
          f"{', '.join(f'{temp:g}' for temp in drift.TEMPERATURES)} C, one transient each", flush=True)
    for temp, found in at_temperatures(jobs, step).items():
        table.setdefault(temp, {}).update(found)

    # Print and keep the windows
    print("band  temp C  f(VMID-0.13)  f(VMID)  f(VMID+0.13) GHz  (schematic)", flush=True)
    rows = []
    for band in bands:
        for temp in drift.TEMPERATURES:
            low, mid, high = (drift.point(table, temp, band, offset) / 1e9 for offset in (-WINDOW, 0.0, WINDOW))
            print(f"{band:4d}  {temp:6.1f}  {low:12.3f}  {mid:7.3f}  {high:12.3f}", flush=True)
            rows += [(band, temp, offset, hertz) for offset, hertz in ((-WINDOW, low), (0.0, mid), (WINDOW, high))]
    np.savetxt(sim.folder() / "drift.csv", rows, delimiter=",", fmt=["%d", "%.1f", "%.3f", "%.5f"],
               header="band,temp_c,offset_v,f_ghz", comments="")

    # Spans held from each calibration, window ends quadratic in temperature
    print("target GHz  calibrated C  band  held from C  to C  span C", flush=True)
    spans = drift.spans(table)
    for target, calibration, band, interval, degrees in spans:
        coolest, hottest = ("-", "-") if interval is None else (f"{interval[0]:.1f}", f"{interval[1]:.1f}")
        print(f"{target:10.1f}  {calibration:12g}  {band:4d}  {coolest:>11}  {hottest:>4}  {degrees:6.1f}", flush=True)
    target, calibration, band, _, _ = drift.smallest(spans)
    print(f"smallest span: {target:.1f} GHz in band {band}, calibrated at {calibration:g} C", flush=True)
    sim.report("temperature_span_c", drift.smallest(spans)[4])


if __name__ == "__main__":
    sim.serve(main, "drift")
