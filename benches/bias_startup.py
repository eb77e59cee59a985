#!/usr/bin/env python3
"""Bias start-up bench"""

from durix import measure, sim

LEVELS = []
RAMP = 2e-9
STOP = 800e-9
STEP = 0.1e-9
TOLERANCE = 0.01
# durix_ctrl waits 64 reference cycles for the bias after reset
BIAS_WAIT = 64 / 250e6


def testbench():
    """Bias from a supply ramp with every node at 0 V, loaded by the V-to-I, the pump's mirrors and the clamped filter.

    A copy of one ring stage's starving device reads the V-to-I's output current.
    """
    bandt = " ".join(f"bandt{bit}" for bit in range(15))
    lines = [
        f"vsup vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "xbias vdd 0 ipump ivtoi iota vmid bias",

        # meters into the pump's input mirrors and the V-to-I's diode
        "vmpump ipump ipumpload 0",
        "npump ipumpload ipumpload vdd vdd pmos_lvt l=60n nfin=4",
        "vmota iota iotaload 0",
        "nota iotaload iotaload vdd vdd pmos_lvt l=100n nfin=4",
        "vmvtoi ivtoi ivtoiload 0",
        *[f"rband{bit} 0 bandt{bit} 1k" for bit in range(15)],
        f"xvtoi vtune vmid {bandt} ivtoiload hold vbp vbn vdd 0 vtoi",

        # one ring stage's starving device, metered
        "vmstarve vdd starve 0",
        "nstarve starve vbn 0 0 nmos_lvt l=40n nfin=1440",

        # filter clamped to VMID, as during the bias wait
        "rhold vdd hold 1k",
        "xfilter vctrl vtune hold vdd 0 loop_filter",
        f".tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e} uic",
    ]
    return "\n".join(lines)


def main():
    corner, vdd, temp, _ = sim.corner()
    print(f"bias start-up at {corner}: VDD {vdd} V, {temp} C, a {RAMP * 1e9:g} ns ramp from 0 V, "
          f"{STOP * 1e9:g} ns", flush=True)
    data = sim.run(sim.deck(testbench(), "Bias start-up from a supply ramp", LEVELS), "bias_startup",
                   ["v(vmid)", "v(vtune)", "i(vmpump)", "i(vmota)", "i(vmvtoi)", "i(vmstarve)"])
    signals = {"vmid": "v(vmid)", "vtune": "v(vtune)", "ipump": "i(vmpump)", "iota": "i(vmota)",
               "ivtoi": "i(vmvtoi)", "istarve": "i(vmstarve)"}
    times = {}
    for name, vector in signals.items():
        times[name] = measure.settle_time(data["time"], data[vector], TOLERANCE, start=RAMP)
        print(f"  {name} within {TOLERANCE * 100:g} % of its final value {times[name] * 1e9:.1f} ns after the ramp "
              f"(schematic)", flush=True)
    bias = max(times[name] for name in ("vmid", "ipump", "iota", "ivtoi", "istarve"))
    print(f"bias settled {bias * 1e9:.1f} ns after the ramp, against the {BIAS_WAIT * 1e9:.0f} ns bias wait", flush=True)
    sim.report("bias_settle_ns", bias * 1e9)
    sim.report("vtune_settle_ns", times["vtune"] * 1e9)


if __name__ == "__main__":
    sim.serve(main, "bias_startup")
