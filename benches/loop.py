#!/usr/bin/env python3
"""Closed loop on transistors"""

import resource
import sys

import numpy as np

from durix import measure, sim, tuning

N, P, S, CODE = 16, 4, 0, 16
TARGET_GHZ = 4.0
STEP_PS = 150.0
REF_PERIOD = 4e-9
RAMP = 100e-12
RELEASE = 4e-9
SETTLE = 300e-9
MAX_STEP = 1.5e-12
HOLD_CYCLES = 16
LOAD = "6f"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def bench(vdd, band, vtune, ref_delay, enable_at, stop, step):
    """The testbench around durix_pll: REFCLK through 100 ohm, static codes through 1 kohm, 6 fF on every phase.

    VDD ramps from 0 V, because the TSPC divider has no operating point of its own, and the filter and VMID
    start at their preset voltages.
    """
    rise = 20e-12
    codes = {f"p{i}": bit for i, bit in enumerate(bits(P, 3))}
    codes |= {f"s{i}": bit for i, bit in enumerate(bits(S, 3))}
    codes |= {f"bandt{i}": int(i < band) for i in range(15)}
    codes |= {f"icp{i}": bit for i, bit in enumerate(bits(CODE, 5))}
    codes |= {"hold": 0, "ph_en": 1}
    phases = " ".join(f"ph{i}" for i in range(8))
    lines = [
        f"vsup vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
        "vlow low 0 0",
        "vhigh high 0 PWL(0 0 100p {vdd})",
        f"vref refsource 0 PULSE(0 {{vdd}} {ref_delay:.6e} {rise} {rise} {REF_PERIOD / 2 - rise:.6e} {REF_PERIOD})",
        "rref refsource refclk 100",
        f"vdivrst divrstsource 0 PWL(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + rise:.6e} 0)",
        "rdivrst divrstsource div_rst 100",
        f"vpumpen pumpensource 0 PWL(0 0 {enable_at:.6e} 0 {enable_at + rise:.6e} {{vdd}})",
        "rpumpen pumpensource pump_en 100",
    ]
    lines += [f"r{name} {'high' if level else 'low'} {name} 1k" for name, level in codes.items()]
    lines += [f"cload{i} ph{i} 0 {LOAD}" for i in range(8)]
    lines += [
        f"xdut vdd 0 refclk {phases} fb p0 p1 p2 s0 s1 s2",
        "+ " + " ".join(f"bandt{i}" for i in range(15)),
        "+ icp0 icp1 icp2 icp3 icp4 pump_en hold ph_en div_rst durix_pll",
        f".ic v(xdut.vctrl)={vtune:.6f} v(xdut.vmid)={vdd / 2:.6f}",
        ".save v(xdut.ref) v(fb) v(xdut.vtune) v(ph0) i(vsup) v(refclk)",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
    ]
    return "\n".join(lines)


def aligned_edge(data, vdd):
    """The first FB edge after the divider has settled to N input cycles, and the delay of the reference buffer."""
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE]
    expected = N / (TARGET_GHZ * 1e9)
    periods = np.diff(fb)
    steady = [index + 2 for index in range(len(periods) - 1)
              if abs(periods[index] / expected - 1) < 0.1 and abs(periods[index + 1] / periods[index] - 1) < 0.01]
    if not steady:
        raise sim.SimulationError(f"FB never settled to {N} input cycles after release: periods "
                                  + ", ".join(f"{period * 1e9:.3f}" for period in periods) + " ns")
    source = measure.crossings(data["time"], data["v(refclk)"], vdd / 2, "rise")
    buffered = measure.crossings(data["time"], data["v(xdut.ref)"], vdd / 2, "rise")
    delay = buffered[-1] - source[-1]
    if not -1e-12 <= delay < REF_PERIOD / 2:
        raise sim.SimulationError(f"reference buffer delay of {delay * 1e12:.1f} ps is not plausible")
    return fb[steady[0]], delay


def run(levels, vdd, band, vtune, stem="loop", step=MAX_STEP):
    """Settle from a phase step; return the figures of the run."""
    title = f"durix_pll closed loop, N = {N}, band {band}"

    # Find a settled FB edge, with the pump off
    probe_stop = RELEASE + 6 * N / (TARGET_GHZ * 1e9) + 2e-9
    probe = sim.run(sim.deck(bench(vdd, band, vtune, 1e-9, probe_stop, probe_stop, step), title, levels),
                    f"{stem}_probe", ["v(fb)", "v(xdut.ref)", "v(refclk)"])
    first_fb, buffer_delay = aligned_edge(probe, vdd)
    print(f"settled FB edge at {first_fb * 1e9:.4f} ns, reference buffer {buffer_delay * 1e12:.1f} ps", flush=True)

    # Place a reference edge ahead of it by the phase step
    aligned = first_fb - STEP_PS * 1e-12
    ref_delay = (aligned - buffer_delay) % REF_PERIOD
    enable_at = aligned - REF_PERIOD / 4
    stop = aligned + SETTLE
    print(f"reference delay {ref_delay * 1e9:.4f} ns, pump enabled at {enable_at * 1e9:.4f} ns", flush=True)

    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data = sim.run(sim.deck(bench(vdd, band, vtune, ref_delay, enable_at, stop, step), title, levels),
                   stem, ["v(fb)", "v(xdut.ref)", "v(xdut.vtune)", "v(ph0)", "i(vsup)"], minutes=95)
    ref = measure.crossings(data["time"], data["v(xdut.ref)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    ref = ref[(ref > enable_at) & (ref < fb[-1] + REF_PERIOD / 2)]
    errors = measure.phase_error(ref, fb)
    hold = measure.hold_error(errors, last=HOLD_CYCLES)
    window = (ref[-HOLD_CYCLES - 1], ref[-1])
    power = measure.power(data["time"], data["i(vsup)"], vdd, *window)
    figures = {
        "initial_error_ps": errors[0] * 1e12,
        "final_offset_ps": float(np.mean(errors[-HOLD_CYCLES:])) * 1e12,
        "hold_error_ps": hold * 1e12,
        "power_mw": power * 1e3,
        "fout_ghz": N / np.mean(np.diff(fb[-HOLD_CYCLES:])) * 1e-9,
        "vtune_end": float(np.interp(window[1], data["time"], data["v(xdut.vtune)"])),
    }
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    figures["cpu_s"] = cpu
    print(f"ran {len(errors)} reference cycles in {cpu:.0f} s of ngspice CPU time", flush=True)
    # Keep the settling record for the lock plot
    vtune = np.interp(ref, data["time"], data["v(xdut.vtune)"])
    np.savetxt(sim.folder() / f"{stem}_settling.csv", np.c_[ref * 1e9, errors * 1e12, vtune], delimiter=",",
               header="ref_edge_ns,phase_error_ps,vtune_v", comments="")
    return figures, (data["time"], ref, errors)


def main():
    name, vdd, temperature, _ = sim.corner()
    print(f"loop bench at {name}: {vdd} V, {temperature} C", flush=True)
    band, vtune = tuning.preset(TARGET_GHZ)
    print(f"preset band {band}, VTUNE {vtune:.4f} V for {TARGET_GHZ} GHz", flush=True)
    figures, _ = run(["ring.sp", "divider.sp", "durix_pll.sp"], vdd, band, vtune)
    sim.report("band", band)
    sim.report("vtune_preset", vtune)
    for key, value in figures.items():
        sim.report(key, value)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
