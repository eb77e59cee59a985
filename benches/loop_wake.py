#!/usr/bin/env python3
"""Transistor loop through standby and wake"""

import resource

import numpy as np

from benches import loop
from durix import measure, sim, tuning

N, P, S, CODE = loop.N, loop.P, loop.S, loop.CODE
REF_PERIOD = loop.REF_PERIOD
RELEASE = loop.RELEASE
MAX_STEP = loop.MAX_STEP
LEVELS = loop.LEVELS

# Reference edges, counted from the first after the start
STANDBY_EDGE = 4
ALIGN_CYCLES = 2
WAKE_EDGE = 7
LAST_EDGE = 17
PAIRS = 6

# The loop settles with FB about 1 ps ahead of REF at tt, where PFD and pump deliver no net charge with FB
# 1.03 ps early (model bench at tt, 2026-12-22), so the start leads by that much
LEAD_PS = -1.0

# The controller's outputs follow REFCLK by the reference buffer and one clock-to-output delay
CONTROL_PS = 40.0


def switch(edge, half=False):
    """Ramp-time text of a 0-to-1 step at reference edge `edge` (a falling edge with half), after the controller delay."""
    at_ns = (edge + 0.5 * half) * REF_PERIOD * 1e9 - LEAD_PS * 1e-3 + CONTROL_PS * 1e-3
    return f"0.5 * (1 + tanh((v(refphase) - {at_ns:.4f}) / {loop.EDGE * 1e9 / 2:.4f}))"


def bench(vdd, band, vtune, stop, step):
    """durix_pll started in lock, with DIV_RST, PUMP_EN and PH_EN stepped as durix_ctrl steps them."""
    codes = {f"p{i}": bit for i, bit in enumerate(loop.bits(P, 3))}
    codes |= {f"s{i}": bit for i, bit in enumerate(loop.bits(S, 3))}
    codes |= {f"bandt{i}": int(i < band) for i in range(15)}
    codes |= {f"icp{i}": bit for i, bit in enumerate(loop.bits(CODE, 5))}
    codes |= {"hold": 0}
    enable_ns = REF_PERIOD * 1e9 * 0.75 - LEAD_PS * 1e-3

    # Start the reference from the first release, as the loop bench does
    lines = [
        f"vsup vdd 0 PWL(0 0 {loop.RAMP:.3e} {{vdd}})",
        "vlow low 0 0",
        "vhigh high 0 PWL(0 0 100p {vdd})",
        f"vfirst first_rst 0 PWL(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + loop.EDGE:.6e} 0)",
        *loop.reference_start(vdd, LEAD_PS, release="first_rst", enable="start_enable"),
    ]

    # Standby at one reference edge, then ALIGN and the release, as durix_ctrl sequences them
    standby, wake = switch(STANDBY_EDGE), switch(WAKE_EDGE)
    align, pump = switch(WAKE_EDGE - ALIGN_CYCLES), switch(WAKE_EDGE, half=True)
    lines += [
        f"bdivrst divrstsource 0 V = v(first_rst) + {vdd} * ({standby} - {wake})",
        "rdivrst divrstsource div_rst 100",
        f"bpump pumpsource 0 V = {vdd} * (0.5 * (1 + tanh((v(refphase) - {enable_ns:.4f}) / "
        f"{loop.EDGE * 1e9 / 2:.4f})) - {standby} + {pump})",
        "rpump pumpsource pump_en 100",
        f"bphen phensource 0 V = {vdd} * (1 - {standby} + {align})",
        "rphen phensource ph_en 1k",
    ]
    lines += loop.dut(codes)
    lines += [
        f".ic v(xdut.vctrl)={vtune:.6f} v(xdut.vmid)={vdd / 2:.6f} v(ramp)=0 v(span)=0 "
        f"v(xdut.xring.xvtoi.quiet)={tuning.bias_state('xdut.')['xdut.xring.xvtoi.quiet']:.6f}",
        ".save v(xdut.ref) v(fb) v(xdut.ck) v(xdut.xdiv.out) v(div_rst) v(pump_en) v(xdut.vtune)",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
    ]
    return "\n".join(lines)


def main():
    corner, vdd, temperature, params = sim.corner()
    print(f"wake bench at {corner}: {vdd} V, {temperature} C, wire {params.get('wire')}", flush=True)
    band, vtune = tuning.preset(loop.TARGET_GHZ)
    print(f"preset band {band}, VTUNE {vtune:.4f} V for {loop.TARGET_GHZ} GHz", flush=True)

    # Run from lock through standby to the last reference edge
    stop = RELEASE + (LAST_EDGE + 1.6) * REF_PERIOD
    print(f"transistor loop: N = {N}, standby at reference edge {STANDBY_EDGE}, release at edge {WAKE_EDGE}, "
          f"{stop * 1e9:.1f} ns", flush=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck = sim.deck(bench(vdd, band, vtune, stop, MAX_STEP), f"durix_pll wake, N = {N}, band {band}", LEVELS)
    deck = tuning.filter_preset(deck, "loop_wake_ramp", loop.RAMP, "xdut.")
    data = sim.run(deck, "loop_wake", ["v(xdut.ref)", "v(fb)", "v(xdut.ck)", "v(xdut.xdiv.out)", "v(div_rst)",
                                       "v(pump_en)", "v(xdut.vtune)"], minutes=60)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"ran in {cpu:.0f} s of ngspice CPU time", flush=True)

    # Find the edges
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    time = data["time"][keep]
    edges = {name: measure.crossings(time, data[name][keep], vdd / 2, "rise")
             for name in ("v(xdut.ref)", "v(fb)", "v(xdut.ck)", "v(xdut.xdiv.out)", "v(pump_en)")}
    ref, fb, clock = edges["v(xdut.ref)"], edges["v(fb)"], edges["v(xdut.ck)"]
    releases = measure.crossings(time, data["v(div_rst)"][keep], vdd / 2, "fall")
    if releases.size != 2 or edges["v(pump_en)"].size != 2:
        raise sim.SimulationError(f"DIV_RST fell {releases.size} times and PUMP_EN rose "
                                  f"{edges['v(pump_en)'].size} times, not twice each")
    release, enabled = releases[1], edges["v(pump_en)"][1]

    # Number the reference edges from the first after the start
    ref = ref[ref > edges["v(pump_en)"][0]]
    if ref.size < LAST_EDGE:
        raise sim.SimulationError(f"{ref.size} reference edges after the start, fewer than {LAST_EDGE}")
    standby, wake = ref[STANDBY_EDGE - 1], ref[WAKE_EDGE - 1]
    if not 0 < release - wake < REF_PERIOD / 4:
        raise sim.SimulationError(f"DIV_RST fell {(release - wake) * 1e12:.0f} ps after reference edge {WAKE_EDGE}")

    # Report the locked cycles before standby
    locked = ref[:STANDBY_EDGE - 1]
    before = measure.phase_error(locked, fb[fb < standby - REF_PERIOD / 2])
    period = float(np.mean(measure.periods(clock[(clock > locked[0]) & (clock < standby)])))
    print(f"locked before standby: phase error {' '.join(f'{value * 1e12:+.1f}' for value in before)} ps, "
          f"VCO period {period * 1e12:.1f} ps", flush=True)
    held = np.count_nonzero((fb > standby + REF_PERIOD / 4) & (fb < release))
    print(f"standby: {held} FB edges while DIV_RST was high", flush=True)

    # Place the first two FB edges after the release
    skipped, count = measure.wake_counts(clock, edges["v(xdut.xdiv.out)"], fb, release)
    first_fb = fb[fb > release][0]
    print(f"wake: first FB edge on prescaler edge {skipped + 1}, second {count} input edges later; first FB "
          f"{(first_fb - wake) * 1e12:.1f} ps after reference edge {WAKE_EDGE}, {(first_fb - wake) / period:.2f} "
          f"VCO periods", flush=True)

    # Phase error of the pairs that the PFD sees
    after = ref[(ref > enabled) & (ref < fb[-1] + REF_PERIOD / 2)]
    errors = measure.phase_error(after, fb[fb > release])
    print(f"wake: phase error of the {after.size} pairs after PUMP_EN "
          f"{' '.join(f'{value * 1e12:+.1f}' for value in errors)} ps", flush=True)

    sim.report("wake_prescaler_edge", skipped + 1)
    sim.report("wake_count", count)
    sim.report("held_fb_edges", held)
    sim.report("first_fb_after_ref_ps", (first_fb - wake) * 1e12)
    sim.report("vco_period_ps", period * 1e12)
    for index, value in enumerate(errors[:PAIRS], 1):
        sim.report(f"pair{index}_error_ps", value * 1e12)
    sim.report("cpu_s", cpu)


if __name__ == "__main__":
    sim.serve(main, "loop_wake")
