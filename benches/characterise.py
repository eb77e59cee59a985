#!/usr/bin/env python3
"""Corner characterisation"""

import sys
from concurrent.futures import ThreadPoolExecutor

from benches import cycles, loop, oscillator
from benches import model as loop_model
from durix import model, sim

# Parts of each bench. The oscillator and model benches hold the rows at the points where characterise does
# not run (ss at -40 C, R and C against the process). The ring's start from a supply ramp is checked with the
# oscillator there, where the starving current is least, and left out of characterise to save its CPU.
PARTS = {
    "characterise": ("blocks", "range", "pushing", "model", "cycles"),
    "model": ("blocks", "range", "model"),
    "oscillator": ("bands", "range", "startup"),
    "bandwidth": ("bands", "pump", "loop_gain"),
}
LEVELS_OF = {"characterise": cycles.LEVELS, "model": loop_model.LEVELS, "oscillator": oscillator.LEVELS,
             "bandwidth": oscillator.LEVELS}


def main(bench):
    parts = PARTS[bench]
    corner, vdd, temp, params = sim.corner()
    rscale, cscale = params.get("rscale", 1.0), params.get("cscale", 1.0)
    band_step = sim.switch("DURIX_OSCILLATOR_STEP", oscillator.STEP)
    model_step = sim.switch("DURIX_MODEL_STEP", loop_model.STEP)
    cycles_step = sim.switch("DURIX_CYCLES_STEP", loop.MAX_STEP)
    print(f"{bench} bench at {corner}: VDD {vdd} V, {temp} C, rscale {rscale}, cscale {cscale}, "
          f"wire {params.get('wire')}, parts {', '.join(parts)}", flush=True)

    # Measure the ring's bands, and the other blocks where the model follows
    if "blocks" in parts:
        table, pump, pfd, timing = model.measure_blocks(loop_model.LOOP_GAIN_RATIO, band_step)
    else:
        print(f"measuring {model.BANDS} bands at both window ends and VMID in one transient", flush=True)
        table = model.measure_bands("bands", band_step)

    # Report the ring's figures from that band run
    oscillator.range_figures(table)
    if "pushing" in parts:
        oscillator.supply_pushing(table, vdd, band_step)
    if "startup" in parts:
        oscillator.ring_startup(table, vdd, band_step)

    # Report the linear loop alone where the closed loop does not run
    if "loop_gain" in parts:
        print(f"measuring the pump at codes {model.PUMP_CODES}, leakage and the clamp", flush=True)
        pump = model.measure_pump(model.PUMP_CODES)
        bands, borrowed = loop_model.band_fits(table)
        loop_model.loop_gain(bands, borrowed, pump, rscale, cscale, band_step)
    if "model" not in parts:
        return

    # Fit the model and report the linear loop
    bands, borrowed = loop_model.band_fits(table)
    fmax = loop_model.divider_fmax(bands)
    fit = loop_model.linear_loop(bands, borrowed, pump, pfd, timing, fmax, vdd, rscale, cscale, band_step)

    # Run the closed loop beside the cycles, which need only the fit
    with ThreadPoolExecutor(len(model.MODEL_RATIOS)) as pool:
        runs = loop_model.start_closed_loop(pool, fit, model_step)
        if "cycles" in parts:
            locked = cycles.fit_corner(vdd, rscale, cscale, table, pump, pfd, timing, bands, borrowed, fmax)
            cycles.transistor_cycles(locked, vdd, rscale, cscale, cycles_step)
        loop_model.closed_loop_figures(runs, borrowed)


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) == 2 else None
    if name not in PARTS:
        sys.exit(f"usage: characterise.py {'|'.join(PARTS)}")
    sim.serve(lambda: main(name), name)
