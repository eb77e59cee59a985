"""Behavioural model fitted at a corner"""

from durix import model, sim

LEVELS = ["ring.sp", "divider.sp"]

# Icp x R1 x Kvco at N = 16 and typical, with Kvco the ring's slope at the lock point (signoff sim at tt of
# the bandwidth bench, which runs the characterise bench's band, pump and lock-point decks, on the tree of
# commit 04a9a27 with the V-to-I's transmission-gate legs and the pump unit of 5 Vgs-over-R fins and 3 long PTAT fins,
# 2026-12-25). Retake it whenever the pump, the bias, the V-to-I, the ring, R1 or the band measurement
# changes: the loop_gain_typical row fails a stale value.
TYPICAL_LOOP_GAIN_HZ = 683.183e6
LOOP_GAIN_RATIO = 16

# Closed-loop step, under the logic's 5 ps output delay, with the comb's points an eighth of it apart.
# make model-halfstep halves it. The band run stays at the oscillator bench's 2 ps: at 4 ps the centre run
# at ff stopped 49 ps in with "Timestep too small" on xbias.vbp (.ci/run of commit 891f46b on a clean clone,
# 2026-12-22), the bias start-up that the bias over temperature must mend.
STEP = 4e-12


def band_fits(table):
    """Fit every band from the tuning table, print the fits and return (bands, borrowed)."""
    bands, borrowed = model.fit_bands_sparse(table)
    print("band  centre GHz  slope GHz/V  curvature GHz/V^2  (fit, schematic)", flush=True)
    for band, (centre, slope, curve) in enumerate(bands):
        note = f"  slope and curvature of band {borrowed[band]}" if band in borrowed else ""
        print(f"{band:4d}  {centre * 1e-9:10.3f}  {slope * 1e-9:11.3f}  {curve * 1e-9:17.3f}{note}", flush=True)
    return bands, borrowed


def divider_fmax(bands):
    """The divider's highest frequency above the ring's fastest band (a lower bound where it held at the
    search's top)."""
    top = max(model.band_frequency(bands, model.BANDS - 1, offset) for offset in model.OFFSETS)
    print(f"measuring divider fmax above the ring's fastest {top * 1e-9:.3f} GHz", flush=True)
    fmax, bound = model.measure_fmax(top)
    print(f"  divider fmax {'at least ' if bound else ''}{fmax * 1e-9:.3f} GHz, CPU so far {model.cpu_seconds():.0f} s",
          flush=True)
    return fmax


def loop_gain(bands, borrowed, pump, rscale, cscale, step):
    """Measure the ring at each N's lock point and report the linear loop's bandwidth, margin and loop gain."""
    unit_up, unit_down, mismatch = model.fit_pump(pump["up"], pump["down"])
    print(f"  unit current up {unit_up * 1e6:.4f} uA, down {unit_down * 1e6:.4f} uA, apart {mismatch:+.3f} %", flush=True)
    print(f"measuring the ring at each N's lock point and {model.LOCK_SPAN * 1e3:.0f} mV either side", flush=True)
    locks = model.measure_lock_points(bands, step=step)
    print(f"  CPU so far {model.cpu_seconds():.0f} s", flush=True)

    # Fit the linear loop at every N on the ring's own slope at its lock point
    filter_values = model.filter_values(rscale, cscale)
    bandwidth, margin, gains = {}, {}, {}
    print("N   band  VTUNE-VMID V  Kvco GHz/V  band fit's  Icp uA  bandwidth MHz  margin deg  (linear loop, Kvco "
          "of the schematic at the lock point)", flush=True)
    for n in model.RATIOS:
        band, tune, kvco = locks[n]
        if band in borrowed:
            raise model.FitError(f"N = {n} locks in band {band}, whose slope was not measured")
        fitted = model.lock_point(bands, n * model.REF_HZ)[2]
        icp = n * (unit_up + unit_down) / 2
        bandwidth[n], margin[n] = model.loop_figures(icp, kvco, n, *filter_values)
        gains[n] = icp * filter_values[0] * kvco
        print(f"{n:2d}  {band:4d}  {tune:+12.4f}  {kvco * 1e-9:10.3f}  {fitted * 1e-9:10.3f}  {icp * 1e6:6.2f}  "
              f"{bandwidth[n] * 1e-6:13.3f}  {margin[n]:10.2f}", flush=True)

    # Report the linear loop's figures
    print("figures below come from the model fitted to the schematic at this corner", flush=True)
    low, high = model.worst(bandwidth, min), model.worst(bandwidth, max)
    worst_margin = model.worst(margin, min)
    print(f"model: smallest bandwidth at N = {low[0]}, largest at N = {high[0]}, smallest margin at N = {worst_margin[0]}",
          flush=True)
    sim.report("bw_min_mhz", low[1] * 1e-6)
    sim.report("bw_max_mhz", high[1] * 1e-6)
    sim.report("pm_min_deg", worst_margin[1])
    gain = gains[LOOP_GAIN_RATIO]
    print(f"model: Icp x R1 x Kvco at N = {LOOP_GAIN_RATIO} is {gain * 1e-6:.2f} MHz", flush=True)
    sim.report("loop_gain_mhz", gain * 1e-6)
    spread = model.spread_pct(gain, TYPICAL_LOOP_GAIN_HZ)
    print(f"model: loop gain {spread:+.2f} % from typical ({TYPICAL_LOOP_GAIN_HZ * 1e-6:.2f} MHz)", flush=True)
    sim.report("loop_gain_spread_pct", abs(spread))
    sim.report("unit_up_ua", unit_up * 1e6)
    sim.report("unit_down_ua", unit_down * 1e6)
    return locks


def linear_loop(bands, borrowed, pump, pfd, timing, fmax, vdd, rscale, cscale, step):
    """Report the linear loop's figures over N and the blocks' fitted values, and return the model's fit at
    the corner."""
    print(f"  leakage into the filter: pump {pump['pump_leak'] * 1e9:+.4f} nA, HOLD gate {pump['hold_leak'] * 1e9:+.4f} nA",
          flush=True)
    loop_gain(bands, borrowed, pump, rscale, cscale, step)
    sim.report("reset_pulse_ps", pfd["reset_pulse"] * 1e12)
    sim.report("late_lag_ps", pfd["late_lag"] * 1e12)
    sim.report("late_lead_ps", pfd["late_lead"] * 1e12)
    sim.report("divider_delay_ps", timing[LOOP_GAIN_RATIO][0] * 1e12)
    sim.report("t_fix_ps", timing[LOOP_GAIN_RATIO][1] * 1e12)
    sim.report("divider_fmax_ghz", fmax * 1e-9)
    return model.model_parameters(vdd, rscale, cscale, list(bands), pump, pfd, timing, fmax, LOOP_GAIN_RATIO)


def start_closed_loop(pool, fit, step):
    """Submit the closed-loop runs with durix_ctrl through d_cosim to pool, one a ratio in its own folder."""
    print(f"model: standby lasts {model.STANDBY_CYCLES} reference cycles, with the fitted leakage onto the filter "
          f"(pump and HOLD gate) scaled by {model.drift():.1f}, so the filter drifts as in "
          f"{model.STANDBY_MODELLED * 1e6:.0f} us of standby; the ring's phase is then turned by "
          f"{', '.join(f'{phase:g}' for phase in model.WAKE_PHASES)} of a period before each wake", flush=True)
    print(f"running the model at N = {', '.join(map(str, model.MODEL_RATIOS))} side by side: cold start, then "
          f"{len(model.WAKE_PHASES)} standby and wake cycles, {step * 1e12:g} ps steps", flush=True)
    return [pool.submit(model.run_model, fit, n, sim.folder() / f"model_n{n}", step) for n in model.MODEL_RATIOS]


def closed_loop_figures(runs, borrowed):
    """Report the cold start and the longest relock from the closed-loop runs of start_closed_loop."""
    cold, relock = {}, {}
    for n, run in zip(model.MODEL_RATIOS, runs):
        (ref, fb, changes), marks, cpu = run.result()

        # Judge a loop that never locks by its bounds, so that its rows fail on their figures
        timeout = model.lock_timeout(marks)
        if timeout is not None:
            cold[n] = timeout
            window = model.WAKE_CYCLES * model.REF_PERIOD
            relock |= {(n, phase): window for phase in model.WAKE_PHASES}
            print(f"model: N = {n}, LOCK never rose within {timeout * 1e6:.3f} us, so the cold start is at least "
                  f"that and every wake is counted as the whole {window * 1e9:.0f} ns window, run CPU {cpu:.0f} s",
                  flush=True)
            continue
        cold[n] = model.cold_start_time(marks, changes)
        state = model.locked_state(changes, 0.0)
        band = model.thermometer_band(state["bandt"])
        if state.get("icp") != n:
            raise model.FitError(f"N = {n}: the controller set pump code {state.get('icp')} at LOCK")
        if band in borrowed:
            raise model.FitError(f"N = {n}: the search locked band {band}, whose slope was not measured")
        print(f"model: N = {n}, cold start {cold[n] * 1e6:.3f} us from reset to LOCK in band {band}, "
              f"run CPU {cpu:.0f} s", flush=True)
        windows = model.wake_windows(marks)
        if len(windows) != len(model.WAKE_PHASES):
            raise model.FitError(f"N = {n}: {len(windows)} wakes, not {len(model.WAKE_PHASES)}")
        for phase, (wake, stop) in zip(model.WAKE_PHASES, windows):
            time, first, settled = model.wake_relock(ref, fb, wake, stop)
            relock[(n, phase)] = time
            print(f"model: N = {n}, ring turned {phase:g} period, first phase error {first * 1e12:+.1f} ps, "
                  f"relock {'at least ' if not settled else ''}{time * 1e9:.1f} ns", flush=True)

    # Report the closed loop's figures
    slowest = model.worst(cold, max)
    print(f"model: slowest cold start at N = {slowest[0]}", flush=True)
    sim.report("cold_start_us", slowest[1] * 1e6)
    longest = model.worst(relock, max)
    print(f"model: longest relock at N = {longest[0][0]} with the ring turned {longest[0][1]:g} period", flush=True)
    sim.report("relock_ns", longest[1] * 1e9)
