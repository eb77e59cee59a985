#!/usr/bin/env python3
"""HOLD restart from the rails"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from durix import measure, sim, tuning

LEVELS = ["ring.sp"]
BAND = 8
RATIO = 12
EDGE = 20e-12

# CI counts the first search window from each rail at 3 ps, about a tenth of a ring stage's delay in band 8,
# which still times every PH0 edge. make hold-restart-long counts the first two windows at 2 ps.
STEP = 3e-12
WINDOWS = 1

# The ring starts from the operating point with two of its nodes held apart, and runs for one reference
# cycle before HOLD rises
HOLD_AT = 4e-9

# Controller timing: each search step is one cycle of DIV_RST, SETTLE_CYCLES for the divider and a count
# of WINDOW_CYCLES, and the first step starts at the REF edge that raises HOLD
REF_PERIOD = 4e-9
SETTLE_CYCLES = 4
WINDOW_CYCLES = 32
STEP_CYCLES = 1 + SETTLE_CYCLES + WINDOW_CYCLES
SEARCH_STEPS = tuple(range(WINDOWS))

# Starting points of VCTRL, C1 and VTUNE
RAILS = {"rail_low": lambda vdd: 0.0, "rail_high": lambda vdd: vdd}
REFERENCE = "ideal"

# A gap between PH0 edges of more than this many median periods means the ring stopped in the window
STOPPED = 3.0

# The reference ring is steady, so its count is its frequency times a window, measured over a shorter run.
# Its two halves must agree to a twentieth of a count.
IDEAL_FROM = 8e-9
IDEAL_STOP = 48e-9
STEADY = 0.05


def search_windows(hold, steps=SEARCH_STEPS):
    """(step, open, close) of each search step's count window, for HOLD rising at `hold`."""
    hold = float(hold)
    if not np.isfinite(hold):
        raise ValueError("the HOLD edge is not finite")
    if not steps:
        raise ValueError("no search step is asked for")
    result = []
    for step in steps:
        if isinstance(step, bool) or not isinstance(step, int) or step < 0:
            raise ValueError(f"search step {step!r} is not a step number")
        opening = hold + (step * STEP_CYCLES + 1 + SETTLE_CYCLES) * REF_PERIOD
        result.append((step, opening, opening + WINDOW_CYCLES * REF_PERIOD))
    return result


def hold_edge(time, hold, level):
    """Time of the one rising edge of HOLD."""
    edges = measure.crossings(time, hold, level, "rise")
    if edges.size != 1:
        raise sim.SimulationError(f"HOLD made {edges.size} rising edges, not one")
    return float(edges[0])


def window_counts(time, ph0, level, windows, ratio=RATIO):
    """{step: PH0 rising edges in [open, close) divided by ratio}, which stands for the controller's FB count.

    A window outside the waveform, or one in which the ring stopped, fails.
    """
    time, ph0 = measure._waveform(time, ph0, "ph0")
    ratio = measure._count(ratio, "ratio", 1)
    if not windows:
        raise ValueError("there is no window to count")
    edges = measure.crossings(time, ph0, level, "rise")
    counts = {}
    for step, opening, closing in windows:
        if opening < time[0] or closing > time[-1]:
            raise ValueError(f"step {step}: its window {opening * 1e9:.1f} to {closing * 1e9:.1f} ns lies outside "
                             f"the waveform's {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")
        inside = edges[(edges >= opening) & (edges < closing)]
        if inside.size < 2:
            raise ValueError(f"step {step}: {inside.size} PH0 edges in the window, the ring is not running")
        gaps = np.diff(np.concatenate([[opening], inside, [closing]]))
        if gaps.max() > STOPPED * np.median(np.diff(inside)):
            raise ValueError(f"step {step}: PH0 stops for {gaps.max() * 1e9:.2f} ns inside the window")
        counts[step] = inside.size / ratio
    return counts


def ideal_count(time, ph0, level, start, ratio=RATIO):
    """The controller's count of one window from the mean frequency of PH0 after `start`.

    Fails unless both halves of the span give the same count within STEADY.
    """
    time, ph0 = measure._waveform(time, ph0, "ph0")
    ratio = measure._count(ratio, "ratio", 1)
    start = measure._number(start, "start")
    edges = measure.crossings(time, ph0, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 5:
        raise ValueError(f"{edges.size} PH0 edges after {start * 1e9:g} ns, the ring is not running")
    period = np.median(np.diff(edges))
    if max(np.diff(edges).max(), time[-1] - edges[-1]) > STOPPED * period:
        raise ValueError("PH0 stops after it started")

    # Compare the halves, then take the whole span
    window = WINDOW_CYCLES * REF_PERIOD / ratio
    middle = edges.size // 2
    first, second = ((half.size - 1) / (half[-1] - half[0]) * window for half in (edges[:middle + 1], edges[middle:]))
    if abs(first - second) > STEADY:
        raise ValueError(f"PH0 is not steady: {first:.3f} and {second:.3f} counts from the two halves")
    return (edges.size - 1) / (edges[-1] - edges[0]) * window


def worst_miss(counts, reference):
    """(miss, key) of the largest |count - reference count| over keys; both must hold the same keys."""
    if not counts:
        raise ValueError("there is no count to judge")
    if set(counts) != set(reference):
        raise ValueError(f"counts for {sorted(counts)} against references for {sorted(reference)}")
    misses = {}
    for key, value in counts.items():
        value = measure._number(value, f"count {key}")
        misses[key] = abs(value - measure._number(reference[key], f"reference count {key}"))
    key = max(misses, key=misses.get)
    return misses[key], key


def testbench(start, stop, step=STEP):
    """Bias, tri-stated pump, filter and ring in band 8, with the filter started at `start` volts.

    With start None, VTUNE and the pump's output are held at an ideal VDD/2 instead of the filter.
    """
    bandt = " ".join(f"bandt{bit}" for bit in range(tuning.BITS))
    phases = " ".join(f"ph{phase}" for phase in range(8))
    icp = ["hi" if (RATIO >> bit) & 1 else "0" for bit in range(5)]
    lines = [
        "vsup vdd 0 {vdd}",
        "rhi vdd hi 100",
        "xbias vdd 0 ipump ivtoi iota vmid bias",
        f"xpump 0 hi 0 hi 0 {' '.join(icp)} ipump iota vctrl vdd 0 charge_pump",
        "ren vdd ph_en 1k",
        *[f"rband{bit} {'vdd' if bit < BAND else '0'} bandt{bit} 1k" for bit in range(tuning.BITS)],
        f"xring vtune vmid {bandt} ivtoi hold ph_en {phases} ck vdd 0 ring",
        *[f"cload{phase} ph{phase} 0 {tuning.LOAD}" for phase in range(8)],
        "nckp ckload ck vdd vdd pmos_lvt l=20n nfin=2",
        "nckn ckload ck 0 0 nmos_lvt l=20n nfin=2",
    ]
    nets = ["hi", "ipump", "ivtoi", "iota", "vmid", "vctrl", "vtune", "ckload"]
    kick = ".ic v(xring.n0)=0 v(xring.n4)={vdd}"

    if start is None:
        lines += ["videal vtune 0 {vdd/2}", "rideal vtune vctrl 1", "rhold 0 hold 1k"]
    else:
        # Drive HOLD through an inverter, as the controller's flip-flop would
        wave = f"0 {{vdd}} {HOLD_AT:.4e} {{vdd}} {HOLD_AT + EDGE:.4e} 0"
        lines += [
            "xfilter vctrl vtune hold vdd 0 loop_filter",
            f"vhold holdsource 0 PWL({wave})",
            "rhold holdsource holddrive 100",
            "nholdp hold holddrive vdd vdd pmos_lvt nfin=2 l=20n",
            "nholdn hold holddrive 0 0 nmos_lvt nfin=2 l=20n",
        ]
        nets.append("holddrive")

        # Hold the filter at its rail only while the operating point is found; with HOLD low and the
        # pump off, C1 then keeps that charge until HOLD rises
        kick += f" v(vctrl)={start:.4f} v(xfilter.c1top)={start:.4f} v(vtune)={start:.4f}"
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in nets]
    lines += [kick, f".tran {step:.3e} {stop:.6e} 0 {step:.3e}"]
    return "\n".join(lines)


def simulate(name, vdd, stop, step=STEP):
    """Run one deck and return its waveforms."""
    start = None if name == REFERENCE else RAILS[name](vdd)
    title = "Ring at an ideal VDD/2" if start is None else f"HOLD restart from {start:g} V"
    vectors = ["v(ph0)", "v(vtune)"] + ([] if start is None else ["v(hold)"])
    data = sim.run(sim.deck(testbench(start, stop, step), title, levels=LEVELS), f"restart_{name}", vectors)

    # Drop the repeated time points that ngspice writes at source breakpoints
    kept = np.concatenate([[True], np.diff(data["time"]) > 0])
    return {vector: values[kept] for vector, values in data.items()}


def main():
    corner, vdd, temp, params = sim.corner()
    level = vdd / 2
    time_step = sim.switch("DURIX_HOLD_RESTART_STEP", STEP)
    steps = tuple(range(sim.switch("DURIX_HOLD_RESTART_WINDOWS", WINDOWS, int)))
    stop = search_windows(HOLD_AT, steps)[-1][2] + REF_PERIOD / 4
    print(f"hold_restart bench at {corner}: VDD {vdd} V, {temp} C, rscale {params.get('rscale')}, "
          f"cscale {params.get('cscale')}, band {BAND}, counts at N = {RATIO}, {time_step * 1e12:g} ps maximum step",
          flush=True)
    print(f"HOLD rises at {HOLD_AT * 1e9:g} ns, search steps {', '.join(map(str, steps))} counted, "
          f"{stop * 1e9:.0f} ns of transient from each rail and {IDEAL_STOP * 1e9:.0f} ns at the ideal VTUNE",
          flush=True)

    # Run the reference and both rails, two at a time
    lengths = {REFERENCE: IDEAL_STOP, **dict.fromkeys(RAILS, stop)}
    print(f"running {', '.join(lengths)}", flush=True)
    with ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(simulate, name, vdd, length, time_step) for name, length in lengths.items()}
    data = {name: run.result() for name, run in runs.items()}

    # Count the reference ring from its steady frequency
    ideal = data[REFERENCE]
    try:
        expected = ideal_count(ideal["time"], ideal["v(ph0)"], level, IDEAL_FROM)
    except ValueError as error:
        raise sim.SimulationError(f"{REFERENCE}: {error}") from None
    hertz = expected * RATIO / (WINDOW_CYCLES * REF_PERIOD)
    print(f"ideal VTUNE: {expected:.3f} counts a window, {hertz / 1e9:.4f} GHz", flush=True)

    # Count each rail's windows
    counts, tune = {}, {}
    for name in RAILS:
        one = data[name]
        windows = search_windows(hold_edge(one["time"], one["v(hold)"], level), steps)
        try:
            found = window_counts(one["time"], one["v(ph0)"], level, windows)
        except ValueError as error:
            raise sim.SimulationError(f"{name}: {error}") from None
        for step, opening, closing in windows:
            counts[(name, step)] = found[step]
            tune[(name, step)] = measure.mean_between(one["time"], one["v(vtune)"] - level, opening, closing)
    reference = dict.fromkeys(counts, expected)

    print("start      step  window ns     VTUNE - VDD/2 mV  count  miss", flush=True)
    for name, step in counts:
        _, opening, closing = search_windows(0.0, (step,))[0]
        print(f"{name:9s}  {step:4d}  {opening * 1e9:3.0f} to {closing * 1e9:3.0f}  {tune[(name, step)] * 1e3:+16.2f}  "
              f"{counts[(name, step)]:5.2f}  {counts[(name, step)] - expected:+6.3f}", flush=True)
    print(f"window times are from the HOLD edge; ngspice CPU time {sim.cpu_total():.0f} s", flush=True)

    miss, (name, step) = worst_miss(counts, reference)
    print(f"largest miss from {name} in step {step}", flush=True)
    sim.report("count_miss", miss)
    sim.report("ideal_count", expected)


if __name__ == "__main__":
    sim.serve(main, "hold_restart")
