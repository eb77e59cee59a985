#!/usr/bin/env python3
"""Prescaler divide ratios and speed"""


import numpy as np

from durix import measure, sim

LEVELS = []
TEST_GHZ = 4.5
SEARCH_GHZ = (3.0, 20.0)
RESOLUTION_GHZ = 0.1
EDGE = 15e-12
MAX_STEP = 1e-12
SETTLE = 4
PERIODS = 12
SEARCH_PERIODS = 8
MODES = {"ratio3": (3, 1), "ratio4": (4, 0)}


def bench(frequency, periods, step):
    """Both modes side by side, each clocked through its own 100 ohm source and tap_buffer."""
    period = 1 / frequency
    stop = (SETTLE + periods + 1) * 4 * period

    # Ramp the supply, since the dynamic TSPC nodes leave no DC operating point to find
    lines = ["vsup vdd 0 PWL(0 0 100p {vdd})"]
    for ratio, mc in MODES.values():
        level = "0" if mc else "vdd"
        lines += [
            f"vclk{ratio} source{ratio} 0 PULSE(0 {{vdd}} {period / 4:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
            f"rclk{ratio} source{ratio} in{ratio} 100",
            f"xtap{ratio} in{ratio} clk{ratio} vdd 0 tap_buffer",
            f"xdut{ratio} clk{ratio} mc{ratio} rst{ratio} out{ratio} vdd 0 prescaler",
            f"nmodep{ratio} mc{ratio} {level} vdd vdd pmos_lvt l=20n nfin=1",
            f"nmoden{ratio} mc{ratio} {level} 0 0 nmos_lvt l=20n nfin=1",
            f"nresetp{ratio} rst{ratio} vdd vdd vdd pmos_lvt l=20n nfin=1",
            f"nresetn{ratio} rst{ratio} vdd 0 0 nmos_lvt l=20n nfin=1",
            # copy of the counters' clock input: a 2-fin inverter into a 6-fin one
            f"nloadp{ratio} clkin{ratio} out{ratio} vdd vdd pmos_lvt l=20n nfin=2",
            f"nloadn{ratio} clkin{ratio} out{ratio} 0 0 nmos_lvt l=20n nfin=2",
            f"nbufferp{ratio} ck{ratio} clkin{ratio} vdd vdd pmos_lvt l=20n nfin=6",
            f"nbuffern{ratio} ck{ratio} clkin{ratio} 0 0 nmos_lvt l=20n nfin=6",
        ]
        lines += [f"cwire_{net}{ratio} {net}{ratio} 0 {{wire}}" for net in ("clk", "mc", "rst", "out", "clkin", "ck")]
    lines.append(f".tran {step:.3e} {stop:.6e} 0 {step:.3e}")
    return "\n".join(lines)


def ratios(frequency, periods, step, stem):
    """{figure: (ratio, count of every output period)} for both modes, from one run at frequency."""
    deck = sim.deck(bench(frequency, periods, step), f"prescaler at {frequency * 1e-9:.3f} GHz")
    vectors = [f"v({net}{ratio})" for net in ("clk", "out") for ratio, _ in MODES.values()]
    return counted(sim.run(deck, stem, vectors), sim.corner()[1], periods, stem)


def counted(data, vdd, periods, stem):
    """{figure: (ratio, count of every output period)} for both modes from the clock and output waves.

    The ratio is the mode's own when every output period holds exactly that many clock edges, and
    otherwise the count farthest from it."""
    # Drop repeated time points, which ngspice writes when it cuts the step below the printed digits
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    time = data["time"][keep]

    found = {}
    for name, (ratio, _) in MODES.items():
        clock = measure.crossings(time, data[f"v(clk{ratio})"][keep], vdd / 2, "rise")
        divided = measure.crossings(time, data[f"v(out{ratio})"][keep], vdd / 2, "rise")[SETTLE:]
        if clock.size < 4 * periods:
            raise sim.SimulationError(f"{stem}: the clock made {clock.size} edges, short of {4 * periods}")

        # A stopped output has a period longer than the run, so its ratio is at least the run's clock count
        if divided.size < 2:
            print(f"  /{ratio}: the output stopped, so the ratio is at least {clock.size}", flush=True)
            found[name] = (float(clock.size), np.array([], dtype=int))
            continue
        counts = measure.period_counts(clock, divided)
        found[name] = (float(measure.exact_ratio(clock, divided, ratio)), counts)
    return found


def divides(found, periods):
    return all(counts.size >= periods and np.all(counts == MODES[name][0]) for name, (_, counts) in found.items())


def search(first, step):
    """Highest frequency in GHz at which both modes divide, from the top of the range or by bisection."""
    low, high = SEARCH_GHZ

    # Try the top of the search range first
    if divides(ratios(high * 1e9, SEARCH_PERIODS, step, "search_top"), SEARCH_PERIODS):
        print(f"  divides at {high} GHz, the top of the search range", flush=True)
        return high

    # Bisect from the test frequency, or from the floor if that failed
    if divides(first, PERIODS):
        low = TEST_GHZ
    elif not divides(ratios(low * 1e9, SEARCH_PERIODS, step, "search_floor"), SEARCH_PERIODS):
        print(f"  fails at {low} GHz, the floor of the search range", flush=True)
        return 0
    run = 0
    while high - low > RESOLUTION_GHZ:
        middle = round((low + high) / 2, 3)
        run += 1
        good = divides(ratios(middle * 1e9, SEARCH_PERIODS, step, f"search{run}"), SEARCH_PERIODS)
        print(f"  {middle:.3f} GHz: {'divides' if good else 'fails'}", flush=True)
        low, high = (middle, high) if good else (low, middle)
    return low


def main():
    corner, vdd, temperature, params = sim.corner()
    step = sim.switch("DURIX_PRESCALER_STEP", MAX_STEP)
    print(f"prescaler bench at {corner}: {vdd} V, {temperature} C, wire {params.get('wire')}, "
          f"{step * 1e12:.2f} ps maximum step", flush=True)

    # Measure both ratios at the test frequency, then search for the highest
    first = ratios(TEST_GHZ * 1e9, PERIODS, step, "ratio")
    for name, (value, counts) in first.items():
        print(f"  {name} {value:.4f} over {counts.size} output periods", flush=True)
    highest = search(first, step)
    print(f"ngspice CPU time {sim.cpu_total():.0f} s", flush=True)
    for name, (value, _) in first.items():
        sim.report(name, value)
    sim.report("fmax_ghz", highest)


if __name__ == "__main__":
    sim.serve(main, "prescaler")
