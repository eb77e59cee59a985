#!/usr/bin/env python3
"""Closed loop on transistors"""

import resource

import numpy as np

from durix import measure, sim, tuning

N, P, S, CODE = 16, 4, 0, 16
TARGET_GHZ = 4.0
# REF leads the third FB edge at the PFD by START_PS, and the loop must start at least MIN_START_PS off in
# phase there. REFCLK is placed earlier by the reference buffer's delay, measured at the corner before the
# loop runs, because a lead placed at REFCLK alone started the loop 25.8 ps off at tt (CI run of commit
# f34ee04, 36 ps at REFCLK with 10.4 ps in the buffer). The ring's first FB period after the supply ramp
# runs short, so the loop starts about 4 ps further off than asked: 40.2 ps at tt and 41.0 ps with doubled
# wire load (signoff sim of the loop bench at tt on the tree of commit 8b45b07).
START_PS = 36.5
MIN_START_PS = 30.0
BUFFER_EDGES = 2

# The start circuit senses FB through an ADC bridge and a flop's clock and output delays, and its ramp starts
# at the middle of a DAC bridge's rise, so the ramp starts SENSE_DELAY after FB's edge and the reference is
# placed that much earlier
BRIDGE_DELAY = 1e-12
SENSE_DELAY = 3.5 * BRIDGE_DELAY
REF_PERIOD = 4e-9
RAMP = 100e-12
RELEASE = 4e-9
# The hold window lies on the tail of the filter's zero (about 97 ns at tt). At 230 ns the loop with
# doubled wire load read 5.09 ps from a 40.4 ps start, still falling 0.16 ps a cycle, on the cells with the
# V-to-I's transmission-gate legs (CI run of commit b003820), so the run settles for 30 ns more.
SETTLE = 260e-9
MAX_STEP = 2e-12
HOLD_CYCLES = 16
LOAD = "6f"
EDGE = 20e-12
LEVELS = ["ring.sp", "divider.sp", "durix_pll.sp"]


def sharpness():
    """Factor of the tanh that shapes REFCLK from a sine, for a 10-90 % edge of about EDGE."""
    period_ns = REF_PERIOD * 1e9
    return 2.2 * period_ns / (2 * np.pi * EDGE * 1e9)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def reference_start(vdd, lead_ps=START_PS, jump=None, fb="fb", release="div_rst", enable="pump_en", timed=True):
    """Bench circuit that starts REFCLK from the second FB edge after release, so that its first rising edge
    leads the third FB edge by about lead_ps.

    A clock of fixed phase would need a probe run to find where FB lands, because the ring's phase at the
    release is not known in advance. Here the first FB period is timed on a ramp, and from the second FB
    edge a second ramp of 1 V/ns, less that period, gives the node refphase. REFCLK and the pump enable are
    functions of refphase, so the reference runs free at exactly REF_PERIOD from then on, and its first
    rising edge comes lead_ps before the second FB edge plus the first FB period. With timed False the
    period is taken as REF_PERIOD instead of timed. jump, as (edge, ps), advances the reference by ps a
    quarter period after its rising edge of that number, while REFCLK is high and flat. fb, release and
    enable name the nets that the circuit uses.
    """
    period_ns = REF_PERIOD * 1e9
    offset_ns = lead_ps * 1e-3 + SENSE_DELAY * 1e9
    enable_ns = period_ns - offset_ns - period_ns / 4
    sharp = sharpness()
    phase = f"v(refphase) + {offset_ns}"
    if jump:
        edge, size_ps = jump
        at_ns = edge * period_ns - offset_ns + period_ns / 4
        phase += f" + {size_ps * 1e-3} * 0.5 * (1 + tanh((v(refphase) - {at_ns:.4f}) / {EDGE * 1e9 / 2:.4f}))"
    delay = f"{BRIDGE_DELAY:.0e}"
    return [
        # Count FB edges after release
        f"afb [{fb} {release}] [fb_digital rst_digital] start_sense",
        f".model start_sense adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay={delay} "
        f"fall_delay={delay})",
        "aone start_one pullup",
        ".model pullup d_pullup(load=1e-15)",
        "afirst start_one fb_digital null rst_digital first null edge_flop",
        "asecond first fb_digital null rst_digital second null edge_flop",
        f".model edge_flop d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} rise_delay={delay} "
        f"fall_delay={delay})",
        "aarm [first second] [timing arm] start_drive",
        f".model start_drive dac_bridge(out_low=0 out_high=1 t_rise={delay} t_fall={delay})",

        # Time the first FB period on a ramp of 1 V/ns, held from the second FB edge
        "gspan 0 span timing arm 1m",
        "cspan span 0 1p",
        "rspan span 0 1e12",

        # Ramp of 1 V/ns from the second FB edge, and the reference's phase from it
        "gramp 0 ramp arm 0 1m",
        "cramp ramp 0 1p",
        "rramp ramp 0 1e12",
        f"brefphase refphase 0 V = v(arm) * (v(ramp) + {period_ns} - v(span))" if timed else
        "brefphase refphase 0 V = v(ramp)",

        # Reference and pump enable as functions of the phase
        f"brefclk refsource 0 V = {vdd} * 0.5 * (1 + tanh({sharp:.4f} * sin(2 * pi * ({phase}) / {period_ns})))",
        "rref refsource refclk 100",
        f"bpumpen pumpensource 0 V = {vdd} * 0.5 * (1 + tanh({2.2 / (EDGE * 1e9):.4f} * (v(refphase) - {enable_ns:.4f})))",
        f"rpumpen pumpensource {enable} 100",
    ]


# REF's path inside durix_pll: the buffer, the PFD and the LATE sampler on REF, and its wire
REF_PATH = ["xref refclk ref vdd 0 ref_buffer", "xpfd ref 0 0 up upb dn dnb vdd 0 pfd",
            "xlate ref up dn late vdd 0 late_sampler", "cwire_ref ref 0 {wire}"]


def buffer_testbench(vdd, step):
    """REFCLK shaped and driven through 100 ohm as reference_start drives it, into REF's path."""
    period_ns = REF_PERIOD * 1e9
    return "\n".join([
        "vsup vdd 0 {vdd}",
        f"brefclk refsource 0 V = {vdd} * 0.5 * (1 + tanh({sharpness():.4f} * sin(2 * pi * time * 1e9 / {period_ns})))",
        "rref refsource refclk 100",
        *REF_PATH,
        f".tran {step:.3e} {(BUFFER_EDGES + 0.5) * REF_PERIOD:.6e} 0 {step:.3e}",
    ])


def edge_delay(time, source, delayed, level):
    """Mean delay from each rising crossing of source to the next one of delayed, each under a quarter of the
    reference period."""
    first = measure.crossings(time, source, level, "rise")
    later = measure.crossings(time, delayed, level, "rise")
    if first.size < 1:
        raise sim.SimulationError("the buffer run has no rising REFCLK edge")
    delays = []
    for edge in first:
        after = later[later > edge]
        if after.size == 0 or after[0] - edge > REF_PERIOD / 4:
            raise sim.SimulationError(f"REF does not follow the REFCLK edge at {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    return float(np.mean(delays))


def buffer_delay(vdd, step=MAX_STEP):
    """Delay in seconds from REFCLK to REF at mid-supply, from a short run of REF's path at the corner."""
    data = sim.run(sim.deck(buffer_testbench(vdd, step), "Reference buffer delay"), "buffer_delay",
                   ["v(refclk)", "v(ref)"])
    return edge_delay(data["time"], data["v(refclk)"], data["v(ref)"], vdd / 2)


def dut(codes):
    """Static codes through 1 kohm, 6 fF on every phase, a controller input on LATE, and durix_pll."""
    phases = " ".join(f"ph{i}" for i in range(8))
    lines = [f"r{name} {'high' if level else 'low'} {name} 1k" for name, level in codes.items()]
    lines += [f"cload{i} ph{i} 0 {LOAD}" for i in range(8)]

    # Controller input on LATE
    lines += ["nlatep lateload late vdd vdd pmos_lvt nfin=2 l=20n", "nlaten lateload late 0 0 nmos_lvt nfin=2 l=20n",
              "cwire_lateload lateload 0 {wire}"]
    return lines + [
        f"xdut vdd 0 refclk {phases} fb late p0 p1 p2 s0 s1 s2",
        "+ " + " ".join(f"bandt{i}" for i in range(15)),
        "+ icp0 icp1 icp2 icp3 icp4 pump_en hold ph_en div_rst durix_pll",
    ]


def preset_nodes(start, vdd):
    """.ic text for durix_pll under a supply ramp: start's nodes, the bias's reference, the V-to-I's filtered gate
    and the clamp's divider."""
    nodes = start | tuning.bias_state("xdut.") | {"xdut.xlf.vhold": vdd / 2}
    return " ".join(f"v({node})={volts:.6f}" for node, volts in nodes.items())


def bench(vdd, band, vtune, stop, step, lead_ps=START_PS, jump=None, start=None, timed=True):
    """The testbench around durix_pll: static codes through 1 kohm, 6 fF on every phase.

    VDD ramps from 0 V, because the TSPC divider has no operating point of its own, and the filter, VMID, the
    clamp's divider, the bias's reference and the V-to-I's filtered gate start at their preset voltages. At the operating point, with
    VDD at 0 V, the open clamp's PMOS gates conduct, so C1's top and the clamp's divider are held as well.
    start, as {node: volts}, replaces the filter's preset.
    """
    start = start or {"xdut.vctrl": vtune, "xdut.xlf.c1top": vtune}
    codes = {f"p{i}": bit for i, bit in enumerate(bits(P, 3))}
    codes |= {f"s{i}": bit for i, bit in enumerate(bits(S, 3))}
    codes |= {f"bandt{i}": int(i < band) for i in range(15)}
    codes |= {f"icp{i}": bit for i, bit in enumerate(bits(CODE, 5))}
    codes |= {"hold": 0, "ph_en": 1}
    lines = [
        f"vsup vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
        "vlow low 0 0",
        "vhigh high 0 PWL(0 0 100p {vdd})",
        f"vdivrst divrstsource 0 PWL(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + EDGE:.6e} 0)",
        "rdivrst divrstsource div_rst 100",
        *reference_start(vdd, lead_ps, jump, timed=timed),
    ]
    lines += dut(codes)
    lines += [
        ".ic " + preset_nodes(start, vdd) + f" v(xdut.vmid)={vdd / 2:.6f} v(ramp)=0 v(span)=0",
        ".save v(xdut.ref) v(fb) v(late) v(xdut.vtune) v(ph0) v(pump_en) i(vsup)",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
    ]
    return "\n".join(lines)


def figures_of(data, vdd):
    """Phase error at each reference edge after the pump is enabled, and the figures of the hold window."""
    time = data["time"]
    enabled = measure.crossings(time, data["v(pump_en)"], vdd / 2, "rise")
    if enabled.size != 1:
        raise sim.SimulationError(f"the pump was enabled {enabled.size} times")
    ref = measure.crossings(time, data["v(xdut.ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    ref = ref[(ref > enabled[0]) & (ref < fb[-1] + REF_PERIOD / 2)]
    if ref.size < HOLD_CYCLES + 2:
        raise sim.SimulationError(f"{ref.size} reference edges after the pump enable, fewer than {HOLD_CYCLES + 2}")
    errors = measure.phase_error(ref, fb)
    if abs(errors[0]) < MIN_START_PS * 1e-12:
        raise sim.SimulationError(f"the loop started {errors[0] * 1e12:+.1f} ps off in phase, under {MIN_START_PS:g} ps")

    # Hold window: the last HOLD_CYCLES reference periods, each with exactly N PH0 edges
    window = ref[-HOLD_CYCLES - 1:]
    ph0 = measure.crossings(time, data["v(ph0)"], vdd / 2, "rise")
    counts = measure.require_counts(ph0, window, N)
    inside = ph0[(ph0 >= window[0]) & (ph0 < window[-1])]
    figures = {"initial_error_ps": errors[0] * 1e12}
    figures |= settling_tail(ref, errors)
    figures |= {
        "hold_error_ps": measure.hold_error(errors, last=HOLD_CYCLES) * 1e12,
        "hold_slope_ps_per_cycle": measure.hold_slope(errors, last=HOLD_CYCLES) * 1e12,
        "hold_mean_ps": measure.hold_mean(errors, last=HOLD_CYCLES) * 1e12,
        "power_mw": measure.power(time, data["i(vsup)"], vdd, window[0], window[-1]) * 1e3,
        "fout_ghz": (inside.size - 1) / (inside[-1] - inside[0]) * 1e-9,
        "hold_counts_min": int(counts.min()),
        "late_in_hold": measure.high_intervals(time, data["v(late)"], vdd / 2, window[0], window[-1]),
        "vtune_end": float(np.interp(window[-1], time, data["v(xdut.vtune)"])),
    }
    return ref, errors, figures


def settling_tail(ref, errors):
    """Static offset and time constant of the tail, or no figures, with the reason printed, if it can't be fitted.

    A tail that has already settled into noise has no time constant to fit, but its hold error is still a
    valid figure, so the bench goes on without these two.
    """
    # Keep the undershoot out of the fit
    far = int(np.argmin(errors) if errors[0] > 0 else np.argmax(errors))
    if far >= errors.size - measure.TAIL_CYCLES:
        print(f"static offset not fitted: the undershoot, {errors[far] * 1e12:+.2f} ps at {ref[far] * 1e9:.1f} ns, "
              f"lies inside the last {measure.TAIL_CYCLES} cycles", flush=True)
        return {}

    # Fit the last cycles
    try:
        offset, tau = measure.settling_tail(ref, errors)
    except ValueError as error:
        print(f"static offset not fitted: {error}", flush=True)
        return {}
    print(f"tail over the last {measure.TAIL_CYCLES} cycles: {tau * 1e9:.1f} ns toward {offset * 1e12:+.3f} ps",
          flush=True)
    return {"static_offset_ps": offset * 1e12, "tail_tau_ns": tau * 1e9}


def run(vdd, band, vtune, stem="loop", step=MAX_STEP, settle=SETTLE, lead_ps=START_PS):
    """Settle from a phase error of lead_ps for settle seconds after the reference starts; return the figures.

    lead_ps is the lead of REFCLK at the durix_pll pin, so it includes the reference buffer's delay.
    """
    title = f"durix_pll closed loop, N = {N}, band {band}"

    # Leave room for the reference to start on the second FB edge, then settle
    stop = RELEASE + 2.5 * REF_PERIOD + settle
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = tuning.filter_preset(sim.deck(bench(vdd, band, vtune, stop, step, lead_ps), title, LEVELS),
                                f"{stem}_ramp", RAMP, "xdut.")
    data = sim.run(text, stem,
                   ["v(fb)", "v(late)", "v(xdut.ref)", "v(xdut.vtune)", "v(ph0)", "v(pump_en)", "i(vsup)"])
    ref, errors, figures = figures_of(data, vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    figures["cpu_s"] = cpu
    print(f"ran {len(errors)} reference cycles in {cpu:.0f} s of ngspice CPU time", flush=True)

    # Keep the settling record for the lock plot
    vtune_at = np.interp(ref, data["time"], data["v(xdut.vtune)"])
    np.savetxt(sim.folder() / f"{stem}_settling.csv", np.c_[ref * 1e9, errors * 1e12, vtune_at], delimiter=",",
               header="ref_edge_ns,phase_error_ps,vtune_v", comments="")
    return figures


def main():
    # The two transistor loops are the longest runs of the sign-off, so they keep a core each, outside the
    # slots, and hold a loop file while they run so that the slotted simulations leave them that core
    sim.SLOTTED = False
    with sim.loop_core():
        run_bench()


def run_bench():
    name, vdd, temperature, params = sim.corner()
    print(f"loop bench at {name}: {vdd} V, {temperature} C, wire {params.get('wire')}", flush=True)

    # Read the make targets' switches
    step = sim.switch("DURIX_LOOP_STEP", MAX_STEP)
    settle = sim.switch("DURIX_LOOP_SETTLE", SETTLE)
    lead_ps = sim.switch("DURIX_LOOP_START", START_PS)

    # Measure the preset at the loop's own time step, which the ring's frequency then matches
    band, vtune = tuning.preset(TARGET_GHZ, step=step)
    print(f"preset band {band}, VTUNE {vtune:.4f} V for {TARGET_GHZ} GHz", flush=True)

    # Place REFCLK earlier by the buffer's delay, so that the lead holds at the PFD
    delay = buffer_delay(vdd, step)
    print(f"reference buffer: REF follows REFCLK by {delay * 1e12:.2f} ps, so REFCLK leads by "
          f"{lead_ps + delay * 1e12:.2f} ps", flush=True)
    print(f"transistor loop: N = {N}, REF placed {lead_ps:.1f} ps ahead at the PFD, {step * 1e12:.2f} ps maximum "
          f"time step, {settle * 1e9:.0f} ns of settling", flush=True)
    figures = run(vdd, band, vtune, step=step, settle=settle, lead_ps=lead_ps + delay * 1e12)
    sim.report("buffer_delay_ps", delay * 1e12)
    sim.report("band", band)
    sim.report("vtune_preset", vtune)
    for key, value in figures.items():
        sim.report(key, value)


if __name__ == "__main__":
    sim.serve(main, "loop")
