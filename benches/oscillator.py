"""Ring range, overlap, supply pushing and start-up"""

import numpy as np

from durix import measure, sim, tuning

LEVELS = ["ring.sp"]
WINDOW = tuning.WINDOW
OFFSETS = (-WINDOW, 0.0, WINDOW)
KVCO_AT_GHZ = 4.0
STARTUP_BAND = 0
RAMP = 2e-9
STARTUP_CYCLES = 5
# Time after the ramp for the bias and the ring's starving current to come up, on top of the cycles at band
# 0's slowest frequency: the controller's 64-cycle bias wait, which the bias_ready row holds the bias to.
# The ring usually swings fully well before that, and the swing counter then ends the run.
STARTUP_ALLOWANCE = 64 / 250e6
# The run stops once PH0 has swung from below 10 % to above 90 % of VDD this many times after the ramp,
# one more than STARTUP_CYCLES whole cycles need, so a quick start does not pay for the allowance
STARTUP_SWINGS = STARTUP_CYCLES + 2
# Supply pushing: the ring at 4.0 GHz, with VTUNE - VMID held, at VDD -+10 mV of the corner
PUSHING_AT_GHZ = 4.0
PUSHING_STEP = 0.010
PUSHING_PERIODS = 8
# The rows read only frequencies, so the bench runs at 2 ps, 50 steps a cycle at 10 GHz and 72 at the
# fastest band's 6.9 GHz; make oscillator-halfstep reruns it at 1 ps
STEP = 2e-12


def startup_stop(slowest_hz):
    """End of the start-up run: the ramp, the allowance and STARTUP_SWINGS + 1 periods at slowest_hz."""
    slowest_hz = float(slowest_hz)
    if not slowest_hz > 0:
        raise ValueError(f"the slowest frequency must be positive, not {slowest_hz}")
    return RAMP + STARTUP_ALLOWANCE + (STARTUP_SWINGS + 1) / (tuning.MARGIN * slowest_hz)


def swing_monitor(node, count, start):
    """Digital counter of a node's swings from below 10 % to above 90 % of VDD after time start, and a stop
    when it reaches count.

    Returns the deck lines and the ngspice command that stops the run. The counter only ends the run
    early, and startup_time judges the waveform on its own.
    """
    if not 1 <= count <= 7:
        raise ValueError(f"the three-bit swing counter holds 1 to 7, not {count}")
    lines = [
        f"alow [{node}] [above_low] swing_low",
        f"ahigh [{node}] [above_high] swing_high",
        "aone [swing_one] [one] swing_half",
        "vone swing_one 0 1",
        f"vgate swing_gate 0 pwl(0 0 {start:.6e} 0 {start + 1e-12:.6e} 1)",
        "agate [swing_gate] [counting] swing_half",
        "abelow above_low below_low swing_inverter",
        "aarmed below_low above_high counting null null armed disarmed swing_latch",
        "acount0 one disarmed null null count0 count0_bar swing_toggle",
        "acount1 one count0_bar null null count1 count1_bar swing_toggle",
        "acount2 one count1_bar null null count2 count2_bar swing_toggle",
        "aswings [count0 count1 count2] [swings0 swings1 swings2] swing_dac",
        "bswings swings 0 v=v(swings0)+2*v(swings1)+4*v(swings2)",
        ".model swing_low adc_bridge(in_low={0.1*vdd} in_high={0.1*vdd} rise_delay=1e-12 fall_delay=1e-12)",
        ".model swing_high adc_bridge(in_low={0.9*vdd} in_high={0.9*vdd} rise_delay=1e-12 fall_delay=1e-12)",
        ".model swing_half adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
        ".model swing_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model swing_latch d_srlatch(sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        ".model swing_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        ".model swing_dac dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)",
    ]
    return lines, f"stop when v(swings) > {count - 0.5}"


def startup_testbench(band, step, stop):
    """Supply ramp from 0 V with every node at 0 V, VTUNE held to VMID as the filter clamp does."""
    bandt = " ".join(f"bandt{bit}" for bit in range(tuning.BITS))
    phases = " ".join(f"ph{phase}" for phase in range(8))
    lines = [
        f"vsup vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "xbias vdd 0 ipump ivtoi iota vmid bias",
        "npump ipump ipump vdd vdd pmos_lvt l=100n nfin=4",
        "nota iota iota vdd vdd pmos_lvt l=100n nfin=4",
        "rtune vmid vtune 3k",
        "rhold vdd hold 1k",
        "ren vdd ph_en 1k",
        *[f"rband{bit} {'vdd' if bit < band else '0'} bandt{bit} 1k" for bit in range(tuning.BITS)],
        f"xring vtune vmid {bandt} ivtoi hold ph_en {phases} ck vdd 0 ring",
        *[f"cload{phase} ph{phase} 0 {tuning.LOAD}" for phase in range(8)],
        "nckp ckload ck vdd vdd pmos_lvt l=20n nfin=2",
        "nckn ckload ck 0 0 nmos_lvt l=20n nfin=2",
        "cckload ckload 0 {1f*cscale}",
        "cwire_ckload ckload 0 {wire}",
        *swing_monitor("ph0", STARTUP_SWINGS, RAMP)[0],
        f".tran {step:.3e} {stop:.3e} 0 {step:.3e} uic",
    ]
    return "\n".join(lines)


def startup_time(time, ph0, vdd):
    """First PH0 rising edge after the ramp from which every cycle swings below 10 % and above 90 % of VDD."""
    edges = measure.crossings(time, ph0, vdd / 2, "rise")
    edges = edges[edges > RAMP]
    if edges.size < STARTUP_CYCLES + 1:
        raise sim.SimulationError(f"startup: {edges.size} PH0 edges after the ramp, the ring did not start")
    full = []
    for first, second in zip(edges[:-1], edges[1:]):
        cycle = (time >= first) & (time <= second)
        full.append(ph0[cycle].min() < 0.1 * vdd and ph0[cycle].max() > 0.9 * vdd)
    full = np.array(full)
    for index in range(len(full) - STARTUP_CYCLES + 1):
        if full[index:].all():
            return edges[index]
    raise sim.SimulationError("startup: PH0 does not swing rail to rail over its last cycles")


def slowest_hz(table):
    """Band 0's lowest frequency in Hz over the control window, from the tuning table."""
    hertz = [table.get((0, offset)) for offset in OFFSETS]
    if any(value is None for value in hertz):
        raise ValueError("the tuning table lacks band 0 at an end or the centre of the window")
    return float(min(hertz))


def nearest_band(table, target):
    """The band whose VMID frequency in the tuning table lies nearest target Hz."""
    centres = {band: table.get((band, 0.0)) for band in range(tuning.BITS + 1)}
    if any(value is None for value in centres.values()):
        raise ValueError("the tuning table lacks a band at VMID")
    return min(centres, key=lambda band: abs(centres[band] - target))


def pushing_mhz_per_mv(low_hz, high_hz, step_v):
    """Frequency change in MHz per mV of supply, from runs at VDD - step_v and VDD + step_v."""
    low_hz, high_hz = measure._number(low_hz, "low-supply frequency"), measure._number(high_hz, "high-supply frequency")
    step_v = measure._number(step_v, "supply step")
    if low_hz <= 0 or high_hz <= 0 or step_v <= 0:
        raise ValueError("frequencies and the supply step must be positive")
    return (high_hz - low_hz) / 1e6 / (2 * step_v * 1e3)


def range_figures(table):
    """Print the bands over the window, keep them for the tuning plot, and report range, overlap and Kvco."""
    print("band  f(VMID-0.13)  f(VMID)  f(VMID+0.13) GHz  Kvco GHz/V", flush=True)
    for band in range(tuning.BITS + 1):
        low, mid, high = (table[(band, offset)] / 1e9 for offset in OFFSETS)
        print(f"{band:4d}  {low:12.3f}  {mid:7.3f}  {high:12.3f}  {(high - low) / (2 * WINDOW):10.2f}", flush=True)

    # Keep the table for the tuning plot
    rows = [(band, offset, table[(band, offset)] / 1e9) for band in range(tuning.BITS + 1) for offset in OFFSETS]
    np.savetxt(sim.folder() / "bands.csv", rows, delimiter=",", fmt=["%d", "%.3f", "%.5f"],
               header="band,offset_v,f_ghz", comments="")

    # Range and overlap over the window
    spans = [(min(table[(band, offset)] for offset in OFFSETS), max(table[(band, offset)] for offset in OFFSETS))
             for band in range(tuning.BITS + 1)]
    centre = nearest_band(table, KVCO_AT_GHZ * 1e9)
    kvco = (table[(centre, WINDOW)] - table[(centre, -WINDOW)]) / (2 * WINDOW) / 1e9
    sim.report("f_low_ghz", spans[0][0] / 1e9)
    sim.report("f_high_ghz", spans[-1][1] / 1e9)
    sim.report("overlap_min_pct", measure.overlap_pct(spans))
    print(f"Kvco taken in band {centre}, the band centred nearest {KVCO_AT_GHZ} GHz", flush=True)
    sim.report("kvco_ghz_per_v", kvco)


def supply_pushing(table, vdd, step):
    """Hold the 4.0 GHz point's offset from VMID, move the supply by -+10 mV and report the pushing."""
    band = nearest_band(table, PUSHING_AT_GHZ * 1e9)
    offset, _ = tuning.window_offset([table[(band, end)] for end in OFFSETS], PUSHING_AT_GHZ * 1e9)
    if offset is None:
        raise sim.SimulationError(f"band {band} does not reach {PUSHING_AT_GHZ} GHz near its window")
    print(f"pushing: band {band} at VMID{offset:+.4f} V, VDD {vdd - PUSHING_STEP:.3f} and "
          f"{vdd + PUSHING_STEP:.3f} V, {PUSHING_PERIODS} periods each", flush=True)
    point = (band, offset)
    low, high = (tuning.curves([point], step=step, stem=stem, periods=PUSHING_PERIODS, vdd=supply)[point]
                 for stem, supply in (("pushing_low", vdd - PUSHING_STEP), ("pushing_high", vdd + PUSHING_STEP)))
    print(f"pushing: {low / 1e9:.5f} GHz at the low supply, {high / 1e9:.5f} GHz at the high", flush=True)
    sim.report("pushing_mhz_per_mv", pushing_mhz_per_mv(low, high, PUSHING_STEP))


def ring_startup(table, vdd, step):
    """Start the ring from a supply ramp with every node at 0 V and report when PH0 swings fully."""
    stop = startup_stop(slowest_hz(table))
    print(f"startup: band {STARTUP_BAND}, VDD ramp of {RAMP * 1e9:.0f} ns from 0 V, all nodes at 0 V, "
          f"up to {stop * 1e9:.1f} ns, stopping after {STARTUP_SWINGS} full swings of PH0", flush=True)
    text = sim.deck(startup_testbench(STARTUP_BAND, step, stop), "Ring start from a supply ramp", levels=LEVELS)
    _, command = swing_monitor("ph0", STARTUP_SWINGS, RAMP)
    data = sim.run(text, "startup", ["v(ph0)"], setup=[command])
    print(f"startup: the run ended at {data['time'][-1] * 1e9:.2f} ns", flush=True)
    sim.report("startup_ns", startup_time(data["time"], data["v(ph0)"], vdd) * 1e9)
