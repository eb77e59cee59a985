"""Ring oscillator tuning curves"""

import functools
import re

import numpy as np

from durix import measure, sim

BITS = 15
LEVELS = ["ring.sp"]
WINDOW = 0.13
STEP = 1e-12
EDGE = 10e-12
# The run starts from the operating point with two ring nodes held apart, so the bias and VMID start settled.
# A uic start kicked VMID through the V-to-I's large VMID device and needed 20 ns to recover. From the
# operating point the first window read band 10 at VMID 0.04 % fast after 0.5 ns and 0.01 % after 2 ns
# against 20 ns (scratch runs at tt on the cells of commit 26cb5aa, 2026-12-22).
FIRST_SETTLE = 2e-9
SETTLE = 0.25e-9
PERIODS = 2
MARGIN = 0.9
LOAD = "6f"
NODESET = ".nodeset v(xbias.ctat)={0.4*vdd} v(xbias.cdrain)={0.7*vdd} v(xbias.cpmos)={0.55*vdd}"

# Guide the V-to-I's diode and filtered gate too in a deck with the ring: without them the band run at
# ss and -40 C found no operating point once the filter was in
RING_NODESET = NODESET + " v(ivtoi)={0.5*vdd} v(xring.xvtoi.quiet)={0.5*vdd}"


def ring_nodeset(hold):
    """RING_NODESET with the reference filter's bypass, HOLD and its inverse holdb, at the levels of `hold`.

    A nodeset fixes its node in the first Newton steps of the operating point, where the others start at
    0 V. Without the bypass, holdb's row held only the small HOLD inverter at zero bias, and at ff and
    42.5 C the solver found it singular before gmin stepping, which the run's log check fails. holdb alone
    contradicted HOLD at 0 V, and the band centres at ss and -40 C then found no operating point.
    """
    if hold:
        return RING_NODESET + " v(hold)={vdd} v(xring.xvtoi.holdb)=0"
    return RING_NODESET + " v(hold)=0 v(xring.xvtoi.holdb)={vdd}"


# Band centres and gain at typical, used only to size the measuring windows. The line is up to 27 % above
# the oscillator bench's table at tt (band 15 at the window's bottom), and a window holds two periods of
# a ring that runs down to 0.72 of its guess.
CENTRE_GHZ = 1.5
STEP_GHZ = 0.32
KVCO_GHZ_PER_V = 3.6

# Ring speed against typical at each process's own sign-off corner, with that corner's temperature in C,
# passive scale and supply
ANCHORS = {"tt": (1.0, 25.0, 1.0, 0.700), "ss": (0.8, 125.0, 1.2, 0.665), "ff": (1.0, -40.0, 0.8, 0.735)}
HOT_C = 100.0
HOT_SLOW = 0.8

# Windows whose ring runs slower than the guess are measured again over these counts of periods
LONG_PERIODS = (8, 32)


def speed(temp=None):
    """A lower bound on the ring's speed against typical at the simulated point, for sizing windows only.

    Every step away from the process's own corner that can slow the ring scales the anchor down, and
    none that can speed it up scales it up, so a guess errs towards longer windows.
    """
    process = sim.environment("SIGNOFF_PROCESS")
    if process not in ANCHORS:
        raise sim.SimulationError(f"no ring speed is known for process {process!r}")
    base, anchor_temp, anchor_passive, anchor_vdd = ANCHORS[process]
    _, vdd, corner_temp, _ = sim.corner()
    temp = corner_temp if temp is None else temp
    rscale = float(sim.environment("SIGNOFF_RSCALE"))
    cscale = float(sim.environment("SIGNOFF_CSCALE"))

    # Scale down for a chip colder than the anchor: the starving current once followed absolute
    # temperature, and a guess that is too slow only lengthens the windows
    thermal = min(1.0, (temp + 273.15) / (anchor_temp + 273.15))

    # Hot is slow for the unstarved devices, which the cold anchors leave out
    if temp > HOT_C >= anchor_temp:
        thermal *= HOT_SLOW

    # Higher R cuts the bias current and higher C loads the ring, and a lower supply slows both
    passive = min(1.0, anchor_passive / rscale) * min(1.0, anchor_passive / cscale)
    supply = min(1.0, vdd / anchor_vdd)
    return base * thermal * passive * supply


def guess_hz(band, offset, temp=None):
    """A rough frequency for sizing a window, below the ring's own at any point of the specification.

    temp is the run's temperature in C, where a bench runs away from the corner's own.
    """
    return speed(temp) * (CENTRE_GHZ + STEP_GHZ * band + KVCO_GHZ_PER_V * offset) * 1e9


def schedule(points, periods=PERIODS, first_settle=FIRST_SETTLE, temp=None, settle=SETTLE):
    """(band, offset, start, measure_from, stop) for each point, in the order given, each later point after
    `settle` seconds."""
    if periods < 1:
        raise ValueError(f"a window needs at least one period, not {periods}")
    segments, start = [], 0.0
    later = settle
    for index, (band, offset) in enumerate(points):
        settle = first_settle if index == 0 else later
        length = (periods + 0.5) / (MARGIN * guess_hz(band, offset, temp))
        segments.append((band, offset, start, start + settle, start + settle + length))
        start += settle + length
    return segments


def staircase(levels, segments):
    """A PWL source text that holds levels[i] through segment i and steps in EDGE between them."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(segments)):
        start = segments[index][2]
        points.append(f"{start:.6e} {levels[index - 1]}")
        points.append(f"{start + EDGE:.6e} {levels[index]}")
    return "pwl(" + " ".join(points) + ")"


def fixture(tune, bands, supply="vdd", hold=False):
    """Bias, ring, taps and loaded phases, with VTUNE and each band bit driven by the source texts given.

    The ring takes its supply from node `supply`, so that a bench can put a meter in series. HOLD is low,
    as in lock, so the V-to-I's reference filter is in, unless `hold` closes its bypass.
    """
    bandt = " ".join(f"bandt{bit}" for bit in range(BITS))
    phases = " ".join(f"ph{phase}" for phase in range(8))
    lines = [
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 ipump ivtoi iota vmid bias",
        "npump ipump ipump vdd vdd pmos_lvt l=100n nfin=4",
        "nota iota iota vdd vdd pmos_lvt l=100n nfin=4",
        f"vtune tunesource 0 {tune}",
        "rtune tunesource vtune 3k",
        "ren vdd ph_en 1k",
        f"rhold {'vdd' if hold else '0'} hold 1k",
    ]
    for bit in range(BITS):
        lines.append(f"vband{bit} bandsource{bit} 0 {bands[bit]}")
        lines.append(f"rband{bit} bandsource{bit} bandt{bit} 1k")
    lines += [
        f"xring vtune vmid {bandt} ivtoi hold ph_en {phases} ck {supply} 0 ring",
        *[f"cload{phase} ph{phase} 0 {LOAD}" for phase in range(8)],
        "nckp ckload ck vdd vdd pmos_lvt l=20n nfin=2",
        "nckn ckload ck 0 0 nmos_lvt l=20n nfin=2",
        "cckload ckload 0 {1f*cscale}",
        "cwire_ckload ckload 0 {wire}",
    ]
    return lines


def testbench(segments, step, temp=None, vdd=None):
    """The fixture with VTUNE and the band bits stepped through the segments, at temp C if given.

    A vdd in volts takes the place of the corner's supply, and VTUNE, VMID's start and the band bits
    follow it.
    """
    supply = [] if vdd is None else [f".param vdd={vdd:.6f}"]
    tune = staircase([f"{{vdd/2{offset:+.4f}}}" for _, offset, *_ in segments], segments)
    bands = [staircase(["{vdd}" if bit < band else "0" for band, *_ in segments], segments) for bit in range(BITS)]
    # Hold only the ring apart. VMID is the divider's own value at the operating point anyway, and with it
    # held as well the operating point failed at tt, -40 C and 0.69 V.
    # Close the reference filter's bypass, as HOLD does through the band search: with the filter in, each
    # step of VBN moved the filtered gate through the mirror's drain capacitance for the rest of the run
    lines = supply + fixture(tune, bands, hold=True) + [
        ".ic v(xring.n0)=0 v(xring.n4)={vdd}",

        # Guide the operating point to the bias's running state: without it the band-end run at ss and
        # -40 C lost the reference loop and stopped on a singular matrix.
        ring_nodeset(hold=True),
        f".tran {step:.3e} {segments[-1][4]:.6e} 0 {step:.3e}",
    ]

    # Override the header's temperature with a second .temp card, which ngspice-45 takes in its place. A
    # later .options temp= is dropped without a warning, so it must not be used here.
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines)


def curves(points, step=STEP, stem="tuning", periods=PERIODS, short_ok=False, temp=None, vdd=None, settle=SETTLE):
    """Frequency in Hz at each (band, VTUNE - VMID) point, from one transient of bias and ring.

    vdd, in volts, runs the transient at another supply than the corner's.

    Each window is sized for `periods` periods at the guessed frequency. With short_ok, a point whose
    window holds fewer than two rising edges gives None, so the caller can decide what to do. Without it,
    such points are measured again over each count of LONG_PERIODS in turn, and fail if still short. temp
    runs the transient at that temperature in C instead of the corner's, and the run fails unless
    ngspice's log shows it. settle is the time that each point after the first waits before its window.
    """
    table = windows(points, step, stem, periods, temp=temp, vdd=vdd, settle=settle)
    if short_ok:
        return table
    return lengthen(table, lambda short, name, count: windows(short, step, name, count, temp=temp, vdd=vdd,
                                                              settle=settle),
                    stem, [count for count in LONG_PERIODS if count > periods], max((periods, *LONG_PERIODS)))


def lengthen(table, measure, stem, counts, longest):
    """Measure the points of {point: Hz or None} that gave too few edges again, over each count in turn.

    measure(points, stem, count) returns {point: Hz or None} for points in windows of count periods. The
    points still short after the last count fail, named against `longest` periods.
    """
    table = dict(table)
    for attempt, count in enumerate(counts):
        short = [point for point, hertz in table.items() if hertz is None]
        if not short:
            break
        names = ", ".join(f"band {band} at VMID{offset:+.3f} V" for band, offset in short)
        print(f"  too few edges at {names}, measuring again over {count} periods", flush=True)
        table |= measure(short, f"{stem}_long{attempt}", count)

    short = [point for point, hertz in table.items() if hertz is None]
    if short:
        band, offset = short[0]
        raise sim.SimulationError(f"{stem}: band {band} at VMID{offset:+.3f} V gave too few edges over {longest} periods")
    return table


def windows(points, step, stem, periods, temp=None, vdd=None, settle=SETTLE):
    """{point: Hz or None} from one transient, None where a window holds fewer than two rising edges."""
    segments = schedule(points, periods, temp=temp, settle=settle)
    text = sim.deck(testbench(segments, step, temp, vdd), "Ring tuning curves", levels=LEVELS)
    data = sim.run(text, stem, ["v(ph0)", "v(vdd)"])
    if temp is not None:
        sim.check_temperature(sim.folder() / f"{stem}.log", temp)
    level = float(np.median(data["v(vdd)"])) / 2
    try:
        return window_frequencies(data["time"], data["v(ph0)"], level, segments, short_ok=True)
    except ValueError as error:
        raise sim.SimulationError(f"{stem}: {error}") from None


def window_frequencies(time, ph0, level, segments, short_ok=False):
    """{(band, offset): Hz} from whole periods of PH0 inside each segment's measuring window.

    A window with fewer than two rising edges gives None with short_ok, and ValueError without.
    """
    time, ph0 = measure._series(time, "time"), measure._series(ph0, "ph0")
    if time.size != ph0.size:
        raise ValueError(f"ph0 has {ph0.size} values against {time.size} time points")
    if not segments:
        raise ValueError("there is no window to measure")

    # Drop the repeated time points that ngspice writes at source breakpoints
    kept = np.concatenate([[True], np.diff(time) > 0])
    time, ph0 = time[kept], ph0[kept]

    result = {}
    for band, offset, _, begin, end in segments:
        inside = (time >= begin) & (time <= end)
        try:
            edges = measure.crossings(time[inside], ph0[inside], level, "rise")
            short = edges.size < 2 and short_ok
            result[(band, offset)] = None if short else measure.frequency(time[inside], ph0[inside], level)
        except ValueError as error:
            raise ValueError(f"band {band} at VMID{offset:+.3f} V: {error}") from None
    return result


@functools.lru_cache(maxsize=None)
def bias_state(prefix=""):
    """{node: volts} of the bias's reference at its operating point, for the .ic of a deck whose supply ramps.

    The reference holds its state on 3.2 pF and comes up in about 60 ns from 0 V, which a deck that starts
    its ring from a supply ramp can't wait for. The V-to-I's filtered gate (quiet) takes some microseconds
    with HOLD low, and its capacitor goes to VDD, so it is given against VDD: the ramp then lifts it to about
    the voltage of the V-to-I's diode, and filter_preset corrects it in the deck itself. prefix is the path
    of the bias instance's parent, such as "xdut.".
    """
    _, vdd, _, _ = sim.corner()
    nodes = ("ctat", "cdrain", "cpmos")
    lines = ["vsup vdd 0 {vdd}",
             "xbias vdd 0 ipump ivtoi iota vmid bias",
             "npump ipump ipump vdd vdd pmos_lvt l=100n nfin=4",
             "nota iota iota vdd vdd pmos_lvt l=100n nfin=4",
             "nvtoi ivtoi ivtoi vdd vdd pmos_lvt l=40n nfin=256",
             NODESET,
             ".tran 1e-10 1e-9 0 1e-10"]
    data = sim.run(sim.deck("\n".join(lines), "Bias at its operating point"), "bias_state",
                   [f"v(xbias.{node})" for node in nodes] + ["v(ivtoi)"])
    state = {f"{prefix}xbias.{node}": float(data[f"v(xbias.{node})"][0]) for node in nodes}
    state[f"{prefix}xring.xvtoi.quiet"] = float(data["v(ivtoi)"][0]) - vdd
    return state


# A deck's own ramp run reads the filtered gate this long after the ramp, when it has stopped moving
RAMP_SETTLE = 1e-9


def filter_preset(text, stem, ramp, prefix=""):
    """The deck text with the filtered gate's .ic moved so that it lands on its operating point after the ramp.

    The .ic must be bias_state's value, the V-to-I's diode voltage at the operating point less VDD. During
    the supply ramp the mirror's gate charge moves the gate by a few tenths of a millivolt, which its 40 kHz
    filter would keep through the whole run as a frequency offset. A copy of the deck that stops
    RAMP_SETTLE after the ramp measures that move. The diode itself is still settling then (0.3 mV high at
    ss after 5 ns), so the target is its operating point, not its voltage in the copy.
    """
    _, vdd, _, _ = sim.corner()
    gate = f"v({prefix}xring.xvtoi.quiet)"
    preset = re.search(r"(?m)^\.ic .*?" + re.escape(gate) + r"=(\S+)", text)
    tran = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", text)
    if preset is None or tran is None:
        raise sim.SimulationError(f"{stem}: the deck has no .ic of {gate} or no .tran to shorten")
    lines = [line for line in text.split("\n") if not line.lower().startswith(".save")]
    short = "\n".join(lines).replace(tran.group(0), f".tran {tran.group(1)} {ramp + RAMP_SETTLE:.6e} 0 {tran.group(3)}")
    data = sim.run(short, stem, [gate])
    start = float(preset.group(1))
    offset = float(start + vdd - data[gate][-1])
    print(f"  {stem}: the ramp leaves the filtered gate {-offset * 1e3:+.4f} mV from the V-to-I's diode at its "
          f"operating point, so its preset moves by {offset * 1e3:+.4f} mV", flush=True)
    begin, end = preset.span(1)
    return text[:begin] + f"{start + offset:.6f}" + text[end:]


def preset(target_ghz, measure_curves=None, step=STEP):
    """(band, VTUNE in volts) that puts the ring at target_ghz in the band whose window centre is nearest.

    measure_curves takes the place of curves, for a bench that measures the ring in its own deck.
    step is the maximum time step of the curves runs.
    """
    band, vtune, _ = operating_point(target_ghz, measure_curves, step)
    return band, vtune


def operating_point(target_ghz, measure_curves=None, step=STEP):
    """(band, VTUNE in volts, gain in Hz/V at that VTUNE) for target_ghz, as preset chooses them."""
    _, vdd, _, _ = sim.corner()
    measure_curves = measure_curves or functools.partial(curves, step=step)
    target = target_ghz * 1e9

    # Place the target among three band centres
    probes = [3, 8, 13]
    centres = measure_curves([(band, 0.0) for band in probes], stem="preset_probes")
    fit = np.polyfit(probes, [centres[(band, 0.0)] for band in probes], 2)
    guess = min(range(BITS + 1), key=lambda band: abs(np.polyval(fit, band) - target))

    # Measure the guess and its neighbours at the centre, and the guess at both ends
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= BITS]
    ends = [(guess, -WINDOW), (guess, WINDOW)]
    table = measure_curves([(band, 0.0) for band in near] + ends, stem="preset_near")
    band = min(near, key=lambda index: abs(table[(index, 0.0)] - target))
    if band != guess:
        table |= measure_curves([(band, -WINDOW), (band, WINDOW)], stem="preset_ends")

    # Fit the chosen band through both ends and its centre, then solve for the target
    offset, gain = window_offset([table[(band, end)] for end in (-WINDOW, 0.0, WINDOW)], target)
    if offset is None:
        raise sim.SimulationError(f"band {band} does not reach {target_ghz} GHz near its window")
    return band, vdd / 2 + offset, gain


def window_offset(hertz, target):
    """(VTUNE - VMID, gain in Hz/V there) at which one band runs at target Hz, from its frequencies at the
    window's bottom, VMID and top.

    The offset is clipped to the window. Both are None when the band's curve does not reach the target
    within twice the window.
    """
    hertz = measure._series(hertz, "band frequencies", 3)
    if hertz.size != 3:
        raise ValueError(f"a band needs its frequencies at three offsets, not {hertz.size}")
    target = measure._number(target, "target")
    offsets = np.array([-WINDOW, 0.0, WINDOW])
    fit = np.polyfit(offsets, hertz - target, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12 and abs(root.real) <= 2 * WINDOW]
    if not roots:
        return None, None
    offset = float(np.clip(min(roots, key=abs), -WINDOW, WINDOW))
    return offset, float(np.polyval(np.polyder(fit), offset))
