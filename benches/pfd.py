#!/usr/bin/env python3
"""Phase detector bench"""

import numpy as np

from durix import measure, sim

LEVELS = []
PERIOD = 4e-9
EDGE = 20e-12
FIRST = 1e-9

# The reset pulse at ss sits under 1 ps from its limit, so the phase run keeps a step at which halving
# it (make pfd-halfstep) moves the pulse by a few hundredths of a ps. The reset run stays at 2 ps,
# because at 4 ps the stiff REFCLK node stopped ngspice with a time step too small at ff.
STEP = 1.5e-12
RESET_STEP = 2e-12

# FB offset from REF in each reference cycle, positive when FB lags
OFFSETS_PS = [0, 0, 100, -100, 20, -20, 0, 400, -400]
LAG, LEAD, SMALL_LAG, SMALL_LEAD, SETTLED = 2, 3, 4, 5, 6

# LATE must be set by a phase error of this size or more, and stay clear at the 100 ps cycles
LATE_PS = 400

# Reset test: FB stops after two cycles, then RST is held high for ten REF cycles
FB_PULSES = 2
RST_ON = FIRST + 2 * PERIOD + PERIOD / 4
RST_CYCLES = 10
RST_OFF = RST_ON + RST_CYCLES * PERIOD
RST_STOP = RST_OFF + PERIOD

OUTPUTS = ["up", "upb", "dn", "dnb"]


def body(fb_edges, rst, stop, step, sampler=True):
    """REFCLK and FB through matching ref_buffer paths into the pfd, each output loaded like a pump input.

    Without sampler, the LATE sampler is left out and only its input inverters load REF, UP and DN.
    """
    ref_edges = FIRST + PERIOD * np.arange(int((stop - FIRST) / PERIOD) + 1)
    lines = ["vsupply vdd 0 {vdd}"]
    lines += sim.clock("ref", "refclk", ref_edges, PERIOD, EDGE)
    lines += sim.clock("fb", "fbclk", fb_edges, PERIOD, EDGE)
    if rst:
        lines += [f"vrst rst_source 0 PWL(0 0 {RST_ON:.6e} 0 {RST_ON + EDGE:.6e} {{vdd}} "
                  f"{RST_OFF:.6e} {{vdd}} {RST_OFF + EDGE:.6e} 0)", "rrst rst_source rst 100"]
    else:
        lines += ["rrst 0 rst 100"]
    lines += [
        "xrefbuffer refclk ref vdd 0 ref_buffer",
        "xfbbuffer fbclk fb vdd 0 ref_buffer",
        "xdut ref fb rst up upb dn dnb vdd 0 pfd",
    ]
    if sampler:
        lines.append("xlate ref up dn late vdd 0 late_sampler")
    lines += [
        # equal load on FB, so that the two paths stay matched
        "nfbloadp fb_load fb vdd vdd pmos_lvt nfin=1 l=20n",
        "nfbloadn fb_load fb 0 0 nmos_lvt nfin=1 l=20n",
    ]
    if sampler:
        lines += [
            # the controller's input on LATE
            "nlatep late_load late vdd vdd pmos_lvt nfin=2 l=20n",
            "nlaten late_load late 0 0 nmos_lvt nfin=2 l=20n",
        ]
    else:
        for net in ("ref", "up", "dn"):
            lines += [f"nsample{net}p {net}_sample {net} vdd vdd pmos_lvt nfin=1 l=20n",
                      f"nsample{net}n {net}_sample {net} 0 0 nmos_lvt nfin=1 l=20n"]

    # Load each output like one pump input
    for net in OUTPUTS:
        lines += [f"nload{net}p {net}_load {net} vdd vdd pmos_lvt nfin=2 l=20n",
                  f"nload{net}n {net}_load {net} 0 0 nmos_lvt nfin=2 l=20n"]
    late = ["late", "late_load"] if sampler else []
    nets = ["refclk", "ref", "fbclk", "fb", "rst", "fb_load"] + late + OUTPUTS + [f"{net}_load" for net in OUTPUTS]
    if not sampler:
        nets += [f"{net}_sample" for net in ("ref", "up", "dn")]
    lines += [f"cwire_{net} {net} 0 {{wire}}" for net in nets]

    lines.append(f".tran {step:.3e} {stop:.6e} 0 {step:.3e}")
    return "\n".join(lines)


def widths(data, level, cycle):
    """UP and DN widths of the pulses around the given reference cycle, in ps."""
    edge = FIRST + cycle * PERIOD
    start, stop = edge - PERIOD / 4, edge + PERIOD / 4
    up = measure.pulse_width(data["time"], data["v(up)"], level, start, stop)
    dn = measure.pulse_width(data["time"], data["v(dn)"], level, start, stop)
    return up * 1e12, dn * 1e12


def crossing_level(data, true, complement, cycle):
    """Voltage at which a true output and its complement cross on the rising edge of the true one."""
    edge = FIRST + cycle * PERIOD
    time = data["time"]
    window = (time > edge - PERIOD / 4) & (time < edge + PERIOD / 4)
    difference = data[f"v({true})"][window] - data[f"v({complement})"][window]
    when = measure.crossings(time[window], difference, 0.0, "rise")
    if not when.size:
        raise sim.SimulationError(f"{true} and {complement} do not cross near {edge * 1e9:.3f} ns")
    return float(np.interp(when[0], time, data[f"v({true})"]))


def phase_cases(vdd, step):
    fb_edges = FIRST + PERIOD * np.arange(len(OFFSETS_PS)) + np.array(OFFSETS_PS) * 1e-12
    stop = FIRST + (len(OFFSETS_PS) - 0.5) * PERIOD
    deck = sim.deck(body(fb_edges, False, stop, step), "pfd phase cases")
    print(f"running {len(OFFSETS_PS)} reference cycles with FB offsets {OFFSETS_PS} ps", flush=True)
    data = sim.run(deck, "pfd_phase", ["v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(ref)", "v(fb)", "v(late)", "v(xlate.dck)",
                                       "v(xlate.e4)"])
    level = vdd / 2

    # Check that the matching paths keep the applied offset
    ref = measure.crossings(data["time"], data["v(ref)"], level, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    applied = measure.phase_error(ref[:len(OFFSETS_PS)], fb) * 1e12
    print("offset at the pfd inputs (ps): " + " ".join(f"{value:.1f}" for value in applied), flush=True)

    # Check for one UP and one DN pulse a cycle after the first
    for net in ("up", "dn"):
        rises = measure.crossings(data["time"], data[f"v({net})"], level, "rise")
        count = np.count_nonzero(rises > FIRST + PERIOD / 2)
        if count != len(OFFSETS_PS) - 1:
            raise sim.SimulationError(f"{net.upper()} has {count} pulses in {len(OFFSETS_PS) - 1} cycles")

    # Measure the widths at mid-supply
    figures = {}
    for name, cycle in [("lag", LAG), ("lead", LEAD)]:
        up, dn = widths(data, level, cycle)
        print(f"{name} {OFFSETS_PS[cycle]} ps: UP {up:.1f} ps, DN {dn:.1f} ps", flush=True)
        figures[f"up_minus_dn_{name}_ps"] = up - dn

    up, dn = widths(data, level, SETTLED)
    print(f"in phase: UP {up:.1f} ps, DN {dn:.1f} ps", flush=True)
    figures["reset_pulse_ps"] = min(up, dn)
    figures["static_offset_ps"] = up - dn

    # Compare small offsets with the applied ones
    errors = []
    for cycle in (SMALL_LAG, SMALL_LEAD):
        up, dn = widths(data, level, cycle)
        offset = OFFSETS_PS[cycle]
        print(f"offset {offset} ps: UP {up:.1f} ps, DN {dn:.1f} ps", flush=True)
        errors.append(100 * ((up - dn) - offset) / offset)
    figures["pfd_gain_error_pct"] = max(abs(error) for error in errors)

    # Check where each output pair crosses
    levels = [crossing_level(data, true, complement, LAG) for true, complement in (("up", "upb"), ("dn", "dnb"))]
    levels += [crossing_level(data, true, complement, LEAD) for true, complement in (("dn", "dnb"), ("up", "upb"))]
    figures["cross_low_pct"] = 100 * min(levels) / vdd
    figures["cross_high_pct"] = 100 * max(levels) / vdd
    return figures | late_figures(data, ref, level)


def late_figures(data, ref, level):
    """Delays of the sampler's two chains, and cycles in which LATE reads wrong."""
    time = data["time"]

    # Time the lag flip-flop's clock from REF in every cycle
    delayed = measure.crossings(time, data["v(xlate.dck)"], level, "rise")
    lag = measure.phase_error(ref[:len(OFFSETS_PS)], delayed) * 1e12
    print("LATE lag chain from REF (ps): " + " ".join(f"{value:.1f}" for value in lag), flush=True)

    # Time the delayed DN on the widest DN pulse only, since the chain swallows a reset-width pulse
    edge = FIRST + OFFSETS_PS.index(-LATE_PS) * PERIOD
    down = measure.crossings(time, data["v(dn)"], level, "rise")
    down = down[(down > edge - PERIOD / 4) & (down < edge)]
    delayed_down = measure.crossings(time, data["v(xlate.e4)"], level, "fall")
    if down.size != 1 or not np.any(delayed_down > down[0]):
        raise sim.SimulationError(f"no single DN edge and delayed DN edge in the cycle with {-LATE_PS} ps")
    lead = (delayed_down[delayed_down > down[0]][0] - down[0]) * 1e12
    print(f"LATE lead chain from DN (ps): {lead:.1f}", flush=True)

    # Read LATE 1.6 ns after each REF edge, where it has long settled and the run has not ended
    errors = 0
    readings = measure.levels_at(time, data["v(late)"], level, ref[:len(OFFSETS_PS)] + 0.4 * PERIOD)
    for offset, late in zip(OFFSETS_PS, readings):
        expected = abs(offset) >= LATE_PS
        errors += int(late != expected)
        print(f"offset {offset} ps: LATE {'high' if late else 'low'}{'' if late == expected else ', WRONG'}", flush=True)
    return {"late_lag_delay_ps": float(np.mean(lag)), "late_lead_delay_ps": lead, "late_errors": errors}


def reset_case(vdd, step):
    fb_edges = FIRST + PERIOD * np.arange(FB_PULSES)

    # Leave the LATE sampler out, since the run reads only UP and DN
    deck = sim.deck(body(fb_edges, True, RST_STOP, step, sampler=False), "pfd held in reset")
    print(f"running RST high for {RST_CYCLES} REF cycles with FB stopped", flush=True)
    data = sim.run(deck, "pfd_reset", ["v(up)", "v(dn)", "v(rst)"])
    level = vdd / 2
    time = data["time"]

    # Count pulses from shortly after RST rises until it falls
    rst_rise = measure.crossings(time, data["v(rst)"], level, "rise")
    rst_fall = measure.crossings(time, data["v(rst)"], level, "fall")
    if rst_rise.size != 1 or rst_fall.size != 1:
        raise sim.SimulationError(f"RST crossed mid-supply {rst_rise.size} times up and {rst_fall.size} times down")
    start, stop = rst_rise[0] + 100e-12, rst_fall[0]
    leaks = sum(measure.high_intervals(time, data[f"v({net})"], level, start, stop) for net in ("up", "dn"))
    print(f"pulses while RST was high: {leaks}", flush=True)

    # Check that UP is set again by the first REF edge after release
    up = measure.crossings(time, data["v(up)"], level, "rise")
    if not np.any(up > stop):
        raise sim.SimulationError("UP stayed low after RST was released")
    print("UP set again after release", flush=True)
    return {"rst_leak_pulses": leaks}


def main():
    step = sim.switch("DURIX_PFD_STEP", STEP)
    name, vdd, temperature, _ = sim.corner()
    print(f"pfd bench at {name}: {vdd} V, {temperature} C, {step * 1e12:g} ps maximum step, "
          f"{RESET_STEP * 1e12:g} ps in the reset run", flush=True)
    figures = phase_cases(vdd, step)
    figures |= reset_case(vdd, RESET_STEP)
    for key, value in figures.items():
        sim.report(key, value)
    print(f"CPU time of the simulations: {sim.cpu_total():.0f} s", flush=True)


if __name__ == "__main__":
    sim.serve(main, "pfd")
