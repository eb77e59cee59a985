#!/usr/bin/env python3
"""Divider fed by the ring"""

import resource

import numpy as np

from durix import measure, sim, tuning

LEVELS = ["ring.sp", "divider.sp"]
RATIOS = range(12, 19)
TARGET_GHZ = 4.5
WINDOW_TOP = 0.13
FASTEST_BAND = 15
RELEASE = 3e-9
PERIODS = 2
MAX_STEP = 2e-12
EDGE = 20e-12
LOAD = "6f"
GUESS_GHZ = 4.0


def codes(n):
    p = -(-n // 4)
    return p, 4 * p - n


def bench(n, band, vtune, stop, step):
    """Bias, ring and divider, with P, S and BANDT from the rails through 1 kohm."""
    p, s = codes(n)
    pins = {f"p{bit}": (p >> bit) & 1 for bit in range(3)}
    pins |= {f"s{bit}": (s >> bit) & 1 for bit in range(3)}
    pins |= {f"bandt{bit}": int(bit < band) for bit in range(15)}
    pins["ph_en"] = 1
    phases = " ".join(f"ph{bit}" for bit in range(8))
    bands = " ".join(f"bandt{bit}" for bit in range(15))

    # Ramp the supply, since the dynamic TSPC nodes leave no DC operating point to find
    lines = ["vsup vdd 0 PWL(0 0 100p {vdd})",
             "xbias vdd 0 ipump ivtoi iota vmid bias",
             # stand-ins for the pump's and the OTA's diode inputs
             "nipump ipump ipump vdd vdd pmos_lvt nfin=2 l=20n",
             "niota iota iota vdd vdd pmos_lvt nfin=2 l=20n"]

    # Hold VTUNE through 1 kohm, at a fixed voltage or at the top of the window. VTUNE and RST rise with
    # the supply, because a level on an unpowered circuit gave a singular matrix in gmin stepping.
    if vtune is None:
        lines.append(f"bvtune vtune_source 0 V = v(vmid) + {WINDOW_TOP} * v(vdd) / {{vdd}}")
    else:
        lines.append(f"vvtune vtune_source 0 PWL(0 0 100p {vtune:.6f})")
    lines += ["rvtune vtune_source vtune 1k",
              f"xring vtune vmid {bands} ivtoi ph_en {phases} ck vdd 0 ring",
              "xdiv ck p0 p1 p2 s0 s1 s2 rst fb vdd 0 divider",
              f"vrst rst_source 0 PWL(0 0 100p {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + EDGE:.6e} 0)",
              "rrst rst_source rst 100",
              # phase detector input as the load on FB
              "nfbp fbload fb vdd vdd pmos_lvt nfin=2 l=20n",
              "nfbn fbload fb 0 0 nmos_lvt nfin=2 l=20n"]
    lines += [f"r{pin} {'vdd' if level else '0'} {pin} 1k" for pin, level in pins.items()]
    lines += [f"cload{bit} ph{bit} 0 {LOAD}" for bit in range(8)]
    nets = ["ipump", "iota", "ivtoi", "vmid", "vtune", "ck", "rst", "fb", "fbload"]
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in nets]

    # Start VMID at VDD/2, because its 1 pF settles over 5 ns and left the ring 13 % slow at the release
    lines.append(".ic v(vmid)={vdd/2}")
    lines.append(f".tran {step:.3e} {stop:.6e} 0 {step:.3e}")
    return "\n".join(lines)


def divide(n, band, vtune, ghz, stem, step=MAX_STEP):
    """Input cycles of each FB period after release, the input frequency, (skipped, count) of the wake,
    and FB edges while RST was high."""
    cycles = PERIODS * n + 6
    stop = RELEASE + 1.1 * cycles / (ghz * 1e9)
    deck = sim.deck(bench(n, band, vtune, stop, step), f"divider N = {n}, band {band}", LEVELS)
    data = sim.run(deck, stem, ["v(ck)", "v(fb)", "v(rst)", "v(xdiv.out)"])
    vdd = sim.corner()[1]

    # Drop repeated time points, which ngspice writes when it cuts the step below the printed digits
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    time = data["time"][keep]
    clock = measure.crossings(time, data["v(ck)"][keep], vdd / 2, "rise")
    feedback = measure.crossings(time, data["v(fb)"][keep], vdd / 2, "rise")
    prescaler = measure.crossings(time, data["v(xdiv.out)"][keep], vdd / 2, "rise")
    release = measure.crossings(time, data["v(rst)"][keep], vdd / 2, "fall")
    if release.size != 1:
        raise sim.SimulationError(f"{stem}: RST fell {release.size} times")
    release = release[0]

    # Check that CK swings from rail to rail after the release, so that no edge is noise at VDD/2
    for share in (0.2, 0.8):
        edges = measure.crossings(time, data["v(ck)"][keep], share * vdd, "rise")
        if abs(np.count_nonzero(edges > release) - np.count_nonzero(clock > release)) > 1:
            raise sim.SimulationError(f"{stem}: CK does not swing from rail to rail after the release of RST")

    # Count the input edges in each FB period after the first FB edge
    held = np.count_nonzero((feedback > 0.5e-9) & (feedback < release))
    after = feedback[feedback > release]
    if after.size < 2:
        return np.array([], dtype=int), 1 / np.mean(measure.periods(clock[clock > release])), None, held
    counts = measure.period_counts(clock, after)
    wake = measure.wake_counts(clock, prescaler, feedback, release)
    inside = clock[(clock > after[0]) & (clock < after[-1])]
    frequency = 1 / np.mean(measure.periods(inside))
    return counts, frequency, wake, held


def describe(wake):
    if wake is None:
        return "with fewer than two FB edges"
    skipped, count = wake
    if skipped < 0:
        return "with FB ahead of the prescaler"
    return f"on prescaler edge {skipped + 1}, second FB {count} input edges later"


def main():
    corner, vdd, temperature, params = sim.corner()
    print(f"divider bench at {corner}: {vdd} V, {temperature} C, wire {params.get('wire')}", flush=True)
    band, vtune = tuning.preset(TARGET_GHZ)
    print(f"preset band {band}, VTUNE {vtune:.4f} V for {TARGET_GHZ} GHz", flush=True)
    points = {"preset": (band, vtune, TARGET_GHZ), "band15_top": (FASTEST_BAND, None, GUESS_GHZ)}

    # Run every N at both points, the longest first so that later runs know the frequency
    errors, late_wakes, measured = 0, set(), {}
    for point, (band, vtune, ghz) in points.items():
        for n in sorted(RATIOS, reverse=True):
            started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            counts, frequency, wake, held = divide(n, band, vtune, ghz, f"{point}_n{n}")
            ghz = measured[point, n] = frequency * 1e-9
            good = counts.size >= PERIODS and bool(np.all(counts == n)) and not held
            errors += not good
            aligned = wake == (0, n)
            if not aligned:
                late_wakes.add(n)
            cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
            print(f"  {point} N = {n}: {ghz:.3f} GHz, periods {list(map(int, counts))}, {held} FB edges in reset, "
                  f"{'divides' if good else 'WRONG'}; wake {describe(wake)}, {'aligned' if aligned else 'NOT ALIGNED'} "
                  f"({cpu:.0f} s)", flush=True)

    # Repeat the shortest run at the fastest point with half the step
    shortest = min(RATIOS)
    counts, frequency, wake, _ = divide(shortest, FASTEST_BAND, None, ghz, "step_check", MAX_STEP / 2)
    change = 100 * abs(frequency * 1e-9 / measured["band15_top", shortest] - 1)
    same = counts.size >= PERIODS and bool(np.all(counts == shortest))
    print(f"  half step: {frequency * 1e-9:.3f} GHz, periods {list(map(int, counts))}, wake {describe(wake)}", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice CPU time {cpu:.0f} s", flush=True)
    sim.report("ratio_errors", errors)
    sim.report("wake_count_errors", len(late_wakes))
    sim.report("ring_fmax_ghz", max(measured.values()))
    sim.report("step_check_pct", change)
    sim.report("step_check_ok", int(same))


if __name__ == "__main__":
    sim.serve(main, "divider")
