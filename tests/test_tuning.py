"""Tuning window tests."""

import numpy as np
import pytest

from durix import sim, tuning

CORNERS = {"tt": ("tt", 25), "ss": ("ss", 125), "ff": ("ff", -40), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)}


def at(monkeypatch, name):
    process, temp = CORNERS[name]
    for key, value in {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": "0.7",
                       "SIGNOFF_TEMP": str(temp)}.items():
        monkeypatch.setenv(key, value)


@pytest.mark.parametrize("name, slow", [("tt", 1.0), ("ss", 0.8), ("ff", 1.0), ("ff_hot", 0.8), ("ss_cold", 0.45)])
def test_guess_scales_the_typical_band_line(monkeypatch, name, slow):
    at(monkeypatch, name)
    typical = (1.5 + 0.32 * 8 - 3.6 * 0.13) * 1e9
    assert tuning.guess_hz(8, -0.13) == pytest.approx(slow * typical)


def test_cold_ss_windows_are_longer_in_every_segment(monkeypatch):
    points = [(band, offset) for band in (15, 8, 0) for offset in (-0.13, 0.0, 0.13)]
    at(monkeypatch, "ss")
    hot = tuning.schedule(points)
    at(monkeypatch, "ss_cold")
    cold = tuning.schedule(points)
    for (_, _, _, begin_hot, end_hot), (_, _, _, begin_cold, end_cold) in zip(hot, cold):
        assert end_cold - begin_cold == pytest.approx((end_hot - begin_hot) * 0.8 / 0.45)


def test_guess_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(Exception):
        tuning.guess_hz(8, 0.0)


GHZ = 1e9
NS = 1e-9


def square(time, hertz):
    return np.where(np.sin(2 * np.pi * hertz * time + 0.3) >= 0, 0.7, 0.0)


def segments(*windows):
    return [(band, offset, 0.0, begin, end) for band, offset, begin, end in windows]


@pytest.fixture
def typical(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")


# window_frequencies

def test_window_frequencies_reads_each_window():
    time = np.arange(0, 4 * NS, 0.2e-12)
    ph0 = np.where(time < 2 * NS, square(time, 3 * GHZ), square(time, 5 * GHZ))
    found = tuning.window_frequencies(time, ph0, 0.35, segments((15, 0.0, 0.1 * NS, 1.9 * NS),
                                                                  (15, 0.13, 2.1 * NS, 3.9 * NS)))
    assert found[(15, 0.0)] == pytest.approx(3 * GHZ, rel=2e-3)
    assert found[(15, 0.13)] == pytest.approx(5 * GHZ, rel=2e-3)


def test_window_frequencies_drops_repeated_time_points():
    time = np.arange(0, 2 * NS, 0.2e-12)
    time = np.insert(time, 1000, time[1000])
    found = tuning.window_frequencies(time, square(time, 4 * GHZ), 0.35, segments((3, 0.0, 0.0, 1.9 * NS)))
    assert found[(3, 0.0)] == pytest.approx(4 * GHZ, rel=2e-3)


def test_window_frequencies_short_window_gives_none_or_fails():
    time = np.arange(0, 4 * NS, 0.2e-12)
    ph0 = square(time, 1 * GHZ)
    windows = segments((15, -0.13, 0.1 * NS, 1.2 * NS), (14, 0.0, 0.0, 3.9 * NS))
    found = tuning.window_frequencies(time, ph0, 0.35, windows, short_ok=True)
    assert found[(15, -0.13)] is None
    assert found[(14, 0.0)] == pytest.approx(1 * GHZ, rel=2e-3)
    with pytest.raises(ValueError, match="band 15 at VMID-0.130 V"):
        tuning.window_frequencies(time, ph0, 0.35, windows)


def test_window_frequencies_fails_on_missing_or_garbled_input():
    time = np.arange(0, 2 * NS, 0.2e-12)
    ph0 = square(time, 4 * GHZ)
    window = segments((3, 0.0, 0.0, 1.9 * NS))
    with pytest.raises(ValueError):
        tuning.window_frequencies(None, ph0, 0.35, window)
    with pytest.raises(ValueError):
        tuning.window_frequencies(time, ph0[:-5], 0.35, window)
    with pytest.raises(ValueError):
        tuning.window_frequencies(time, np.where(time > NS, np.nan, ph0), 0.35, window)
    with pytest.raises(ValueError):
        tuning.window_frequencies(time, ph0, 0.35, [])


# schedule

def test_schedule_lengthens_windows_by_the_count_of_periods(typical):
    short = tuning.schedule([(15, -0.13), (15, 0.13)])
    long = tuning.schedule([(15, -0.13), (15, 0.13)], periods=8)
    for first, second in zip(short, long):
        assert (second[4] - second[3]) / (first[4] - first[3]) == pytest.approx(8.5 / 2.5)
    assert long[1][2] == pytest.approx(long[0][4])
    with pytest.raises(ValueError):
        tuning.schedule([(15, 0.0)], periods=0)


def test_schedule_gives_held_points_their_own_settle_and_window(typical):
    print("three points, the second held for 1.5 ns and 8 periods")
    points = [(6, 0.13), (6, -0.045), (6, -0.03)]
    plain = tuning.schedule(points)
    held = tuning.schedule(points, held={(6, -0.045): (1.5 * NS, 8)})
    assert held[0] == plain[0]
    assert held[1][3] - held[1][2] == pytest.approx(1.5 * NS)
    assert (held[1][4] - held[1][3]) / (plain[1][4] - plain[1][3]) == pytest.approx(8.5 / 2.5)
    assert held[2][3] - held[2][2] == pytest.approx(tuning.SETTLE)
    assert held[2][2] == pytest.approx(held[1][4])


def test_schedule_keeps_the_first_settle_for_a_held_first_point(typical):
    first = tuning.schedule([(6, -0.03)], held={(6, -0.03): (1.5 * NS, 8)})[0]
    assert first[3] - first[2] == pytest.approx(tuning.FIRST_SETTLE)


def test_schedule_rejects_a_garbled_hold(typical):
    with pytest.raises(ValueError):
        tuning.schedule([(6, 0.0), (6, 0.01)], held={(6, 0.01): (1.5 * NS, 0)})
    with pytest.raises(ValueError):
        tuning.schedule([(6, 0.0), (6, 0.01)], held={(6, 0.01): (-1.5 * NS, 8)})
    with pytest.raises((TypeError, ValueError)):
        tuning.schedule([(6, 0.0), (6, 0.01)], held={(6, 0.01): None})


def test_curves_reports_a_failed_window_as_a_simulation_error(typical, monkeypatch):
    def flat(text, stem, vectors):
        time = np.arange(0, 40 * NS, 1e-12)
        return {"time": time, "v(ph0)": np.zeros_like(time), "v(vdd)": np.full_like(time, 0.7)}
    monkeypatch.setattr(sim, "deck", lambda body, title, levels=(): body)
    monkeypatch.setattr(sim, "run", flat)
    with pytest.raises(sim.SimulationError, match="band 15 at VMID"):
        tuning.curves([(15, 0.0)])
    assert tuning.curves([(15, 0.0)], short_ok=True) == {(15, 0.0): None}
