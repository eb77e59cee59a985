"""Band drift over temperature"""

import numpy as np

from durix import tuning

LOWEST = -40.0
HIGHEST = 125.0
TEMPERATURES = (LOWEST, 42.5, HIGHEST)
CALIBRATIONS = (LOWEST, HIGHEST)
TARGETS_GHZ = (3.0, 4.0, 4.5)
WINDOW = tuning.WINDOW


def pick_band(centres, target):
    """The band whose frequency at VMID is nearest target (Hz), the lower one on a tie, as the search keeps."""
    if not centres:
        raise ValueError("there is no band centre to choose from")
    for band, hertz in centres.items():
        if hertz is None or not np.isfinite(hertz) or hertz <= 0:
            raise ValueError(f"band {band} has no frequency at VMID ({hertz})")
    return min(sorted(centres), key=lambda band: abs(centres[band] - target))


def quadratic(temperatures, values):
    """Coefficients, highest power first, of the quadratic in temperature through three points."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.shape != (3,) or values.shape != (3,):
        raise ValueError(f"a quadratic needs three temperatures and three values, not {temperatures.size} "
                         f"and {values.size}")
    if not (np.isfinite(temperatures).all() and np.isfinite(values).all()):
        raise ValueError("a temperature or a frequency is missing")
    if np.unique(temperatures).size != 3:
        raise ValueError(f"the temperatures {temperatures.tolist()} are not three different ones")
    return np.polyfit(temperatures, values, 2)


def held(temperatures, low, high, target, calibration, lowest=LOWEST, highest=HIGHEST):
    """(coolest, hottest) C of the range around calibration where low <= target <= high, or None.

    low and high are a band's frequencies at the bottom and top of the control window, measured at the
    three temperatures and taken as quadratic in temperature between them. None means that the band does
    not reach the target even at the calibration temperature.
    """
    if not lowest <= calibration <= highest:
        raise ValueError(f"calibration at {calibration} C is outside {lowest} to {highest} C")
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    below = quadratic(temperatures, target - low)
    above = quadratic(temperatures, high - target)
    if not (high > low).all():
        raise ValueError("the top of the window is not above its bottom at every temperature")

    def holds(temp):
        return np.polyval(below, temp) >= 0 and np.polyval(above, temp) >= 0

    if not holds(calibration):
        return None

    # Split the range at every root, then grow from the calibration over the pieces that hold. A complex
    # pair's real part only adds a harmless split, so every root is taken.
    edges = {lowest, highest, calibration}
    for fit in (below, above):
        edges |= {float(root.real) for root in np.roots(fit) if lowest < root.real < highest}
    edges = sorted(edges)
    index = edges.index(calibration)
    coolest = hottest = calibration
    for left, right in zip(reversed(edges[:index]), reversed(edges[1:index + 1])):
        if not holds((left + right) / 2):
            break
        coolest = left
    for left, right in zip(edges[index:-1], edges[index + 1:]):
        if not holds((left + right) / 2):
            break
        hottest = right
    return coolest, hottest


def span(interval):
    """Degrees C covered by a result of held, 0 for None."""
    return 0.0 if interval is None else interval[1] - interval[0]


def point(table, temp, band, offset):
    """Frequency of one (band, offset) point at temp from {temp: {(band, offset): Hz}}, or ValueError."""
    hertz = table.get(temp, {}).get((band, offset))
    if hertz is None or not np.isfinite(hertz):
        raise ValueError(f"band {band} at VMID{offset:+.3f} V was not measured at {temp:g} C")
    return hertz


def picks(table, targets_ghz=TARGETS_GHZ, calibrations=CALIBRATIONS):
    """{(target GHz, calibration C): band} from the band centres measured at each calibration temperature."""
    chosen = {}
    for calibration in calibrations:
        centres = {band: hertz for (band, offset), hertz in table.get(calibration, {}).items() if offset == 0.0}
        for target in targets_ghz:
            chosen[(target, calibration)] = pick_band(centres, target * 1e9)
    return chosen


def spans(table, targets_ghz=TARGETS_GHZ, calibrations=CALIBRATIONS, temperatures=TEMPERATURES):
    """[(target GHz, calibration C, band, held interval or None, span C)] for every target and calibration."""
    rows = []
    for (target, calibration), band in picks(table, targets_ghz, calibrations).items():
        low = [point(table, temp, band, -WINDOW) for temp in temperatures]
        high = [point(table, temp, band, WINDOW) for temp in temperatures]
        interval = held(temperatures, low, high, target * 1e9, calibration)
        rows.append((target, calibration, band, interval, span(interval)))
    return rows


def smallest(rows):
    """The row of spans with the smallest span, the first one on a tie."""
    if not rows:
        raise ValueError("there is no span")
    return min(rows, key=lambda row: row[4])
