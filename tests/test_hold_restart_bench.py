"""HOLD restart bench helper tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from durix import sim

PATH = Path(__file__).resolve().parent.parent / "benches" / "hold_restart.py"
SPEC = importlib.util.spec_from_file_location("hold_restart_bench", PATH)
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

NS = 1e-9
VDD = 0.7
WINDOW = 128 * NS


def sine(hertz, stop=400 * NS, phase=0.0, points_per_period=40):
    """A sine about VDD/2 whose rising crossings fall at (k - phase) / hertz."""
    time = np.linspace(0.0, stop, int(stop * hertz * points_per_period) + 1)
    return time, VDD / 2 + 0.3 * np.sin(2 * np.pi * (hertz * time + phase))


def test_windows_follow_the_controller_timing():
    windows = BENCH.search_windows(10 * NS, (0, 1, 5))
    assert [step for step, *_ in windows] == [0, 1, 5]
    assert windows[0][1:] == pytest.approx((30 * NS, 158 * NS))
    assert windows[1][1:] == pytest.approx((178 * NS, 306 * NS))
    assert windows[2][1:] == pytest.approx((770 * NS, 898 * NS))


@pytest.mark.parametrize("steps", [(), (-1,), (1.0,), (True,)])
def test_windows_refuse_a_bad_step(steps):
    with pytest.raises(ValueError):
        BENCH.search_windows(0.0, steps)


def test_count_of_a_known_ring_at_n12():
    time, ph0 = sine(4e9, phase=0.3)
    windows = BENCH.search_windows(2 * NS, (0, 1))
    counts = BENCH.window_counts(time, ph0, VDD / 2, windows)
    assert counts == {0: pytest.approx(512 / 12), 1: pytest.approx(512 / 12)}

    # Half the frequency gives half the count, and N = 16 a smaller one
    time, ph0 = sine(2e9, phase=0.3)
    assert BENCH.window_counts(time, ph0, VDD / 2, windows)[0] == pytest.approx(256 / 12)
    assert BENCH.window_counts(time, ph0, VDD / 2, windows, ratio=16)[0] == pytest.approx(256 / 16)


def test_count_takes_rising_edges_only():
    # Make the window hold 512.5 periods, the first rising edge 0.1 period after it opens, so that it
    # holds 513 rising and 512 falling edges
    hertz = 512.5 / WINDOW
    opening = BENCH.search_windows(2 * NS)[0][1]
    time, ph0 = sine(hertz, phase=-(opening * hertz + 0.1) % 1.0)
    counts = BENCH.window_counts(time, ph0, VDD / 2, BENCH.search_windows(2 * NS, (0,)))
    assert counts[0] == pytest.approx(513 / 12)
    inverted = BENCH.window_counts(time, VDD - ph0, VDD / 2, BENCH.search_windows(2 * NS, (0,)))
    assert inverted[0] == pytest.approx(512 / 12)


def test_count_fails_on_a_stopped_ring_or_a_short_run():
    time, ph0 = sine(4e9)
    stopped = np.where(time > 100 * NS, VDD, ph0)
    with pytest.raises(ValueError, match="stops"):
        BENCH.window_counts(time, stopped, VDD / 2, BENCH.search_windows(2 * NS, (0,)))
    with pytest.raises(ValueError, match="not running"):
        BENCH.window_counts(time, np.full_like(time, VDD), VDD / 2, BENCH.search_windows(2 * NS, (0,)))
    with pytest.raises(ValueError, match="outside"):
        BENCH.window_counts(time, ph0, VDD / 2, BENCH.search_windows(2 * NS, (0, 2)))


@pytest.mark.parametrize("broken", ["missing", "nan", "short"])
def test_count_fails_on_missing_or_garbled_input(broken):
    time, ph0 = sine(4e9)
    ph0 = {"missing": None, "nan": np.where(time > 50 * NS, np.nan, ph0), "short": ph0[:-1]}[broken]
    with pytest.raises(ValueError):
        BENCH.window_counts(time, ph0, VDD / 2, BENCH.search_windows(2 * NS))
    with pytest.raises(ValueError):
        BENCH.window_counts(sine(4e9)[0], sine(4e9)[1], VDD / 2, [])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_is_the_largest_either_sign_in_both_orders(order):
    keys = [("rail_low", 0), ("rail_high", 0), ("rail_low", 1), ("rail_high", 1)][::order]
    counts = dict(zip(keys, [40.0, 43.5, 42.25, 42.0][::order]))
    reference = dict.fromkeys(keys, 42.0)
    miss, key = BENCH.worst_miss(counts, reference)
    assert miss == pytest.approx(2.0)
    assert key == ("rail_low", 0)

    # A fast ring is judged as a slow one
    counts[("rail_high", 1)] = 45.0
    assert BENCH.worst_miss(counts, reference) == (pytest.approx(3.0), ("rail_high", 1))


def test_worst_miss_fails_on_a_missing_or_garbled_count():
    counts = {("rail_low", 0): 40.0, ("rail_high", 0): 43.0}
    with pytest.raises(ValueError):
        BENCH.worst_miss(counts, {("rail_low", 0): 42.0})
    with pytest.raises(ValueError):
        BENCH.worst_miss({}, {})
    with pytest.raises(ValueError):
        BENCH.worst_miss(counts, {("rail_low", 0): 42.0, ("rail_high", 0): float("nan")})
    with pytest.raises(ValueError):
        BENCH.worst_miss({("rail_low", 0): None}, {("rail_low", 0): 42.0})


def test_hold_edge_needs_exactly_one_rise():
    time = np.linspace(0, 10 * NS, 1001)
    hold = np.where(time >= 4 * NS, VDD, 0.0)
    assert BENCH.hold_edge(time, hold, VDD / 2) == pytest.approx(4 * NS, abs=0.011 * NS)
    with pytest.raises(sim.SimulationError):
        BENCH.hold_edge(time, np.zeros_like(time), VDD / 2)
    with pytest.raises(sim.SimulationError):
        BENCH.hold_edge(time, np.where((time >= 2 * NS) & (time < 3 * NS) | (time >= 4 * NS), VDD, 0.0), VDD / 2)


def test_ideal_count_of_a_steady_ring():
    time, ph0 = sine(4.1e9, stop=48 * NS, phase=0.3)
    assert BENCH.ideal_count(time, ph0, VDD / 2, 8 * NS) == pytest.approx(4.1e9 * WINDOW / 12, abs=1e-3)
    time, ph0 = sine(2.05e9, stop=48 * NS, phase=0.3)
    assert BENCH.ideal_count(time, ph0, VDD / 2, 8 * NS, ratio=18) == pytest.approx(2.05e9 * WINDOW / 18, abs=1e-3)


def test_ideal_count_fails_on_a_drifting_or_stopped_ring():
    time = np.linspace(0, 48 * NS, 100001)
    drifting = VDD / 2 + 0.3 * np.sin(2 * np.pi * (4e9 * time + 1e16 * time ** 2))
    with pytest.raises(ValueError, match="not steady"):
        BENCH.ideal_count(time, drifting, VDD / 2, 8 * NS)
    time, ph0 = sine(4e9, stop=48 * NS, phase=0.3)
    with pytest.raises(ValueError, match="stops"):
        BENCH.ideal_count(time, np.where(time > 30 * NS, 0.0, ph0), VDD / 2, 8 * NS)
    with pytest.raises(ValueError, match="not running"):
        BENCH.ideal_count(time, ph0, VDD / 2, 47.5 * NS)
    with pytest.raises(ValueError):
        BENCH.ideal_count(time, None, VDD / 2, 8 * NS)
    with pytest.raises(ValueError):
        BENCH.ideal_count(time, ph0[:-3], VDD / 2, 8 * NS)
