"""Waveform measurements."""

import numpy as np
from scipy import optimize
from scipy.signal import windows

EDGES = ("rise", "fall", "both")

# Fit the last 24 cycles, about one time constant of the filter's 100 ns tail. Over 16 the asymptote
# moves by some 18 times the noise on each error, against 7 times over 24, and a longer window reaches
# back to the undershoot, whose faster modes pull the asymptote picoseconds off.
TAIL_CYCLES = 24


def _series(values, name, length=2):
    """A finite one-dimensional float array of at least `length` values, or ValueError."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < length:
        raise ValueError(f"{name} has {array.size} values, fewer than {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _increasing(values, name, length=2):
    array = _series(values, name, length)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _count(value, name, smallest):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < smallest:
        raise ValueError(f"{name} must be an integer of at least {smallest}, not {value!r}")
    return int(value)


def _waveform(time, values, name):
    time = _increasing(time, "time")
    values = _series(values, name)
    if values.size != time.size:
        raise ValueError(f"{name} has {values.size} values against {time.size} time points")
    return time, values


def crossings(time, volts, level, edge="rise"):
    """Interpolated times at which volts crosses level, on rising, falling or both edges.

    A sample exactly at level counts as above it, so rising and falling crossings alternate.
    The result is empty when the signal never crosses.
    """
    time, volts = _waveform(time, volts, "volts")
    level = _number(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")

    # Find the samples after each change of side
    above = volts >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(chosen)

    # Interpolate linearly inside each interval
    start, end = volts[index], volts[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def pulse_width(time, volts, level, start, stop):
    """Width of the first pulse above level that begins inside [start, stop]."""
    start, stop = _number(start, "start"), _number(stop, "stop")
    rises = crossings(time, volts, level, "rise")
    falls = crossings(time, volts, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if not rises.size:
        raise ValueError(f"no pulse starts between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    ends = falls[falls > rises[0]]
    if not ends.size:
        raise ValueError(f"the pulse at {rises[0] * 1e9:.3f} ns never ends")
    return float(ends[0] - rises[0])


def high_intervals(time, volts, level, start, stop):
    """Number of separate intervals inside [start, stop] in which volts is at or above level."""
    time, volts = _waveform(time, volts, "volts")
    level, start, stop = _number(level, "level"), _number(start, "start"), _number(stop, "stop")
    inside = (time >= start) & (time <= stop)
    above = volts[inside] >= level
    if not above.size:
        raise ValueError("the window holds no samples")
    return int(above[0]) + int(np.count_nonzero(~above[:-1] & above[1:]))


def levels_at(time, volts, level, moments):
    """For each moment, whether volts is at or above level there, from linear interpolation."""
    time, volts = _waveform(time, volts, "volts")
    level = _number(level, "level")
    moments = _series(moments, "moments", 1)
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise ValueError(f"a moment lies outside the waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(moments, time, volts) >= level


def worst_error_pct(measured, expected):
    """Largest of abs(measured - expected) / expected over pairs of values, in percent."""
    measured = _series(measured, "measured", 1)
    expected = _series(expected, "expected", 1)
    if measured.size != expected.size:
        raise ValueError(f"{measured.size} measured values against {expected.size} expected")
    if np.any(expected <= 0):
        raise ValueError("an expected value is not positive")
    return float(np.max(np.abs(measured - expected) / expected) * 100)


def periods(times):
    """Intervals between successive edge times."""
    return np.diff(_increasing(times, "edge times"))


def frequency(time, volts, level, skip=0):
    """Mean frequency from the rising crossings that follow the first `skip` of them."""
    skip = _count(skip, "skip", 0)
    edges = crossings(time, volts, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level} V are left after skipping {skip}, fewer than 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_counts(clock_edges, divided_edges):
    """Clock edges in each divided period, from one divided edge up to the next."""
    clock = _increasing(clock_edges, "clock_edges", 1)
    divided = _increasing(divided_edges, "divided_edges")
    return np.diff(np.searchsorted(clock, divided))


def require_counts(clock_edges, reference_edges, expected):
    """Clock edges in each reference period, which must all equal `expected`, or ValueError.

    A loop that locks to the wrong ratio still holds a steady phase, so its hold error alone can't
    tell it from a good one.
    """
    expected = _count(expected, "expected", 1)
    counts = period_counts(clock_edges, reference_edges)
    wrong = np.flatnonzero(counts != expected)
    if wrong.size:
        first = int(wrong[0])
        raise ValueError(f"{wrong.size} of {counts.size} reference periods hold other than {expected} clock edges, "
                         f"the first {int(counts[first])} from {reference_edges[first] * 1e9:.4f} ns")
    return counts


def exact_ratio(clock_edges, divided_edges, expected):
    """expected when every divided period holds exactly that many clock edges, else the count farthest from it.

    A mean over periods would let a /3 that alternates 2 and 4 read 3.
    """
    expected = _count(expected, "expected", 1)
    counts = period_counts(clock_edges, divided_edges)
    if not counts.size:
        raise ValueError("no divided period to count")
    return int(counts[np.argmax(np.abs(counts - expected))])


def wake_counts(clock_edges, prescaler_edges, fb_edges, release):
    """(skipped, count) for the first two FB edges after the divider's reset is released.

    Each FB edge is put on the last prescaler output edge before it, and each prescaler edge on the
    last clock edge before it. skipped is the number of prescaler edges after the release that come
    before the one that raises the first FB edge, so 0 means the first FB edge follows the first
    prescaler edge, and -1 means FB rose before any prescaler edge. count is the number of clock
    edges from the prescaler edge that raises the first FB edge to the one that raises the second.
    """
    clock = _increasing(clock_edges, "clock_edges", 1)
    prescaler = _increasing(prescaler_edges, "prescaler_edges", 1)
    fb = _increasing(fb_edges, "fb_edges", 1)
    release = _number(release, "release")

    # Take the first two FB edges and the prescaler edges after the release
    fb = fb[fb > release]
    if fb.size < 2:
        raise ValueError(f"{fb.size} FB edges follow the release, fewer than 2")
    prescaler = prescaler[prescaler > release]
    sources = np.searchsorted(prescaler, fb[:2]) - 1
    if sources[0] < 0:
        return -1, 0

    # Count clock edges between the prescaler edges that raised them
    ticks = np.searchsorted(clock, prescaler[sources]) - 1
    if ticks[0] < 0:
        raise ValueError(f"no clock edge precedes the prescaler edge at {prescaler[sources[0]] * 1e9:.4f} ns")
    return int(sources[0]), int(ticks[1] - ticks[0])


def wake_aligned(clock_edges, prescaler_edges, fb_edges, release, n):
    """True when the first FB edge after release follows the first prescaler edge and the second comes n clock edges later."""
    n = _count(n, "n", 1)
    skipped, count = wake_counts(clock_edges, prescaler_edges, fb_edges, release)
    return skipped == 0 and count == n


def _edges(values, name):
    """Increasing edge times, possibly none."""
    if values is not None and np.size(values) == 0:
        return np.array([])
    return _increasing(values, name, 1)


def release_windows(rises, falls, stop):
    """(release, end) for each falling reset edge, up to the next rising one or to stop.

    The reset must rise first and then alternate, so a missing or doubled edge fails.
    """
    rises = _increasing(rises, "rises", 1)
    falls = _edges(falls, "falls")
    stop = _number(stop, "stop")
    if rises.size - falls.size not in (0, 1):
        raise ValueError(f"{rises.size} rising and {falls.size} falling reset edges do not alternate")
    order = np.empty(rises.size + falls.size)
    order[0::2], order[1::2] = rises, falls
    if np.any(np.diff(order) <= 0) or order[-1] >= stop:
        raise ValueError("the reset edges do not alternate, rising first, before stop")
    ends = np.append(rises[1:], stop)[:falls.size]
    return [(float(release), float(end)) for release, end in zip(falls, ends)]


def edges_in_reset(edges, rises, falls, start, stop):
    """Edges in each interval with the reset asserted, from its rise (or start, if later) to its fall or stop."""
    edges = _edges(edges, "edges")
    release_windows(rises, falls, stop)
    start = _number(start, "start")
    ends = np.append(np.asarray(falls, dtype=float), stop)[:len(rises)]
    return np.array([np.count_nonzero((edges >= max(rise, start)) & (edges <= fall)) for rise, fall in zip(rises, ends)])


def nearest_edges(ref, fb):
    """Index of the nearest FB edge to each REF edge, the earlier one on a tie; both arrays increasing."""
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    return np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)


def phase_error(ref_edges, fb_edges):
    """For each REF edge, the nearest FB edge minus the REF edge (positive when FB lags).

    Every REF edge must have an FB edge of its own. Two REF edges that share their nearest
    FB edge (a missing FB edge, or REF edges outside the span of FB) raise ValueError, so
    limit the REF edges to the part of the run that FB covers.
    """
    ref = _increasing(ref_edges, "ref_edges", 1)
    fb = _increasing(fb_edges, "fb_edges", 1)
    nearest = nearest_edges(ref, fb)

    # Reject shared FB edges
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        first = shared[0]
        raise ValueError(f"REF edges at {ref[first] * 1e9:.4f} ns and {ref[first + 1] * 1e9:.4f} ns share "
                         f"the FB edge at {fb[nearest[first]] * 1e9:.4f} ns")
    return fb[nearest] - ref


def hold_error(errors, last=16):
    """Largest absolute phase error over the last `last` values, the static offset included."""
    last = _count(last, "last", 2)
    tail = _series(errors, "errors", last)[-last:]
    return float(np.max(np.abs(tail)))


def hold_mean(errors, last=16):
    """Mean of the last `last` phase errors, which is not the static offset while the tail still decays."""
    last = _count(last, "last", 2)
    return float(np.mean(_series(errors, "errors", last)[-last:]))


# The cycles bench reads the window mean under this name
static_offset = hold_mean


def hold_slope(errors, last=16):
    """Slope of a least-squares line through the last `last` phase errors, per reference cycle."""
    last = _count(last, "last", 3)
    tail = _series(errors, "errors", last)[-last:]
    return float(np.polyfit(np.arange(last), tail, 1)[0])


def settling_tail(ref_times, errors, last=TAIL_CYCLES):
    """(asymptote, tau) of a + b exp(-(t - t0) / tau) fitted to the last `last` phase errors.

    t are the REF edges and t0 the first one fitted. The asymptote is the loop's static offset. The fit
    raises ValueError when the errors do not decay toward an asymptote within the window, or when the
    window leaves tau uncertain by more than half its value. Keep the loop's undershoot out of the
    window, because a single exponential fitted across it reads an asymptote far off.
    """
    last = _count(last, "last", 6)
    times = _increasing(ref_times, "ref_times", last)
    errors = _series(errors, "errors", last)
    if errors.size != times.size:
        raise ValueError(f"{errors.size} errors against {times.size} REF edges")
    times, errors = times[-last:], errors[-last:]

    # Count time in cycles and scale the errors to unit spread
    step = float(np.median(np.diff(times)))
    x = (times - times[0]) / step
    middle, spread = float(np.mean(errors)), float(np.ptp(errors))
    if spread == 0:
        raise ValueError("the errors do not change over the window, so they hold no tail to fit")
    y = (errors - middle) / spread

    # Solve a and b by least squares for each tau
    def solve(tau):
        basis = np.c_[np.ones_like(x), np.exp(-x / tau)]
        coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
        residual = y - basis @ coefficients
        return float(residual @ residual), coefficients

    # Search tau on a log grid, then refine between its neighbours
    grid = np.geomspace(1.0, 100 * x[-1], 400)
    best = int(np.argmin([solve(tau)[0] for tau in grid]))
    if best in (0, grid.size - 1):
        raise ValueError(f"the best time constant lies at the end of the {grid[0] * step * 1e9:.3g} to "
                         f"{grid[-1] * step * 1e9:.3g} ns searched, so the errors do not decay toward an asymptote")
    found = optimize.minimize_scalar(lambda log_tau: solve(np.exp(log_tau))[0], method="bounded",
                                     bounds=(np.log(grid[best - 1]), np.log(grid[best + 1])))
    if not found.success:
        raise ValueError(f"the fit of the tail did not converge: {found.message}")
    tau = float(np.exp(found.x))
    residual, (a, b) = solve(tau)

    # Reject a tau that the window does not determine
    decay = np.exp(-x / tau)
    jacobian = np.c_[np.ones_like(x), decay, b * x / tau ** 2 * decay]
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian) * residual / (x.size - 3)
    except np.linalg.LinAlgError:
        raise ValueError("the tail's amplitude and time constant can't be told apart") from None
    uncertainty = float(np.sqrt(covariance[2, 2]))
    if not np.isfinite(uncertainty) or uncertainty > tau / 2:
        raise ValueError(f"tau of {tau * step * 1e9:.3g} ns is uncertain by {uncertainty * step * 1e9:.3g} ns, "
                         "more than half, so the window does not determine it")
    return float(middle + a * spread), tau * step


def halving_time(ref_times, errors):
    """Time from the first REF edge until the phase error first falls to half its first value.

    The error is interpolated linearly between REF edges, so the result is not quantised to
    a reference cycle. An error that overshoots through zero has halved on its way down.
    """
    times, errors = _waveform(ref_times, errors, "errors")
    if errors[0] == 0:
        raise ValueError("the first phase error is zero, so it has no half")

    # Find the first REF edge at or below half
    share = errors / errors[0]
    below = np.flatnonzero(share <= 0.5)
    if below.size == 0:
        raise ValueError(f"the phase error never falls to half of {errors[0] * 1e12:.3g} ps")
    index = below[0]

    # Interpolate back to the crossing of half
    fraction = (share[index - 1] - 0.5) / (share[index - 1] - share[index])
    crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
    return float(crossing - times[0])


def power(time, current, volts, start, stop):
    """Mean power that a supply source delivers over [start, stop], in watts.

    Pass the source's own current as ngspice gives it (i(vdd)), which is negative while the
    source delivers power. The result is -mean(current x volts), and a window over which the
    source absorbs power raises ValueError, because that means the current has the wrong sign.
    volts can be the source's waveform or its fixed value.
    """
    time, current = _waveform(time, current, "current")
    if np.ndim(volts) == 0:
        volts = np.full(time.size, _number(volts, "volts"))
    else:
        volts = _waveform(time, volts, "volts")[1]
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside {time[0]:.4g} to {time[-1]:.4g} s")

    # Integrate the delivered power, with the window ends interpolated
    delivered = -current * volts
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, delivered)], delivered[inside], [np.interp(stop, time, delivered)]))
    mean = np.trapezoid(values, span) / (stop - start)
    if mean <= 0:
        raise ValueError(f"the source absorbs {-mean:.4g} W over the window: pass its own current, as ngspice gives it")
    return float(mean)


def overlap_pct(bands):
    """Smallest overlap of adjacent bands, in percent of the narrower band; negative for a gap.

    bands holds (f_low, f_high) of each band over the control window, in band order.
    """
    if bands is None:
        raise ValueError("bands is missing")
    try:
        table = np.asarray(bands, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bands must be (f_low, f_high) pairs of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise ValueError(f"bands must hold at least two (f_low, f_high) pairs, not shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("bands holds a frequency that is not finite")
    low, high = table[:, 0], table[:, 1]
    if np.any(high <= low):
        raise ValueError(f"band {int(np.flatnonzero(high <= low)[0])} has f_high at or below f_low")

    # Compare each band with the next
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(100 * shared / narrower))


def spur_dbc(time, volts, f_carrier, f_offset):
    """Larger of the two sidebands at f_carrier +- f_offset, in dB below the carrier.

    Pass only the settled part of the run. It is cut to a whole number of offset periods at
    its end (at least 6), resampled linearly onto a uniform grid at the median simulator step
    (and at least 16 points a carrier cycle), and windowed with a flat-top window before the
    FFT. The flat top reads a tone within 0.01 dB wherever it falls between bins, and its
    main lobe spans 5 bins either side, so 6 offset periods keep the sidebands clear of it.
    Each tone is the largest bin within one bin of its frequency.
    """
    time, volts = _waveform(time, volts, "volts")
    f_carrier, f_offset = _number(f_carrier, "f_carrier"), _number(f_offset, "f_offset")
    if not 0 < f_offset < f_carrier:
        raise ValueError(f"f_offset must lie between 0 and f_carrier, not {f_offset:.4g} Hz")

    # Cut the record to whole offset periods
    cycles = int(np.floor((time[-1] - time[0]) * f_offset))
    if cycles < 6:
        raise ValueError(f"the record holds {cycles} offset periods, fewer than 6")
    duration = cycles / f_offset

    # Resample onto a uniform grid
    step = min(np.median(np.diff(time)), 1 / (16 * f_carrier))
    points = int(np.ceil(duration / step))
    grid = time[-1] - duration + np.arange(points) * (duration / points)
    samples = np.interp(grid, time, volts)

    # Window and transform
    window = windows.flattop(points, sym=False)
    spectrum = np.abs(np.fft.rfft((samples - np.mean(samples)) * window))

    # Read each tone near its bin
    def tone(frequency):
        center = int(round(frequency * duration))
        return np.max(spectrum[max(center - 1, 0):center + 2])

    carrier = tone(f_carrier)
    sideband = max(tone(f_carrier - f_offset), tone(f_carrier + f_offset))
    if carrier <= 0 or sideband <= 0:
        raise ValueError("the spectrum holds no carrier or no sideband energy")
    return float(20 * np.log10(sideband / carrier))


def phase_spacing_errors(edges, cycles):
    """Mean error of each adjacent phase spacing against a period / phases, in seconds.

    edges holds the rising-edge times of each phase in phase order (PH0 first), each phase
    lagging the one before by about a period / phases. Each of `cycles` cycles starts on a
    PH0 edge, takes the first edge of every later phase after the one before, and ends on
    the next PH0 edge, which closes the last spacing (PH7 to PH0). The period is the mean
    over those cycles. Spacing k runs from phase k to phase k + 1, and a spacing more than
    a quarter of its nominal value off means edges out of order or missing, so it raises
    ValueError.
    """
    if edges is None:
        raise ValueError("edges is missing")
    cycles = _count(cycles, "cycles", 1)
    phases = [_increasing(times, f"edges of phase {index}", 1) for index, times in enumerate(edges)]
    if len(phases) < 2:
        raise ValueError(f"{len(phases)} phases given, at least 2 are needed")

    # Walk each cycle from its PH0 edge through every phase
    starts = phases[0]
    if starts.size < cycles + 1:
        raise ValueError(f"phase 0 has {starts.size} edges, fewer than {cycles + 1}")
    spacings = np.empty((cycles, len(phases)))
    for cycle in range(cycles):
        now = starts[cycle]
        for index, times in enumerate(phases[1:], start=1):
            later = times[times > now]
            if not later.size:
                raise ValueError(f"phase {index} has no edge after {now * 1e9:.4f} ns")
            spacings[cycle, index - 1] = later[0] - now
            now = later[0]
        spacings[cycle, -1] = starts[cycle + 1] - now

    # Compare with the ideal spacing of the measured period
    period = np.mean(spacings.sum(axis=1))
    nominal = period / len(phases)
    errors = spacings - nominal
    wrong = np.argwhere(np.abs(errors) > nominal / 4)
    if wrong.size:
        cycle, index = wrong[0]
        raise ValueError(f"spacing {index} of cycle {cycle} is {spacings[cycle, index] * 1e12:.2f} ps against "
                         f"{nominal * 1e12:.2f} ps: phases out of order or an edge missing")
    return errors.mean(axis=0)


def spacing_statistics(errors):
    """(worst, systematic, sigma) over seeds from an array of spacing errors, one row a seed.

    For each spacing (column) the mean and the sample standard deviation over seeds are taken.
    worst is the largest abs(mean) + 3 sigma, systematic the largest abs(mean) and sigma the
    largest standard deviation, each over the spacings.
    """
    if errors is None:
        raise ValueError("errors is missing")
    try:
        table = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("errors must be rows of numbers, one row a seed") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 1:
        raise ValueError(f"errors must hold at least two seeds of spacings, not shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("errors holds a value that is not finite")
    mean = table.mean(axis=0)
    sigma = table.std(axis=0, ddof=1)
    return float(np.max(np.abs(mean) + 3 * sigma)), float(np.max(np.abs(mean))), float(np.max(sigma))


def current_spread_pct(samples, nominal):
    """(worst, sigmas): three sigma of each current over seeds as a share of its nominal, in percent.

    samples maps each current's name to its values over the seeds, nominal maps the same names to the
    value with no threshold shift. sigmas holds the sample standard deviation of each current over its
    nominal, in percent, and worst is three times the largest of them.
    """
    if not samples or not isinstance(samples, dict) or not isinstance(nominal, dict):
        raise ValueError("samples and nominal must map each current's name to its values")
    if set(samples) != set(nominal):
        raise ValueError(f"samples name {sorted(samples)} but nominal names {sorted(nominal)}")
    sigmas, counts = {}, set()
    for name, values in samples.items():
        series = _series(values, f"samples of {name}")
        counts.add(series.size)
        middle = _number(nominal[name], f"nominal {name}")
        if middle <= 0 or np.any(series <= 0):
            raise ValueError(f"{name}: a current of zero or of the wrong sign")
        sigmas[name] = 100 * float(np.std(series / middle, ddof=1))
    if len(counts) > 1:
        raise ValueError(f"the currents hold different numbers of seeds: {sorted(counts)}")
    return 3 * max(sigmas.values()), sigmas


def settling_time(time, volts, target, tolerance, start):
    """Time after start at which volts last leaves target +- tolerance, interpolated.

    A waveform that is still outside the band at its end has not settled, which is an error.
    A waveform already inside the band at start and never leaving it settles at once (0).
    """
    time, volts = _waveform(time, volts, "volts")
    target = _number(target, "target")
    tolerance = _number(tolerance, "tolerance")
    start = _number(start, "start")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")

    # Find the last sample outside the band
    error = np.abs(volts - target) - tolerance
    after = time >= start
    outside = np.flatnonzero(after & (error > 0))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError(f"still {error[-1] + tolerance:.4g} V from {target:.4g} V at the end of the run")

    # Interpolate to the edge of the band
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def mean_between(time, volts, start, stop):
    """Time average of volts over [start, stop], with both ends interpolated."""
    time, volts = _waveform(time, volts, "volts")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s is empty or outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, volts)
    return float(np.trapezoid(values, points) / (stop - start))


def settle_time(time, values, tolerance, start=0.0, last=None):
    """Time from start after which values stay within tolerance (a fraction) of their final value.

    The final value is the mean over the last `last` seconds, by default the last 2 % of the run. A
    run that is still outside at its end, or whose final value is zero, fails.
    """
    time, values = _waveform(time, values, "values")
    tolerance, start = _number(tolerance, "tolerance"), _number(start, "start")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    last = 0.02 * (time[-1] - time[0]) if last is None else _number(last, "last")
    final = float(np.mean(values[time >= time[-1] - last]))
    if final == 0:
        raise ValueError("the final value is zero, so a relative tolerance has no meaning")
    outside = np.flatnonzero((np.abs(values - final) > tolerance * abs(final)) & (time >= start))
    if not outside.size:
        return 0.0
    index = outside[-1]
    if index >= np.flatnonzero(time >= time[-1] - last)[0]:
        raise ValueError("the values are still outside the tolerance at the end of the run")
    return float(time[index + 1] - start)
