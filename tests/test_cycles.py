"""Tests of the locked-cycle measurements"""

import numpy as np
import pytest
from scipy.linalg import expm

from benches import cycles as bench
from durix import cycles, sim

NS, PS = 1e-9, 1e-12
N = 16
REF = 4 * NS
VCO = REF / N


def clock(periods, missing=None):
    """Rising edges of an N-times clock over whole reference periods, with one edge dropped if asked."""
    edges = np.arange(periods * N + 1) * VCO + 0.3 * VCO
    return np.delete(edges, missing) if missing is not None else edges


# Divider count

def test_count_errors_of_a_clean_clock_is_zero():
    assert cycles.count_errors(clock(24), np.arange(25) * REF, N) == 0


@pytest.mark.parametrize("missing", [0, 100, 383])
def test_count_errors_flags_a_period_one_edge_short(missing):
    assert cycles.count_errors(clock(24, missing), np.arange(25) * REF, N) == 1


def test_count_errors_flags_a_wrong_ratio_everywhere():
    edges = np.arange(24 * 15 + 1) * (REF / 15) + 0.3 * VCO
    assert cycles.count_errors(edges, np.arange(25) * REF, N) == 24


def test_count_errors_rejects_garbled_input():
    with pytest.raises(ValueError):
        cycles.count_errors(None, np.arange(25) * REF, N)
    with pytest.raises(ValueError):
        cycles.count_errors(clock(24), np.arange(25)[::-1] * REF, N)
    with pytest.raises(ValueError):
        cycles.count_errors(clock(24), np.arange(25) * REF, 0)


# Sign of the correction

def decay(step, cycles_after=16, tau=20 * NS):
    return step * np.exp(-np.arange(cycles_after) * REF / tau)


@pytest.mark.parametrize("step", [30 * PS, -30 * PS])
def test_correction_of_the_right_sign_passes(step):
    assert cycles.correction_wrong(decay(step), step) == 0


@pytest.mark.parametrize("step", [30 * PS, -30 * PS])
def test_correction_away_from_lock_fails(step):
    assert cycles.correction_wrong(step * (1 + np.arange(16) / 8), step) == 1


@pytest.mark.parametrize("step", [30 * PS, -30 * PS])
def test_a_step_seen_with_the_wrong_sign_fails(step):
    assert cycles.correction_wrong(-decay(step), step) == 1


def test_an_overshoot_still_corrects():
    deviations = 30 * PS * np.exp(-np.arange(16) / 4) * np.cos(np.arange(16) / 3)
    assert cycles.correction_wrong(deviations, 30 * PS) == 0


def test_correction_rejects_garbled_input():
    with pytest.raises(ValueError):
        cycles.correction_wrong([30 * PS], 30 * PS)
    with pytest.raises(ValueError):
        cycles.correction_wrong(decay(30 * PS), 0)
    with pytest.raises(ValueError):
        cycles.correction_wrong([30 * PS, np.nan, 10 * PS], 30 * PS)


# Halving time

@pytest.mark.parametrize("tau", [15 * NS, 20 * NS, 27 * NS])
def test_halving_of_a_known_exponential_is_not_quantised(tau):
    times = 40 * NS + np.arange(16) * REF
    settled = np.full(4, -3 * PS)
    errors = -3 * PS + 30 * PS * np.exp(-(times - times[0]) / tau)
    assert cycles.settled_halving(times, errors, settled) == pytest.approx(tau * np.log(2), rel=0.02)


def test_halving_is_taken_from_the_settled_error():
    times = np.arange(16) * REF
    errors = 30 * PS * np.exp(-times / (20 * NS))
    offset = cycles.settled_halving(times, errors + 10 * PS, np.full(4, 10 * PS))
    assert offset == pytest.approx(cycles.settled_halving(times, errors, np.zeros(4)))
    assert cycles.settled_halving(times, errors + 10 * PS, np.zeros(4)) > 1.5 * offset


def test_halving_rejects_garbled_input():
    times = np.arange(16) * REF
    with pytest.raises(ValueError):
        cycles.settled_halving(times, decay(30 * PS), [])
    with pytest.raises(ValueError):
        cycles.settled_halving(times, np.full(16, 30 * PS), np.zeros(4))
    with pytest.raises(ValueError):
        cycles.settled_halving(times[:8], decay(30 * PS), np.zeros(4))


# Agreement

@pytest.mark.parametrize("model, transistors, expected", [(12, 10, 20), (8, 10, 20), (10, 12, 100 / 6), (10, 8, 25)])
def test_agreement_in_both_orders(model, transistors, expected):
    assert cycles.agreement_pct(model * NS, transistors * NS) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors", [(0, 10 * NS), (10 * NS, -1), (None, 10 * NS), (np.nan, 10 * NS)])
def test_agreement_rejects_garbled_input(model, transistors):
    with pytest.raises(ValueError):
        cycles.agreement_pct(model, transistors)


# Spur from edge times

def modulated(amplitude, periods=8, harmonic=1, drift=0.0, phase=0.7):
    k = np.arange(periods * N + 1)
    return 5 * NS + k * VCO + drift * k * k * VCO + amplitude * np.cos(2 * np.pi * harmonic * k / N + phase)


@pytest.mark.parametrize("amplitude", [0.2 * PS, 1 * PS, 3 * PS])
def test_spur_of_a_known_timing_modulation(amplitude):
    expected = 20 * np.log10(np.pi * amplitude / VCO)
    assert cycles.spur_dbc(modulated(amplitude), N) == pytest.approx(expected, abs=0.05)


def test_spur_ignores_a_slow_frequency_drift():
    expected = 20 * np.log10(np.pi * PS / VCO)
    assert cycles.spur_dbc(modulated(PS, drift=1e-5), N) == pytest.approx(expected, abs=0.05)


def test_spur_reads_the_first_sideband_only():
    assert cycles.spur_dbc(modulated(PS) + modulated(3 * PS, harmonic=2) - modulated(0), N) == pytest.approx(
        20 * np.log10(np.pi * PS / VCO), abs=0.05)


def test_timing_modulation_reads_amplitude_and_period():
    amplitude, period = cycles.timing_modulation(modulated(2 * PS), N)
    assert amplitude == pytest.approx(2 * PS, rel=1e-3)
    assert period == pytest.approx(VCO, rel=1e-6)


def test_spur_rejects_garbled_input():
    with pytest.raises(ValueError):
        cycles.spur_dbc(modulated(PS)[:N], N)
    with pytest.raises(ValueError):
        cycles.spur_dbc(modulated(PS)[::-1], N)
    with pytest.raises(ValueError):
        cycles.spur_dbc(np.r_[modulated(PS)[:-1], np.nan], N)
    with pytest.raises(ValueError):
        cycles.spur_dbc(None, N)


# Repeated time points

def test_distinct_times_drops_repeated_points_from_every_vector():
    print("a run with a time point written three times")
    data = {"time": np.array([0.0, 1.0, 2.0, 2.0, 2.0, 3.0]), "v(fb_a)": np.array([0, 1, 2, 5, 6, 3.0])}
    kept = cycles.distinct_times(data)
    assert list(kept["time"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(kept["v(fb_a)"]) == [0, 1, 2, 3.0]


def test_distinct_times_rejects_garbled_runs():
    with pytest.raises(ValueError):
        cycles.distinct_times({"v(fb_a)": np.zeros(3)})
    with pytest.raises(ValueError):
        cycles.distinct_times({"time": np.array([0.0, 2.0, 1.0]), "v(fb_a)": np.zeros(3)})
    with pytest.raises(ValueError):
        cycles.distinct_times({"time": np.array([0.0, 1.0, 2.0]), "v(fb_a)": np.zeros(2)})
    with pytest.raises(ValueError):
        cycles.distinct_times(None)


# Lock estimate

@pytest.mark.parametrize("centre, expected", [(4.06e9, -0.02), (3.97e9, 0.01)])
def test_lock_estimate_of_a_band_either_side(centre, expected):
    assert cycles.lock_estimate(centre, 4.0e9, 3.0e9, 0.13) == pytest.approx(expected)


@pytest.mark.parametrize("target, expected", [(3.0e9, -0.13), (5.0e9, 0.13)])
def test_lock_estimate_stays_inside_the_window(target, expected):
    assert cycles.lock_estimate(4.0e9, target, 3.6e9, 0.13) == pytest.approx(expected)


def test_lock_estimate_rejects_garbled_input():
    with pytest.raises(ValueError):
        cycles.lock_estimate(4.0e9, 4.0e9, -3.6e9, 0.13)
    with pytest.raises(ValueError):
        cycles.lock_estimate(4.0e9, 4.0e9, 3.6e9, 0)
    with pytest.raises(ValueError):
        cycles.lock_estimate(None, 4.0e9, 3.6e9, 0.13)


# Filter start traced back

FILTER = (9e3, 10e-12, 0.25e-12, 3e3, 0.3e-12)


def test_filter_start_reaches_the_state_left_alone():
    state = np.array([0.3414, 0.3399, 0.3417])
    seconds = 11 * NS
    start = cycles.filter_start(state, seconds, *FILTER)
    reached = expm(cycles.filter_matrix(*FILTER) * seconds) @ np.array(start)
    print(f"start {start}, reached {reached}")
    assert reached == pytest.approx(state, abs=1e-5)


def test_filter_start_keeps_the_charge_and_undoes_the_slow_decay():
    start = np.array([0.36, 0.34, 0.36])
    seconds = 11 * NS
    state = expm(cycles.filter_matrix(*FILTER) * seconds) @ start
    back = np.array(cycles.filter_start(state, seconds, *FILTER))
    capacitors = np.array([FILTER[2], FILTER[1], FILTER[4]])
    assert capacitors @ back == pytest.approx(capacitors @ start, rel=1e-9)
    assert back[1] == pytest.approx(0.34, abs=1e-4)
    assert back[0] - back[1] > 0.5 * (start[0] - start[1])


def test_filter_start_rejects_garbled_input():
    with pytest.raises(ValueError):
        cycles.filter_start([0.34, 0.34], NS, *FILTER)
    with pytest.raises(ValueError):
        cycles.filter_start([0.34, 0.34, 0.34], -NS, *FILTER)
    with pytest.raises(ValueError):
        cycles.filter_start([0.34, 0.34, 0.34], NS, 9e3, 0, 0.25e-12, 3e3, 0.3e-12)


# Deck surgery

def test_without_drops_the_named_lines():
    text = "* title\nvref a 0 1\nrref a b 1\n.model logic d_cosim\n.model sense adc_bridge\nr1 b 0 1"
    assert bench.without(text, ("vref", ".model logic")) == ["* title", "rref a b 1", ".model sense adc_bridge", "r1 b 0 1"]


def test_without_fails_on_a_missing_line():
    with pytest.raises(sim.SimulationError):
        bench.without("* title\nrref a b 1", ("vref",))
