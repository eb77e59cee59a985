#!/usr/bin/env python3
"""Charge pump bench"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from durix import measure, mismatch, sim

LEVELS = []
CODES = (12, 15, 16, 18)
R1_CODE = 16
R1_OHMS = 8e3
OFFSETS = (-0.13, 0.0, 0.13)
EDGE = 20e-12
UP_PULSE = (1e-9, 4e-9)
DN_PULSE = (6e-9, 9e-9)
STOP = 10e-9

# The figures read only mean currents over windows of 1.5 ns and more, so the step can be long; make
# pump-halfstep checks them at half of it
STEP = 5e-12

# Average the current from 1.5 ns after each rising edge to the falling edge, so that the
# switched nodes have settled.
SETTLE = 1.5e-9
WINDOW_MIN = 1e-9

INPUTS = ("up", "upb", "dn", "dnb")

# Mismatch at DC, at tt only
SPREAD_CORNER = "tt"
SPREAD_CODES = (12, 18)
SEEDS = tuple(range(201, 261))
SIDE_BY_SIDE = 2
VARIED = r"^x(bias|pump)\."
READING = re.compile(r"^pump_point (up|down) (\d+)\s*$\s*^i\(vctl\) = (\S+)\s*$\s*^i\(vipump\) = (\S+)\s*$", re.M)


def driver(net, pulses):
    """A PWL source through 100 ohm into an inverter whose output is net, high during each pulse."""
    points = [(0.0, "{vdd}")]
    for start, stop in pulses:
        if start > 0:
            points += [(start, "{vdd}"), (start + EDGE, "0")]
        else:
            points = [(0.0, "0")]
        if stop < STOP:
            points += [(stop, "0"), (stop + EDGE, "{vdd}")]
    wave = " ".join(f"{time:.6e} {value}" for time, value in points)
    return [f"v{net}_source {net}_source 0 PWL({wave})",
            f"r{net}_source {net}_source {net}_drive 100",
            f"n{net}_p {net} {net}_drive vdd vdd pmos_lvt nfin=2 l=20n",
            f"n{net}_n {net} {net}_drive 0 0 nmos_lvt nfin=2 l=20n"]


def complement(pulses):
    """Pulses of the complementary input over [0, STOP]."""
    edges = [0.0] + [edge for pulse in pulses for edge in pulse] + [STOP]
    return [(edges[index], edges[index + 1]) for index in range(0, len(edges), 2) if edges[index + 1] > edges[index]]


def body(code, vctrl, enable, up=(), dn=()):
    """Bias and pump at one code with VCTRL held by a source, each input driven through an inverter."""
    bits = [(code >> bit) & 1 for bit in range(5)]
    # Allow more DC iterations, because the tri-stated sweep at ss and -40 C needs over 100. Start the
    # nodes that follow VCTRL at VCTRL, because gmin stepping from cold met a singular matrix at ff, code 15.
    lines = [".options itl1=500",
             " ".join([".nodeset"] + [f"v(xpump.{net})={vctrl:.6f}" for net in ("dummy", "rep", "zrep", "zbuf")]),
             "vsupply vdd 0 {vdd}",
             f"vctl vctrl 0 {vctrl:.6f}",
             "xbias vdd 0 ipump_bias ivtoi iota vmid bias",
             "vipump ipump ipump_bias 0",
             "xpump up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ipump iota vctrl vdd 0 charge_pump",
             "nvtoi ivtoi ivtoi vdd vdd pmos_lvt nfin=12 l=60n",
             f"ven en_source 0 {'{vdd}' if enable else 0}",
             "ren en_source en 100"]
    lines += [f"vicp{bit} icp{bit}_source 0 {'{vdd}' if bits[bit] else 0}" for bit in range(5)]
    lines += [f"ricp{bit} icp{bit}_source icp{bit} 100" for bit in range(5)]
    lines += driver("up", up) + driver("upb", complement(up))
    lines += driver("dn", dn) + driver("dnb", complement(dn))
    nets = ["ipump", "ipump_bias", "ivtoi", "iota", "vmid", "en"] + list(INPUTS) + [f"{net}_drive" for net in INPUTS]
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in nets]
    return "\n".join(lines)


def window_mean(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise sim.SimulationError(f"too few samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def pulse_current(data, net, level):
    """Mean current into the pump's VCTRL over the settled end of the single pulse on net."""
    time = data["time"]
    rises = measure.crossings(time, data[f"v({net})"], level, "rise")
    falls = measure.crossings(time, data[f"v({net})"], level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise sim.SimulationError(f"{net} made {rises.size} rising and {falls.size} falling edges, not one pulse")
    if falls[0] < rises[0] + SETTLE + WINDOW_MIN:
        raise sim.SimulationError(f"the pulse on {net} is {(falls[0] - rises[0]) * 1e9:.3f} ns long, too short to settle")
    return window_mean(time, data["i(vctl)"], rises[0] + SETTLE, falls[0])


def currents(code, vdd, vctrl, step):
    """Up and down currents at one code and VCTRL, in uA, and the unit current from the bias."""
    deck = sim.deck(body(code, vctrl, True, [UP_PULSE], [DN_PULSE]) + f"\n.tran {step:.3e} {STOP:.3e} 0 {step:.3e}",
                    f"pump at code {code}, VCTRL {vctrl:.4f} V")
    stem = f"pump_{code}_{round(vctrl * 1e4)}"
    data = sim.run(deck, stem, ["i(vctl)", "i(vipump)", "v(up)", "v(dn)", "v(xpump.dummy)"])
    up = pulse_current(data, "up", vdd / 2) * 1e6
    down = -pulse_current(data, "dn", vdd / 2) * 1e6
    ipump = window_mean(data["time"], data["i(vipump)"], 0, UP_PULSE[0]) * 1e6
    if min(up, down, ipump) <= 0:
        raise sim.SimulationError(f"VCTRL {vctrl:.4f} V: up {up:.3f} uA, down {down:.3f} uA, unit {ipump:.3f} uA")
    dummy = data["v(xpump.dummy)"]
    print(f"code {code}, VCTRL {vctrl:.4f} V: up {up:.3f} uA, down {down:.3f} uA, dummy node {dummy.min():.3f} to {dummy.max():.3f} V",
          flush=True)
    return up, down, ipump


def leakage(vdd):
    """Current into VCTRL with EN low at each control voltage, in nA, from a DC sweep at the largest code."""
    low = vdd / 2 + OFFSETS[0]
    step = (OFFSETS[-1] - OFFSETS[0]) / (len(OFFSETS) - 1)
    deck = sim.deck(body(max(CODES), low, False) + f"\n.dc vctl {low:.6f} {low + (len(OFFSETS) - 0.5) * step:.6f} {step:.6f}",
                    "pump tri-stated")
    data = sim.run(deck, "pump_leakage", ["i(vctl)"])
    sweep, current = next(iter(data.values())), data["i(vctl)"]
    if sweep.size != len(OFFSETS):
        raise sim.SimulationError(f"the leakage sweep has {sweep.size} points, not {len(OFFSETS)}")
    for volts, amps in zip(sweep, current):
        print(f"EN low, VCTRL {volts:.4f} V: {amps * 1e9:.4f} nA", flush=True)
    return np.abs(current).max() * 1e9


def dc_top(code, vdd):
    """Bias and pump at code with VCTRL held at VMID, each input tied to a DC source of its own."""
    bits = [(code >> bit) & 1 for bit in range(5)]
    # Go straight to gmin stepping: the direct Newton step met a singular matrix at some seeds, and took
    # half of the CPU
    lines = [".options itl1=500 noopiter",
             " ".join([".nodeset"] + [f"v(xpump.{net})={vdd / 2:.6f}" for net in ("dummy", "rep", "zrep", "zbuf")]),
             f"vsupply vdd 0 {vdd:.6f}",
             f"vctl vctrl 0 {vdd / 2:.6f}",
             "xbias vdd 0 ipump_bias ivtoi iota vmid bias",
             "vipump ipump ipump_bias 0",
             "xpump up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ipump iota vctrl vdd 0 charge_pump",
             "nvtoi ivtoi ivtoi vdd vdd pmos_lvt nfin=12 l=60n",
             f"ven en 0 {vdd:.6f}"]
    lines += [f"vicp{bit} icp{bit} 0 {vdd * bits[bit]:.6f}" for bit in range(5)]
    lines += [f"v{net} {net} 0 0" for net in INPUTS]
    return lines


def dc_control(vdd):
    """Control lines: an operating point with UP on and one with DN on, at each code of SPREAD_CODES."""
    lines = [".control", "set num_threads=1", "option numdgt=10"]
    for code in SPREAD_CODES:
        lines += [f"alter vicp{bit} dc = {vdd * ((code >> bit) & 1):.6f}" for bit in range(5)]
        for side, levels in (("up", (vdd, 0, 0, vdd)), ("down", (0, vdd, vdd, 0))):
            lines += [f"alter v{net} dc = {level:.6f}" for net, level in zip(INPUTS, levels)]
            lines += ["op", f"echo pump_point {side} {code}", "print i(vctl)", "print i(vipump)"]
    return lines + [".endc"]


def readings(log, stem):
    """{(side, code): (uA into VCTRL, uA of the unit)} from the log of one DC run, every point present once."""
    found = {}
    for side, code, current, unit in READING.findall(log):
        key = (side, int(code))
        if key in found:
            raise sim.SimulationError(f"{stem}: {side} at code {code} is printed twice")
        try:
            values = float(current) * 1e6, float(unit) * 1e6
        except ValueError:
            raise sim.SimulationError(f"{stem}: {side} at code {code} reads {current!r} and {unit!r}") from None
        if not np.all(np.isfinite(values)):
            raise sim.SimulationError(f"{stem}: {side} at code {code} is not finite")
        found[key] = (values[0] if side == "up" else -values[0], values[1])
    missing = [f"{side} {code}" for code in SPREAD_CODES for side in ("up", "down") if (side, code) not in found]
    if missing:
        raise sim.SimulationError(f"{stem}: no reading of {', '.join(missing)}")
    return found


def dc_run(cells, vdd, temperature, seed):
    """Up and down currents at each spread code for one seed (None: no shift), in uA, with the unit."""
    circuit, shifts = mismatch.vary(cells, dc_top(SPREAD_CODES[0], vdd), seed, only=VARIED)
    stem = "spread_nominal" if seed is None else f"spread_seed{seed}"
    lines = [f"* Pump currents at DC, {'no shift' if seed is None else f'seed {seed}'}",
             f'.include "{sim.environment("SIGNOFF_HEADER")}"', circuit.strip(), *dc_control(vdd), ".end", ""]
    where = sim.folder()
    (where / f"{stem}.sp").write_text("\n".join(lines))
    with sim.core_slot():
        log, code, cpu = sim.ngspice(where, stem, sim.MINUTES, slot=False)
    sim.CPU[stem] = cpu
    if code is None or code:
        raise sim.SimulationError(f"{stem}: ngspice {'ran over its time' if code is None else f'exited with {code}'}")
    trouble = sim.troubles(log)
    if trouble:
        raise sim.SimulationError(f"{stem}: {trouble[0].strip()}; see {where / stem}.log")
    sim.check_temperature(where / f"{stem}.log", temperature)
    varied = sum(1 for path in shifts if re.match(VARIED, path))
    return readings(log, stem), varied, cpu


def spread(vdd, temperature):
    """Three sigma of the up and down currents' spread over SEEDS at the spread codes, in percent."""
    cells = mismatch.subcircuits(Path(sim.environment("SIGNOFF_NETLIST")).read_text())
    nominal, varied, _ = dc_run(cells, vdd, temperature, None)
    print(f"spread at DC, VCTRL at VMID, {len(SEEDS)} seeds, {varied} devices of the bias and pump varied, "
          f"{mismatch.SIGMA_ONE_FIN * 1e3:g} mV on one fin", flush=True)
    names = [(side, code) for code in SPREAD_CODES for side in ("up", "down")]
    print("no shift: " + ", ".join(f"{side} {code} {nominal[side, code][0]:.4f} uA" for side, code in names)
          + f", unit {nominal[names[0]][1]:.4f} uA", flush=True)

    # Run the seeds two at a time
    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        runs = list(pool.map(lambda seed: dc_run(cells, vdd, temperature, seed), SEEDS))
    cpu = 0.0
    for seed, (found, _, seconds) in zip(SEEDS, runs):
        cpu += seconds
        print(f"seed {seed}: " + ", ".join(f"{side} {code} {found[side, code][0]:.4f}" for side, code in names)
              + f" uA, unit {found[names[0]][1]:.4f} uA", flush=True)

    samples = {f"{side} {code}": [found[side, code][0] for found, _, _ in runs] for side, code in names}
    worst, sigmas = measure.current_spread_pct(samples, {f"{side} {code}": nominal[side, code][0] for side, code in names})
    units = [found[names[0]][1] for found, _, _ in runs]
    unit_sigma = measure.current_spread_pct({"unit": units}, {"unit": nominal[names[0]][1]})[1]["unit"]
    for name, sigma in sigmas.items():
        print(f"sigma of {name}: {sigma:.3f} %", flush=True)
    print(f"sigma of the unit: {unit_sigma:.3f} %; three sigma, worst of the four: {worst:.3f} %; "
          f"{cpu + sim.CPU['spread_nominal']:.1f} s of ngspice CPU", flush=True)
    return worst


def main():
    step = sim.switch("DURIX_PUMP_STEP", STEP)
    name, vdd, temperature, params = sim.corner()
    if "rscale" not in params:
        raise sim.SimulationError("SIGNOFF_RSCALE is not set, so R1 is unknown")
    print(f"pump bench at {name}: {vdd} V, {temperature} C, codes {list(CODES)}, {step * 1e12:g} ps maximum step",
          flush=True)

    # Measure both currents at each code and control voltage
    results = {(code, offset): currents(code, vdd, vdd / 2 + offset, step) for code in CODES for offset in OFFSETS}
    mismatch = max(200 * abs(up - down) / (up + down) for up, down, _ in results.values())

    # Compare the currents at VMID with code x unit
    measured, expected = [], []
    for code in CODES:
        up, down, unit = results[code, 0.0]
        print(f"code {code}: up {up:.3f} uA, down {down:.3f} uA against {code} x {unit:.4f} uA = {code * unit:.3f} uA",
              flush=True)
        measured += [up, down]
        expected += [code * unit, code * unit]
    up, down, ipump = results[R1_CODE, 0.0]
    icp_r1 = (up + down) / 2 * 1e-6 * R1_OHMS * params["rscale"] * 1e3

    # Measure the leakage with the pump tri-stated
    print("running the DC sweep with EN low", flush=True)
    leak = leakage(vdd)

    # Measure the spread from mismatch
    spread_pct = None
    if name == SPREAD_CORNER:
        spread_pct = spread(vdd, temperature)
    else:
        print(f"the spread from mismatch is measured at {SPREAD_CORNER} only", flush=True)
    print(f"ngspice CPU time {sim.cpu_total():.0f} s", flush=True)

    sim.report("up_ua", up)
    sim.report("down_ua", down)
    sim.report("mismatch_pct", mismatch)
    sim.report("current_error_pct", measure.worst_error_pct(measured, expected))
    sim.report("icp_r1_mv", icp_r1)
    sim.report("leakage_na", leak)
    sim.report("ipump_ua", ipump)
    if spread_pct is not None:
        sim.report("icp_spread_3sigma_pct", spread_pct)


if __name__ == "__main__":
    sim.serve(main, "pump")
