"""Phase noise and jitter"""

from dataclasses import dataclass

import numpy as np

from durix.measure import _increasing, _number, _series


@dataclass
class Sensitivity:
    """Impulse sensitivity of one node: phase shift per injected charge at each kick."""
    phase: np.ndarray
    value: np.ndarray
    period: float
    residual: float


def isf_from_edges(edges, kicks, charge, settle=1.5, guard=0.05):
    """Impulse sensitivity from the rising edges of a ring that took small charge kicks.

    edges are the rising crossings of one node over the whole run and kicks the times of the
    kicks, each of `charge` coulombs into the kicked node. Every edge is modelled as
    t0 + n T less the advance of every kick before it, and the advances are fitted by least
    squares, leaving out the edges within `settle` periods after each kick while the amplitude
    recovers, and those within `guard` periods before a kick, which the kick's own pulse can
    move. phase is the kick's place in the cycle (0 to 1 after the rising edge before it)
    and value the phase shift in rad/C, positive when the kick advances the oscillation.
    """
    edges = _increasing(edges, "edges", 4)
    kicks = _increasing(kicks, "kicks", 1)
    charge = _number(charge, "charge")
    settle = _number(settle, "settle")
    guard = _number(guard, "guard")
    if charge == 0:
        raise ValueError("charge is zero")
    if settle < 0 or guard < 0:
        raise ValueError("settle and guard must not be negative")
    if kicks[0] <= edges[1] or kicks[-1] >= edges[-1]:
        raise ValueError("every kick must fall after the second edge and before the last")

    # Drop a crossing that follows the one before by under three quarters of a period: a kick that lands
    # on a falling edge near VDD/2 can make n0 rise through it for a moment, and the extra count would read
    # as a whole period of advance
    guess = float(np.median(np.diff(edges)))
    single = [edges[0]]
    for edge in edges[1:]:
        if edge - single[-1] > 0.75 * guess:
            single.append(edge)
    edges = np.array(single)
    if edges.size < 4:
        raise ValueError(f"{edges.size} edges are left once double crossings are dropped")

    # Keep the edges that are clear of every kick's recovery
    before = np.searchsorted(kicks, edges)
    since = edges - np.where(before > 0, kicks[np.maximum(before - 1, 0)], -np.inf)
    ahead = np.where(before < kicks.size, kicks[np.minimum(before, kicks.size - 1)], np.inf) - edges
    kept = (since > settle * guess) & (ahead > guard * guess)
    if np.count_nonzero(kept[before == 0]) < 2:
        raise ValueError("fewer than 2 clear edges come before the first kick")
    clear = np.bincount(before[kept], minlength=kicks.size + 1)
    if np.any(clear[1:] < 1):
        lonely = int(np.flatnonzero(clear[1:] < 1)[0])
        raise ValueError(f"kick {lonely} at {kicks[lonely] * 1e9:.4f} ns has no clear edge after it")

    # Fit t0, T and the advance of each kick
    count = np.arange(edges.size, dtype=float)
    design = np.zeros((edges.size, kicks.size + 2))
    design[:, 0] = 1.0
    design[:, 1] = count
    design[:, 2:] = -(kicks[None, :] < edges[:, None]).astype(float)
    solution, *_ = np.linalg.lstsq(design[kept], edges[kept], rcond=None)
    period = float(solution[1])
    advance = solution[2:]
    residual = float(np.sqrt(np.mean((design[kept] @ solution - edges[kept]) ** 2)))

    # Place each kick in its cycle
    previous = edges[np.searchsorted(edges, kicks) - 1]
    phase = (kicks - previous) / period
    return Sensitivity(phase % 1.0, 2 * np.pi * advance / period / charge, period, residual)


def periodic(phase, values, at):
    """Values at phases `at`, interpolated linearly around the cycle from samples at `phase`."""
    phase = _series(phase, "phase", 2)
    values = _series(values, "values", 2)
    if phase.size != values.size:
        raise ValueError(f"{values.size} values against {phase.size} phases")
    return np.interp(np.asarray(at, dtype=float) % 1.0, phase % 1.0, values, period=1.0)


def oscillator_psd(frequency, baseband, carrier):
    """One-sided phase noise S_phi(f) in rad^2/Hz of a free-running oscillator, with its two parts.

    baseband[j, d, k] is the noise amplitude of source d at frequency[k], at the j-th of points
    spread evenly over one cycle, already weighted by the impulse sensitivity, in (rad/s)/sqrt(Hz).
    carrier[j, d] is the same source's density near the carrier, in (rad/s)^2/Hz. Noise at the
    offset reaches the phase through the cycle mean of its weight (the DC term of the
    sensitivity), taken as the mean of magnitudes because .noise gives no sign, so this part is
    an upper bound where a source's weight changes sign. Noise near the carrier and its
    harmonics folds down through the rest of the weight, its cycle mean square less the square
    of its mean, and is taken as white at the level near the carrier.
    """
    frequency = _increasing(frequency, "frequency", 1)
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    baseband = np.asarray(baseband, dtype=float)
    carrier = np.asarray(carrier, dtype=float)
    if carrier.ndim != 2 or baseband.ndim != 3:
        raise ValueError("carrier must be (points, sources) and baseband (points, sources, frequencies)")
    if baseband.shape != carrier.shape + (frequency.size,):
        raise ValueError(f"baseband has shape {baseband.shape}, not {carrier.shape + (frequency.size,)}")
    if carrier.shape[0] < 2:
        raise ValueError("fewer than 2 points in the cycle")
    if not (np.all(np.isfinite(carrier)) and np.all(np.isfinite(baseband))):
        raise ValueError("a density is not finite")
    if np.any(carrier < 0) or np.any(baseband < 0):
        raise ValueError("a density is negative")

    # Add the sources in power
    omega = (2 * np.pi * frequency) ** 2
    folded = np.sum(np.mean(carrier, axis=0) - np.mean(np.sqrt(carrier), axis=0) ** 2)
    folded_part = np.full(frequency.size, folded) / omega
    baseband_part = np.sum(np.mean(baseband, axis=0) ** 2, axis=0) / omega
    return folded_part + baseband_part, folded_part, baseband_part


def ssb_dbc(s_phi):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided S_phi in rad^2/Hz."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise ValueError("S_phi must be positive and finite")
    return 10 * np.log10(s_phi / 2)


@dataclass
class Loop:
    """A charge-pump loop with a third-order passive filter; kvco in Hz/V.

    delay stands for the sampling of the phase detector, half a reference period.
    """
    icp: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    kvco: float
    n: int
    delay: float = 0.0

    def gain(self, frequency):
        """Open-loop gain G(j 2 pi f) at the phase detector."""
        s = 2j * np.pi * _series(frequency, "frequency", 1)
        series = self.r1 + 1 / (s * self.c1)
        pole = self.r3 + 1 / (s * self.c3)
        shunt = 1 / (1 / series + s * self.c2 + 1 / pole)
        transimpedance = shunt / (1 + s * self.r3 * self.c3)
        return self.icp * transimpedance * self.kvco / (s * self.n) * np.exp(-s * self.delay)

    def vco_shaping(self, frequency):
        """|1 / (1 + G)|^2, the high-pass by which the loop shapes the oscillator's phase noise."""
        return np.abs(1 / (1 + self.gain(frequency))) ** 2

    def tracking(self, frequency):
        """|G / (1 + G)|^2, the low-pass by which the loop passes noise at the phase detector."""
        gain = self.gain(frequency)
        return np.abs(gain / (1 + gain)) ** 2

    def figures(self, low=1e4, high=1e9):
        """(closed-loop -3 dB bandwidth in Hz, phase margin in degrees)."""
        frequency = np.logspace(np.log10(low), np.log10(high), 4001)
        gain = self.gain(frequency)
        closed = np.abs(gain / (1 + gain))
        above = np.flatnonzero(closed >= 1 / np.sqrt(2))
        crossing = np.flatnonzero(np.abs(gain) < 1)
        if not above.size or above[-1] == frequency.size - 1 or not crossing.size or crossing[0] == 0:
            raise ValueError("the loop's bandwidth or crossover lies outside the frequencies searched")
        last = above[-1]
        bandwidth = np.exp(np.interp(-np.log(np.sqrt(2)), np.log(closed[[last + 1, last]]),
                                     np.log(frequency[[last + 1, last]])))
        first = crossing[0]
        margin = 180 + np.degrees(np.angle(gain[first]))
        return float(bandwidth), float(margin)


def integral(frequency, density, low, high):
    """Integral of a density from low to high, exact for a power law between samples."""
    frequency = _increasing(frequency, "frequency", 2)
    density = _series(density, "density", 2)
    low, high = _number(low, "low"), _number(high, "high")
    if density.size != frequency.size:
        raise ValueError(f"{density.size} densities against {frequency.size} frequencies")
    if np.any(density <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies and densities must be positive")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"{low:.4g} to {high:.4g} Hz is not inside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    # Cut the grid at the limits, interpolating in log-log
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))

    # Sum the power-law pieces
    start, stop = grid[:-1], grid[1:]
    slope = np.log(values[1:] / values[:-1]) / np.log(stop / start)
    ratio = stop / start
    near = np.abs(slope + 1) < 1e-9
    exponent = np.where(near, 1.0, slope + 1)
    pieces = np.where(near, values[:-1] * start * np.log(ratio),
                      values[:-1] * start * (ratio ** exponent - 1) / exponent)
    return float(np.sum(pieces))


def rms_jitter(frequency, s_phi, carrier, low, high):
    """Rms jitter in seconds of a carrier whose one-sided phase noise is s_phi, from low to high."""
    carrier = _number(carrier, "carrier")
    if carrier <= 0:
        raise ValueError("carrier must be positive")
    return float(np.sqrt(integral(frequency, s_phi, low, high)) / (2 * np.pi * carrier))


def on_grid(frequency, density, grid):
    """A positive density interpolated in log-log onto grid, which must lie inside its frequencies."""
    frequency = _increasing(frequency, "frequency", 2)
    density = _series(density, "density", 2)
    grid = _series(grid, "grid", 1)
    if density.size != frequency.size:
        raise ValueError(f"{density.size} densities against {frequency.size} frequencies")
    if np.any(density <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies and densities must be positive")
    if grid.min() < frequency[0] * (1 - 1e-9) or grid.max() > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the grid reaches outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def band_grid(low, high, points=1201):
    """Log-spaced frequencies from low to high, both ends exact."""
    grid = np.logspace(np.log10(low), np.log10(high), points)
    grid[[0, -1]] = low, high
    return grid


def shaped_jitter(frequency, s_phi, shaping, carrier, low, high):
    """Rms jitter in seconds of phase noise s_phi after a shaping |H|^2 (a function of frequency), from low to high."""
    grid = band_grid(low, high)
    return rms_jitter(grid, on_grid(frequency, s_phi, grid) * shaping(grid), carrier, low, high)


SOURCES = ("oscillator", "timing", "pump", "tune")


def output_phase(kind, frequency, density, loop, carrier):
    """One-sided output phase noise in rad^2/Hz of a noise source in the loop, at carrier Hz.

    kind oscillator: free-running phase noise in rad^2/Hz, high-passed by the loop. timing: edge
    timing error at the phase detector in s^2/Hz. pump: current into the filter in A^2/Hz.
    tune: voltage at VTUNE in V^2/Hz. The last three are relative to the loop's own gain.
    """
    if kind not in SOURCES:
        raise ValueError(f"kind must be one of {', '.join(SOURCES)}, not {kind!r}")
    frequency = _increasing(frequency, "frequency", 1)
    density = _series(density, "density", 1)
    carrier = _number(carrier, "carrier")
    if density.size != frequency.size:
        raise ValueError(f"{density.size} densities against {frequency.size} frequencies")
    if frequency[0] <= 0 or carrier <= 0:
        raise ValueError("frequencies and the carrier must be positive")
    if np.any(density < 0):
        raise ValueError("a density is negative")
    gain = loop.gain(frequency)
    tracked = np.abs(gain / (1 + gain)) ** 2
    rejected = np.abs(1 / (1 + gain)) ** 2
    if kind == "oscillator":
        return density * rejected
    if kind == "timing":
        return density * (2 * np.pi * carrier) ** 2 * tracked
    if kind == "pump":
        return density * (2 * np.pi * loop.n / loop.icp) ** 2 * tracked
    return density * (loop.kvco / frequency) ** 2 * rejected
