#!/usr/bin/env python3
"""HOLD clamp settling"""

import resource

import numpy as np

from durix import measure, sim

LEVELS = []

# Starting points of VCTRL, C1 and VTUNE: 0 V at a cold start, the window ends, and VDD
STARTS = {"cold": lambda vdd: 0.0, "window_low": lambda vdd: vdd / 2 - 0.13,
          "window_high": lambda vdd: vdd / 2 + 0.13, "rail_high": lambda vdd: vdd}
RAMP = 2e-9
HOLD_AT = 400e-9
EDGE = 20e-12
STOP = 3e-6
MAX_STEP = 100e-12
BAND = 8
PUMP_CODE = 16

# Controller timing: the first count window opens 5 reference cycles after HOLD rises on a restart,
# and 64 cycles later on a cold start, where HOLD rises with the supply. It lasts 32 cycles.
REF_PERIOD = 4e-9
RESTART_OPEN = 5 * REF_PERIOD
COLD_OPEN = (64 + 5) * REF_PERIOD
WINDOW = 32 * REF_PERIOD

# One count over 32 cycles is 3 GHz/V x 128 ns / N of VTUNE error, 31 mV at N = 12. Settling is taken
# to a third of that.
TOLERANCE = 0.010


def instance(name, vdd, start):
    """Bias, tri-stated pump, filter and V-to-I, with HOLD driven through an inverter from 100 ohm.

    HOLD follows the supply at a cold start, and rises at HOLD_AT for the other starting points.
    """
    thermometer = [f"hi_{name}" if bit < BAND else "0" for bit in range(15)]
    icp = [f"hi_{name}" if (PUMP_CODE >> bit) & 1 else "0" for bit in range(5)]
    wave = "0 0" if name == "cold" else f"0 0 {RAMP:.4e} {{vdd}} {HOLD_AT:.4e} {{vdd}} {HOLD_AT + EDGE:.4e} 0"
    lines = [
        f"rhi_{name} vdd hi_{name} 100",
        f"xbias_{name} vdd 0 ipump_{name} ivtoi_{name} iota_{name} vmid_{name} bias",
        f"xpump_{name} 0 hi_{name} 0 hi_{name} 0 {' '.join(icp)} ipump_{name} iota_{name} vctrl_{name} vdd 0 charge_pump",
        f"xfilter_{name} vctrl_{name} vtune_{name} hold_{name} vdd 0 loop_filter",
        f"xvtoi_{name} vtune_{name} vmid_{name} {' '.join(thermometer)} ivtoi_{name} hold_{name} vbp_{name} vbn_{name} vdd 0 vtoi",
        f"vhold_{name} holdsrc_{name} 0 PWL({wave})",
        f"rhold_{name} holdsrc_{name} holddrive_{name} 100",
        f"nholdp_{name} hold_{name} holddrive_{name} vdd vdd pmos_lvt nfin=2 l=20n",
        f"nholdn_{name} hold_{name} holddrive_{name} 0 0 nmos_lvt nfin=2 l=20n",
    ]
    nets = ["hi", "ipump", "ivtoi", "iota", "vmid", "vctrl", "vtune", "vbp", "vbn", "holddrive"]
    lines += [f"cwire_{net}_{name} {net}_{name} 0 {{wire}}" for net in nets]

    # Start the filter at its own point and every other node at 0 V, because the tri-stated pump and
    # the clamp left ngspice no operating point at ss and -40 C
    volts = start(vdd)
    if volts:
        lines.append(f".ic v(vctrl_{name})={volts:.4f} v(xfilter_{name}.c1top)={volts:.4f} v(vtune_{name})={volts:.4f}")
    return lines


def figures(data, name):
    """Settling and window means of VTUNE - VMID, which the V-to-I converts, and VMID's own excursion."""
    time = data["time"]
    vmid = data[f"v(vmid_{name})"]
    edges = measure.crossings(time, data[f"v(hold_{name})"], vmid[-1], "rise")
    if edges.size != 1:
        raise sim.SimulationError(f"{name}: HOLD made {edges.size} rising edges, not one")
    hold = float(time[0]) if name == "cold" else float(edges[0])
    difference = data[f"v(vtune_{name})"] - vmid
    after = time >= hold + RESTART_OPEN
    return {"vmid": float(vmid[-1]), "start": float(np.interp(hold, time, difference)),
            "settle": measure.settling_time(time, difference, 0.0, TOLERANCE, hold),
            "at_open": float(np.interp(hold + RESTART_OPEN, time, difference)),
            "restart": measure.mean_between(time, difference, hold + RESTART_OPEN, hold + RESTART_OPEN + WINDOW),
            "cold": measure.mean_between(time, difference, hold + COLD_OPEN, hold + COLD_OPEN + WINDOW),
            "vmid_moved": float(np.max(np.abs(vmid[after] - vmid[-1])))}


def main():
    corner, vdd, temp, params = sim.corner()
    print(f"hold_clamp bench at {corner}: VDD {vdd} V, {temp} C, rscale {params.get('rscale')}, "
          f"cscale {params.get('cscale')}, {MAX_STEP * 1e12:g} ps maximum step", flush=True)

    # Run every starting point in one deck
    lines = [f"vsupply vdd 0 PWL(0 0 {RAMP:.4e} {{vdd}})"]
    for name, start in STARTS.items():
        lines += instance(name, vdd, start)
    lines.append(f".tran {MAX_STEP:.3e} {STOP:.3e} 0 {MAX_STEP:.3e} uic")
    vectors = [f"v({net}_{name})" for name in STARTS for net in ("vmid", "vtune", "hold")]
    print(f"running {len(STARTS)} clamps for {STOP * 1e6:g} us", flush=True)
    data = sim.run(sim.deck("\n".join(lines), "HOLD clamp from four starting points"), "hold_clamp", vectors)

    # Measure each starting point
    found = {}
    print("VTUNE - VMID  start V  settle ns  at open mV  restart window mV  cold window mV  VMID moved mV  "
          "(schematic)", flush=True)
    for name in STARTS:
        found[name] = figures(data, name)
        one = found[name]
        print(f"{name:12s}  {one['start']:+7.4f}  {one['settle'] * 1e9:9.1f}  {one['at_open'] * 1e3:+10.2f}  "
              f"{one['restart'] * 1e3:+17.2f}  {one['cold'] * 1e3:+14.2f}  {one['vmid_moved'] * 1e3:13.2f}", flush=True)
    print(f"ngspice CPU time {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s", flush=True)

    # Report the worst over the starting points
    restarts = [name for name in STARTS if name != "cold"]
    sim.report("settle_ns", max(one["settle"] for one in found.values()) * 1e9)
    sim.report("restart_window_mv", max(abs(found[name]["restart"]) for name in restarts) * 1e3)
    sim.report("cold_window_mv", abs(found["cold"]["cold"]) * 1e3)
    sim.report("vmid_moved_mv", max(one["vmid_moved"] for one in found.values()) * 1e3)
    sim.report("vmid_v", found["cold"]["vmid"])


if __name__ == "__main__":
    sim.serve(main, "hold_clamp")
