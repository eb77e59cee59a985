"""Longest standby before relock"""

import numpy as np

from durix import model

# Standby lengths tried, in increasing order, and the relock limits they are judged against. Keep the
# model bench's 10 us first, because the relock is not monotonic in the standby.
LENGTHS = (10e-6, 1e-3, 3e-3, 10e-3, 30e-3)
RELOCK_LIMIT = 500e-9
RELOCK_STRETCH = 250e-9


def lengths(text=None):
    """Standby lengths in seconds, from a text of microseconds or the default list."""
    if text is None or not text.strip():
        return LENGTHS
    try:
        values = tuple(float(word) * 1e-6 for word in text.replace(",", " ").split())
    except ValueError:
        raise model.FitError(f"the standby lengths {text!r} are not numbers in us") from None
    if not values or not np.all(np.isfinite(values)) or min(values) <= 0 or np.any(np.diff(values) <= 0):
        raise model.FitError(f"the standby lengths {text!r} must be positive and increasing")
    return values


def worst_wake(ref, fb, marks, phases):
    """(longest relock in s, its phase, whether every wake settled) over the wakes of one run."""
    windows = model.wake_windows(marks)
    if len(windows) != len(phases):
        raise model.FitError(f"{len(windows)} wakes, not {len(phases)}")
    results = [model.wake_relock(ref, fb, wake, stop) for wake, stop in windows]
    index = int(np.argmax([time for time, _, _ in results]))
    return results[index][0], phases[index], all(settled for _, _, settled in results)


def longest(relocks, limit):
    """Longest standby of {length: relock} up to which every shorter one relocks within limit, or None."""
    if not relocks:
        raise model.FitError("no standby length was run")
    best = None
    for length in sorted(relocks):
        relock = relocks[length]
        if not np.isfinite(relock):
            raise model.FitError(f"the relock after {length * 1e6:g} us is not finite")
        if relock > limit:
            break
        best = length
    return best


def pump_off(changes, wake, stop=np.inf):
    """Time the pump stays tri-stated around a wake, from PUMP_EN falling before it to rising after it.

    Returns None when the pump stays off up to stop, as it does when the wake restarts the band search.
    """
    falls, rises = [], []
    enabled = None
    for time, state in changes:
        if "pump_en" not in state or state["pump_en"] == enabled:
            continue
        enabled = state["pump_en"]
        (rises if enabled else falls).append(time)
    before = [time for time in falls if time <= wake]
    if not before:
        raise model.FitError(f"PUMP_EN does not fall before the wake at {wake * 1e9:.1f} ns")
    after = [time for time in rises if time > wake]
    if not after or after[0] > stop:
        return None
    return after[0] - before[-1]


def modelled(length, off):
    """Standby that the drift stands for: the leakage is scaled for `length`, but acts for the whole time off."""
    return model.drift(length) * off
