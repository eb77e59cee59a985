"""Behavioural model: block measurements, fits and runs"""

import re
import resource
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from durix import measure, sim, tuning

ROOT = sim.ROOT
BUILD = ROOT / "build" / "model"
OSDI = {"durix_vco": "vco.osdi", "durix_filter": "filter.osdi", "durix_pump": "pump.osdi"}
LOGIC = "durix_model.vvp"

BANDS = tuning.BITS + 1
WINDOW = tuning.WINDOW
OFFSETS = (-WINDOW, 0.0, WINDOW)
REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ

# The PFD samples once a reference period, which the linear loop takes as half a period of delay
SAMPLING_DELAY = REF_PERIOD / 2
RATIOS = range(12, 19)
CODES = tuple(RATIOS)

# Filter as drawn, before the corner's rscale and cscale
R1, C1, C2, R3, C3 = 8e3, 12e-12, 0.25e-12, 3e3, 0.3e-12

# HOLD clamp: the divider's node and C1's top inside loop_filter, and the fitted values
CLAMP_NODES = ("vhold", "c1top")
CLAMP_KEYS = ("ctrl", "zero", "source", "volts")

# Ring runs at each N's lock point take the point and this far either side. Each point waits 1 ns after the
# step to it: at 0.25 ns, the band run's wait, Kvco at ss and N = 18 read 2.70 GHz/V against 2.99 after
# 1 ns and 2.99 over four times the periods (scratch runs of the lock-point deck at ss on the cells of
# commit 808f9ab, 2026-12-25), since VTUNE and the V-to-I's nodes had not settled from the step before.
LOCK_SPAN = 0.020
LOCK_SETTLE = 1e-9

# Periods of the longer windows for band ends that run far below their guessed frequency
LONG_PERIODS = (8, 32)

# Oscillator and PFD steps, twice the bench's own, which a halving run at tt showed to agree
BAND_STEP = 2e-12
PFD_STEP = 2e-12

# FB offsets of the PFD timing run: a settling cycle, the reset pulse in phase, then FB far enough ahead to
# set LATE through the lead chain
PFD_OFFSETS_PS = (0, 0, -400)

# Divider measurement
DIVIDER_GHZ = 4.0
DIVIDER_RATIOS = (12, 16, 18)
DIVIDER_RELEASE = 3.1e-9
DIVIDER_STEP = 1.5e-12
FMAX_RATIO = 18
FMAX_HEADROOM = 1.15
FMAX_FLOOR_GHZ = 3.0
FMAX_STEPS = 4

# Model run
MODEL_RATIOS = (12, 16, 18)
REF_START = 1e-9
REF_EDGE = 20e-12

# PFD and pump phase offset: a settling cycle, then each FB offset twice
OFFSET_CODE = 16
OFFSET_PS = (0.0, -10.0, -10.0, 10.0, 10.0)
PUMP_CODES = MODEL_RATIOS
MODEL_STEP = 2e-12

# Output delay of the logic in d_cosim. It must exceed the largest time step: an output produced more than
# this delay before the end of its step makes d_cosim cut the step, and the inputs queued behind it in
# that step are lost (a REF edge, in lock, where the ring edge that raises FB comes just before it).
COSIM_DELAY = 5e-12
PHASE_LIMIT = 5e-12
SETTLE_CYCLES = 100
STANDBY_CYCLES = 6
WAKE_CYCLES = 150
TIMEOUT_CYCLES = 800

# The sequence ends a settling or wake window early, after LEAST_CYCLES, once the last SETTLED_EDGES
# phase errors all lie within SETTLED_PS of zero. That only saves time: relock is judged here, from the
# events. WAKE_CYCLES leaves room for a relock at the limit and HOLD_CYCLES after it, so a wake that never
# settles reads over the limit.
LEAST_CYCLES = 40
SETTLED_EDGES = 24
SETTLED_PS = 4.5
STANDBY_MODELLED = 10e-6
WAKE_PHASES = (0.0, 0.25, 0.5, 0.75)
HOLD_CYCLES = 16

# Bridges sample at the simulator's time points, so an edge read through one is late by up to a step.
# Forced time points an eighth of the maximum step apart around each REF crossing, and around the ring
# edge that raises FB in lock, time both edges finely wherever the phase error is small. Halving the step
# halves their spacing too.
COMB_DIVISOR = 8
COMB_STEP = MODEL_STEP / COMB_DIVISOR
COMB_REF = 2e-12
COMB_FB = 12e-12


class FitError(ValueError):
    pass


def codes(n):
    """P and S of the counters for N = 4P - S."""
    p = -(-n // 4)
    return p, 4 * p - n


# Measurement

def measure_bands(stem="model_bands", step=BAND_STEP):
    """Ring frequency in every band at both window ends and VMID, from one transient.

    These are the oscillator bench's points at its 2 ps step, so that one run at a corner gives both the
    ring's range and the model's bands. Measuring only the centres and the ends of the bands around each
    target took two runs of the model's own, 173 to 217 s of CPU at tt (signoff sim of the model bench at
    tt on the tree of commit efd4cb0).
    """
    points = [(band, offset) for band in range(BANDS - 1, -1, -1) for offset in OFFSETS]
    return tuning.curves(points, step, stem)


def remeasure_short(found, step, stem, periods=LONG_PERIODS, temp=None):
    """Fill the points of {(band, offset): Hz or None} that gave too few edges, in longer windows.

    A design far off the guessed tuning curve can run a band's window end well below the guess, so the
    first window holds under two periods there. Each pass lengthens the windows of the points still
    short to the next count of periods, and the last pass must measure them all. temp is the runs'
    temperature in C, where it is not the corner's.
    """
    return tuning.lengthen(found, lambda short, name, count: tuning.curves(short, step, name, periods=count,
                                                                            short_ok=True, temp=temp),
                           stem, periods, periods[-1] if periods else tuning.PERIODS)


def _dc_blocks(vdd, fit_codes):
    """Pump and filter instances for one DC sweep of the control voltage over the window."""
    # Preset each clamp's HOLD inverter, which at zero bias left the first Newton step singular at tt and -40 C
    lines = [".options itl1=500 itl2=200",
             ".nodeset v(xfilter_held.holdb)=0 v(xfilter_free.holdb)={vdd}",
             "vsupply vdd 0 {vdd}",
             f"vsweep sweep 0 {vdd / 2:.6f}",
             "vhigh high 0 {vdd}"]
    instances = [(f"up{code}", code, "up", 1) for code in fit_codes]
    instances += [(f"dn{code}", code, "dn", 1) for code in fit_codes]
    instances += [("off", max(fit_codes), "up", 0)]
    for name, code, side, enable in instances:
        levels = {"up": side == "up", "upb": side != "up", "dn": side == "dn", "dnb": side != "dn"}
        lines += [f"xbias_{name} vdd 0 ipump_{name} ivtoi_{name} iota_{name} vmid_{name} bias",
                  f"nvtoi_{name} ivtoi_{name} ivtoi_{name} vdd vdd pmos_lvt nfin=12 l=60n",
                  f"vmeas_{name} sweep vctrl_{name} 0",
                  f"ren_{name} {'high' if enable else '0'} en_{name} 100"]
        lines += [f"r{pin}_{name} {'high' if level else '0'} {pin}_{name} 1k" for pin, level in levels.items()]
        lines += [f"ricp{bit}_{name} {'high' if (code >> bit) & 1 else '0'} icp{bit}_{name} 1k" for bit in range(5)]
        pins = " ".join(f"{pin}_{name}" for pin in ("up", "upb", "dn", "dnb", "en"))
        pins += " " + " ".join(f"icp{bit}_{name}" for bit in range(5))
        lines.append(f"xpump_{name} {pins} ipump_{name} iota_{name} vctrl_{name} vdd 0 charge_pump")

    # Filter clamp on with VCTRL from the sweep, and off with VTUNE from it
    lines += ["vtmeas_held sweep vctrl_held 0",
              "xfilter_held vctrl_held vtune_held high vdd 0 loop_filter",
              "vtmeas_free sweep vtune_free 0",
              "xfilter_free vctrl_free vtune_free 0 vdd 0 loop_filter"]
    low = vdd / 2 - WINDOW
    lines.append(f".dc vsweep {low:.6f} {vdd / 2 + 1.5 * WINDOW:.6f} {WINDOW:.6f}")
    return lines, instances


def measure_pump(fit_codes=CODES, stem="model_pump"):
    """Pump currents at every code, leakage, and the HOLD clamp, from one DC sweep over the window.

    Returns {"up": {code: A}, "down": {code: A}, "pump_leak": A, "hold_leak": A, "clamp": {...}} with
    currents positive in their own direction, leakage positive into the filter, and the clamp as
    clamp_network gives it.
    """
    _, vdd, _, params = sim.corner()
    lines, instances = _dc_blocks(vdd, fit_codes)
    vectors = [f"i(vmeas_{name})" for name, *_ in instances] + ["i(vtmeas_held)", "i(vtmeas_free)"]
    vectors += [f"v(xfilter_held.{node})" for node in CLAMP_NODES]
    data = sim.run(sim.deck("\n".join(lines), "Pump and filter at DC over the window"), stem, vectors)
    sweep = next(iter(data.values()))
    if sweep.size != len(OFFSETS):
        raise sim.SimulationError(f"{stem}: the sweep has {sweep.size} points, not {len(OFFSETS)}")
    middle = int(np.argmin(np.abs(sweep - vdd / 2)))

    # The sweep source sinks what the pump pushes into VCTRL, so its current is minus the pump's
    found = {"up": {}, "down": {}}
    for code in fit_codes:
        found["up"][code] = -float(data[f"i(vmeas_up{code})"][middle])
        found["down"][code] = float(data[f"i(vmeas_dn{code})"][middle])
    leak = -data["i(vmeas_off)"]
    found["pump_leak"] = float(leak[np.argmax(np.abs(leak))])
    free = -data["i(vtmeas_free)"]
    found["hold_leak"] = float(free[np.argmax(np.abs(free))])
    inside = [data[f"v(xfilter_held.{node})"] for node in CLAMP_NODES]
    found["clamp"] = clamp_network(sweep, data["i(vtmeas_held)"], *inside, R1 * params.get("rscale", 1.0))
    return found


def divider_bench(frequency, ratios, release, stop, step):
    """Dividers side by side, each clocked through 100 ohm and its own tap_buffer and loaded like the PFD."""
    period = 1 / frequency
    edge = min(20e-12, period / 8)
    lines = ["vsup vdd 0 PWL(0 0 100p {vdd})",
             f"vclk clksource 0 PULSE(0 {{vdd}} {period / 4:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})",
             f"vrst rstsource 0 PWL(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)"]
    for n in ratios:
        p, s = codes(n)
        pins = {f"p{bit}": (p >> bit) & 1 for bit in range(3)} | {f"s{bit}": (s >> bit) & 1 for bit in range(3)}
        lines += [f"rclk{n} clksource in{n} 100",
                  f"xtap{n} in{n} ck{n} vdd 0 tap_buffer",
                  f"rrst{n} rstsource rst{n} 100",
                  f"xdiv{n} ck{n} " + " ".join(f"{pin}_{n}" for pin in pins) + f" rst{n} fb{n} vdd 0 divider",
                  f"nfbp{n} fbload{n} fb{n} vdd vdd pmos_lvt nfin=2 l=20n",
                  f"nfbn{n} fbload{n} fb{n} 0 0 nmos_lvt nfin=2 l=20n"]
        lines += [f"r{pin}_{n} {'vdd' if level else '0'} {pin}_{n} 1k" for pin, level in pins.items()]
        lines += [f"cwire_{net}{n} {net}{n} 0 {{wire}}" for net in ("in", "ck", "rst", "fb", "fbload")]
    lines.append(f".tran {step:.3e} {stop:.6e} 0 {step:.3e}")
    return "\n".join(lines)


def divider_cycles(ratios, periods):
    """Input cycles after release for `periods` whole FB periods at the largest N.

    The prescaler parks one input edge before its output rises, so the first FB edge comes within
    five input edges. Three more cover the last FB edge's delay and the reading of it.
    """
    if not ratios or min(ratios) < 1 or periods < 1:
        raise FitError("the divider run needs a ratio and a period")
    return periods * max(ratios) + 8


def run_dividers(frequency, ratios, stem, periods=2, step=DIVIDER_STEP):
    """{N: (CK rising edges, FB rising edges)} and the release time, from one transient."""
    _, vdd, _, _ = sim.corner()
    stop = DIVIDER_RELEASE + divider_cycles(ratios, periods) / frequency
    text = sim.deck(divider_bench(frequency, ratios, DIVIDER_RELEASE, stop, step),
                    f"dividers at {frequency * 1e-9:.3f} GHz", ["divider.sp"])
    vectors = [f"v({net}{n})" for n in ratios for net in ("ck", "fb")] + [f"v(rst{ratios[0]})"]
    data = sim.run(text, stem, vectors)
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    time = data["time"][keep]
    release = measure.crossings(time, data[f"v(rst{ratios[0]})"][keep], vdd / 2, "fall")
    if release.size != 1:
        raise sim.SimulationError(f"{stem}: RST fell {release.size} times")
    edges = {n: (measure.crossings(time, data[f"v(ck{n})"][keep], vdd / 2, "rise"),
                 measure.crossings(time, data[f"v(fb{n})"][keep], vdd / 2, "rise")) for n in ratios}
    return edges, float(release[0])


def measure_divider(stem="model_divider", ratios=DIVIDER_RATIOS):
    """Steady delay, first-edge latency and wake count of the divider at each N, by default 12, 16 and 18."""
    edges, release = run_dividers(DIVIDER_GHZ * 1e9, tuple(ratios), stem)
    return {n: divider_timing(clock, feedback, release, n) for n, (clock, feedback) in edges.items()}


def divides(clock, feedback, release, n, periods=2):
    """True when FB, after its first edge past release, makes `periods` periods of exactly N clock edges."""
    after = measure._series(feedback, "FB edges", 0)
    after = after[after > release]
    if after.size < periods + 1:
        return False
    return bool(np.all(measure.period_counts(clock, after) == n))


def measure_fmax(top_hz, stem="model_fmax"):
    """Highest tested input frequency at which the divider holds N = 18, and whether it is a bound only.

    The divider is first tried a little above the ring's fastest frequency. If it holds there, that
    frequency is kept as a lower bound, which is all the model needs. Otherwise fmax is bisected.
    """
    high = FMAX_HEADROOM * top_hz
    edges, release = run_dividers(high, (FMAX_RATIO,), f"{stem}_top")
    if divides(*edges[FMAX_RATIO], release, FMAX_RATIO):
        return high, True
    low = FMAX_FLOOR_GHZ * 1e9
    for index in range(FMAX_STEPS):
        middle = (low + high) / 2
        edges, release = run_dividers(middle, (FMAX_RATIO,), f"{stem}_{index}")
        low, high = (middle, high) if divides(*edges[FMAX_RATIO], release, FMAX_RATIO) else (low, middle)
    return low, False


def measure_pfd_timing(step=PFD_STEP):
    """PFD and LATE sampler timing in the pfd bench's deck, over the cycles that the model reads, in seconds.

    Returns {"reset_pulse", "offset", "late_lag", "late_lead", "late_errors"}: the lag chain runs from
    REF to the clock that samples UP, the lead chain delays DN into a flip-flop clocked by REF.
    """
    import importlib.util
    spec = importlib.util.spec_from_file_location("pfd_bench", ROOT / "benches" / "pfd.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    _, vdd, _, _ = sim.corner()

    # Run the pfd bench's deck over a settling cycle, an in-phase cycle and a LATE lead
    offsets = np.array(PFD_OFFSETS_PS) * 1e-12
    fb_edges = bench.FIRST + bench.PERIOD * np.arange(offsets.size) + offsets
    stop = bench.FIRST + (offsets.size - 0.5) * bench.PERIOD
    print(f"running {offsets.size} reference cycles of the pfd bench with FB offsets {PFD_OFFSETS_PS} ps", flush=True)
    data = sim.run(sim.deck(bench.body(fb_edges, False, stop, step), "pfd timing cases"), "pfd_timing",
                   ["v(up)", "v(dn)", "v(ref)", "v(late)", "v(xlate.dck)", "v(xlate.e4)"])
    edges = bench.FIRST + bench.PERIOD * np.arange(offsets.size)
    return pfd_timing(pfd_cycle_figures(data, vdd / 2, edges, bench.PERIOD, bench.LATE_PS))


def pfd_cycle_figures(data, level, edges, period, late_ps):
    """The pfd bench's figures in ps from a run of PFD_OFFSETS_PS, whose REFCLK edges are `edges`.

    The reset pulse is the narrower of UP and DN in the in-phase cycle, the lag chain the mean delay
    from REF to the lag flip-flop's clock, and the lead chain the delay from DN to the lead flip-flop's
    input in the cycle with FB ahead. LATE is read 0.4 of a period after each REF edge.
    """
    time = data["time"]
    edges = measure._increasing(edges, "REF edges", len(PFD_OFFSETS_PS))
    ref = measure.crossings(time, data["v(ref)"], level, "rise")
    if ref.size < edges.size:
        raise FitError(f"REF rose {ref.size} times in {edges.size} cycles")
    ref = ref[:edges.size]

    # Reset pulse in phase
    settled, lead = PFD_OFFSETS_PS.index(0, 1), PFD_OFFSETS_PS.index(-late_ps)
    window = (edges[settled] - period / 4, edges[settled] + period / 4)
    up = measure.pulse_width(time, data["v(up)"], level, *window)
    down = measure.pulse_width(time, data["v(dn)"], level, *window)

    # Lag chain in every cycle, lead chain on the wide DN pulse
    lag = float(np.mean(measure.phase_error(ref, measure.crossings(time, data["v(xlate.dck)"], level, "rise"))))
    rises = measure.crossings(time, data["v(dn)"], level, "rise")
    rises = rises[(rises > edges[lead] - period / 4) & (rises < edges[lead])]
    delayed = measure.crossings(time, data["v(xlate.e4)"], level, "fall")
    if rises.size != 1 or not np.any(delayed > rises[0]):
        raise FitError(f"no single DN edge and delayed DN edge in the cycle with FB {late_ps} ps ahead")
    lead_delay = float(delayed[delayed > rises[0]][0] - rises[0])

    # LATE only where the error reaches the sampler's threshold
    readings = measure.levels_at(time, data["v(late)"], level, ref + 0.4 * period)
    expected = np.abs(PFD_OFFSETS_PS) >= late_ps
    print(f"  in phase: UP {up * 1e12:.1f} ps, DN {down * 1e12:.1f} ps; LATE "
          + " ".join("high" if late else "low" for late in readings), flush=True)
    return {"reset_pulse_ps": min(up, down) * 1e12, "static_offset_ps": (up - down) * 1e12,
            "late_lag_delay_ps": lag * 1e12, "late_lead_delay_ps": lead_delay * 1e12,
            "late_errors": int(np.count_nonzero(readings != expected))}


def pfd_timing(figures):
    """Seconds from the pfd bench's figures in ps."""
    keys = {"reset_pulse": "reset_pulse_ps", "offset": "static_offset_ps", "late_lag": "late_lag_delay_ps",
            "late_lead": "late_lead_delay_ps"}
    timing = {}
    for name, key in keys.items():
        try:
            value = float(figures[key])
        except (KeyError, TypeError, ValueError):
            raise FitError(f"the pfd bench gave no {key}") from None
        if not np.isfinite(value):
            raise FitError(f"{key} is not finite")
        timing[name] = value * 1e-12
    for name in ("reset_pulse", "late_lag", "late_lead"):
        if timing[name] <= 0:
            raise FitError(f"{keys[name]} must be positive, not {timing[name] * 1e12:g}")
    if timing["late_lag"] <= timing["reset_pulse"] or timing["late_lead"] <= timing["reset_pulse"]:
        raise FitError("a LATE chain is no longer than the reset pulse")
    timing["late_errors"] = int(figures.get("late_errors", 0))
    return timing


def measure_pfd(code):
    """PFD timing from the pfd bench's phase cases, and the phase offset of PFD and pump at one code."""
    print("measuring the PFD reset pulse and the LATE sampler's chains", flush=True)
    pfd = measure_pfd_timing()
    print(f"  reset pulse {pfd['reset_pulse'] * 1e12:.1f} ps, UP less DN in phase {pfd['offset'] * 1e12:+.2f} ps, "
          f"LATE lag chain {pfd['late_lag'] * 1e12:.1f} ps, lead chain {pfd['late_lead'] * 1e12:.1f} ps "
          f"(schematic), {pfd['late_errors']} LATE readings wrong", flush=True)
    print(f"measuring the phase offset of PFD and pump at code {code}", flush=True)
    pfd["phase_offset"], gain = measure_phase_offset(code)
    print(f"  net charge zero with FB {pfd['phase_offset'] * 1e12:+.2f} ps after REF, {gain * 1e6:.2f} uA of "
          f"charge per cycle for each second of error (schematic), CPU so far {cpu_seconds():.0f} s", flush=True)
    return pfd


def phase_offset_bench(vdd, code, offsets_ps, step):
    """PFD and pump at one code, with VCTRL held at VMID and FB moved from REF by offsets_ps, one a cycle.

    REFCLK and FB reach the PFD through matching ref_buffer paths, and the pump's bias is drawn.
    """
    fb_edges = REF_START + REF_PERIOD * np.arange(len(offsets_ps)) + np.asarray(offsets_ps) * 1e-12
    ref_edges = REF_START + REF_PERIOD * np.arange(len(offsets_ps) + 1)
    stop = REF_START + (len(offsets_ps) - 0.25) * REF_PERIOD
    nodes = " ".join(f"v(xpump.{net})={vdd / 2:.6f}" for net in ("dummy", "rep", "zrep", "zbuf"))
    lines = [".options itl1=500",
             f".nodeset {nodes}",
             "vsupply vdd 0 {vdd}",
             f"vctl vctrl 0 {vdd / 2:.6f}",
             "xbias vdd 0 ipump ivtoi iota vmid bias",
             "nvtoi ivtoi ivtoi vdd vdd pmos_lvt nfin=12 l=60n",
             "ren vdd en 100",
             *sim.clock("ref", "refclk", ref_edges, REF_PERIOD, REF_EDGE),
             *sim.clock("fb", "fbclk", fb_edges, REF_PERIOD, REF_EDGE),
             "xrefbuffer refclk ref vdd 0 ref_buffer",
             "xfbbuffer fbclk fb vdd 0 ref_buffer",
             "rrst 0 rst 100",
             "xpfd ref fb rst up upb dn dnb vdd 0 pfd",
             "xlate ref up dn late vdd 0 late_sampler",
             "xpump up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ipump iota vctrl vdd 0 charge_pump"]
    lines += [f"ricp{bit} {'vdd' if (code >> bit) & 1 else '0'} icp{bit} 100" for bit in range(5)]
    nets = ["refclk", "ref", "fbclk", "fb", "up", "upb", "dn", "dnb", "ipump", "ivtoi", "iota", "vmid", "late", "en"]
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in nets]
    lines.append(f".tran {step:.3e} {stop:.6e} 0 {step:.3e}")
    return "\n".join(lines), ref_edges[:len(offsets_ps)]


def zero_charge_offset(errors, charges):
    """FB minus REF at which the pump's charge per cycle is zero, from a straight line through the cycles.

    The charge must rise with the error (UP for a lagging FB), or the fit fails.
    """
    errors = measure._series(errors, "errors")
    charges = measure._series(charges, "charges")
    if errors.size != charges.size:
        raise FitError(f"{errors.size} phase errors against {charges.size} charges")
    if np.ptp(errors) <= 0:
        raise FitError("the phase errors do not spread, so no line fits")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise FitError(f"the charge falls as FB lags more (slope {slope:.4g} A), so UP and DN are swapped")
    return float(-intercept / slope), float(slope)


def measure_phase_offset(code=OFFSET_CODE, stem="model_offset", step=PFD_STEP):
    """(phase offset, pump gain) of the PFD and pump at one code: the FB minus REF at the PFD's inputs at
    which the net charge per cycle is zero, in seconds, and the charge per second of error, in amperes.

    The first cycle only sets the flip-flops, and each offset runs twice, so that only the second of
    each pair is read.
    """
    _, vdd, _, _ = sim.corner()
    body, ref_edges = phase_offset_bench(vdd, code, OFFSET_PS, step)
    data = sim.run(sim.deck(body, f"PFD and pump phase offset at code {code}"), stem,
                   ["i(vctl)", "v(ref)", "v(fb)"])
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    if ref.size < len(OFFSET_PS):
        raise sim.SimulationError(f"{stem}: REF rose {ref.size} times in {len(OFFSET_PS)} cycles")
    errors = measure.phase_error(ref[:len(OFFSET_PS)], fb)
    charges = []
    for edge in ref_edges:
        inside = (time >= edge - REF_PERIOD / 2) & (time <= edge + REF_PERIOD / 2)
        charges.append(np.trapezoid(data["i(vctl)"][inside], time[inside]))
    read = np.arange(2, len(OFFSET_PS), 2)
    return zero_charge_offset(errors[read], np.array(charges)[read])


# Fits

def fit_bands(table):
    """Per band (centre Hz, slope Hz/V, curvature Hz/V^2) through the window ends and VMID."""
    if table is None:
        raise FitError("the band table is missing")
    return [_fit_band(table, band) for band in range(BANDS)]


def _fit_band(table, band):
    try:
        hertz = np.array([float(table[(band, offset)]) for offset in OFFSETS])
    except KeyError:
        raise FitError(f"band {band} lacks a point of the window") from None
    if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise FitError(f"band {band} has a frequency that is not positive")
    if np.any(np.diff(hertz) <= 0):
        raise FitError(f"band {band} does not rise with VTUNE")
    curve, slope, centre = np.polyfit(np.array(OFFSETS), hertz, 2)
    return float(centre), float(slope), float(curve)


def fit_bands_sparse(table):
    """Band fits from every band at VMID and the window ends of some bands.

    A band without its ends keeps its own centre and borrows the slope and curvature of the nearest
    band that has them. Returns (fits as fit_bands gives them, {band: band it borrows from}).
    """
    if not table:
        raise FitError("the band table is missing")
    full = [band for band in range(BANDS) if all((band, offset) in table for offset in OFFSETS)]
    if not full:
        raise FitError("no band has both window ends")
    own = {band: _fit_band(table, band) for band in full}
    fits, borrowed = [], {}
    for band in range(BANDS):
        try:
            centre = float(table[(band, 0.0)])
        except KeyError:
            raise FitError(f"band {band} has no point at VMID") from None
        if not np.isfinite(centre) or centre <= 0:
            raise FitError(f"band {band} has a frequency that is not positive")
        if band in own:
            fits.append(own[band])
            continue
        source = min(full, key=lambda index: (abs(index - band), index))
        borrowed[band] = source
        fits.append((centre, own[source][1], own[source][2]))
    centres = [fit[0] for fit in fits]
    if np.any(np.diff(centres) <= 0):
        raise FitError("the band centres do not rise with the band")
    return fits, borrowed


def fit_band_through(fit, offset, hertz):
    """A band's (centre, slope, curvature) moved by a constant so that it gives hertz at VTUNE - VMID = offset.

    The fit through the window ends and VMID can miss the ring by a few MHz between them, which moves the
    loop's settled VTUNE. A point measured where the loop settles pins the frequency there.
    """
    try:
        centre, slope, curve = (float(value) for value in fit)
        offset, hertz = float(offset), float(hertz)
    except (TypeError, ValueError):
        raise FitError("the band fit and its point must be numbers") from None
    if not all(np.isfinite(value) for value in (centre, slope, curve, offset, hertz)):
        raise FitError("the band fit or its point is not finite")
    if hertz <= 0 or slope <= 0:
        raise FitError("the band's point and slope must be positive")
    if abs(offset) > WINDOW:
        raise FitError(f"VMID{offset:+.3f} V lies outside the window")
    return centre + hertz - (centre + slope * offset + curve * offset * offset), slope, curve


def band_frequency(fits, band, offset):
    centre, slope, curve = fits[band]
    return centre + slope * offset + curve * offset * offset


def lock_point(fits, hertz):
    """(band, VTUNE - VMID, Kvco in Hz/V) at which the ring runs at hertz.

    The band is the one whose VMID frequency is nearest, as the band search's last step keeps.
    """
    if not fits:
        raise FitError("the band fits are missing")
    band = min(range(len(fits)), key=lambda index: abs(fits[index][0] - hertz))
    centre, slope, curve = fits[band]
    if abs(curve) < 1e-9 * abs(slope):
        offset = (hertz - centre) / slope
    else:
        roots = np.roots([curve, slope, centre - hertz])
        real = [root.real for root in roots if abs(root.imag) < 1e-9]
        if not real:
            raise FitError(f"band {band} never reaches {hertz * 1e-9:.3f} GHz")
        offset = min(real, key=abs)
    if abs(offset) > WINDOW:
        raise FitError(f"band {band} reaches {hertz * 1e-9:.3f} GHz only at VMID{offset:+.3f} V, outside the window")
    return band, float(offset), float(slope + 2 * curve * offset)


def lock_estimates(fits, ratios=RATIOS):
    """{N: (band, VTUNE - VMID)} of each N's lock point on the band fits, in the band that the search keeps."""
    return {n: lock_point(fits, n * REF_HZ)[:2] for n in ratios}


def lock_run_points(estimates, span=LOCK_SPAN):
    """The ring points that measure each lock point of lock_estimates: the estimate and span either side."""
    return list(dict.fromkeys((band, offset + delta) for band, offset in estimates.values() for delta in (-span, 0.0, span)))


def solve_lock(offsets, hertz, target):
    """(VTUNE - VMID, Kvco in Hz/V) at which a quadratic through three measured points of one band runs at
    target Hz.

    The points must rise with VTUNE, and the root must lie within one span of the three points and inside
    the window.
    """
    offsets = measure._increasing(offsets, "offsets", 3)
    hertz = measure._series(hertz, "frequencies", 3)
    target = measure._number(target, "target")
    if offsets.size != 3 or hertz.size != 3:
        raise FitError(f"a lock point needs three points, not {offsets.size} offsets and {hertz.size} frequencies")
    if np.any(hertz <= 0) or np.any(np.diff(hertz) <= 0):
        raise FitError("the ring does not rise with VTUNE around the lock point")
    curve, slope, centre = np.polyfit(offsets - offsets[1], hertz, 2)
    span = float(np.max(np.diff(offsets)))
    roots = [root.real for root in np.roots([curve, slope, centre - target]) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if abs(root) <= 2 * span]
    if not roots:
        raise FitError(f"{target * 1e-9:.4f} GHz lies more than a span of {span * 1e3:.0f} mV beyond the points "
                       f"measured around VMID{offsets[1]:+.4f} V")
    root = min(roots, key=abs)
    offset = float(offsets[1] + root)
    if abs(offset) > WINDOW:
        raise FitError(f"the lock point VMID{offset:+.4f} V lies outside the window")
    return offset, float(slope + 2 * curve * root)


def measure_lock_points(fits, ratios=RATIOS, step=BAND_STEP, stem="lock_points"):
    """{N: (band, VTUNE - VMID, Kvco in Hz/V)} of the ring at each N's lock point, from one transient.

    The band is the one whose VMID frequency is nearest N x 250 MHz, as the search keeps it, and the ring
    runs at the point that its fit gives and LOCK_SPAN either side, from which the lock point and the
    ring's own slope there are solved. The fit's slope alone read Kvco up to 16 % low at ff, where the
    curves bend more than a quadratic through the window's ends.
    """
    estimates = lock_estimates(fits, ratios)
    table = tuning.curves(lock_run_points(estimates), step, stem, settle=LOCK_SETTLE)
    found = {}
    for n, (band, offset) in estimates.items():
        offsets = [offset - LOCK_SPAN, offset, offset + LOCK_SPAN]
        found[n] = (band, *solve_lock(offsets, [table[(band, point)] for point in offsets], n * REF_HZ))
    return found


def fit_pump(up, down):
    """Unit up and down currents by least squares through the origin over the codes, and their mismatch in %."""
    if not up or not down or set(up) != set(down):
        raise FitError("the pump currents need the same codes up and down")
    code = np.array(sorted(up), dtype=float)
    source = np.array([up[key] for key in sorted(up)], dtype=float)
    sink = np.array([down[key] for key in sorted(down)], dtype=float)
    if not np.all(np.isfinite(source)) or not np.all(np.isfinite(sink)):
        raise FitError("a pump current is not finite")
    if np.any(source <= 0) or np.any(sink <= 0):
        raise FitError("a pump current has the wrong sign")
    unit_up = float(code @ source / (code @ code))
    unit_down = float(code @ sink / (code @ code))
    return unit_up, unit_down, 200 * (unit_up - unit_down) / (unit_up + unit_down)


def clamp_network(volts, current, divider, zero, r1):
    """The HOLD clamp of loop_filter from a sweep of VCTRL with HOLD high.

    current is what the sweep pushes into VCTRL, divider and zero the voltages of the clamp's divider
    node and of C1's top, and r1 the corner's R1. C1 and VTUNE take no current at DC, so all of it leaves
    through the divider, and R1 carries the share of C1's gate. Each resistance is the chord between
    the sweep's ends. Returns {"ctrl", "zero", "source": ohm, "volts": V}: the VCTRL gate, the C1 gate,
    the divider's source resistance and its voltage with no load.
    """
    volts = measure._series(volts, "volts", 2)
    arrays = [measure._series(values, name, 2) for values, name in ((current, "current"), (divider, "divider"),
                                                                       (zero, "zero"))]
    if any(values.size != volts.size for values in arrays):
        raise FitError("the clamp sweep and its readings differ in length")
    current, divider, zero = arrays
    r1 = measure._number(r1, "R1")
    if r1 <= 0:
        raise FitError(f"R1 must be positive, not {r1!r}")

    # Split the current between the two gates
    through_zero = (volts - zero) / r1
    through_ctrl = current - through_zero

    def chord(across, through, name):
        if through[-1] == through[0] or (across[-1] - across[0]) / (through[-1] - through[0]) <= 0:
            raise FitError(f"the HOLD clamp's {name} does not conduct")
        return float((across[-1] - across[0]) / (through[-1] - through[0]))

    found = {"ctrl": chord(volts - divider, through_ctrl, "VCTRL gate"),
             "zero": chord(zero - divider, through_zero, "C1 gate"),
             "source": chord(divider, current, "divider")}
    least = int(np.argmin(np.abs(current)))
    found["volts"] = float(divider[least] - found["source"] * current[least])
    return found


def clamp_resistance(clamp, r1):
    """Resistance from VCTRL to the clamp's source, with C1's branch through R1 beside the VCTRL gate."""
    zero_branch = r1 + clamp["zero"]
    return clamp["ctrl"] * zero_branch / (clamp["ctrl"] + zero_branch) + clamp["source"]


def divider_timing(clock, feedback, release, n):
    """(steady delay, first-edge extra latency, input edges from release to the first FB edge's trigger).

    Each later FB edge follows the N-th input edge after the previous one, so the input edge N before
    the second FB edge's trigger is the first FB edge's trigger. The trigger of a steady edge is the
    last input edge before it, so the clock period must exceed the delay.
    """
    clock = measure._increasing(clock, "clock edges")
    feedback = measure._series(feedback, "FB edges", 0)
    after = feedback[feedback > release]
    if after.size < 3:
        raise FitError(f"N = {n}: {after.size} FB edges after release, fewer than 3")
    triggers = np.searchsorted(clock, after[1:]) - 1
    if np.any(triggers < 0):
        raise FitError(f"N = {n}: an FB edge comes before any input edge")
    if np.any(np.diff(triggers) != n):
        raise FitError(f"N = {n}: FB periods of {list(np.diff(triggers))} input edges")
    delays = after[1:] - clock[triggers]
    period = float(np.median(np.diff(clock)))
    if np.any(delays >= period) or np.ptp(delays) > 0.05 * period:
        raise FitError(f"N = {n}: FB delays of {delays * 1e12} ps are not steady under one input period")
    first = triggers[0] - n
    if first < 0 or clock[first] <= release:
        raise FitError(f"N = {n}: the first FB edge has no input edge after release to follow")
    count = int(first - np.searchsorted(clock, release) + 1)
    delay = float(np.mean(delays))
    return delay, float(after[0] - clock[first] - delay), count


def model_parameters(vdd, rscale, cscale, bands, pump, pfd, timing, fmax, ratio=16):
    """The fitted values that model_deck takes, from the measurements and fits at one corner.

    The divider's delays are those at N = ratio.
    """
    unit_up, unit_down, _ = fit_pump(pump["up"], pump["down"])
    if ratio not in timing:
        raise FitError(f"the divider was not measured at N = {ratio}")
    delay, extra, _ = timing[ratio]
    try:
        clamp = {key: float(pump["clamp"][key]) for key in CLAMP_KEYS}
    except (KeyError, TypeError, ValueError):
        raise FitError("the HOLD clamp's fit is missing or garbled") from None
    for name, value in (("vdd", vdd), ("rscale", rscale), ("cscale", cscale), ("fmax", fmax),
                        ("divider delay", delay), *((f"clamp's {key}", clamp[key]) for key in CLAMP_KEYS)):
        if not np.isfinite(value) or value <= 0:
            raise FitError(f"the {name} must be positive, not {value!r}")
    if clamp["volts"] >= vdd:
        raise FitError(f"the clamp's divider gives {clamp['volts']:.4f} V, not below VDD")
    if len(bands) != BANDS:
        raise FitError(f"{len(bands)} band fits, not {BANDS}")
    return {"vdd": vdd, "rscale": rscale, "cscale": cscale, "bands": list(bands),
            "unit_up": unit_up, "unit_down": unit_down, "pump_leak": pump["pump_leak"],
            "hold_leak": pump["hold_leak"], "clamp": clamp,
            "reset_pulse": pfd["reset_pulse"], "phase_offset": pfd["phase_offset"],
            "late_lag": pfd["late_lag"], "late_lead": pfd["late_lead"],
            "divider_delay": delay, "first_extra": extra, "fmax": fmax}


def filter_values(rscale, cscale):
    return R1 * rscale, C1 * cscale, C2 * cscale, R3 * rscale, C3 * cscale


def open_loop(omega, icp, kvco, n, r1, c1, c2, r3, c3, delay=SAMPLING_DELAY):
    """Open-loop gain at angular frequencies omega: Icp Z(s) Kvco / (N s), times the PFD's delay.

    Z runs from the pump current to VTUNE. A capacitor of 0 leaves its branch out.
    """
    s = 1j * np.asarray(omega, dtype=float)
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    impedance = 1 / admittance / (1 + s * r3 * c3)
    return icp * kvco * impedance / (n * s) * np.exp(-s * delay)


def loop_figures(icp, kvco, n, r1, c1, c2, r3, c3, delay=SAMPLING_DELAY):
    """Closed-loop -3 dB bandwidth in Hz and phase margin in degrees of the linear loop.

    icp in A, kvco in Hz/V. The open loop is Icp Z(s) Kvco / (N s) e^(-s delay), where the delay, by
    default half a reference period, stands for the PFD's sampling.
    """
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("r1", r1), ("c1", c1)):
        if not np.isfinite(value) or value <= 0:
            raise FitError(f"{name} must be positive, not {value!r}")
    for name, value in (("c2", c2), ("r3", r3), ("c3", c3), ("delay", delay)):
        if not np.isfinite(value) or value < 0:
            raise FitError(f"{name} must not be negative, not {value!r}")
    values = (icp, kvco, n, r1, c1, c2, r3, c3, delay)

    # Find the crossover on a fine grid, then refine it
    omega = np.logspace(3, 12, 9001)
    gain = np.abs(open_loop(omega, *values))
    above = np.flatnonzero(gain[:-1] >= 1)
    if not above.size or above[-1] + 1 >= omega.size or gain[0] < 1:
        raise FitError("the open loop does not cross unity gain once inside the grid")
    index = above[-1]
    crossover = brentq(lambda w: np.log(np.abs(open_loop(w, *values))), omega[index], omega[index + 1])

    # Take the phase with the delay's own share added exactly, since angle() wraps
    rational = open_loop(crossover, *values[:-1], 0.0)
    phase = np.degrees(np.angle(rational)) - np.degrees(crossover * delay)
    if phase > 0:
        phase -= 360
    margin = 180 + phase

    # Walk up the closed loop to its -3 dB point
    closed = np.abs(1 / (1 + 1 / open_loop(omega, *values)))
    below = np.flatnonzero((closed < 1 / np.sqrt(2)) & (omega > crossover / 10))
    if not below.size:
        raise FitError("the closed loop never falls 3 dB")
    index = below[0]
    fraction = (closed[index - 1] - 1 / np.sqrt(2)) / (closed[index - 1] - closed[index])
    bandwidth = np.exp(np.log(omega[index - 1]) + fraction * (np.log(omega[index]) - np.log(omega[index - 1])))
    return float(bandwidth / (2 * np.pi)), float(margin)


def spread_pct(value, typical):
    """Signed difference of value from typical, in percent of typical."""
    if not np.isfinite(typical) or typical <= 0:
        raise FitError("the typical value must be positive")
    if not np.isfinite(value):
        raise FitError("the value is not finite")
    return float(100 * (value / typical - 1))


def worst(figures, key=max):
    """(name, value) of the worst entry of {name: value}, by key."""
    if not figures:
        raise FitError("there is nothing to pick the worst from")
    name = key(figures, key=lambda item: figures[item])
    return name, figures[name]


# Events of a run

def read_events(path):
    """REF edges, FB edges and control changes that the model's logic wrote."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    ref, fb, changes = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "R" and len(fields) == 2:
                ref.append(float(fields[1]) * 1e-9)
            elif fields[0] == "F" and len(fields) == 2:
                fb.append(float(fields[1]) * 1e-9)
            elif fields[0] == "S" and len(fields) % 2 == 0:
                state = {fields[index]: fields[index + 1] for index in range(2, len(fields), 2)}
                state = {key: value if key == "bandt" else int(value) for key, value in state.items()}
                changes.append((float(fields[1]) * 1e-9, state))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise FitError(f"{path.name} line {number} is garbled: {line!r}") from None
    return np.array(ref), np.array(fb), changes


def require_reference(ref, period=REF_PERIOD, tolerance=1e-12):
    """Fail unless the REF edges that the logic saw come every period: a lost edge would make the
    controller's windows count wrong."""
    ref = measure._increasing(ref, "REF edges")
    gaps = np.flatnonzero(np.abs(np.diff(ref) - period) > tolerance)
    if gaps.size:
        raise FitError(f"the logic saw {gaps.size} REF intervals other than {period * 1e9:g} ns, the first "
                       f"{(ref[gaps[0] + 1] - ref[gaps[0]]) * 1e9:.4f} ns from {ref[gaps[0]] * 1e9:.3f} ns")


def read_sequence(path):
    """[(mark, time in s)] from the register sequence's log."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    marks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("reset", "lock", "timeout", "standby", "wake", "end"):
            raise FitError(f"{path.name} line {number} is garbled: {line!r}")
        marks.append((fields[0], float(fields[1]) * 1e-9))
    return marks


def first_change(changes, signal, value, after=0.0):
    """Time of the first change at or after `after` that sets signal to value, or None."""
    for time, state in changes:
        if time >= after and state.get(signal) == value:
            return time
    return None


def last_exceedance(times, errors, limit):
    """Time after which abs(error) stays within limit, interpolated between REF edges.

    Returns times[0] when the error is within limit from the start, and raises FitError when it
    is still outside at the last edge.
    """
    times, errors = measure._waveform(times, errors, "errors")
    limit = measure._number(limit, "limit")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if not outside.size:
        return float(times[0])
    index = outside[-1]
    if index == errors.size - 1:
        raise FitError(f"the phase error is still {errors[-1] * 1e12:.1f} ps at the last edge")
    level = np.sign(errors[index]) * limit
    fraction = (errors[index] - level) / (errors[index] - errors[index + 1])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def wake_errors(ref, fb, release, stop, hold=HOLD_CYCLES):
    """(REF edges, phase errors, first phase error) from the first FB edge after release up to stop.

    The edges and errors start after the last cycle slip, and the first phase error is that of the first
    REF edge, slip or not.
    """
    ref = measure._increasing(ref, "REF edges")
    fb = measure._increasing(fb, "FB edges")
    fb = fb[(fb > release) & (fb < stop)]
    if fb.size < hold + 2:
        raise FitError(f"{fb.size} FB edges between release and the end of the wake")
    edges = ref[(ref >= release) & (ref <= fb[-1] + REF_PERIOD / 2)]
    edges = edges[edges >= fb[0] - REF_PERIOD / 2]
    first = float(measure.phase_error(edges[:1], fb)[0]) if edges.size else np.nan
    edges = after_slip(edges, fb)
    if edges.size < hold:
        raise SlipError(f"{edges.size} REF edges after the last cycle slip, fewer than {hold}", first)
    errors = measure.phase_error(edges, fb)
    return edges, errors, first


class SlipError(FitError):
    def __init__(self, message, first):
        super().__init__(message)
        self.first = first


def after_slip(ref, fb):
    """REF edges after the last two that share their nearest FB edge, where FB slipped a cycle."""
    ref = measure._series(ref, "REF edges", 0)
    fb = measure._increasing(fb, "FB edges", 1)
    if not ref.size:
        return ref
    shared = np.flatnonzero(np.diff(measure.nearest_edges(ref, fb)) == 0)
    return ref[shared[-1] + 2:] if shared.size else ref


def wake_relock(ref, fb, wake, stop, hold=HOLD_CYCLES):
    """(relock time from wake, first phase error, settled) of one wake in a model run.

    Relock ends where the absolute phase error last exceeds the limit, and counts only when at least
    `hold` REF edges follow inside the window. The error is taken after the last cycle slip, if FB
    slipped. A wake that never settles so, or that slips too late, gives the whole window, a lower
    bound, with settled False.
    """
    try:
        edges, errors, first = wake_errors(ref, fb, wake, stop, hold)
    except SlipError as slip:
        return float(stop - wake), slip.first, False
    outside = np.flatnonzero(np.abs(errors) > PHASE_LIMIT)
    if outside.size and errors.size - 1 - outside[-1] < hold:
        return float(edges[-1] - wake), first, False
    return last_exceedance(edges, errors, PHASE_LIMIT) - wake, first, True


def cold_start_time(marks, changes):
    """Time from the release of reset to the first LOCK, or FitError when the run timed out."""
    starts = [time for mark, time in marks if mark == "reset"]
    if len(starts) != 1:
        raise FitError(f"the sequence released reset {len(starts)} times")
    if any(mark == "timeout" for mark, _ in marks):
        raise FitError("LOCK never rose before the sequence timed out")
    locked = first_change(changes, "lock", 1, starts[0])
    if locked is None:
        raise FitError("LOCK never rose after reset")
    return locked - starts[0]


def lock_timeout(marks):
    """Time from the release of reset to the sequence's timeout mark, or None when LOCK rose in time."""
    starts = [time for mark, time in marks if mark == "reset"]
    stops = [time for mark, time in marks if mark == "timeout"]
    if not stops:
        return None
    if len(starts) != 1 or len(stops) != 1 or stops[0] <= starts[0]:
        raise FitError(f"the sequence has {len(starts)} resets and {len(stops)} timeouts out of order")
    return stops[0] - starts[0]


def wake_windows(marks):
    """[(wake time, end of its window)] from the sequence marks: each wake runs to the next mark."""
    windows = []
    for index, (mark, time) in enumerate(marks):
        if mark != "wake":
            continue
        if index + 1 == len(marks):
            raise FitError("the last wake has no end")
        windows.append((time, marks[index + 1][1]))
    return windows


def locked_state(changes, after):
    """The logic's state at the first LOCK at or after `after`."""
    for time, state in changes:
        if time >= after and state.get("lock") == 1:
            return state
    raise FitError("LOCK never rose")


def thermometer_band(code):
    """Band of a logged BANDT code, most significant bit first."""
    code = str(code)
    if len(code) != BANDS - 1 or set(code) - {"0", "1"} or "10" in code:
        raise FitError(f"the band code {code!r} is not a thermometer code")
    return code.count("1")


# Model run

def compiled():
    """Paths of the compiled Verilog-A and logic, or FitError when a build is missing or older than its sources."""
    logic = list((ROOT / "model").glob("*.sv")) + list((ROOT / "rtl").glob("*.sv"))
    builds = {BUILD / name: [ROOT / "model" / f"{module.removeprefix('durix_')}.va"] for module, name in OSDI.items()}
    builds[BUILD / LOGIC] = logic
    for path, sources in builds.items():
        if not path.is_file():
            raise FitError(f"{path} is missing: run make model")
        if path.stat().st_mtime < max(source.stat().st_mtime for source in sources):
            raise FitError(f"{path} is older than its sources: run make model")
    return list(builds)


def drift(standby=STANDBY_MODELLED):
    """Factor on the leakage while tri-stated, so that the model's standby moves the filter as `standby` seconds would."""
    if not np.isfinite(standby) or standby < STANDBY_CYCLES * REF_PERIOD:
        raise FitError(f"a standby of {standby!r} s is shorter than the {STANDBY_CYCLES} reference cycles that stand for it")
    return standby / (STANDBY_CYCLES * REF_PERIOD)


def comb_times(centres, half_widths, step=COMB_STEP, period=REF_PERIOD):
    """Sorted times in [0, period] with a point every step within half_width of each centre, taken modulo
    the period, and both ends of the period."""
    if step <= 0 or period <= 0:
        raise FitError("the comb needs a positive step and period")
    points = {0.0, period}
    for centre, half in zip(centres, half_widths, strict=True):
        count = int(round(half / step))
        for index in range(-count, count + 1):
            points.add(round((centre + index * step) % period, 16))
    return sorted(points)


def divider_gates(fit):
    """(fmax gate, FB delay) of the model's divider. With the ring's bridge, the logic's output delay and
    the OR gate they make its delay from a ring edge to FB: the fitted delay, unless the fmax gate and
    the logic's delay alone are longer."""
    fmax_gate = 0.5 / fit["fmax"]
    return fmax_gate, max(fit["divider_delay"] - fmax_gate - COSIM_DELAY - 2e-12, 1e-12)


def divider_delay(fit):
    """Delay of the model's divider from a ring edge to FB."""
    return sum(divider_gates(fit)) + COSIM_DELAY + 2e-12


def timing_comb(fit, step=MODEL_STEP):
    """A repeating source whose every corner forces a time point, around the REF crossing and around
    the ring edge that raises FB when the error is the fitted phase offset, for a maximum step of step."""
    crossing = REF_START + REF_EDGE / 2
    ring_edge = crossing + 1e-12 + fit["phase_offset"] - divider_delay(fit)
    times = comb_times((crossing, ring_edge), (COMB_REF, COMB_FB), step / COMB_DIVISOR)
    values = " ".join(f"{time:.6e} {index % 2}" for index, time in enumerate(times[:-1]))
    return [f"vcomb comb 0 PWL({values} {times[-1]:.6e} 0) r=0", "rcomb comb 0 1k"]


def vco_parameters(fits, vdd):
    values = [f"vdd={vdd:.6g}", f"offset_gain={1 / (vdd * 1e-9):.6e}"]
    for band, (centre, slope, curve) in enumerate(fits):
        values += [f"f{band}={centre:.9e}", f"k{band}={slope:.9e}", f"q{band}={curve:.9e}"]
    return " ".join(values)


def model_deck(fit, step, standby=STANDBY_MODELLED, comb=True):
    """The behavioural loop at the corner, with the logic through d_cosim.

    comb adds the forced time points around the reference edges, which suit only this deck's own reference.
    """
    if not 0 < step < COSIM_DELAY:
        raise FitError(f"the model's step of {step * 1e12:g} ps must be shorter than the logic's "
                       f"{COSIM_DELAY * 1e12:g} ps output delay")
    vdd, rscale, cscale = fit["vdd"], fit["rscale"], fit["cscale"]
    r1, c1, c2, r3, c3 = filter_values(rscale, cscale)
    clamp = fit["clamp"]
    fmax_gate, fb_delay = divider_gates(fit)
    pulse = fit["reset_pulse"]
    offset = fit["phase_offset"]
    band = " ".join(f"band{bit}" for bit in range(3, -1, -1))
    band_analog = " ".join(f"band{bit}_a" for bit in range(3, -1, -1))
    icp = " ".join(f"icp{bit}" for bit in range(4, -1, -1))
    icp_analog = " ".join(f"icp{bit}_a" for bit in range(4, -1, -1))
    lines = [
        f"* Durix behavioural loop",
        f'.include "{sim.environment("SIGNOFF_HEADER")}"',
        "vsupply vdd 0 {vdd}",
        "vmid vmid 0 {vdd/2}",

        # reference through 100 ohm with 20 ps edges
        f"vref refsource 0 PULSE(0 {{vdd}} {REF_START:.3e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})",
        "rref refsource refclk 100",
        "aref [refclk] [ref] sense",
        *(timing_comb(fit, step) if comb else []),

        # logic
        f"alogic [div_release_n vco fb late ref] [done shift {icp} {band} "
        "cal_fail lol lock ph_en hold pump_en div_rst fb_first fb_raw] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{BUILD / LOGIC}"] delay={COSIM_DELAY:.3e}',
        f"adrive [{band} {icp} pump_en hold lock shift done] [{band_analog} {icp_analog} pump_en_a hold_a lock_a "
        "shift_a done_a] drive",

        # oscillator, kicked once to leave the origin
        "vkick kick 0 PULSE(0 1 0.2n 10p 10p 30p 1)",
        f"nvco vtune vmid {' '.join(f'band{bit}_a' for bit in range(4))} kick shift_a ck vco_fit",
        f".model vco_fit durix_vco {vco_parameters(fit['bands'], vdd)}",

        # divider: fmax gate, count in the logic, release and FB delays
        "ack [ck] [vco_raw] sense",
        "afmax vco_raw vco fmax_gate",
        f".model fmax_gate d_buffer(rise_delay={fmax_gate:.4e} fall_delay={fmax_gate:.4e} inertial_delay=true)",
        "arelease div_rst div_release_n release_gate",
        ".model release_gate d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "afbdelay fb_raw fb_steady fb_gate",
        f".model fb_gate d_buffer(rise_delay={fb_delay:.4e} fall_delay={fb_delay:.4e})",
        "afirstdelay fb_first fb_wake first_gate",
        f".model first_gate d_buffer(rise_delay={fb_delay + max(fit['first_extra'], 0):.4e} fall_delay={fb_delay:.4e})",
        "afbor [fb_steady fb_wake] fb or_gate",

        # phase detector with its fitted reset pulse, balanced where FB lags REF by the phase offset
        "ahigh one high",
        ".model high d_pullup(load=0)",
        "alow zero low",
        ".model low d_pulldown(load=0)",
        "arefpath ref ref_pfd ref_gate",
        f".model ref_gate d_buffer(rise_delay={1e-12 + max(offset, 0):.4e} fall_delay=1e-12)",
        "afbpath fb fb_pfd fb_path_gate",
        f".model fb_path_gate d_buffer(rise_delay={1e-12 + max(-offset, 0):.4e} fall_delay=1e-12)",
        "aupflop one ref_pfd zero clear uq uqb flop",
        "adnflop one fb_pfd zero clear dq dqb flop",
        ".model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        "aboth [uq dq] both and_gate",
        ".model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        "areset both both_late reset_gate",
        f".model reset_gate d_buffer(rise_delay={max(pulse - 3e-12, 1e-12):.4e} fall_delay=1e-12)",
        "apfdrst pump_en pfd_rst not_gate",
        ".model not_gate d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "aclear [both_late pfd_rst] clear or_gate",
        ".model or_gate d_or(rise_delay=1e-12 fall_delay=1e-12)",
        "apfdout [uq dq] [up dn] drive",

        # LATE sampler: UP on REF delayed, or DN delayed on REF, with the drawn chains' fitted delays
        "alagdelay ref ref_lag lag_gate",
        f".model lag_gate d_buffer(rise_delay={fit['late_lag']:.4e} fall_delay={fit['late_lag']:.4e})",
        "alagflop uq ref_lag zero zero lag_hit lag_hitb flop",
        "aleaddelay dq dq_lead lead_gate",
        f".model lead_gate d_buffer(rise_delay={fit['late_lead']:.4e} fall_delay={fit['late_lead']:.4e} "
        "inertial_delay=true)",
        "aleadflop dq_lead ref zero zero lead_hit lead_hitb flop",
        "alate [lag_hit lead_hit] late or_gate",

        # pump and filter
        f"npump up dn pump_en_a {' '.join(f'icp{bit}_a' for bit in range(5))} vctrl pump_fit",
        f".model pump_fit durix_pump unit_up={fit['unit_up']:.6e} unit_down={fit['unit_down']:.6e} "
        f"leak={fit['pump_leak']:.4e} gate_leak={fit['hold_leak']:.4e} drift={drift(standby):.6g} vdd={vdd:.6g}",
        "nfilter vctrl vtune hold_a c1top filter_fit",
        f".model filter_fit durix_filter r1={r1:.6e} c1={c1:.6e} c2={c2:.6e} r3={r3:.6e} c3={c3:.6e} "
        f"ron_ctrl={clamp['ctrl']:.6e} ron_zero={clamp['zero']:.6e} rsource={clamp['source']:.6e} "
        f"vsource={clamp['volts']:.6f} leak={fit['hold_leak']:.4e} vdd={vdd:.6g}",
        f".ic v(vctrl)={vdd / 2:.6f} v(vtune)={vdd / 2:.6f}",

        # bridges
        f".model sense adc_bridge(in_low={vdd / 2:.6f} in_high={vdd / 2:.6f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model drive dac_bridge(out_low=0 out_high={vdd:.6f} t_rise=10e-12 t_fall=10e-12)",
    ]
    return "\n".join(lines)


def run_model(fit, n, folder, step=MODEL_STEP, wakes=WAKE_PHASES, minutes=sim.MINUTES, standby=STANDBY_MODELLED):
    """Run cold start and the wakes at N in folder, each after `standby` seconds of drift.

    Returns (events, sequence marks, CPU seconds).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("events.txt", "sequence_log.txt", "vtune.dat"):
        (folder / name).unlink(missing_ok=True)
    setting = [n, SETTLE_CYCLES, len(wakes), STANDBY_CYCLES, WAKE_CYCLES, TIMEOUT_CYCLES, LEAST_CYCLES, SETTLED_EDGES,
               f"{SETTLED_PS * 1e-3:.4f}"]
    (folder / "sequence.txt").write_text(" ".join(map(str, setting)) + "\n"
                                         + " ".join(f"{phase:.4f}" for phase in wakes) + "\n")
    stop = (TIMEOUT_CYCLES + SETTLE_CYCLES + len(wakes) * (STANDBY_CYCLES + WAKE_CYCLES + 2) + 20) * REF_PERIOD
    control_lines = [".control"] + [f"pre_osdi {BUILD / name}" for name in OSDI.values()] + [
        "set num_threads=1",
        f"stop when v(done_a) > {fit['vdd'] / 2:.4f}",
        f"tran 1n {stop:.6e} 0 {step:.3e}",
        "wrdata vtune.dat v(vtune) v(vctrl)",
        ".endc"]
    text = model_deck(fit, step, standby) + "\n.options interp\n" + "\n".join(control_lines) + "\n.end\n"
    (folder / "model.sp").write_text(text)
    code, cpu = sim.run_alone(["ngspice", "-b", "model.sp"], folder, folder / "model.log", minutes)
    if code is None:
        raise sim.SimulationError(f"model run at N = {n} ran over {minutes} minutes")
    log = (folder / "model.log").read_text()
    trouble = [line for line in log.splitlines() if FAILURES.search(line)]
    if code or trouble:
        raise sim.SimulationError(f"model run at N = {n}: {trouble[0].strip() if trouble else code}; "
                                  f"see {folder / 'model.log'}")
    events = read_events(folder / "events.txt")
    require_reference(events[0])
    return events, read_sequence(folder / "sequence_log.txt"), cpu


# Failures in a model run's log; the stop at the end of the sequence prints a pause that is not one
FAILURES = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*ERROR\b|error:|Fatal|"
                      r"no such vector|Unable to open|Too (few|many) parameters|singular matrix|"
                      r"Could not find|unknown subckt|is not a valid|Cannot open|WARNING: output scheduled|"
                      r"Warning simulated event|event queue overflow|mismatched", re.M | re.I)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def measure_blocks(ratio=16, band_step=BAND_STEP):
    """Block measurements on the schematic at this corner, with the divider at N = ratio alone."""
    print(f"measuring {BANDS} bands at both window ends and VMID", flush=True)
    table = measure_bands(step=band_step)
    print(f"  {len(table)} oscillator points, CPU so far {cpu_seconds():.0f} s", flush=True)

    print(f"measuring the pump at codes {PUMP_CODES}, leakage and the clamp", flush=True)
    pump = measure_pump(PUMP_CODES)
    _, vdd, _, params = sim.corner()
    clamp = pump["clamp"]
    print(f"  HOLD clamp: VCTRL gate {clamp['ctrl']:.1f} ohm, C1 gate {clamp['zero']:.1f} ohm, divider {clamp['source']:.1f} "
          f"ohm at {clamp['volts']:.4f} V ({(clamp['volts'] - vdd / 2) * 1e3:+.2f} mV from VDD/2), "
          f"{clamp_resistance(clamp, R1 * params.get('rscale', 1.0)) * 1e-3:.3f} kohm from VCTRL (schematic)", flush=True)
    print(f"  CPU so far {cpu_seconds():.0f} s", flush=True)

    pfd = measure_pfd(ratio)

    # Measure the divider at one N, whose delays the model takes for every N
    print(f"measuring the divider at {DIVIDER_GHZ} GHz for N = {ratio}", flush=True)
    timing = measure_divider(ratios=(ratio,))
    for n, (delay, extra, count) in timing.items():
        print(f"  N = {n}: steady delay {delay * 1e12:.1f} ps, first edge {extra * 1e12:+.1f} ps later, "
              f"first FB on input edge {count} after release", flush=True)
    print(f"  CPU so far {cpu_seconds():.0f} s", flush=True)
    return table, pump, pfd, timing
