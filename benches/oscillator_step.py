#!/usr/bin/env python3
"""Oscillator time-step check"""

from benches import oscillator
from durix import sim, tuning

LEVELS = tuning.LEVELS

# The fastest point of the tuning range, where the time step errs most
BAND = tuning.BITS
OFFSET = tuning.WINDOW


def main():
    corner, vdd, temp, _ = sim.corner()
    print(f"oscillator step check at {corner}: VDD {vdd} V, {temp} C, band {BAND} at VMID{OFFSET:+.2f} V", flush=True)

    # Measure the same point at the bench's step and at half of it
    point = (BAND, OFFSET)
    full = tuning.curves([point], step=oscillator.STEP, stem="step_full")[point]
    half = tuning.curves([point], step=oscillator.STEP / 2, stem="step_half")[point]
    print(f"{full / 1e9:.4f} GHz at {oscillator.STEP * 1e12:.1f} ps, {half / 1e9:.4f} GHz at "
          f"{oscillator.STEP * 5e11:.2f} ps", flush=True)
    sim.report("f_full_ghz", full / 1e9)
    sim.report("f_half_ghz", half / 1e9)
    sim.report("step_check_pct", 100 * (full - half) / half)


if __name__ == "__main__":
    sim.serve(main, "oscillator_step")
