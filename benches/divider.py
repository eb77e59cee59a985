#!/usr/bin/env python3
"""Divider fed by the ring"""

import numpy as np

from durix import measure, sim, tuning

LEVELS = ["ring.sp", "divider.sp"]
RATIOS = range(12, 19)
TARGET_GHZ = 4.5
FASTEST_BAND = 15
PERIODS = 2
# The survey reads frequencies at 2 ps. The releases read only counts, at 3 ps: with that step every N
# divided and woke aligned at ss and ff, as at 2 ps in the CI run of commit 5309d0f (signoff sim of the
# divider bench at ss and ff with DURIX_DIVIDER_STEP=3e-12 on the tree of commit efd4cb0, 15 to 20 % less CPU).
# make divider-halfstep runs the releases at 1.5 ps.
SURVEY_STEP = 2e-12
MAX_STEP = 3e-12
EDGE = 20e-12
RAMP = 100e-12
LOAD = "6f"

# Release timing. Each divider first runs from RUN_FROM, then RST is asserted again for at least one /4
# prescaler cycle (HOLD_CYCLES input periods, and no less than HOLD), so that the judged release starts from
# a divider stopped while it counted, as the controller's search and align states stop it. SETTLE leaves
# at least five input periods of running at 4 GHz between RUN_FROM and that reset, since the ring's first
# edge can come a period after the supply ramp (at 0.07 ns at tt, divider bench on commit 6163e82).
SURVEY_SETTLE = 1e-9
RUN_FROM = 0.2e-9
HOLD_CYCLES = 4
HOLD = 0.4e-9
SETTLE = 2.4e-9
LATENCY = 0.15e-9
SLOW = 0.97
HELD_FROM = 0.5e-9


def codes(n):
    p = -(-n // 4)
    return p, 4 * p - n


def pwl(changes):
    """A PWL text that rises with the supply to the first level and steps to each later one at its time."""
    points = ["0 0", f"{RAMP:.6e} {changes[0][1]}"]
    for (_, before), (time, after) in zip(changes, changes[1:]):
        points += [f"{time:.6e} {before}", f"{time + EDGE:.6e} {after}"]
    return f"PWL({' '.join(points)})"


def logic(bit_levels):
    return [(time, "{vdd}" if level else "0") for time, level in bit_levels]


def testbench(stop, step, resets, bands, vtune):
    """Bias, ring and one divider for each N, with BANDT and VTUNE from sources through a resistor.

    resets maps each N to the (time, level) changes of its RST after the first, which is high from the
    supply ramp; an empty list holds it in reset. bands is a list of (time, band) with the first at 0, and
    vtune a list of (time, volts), or None for the top of the window above VMID.
    """
    phases = " ".join(f"ph{bit}" for bit in range(8))
    bandt = " ".join(f"bandt{bit}" for bit in range(15))

    # Ramp the supply, since the dynamic TSPC nodes leave no DC operating point to find
    lines = ["vsup vdd 0 PWL(0 0 100p {vdd})",
             "xbias vdd 0 ipump ivtoi iota vmid bias",
             # stand-ins for the pump's and the OTA's diode inputs
             "nipump ipump ipump vdd vdd pmos_lvt nfin=2 l=20n",
             "niota iota iota vdd vdd pmos_lvt nfin=2 l=20n"]

    # Drive every level so that it rises with the supply, because a level on an unpowered circuit gave a
    # singular matrix in gmin stepping
    if vtune is None:
        lines.append(f"bvtune vtune_source 0 V = v(vmid) + {tuning.WINDOW} * v(vdd) / {{vdd}}")
    else:
        lines.append(f"vvtune vtune_source 0 {pwl([(time, f'{volts:.6f}') for time, volts in vtune])}")
    lines += ["rvtune vtune_source vtune 1k",
              f"xring vtune vmid {bandt} ivtoi hold ph_en {phases} ck vdd 0 ring",
              "rph_en vdd ph_en 1k",
              "rhold 0 hold 1k"]
    for bit in range(15):
        levels = logic([(time, int(bit < band)) for time, band in bands])
        lines += [f"vbandt{bit} bandt{bit}_source 0 {pwl(levels)}", f"rbandt{bit} bandt{bit}_source bandt{bit} 1k"]

    # Clock the first divider from CK and the others from ideal copies of it, so that the ring carries the
    # load of one divider, as in the PLL, and every divider sees the same clock
    nets = ["ipump", "iota", "ivtoi", "vmid", "vtune", "ck"]
    for index, (n, changes) in enumerate(resets.items()):
        clock = "ck" if index == 0 else f"ck{n}"
        if index:
            lines.append(f"eck{n} ck{n} 0 ck 0 1")
        p, s = codes(n)
        pins = " ".join("vdd" if (code >> bit) & 1 else "0" for code in (p, s) for bit in range(3))
        reset = [(0.0, 1), *changes]
        lines += [f"xdiv{n} {clock} {pins} rst{n} fb{n} vdd 0 divider",
                  f"vrst{n} rst{n}_source 0 {pwl(logic(reset))}",
                  f"rrst{n} rst{n}_source rst{n} 100",
                  # phase detector input as the load on FB
                  f"nfbp{n} fbload{n} fb{n} vdd vdd pmos_lvt nfin=2 l=20n",
                  f"nfbn{n} fbload{n} fb{n} 0 0 nmos_lvt nfin=2 l=20n"]
        nets += [f"rst{n}", f"fb{n}", f"fbload{n}"]

    # Load the phases and the local nets
    lines += [f"cload{bit} ph{bit} 0 {LOAD}" for bit in range(8)]
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in nets]

    # Start VMID at VDD/2, because its 1 pF settles over 5 ns and left the ring 13 % slow at the release, and
    # the bias's reference at its operating point, which it reaches only about 60 ns after a supply ramp
    lines.append(".ic v(vmid)={vdd/2} " + " ".join(f"v({node})={volts:.6f}" for node, volts in tuning.bias_state().items()))
    lines.append(f".tran {step:.3e} {stop:.6e} 0 {step:.3e}")
    return "\n".join(lines)


def edges(stem, deck, ratios):
    """Rising edges of CK and, for each N, of FB and the prescaler output, and the rises and falls of RST."""
    nodes = ["ck"] + [f"{name}{n}" for n in ratios for name in ("fb", "rst", "xdiv")]
    vectors = [f"v({node}.out)" if node.startswith("xdiv") else f"v({node})" for node in nodes]
    data = sim.run(sim.deck(deck, stem, LEVELS), stem, vectors)
    vdd = sim.corner()[1]

    # Drop repeated time points, which ngspice writes when it cuts the step below the printed digits
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    time = data["time"][keep]
    waves = {node: data[vector][keep] for node, vector in zip(nodes, vectors)}
    found = {node: measure.crossings(time, wave, vdd / 2, "rise") for node, wave in waves.items()}
    for n in ratios:
        found[f"rst{n}_fall"] = measure.crossings(time, waves[f"rst{n}"], vdd / 2, "fall")
    found["ck_low"] = measure.crossings(time, waves["ck"], 0.2 * vdd, "rise")
    found["ck_high"] = measure.crossings(time, waves["ck"], 0.8 * vdd, "rise")
    found["stop"] = time[-1]
    return found


# Survey results by (band, VTUNE - VMID)
surveyed = {}


def survey(points, stem):
    """Ring frequency in Hz at each (band, VTUNE - VMID) point, from one transient with a divider held.

    Band 15 at the top of the window joins the first survey, which saves a deck for planning its run.
    """
    vdd = sim.corner()[1]
    wanted = list(points)
    if (FASTEST_BAND, tuning.WINDOW) not in surveyed:
        wanted.append((FASTEST_BAND, tuning.WINDOW))

    # Give each point a short settle and about two and a half periods
    windows = tuning.schedule(wanted, first_settle=SURVEY_SETTLE)
    stop = windows[-1][4]

    bands = [(start, band) for band, _, start, _, _ in windows]
    vtune = [(start, vdd / 2 + offset) for _, offset, start, _, _ in windows]
    held = max(RATIOS)
    deck = testbench(stop, SURVEY_STEP, {held: []}, bands, vtune)
    found = edges(stem, deck, [held])
    for band, offset, _, begin, end in windows:
        inside = found["ck"][(found["ck"] >= begin) & (found["ck"] <= end)]
        if inside.size < 2:
            raise sim.SimulationError(f"{stem}: band {band} at VMID{offset:+.3f} V gave {inside.size} CK edges")
        surveyed[band, offset] = (inside.size - 1) / (inside[-1] - inside[0])
    return {point: surveyed[point] for point in points}


def schedule(hertz, ratios=RATIOS):
    """(N, reset, release, end) for each divider, planned for a ring SLOW times as fast as hertz.

    Each divider runs from RUN_FROM, RST rises again at `reset` and falls at `release`. The longest count
    is released first, and the releases are spread over one input period, so that they meet the clock at
    different phases and stop the running dividers at different points of their counts.
    """
    period = 1 / (SLOW * hertz)
    hold = max(HOLD, HOLD_CYCLES * period)
    order = sorted(ratios, reverse=True)
    segments = []
    for index, n in enumerate(order):
        release = SETTLE + index * period / len(order)
        segments.append((n, release - hold, release, release + (PERIODS * n + 1) * period + LATENCY))
    if min(reset for _, reset, _, _ in segments) <= RUN_FROM:
        raise ValueError(f"a reset of {hold * 1e9:.2f} ns leaves no running time before the releases")
    return segments


def divide(segments, band, vtune, stem, step=MAX_STEP):
    """For each divider: N, input cycles of each FB period, input frequency, (skipped, count) of the wake,
    and FB edges while RST was high."""
    ratios = [n for n, *_ in segments]
    stop = max(end for *_, end in segments)
    resets = {n: [(RUN_FROM, 0), (reset, 1), (release, 0)] for n, reset, release, _ in segments}
    deck = testbench(stop, step, resets, [(0.0, band)], None if vtune is None else [(0.0, vtune)])
    found = edges(stem, deck, ratios)
    clock = found["ck"]

    try:
        check_running(clock, segments)
    except ValueError as error:
        raise sim.SimulationError(f"{stem}: {error}") from None

    # Check that CK swings from rail to rail after the first release, so that no edge is noise at VDD/2
    first = min(release for _, _, release, _ in segments)
    counted = [np.count_nonzero(found[name] > first) for name in ("ck", "ck_low", "ck_high")]
    if max(counted) - min(counted) > 1:
        raise sim.SimulationError(f"{stem}: CK does not swing from rail to rail after the release of RST")

    try:
        return sorted((judge(n, found) for n, *_ in segments), key=lambda result: result[0])
    except ValueError as error:
        raise sim.SimulationError(f"{stem}: {error}") from None


def check_running(clock, segments):
    """Fail unless the ring clocked every divider for a prescaler cycle between RUN_FROM and its reset."""
    for n, reset, _, _ in segments:
        running = np.count_nonzero((clock > RUN_FROM) & (clock < reset))
        if running < HOLD_CYCLES:
            raise ValueError(f"N = {n} saw {running} input edges before its reset, not {HOLD_CYCLES}")


def judge(n, found):
    """N, input cycles of each FB period after its last release, input frequency, (skipped, count) of the
    wake, and FB edges while RST was high (from HELD_FROM on), from the edges of divider N."""
    clock, feedback, prescaler = found["ck"], found[f"fb{n}"], found[f"xdiv{n}"]
    rises, falls, stop = found[f"rst{n}"], found[f"rst{n}_fall"], found["stop"]
    windows = measure.release_windows(rises, falls, stop)
    if len(windows) != 2:
        raise ValueError(f"RST of N = {n} fell {len(windows)} times, not twice")
    release, end = windows[-1]
    held = measure.edges_in_reset(feedback, rises, falls, HELD_FROM, stop).sum()

    # Count the input edges in each FB period after the release
    after = feedback[(feedback > release) & (feedback < end)]
    if after.size < 2:
        ticks = clock[(clock > release) & (clock < end)]
        return n, np.array([], dtype=int), 1 / np.mean(measure.periods(ticks)), None, int(held)
    counts = measure.period_counts(clock, after)
    wake = measure.wake_counts(clock, prescaler, after, release)
    inside = clock[(clock > after[0]) & (clock < after[-1])]
    return n, counts, 1 / np.mean(measure.periods(inside)), wake, int(held)


def describe(wake):
    if wake is None:
        return "with fewer than two FB edges"
    skipped, count = wake
    if skipped < 0:
        return "with FB ahead of the prescaler"
    return f"on prescaler edge {skipped + 1}, second FB {count} input edges later"


def main():
    corner, vdd, temperature, params = sim.corner()
    step = sim.switch("DURIX_DIVIDER_STEP", MAX_STEP)
    print(f"divider bench at {corner}: {vdd} V, {temperature} C, wire {params.get('wire')}, "
          f"{step * 1e12:.2f} ps maximum step", flush=True)

    # Find the preset and the fastest point from the ring in this deck
    band, vtune = tuning.preset(TARGET_GHZ, survey)
    fastest = surveyed[FASTEST_BAND, tuning.WINDOW]
    print(f"preset band {band}, VTUNE {vtune:.4f} V for {TARGET_GHZ} GHz; band {FASTEST_BAND} at the top of the "
          f"window about {fastest * 1e-9:.3f} GHz ({sim.cpu_total():.0f} s)", flush=True)
    points = {"preset": (band, vtune, TARGET_GHZ * 1e9), "band15_top": (FASTEST_BAND, None, fastest)}

    # Release one divider for every N at both points
    errors, late_wakes, measured = 0, set(), {}
    for point, (band, vtune, hertz) in points.items():
        for n, counts, frequency, wake, held in divide(schedule(hertz), band, vtune, point, step):
            ghz = measured[point, n] = frequency * 1e-9
            good = counts.size >= PERIODS and bool(np.all(counts == n)) and not held
            errors += not good
            aligned = wake == (0, n)
            if not aligned:
                late_wakes.add(n)
            print(f"  {point} N = {n}: {ghz:.3f} GHz, periods {list(map(int, counts))}, {held} FB edges in reset, "
                  f"{'divides' if good else 'WRONG'}; wake {describe(wake)}, {'aligned' if aligned else 'NOT ALIGNED'}",
                  flush=True)
    print(f"ngspice CPU time {sim.cpu_total():.0f} s", flush=True)
    sim.report("ratio_errors", errors)
    sim.report("wake_count_errors", len(late_wakes))
    sim.report("ring_fmax_ghz", max(measured.values()))


if __name__ == "__main__":
    sim.serve(main, "divider")
