#!/usr/bin/env python3
"""Phase spacing bench"""

import resource
from pathlib import Path

import numpy as np

from durix import measure, mismatch, sim, tuning

TARGET_GHZ = 4.0
PHASES = 8
SEEDS = tuple(range(101, 141))
MAX_STEP = 2e-12
START = 3e-9
SETTLE = 0.75e-9
CYCLES = 4
# Bias and V-to-I mismatch stretch the free-running period by up to about a quarter
SLOWEST = 1.4
WIRE_LOADS = [f"cwire_ph{phase} ph{phase} 0 {{wire}}" for phase in range(PHASES)]
LEVELS = ["ring.sp"]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def library():
    """Every subcircuit that the bench can call: the corner's cells and the hand-written levels."""
    texts = [Path(sim.environment("SIGNOFF_NETLIST")).read_text()]
    texts += [(sim.ROOT / "spice" / level).read_text() for level in LEVELS]
    return mismatch.subcircuits("\n".join(texts))


def top(band, vtune):
    """Bias, ring, taps and phase buffers at a fixed band and VTUNE, each phase loaded by 6 fF and its wire."""
    bands = ["{vdd}" if bit < band else "0" for bit in range(tuning.BITS)]
    return tuning.fixture(f"{vtune:.6f}", bands) + WIRE_LOADS


def deck(circuit, title):
    """A deck of the corner's header and the varied copies, without the plain cells, which nothing calls."""
    lines = [f"* {title}", f'.include "{sim.environment("SIGNOFF_HEADER")}"', circuit.strip(), ".end", ""]
    return "\n".join(lines)


def start_state(cells, band, vtune, step):
    """Node voltages of the nominal ring after START, from the operating point with one ring pair held apart.

    The bias's reference starts from its operating point, since from uic its starving current needs
    about 60 ns to come up.
    """
    circuit, shifts = mismatch.vary(cells, top(band, vtune), None)
    body = [circuit, ".ic v(xring.n0)=0 v(xring.n4)={vdd}",
            tuning.RING_NODESET,
            f".tran {step:.3e} {START:.3e} 0 {step:.3e}"]
    data = sim.run(deck("\n".join(body), "Nominal ring for the start state"), "nominal", ["all"])

    # Keep the nodes of the circuit, not device internals, currents or sources. VDD stays, because with uic
    # a capacitor to VDD (the V-to-I's filter) starts from the node voltages given, the others at 0 V.
    sources = {"tunesource"} | {f"bandsource{bit}" for bit in range(tuning.BITS)}
    state = {name: float(values[-1]) for name, values in data.items()
             if name != "time" and "#" not in name and name not in sources}
    if "xring.n0" not in state or "ph0" not in state:
        raise sim.SimulationError("nominal: the ring's nodes are missing from the saved vectors")
    return state, len(shifts)


def seed_run(cells, band, vtune, state, seed, step, only=None):
    """Spacing errors of one seed, in seconds, and the largest threshold shift that it drew."""
    circuit, shifts = mismatch.vary(cells, top(band, vtune), seed, only=only)
    stop = SETTLE + (CYCLES + 1.5) * SLOWEST / (TARGET_GHZ * 1e9)
    conditions = " ".join(f"v({name})={value:.6f}" for name, value in sorted(state.items()))
    body = [circuit, f".ic {conditions}", f".save {' '.join(f'v(ph{phase})' for phase in range(PHASES))}",
            f".tran {step:.3e} {stop:.3e} 0 {step:.3e} uic"]
    phases = [f"v(ph{phase})" for phase in range(PHASES)]
    data = sim.run(deck("\n".join(body), f"Ring and phase buffers, seed {seed}"), f"seed{seed}", phases)

    # Take each phase's rising edges at half the supply after the ring settles
    _, vdd, _, _ = sim.corner()
    time = data["time"]
    kept = np.concatenate([[True], np.diff(time) > 0])
    edges = []
    for name in phases:
        rises = measure.crossings(time[kept], data[name][kept], vdd / 2, "rise")
        edges.append(rises[rises > SETTLE])
    try:
        errors = measure.phase_spacing_errors(edges, CYCLES)
    except ValueError as error:
        raise sim.SimulationError(f"seed {seed}: {error}") from None
    period = (edges[0][CYCLES] - edges[0][0]) / CYCLES
    largest = max(abs(value) for value, _ in shifts.values())
    return errors, period, largest


def main():
    corner, vdd, temp, params = sim.corner()
    step = sim.switch("DURIX_PHASES_STEP", MAX_STEP)
    only = sim.switch("DURIX_PHASES_ONLY", None, str)
    print(f"phases bench at {corner}: VDD {vdd} V, {temp} C, wire {params.get('wire')}, "
          f"{len(SEEDS)} seeds, {step * 1e12:.2f} ps maximum step", flush=True)

    # Find the band and VTUNE for the target
    band, vtune = tuning.preset(TARGET_GHZ, step=step)
    print(f"preset band {band}, VTUNE {vtune:.4f} V for {TARGET_GHZ} GHz ({cpu_seconds():.0f} s CPU so far)", flush=True)

    # Run the nominal ring once for the start state
    cells = library()
    state, devices = start_state(cells, band, vtune, step)
    print(f"start state: {len(state)} nodes after {START * 1e9:.1f} ns, {devices} devices varied in each seed", flush=True)
    if only:
        print(f"only devices whose path matches {only!r} are varied", flush=True)

    # Run every seed from the start state
    rows, periods = [], []
    for seed in SEEDS:
        errors, period, largest = seed_run(cells, band, vtune, state, seed, step, only)
        rows.append(errors)
        periods.append(period)
        worst = np.max(np.abs(errors)) * 1e12
        print(f"seed {seed}: period {period * 1e12:.2f} ps, worst spacing error {worst:.3f} ps, "
              f"largest shift {largest * 1e3:.1f} mV ({cpu_seconds():.0f} s CPU so far)", flush=True)

    # Scale each seed to the target period. Bias and V-to-I mismatch move the free-running ring by up to
    # a fifth, which the loop would take out, and the spacing errors of a starved ring follow its period.
    raw = np.array(rows)
    periods = np.array(periods)
    table = raw * (1 / (TARGET_GHZ * 1e9) / periods)[:, None]

    # Keep every seed's spacing errors for the report
    header = "seed,period_ps," + ",".join(f"ph{phase}_ph{(phase + 1) % PHASES}_ps" for phase in range(PHASES))
    np.savetxt(sim.folder() / "spacing.csv", np.c_[SEEDS, periods * 1e12, raw * 1e12], delimiter=",", header=header,
               comments="", fmt=["%d", "%.3f"] + ["%.4f"] * PHASES)
    mean, sigma = table.mean(axis=0) * 1e12, table.std(axis=0, ddof=1) * 1e12
    print(f"spacing errors scaled to {TARGET_GHZ} GHz", flush=True)
    print("spacing   mean ps   sigma ps   |mean| + 3 sigma ps", flush=True)
    for phase in range(PHASES):
        print(f"PH{phase}-PH{(phase + 1) % PHASES}   {mean[phase]:7.3f}   {sigma[phase]:8.3f}   "
              f"{abs(mean[phase]) + 3 * sigma[phase]:8.3f}", flush=True)

    worst, systematic, spread = measure.spacing_statistics(table)
    sim.report("band", band)
    sim.report("vtune", vtune)
    sim.report("period_min_ps", periods.min() * 1e12)
    sim.report("period_max_ps", periods.max() * 1e12)
    sim.report("unscaled_3sigma_ps", measure.spacing_statistics(raw)[0] * 1e12)
    sim.report("systematic_ps", systematic * 1e12)
    sim.report("sigma_max_ps", spread * 1e12)
    sim.report("spacing_3sigma_ps", worst * 1e12)
    sim.report("cpu_s", cpu_seconds())


if __name__ == "__main__":
    sim.serve(main, "phases")
