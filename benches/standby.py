#!/usr/bin/env python3
"""Longest standby bench"""


from durix import model, sim, standby

LEVELS = ["ring.sp", "divider.sp"]
LOOP_GAIN_RATIO = 16

# N = 12 alone: it had the longest relock at every corner, and a drifted VTUNE moves FB furthest there,
# because the frequency error at FB is Kvco times the drift over N
RATIO = 12


def main():
    corner, vdd, temp, params = sim.corner()
    rscale, cscale = params.get("rscale", 1.0), params.get("cscale", 1.0)
    lengths = standby.lengths(sim.switch("DURIX_STANDBY_US", None, str))
    print(f"standby bench at {corner}: VDD {vdd} V, {temp} C, rscale {rscale}, cscale {cscale}", flush=True)

    # Measure the blocks as the model bench does, with window ends only around N = 12
    table, pump, pfd, timing = model.measure_blocks(LOOP_GAIN_RATIO)

    # Fit the model as the model bench does
    bands, borrowed = model.fit_bands_sparse(table)
    top = max(model.band_frequency(bands, model.BANDS - 1, offset) for offset in model.OFFSETS)
    print(f"measuring divider fmax above the ring's fastest {top * 1e-9:.3f} GHz", flush=True)
    fmax, _ = model.measure_fmax(top)
    fit = model.model_parameters(vdd, rscale, cscale, bands, pump, pfd, timing, fmax, LOOP_GAIN_RATIO)
    leak = pump["pump_leak"] + pump["hold_leak"]
    _, c1, c2, _, c3 = model.filter_values(rscale, cscale)
    print(f"  leakage onto the filter {leak * 1e9:+.4f} nA (pump {pump['pump_leak'] * 1e9:+.4f}, HOLD gate "
          f"{pump['hold_leak'] * 1e9:+.4f}), {leak / (c1 + c2 + c3):+.3f} mV/ms over the filter's "
          f"{(c1 + c2 + c3) * 1e12:.2f} pF", flush=True)

    # Wake after each standby length until relock passes the limit
    step = sim.switch("DURIX_MODEL_STEP", model.MODEL_STEP)
    relocks = {}
    for length in lengths:
        print(f"running the model at N = {RATIO}: {length * 1e6:g} us of standby as {model.STANDBY_CYCLES} "
              f"reference cycles with the leakage scaled by {model.drift(length):.1f}, "
              f"{len(model.WAKE_PHASES)} wake phases", flush=True)
        folder = sim.folder() / f"standby_{length * 1e6:g}us"
        (ref, fb, changes), marks, cpu = model.run_model(fit, RATIO, folder, step, standby=length)
        cold = model.cold_start_time(marks, changes)
        band = model.thermometer_band(model.locked_state(changes, 0.0)["bandt"])
        if band in borrowed:
            raise model.FitError(f"N = {RATIO}: the search locked band {band}, whose slope was not measured")
        print(f"model: cold start {cold * 1e6:.3f} us to LOCK in band {band}", flush=True)

        # The pump is tri-stated for longer than the standby's cycles, so the drift stands for more. A wake
        # that restarts the band search keeps it off, and the shortest wake that re-enabled it counts.
        offs = [standby.pump_off(changes, wake, stop) for wake, stop in model.wake_windows(marks)]
        offs = [off for off in offs if off is not None]
        off = min(offs) if offs else model.STANDBY_CYCLES * model.REF_PERIOD
        held = standby.modelled(length, off)
        relocks[held], phase, settled = standby.worst_wake(ref, fb, marks, model.WAKE_PHASES)
        print(f"model: {length * 1e6:g} us of standby, pump off {off * 1e9:.1f} ns, so {held * 1e6:.0f} us of drift; "
              f"longest relock {'at least ' if not settled else ''}{relocks[held] * 1e9:.1f} ns with the ring turned "
              f"{phase:g} period, run CPU {cpu:.0f} s", flush=True)
        if relocks[held] > standby.RELOCK_LIMIT:
            break

    # Report the longest standby within each limit
    for name, limit in (("standby_relock_us", standby.RELOCK_LIMIT), ("standby_stretch_us", standby.RELOCK_STRETCH)):
        best = standby.longest(relocks, limit)
        if best is None:
            print(f"model: relock exceeds {limit * 1e9:.0f} ns after the shortest standby tried, "
                  f"{min(relocks) * 1e6:g} us", flush=True)
            continue
        failed = [length for length in relocks if length > best]
        bound = f", and not after {min(failed) * 1e6:g} us" if failed else ", the longest tried"
        print(f"model: relock within {limit * 1e9:.0f} ns up to {best * 1e6:g} us of standby{bound}", flush=True)
        sim.report(name, best * 1e6)


if __name__ == "__main__":
    sim.serve(main, "standby")
