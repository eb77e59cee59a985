"""Start-up window, swing monitor and supply pushing of the oscillator bench."""

import re

import numpy as np
import pytest

from benches import oscillator
from durix import tuning

GHZ = 1e9
NS = 1e-9
W = tuning.WINDOW


def table_with(band0, centres=None):
    table = {(0, offset): hertz for offset, hertz in zip(oscillator.OFFSETS, band0)}
    for band, hertz in (centres or {}).items():
        table[(band, 0.0)] = hertz
    return table


# startup_stop

def test_startup_stop_adds_the_allowance_and_the_swings_at_the_slowest_frequency():
    print("sizing the start-up run for a 1 GHz band 0")
    cycles = (oscillator.STARTUP_SWINGS + 1) / (tuning.MARGIN * 1 * GHZ)
    assert oscillator.startup_stop(1 * GHZ) == pytest.approx(oscillator.RAMP + oscillator.STARTUP_ALLOWANCE + cycles)


def test_startup_stop_doubles_the_cycles_at_half_the_frequency():
    print("halving band 0's frequency")
    fixed = oscillator.RAMP + oscillator.STARTUP_ALLOWANCE
    fast, slow = oscillator.startup_stop(1.2 * GHZ), oscillator.startup_stop(0.6 * GHZ)
    assert slow - fixed == pytest.approx(2 * (fast - fixed))


@pytest.mark.parametrize("hertz", [0.0, -1 * GHZ, float("nan"), None])
def test_startup_stop_fails_without_a_frequency(hertz):
    print(f"sizing the start-up run for {hertz}")
    with pytest.raises((ValueError, TypeError)):
        oscillator.startup_stop(hertz)


def test_the_allowance_covers_the_cold_start():
    print("checking the allowance against the slowest start seen")
    # At ss and -40 C the ring reached its settled period about 50 ns after the ramp
    assert oscillator.startup_stop(0.65 * GHZ) > oscillator.RAMP + 50 * NS


# slowest_hz and nearest_band

@pytest.mark.parametrize("band0, slowest", [((1.2, 1.5, 1.9), 1.2), ((1.9, 1.5, 1.2), 1.2), ((1.5, 1.1, 1.9), 1.1)])
def test_slowest_hz_takes_band_0s_lowest_point(band0, slowest):
    print(f"band 0 at {band0} GHz")
    assert oscillator.slowest_hz(table_with([hertz * GHZ for hertz in band0])) == pytest.approx(slowest * GHZ)


def test_slowest_hz_fails_on_a_missing_or_short_point():
    print("band 0 without its top, and with a short window")
    table = table_with([1.2 * GHZ, 1.5 * GHZ, 1.9 * GHZ])
    del table[(0, W)]
    with pytest.raises(ValueError):
        oscillator.slowest_hz(table)
    with pytest.raises(ValueError):
        oscillator.slowest_hz(table_with([1.2 * GHZ, None, 1.9 * GHZ]))


def centres(*ghz):
    return {(band, 0.0): hertz * GHZ for band, hertz in enumerate(ghz)}


def test_nearest_band_picks_the_closest_centre_from_either_side():
    print("bands centred 0.25 GHz apart around 4.0 GHz")
    line = [1.5 + 0.25 * band for band in range(16)]
    line[10], line[11] = 3.98, 4.2
    assert oscillator.nearest_band(centres(*line), 4.0 * GHZ) == 10
    line[10], line[11] = 3.7, 4.05
    assert oscillator.nearest_band(centres(*line), 4.0 * GHZ) == 11


def test_nearest_band_fails_on_a_missing_band():
    print("a table without band 7")
    line = centres(*[1.5 + 0.25 * band for band in range(16)])
    del line[(7, 0.0)]
    with pytest.raises(ValueError):
        oscillator.nearest_band(line, 4.0 * GHZ)


# pushing_mhz_per_mv

def test_pushing_has_the_sign_of_the_change():
    print("4.0 GHz -+ 68 MHz over -+10 mV")
    assert oscillator.pushing_mhz_per_mv(3.932 * GHZ, 4.068 * GHZ, 0.010) == pytest.approx(6.8)
    assert oscillator.pushing_mhz_per_mv(4.068 * GHZ, 3.932 * GHZ, 0.010) == pytest.approx(-6.8)


def test_pushing_divides_by_the_whole_supply_span():
    print("the same change over -+5 mV")
    assert oscillator.pushing_mhz_per_mv(3.99 * GHZ, 4.01 * GHZ, 0.005) == pytest.approx(2.0)


@pytest.mark.parametrize("low, high, step", [(None, 4 * GHZ, 0.01), (4 * GHZ, float("nan"), 0.01),
                                             (4 * GHZ, 4 * GHZ, 0.0), (-4 * GHZ, 4 * GHZ, 0.01),
                                             ("fast", 4 * GHZ, 0.01)])
def test_pushing_fails_on_missing_or_garbled_input(low, high, step):
    print(f"pushing from {low}, {high}, {step}")
    with pytest.raises(ValueError):
        oscillator.pushing_mhz_per_mv(low, high, step)


# swing_monitor and the start-up deck

def test_swing_monitor_stops_at_the_count_and_counts_after_the_start():
    print("a monitor for 7 swings after 2 ns")
    lines, command = oscillator.swing_monitor("ph0", 7, 2 * NS)
    assert command == "stop when v(swings) > 6.5"
    assert any(line.startswith("alow [ph0]") for line in lines)
    assert any(line.startswith("ahigh [ph0]") for line in lines)
    gate = next(line for line in lines if line.startswith("vgate"))
    assert "2.000000e-09 0 2.001000e-09 1" in gate
    thresholds = " ".join(line for line in lines if "adc_bridge" in line)
    assert "{0.1*vdd}" in thresholds and "{0.9*vdd}" in thresholds


def test_every_digital_model_of_the_monitor_has_its_delays():
    print("looking for a model left at the 1 ns default delay")
    lines, _ = oscillator.swing_monitor("ph0", 7, 2 * NS)
    models = [line for line in lines if line.startswith(".model")]
    assert len(models) == 7
    for model in models:
        assert re.search(r"(rise_delay|t_rise)=1e-12", model), model
        assert re.search(r"(fall_delay|t_fall)=1e-12", model), model


@pytest.mark.parametrize("count", [0, 8])
def test_swing_monitor_refuses_a_count_that_three_bits_cannot_hold(count):
    print(f"a monitor for {count} swings")
    with pytest.raises(ValueError):
        oscillator.swing_monitor("ph0", count, 2 * NS)


def test_startup_testbench_runs_to_the_stop_given():
    print("a start-up deck stopping at 71 ns")
    text = oscillator.startup_testbench(0, 2e-12, 71e-9)
    assert text.splitlines()[-1] == ".tran 2.000e-12 7.100e-08 0 2.000e-12 uic"
    assert "stop when" not in text and "swings" in text


# startup_time

def growing(time, full_from):
    """PH0 of 0.7 V at 1 GHz, rising through 0.35 V on every whole ns, swinging from 0.15 to 0.55 V until
    full_from and rail to rail after it."""
    amplitude = np.where(time < full_from, 0.2, 0.45)
    return np.clip(0.35 + amplitude * np.sin(2 * np.pi * GHZ * time), 0, 0.7)


def test_startup_time_is_the_first_edge_of_full_swing():
    print("a 1 GHz PH0 that swings fully from 4.6 ns on")
    time = np.arange(0, 20 * NS, 1e-12)
    assert oscillator.startup_time(time, growing(time, 4.6 * NS), 0.7) == pytest.approx(5 * NS, abs=1e-13)


def test_startup_time_takes_the_ramp_as_no_start():
    print("a PH0 that swings fully from the first nanosecond")
    time = np.arange(0, 20 * NS, 1e-12)
    assert oscillator.startup_time(time, growing(time, 0.0), 0.7) == pytest.approx(3 * NS, abs=1e-13)


def test_startup_time_fails_with_too_few_edges():
    print("a PH0 that runs too short a time after the ramp")
    time = np.arange(0, 7.5 * NS, 1e-12)
    with pytest.raises(Exception, match="5 PH0 edges after the ramp"):
        oscillator.startup_time(time, growing(time, 0.0), 0.7)


def test_startup_time_fails_without_full_swing():
    print("a PH0 that never swings past 10 and 90 % of VDD")
    time = np.arange(0, 20 * NS, 1e-12)
    with pytest.raises(Exception, match="rail to rail"):
        oscillator.startup_time(time, growing(time, 30 * NS), 0.7)
