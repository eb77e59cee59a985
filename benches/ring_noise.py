#!/usr/bin/env python3
"""Ring phase-noise estimate"""

import resource

import numpy as np

from durix import measure, noise, sensitivity, sim, tuning

LEVELS = ["ring.sp"]
TARGET_GHZ = 4.0
N = 16
LOW, HIGH = 1e4, 125e6
OFFSET = 1e6
RESIDUAL = 50e-15

# Loop of the plan: pump, filter, and half a reference period of sampling delay
PLAN = dict(icp=N * 1.5e-6, r1=10e3, c1=10e-12, c2=0.25e-12, r3=3e3, c3=0.3e-12, n=N, delay=2e-9)

# Device groups of the ring, by instance path
GROUPS = {"stages": "xring.xstage", "banks": "xring.xbank", "vtoi": "xring.xvtoi"}

# The taps, phase buffers and dummy loads reach the ring nodes only through gate current, whose
# derivative BSIM-CMG gives implausibly large at some frozen points, so their noise is left out.
LOADS = ("xring.xtap", "xring.xph", "xring.nload")


def group(device):
    for name, prefix in GROUPS.items():
        if prefix in device:
            return name
    return "loads" if any(prefix in device for prefix in LOADS) else "bias and bench"


def supply_power(data, vdd, start):
    """(ring level, ring core) mean power in watts after `start`: the meter, and the stages' and vtoi's supply devices."""
    time = data["time"]
    total = measure.power(time, -data["i(vmeter)"], vdd, start, time[-1])
    core = sum(measure.power(time, data[f"@{device}[ids]"], vdd, start, time[-1])
               for device in sensitivity.STAGE_SOURCES + sensitivity.VTOI_SOURCES)
    return total, core


def frozen_noise(band, vtune, isf, lags, voltages, carrier_hz):
    """Noise of every device at each frozen point: (frequency, devices, baseband[j, d, k], carrier[j, d]).

    Both are weighted by each node's impulse sensitivity, in (rad/s)/sqrt(Hz) and (rad/s)^2/Hz.
    """
    devices, baseband, carrier, frequency = None, [], [], None
    points = voltages.shape[0]
    for point in range(points):
        weights = noise.periodic(isf.phase, isf.value, point / points - lags) / sensitivity.SCALE
        text = sensitivity.frozen_deck(band, vtune, voltages[point], weights)
        frequency, table = sensitivity.device_noise(*sensitivity.run_noise(text, f"frozen{point}"))
        if devices is None:
            devices = sorted(table)
            near = int(np.argmin(np.abs(np.log(frequency / carrier_hz))))
        if sorted(table) != devices:
            raise sim.SimulationError(f"frozen point {point} lists other devices than the first")
        total = np.array([table[device][0] for device in devices]) * sensitivity.SCALE
        flicker = np.array([table[device][1] for device in devices]) * sensitivity.SCALE
        baseband.append(total)
        carrier.append(np.maximum(total[:, near] ** 2 - flicker[:, near] ** 2, 0.0))
        print(f"frozen point {point + 1} of {points}: output {np.sqrt(np.sum(total[:, near] ** 2)):.4g} (rad/s)/sqrt(Hz) "
              f"at {frequency[near] / 1e9:.2f} GHz", flush=True)
    return frequency, devices, np.array(baseband), np.array(carrier)


def shaped_jitter(frequency, s_phi, loop, carrier_hz):
    """Rms jitter of the ring's phase noise after the loop's high-pass, from LOW to HIGH."""
    grid = np.logspace(np.log10(LOW), np.log10(HIGH), 1201)
    grid[[0, -1]] = LOW, HIGH
    free = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(s_phi)))
    return noise.rms_jitter(grid, free * loop.vco_shaping(grid), carrier_hz, LOW, HIGH)


def main():
    corner, vdd, temp, params = sim.corner()
    print(f"ring noise at {corner}: VDD {vdd} V, {temp} C, passives x{params.get('rscale', 1)}, "
          f"BSIM-CMG default flicker coefficients (the model cards carry none)", flush=True)

    # Find the band and VTUNE for the target and the gain there
    band, vtune, kvco = tuning.operating_point(TARGET_GHZ)
    print(f"band {band}, VTUNE {vtune:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V at the operating point", flush=True)
    sim.report("band", band)
    sim.report("kvco_ghz_per_v", kvco / 1e9)

    # Kick n0 and fit the impulse sensitivity
    print(f"kick run: {sensitivity.KICKS} kicks of {sensitivity.CHARGE * 1e15:.2f} fC on n0, "
          f"{sensitivity.STEP * 1e12:.1f} ps step", flush=True)
    kicks, data = sensitivity.kick_run(band, vtune, 1 / (TARGET_GHZ * 1e9))

    # Drop the repeated time points that ngspice writes at source breakpoints
    kept = np.concatenate([[True], np.diff(data["time"]) > 0])
    data = {name: values[kept] for name, values in data.items()}
    time, nodes = data["time"], [data[f"v(xring.n{node})"] for node in range(sensitivity.NODES)]
    edges = measure.crossings(time, nodes[0], vdd / 2, "rise")
    edges = edges[edges > sensitivity.SETTLE]
    isf = noise.isf_from_edges(edges, kicks, sensitivity.CHARGE, sensitivity.RECOVERY)
    carrier_hz = 1 / isf.period
    print(f"period {isf.period * 1e12:.3f} ps ({carrier_hz / 1e9:.4f} GHz), fit residual {isf.residual * 1e15:.1f} fs",
          flush=True)
    print("kick  phase  sensitivity rad/fC", flush=True)
    for index in np.argsort(isf.phase):
        print(f"{index:4d}  {isf.phase[index]:.3f}  {isf.value[index] * 1e-15:+.4f}", flush=True)
    print(f"sensitivity mean {np.mean(isf.value) * 1e-15:+.4f} rad/fC, rms {np.sqrt(np.mean(isf.value ** 2)) * 1e-15:.4f} "
          f"rad/fC over the kicks", flush=True)
    sim.report("f0_ghz", carrier_hz / 1e9)
    if isf.residual > RESIDUAL:
        raise sim.SimulationError(f"the edges fit the kicks to {isf.residual * 1e15:.0f} fs rms, over "
                                  f"{RESIDUAL * 1e15:.0f} fs: the period is not steady")
    if abs(carrier_hz / (TARGET_GHZ * 1e9) - 1) > 0.01:
        raise sim.SimulationError(f"the kick run ran at {carrier_hz / 1e9:.4f} GHz, not within 1 % of {TARGET_GHZ} GHz")

    # Power of the ring level and of its core
    total, core = supply_power(data, vdd, sensitivity.SETTLE)
    print(f"ring level {total * 1e3:.3f} mW, of which stages and vtoi {core * 1e3:.3f} mW", flush=True)
    sim.report("ring_power_mw", total * 1e3)
    sim.report("ring_core_power_mw", core * 1e3)

    # Freeze the cycle before the first kick and run .noise at each point
    start, lags, voltages = sensitivity.cycle(time, nodes, vdd, kicks[0], isf.period)
    print("node lags behind n0 in periods: " + " ".join(f"{lag:.3f}" for lag in lags), flush=True)
    frequency, devices, baseband, carrier = frozen_noise(band, vtune, isf, lags, voltages, carrier_hz)

    # Combine into the free-running ring's phase noise
    ring = [index for index, device in enumerate(devices) if group(device) in GROUPS]
    print(f"{len(ring)} ring devices in stages, banks and vtoi; taps, phase buffers and dummy loads left out", flush=True)
    s_phi, folded, offset = noise.oscillator_psd(frequency, baseband[:, ring], carrier[:, ring])
    at = int(np.argmin(np.abs(np.log(frequency / OFFSET))))
    print(f"ring phase noise at {frequency[at] / 1e6:.3g} MHz: {noise.ssb_dbc(s_phi[at]):.1f} dBc/Hz "
          f"({noise.ssb_dbc(folded[at]):.1f} folded from the carrier, {noise.ssb_dbc(offset[at]):.1f} from the offset)",
          flush=True)
    print("offset Hz    L(f) dBc/Hz", flush=True)
    for value, level in zip(frequency, noise.ssb_dbc(s_phi)):
        print(f"{value:10.3g}  {level:7.1f}", flush=True)
    sim.report("ring_pn_1mhz_dbc", noise.ssb_dbc(s_phi[at]))

    # Shape by the loop and integrate
    loop = noise.Loop(kvco=kvco, **PLAN)
    bandwidth, margin = loop.figures()
    print(f"loop: Icp {PLAN['icp'] * 1e6:.0f} uA, N {N}, Kvco {kvco / 1e9:.3f} GHz/V: bandwidth {bandwidth / 1e6:.2f} MHz, "
          f"phase margin {margin:.1f} deg", flush=True)
    sim.report("loop_bandwidth_mhz", bandwidth / 1e6)
    jitter = shaped_jitter(frequency, s_phi, loop, carrier_hz)
    free = noise.rms_jitter(frequency, s_phi, carrier_hz, LOW, HIGH)
    print(f"ring jitter {LOW / 1e3:.0f} kHz to {HIGH / 1e6:.0f} MHz: {jitter * 1e12:.3f} ps after the loop, "
          f"{free * 1e12:.2f} ps free-running (estimate)", flush=True)
    sim.report("ring_jitter_ps", jitter * 1e12)

    # Break the jitter down by group and by device
    print("group             jitter ps after the loop (estimate)", flush=True)
    for name in list(GROUPS) + ["bias and bench"]:
        chosen = [index for index, device in enumerate(devices) if group(device) == name]
        part = noise.oscillator_psd(frequency, baseband[:, chosen], carrier[:, chosen])[0]
        print(f"{name:16s}  {shaped_jitter(frequency, part, loop, carrier_hz) * 1e12:.3f}", flush=True)
    shares = []
    for index in ring:
        device = devices[index]
        part = noise.oscillator_psd(frequency, baseband[:, [index]], carrier[:, [index]])[0]
        shares.append((shaped_jitter(frequency, part, loop, carrier_hz), device))
    print("largest devices, jitter ps after the loop (estimate):", flush=True)
    for value, device in sorted(shares, reverse=True)[:12]:
        print(f"  {device:32s} {value * 1e12:.3f}", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations: {used.ru_utime + used.ru_stime:.0f} s", flush=True)


if __name__ == "__main__":
    sim.serve(main, "ring noise")
