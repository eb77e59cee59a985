#!/usr/bin/env python3
"""Divider fed by the ring"""

import resource

import numpy as np

from durix import measure, sim, tuning

LEVELS = ["ring.sp", "divider.sp"]
RATIOS = range(12, 19)
TARGET_GHZ = 4.5
FASTEST_BAND = 15
PERIODS = 2
MAX_STEP = 2e-12
EDGE = 20e-12
RAMP = 100e-12
LOAD = "6f"

# Release timing
SETTLE = 1e-9
LATENCY = 0.15e-9
SLOW = 0.97
HELD_FROM = 0.5e-9

# Hold RST for at least one /4 prescaler cycle, so that the prescaler parks and the held counters see it run
HOLD_CYCLES = 4
HOLD = 0.4e-9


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


def testbench(stop, step, reset, ratios, bands, vtune):
    """Bias, ring and divider, with RST, P, S, BANDT and VTUNE from sources through a resistor.

    reset, ratios and bands are lists of (time, value) with the first at 0: RST high or low, N, and the
    band. vtune is a list of (time, volts), or None for the top of the window above VMID.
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
              f"xring vtune vmid {bandt} ivtoi ph_en {phases} ck vdd 0 ring",
              "xdiv ck p0 p1 p2 s0 s1 s2 rst fb vdd 0 divider",
              f"vrst rst_source 0 {pwl(logic(reset))}",
              "rrst rst_source rst 100",
              # phase detector input as the load on FB
              "nfbp fbload fb vdd vdd pmos_lvt nfin=2 l=20n",
              "nfbn fbload fb 0 0 nmos_lvt nfin=2 l=20n",
              "rph_en vdd ph_en 1k"]

    # Set P, S and the band bits
    pins = {}
    for bit in range(3):
        pins[f"p{bit}"] = [(time, (codes(n)[0] >> bit) & 1) for time, n in ratios]
        pins[f"s{bit}"] = [(time, (codes(n)[1] >> bit) & 1) for time, n in ratios]
    for bit in range(15):
        pins[f"bandt{bit}"] = [(time, int(bit < band)) for time, band in bands]
    for pin, levels in pins.items():
        lines += [f"v{pin} {pin}_source 0 {pwl(logic(levels))}", f"r{pin} {pin}_source {pin} 1k"]

    # Load the phases and the local nets
    lines += [f"cload{bit} ph{bit} 0 {LOAD}" for bit in range(8)]
    nets = ["ipump", "iota", "ivtoi", "vmid", "vtune", "ck", "rst", "fb", "fbload"]
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in nets]

    # Start VMID at VDD/2, because its 1 pF settles over 5 ns and left the ring 13 % slow at the release
    lines.append(".ic v(vmid)={vdd/2}")
    lines.append(f".tran {step:.3e} {stop:.6e} 0 {step:.3e}")
    return "\n".join(lines)


def edges(stem, deck):
    """Rising edges of CK, FB and the prescaler output, and the rises and falls of RST."""
    data = sim.run(sim.deck(deck, stem, LEVELS), stem, ["v(ck)", "v(fb)", "v(rst)", "v(xdiv.out)"])
    vdd = sim.corner()[1]

    # Drop repeated time points, which ngspice writes when it cuts the step below the printed digits
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    time = data["time"][keep]
    waves = {name: data[f"v({name})"][keep] for name in ("ck", "fb", "rst", "xdiv.out")}
    found = {name: measure.crossings(time, wave, vdd / 2, "rise") for name, wave in waves.items()}
    found["rst_fall"] = measure.crossings(time, waves["rst"], vdd / 2, "fall")
    found["ck_low"] = measure.crossings(time, waves["ck"], 0.2 * vdd, "rise")
    found["ck_high"] = measure.crossings(time, waves["ck"], 0.8 * vdd, "rise")
    found["stop"] = time[-1]
    return found


# Survey results by (band, VTUNE - VMID)
surveyed = {}


def survey(points, stem):
    """Ring frequency in Hz at each (band, VTUNE - VMID) point, from one transient with the divider held.

    Band 15 at the top of the window joins the first survey, which saves a deck for planning its run.
    """
    vdd = sim.corner()[1]
    wanted = list(points)
    if (FASTEST_BAND, tuning.WINDOW) not in surveyed:
        wanted.append((FASTEST_BAND, tuning.WINDOW))

    # Give each point a short settle and about two and a half periods
    windows = tuning.schedule(wanted, first_settle=SETTLE)
    stop = windows[-1][4]

    bands = [(start, band) for band, _, start, _, _ in windows]
    vtune = [(start, vdd / 2 + offset) for _, offset, start, _, _ in windows]
    deck = testbench(stop, MAX_STEP, [(0.0, 1)], [(0.0, 16)], bands, vtune)
    found = edges(stem, deck)
    for band, offset, _, begin, end in windows:
        inside = found["ck"][(found["ck"] >= begin) & (found["ck"] <= end)]
        if inside.size < 2:
            raise sim.SimulationError(f"{stem}: band {band} at VMID{offset:+.3f} V gave {inside.size} CK edges")
        surveyed[band, offset] = (inside.size - 1) / (inside[-1] - inside[0])
    return {point: surveyed[point] for point in points}


def schedule(hertz, ratios=RATIOS):
    """(N, release, end) for each release, planned for a ring SLOW times as fast as hertz."""
    period = 1 / (SLOW * hertz)
    segments, release = [], SETTLE
    for n in ratios:
        end = release + (PERIODS * n + 1) * period + LATENCY
        segments.append((n, release, end))
        release = end + max(HOLD, HOLD_CYCLES * period)
    return segments


def divide(segments, band, vtune, stem, step=MAX_STEP):
    """For each release: N, input cycles of each FB period, input frequency, (skipped, count) of the wake,
    and FB edges while RST was high before it."""
    reset = [(0.0, 1)]
    ratios = [(0.0, segments[0][0])]
    for (_, release, end), (n, following, _) in zip(segments, segments[1:]):
        reset += [(release, 0), (end, 1)]
        ratios.append(((end + following) / 2, n))
    reset.append((segments[-1][1], 0))
    stop = segments[-1][2]
    found = edges(stem, testbench(stop, step, reset, ratios, [(0.0, band)],
                                  None if vtune is None else [(0.0, vtune)]))

    clock, feedback, prescaler = found["ck"], found["fb"], found["xdiv.out"]
    windows = measure.release_windows(found["rst"], found["rst_fall"], found["stop"])
    if len(windows) != len(segments):
        raise sim.SimulationError(f"{stem}: RST fell {len(windows)} times, not {len(segments)}")
    held = measure.edges_in_reset(feedback, found["rst"], found["rst_fall"], HELD_FROM, found["stop"])

    # Check that CK swings from rail to rail after the first release, so that no edge is noise at VDD/2
    counted = [np.count_nonzero(found[name] > windows[0][0]) for name in ("ck", "ck_low", "ck_high")]
    if max(counted) - min(counted) > 1:
        raise sim.SimulationError(f"{stem}: CK does not swing from rail to rail after the release of RST")

    # Count the input edges in each FB period of each release
    results = []
    for (n, _, _), (release, end), before in zip(segments, windows, held):
        after = feedback[(feedback > release) & (feedback < end)]
        if after.size < 2:
            ticks = clock[(clock > release) & (clock < end)]
            results.append((n, np.array([], dtype=int), 1 / np.mean(measure.periods(ticks)), None, int(before)))
            continue
        counts = measure.period_counts(clock, after)
        wake = measure.wake_counts(clock, prescaler, after, release)
        inside = clock[(clock > after[0]) & (clock < after[-1])]
        results.append((n, counts, 1 / np.mean(measure.periods(inside)), wake, int(before)))
    return results


def describe(wake):
    if wake is None:
        return "with fewer than two FB edges"
    skipped, count = wake
    if skipped < 0:
        return "with FB ahead of the prescaler"
    return f"on prescaler edge {skipped + 1}, second FB {count} input edges later"


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    corner, vdd, temperature, params = sim.corner()
    print(f"divider bench at {corner}: {vdd} V, {temperature} C, wire {params.get('wire')}", flush=True)

    # Find the preset and the fastest point from the ring in this deck
    started = cpu()
    band, vtune = tuning.preset(TARGET_GHZ, survey)
    fastest = surveyed[FASTEST_BAND, tuning.WINDOW]
    print(f"preset band {band}, VTUNE {vtune:.4f} V for {TARGET_GHZ} GHz; band {FASTEST_BAND} at the top of the "
          f"window about {fastest * 1e-9:.3f} GHz ({cpu() - started:.0f} s)", flush=True)
    points = {"preset": (band, vtune, TARGET_GHZ * 1e9), "band15_top": (FASTEST_BAND, None, fastest)}

    # Release the divider once for every N at both points
    errors, late_wakes, measured = 0, set(), {}
    for point, (band, vtune, hertz) in points.items():
        started = cpu()
        for n, counts, frequency, wake, held in divide(schedule(hertz), band, vtune, point):
            ghz = measured[point, n] = frequency * 1e-9
            good = counts.size >= PERIODS and bool(np.all(counts == n)) and not held
            errors += not good
            aligned = wake == (0, n)
            if not aligned:
                late_wakes.add(n)
            print(f"  {point} N = {n}: {ghz:.3f} GHz, periods {list(map(int, counts))}, {held} FB edges in reset, "
                  f"{'divides' if good else 'WRONG'}; wake {describe(wake)}, {'aligned' if aligned else 'NOT ALIGNED'}",
                  flush=True)
        print(f"  {point}: {cpu() - started:.0f} s", flush=True)

    # Repeat the shortest N at the fastest point with half the step
    started = cpu()
    shortest = min(RATIOS)
    (_, counts, frequency, wake, _), = divide(schedule(fastest, [shortest]), FASTEST_BAND, None, "step_check",
                                              MAX_STEP / 2)
    change = 100 * abs(frequency * 1e-9 / measured["band15_top", shortest] - 1)
    same = counts.size >= PERIODS and bool(np.all(counts == shortest))
    print(f"  half step: {frequency * 1e-9:.3f} GHz, periods {list(map(int, counts))}, wake {describe(wake)} "
          f"({cpu() - started:.0f} s)", flush=True)
    print(f"ngspice CPU time {cpu():.0f} s", flush=True)
    sim.report("ratio_errors", errors)
    sim.report("wake_count_errors", len(late_wakes))
    sim.report("ring_fmax_ghz", max(measured.values()))
    sim.report("step_check_pct", change)
    sim.report("step_check_ok", int(same))


if __name__ == "__main__":
    sim.serve(main, "divider")
