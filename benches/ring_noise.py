#!/usr/bin/env python3
"""Ring phase-noise estimate"""

import numpy as np

from durix import noise, sensitivity, sim

LEVELS = ["ring.sp"]
TARGET_GHZ = 4.0
N = 16
LOW, HIGH = 1e4, 125e6
OFFSET = 1e6

# Loop of the plan: pump, filter, and half a reference period of sampling delay
PLAN = dict(icp=N * 1.5e-6, r1=9e3, c1=10e-12, c2=0.25e-12, r3=3e3, c3=0.3e-12, n=N, delay=2e-9)


def budget_jitter(ring):
    """The ring's line of the jitter budget: its phase noise shaped by the plan's loop, printed as ring_jitter_ps.

    Returns (the plan's loop, jitter in seconds).
    """
    loop = noise.Loop(kvco=ring.kvco, **PLAN)
    bandwidth, margin = loop.figures()
    print(f"plan's loop: Icp {PLAN['icp'] * 1e6:.0f} uA, N {N}, Kvco {ring.kvco / 1e9:.3f} GHz/V: bandwidth "
          f"{bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)
    s_phi = ring.psd(sensitivity.GROUPS)[0]
    jitter = noise.shaped_jitter(ring.frequency, s_phi, loop.vco_shaping, ring.carrier_hz, LOW, HIGH)
    print(f"ring jitter {LOW / 1e3:.0f} kHz to {HIGH / 1e6:.0f} MHz after the plan's loop: {jitter * 1e12:.3f} ps "
          "(estimate)", flush=True)
    sim.report("ring_jitter_ps", jitter * 1e12)
    return loop, jitter


def main():
    corner, vdd, temp, params = sim.corner()
    print(f"ring noise at {corner}: VDD {vdd} V, {temp} C, passives x{params.get('rscale', 1)}, "
          f"BSIM-CMG default flicker coefficients (the model cards carry none)", flush=True)

    # Tune, kick and freeze the ring
    ring = sensitivity.ring_run(TARGET_GHZ, vdd)
    carrier_hz = ring.carrier_hz
    sim.report("band", ring.band)
    sim.report("kvco_ghz_per_v", ring.kvco / 1e9)
    sim.report("f0_ghz", carrier_hz / 1e9)
    sim.report("ring_power_mw", ring.power * 1e3)
    sim.report("ring_core_power_mw", ring.core_power * 1e3)

    # Combine into the free-running ring's phase noise
    frequency = ring.frequency
    print(f"{len(ring.chosen(sensitivity.GROUPS))} ring devices in stages, banks and vtoi; taps, phase buffers and "
          f"dummy loads left out", flush=True)
    s_phi, folded, offset = ring.psd(sensitivity.GROUPS)
    at = int(np.argmin(np.abs(np.log(frequency / OFFSET))))
    print(f"ring phase noise at {frequency[at] / 1e6:.3g} MHz: {noise.ssb_dbc(s_phi[at]):.1f} dBc/Hz "
          f"({noise.ssb_dbc(folded[at]):.1f} folded from the carrier, {noise.ssb_dbc(offset[at]):.1f} from the offset)",
          flush=True)
    print("offset Hz    L(f) dBc/Hz", flush=True)
    for value, level in zip(frequency, noise.ssb_dbc(s_phi)):
        print(f"{value:10.3g}  {level:7.1f}", flush=True)
    sim.report("ring_pn_1mhz_dbc", noise.ssb_dbc(s_phi[at]))

    # Shape by the loop and integrate
    loop, jitter = budget_jitter(ring)
    sim.report("loop_bandwidth_mhz", loop.figures()[0] / 1e6)
    free = noise.rms_jitter(frequency, s_phi, carrier_hz, LOW, HIGH)
    print(f"ring jitter {LOW / 1e3:.0f} kHz to {HIGH / 1e6:.0f} MHz: {free * 1e12:.2f} ps free-running (estimate)",
          flush=True)

    # Break the jitter down by group and by device
    print("group             jitter ps after the loop (estimate)", flush=True)
    for name in list(sensitivity.GROUPS) + ["bias", "bench"]:
        part = ring.psd([name])[0]
        print(f"{name:16s}  {noise.shaped_jitter(frequency, part, loop.vco_shaping, carrier_hz, LOW, HIGH) * 1e12:.3f}",
              flush=True)
    shares = []
    for index in ring.chosen(sensitivity.GROUPS):
        part = noise.oscillator_psd(frequency, ring.baseband[:, [index]], ring.carrier[:, [index]])[0]
        shares.append((noise.shaped_jitter(frequency, part, loop.vco_shaping, carrier_hz, LOW, HIGH), ring.devices[index]))
    print("largest devices, jitter ps after the loop (estimate):", flush=True)
    for value, device in sorted(shares, reverse=True)[:12]:
        print(f"  {device:32s} {value * 1e12:.3f}", flush=True)


if __name__ == "__main__":
    sim.serve(main, "ring noise")
