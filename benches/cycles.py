"""Locked cycles on transistors against the model"""

import numpy as np

from benches import loop
from durix import cycles, measure, model, sim, tuning

N = loop.N
TARGET_HZ = 4.0e9
REF_PERIOD = loop.REF_PERIOD
RELEASE = loop.RELEASE
LEVELS = loop.LEVELS

# Settling run of the model, long enough for the tail of the filter's zero to die away at ss. Every model
# run takes a step fine enough that its bridges time the edges to a quarter of a picosecond, and reads
# the digital edges at its PFD's inputs.
SETTLE_LEAD_PS = 150.0
SETTLE_TIME = 800e-9
SETTLE_STEP = 0.25e-12
SETTLE_PRINT = 10e-12
PFD_NODES = ("ref", "fb", "pump_en")
HOLD_CYCLES = 16

# Cycles started in lock, in both runs
LOCKED_CYCLES = 8
STEP_PS = 30.0
AFTER_CYCLES = 10
BASELINE_CYCLES = 4
EDGES = LOCKED_CYCLES + AFTER_CYCLES + 1

# The transistor run ends this long after its last reference edge is due
TAIL = 1e-9

# Farthest that the lock point may lie from the lock band's own point
LOCK_MISS = 0.03

# The model's step run takes the filter state of the transistors this long before their pump enable
STATE_LEAD = 50e-12

# Largest gap between the two runs' first phase errors once the model's reference is placed
PHASE_MATCH = 2e-12
PHASE_RUNS = 3

# Lines of the model's deck that serve its controller, replaced here by fixed codes and a counter
CONTROLLER_LINES = ("vref", "rref", "alogic", ".model logic", "adrive", ".ic")

MODEL_VECTORS = ["v(vctrl)", "v(vtune)", "v(c1top)"]
FILTER_NODES = {"vctrl": "xdut.vctrl", "c1top": "xdut.xlf.c1top", "vtune": "xdut.vtune"}
TRANSISTOR_VECTORS = ["v(xdut.ref)", "v(fb)", "v(pump_en)", "v(ph0)"] + [f"v({node})" for node in FILTER_NODES.values()]


def fit_corner(vdd, rscale, cscale, table, pump, pfd, timing, bands, borrowed, fmax):
    """The model's fit at N = 16 for the cycles, from the blocks measured at the corner.

    The lock band is measured at its estimated lock point, in a run of its own, and its fit moved onto that
    point; the pump's fit takes code N alone, which it then holds exactly.
    """
    bands = list(bands)
    band = min(range(model.BANDS), key=lambda index: abs(table[(index, 0.0)] - TARGET_HZ))
    estimate = cycles.lock_estimate(table[(band, 0.0)], TARGET_HZ, tuning.KVCO_GHZ_PER_V * 1e9, model.WINDOW)
    print(f"measuring band {band} at VMID{estimate:+.4f} V", flush=True)
    hertz = tuning.curves([(band, estimate)], model.BAND_STEP, "cycles_lock_point")[(band, estimate)]
    before = model.band_frequency(bands, band, estimate)
    bands[band] = model.fit_band_through(bands[band], estimate, hertz)
    print(f"  band {band}: {hertz * 1e-9:.5f} GHz at VMID{estimate:+.4f} V, {(hertz - before) * 1e-6:+.2f} MHz from "
          f"the fit through the ends, CPU so far {model.cpu_seconds():.0f} s", flush=True)

    at_code = dict(pump, up={N: pump["up"][N]}, down={N: pump["down"][N]})
    fit = model.model_parameters(vdd, rscale, cscale, bands, at_code, pfd, timing, fmax, N)
    fit["borrowed"] = borrowed
    fit["lock_estimate"] = estimate
    return fit


def without(text, names):
    """The deck's lines less those that start with any of names, each of which must be found."""
    lines = text.split("\n")
    kept = [line for line in lines if not any(line.startswith(name + " ") for name in names)]
    for name in names:
        if not any(line.startswith(name + " ") for line in lines):
            raise sim.SimulationError(f"the model's deck has no line {name!r} to replace")
    return kept


def behavioural(fit, band, start, lead_ps, jump, stop, step=model.MODEL_STEP, print_step=None):
    """The model's loop with fixed codes, an XSPICE counter as divider and the loop bench's reference start.

    The settling run reads REF and FB at the PFD's inputs from their digital edges.
    """
    vdd = fit["vdd"]
    p, s = model.codes(N)
    lines = without(model.model_deck(fit, step, comb=False), CONTROLLER_LINES)
    lines += [
        # Codes and the held inputs
        *[f"vband{bit} band{bit}_a 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(4)],
        *[f"vicp{bit} icp{bit}_a 0 {vdd if (N >> bit) & 1 else 0}" for bit in range(5)],
        "vhold hold_a 0 0",
        "vshift shift_a 0 0",

        # Divider released as in the transistor deck
        f"vrelease div_rst_a 0 PWL(0 {vdd} {RELEASE:.6e} {vdd} {RELEASE + loop.EDGE:.6e} 0)",
        "areleasein [div_rst_a] [div_rst] sense",
        "adivide vco fb_raw divide",
        f".model divide d_fdiv(div_factor={4 * p - s} high_cycles={N // 2} i_count=0 "
        f"rise_delay={model.COSIM_DELAY:.3e} fall_delay={model.COSIM_DELAY:.3e})",
        "afirstlow fb_first low",
        "afbout [fb] [fb_a] drive",
        "aenable [pump_en_a] [pump_en] sense",

        # Reference from the second FB edge
        *loop.reference_start(vdd, lead_ps, jump, fb="fb_a", release="div_rst_a", enable="pump_en_a", timed=False),
        ".ic " + loop.preset_nodes(start, vdd) + " v(ramp)=0 v(span)=0",
        f".tran {print_step or step:.3e} {stop:.6e} 0 {step:.3e}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_model(fit, band, start, lead_ps, jump, stop, stem, step=model.MODEL_STEP, print_step=None, events=()):
    """Run the model's cycles. With print_step the vectors are written only at that step, and events names
    the digital nodes whose edges go to STEM.vcd."""
    setup = [f"pre_osdi {path}" for path in model.compiled() if path.suffix == ".osdi"]
    data = sim.run(behavioural(fit, band, start, lead_ps, jump, stop, step, print_step), stem, MODEL_VECTORS,
                   setup=setup, events=events, resample=print_step is not None)
    log = (sim.folder() / f"{stem}.log").read_text()
    trouble = [line for line in log.splitlines() if model.FAILURES.search(line)]
    if trouble:
        raise sim.SimulationError(f"{stem}: {trouble[0].strip()}")
    return data


def edges_of(data, vdd, ref, fb, enable, count=None):
    """REF edges after the pump enable (the first count of them), and the phase error at each, from the
    mid-supply crossings of the named vectors."""
    time = data["time"]
    return after_enable(measure.crossings(time, data[ref], vdd / 2, "rise"),
                        measure.crossings(time, data[fb], vdd / 2, "rise"),
                        measure.crossings(time, data[enable], vdd / 2, "rise"), count)


def after_enable(ref_edges, fb_edges, enabled, count=None):
    """REF edges after the single pump enable and within FB's span (the first count of them), and the
    phase error at each."""
    if enabled.size != 1:
        raise sim.SimulationError(f"the pump was enabled {enabled.size} times")
    ref_edges = ref_edges[(ref_edges > enabled[0]) & (ref_edges < fb_edges[-1] + REF_PERIOD / 2)]
    if count is not None:
        if ref_edges.size < count:
            raise sim.SimulationError(f"{ref_edges.size} reference edges after the pump enable, fewer than {count}")
        ref_edges = ref_edges[:count]
    return ref_edges, measure.phase_error(ref_edges, fb_edges)


def settle(fit, band, vtune):
    """The model's settling run from a phase step; return its figures and its settled state."""
    vdd = fit["vdd"]
    stop = RELEASE + 2.5 * REF_PERIOD + SETTLE_TIME
    print(f"model: settling from a {SETTLE_LEAD_PS:.0f} ps step at N = {N}, band {band}, VTUNE {vtune:.4f} V, "
          f"{stop * 1e9:.0f} ns at {SETTLE_STEP * 1e12:g} ps steps", flush=True)
    data = run_model(fit, band, {"vctrl": vtune, "vtune": vtune}, SETTLE_LEAD_PS, None, stop, "cycles_settle",
                     SETTLE_STEP, SETTLE_PRINT, PFD_NODES)
    ref, errors, _ = pfd_edges("cycles_settle")
    if errors.size < HOLD_CYCLES + 2:
        raise sim.SimulationError(f"the settling run gave {errors.size} reference edges")
    offset = measure.static_offset(errors, HOLD_CYCLES)
    hold = measure.hold_error(errors, HOLD_CYCLES)

    # Keep the settling record
    np.savetxt(sim.folder() / "cycles_settling.csv", np.c_[ref * 1e9, errors * 1e12], delimiter=",",
               header="ref_edge_ns,phase_error_ps", comments="")

    # Take the state just before the last reference edge, with the pump quiet
    moment = ref[-1] - REF_PERIOD / 8
    state = {node: float(np.interp(moment, data["time"], data[f"v({node})"])) for node in FILTER_NODES}
    print(f"model: first phase error {errors[0] * 1e12:.1f} ps, static offset {offset * 1e12:+.2f} ps over the last "
          f"{HOLD_CYCLES} of {errors.size} reference edges", flush=True)
    print(f"model: settled VCTRL {state['vctrl']:.5f} V, VTUNE {state['vtune']:.5f} V, C1 {state['c1top']:.5f} V",
          flush=True)
    return hold, offset, SETTLE_LEAD_PS * 1e-12 - errors[0], state


def stepped(ref, errors):
    """Figures of the cycles started in lock: halving time, baseline and deviations after the step."""
    before, after = errors[:LOCKED_CYCLES + 1], errors[LOCKED_CYCLES + 1:]
    baseline = before[-BASELINE_CYCLES:]
    halving = cycles.settled_halving(ref[LOCKED_CYCLES + 1:], after, baseline)
    return halving, after - np.mean(baseline)


def model_step(fit, band, start, lead_ps, jump, stop, stem):
    """The model's cycles with the reference step: (REF edges, phase errors, pump enable time).

    REF and FB are read where they enter the model's PFD, as the transistors' are at theirs, so that the
    first errors that the bench matches mean the same in both runs."""
    run_model(fit, band, start, lead_ps, jump, stop, stem, SETTLE_STEP, SETTLE_PRINT, PFD_NODES)
    return pfd_edges(stem, EDGES)


def pfd_edges(stem, count=None):
    """REF edges after the pump enable (the first count of them), the phase error at each, and the enable
    time, from the digital edges of REF and FB at the model's PFD inputs that a run wrote to STEM.vcd."""
    events = sim.read_vcd(sim.folder() / f"{stem}.vcd", PFD_NODES)
    enabled = sim.rises(events["pump_en"])
    ref, errors = after_enable(sim.rises(events["ref"]), sim.rises(events["fb"]), enabled, count)
    return ref, errors, float(enabled[0])


def transistor_state(data, vdd):
    """Filter voltages of the transistor run just before its pump enable, and the enable time."""
    enabled = measure.crossings(data["time"], data["v(pump_en)"], vdd / 2, "rise")
    if enabled.size != 1:
        raise sim.SimulationError(f"the transistors' pump was enabled {enabled.size} times")
    moment = enabled[0] - STATE_LEAD
    state = {node: float(np.interp(moment, data["time"], data[f"v({name})"])) for node, name in FILTER_NODES.items()}
    return state, moment


def transistor_cycles(fit, vdd, rscale, cscale, step):
    """Settle the model at the corner, step it from lock, run the same cycles on transistors and report the
    cycles' figures and the model's agreement."""
    band, tune, kvco = model.lock_point(fit["bands"], TARGET_HZ)
    if band in fit["borrowed"]:
        raise model.FitError(f"{TARGET_HZ * 1e-9:.1f} GHz lies in band {band}, whose slope was not measured")
    if abs(tune - fit["lock_estimate"]) > LOCK_MISS:
        raise model.FitError(f"the lock point VMID{tune:+.4f} V lies over {LOCK_MISS * 1e3:.0f} mV from the point "
                             f"measured in band {band}")
    print(f"model: {TARGET_HZ * 1e-9:.1f} GHz in band {band} at VMID{tune:+.4f} V, Kvco {kvco * 1e-9:.3f} GHz/V",
          flush=True)

    # Settle the model from a phase step
    hold, offset, latency, state = settle(fit, band, vdd / 2 + tune)
    print(f"model: largest absolute phase error over the last {HOLD_CYCLES} cycles {hold * 1e12:.3f} ps", flush=True)
    sim.report("settle_hold_ps", hold * 1e12)
    sim.report("settle_offset_ps", offset * 1e12)
    print(f"  CPU so far {model.cpu_seconds():.0f} s", flush=True)

    # Step the model from its own settled state
    jump = (LOCKED_CYCLES + 1, STEP_PS)
    stop = RELEASE + (EDGES + 2) * REF_PERIOD
    lead_ps = (offset + latency) * 1e12
    print(f"model: {LOCKED_CYCLES} cycles from the settled state, a {STEP_PS:.0f} ps reference step, "
          f"{AFTER_CYCLES} cycles", flush=True)
    ref, errors, _ = model_step(fit, band, state, lead_ps, jump, stop, "cycles_model_locked")
    locked_halving, deviations = stepped(ref, errors)
    print(f"model: first phase error {errors[0] * 1e12:+.2f} ps, {deviations[0] * 1e12:+.2f} ps after the step, "
          f"halved in {locked_halving * 1e9:.3f} ns", flush=True)
    sim.report("model_locked_halving_ns", locked_halving * 1e9)

    # Same cycles on transistors, ended just after the last reference edge that is read
    start = {FILTER_NODES[node]: volts for node, volts in state.items()}
    stop = ref[-1] + TAIL
    print(f"transistors: durix_pll from the model's settled state, band {band}, {step * 1e12:.2f} ps maximum step, "
          f"{stop * 1e9:.1f} ns", flush=True)
    # The transistors see REF after the reference buffer, later than the model does by its delay
    delay = loop.buffer_delay(vdd, step)
    print(f"transistors: REF follows REFCLK by {delay * 1e12:.2f} ps in the reference buffer", flush=True)
    before = model.cpu_seconds()
    text = sim.deck(loop.bench(vdd, band, state["vtune"], stop, step, lead_ps + delay * 1e12, jump, start, timed=False),
                    f"durix_pll cycles in lock, N = {N}, band {band}", LEVELS)
    text = tuning.filter_preset(text, "cycles_ramp", loop.RAMP, "xdut.")
    text = text.replace("\n.tran ", "\n.save " + " ".join(TRANSISTOR_VECTORS) + "\n.tran ", 1)
    data = sim.run(text, "cycles_transistors", TRANSISTOR_VECTORS)
    print(f"transistors: {model.cpu_seconds() - before:.0f} s of ngspice CPU time", flush=True)
    ref, errors = edges_of(data, vdd, "v(xdut.ref)", "v(fb)", "v(pump_en)", EDGES)
    halving, deviations = stepped(ref, errors)
    ph0 = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, "rise")
    counts = measure.period_counts(ph0, ref)
    wrong = cycles.correction_wrong(deviations, STEP_PS * 1e-12)
    print(f"transistors: first phase error {errors[0] * 1e12:+.2f} ps, {deviations[0] * 1e12:+.2f} ps after the step, "
          f"{deviations[-1] * 1e12:+.2f} ps at the last edge", flush=True)
    print(f"transistors: PH0 edges in the {counts.size} reference periods: {' '.join(map(str, counts))}", flush=True)
    print(f"transistors: correction after the step {'of the wrong sign' if wrong else 'of the right sign'}", flush=True)
    sim.report("cycle_errors", cycles.count_errors(ph0, ref, N) + wrong)

    settled = ph0[(ph0 >= ref[0]) & (ph0 < ref[LOCKED_CYCLES])]
    amplitude, period = cycles.timing_modulation(settled, N)
    spur = cycles.spur_dbc(settled, N)
    print(f"transistors: PH0 timing modulation at 250 MHz {amplitude * 1e12:.4f} ps peak over {LOCKED_CYCLES} cycles "
          f"before the step, carrier {1e-9 / period:.4f} GHz", flush=True)
    print(f"transistors: reference spur {spur:.2f} dBc, the first sideband of that timing modulation taken as "
          "narrow-band phase modulation", flush=True)
    sim.report("ref_spur_dbc", spur)
    print(f"transistors: phase error halved in {halving * 1e9:.3f} ns after the step", flush=True)
    sim.report("transistor_halving_ns", halving * 1e9)

    # Rerun the model from the transistors' own state at their pump enable, and their first phase error.
    # Their supply ramps from 0 V, which kicks the filter, so they do not start in the model's lock.
    found, moment = transistor_state(data, vdd)
    print("transistors: at the pump enable VCTRL {vctrl:.5f} V, C1 {c1top:.5f} V, VTUNE {vtune:.5f} V".format(**found),
          flush=True)
    r1, c1, c2, r3, c3 = model.filter_values(rscale, cscale)
    first = errors[0]
    for _ in range(PHASE_RUNS):
        volts = cycles.filter_start([found[node] for node in ("vctrl", "c1top", "vtune")], moment, r1, c1, c2, r3, c3)
        begin = dict(zip(("vctrl", "c1top", "vtune"), volts))
        ref, errors, enabled = model_step(fit, band, begin, lead_ps, jump, stop, "cycles_model_step")
        print(f"model: from the transistors' state, first phase error {errors[0] * 1e12:+.2f} ps against "
              f"{first * 1e12:+.2f} ps", flush=True)
        if abs(errors[0] - first) <= PHASE_MATCH:
            break
        lead_ps += (first - errors[0]) * 1e12
        moment = enabled - STATE_LEAD
    else:
        raise sim.SimulationError(f"the model's first phase error stays {(errors[0] - first) * 1e12:+.2f} ps from "
                                  "the transistors'")
    model_halving, deviations = stepped(ref, errors)
    print(f"model: {deviations[0] * 1e12:+.2f} ps after the step, halved in {model_halving * 1e9:.3f} ns, "
          f"transistors {halving * 1e9:.3f} ns", flush=True)
    sim.report("model_halving_ns", model_halving * 1e9)
    sim.report("agreement_pct", cycles.agreement_pct(model_halving, halving))
