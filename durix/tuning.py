"""Ring oscillator tuning curves"""

import functools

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

# Band centres and gain at typical, used only to size the measuring windows
CENTRE_GHZ = 1.5
STEP_GHZ = 0.32
KVCO_GHZ_PER_V = 3.6
COLD_SLOW = 0.45


def guess_hz(band, offset, temp=None):
    """A rough frequency for sizing a window; slow corners run about 0.8 of typical.

    temp is the run's temperature in C, where a bench runs away from the corner's own.
    """
    _, _, corner_temp, _ = sim.corner()
    temp = corner_temp if temp is None else temp
    slow_process = sim.environment("SIGNOFF_PROCESS") == "ss"
    slow = 0.8 if slow_process or temp > 100 else 1.0

    # Size for half of typical at ss below 0 C, because the bias current goes as absolute temperature
    # and starves the ring there (0.47 of typical in band 8 at the window's bottom, at ss and -40 C)
    if slow_process and temp < 0:
        slow = COLD_SLOW
    return slow * (CENTRE_GHZ + STEP_GHZ * band + KVCO_GHZ_PER_V * offset) * 1e9


def schedule(points, periods=PERIODS, first_settle=FIRST_SETTLE, temp=None):
    """(band, offset, start, measure_from, stop) for each point, in the order given."""
    if periods < 1:
        raise ValueError(f"a window needs at least one period, not {periods}")
    segments, start = [], 0.0
    for index, (band, offset) in enumerate(points):
        settle = first_settle if index == 0 else SETTLE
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


def fixture(tune, bands, supply="vdd"):
    """Bias, ring, taps and loaded phases, with VTUNE and each band bit driven by the source texts given.

    The ring takes its supply from node `supply`, so that a bench can put a meter in series.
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
    ]
    for bit in range(BITS):
        lines.append(f"vband{bit} bandsource{bit} 0 {bands[bit]}")
        lines.append(f"rband{bit} bandsource{bit} bandt{bit} 1k")
    lines += [
        f"xring vtune vmid {bandt} ivtoi ph_en {phases} ck {supply} 0 ring",
        *[f"cload{phase} ph{phase} 0 {LOAD}" for phase in range(8)],
        "nckp ckload ck vdd vdd pmos_lvt l=20n nfin=2",
        "nckn ckload ck 0 0 nmos_lvt l=20n nfin=2",
        "cckload ckload 0 {1f*cscale}",
        "cwire_ckload ckload 0 {wire}",
    ]
    return lines


def testbench(segments, step, temp=None):
    """The fixture with VTUNE and the band bits stepped through the segments, at temp C if given."""
    tune = staircase([f"{{vdd/2{offset:+.4f}}}" for _, offset, *_ in segments], segments)
    bands = [staircase(["{vdd}" if bit < band else "0" for band, *_ in segments], segments) for bit in range(BITS)]
    lines = fixture(tune, bands) + [
        ".ic v(xring.n0)=0 v(xring.n4)={vdd} v(vmid)={vdd/2}",
        f".tran {step:.3e} {segments[-1][4]:.6e} 0 {step:.3e}",
    ]

    # Override the header's temperature with a second .temp card, which ngspice-45 takes in its place. A
    # later .options temp= is dropped without a warning, so it must not be used here.
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines)


def curves(points, step=STEP, stem="tuning", periods=PERIODS, short_ok=False, temp=None):
    """Frequency in Hz at each (band, VTUNE - VMID) point, from one transient of bias and ring.

    Each window is sized for `periods` periods at the guessed frequency. With short_ok, a point whose
    window holds fewer than two rising edges gives None, so the caller can measure it again in a
    longer window; otherwise it fails. temp runs the transient at that temperature in C instead of the
    corner's, and the run fails unless ngspice's log shows it.
    """
    segments = schedule(points, periods, temp=temp)
    text = sim.deck(testbench(segments, step, temp), "Ring tuning curves", levels=LEVELS)
    data = sim.run(text, stem, ["v(ph0)", "v(vdd)"])
    if temp is not None:
        sim.check_temperature(sim.folder() / f"{stem}.log", temp)
    level = float(np.median(data["v(vdd)"])) / 2
    try:
        return window_frequencies(data["time"], data["v(ph0)"], level, segments, short_ok)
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
    offsets = np.array([-WINDOW, 0.0, WINDOW])
    hertz = np.array([table[(band, offset)] for offset in offsets])
    fit = np.polyfit(offsets, hertz - target, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12 and abs(root.real) <= 2 * WINDOW]
    if not roots:
        raise sim.SimulationError(f"band {band} does not reach {target_ghz} GHz near its window")
    offset = float(np.clip(min(roots, key=abs), -WINDOW, WINDOW))
    return band, vdd / 2 + offset, float(np.polyval(np.polyder(fit), offset))
