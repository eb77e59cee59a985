"""Ratio reading and speed search of the prescaler bench."""

import numpy as np
import pytest

from benches import prescaler
from durix import sim

VDD = 0.7


def square(time, edges, width):
    """A wave at VDD for `width` after each edge and at 0 otherwise."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def waves(divide3, divide4, periods=prescaler.PERIODS, hertz=4.5e9):
    """Clock and output waves of both modes, each output rising on the clock edges listed by its pattern."""
    period = 1 / hertz
    time = np.arange(0, (prescaler.SETTLE + periods + 1) * 4 * period, period / 100)
    clock = np.arange(0.25, (prescaler.SETTLE + periods + 1) * 4) * period
    data = {"time": time}
    for ratio, pattern in ((3, divide3), (4, divide4)):
        marks = np.cumsum(np.concatenate(([0], np.resize(pattern, clock.size))))
        marks = marks[marks < clock.size]
        data[f"v(clk{ratio})"] = square(time, clock, period / 2)
        data[f"v(out{ratio})"] = square(time, clock[marks] + 20e-12, period)
    return data


def test_counted_reads_both_modes_of_a_good_prescaler():
    print("reading /3 and /4 outputs at 4.5 GHz")
    found = prescaler.counted(waves([3], [4]), VDD, prescaler.PERIODS, "good")
    assert found["ratio3"][0] == 3 and found["ratio4"][0] == 4
    assert np.all(found["ratio3"][1] == 3) and np.all(found["ratio4"][1] == 4)
    assert found["ratio4"][1].size >= prescaler.PERIODS
    assert prescaler.divides(found, prescaler.PERIODS)


@pytest.mark.parametrize("divide3, divide4, name, worst", [([2, 4], [4], "ratio3", {2, 4}), ([3, 3, 5], [4], "ratio3", {5}),
                                                            ([3], [4, 4, 2], "ratio4", {2}), ([3], [3], "ratio4", {3})])
def test_counted_gives_the_worst_count_of_a_wrong_mode(divide3, divide4, name, worst):
    print(f"reading /3 as {divide3} and /4 as {divide4}")
    found = prescaler.counted(waves(divide3, divide4), VDD, prescaler.PERIODS, "wrong")
    assert found[name][0] in worst
    other = "ratio4" if name == "ratio3" else "ratio3"
    assert found[other][0] == prescaler.MODES[other][0]
    assert not prescaler.divides(found, prescaler.PERIODS)


def test_a_stopped_output_reads_the_clock_count():
    print("reading a /3 output that never rises")
    data = waves([3], [4])
    data["v(out3)"] = np.zeros_like(data["time"])
    found = prescaler.counted(data, VDD, prescaler.PERIODS, "stopped")
    assert found["ratio3"][0] >= 4 * prescaler.PERIODS and found["ratio3"][1].size == 0
    assert not prescaler.divides(found, prescaler.PERIODS)


def test_a_short_run_or_a_missing_wave_fails():
    print("reading a run with too few clock edges, and one without OUT4")
    with pytest.raises(sim.SimulationError):
        prescaler.counted(waves([3], [4], periods=2), VDD, prescaler.PERIODS, "short")
    data = waves([3], [4])
    del data["v(out4)"]
    with pytest.raises(KeyError):
        prescaler.counted(data, VDD, prescaler.PERIODS, "missing")


def fake_ratios(fmax_ghz, calls):
    """A stand-in for ratios that divides at and below fmax_ghz and records each frequency asked for."""
    def ratios(frequency, periods, step, stem):
        calls.append(frequency * 1e-9)
        good = frequency * 1e-9 <= fmax_ghz
        counts = {3: np.full(periods, 3 if good else 2), 4: np.full(periods, 4 if good else 5)}
        return {name: (float(counts[ratio][0]), counts[ratio]) for name, (ratio, _) in prescaler.MODES.items()}
    return ratios


def good_first():
    return {name: (float(ratio), np.full(prescaler.PERIODS, ratio)) for name, (ratio, _) in prescaler.MODES.items()}


def test_search_stops_at_the_top_when_it_divides_there(monkeypatch):
    print("searching a prescaler that divides at 25 GHz")
    calls = []
    monkeypatch.setattr(prescaler, "ratios", fake_ratios(25.0, calls))
    assert prescaler.search(good_first(), 1e-12) == prescaler.SEARCH_GHZ[1]
    assert calls == [prescaler.SEARCH_GHZ[1]]


@pytest.mark.parametrize("fmax_ghz", [5.0, 15.9])
def test_search_bisects_to_the_resolution_from_below(monkeypatch, fmax_ghz):
    print(f"searching a prescaler that divides up to {fmax_ghz} GHz")
    calls = []
    monkeypatch.setattr(prescaler, "ratios", fake_ratios(fmax_ghz, calls))
    found = prescaler.search(good_first(), 1e-12)
    assert fmax_ghz - prescaler.RESOLUTION_GHZ <= found <= fmax_ghz
    assert prescaler.SEARCH_GHZ[0] not in calls


def test_search_starts_from_the_floor_or_gives_zero_when_the_test_frequency_fails(monkeypatch):
    print("searching prescalers that fail at 4.5 GHz")
    first = {name: (2.0, np.full(prescaler.PERIODS, 2)) for name in prescaler.MODES}
    calls = []
    monkeypatch.setattr(prescaler, "ratios", fake_ratios(4.0, calls))
    assert 3.9 <= prescaler.search(first, 1e-12) <= 4.0
    assert calls[:2] == [prescaler.SEARCH_GHZ[1], prescaler.SEARCH_GHZ[0]]
    calls.clear()
    monkeypatch.setattr(prescaler, "ratios", fake_ratios(2.0, calls))
    assert prescaler.search(first, 1e-12) == 0
    assert calls == [prescaler.SEARCH_GHZ[1], prescaler.SEARCH_GHZ[0]]
