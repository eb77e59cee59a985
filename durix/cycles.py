"""Locked-loop cycle measurements"""

import numpy as np

from durix import measure


def count_errors(clock_edges, reference_edges, n):
    """Reference periods that hold other than n rising clock edges."""
    n = measure._count(n, "n", 1)
    counts = measure.period_counts(clock_edges, reference_edges)
    return int(np.count_nonzero(counts != n))


def distinct_times(data):
    """A run's vectors without the repeated time points that ngspice writes while XSPICE events settle."""
    if not data or "time" not in data:
        raise ValueError("the run has no time vector")
    time = measure._series(data["time"], "time")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    keep = np.concatenate([[True], np.diff(time) > 0])
    result = {}
    for name, values in data.items():
        values = np.asarray(values)
        if values.shape != time.shape:
            raise ValueError(f"{name} has {values.size} values against {time.size} time points")
        result[name] = values[keep]
    return result


def correction_wrong(deviations, step):
    """1 when the loop does not pull a phase step back, else 0.

    deviations are the phase errors at the reference edges after the step, less the settled error
    before it, and step is the error that the step adds. The first deviation must carry the step's
    sign, and the mean over the later half must lie nearer zero than the first, on the same side or past it.
    """
    deviations = measure._series(deviations, "deviations", 2)
    step = measure._number(step, "step")
    if step == 0:
        raise ValueError("the step is zero, so it has no sign")
    sign = np.sign(step)
    seen = deviations[0] * sign > 0
    later = float(np.mean(deviations[deviations.size // 2:]))
    pulled = (later - deviations[0]) * sign < 0
    return int(not (seen and pulled))


def settled_halving(times, errors, before):
    """Time for the phase error after a step to halve, from the first reference edge after the step.

    errors are taken from the settled error, the mean of `before`, and interpolated between edges.
    """
    before = measure._series(before, "errors before the step", 1)
    errors = measure._series(errors, "errors after the step")
    return measure.halving_time(times, errors - np.mean(before))


def agreement_pct(model, transistors):
    """Model against transistors, in percent of the transistors' figure."""
    model = measure._number(model, "model")
    transistors = measure._number(transistors, "transistors")
    if model <= 0 or transistors <= 0:
        raise ValueError("both times must be positive")
    return float(100 * abs(model - transistors) / transistors)


def timing_modulation(edges, n):
    """Peak timing error of a clock's edges at 1/n of its own rate, and its period, in seconds.

    The edge times are fitted by least squares to a start, a period, a slow drift of the period and
    every harmonic of 1/n of the clock rate, so that the higher harmonics can't leak into the first.
    """
    n = measure._count(n, "n", 3)
    edges = measure._increasing(edges, "edges", 2 * n + 1)
    index = np.arange(edges.size, dtype=float)
    columns = [np.ones_like(index), index, index * index]
    for harmonic in range(1, n // 2 + 1):
        angle = 2 * np.pi * harmonic * index / n
        columns += [np.cos(angle)] if 2 * harmonic == n else [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), edges - edges[0], rcond=None)
    period = float(coefficients[1])
    if period <= 0:
        raise ValueError("the edges give no positive period")
    return float(np.hypot(coefficients[3], coefficients[4])), period


def spur_dbc(edges, n):
    """Sideband at 1/n of a clock's rate, relative to the carrier, from its edge times.

    Narrow-band phase modulation of peak beta puts each sideband at beta / 2 of the carrier, and a peak
    timing error a on a period T gives beta = 2 pi a / T.
    """
    amplitude, period = timing_modulation(edges, n)
    beta = 2 * np.pi * amplitude / period
    if beta == 0:
        raise ValueError("the edges carry no modulation at all")
    return float(20 * np.log10(beta / 2))


def lock_estimate(centre, target, gain, window):
    """VTUNE - VMID at which a band should reach target, from its VMID frequency and a rough Kvco, kept in the window.

    centre, target and gain are in Hz and Hz/V.
    """
    centre, target = measure._number(centre, "centre"), measure._number(target, "target")
    gain, window = measure._number(gain, "gain"), measure._number(window, "window")
    if centre <= 0 or target <= 0 or gain <= 0 or window <= 0:
        raise ValueError("the centre, target, gain and window must be positive")
    return float(np.clip((target - centre) / gain, -window, window))


def filter_matrix(r1, c1, c2, r3, c3):
    """d/dt of (VCTRL, C1, VTUNE) for the filter left alone, as a matrix."""
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2), ("r3", r3), ("c3", c3)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    return np.array([[-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
                     [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                     [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])


def filter_start(state, seconds, r1, c1, c2, r3, c3):
    """(VCTRL, C1, VTUNE) at time 0 from which the filter, left alone, reaches state after seconds.

    The fastest mode (R3 against C2 and C3, well under a nanosecond) has died out by then, so it is
    dropped: tracing it back would multiply its trace in state by e^30 and more.
    """
    state = measure._series(state, "filter state", 3)
    seconds = measure._number(seconds, "seconds")
    if state.size != 3 or seconds < 0:
        raise ValueError("the filter state needs three voltages and a time of zero or more")
    rates, modes = np.linalg.eig(filter_matrix(r1, c1, c2, r3, c3))
    weights = np.linalg.solve(modes, state)
    weights[np.argmin(rates.real)] = 0
    return tuple(float(value) for value in (modes @ (weights * np.exp(-rates * seconds))).real)
