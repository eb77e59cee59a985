#!/usr/bin/env python3
"""Oscillator bench"""

import numpy as np

from durix import measure, sim, tuning

LEVELS = ["ring.sp"]
WINDOW = tuning.WINDOW
OFFSETS = (-WINDOW, 0.0, WINDOW)
KVCO_AT_GHZ = 4.0
STARTUP_BAND = 0
RAMP = 2e-9
# VMID charges through the bias divider's 1 pF over about 7 ns at ss, and the centre current follows it
STARTUP_STOP = 15e-9
STARTUP_CYCLES = 5
# The rows read only frequencies, so the bench runs at 2 ps, 50 steps a cycle at 10 GHz and 72 at the
# fastest band's 6.9 GHz; make oscillator-halfstep reruns it at 1 ps
STEP = 2e-12


def startup_testbench(band, step):
    """Supply ramp from 0 V with every node at 0 V, VTUNE held to VMID as the filter clamp does."""
    bandt = " ".join(f"bandt{bit}" for bit in range(tuning.BITS))
    phases = " ".join(f"ph{phase}" for phase in range(8))
    lines = [
        f"vsup vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "xbias vdd 0 ipump ivtoi iota vmid bias",
        "npump ipump ipump vdd vdd pmos_lvt l=100n nfin=4",
        "nota iota iota vdd vdd pmos_lvt l=100n nfin=4",
        "rtune vmid vtune 3k",
        "ren vdd ph_en 1k",
        *[f"rband{bit} {'vdd' if bit < band else '0'} bandt{bit} 1k" for bit in range(tuning.BITS)],
        f"xring vtune vmid {bandt} ivtoi ph_en {phases} ck vdd 0 ring",
        *[f"cload{phase} ph{phase} 0 {tuning.LOAD}" for phase in range(8)],
        "nckp ckload ck vdd vdd pmos_lvt l=20n nfin=2",
        "nckn ckload ck 0 0 nmos_lvt l=20n nfin=2",
        "cckload ckload 0 {1f*cscale}",
        "cwire_ckload ckload 0 {wire}",
        f".tran {step:.3e} {STARTUP_STOP:.3e} 0 {step:.3e} uic",
    ]
    return "\n".join(lines)


def startup_time(time, ph0, vdd):
    """First PH0 rising edge after the ramp from which every cycle swings below 10 % and above 90 % of VDD."""
    edges = measure.crossings(time, ph0, vdd / 2, "rise")
    edges = edges[edges > RAMP]
    if edges.size < STARTUP_CYCLES + 1:
        raise sim.SimulationError(f"startup: {edges.size} PH0 edges after the ramp, the ring did not start")
    full = []
    for first, second in zip(edges[:-1], edges[1:]):
        cycle = (time >= first) & (time <= second)
        full.append(ph0[cycle].min() < 0.1 * vdd and ph0[cycle].max() > 0.9 * vdd)
    full = np.array(full)
    for index in range(len(full) - STARTUP_CYCLES + 1):
        if full[index:].all():
            return edges[index]
    raise sim.SimulationError("startup: PH0 does not swing rail to rail over its last cycles")


def main():
    corner, vdd, temp, _ = sim.corner()
    step = sim.switch("DURIX_OSCILLATOR_STEP", STEP)
    print(f"oscillator bench at {corner}: VDD {vdd} V, {temp} C, window VMID +-{WINDOW} V, "
          f"{step * 1e12:.2f} ps maximum step", flush=True)

    # Measure all bands at both ends of the window and at VMID
    points = [(band, offset) for band in range(tuning.BITS, -1, -1) for offset in OFFSETS]
    print(f"simulating {len(points)} band and VTUNE points in one transient", flush=True)
    table = tuning.curves(points, step=step, stem="bands")
    print("band  f(VMID-0.13)  f(VMID)  f(VMID+0.13) GHz  Kvco GHz/V", flush=True)
    for band in range(tuning.BITS + 1):
        low, mid, high = (table[(band, offset)] / 1e9 for offset in OFFSETS)
        print(f"{band:4d}  {low:12.3f}  {mid:7.3f}  {high:12.3f}  {(high - low) / (2 * WINDOW):10.2f}", flush=True)

    # Keep the table for the tuning plot
    rows = [(band, offset, table[(band, offset)] / 1e9) for band in range(tuning.BITS + 1) for offset in OFFSETS]
    np.savetxt(sim.folder() / "bands.csv", rows, delimiter=",", fmt=["%d", "%.3f", "%.5f"],
               header="band,offset_v,f_ghz", comments="")

    # Range and overlap over the window
    spans = [(min(table[(band, offset)] for offset in OFFSETS), max(table[(band, offset)] for offset in OFFSETS))
             for band in range(tuning.BITS + 1)]
    centre = min(range(tuning.BITS + 1), key=lambda band: abs(table[(band, 0.0)] - KVCO_AT_GHZ * 1e9))
    kvco = (table[(centre, WINDOW)] - table[(centre, -WINDOW)]) / (2 * WINDOW) / 1e9
    sim.report("f_low_ghz", spans[0][0] / 1e9)
    sim.report("f_high_ghz", spans[-1][1] / 1e9)
    sim.report("overlap_min_pct", measure.overlap_pct(spans))
    print(f"Kvco taken in band {centre}, the band centred nearest {KVCO_AT_GHZ} GHz", flush=True)
    sim.report("kvco_ghz_per_v", kvco)

    # Start from a supply ramp with every node at 0 V
    print(f"startup: band {STARTUP_BAND}, VDD ramp of {RAMP * 1e9:.0f} ns from 0 V, all nodes at 0 V", flush=True)
    text = sim.deck(startup_testbench(STARTUP_BAND, step), "Ring start from a supply ramp", levels=LEVELS)
    data = sim.run(text, "startup", ["v(ph0)"])
    sim.report("startup_ns", startup_time(data["time"], data["v(ph0)"], vdd) * 1e9)


if __name__ == "__main__":
    sim.serve(main, "oscillator")
