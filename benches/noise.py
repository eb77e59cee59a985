#!/usr/bin/env python3
"""Loop jitter estimate"""

import re
from pathlib import Path

import numpy as np

from benches import ring_noise
from durix import edges, measure, model, noise, sensitivity, sim

LEVELS = ["ring.sp", "divider.sp"]
TARGET_GHZ = 4.0
N = 16
REF_HZ = model.REF_HZ
PERIOD = 1 / REF_HZ
CARRIER = N * REF_HZ
LOW, HIGH = 1e4, 125e6
DELAY = PERIOD / 2
WHITE_HZ = 1e9
SWEEP = "dec 5 1k 10g"

# Front end run with REF and FB in phase, measured on its second edge, whose reset ends within 150 ps
FIRST = 1e-9
EDGE = 20e-12
TAIL = 0.5e-9

# The ring's tuning runs and the front end run take 2 ps. Halving it (make noise-halfstep at ss) moved
# jitter_ps by 0.012 ps, ring_jitter_ps by 0.019 ps and each share by under 2 %. The kicks read phase and
# keep 1 ps, and the divider, whose prescaler holds dynamic nodes, keeps 1.5 ps.
STEP = 2e-12
DIVIDER_STEP = 1.5e-12

# Blocks by the top instance of a device, all else being the testbench
BLOCKS = {"ref_buffer": ("xref",), "pfd": ("xpfd", "xlate"), "pump": ("xpump",), "bias": ("xbias",),
          "filter": ("xfilter",), "divider": ("xtap", "xdiv")}
SHARES = ("ring", "bias", "pump", "filter", "ref_buffer", "pfd", "divider")
CODE = N


def block(device):
    """Block of a device named as ngspice's noise output names it (n.xpfd.nm5), or bench."""
    path = device.split(".")[1:-1]
    for name, prefixes in BLOCKS.items():
        if path and path[0].startswith(prefixes):
            return name
    return "bench"


def library(levels=()):
    """Subcircuits of the cells under test and of the hand-written levels."""
    text = Path(sim.environment("SIGNOFF_NETLIST")).read_text()
    text += "".join((sim.ROOT / "spice" / level).read_text() for level in levels)
    return edges.subcircuits(text)


def block_noise(table):
    """{block: noise power density} summed over each block's devices, gate shot noise left out."""
    powers = {}
    for device, (total, _, _) in table.items():
        name = block(device)
        powers[name] = powers.get(name, 0.0) + total ** 2
    return powers


# Pump and filter at their operating points

def pump_deck(state):
    """Bias and pump at DC with UP and DN both on or both off, and .noise of the current into VCTRL."""
    on = state == "on"
    levels = {"up": on, "upb": not on, "dn": on, "dnb": not on}
    lines = ["vsupply vdd 0 dc {vdd} ac 1",
             "xbias vdd 0 ipump ivtoi iota vmid bias",
             "nvtoi ivtoi ivtoi vdd vdd pmos_lvt nfin=12 l=60n",
             "ren vdd en 100"]
    lines += [f"r{pin} {'vdd' if level else '0'} {pin} 1k" for pin, level in levels.items()]
    lines += [f"ricp{bit} {'vdd' if (CODE >> bit) & 1 else '0'} icp{bit} 1k" for bit in range(5)]
    lines += ["xpump up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ipump iota vctrl vdd 0 charge_pump",
              "vsense vctrl 0 dc {vdd/2}",
              "hcurrent current 0 vsense 1",
              f".noise v(current) vsupply {SWEEP} 1"]
    return sim.deck("\n".join(lines), f"Pump noise into VCTRL, both currents {state}")


def filter_deck():
    """The loop filter with HOLD low, VCTRL fed only by the pump's high impedance, and .noise at VTUNE."""
    lines = ["vsupply vdd 0 dc {vdd} ac 1",
             "vmid vmid 0 dc {vdd/2}",
             "rhold 0 hold 1k",
             "xfilter vctrl vtune hold vdd 0 loop_filter",
             # Give VCTRL a DC path without noise, since the pump's own output carries almost no current
             "rkeep vctrl vmid 1e12 noisy=0",
             f".noise v(vtune) vsupply {SWEEP} 1"]
    return sim.deck("\n".join(lines), "Filter noise at VTUNE")


def white_level(frequency, power):
    return float(power[int(np.argmin(np.abs(np.log(frequency / WHITE_HZ))))])


# Edge timing

def front_circuit():
    """Reference buffer, PFD, LATE sampler, bias and pump at code N, each loaded by its next stage."""
    lines = ["vsupply vdd 0 dc {vdd} ac 1",
             "xref refclk ref vdd 0 ref_buffer",
             "xpfd ref fb rst up upb dn dnb vdd 0 pfd",
             "rrst 0 rst 100",
             "xlate ref up dn late vdd 0 late_sampler",
             "nlatep late_load late vdd vdd pmos_lvt nfin=2 l=20n",
             "nlaten late_load late 0 0 nmos_lvt nfin=2 l=20n",
             "xbias vdd 0 ipump ivtoi iota vmid bias",
             "nvtoi ivtoi ivtoi vdd vdd pmos_lvt nfin=12 l=60n",
             "ren vdd en 100"]
    lines += [f"ricp{bit} {'vdd' if (CODE >> bit) & 1 else '0'} icp{bit} 1k" for bit in range(5)]
    lines.append("xpump up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ipump iota vctrl vdd 0 charge_pump")
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in ("refclk", "ref", "fb", "rst", "up", "upb", "dn", "dnb", "late",
                                                          "late_load", "ipump", "iota")]
    return lines


def front_sources():
    rises = FIRST + PERIOD * np.arange(3)
    return (sim.clock("ref", "refclk", rises, PERIOD, EDGE) + sim.clock("fb", "fb", rises, PERIOD, EDGE)
            + ["vctrl vctrl 0 dc {vdd/2}"])


def divider_circuit():
    """One divider at N fed through its tap buffer, as the model bench measures it, and its clock source.

    The run ends after the second FB edge, which comes one division after the first.
    """
    stop = model.DIVIDER_RELEASE + model.divider_cycles((N,), 1) / (TARGET_GHZ * 1e9)
    text = model.divider_bench(TARGET_GHZ * 1e9, (N,), model.DIVIDER_RELEASE, stop, DIVIDER_STEP)
    lines = [line for line in text.split("\n") if not line.startswith(".tran")]
    sources = [line for line in lines if line.lower().startswith(("vclk", "vrst", "rclk", "rrst"))]
    circuit = ["vsupply vdd 0 dc {vdd} ac 1"] + [line for line in lines if line not in sources
                                                 and not line.lower().startswith("vsup")]
    return circuit, sources, stop


def transient(circuit, sources, nets, stop, step, stem, title, levels=()):
    """Node voltages and both-edge crossings of every net from one transient."""
    _, vdd, _, _ = sim.corner()
    body = "\n".join(circuit + sources + [f".tran {step:.3e} {stop:.6e} 0 {step:.3e}"])
    data = sim.run(sim.deck(body, title, levels=levels), stem, [f"v({net})" for net in nets])
    kept = np.concatenate([[True], np.diff(data["time"]) > 0])
    time = data["time"][kept]
    volts = {net: data[f"v({net})"][kept] for net in nets}
    crossings = {net: measure.crossings(time, values, vdd / 2, "both") for net, values in volts.items()}
    return time, volts, {net: times for net, times in crossings.items() if times.size}


def crossing_after(crossings, volts, time, net, after, edge):
    """First crossing of net after `after` on a rising or falling edge."""
    if net not in crossings:
        raise sim.SimulationError(f"{net} never switches")
    for moment in crossings[net][crossings[net] > after]:
        slope = np.interp(moment + 0.5e-12, time, volts[net]) - np.interp(moment - 0.5e-12, time, volts[net])
        if (slope > 0) == (edge == "rise"):
            return float(moment)
    raise sim.SimulationError(f"{net} has no {edge} after {after * 1e9:.3f} ns")


def node_noise(circuit, time, volts, net, moment, stem, levels):
    """(frequency, {block: current power density}, charge current, window) of one net at its crossing."""
    _, vdd, _, _ = sim.corner()
    held = {name: float(np.interp(moment, time, values)) for name, values in volts.items()}
    slew = abs(np.interp(moment + 0.5e-12, time, volts[net]) - np.interp(moment - 0.5e-12, time, volts[net])) / 1e-12
    if slew <= 0:
        raise sim.SimulationError(f"{net} does not move at its crossing")
    deck = edges.hold_deck("\n".join(circuit), held, net, f"Edge noise of {net}", levels, SWEEP)
    names, table = sensitivity.run_noise(deck, stem, before=["op", "print vsense#branch"])
    log = (sim.folder() / f"{stem}.log").read_text()
    found = re.search(r"vsense#branch\s*=\s*(\S+)", log)
    if not found:
        raise sim.SimulationError(f"{stem}: the log holds no charging current")
    frequency, devices = sensitivity.device_noise(names, table)
    return frequency, block_noise(devices), float(found.group(1)), vdd / 2 / slew


def edge_noise(circuit, time, volts, chains, stem, levels=()):
    """{block: timing error density below REF_HZ / 2} summed over every net of the chains."""
    total, frequency = {}, None
    for index, (net, moment) in enumerate(sorted({item for chain in chains for item in chain}, key=lambda item: item[1])):
        frequency, powers, current, window = node_noise(circuit, time, volts, net, moment, f"{stem}{index}", levels)
        parts = []
        for name, power in powers.items():
            if name == "bench" or not np.any(power > 0):
                continue
            grid, density = edges.edge_density(frequency, np.sqrt(power), current, window, REF_HZ)
            total[name] = total.get(name, 0.0) + density
            parts.append(f"{name} {np.sqrt(density[-1] * REF_HZ / 2) * 1e15:.1f}")
        print(f"  {net:28s} at {moment * 1e9:8.4f} ns: charging {abs(current) * 1e6:7.2f} uA over {window * 1e12:5.1f} ps; "
              f"white part per edge, fs rms: {', '.join(parts) or 'none'}", flush=True)
    return grid, total


def chain_text(chain):
    return " > ".join(net for net, _ in chain)


def main():
    corner, vdd, temp, params = sim.corner()
    rscale, cscale = params.get("rscale", 1.0), params.get("cscale", 1.0)
    print(f"noise bench at {corner}: VDD {vdd} V, {temp} C, rscale {rscale}, cscale {cscale}, N = {N}, "
          f"{CARRIER / 1e9:.1f} GHz", flush=True)
    print("every figure below is an estimate from device noise and simulated sensitivities, on the schematic, with "
          "BSIM-CMG's default flicker coefficients because the kit's model cards carry none", flush=True)

    # Tune, kick and freeze the ring
    step = sim.switch("DURIX_NOISE_STEP", STEP)
    ring = sensitivity.ring_run(TARGET_GHZ, vdd, step)
    print(f"  CPU so far {sim.cpu_total():.0f} s", flush=True)

    # Give the ring's line of the budget from the same run
    ring_noise.budget_jitter(ring)

    # Fit the loop at this corner
    pump = model.measure_pump((CODE,), stem="noise_pump_dc")
    unit_up, unit_down, apart = model.fit_pump(pump["up"], pump["down"])
    icp = CODE * (unit_up + unit_down) / 2
    r1, c1, c2, r3, c3 = model.filter_values(rscale, cscale)
    loop = noise.Loop(icp, r1, c1, c2, r3, c3, ring.kvco, N, DELAY)
    bandwidth, margin = loop.figures()
    print(f"loop at {corner}: Icp {icp * 1e6:.2f} uA (code {CODE}, up and down {apart:+.2f} % apart), R1 {r1 / 1e3:.2f} k, "
          f"C1 {c1 * 1e12:.2f} p, C2 {c2 * 1e12:.3f} p, R3 {r3 / 1e3:.2f} k, C3 {c3 * 1e12:.3f} p, Kvco "
          f"{ring.kvco / 1e9:.3f} GHz/V, N {N}, delay {DELAY * 1e9:.1f} ns: bandwidth {bandwidth / 1e6:.2f} MHz, "
          f"margin {margin:.1f} deg", flush=True)
    sim.report("loop_bandwidth_mhz", bandwidth / 1e6)
    sim.report("loop_margin_deg", margin)

    # Run the front end in phase and trace its edges
    cells = library()
    circuit = front_circuit()
    devices, nets = edges.flatten("\n".join(circuit + front_sources()), cells)
    print(f"front end run: {len(nets)} nets, REF and FB in phase at {REF_HZ / 1e6:.0f} MHz", flush=True)
    time, volts, crossings = transient(circuit, front_sources(), nets, FIRST + PERIOD + TAIL, step, "noise_front",
                                       "Reference buffer, PFD and pump in phase")
    start = FIRST + PERIOD - EDGE
    up_on = crossing_after(crossings, volts, time, "xpump.upon", start, "fall")
    dn_on = crossing_after(crossings, volts, time, "xpump.dnon", start, "rise")
    up_off = crossing_after(crossings, volts, time, "xpump.upon", up_on, "rise")
    dn_off = crossing_after(crossings, volts, time, "xpump.dnon", dn_on, "fall")
    up_width = measure.pulse_width(time, volts["up"], vdd / 2, start, start + PERIOD / 4)
    dn_width = measure.pulse_width(time, volts["dn"], vdd / 2, start, start + PERIOD / 4)
    duty = edges.on_time(up_width, dn_width) / PERIOD
    print(f"  UP {up_width * 1e12:.1f} ps, DN {dn_width * 1e12:.1f} ps wide: both pump currents flow for "
          f"{duty * 100:.3f} % of the period", flush=True)
    inputs = {"refclk", "fb"}
    chains = [edges.trace(devices, crossings, "xpump.upon", up_on, inputs),
              edges.trace(devices, crossings, "xpump.dnon", dn_on, inputs)]
    releases = [edges.trace(devices, crossings, "xpump.upon", up_off, inputs),
                edges.trace(devices, crossings, "xpump.dnon", dn_off, inputs)]

    # Drop what both releases share: the reset path moves UP and DN together
    shared = set(releases[0]) & set(releases[1])
    chains += [[item for item in chain if item not in shared] for chain in releases]
    for label, chain in zip(("UP on", "DN on", "UP off", "DN off"), chains):
        print(f"  {label}: {chain_text(chain)}", flush=True)
    print(f"  CPU so far {sim.cpu_total():.0f} s", flush=True)
    print("front end edges, frozen at each crossing:", flush=True)
    grid, front = edge_noise(circuit, time, volts, chains, "noise_edge")

    # Run the divider and trace its FB edge
    circuit, sources, stop = divider_circuit()
    devices, nets = edges.flatten("\n".join(circuit + sources), library(["divider.sp"]))
    print(f"divider run: N = {N} at {TARGET_GHZ} GHz through its tap buffer, {len(nets)} nets", flush=True)
    time, volts, crossings = transient(circuit, sources, nets, stop, DIVIDER_STEP, "noise_divider",
                                       "Divider and tap buffer", ["divider.sp"])
    fb = f"fb{N}"
    rises = [moment for moment in crossings.get(fb, []) if np.interp(moment + 1e-12, time, volts[fb]) > vdd / 2]
    if len(rises) < 2:
        raise sim.SimulationError(f"FB rose {len(rises)} times after release")
    chain = edges.trace(devices, crossings, fb, rises[-1], {f"in{N}"})
    print(f"  FB: {chain_text(chain)}", flush=True)
    print("divider edges, frozen at each crossing:", flush=True)
    _, divider = edge_noise(circuit, time, volts, [chain], "noise_fb", ["divider.sp"])
    print(f"  CPU so far {sim.cpu_total():.0f} s", flush=True)

    # Run the pump and filter at their operating points
    states = {}
    for state in ("on", "off"):
        frequency, table = sensitivity.device_noise(*sensitivity.run_noise(pump_deck(state), f"noise_pump_{state}"))
        states[state] = block_noise(table)
        at = int(np.argmin(np.abs(np.log(frequency / 1e7))))
        largest = sorted(table, key=lambda device: -table[device][0][at])[:4]
        print(f"  pump {state}: {np.sqrt(states[state]['pump'][at]) * 1e12:.3g} pA/sqrt(Hz) into VCTRL at 10 MHz, "
              f"largest " + ", ".join(f"{device} {table[device][0][at] * 1e12:.3g}" for device in largest), flush=True)
    pump_frequency = frequency
    frequency, table = sensitivity.device_noise(*sensitivity.run_noise(filter_deck(), "noise_filter"))
    filter_frequency = frequency
    filter_power = block_noise(table)["filter"]
    at = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    for device in sorted(table):
        print(f"  filter {device:24s} {table[device][0][at] * 1e9:.3g} nV/sqrt(Hz) at VTUNE, 1 MHz", flush=True)

    # Gather every source as output phase noise
    band = noise.band_grid(LOW, HIGH, 241)
    phase = {}
    ring_part = ring.psd(sensitivity.GROUPS)[0]
    phase["ring"] = noise.output_phase("oscillator", band, noise.on_grid(ring.frequency, ring_part, band), loop, CARRIER)
    bias_ring = noise.output_phase("oscillator", band, noise.on_grid(ring.frequency, ring.psd(["bias"])[0], band), loop,
                                   CARRIER)
    groups = {name: noise.output_phase("oscillator", band, noise.on_grid(ring.frequency, ring.psd([name])[0], band), loop,
                                       CARRIER) for name in sensitivity.GROUPS}
    pump_sources = {}
    for name in ("pump", "bias"):
        on, off = states["on"][name], states["off"][name]
        current = (edges.gated(on, duty, white_level(pump_frequency, on))
                   + edges.gated(off, 1 - duty, white_level(pump_frequency, off)))
        pump_sources[name] = noise.output_phase("pump", band, noise.on_grid(pump_frequency, current, band), loop, CARRIER)
    phase["pump"] = pump_sources["pump"]
    phase["bias"] = bias_ring + pump_sources["bias"]
    phase["filter"] = noise.output_phase("tune", band, noise.on_grid(filter_frequency, filter_power, band), loop, CARRIER)
    for name in ("ref_buffer", "pfd", "pump"):
        if name not in front:
            raise sim.SimulationError(f"no node of the {name} lies on the traced front end edges")
    if "divider" not in divider:
        raise sim.SimulationError("no node of the divider lies on the traced FB edge")
    edge_phase = {}
    for found in (front, divider):
        for name, density in found.items():
            part = noise.output_phase("timing", band, noise.on_grid(grid, density, band), loop, CARRIER)
            edge_phase[name] = edge_phase.get(name, 0.0) + part
    for name, part in edge_phase.items():
        phase[name] = phase.get(name, 0.0) + part
    pump_edges = noise.rms_jitter(band, edge_phase["pump"], CARRIER, LOW, HIGH)

    # Integrate and report
    total = sum(phase.values())
    jitter = noise.rms_jitter(band, total, CARRIER, LOW, HIGH)
    print(f"jitter estimate, {LOW / 1e3:.0f} kHz to {HIGH / 1e6:.0f} MHz at {CARRIER / 1e9:.1f} GHz, {corner}: "
          f"{jitter * 1e12:.3f} ps rms (device noise and simulated sensitivities, BSIM-CMG default flicker "
          f"coefficients)", flush=True)
    sim.report("jitter_ps", jitter * 1e12)
    print("source      jitter ps (estimate)", flush=True)
    for name in SHARES:
        share = noise.rms_jitter(band, phase[name], CARRIER, LOW, HIGH)
        print(f"{name:10s}  {share * 1e12:.3f}", flush=True)
        sim.report(f"jitter_{name}_ps", share * 1e12)
    print(f"  bias through the V-to-I {noise.rms_jitter(band, bias_ring, CARRIER, LOW, HIGH) * 1e12:.3f} ps, through the "
          f"pump {noise.rms_jitter(band, pump_sources['bias'], CARRIER, LOW, HIGH) * 1e12:.3f} ps; pump switch edges "
          f"{pump_edges * 1e12:.3f} ps of the pump's share", flush=True)
    print("  ring by group: " + ", ".join(f"{name} {noise.rms_jitter(band, part, CARRIER, LOW, HIGH) * 1e12:.3f} ps"
                                          for name, part in groups.items()), flush=True)
    at = int(np.argmin(np.abs(np.log(band / 1e6))))
    print(f"phase noise after the loop at {band[at] / 1e6:.2f} MHz: {noise.ssb_dbc(total[at]):.1f} dBc/Hz", flush=True)

    # Keep the phase noise by source for the plot
    columns = [band] + [noise.ssb_dbc(np.maximum(total, 1e-300))] + [noise.ssb_dbc(np.maximum(phase[name], 1e-300))
                                                                     for name in SHARES]
    record = sim.folder() / "phase_noise.csv"
    np.savetxt(record, np.column_stack(columns), delimiter=",", fmt="%.6g",
               header=",".join(["offset_hz", "total"] + list(SHARES)), comments="")
    print(f"phase noise by source written to {record}", flush=True)
    print(f"CPU time of the simulations: {sim.cpu_total():.0f} s", flush=True)


if __name__ == "__main__":
    sim.serve(main, "noise")
