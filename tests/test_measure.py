"""Measurement tests."""

import numpy as np
import pytest

from durix import measure

PS = 1e-12
NS = 1e-9


def uneven_time(stop, step, seed=1):
    """Time points with steps between half and one and a half times `step`, as a simulator gives."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(frequency, phase, stop=20 * NS):
    time = uneven_time(stop, 2 * PS)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time + phase)


# crossings

def test_crossings_of_a_sine_land_on_its_phase():
    time, volts = clock(1e9, 0.3)
    rises = measure.crossings(time, volts, 0.35, "rise")
    falls = measure.crossings(time, volts, 0.35, "fall")

    # Compare with the zero phases of the sine
    assert rises.size == falls.size == 20
    assert np.max(np.abs(rises - (np.arange(1, 21) - 0.3 / (2 * np.pi)) * NS)) < 0.01 * PS
    assert np.max(np.abs(falls - (np.arange(20) + 0.5 - 0.3 / (2 * np.pi)) * NS)) < 0.01 * PS


def test_crossings_both_interleaves_the_edges():
    time, volts = clock(1e9, 0.3)
    both = measure.crossings(time, volts, 0.35, "both")
    assert both.size == 40
    assert np.allclose(both[0::2], measure.crossings(time, volts, 0.35, "fall"))
    assert np.allclose(both[1::2], measure.crossings(time, volts, 0.35, "rise"))


def test_crossings_at_an_offset_level():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    volts = np.array([0.0, 0.7, 0.7, 0.0])
    assert measure.crossings(time, volts, 0.525) == pytest.approx([0.75 * NS])
    assert measure.crossings(time, volts, 0.525, "fall") == pytest.approx([2.25 * NS])


def test_crossings_of_a_flat_signal_are_empty():
    time = np.linspace(0, 1 * NS, 11)
    assert measure.crossings(time, np.full(11, 0.2), 0.35).size == 0


@pytest.mark.parametrize("time, volts, level, edge", [
    (None, [0, 1], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0.0], [1.0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.inf, "rise"),
    ([0, 1, 2], ["0", "high", "0"], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
])
def test_crossings_rejects_bad_input(time, volts, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, volts, level, edge)


# periods and frequency

def test_periods_are_the_edge_intervals():
    assert measure.periods([1 * NS, 1.25 * NS, 1.75 * NS]) == pytest.approx([0.25 * NS, 0.5 * NS])
    with pytest.raises(ValueError):
        measure.periods([1 * NS])
    with pytest.raises(ValueError):
        measure.periods([2 * NS, 1 * NS])


def chirp():
    """Four cycles at 2 GHz, then 4 GHz until 10 ns."""
    time = uneven_time(10 * NS, 1 * PS)
    switch = 2 * NS
    phase = np.where(time < switch, 2 * np.pi * 2e9 * time,
                     2 * np.pi * (2e9 * switch + 4e9 * (time - switch))) + 0.5
    return time, 0.35 + 0.35 * np.sin(phase)


def test_frequency_of_a_sine():
    time, volts = clock(4.5e9, 1.0)
    assert measure.frequency(time, volts, 0.35) == pytest.approx(4.5e9, rel=1e-6)


def test_frequency_skips_the_start():
    time, volts = chirp()
    assert measure.frequency(time, volts, 0.35, skip=4) == pytest.approx(4e9, rel=1e-6)
    assert measure.frequency(time, volts, 0.35) < 3.8e9


def test_frequency_needs_two_crossings():
    time, volts = clock(1e9, 0.3, stop=2.5 * NS)
    with pytest.raises(ValueError):
        measure.frequency(time, volts, 0.35, skip=1)
    with pytest.raises(ValueError):
        measure.frequency(time, np.full(time.size, 0.1), 0.35)
    with pytest.raises(ValueError):
        measure.frequency(time, volts, 0.35, skip=-1)
    with pytest.raises(ValueError):
        measure.frequency(time, volts, 0.35, skip=0.5)


# ratio and period counts

def divided(clock_edges, counts, delay=30 * PS):
    """Output edges a fixed delay after every clock edge that ends a period of `counts` cycles."""
    return clock_edges[np.cumsum(np.concatenate(([0], counts)))] + delay


def test_ratio_of_exact_dividers():
    edges = np.arange(200) / 4.5e9
    assert measure.exact_ratio(edges, divided(edges, [3] * 40), 3) == 3
    assert measure.exact_ratio(edges, divided(edges, [4] * 40), 4) == 4


def test_ratio_fails_periods_that_only_average_right():
    # 2, 4, 2, 4 averages 3 but holds no period of 3
    edges = np.arange(200) / 4.5e9
    assert measure.exact_ratio(edges, divided(edges, [2, 4] * 10), 3) in (2, 4)
    assert measure.exact_ratio(edges, divided(edges, [4, 2] * 10), 3) in (2, 4)


@pytest.mark.parametrize("counts, worst", [([4, 4, 3, 4, 6, 4], 6), ([4, 6, 4, 3, 4, 4], 6),
                                           ([4, 4, 4, 1, 4, 5], 1), ([4, 5, 4, 1, 4, 4], 1)])
def test_ratio_picks_the_farthest_count_in_either_order(counts, worst):
    edges = np.arange(200) / 4.5e9
    assert list(measure.period_counts(edges, divided(edges, counts))) == counts
    assert measure.exact_ratio(edges, divided(edges, counts), 4) == worst


def test_require_counts_passes_exact_periods():
    clock = np.arange(16 * 5) * 0.25 * NS + 3 * PS
    reference = np.arange(5) * 4 * NS
    assert list(measure.require_counts(clock, reference, 16)) == [16, 16, 16, 16]


@pytest.mark.parametrize("missing", [5, 40])
def test_require_counts_fails_on_a_period_one_edge_short(missing):
    clock = np.delete(np.arange(16 * 5) * 0.25 * NS + 3 * PS, missing)
    reference = np.arange(5) * 4 * NS
    with pytest.raises(ValueError, match="other than 16"):
        measure.require_counts(clock, reference, 16)


def test_require_counts_fails_on_a_wrong_ratio_everywhere():
    # 15 edges a period at 3.75 GHz hold a steady phase but not N = 16
    clock = np.arange(15 * 5) * (4 / 15) * NS + 3 * PS
    reference = np.arange(5) * 4 * NS
    with pytest.raises(ValueError, match="4 of 4 reference periods"):
        measure.require_counts(clock, reference, 16)


@pytest.mark.parametrize("expected", [0, 15.5, None, True])
def test_require_counts_rejects_a_bad_ratio(expected):
    with pytest.raises(ValueError):
        measure.require_counts(np.arange(1, 20) * NS, np.arange(3) * 4 * NS, expected)


def test_ratio_of_a_pulse_swallow_divider():
    # Build N = 18 from P = 5 and S = 2, as two periods of /3 and three of /4
    edges = np.arange(400) / 4.5e9
    prescaled = divided(edges, [3, 3, 4, 4, 4] * 10)
    feedback = prescaled[::5]
    assert measure.exact_ratio(edges, feedback, 18) == 18


def test_ratio_rejects_bad_input():
    edges = np.arange(20) * NS
    with pytest.raises(ValueError):
        measure.exact_ratio(edges, [5.5 * NS], 4)
    with pytest.raises(ValueError):
        measure.exact_ratio(edges, [9.5 * NS, 5.5 * NS], 4)
    with pytest.raises(ValueError):
        measure.exact_ratio([], [1.5 * NS, 5.5 * NS], 4)
    with pytest.raises(ValueError):
        measure.exact_ratio(edges, [1.5 * NS, 5.5 * NS], 0)
    with pytest.raises(ValueError):
        measure.period_counts(edges, [1.5 * NS, np.nan])


# levels at given moments and the worst relative error

def test_levels_at_read_a_square_wave():
    time = np.array([0.0, 1.0, 1.01, 2.0, 2.01, 3.0]) * NS
    volts = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    moments = np.array([0.5, 1.5, 2.5]) * NS
    assert list(measure.levels_at(time, volts, 0.35, moments)) == [False, True, False]
    assert list(measure.levels_at(time, 0.7 - volts, 0.35, moments)) == [True, False, True]


def test_levels_at_reject_bad_input():
    time = np.arange(5) * NS
    with pytest.raises(ValueError):
        measure.levels_at(time, np.zeros(5), 0.35, [5 * NS])
    with pytest.raises(ValueError):
        measure.levels_at(time, np.zeros(4), 0.35, [1 * NS])
    with pytest.raises(ValueError):
        measure.levels_at(time, np.zeros(5), 0.35, [np.nan])
    with pytest.raises(ValueError):
        measure.levels_at(time, np.zeros(5), 0.35, [])


@pytest.mark.parametrize("measured, worst", [([18.0, 24.6], 2.5), ([18.9, 24.0], 5.0)])
def test_worst_error_finds_the_worst_in_either_order(measured, worst):
    assert measure.worst_error_pct(measured, [18.0, 24.0]) == pytest.approx(worst)


def test_worst_error_counts_a_low_value_as_much_as_a_high_one():
    assert measure.worst_error_pct([9.0, 30.0], [18.0, 24.0]) == pytest.approx(50.0)


def test_worst_error_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        measure.worst_error_pct([1.0], [0.0])
    with pytest.raises(ValueError):
        measure.worst_error_pct(None, [1.0])
    with pytest.raises(ValueError):
        measure.worst_error_pct(["a"], [1.0])


# wake alignment of the divider

WAKE_CLOCK = np.arange(200) / 4.5e9
WAKE_RELEASE = 3.05 * NS


def wake_edges(periods, fb_on=(0, 4), prescaler_delay=30 * PS, fb_delay=70 * PS):
    """Prescaler edges from the first clock edge after the release, with the given periods, and FB
    edges a fixed delay after the chosen prescaler edges."""
    first = int(np.searchsorted(WAKE_CLOCK, WAKE_RELEASE))
    ticks = first + np.cumsum(np.concatenate(([0], periods)))
    prescaler = WAKE_CLOCK[ticks] + prescaler_delay
    return prescaler, prescaler[list(fb_on)] + fb_delay


def test_wake_counts_of_an_aligned_divider():
    # N = 13 is P = 4, S = 3: one /4 and three /3 periods
    prescaler, fb = wake_edges([4, 3, 3, 3, 4, 3, 3, 3])
    assert measure.wake_counts(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE) == (0, 13)
    assert measure.wake_aligned(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE, 13)


def test_wake_counts_put_a_slow_fb_on_its_own_prescaler_edge():
    prescaler, fb = wake_edges([4, 4, 4, 4, 4], fb_delay=300 * PS)
    assert measure.wake_counts(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE) == (0, 16)


def test_wake_fails_one_input_edge_short():
    prescaler, fb = wake_edges([4, 3, 3, 2, 4, 3, 3, 3])
    assert measure.wake_counts(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE) == (0, 12)
    assert not measure.wake_aligned(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE, 13)


def test_wake_fails_on_a_late_first_fb_edge():
    prescaler, fb = wake_edges([4, 3, 3, 3, 4, 3, 3, 3], fb_on=(1, 5))
    assert measure.wake_counts(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE) == (1, 13)
    assert not measure.wake_aligned(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE, 13)


def test_wake_fails_on_fb_ahead_of_the_prescaler():
    prescaler, fb = wake_edges([4, 4, 4, 4, 4])
    early = np.concatenate(([WAKE_RELEASE + 10 * PS], fb))
    assert measure.wake_counts(WAKE_CLOCK, prescaler, early, WAKE_RELEASE)[0] == -1
    assert not measure.wake_aligned(WAKE_CLOCK, prescaler, early, WAKE_RELEASE, 16)


def test_wake_counts_reject_bad_input():
    prescaler, fb = wake_edges([4, 4, 4, 4, 4])
    with pytest.raises(ValueError):
        measure.wake_counts(WAKE_CLOCK, prescaler, fb[:1], WAKE_RELEASE)
    with pytest.raises(ValueError):
        measure.wake_counts(WAKE_CLOCK, prescaler, fb[::-1], WAKE_RELEASE)
    with pytest.raises(ValueError):
        measure.wake_counts(WAKE_CLOCK, prescaler, [fb[0], np.nan], WAKE_RELEASE)
    with pytest.raises(ValueError):
        measure.wake_counts(WAKE_CLOCK, None, fb, WAKE_RELEASE)
    with pytest.raises(ValueError):
        measure.wake_counts(WAKE_CLOCK, prescaler, fb, "release")
    with pytest.raises(ValueError):
        measure.wake_counts(WAKE_CLOCK[WAKE_CLOCK > prescaler[0]], prescaler, fb, WAKE_RELEASE)
    with pytest.raises(ValueError):
        measure.wake_aligned(WAKE_CLOCK, prescaler, fb, WAKE_RELEASE, 16.0)


# phase error and hold error

REF = np.arange(1, 41) * 4 * NS


@pytest.mark.parametrize("lag", [20 * PS, -35 * PS, 1.9 * NS, -1.9 * NS])
def test_phase_error_sign_follows_the_lag(lag):
    errors = measure.phase_error(REF, REF + lag)
    assert errors.size == REF.size
    assert np.allclose(errors, lag, rtol=0, atol=1e-3 * PS)


def test_phase_error_tracks_a_changing_lag():
    lags = np.linspace(150, -40, REF.size) * PS
    fb = np.concatenate(([REF[0] - 4 * NS], REF + lags, [REF[-1] + 4 * NS]))
    assert np.allclose(measure.phase_error(REF, fb), lags, rtol=0, atol=1e-3 * PS)


def test_phase_error_fails_on_a_missing_fb_edge():
    fb = np.delete(REF + 20 * PS, 10)
    with pytest.raises(ValueError):
        measure.phase_error(REF, fb)
    with pytest.raises(ValueError):
        measure.phase_error(REF, [])
    with pytest.raises(ValueError):
        measure.phase_error(REF[::-1], REF)


def test_phase_error_fails_outside_the_fb_span():
    with pytest.raises(ValueError):
        measure.phase_error(REF, REF[5:] + 20 * PS)


@pytest.mark.parametrize("first, second, worst", [(13.0, -5.0, 13.0), (-5.0, 13.0, 13.0),
                                                  (-15.0, 7.0, 15.0), (7.0, -15.0, 15.0)])
def test_hold_error_finds_the_worst_in_either_order(first, second, worst):
    # Place a larger excursion before the last 16 values, where it must not count
    tail = [1.0] * 14
    tail[3], tail[9] = first, second
    errors = np.array([80.0] + [1.0] * 5 + tail + [1.0, 1.0]) * PS
    assert measure.hold_error(errors) == pytest.approx(worst * PS)


def test_hold_error_includes_a_steady_offset():
    assert measure.hold_error(np.full(20, -12 * PS)) == pytest.approx(12 * PS)
    assert measure.hold_mean(np.full(20, -12 * PS)) == pytest.approx(-12 * PS)
    assert measure.static_offset(np.full(20, -12 * PS)) == pytest.approx(-12 * PS)


def test_hold_error_fails_a_decaying_tail():
    # A tail from -12.6 to -7.1 ps lies within 5 ps of its own mean, but not of zero
    tail = np.linspace(-12.6, -7.1, 16) * PS
    assert np.max(np.abs(tail - tail.mean())) < 5 * PS
    assert measure.hold_error(np.r_[np.full(4, -30 * PS), tail]) == pytest.approx(12.6 * PS)
    assert measure.hold_error(np.r_[np.full(4, -30 * PS), tail]) > 5 * PS


def test_hold_error_passes_a_settled_ripple():
    # 2 ps of offset with 1 ps of ripple either way
    tail = (2.0 + np.where(np.arange(16) % 2, 1.0, -1.0)) * PS
    assert measure.hold_error(np.r_[np.full(4, 40 * PS), tail]) == pytest.approx(3 * PS)
    assert measure.hold_error(np.r_[np.full(4, 40 * PS), tail]) <= 5 * PS
    assert measure.hold_mean(np.r_[np.full(4, 40 * PS), tail]) == pytest.approx(2 * PS)


def test_hold_error_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.hold_mean(np.ones(15) * PS)
    with pytest.raises(ValueError):
        measure.hold_mean(None)
    with pytest.raises(ValueError):
        measure.hold_error(np.ones(15) * PS)
    with pytest.raises(ValueError):
        measure.hold_error(np.r_[np.ones(15), np.nan] * PS)
    with pytest.raises(ValueError):
        measure.hold_error(None)
    with pytest.raises(ValueError):
        measure.hold_error(np.ones(20) * PS, last=1)


# settling tail and hold slope

def tail(asymptote_ps, start_ps, tau=100 * NS, cycles=58):
    """REF edges every 4 ns and errors that decay from start_ps toward asymptote_ps."""
    ref = 14 * NS + 4 * NS * np.arange(cycles)
    return ref, (asymptote_ps + (start_ps - asymptote_ps) * np.exp(-(ref - ref[0]) / tau)) * PS


@pytest.mark.parametrize("asymptote, start", [(0.15, -12.0), (-3.0, 9.0)])
def test_settling_tail_finds_the_asymptote_either_side(asymptote, start):
    ref, errors = tail(asymptote, start)
    offset, tau = measure.settling_tail(ref, errors)
    print(f"tail from {start} ps: {offset / PS:+.4f} ps, {tau / NS:.2f} ns")
    assert offset == pytest.approx(asymptote * PS, abs=0.1 * PS)
    assert tau == pytest.approx(100 * NS, rel=0.03)

    # The hold slope points toward the asymptote
    slope = measure.hold_slope(errors)
    assert np.sign(slope) == np.sign(asymptote - start)


def test_settling_tail_is_not_the_window_mean():
    # The tail of the loop at tt: from -4.06 ps at the hold window's start toward +0.15 ps
    ref, errors = tail(0.15, 0.15 - 4.21 * np.exp(42 * 4 / 105), tau=105 * NS)
    print(f"hold window from {errors[-16] / PS:.2f} to {errors[-1] / PS:.2f} ps")
    assert errors[-16] == pytest.approx(-4.06 * PS, abs=0.05 * PS)
    assert measure.settling_tail(ref, errors)[0] == pytest.approx(0.15 * PS, abs=0.1 * PS)
    assert measure.hold_mean(errors) < -2.5 * PS


def test_settling_tail_holds_through_ripple():
    ref, errors = tail(0.15, -12.0)
    ripple = np.where(np.arange(ref.size) % 2, 0.02, -0.02) * PS
    offset, tau = measure.settling_tail(ref, errors + ripple)
    assert offset == pytest.approx(0.15 * PS, abs=0.1 * PS)
    assert tau == pytest.approx(100 * NS, rel=0.05)


def test_settling_tail_tells_twice_the_asymptote_or_half_the_tau():
    ref, single = tail(2.0, -10.0)
    _, double = tail(4.0, -10.0)
    _, quick = tail(2.0, -10.0, tau=50 * NS, cycles=58)
    assert measure.settling_tail(ref, double)[0] == pytest.approx(4 * PS, abs=0.1 * PS)
    assert measure.settling_tail(ref, double)[0] - measure.settling_tail(ref, single)[0] > 1.5 * PS
    assert measure.settling_tail(ref, quick)[1] == pytest.approx(50 * NS, rel=0.03)


def test_settling_tail_fits_only_the_last_cycles():
    # An undershoot before the window must not count
    ref, errors = tail(0.15, -12.0)
    errors[:20] = 30 * PS
    offset, tau = measure.settling_tail(ref, errors, last=24)
    assert offset == pytest.approx(0.15 * PS, abs=0.1 * PS)
    assert tau == pytest.approx(100 * NS, rel=0.03)


def test_hold_slope_of_a_ramp_either_way():
    ramp = np.r_[np.full(4, 50.0), np.arange(16) * 0.13] * PS
    assert measure.hold_slope(ramp) == pytest.approx(0.13 * PS)
    assert measure.hold_slope(-ramp) == pytest.approx(-0.13 * PS)
    assert measure.hold_slope(np.full(20, -3 * PS)) == pytest.approx(0, abs=1e-6 * PS)


def test_settling_tail_rejects_bad_input():
    ref, errors = tail(0.15, -12.0)
    rng = np.random.default_rng(2)
    bad = [
        (None, errors),
        (ref, None),
        ([], []),
        (ref[-20:], errors[-20:]),
        (ref, np.r_[errors[:-1], np.nan]),
        (ref, np.r_[errors[:-1], np.inf]),
        (ref[:-1], errors),
        (ref[::-1], errors),
        (ref, errors.reshape(2, -1)),
        (ref.astype(str), ["late"] * ref.size),
        (ref, np.full(ref.size, 2 * PS)),
        (ref, np.linspace(-4, -2, ref.size) * PS),
        (ref, (1 + np.exp((ref - ref[0]) / (50 * NS))) * PS),
        (ref, rng.normal(0, 0.02, ref.size) * PS),
    ]
    for times, values in bad:
        with pytest.raises(ValueError):
            measure.settling_tail(times, values)
    with pytest.raises(ValueError):
        measure.settling_tail(ref, errors, last=5)
    with pytest.raises(ValueError):
        measure.settling_tail(ref, errors, last=24.0)


def test_hold_slope_rejects_bad_input():
    for errors in (None, [], np.ones(15) * PS, np.r_[np.ones(19), np.nan] * PS, ["flat"] * 20):
        with pytest.raises(ValueError):
            measure.hold_slope(errors)
    with pytest.raises(ValueError):
        measure.hold_slope(np.ones(20) * PS, last=2)


# halving time

def test_halving_time_interpolates_between_edges():
    times = np.arange(6) * 4 * NS
    errors = np.array([100, 80, 60, 40, 20, 10]) * PS
    assert measure.halving_time(times, errors) == pytest.approx(10 * NS)
    assert measure.halving_time(times, -errors) == pytest.approx(10 * NS)


def test_halving_time_counts_from_the_first_edge():
    times = 100 * NS + np.arange(6) * 4 * NS
    errors = np.array([150, 140, 100, 70, 40, 10]) * PS
    assert measure.halving_time(times, errors) == pytest.approx(8 * NS + 25 / 30 * 4 * NS)


def test_halving_time_of_an_exponential():
    # Sample a decay that halves in 10.4 ns at 4 ns edges, where a whole cycle would read 12 ns
    times = np.arange(20) * 4 * NS
    errors = 150 * PS * np.exp(-times / (15 * NS))
    exact = 15 * NS * np.log(2)
    assert measure.halving_time(times, errors) == pytest.approx(exact, rel=0.03)


def test_halving_time_through_an_overshoot():
    times = np.arange(4) * 4 * NS
    errors = np.array([100, 100, -20, -5]) * PS
    assert measure.halving_time(times, errors) == pytest.approx(4 * NS + 50 / 120 * 4 * NS)


def test_halving_time_rejects_bad_input():
    times = np.arange(5) * 4 * NS
    with pytest.raises(ValueError):
        measure.halving_time(times, np.array([100, 90, 80, 70, 60]) * PS)
    with pytest.raises(ValueError):
        measure.halving_time(times, np.array([0, 90, 80, 70, 60]) * PS)
    with pytest.raises(ValueError):
        measure.halving_time(times[:4], np.array([100, 90, 40, 30, 20]) * PS)
    with pytest.raises(ValueError):
        measure.halving_time(times[::-1], np.array([100, 90, 40, 30, 20]) * PS)


# power

def square_current(low=-1e-3, high=-3e-3, period=4 * NS, cycles=10):
    """A supply current that alternates between two values every half period, with 1 fs edges."""
    time, current = [], []
    for index in range(2 * cycles):
        start = index * period / 2
        value = low if index % 2 == 0 else high
        time += [start + 1e-3 * PS if index else 0.0, start + period / 2]
        current += [value, value]
    return np.array(time), np.array(current)


def test_power_of_a_square_current():
    time, current = square_current()
    assert measure.power(time, current, 0.7, 0, 40 * NS) == pytest.approx(1.4e-3, rel=1e-6)
    assert measure.power(time, current, np.full(time.size, 0.735), 4 * NS, 20 * NS) == pytest.approx(1.47e-3, rel=1e-6)


def test_power_of_a_part_window():
    # Cover 1.5 periods: one whole period and one low half at 1 mA
    time, current = square_current()
    assert measure.power(time, current, 0.7, 4 * NS, 10 * NS) == pytest.approx(0.7 * (4 * 2e-3 + 2 * 1e-3) / 6, rel=1e-6)


def test_power_rejects_a_current_of_the_wrong_sign():
    time, current = square_current()
    with pytest.raises(ValueError):
        measure.power(time, -current, 0.7, 0, 40 * NS)


@pytest.mark.parametrize("start, stop, volts", [(0, 50 * NS, 0.7), (-1 * NS, 4 * NS, 0.7), (8 * NS, 4 * NS, 0.7),
                                                (0, 4 * NS, np.nan), (0, 4 * NS, [0.7, 0.7]), (0, 4 * NS, None)])
def test_power_rejects_a_bad_window_or_supply(start, stop, volts):
    time, current = square_current()
    with pytest.raises(ValueError):
        measure.power(time, current, volts, start, stop)


# band overlap

@pytest.mark.parametrize("bands, worst", [
    ([(1.0, 2.0), (1.5, 3.0), (2.8, 4.0)], 100 * 0.2 / 1.2),
    ([(2.8, 4.0), (1.5, 3.0), (1.0, 2.0)], 100 * 0.2 / 1.2),
    ([(1.0, 2.0), (1.9, 3.0), (2.0, 3.5)], 10.0),
    ([(1.0, 2.0), (2.5, 3.0), (2.6, 3.1)], -100.0),
])
def test_overlap_finds_the_worst_pair(bands, worst):
    assert measure.overlap_pct(bands) == pytest.approx(worst)


def test_overlap_of_nested_bands_is_whole():
    assert measure.overlap_pct([(1.0, 4.0), (2.0, 3.0)]) == pytest.approx(100.0)


@pytest.mark.parametrize("bands", [None, [], [(1.0, 2.0)], [(1.0, 2.0), (3.0, 2.5)], [(1.0, 2.0, 3.0), (2.0, 3.0, 4.0)],
                                   [(1.0, 2.0), (np.nan, 3.0)], [(1.0, 2.0), ("fast", 3.0)]])
def test_overlap_rejects_bad_bands(bands):
    with pytest.raises(ValueError):
        measure.overlap_pct(bands)


# spur level

def modulated(f_carrier, f_offset, index, stop=40 * NS, square=False):
    time = uneven_time(stop, 1 * PS, seed=2)
    wave = np.sin(2 * np.pi * f_carrier * time + index * np.sin(2 * np.pi * f_offset * time))
    if square:
        wave = np.tanh(8 * wave)
    return time, 0.35 + 0.35 * wave


@pytest.mark.parametrize("f_carrier, f_offset, index", [(4e9, 250e6, 0.05), (4e9, 250e6, 0.005), (4.1e9, 237e6, 0.02)])
def test_spur_of_phase_modulation(f_carrier, f_offset, index):
    time, volts = modulated(f_carrier, f_offset, index)
    assert measure.spur_dbc(time, volts, f_carrier, f_offset) == pytest.approx(20 * np.log10(index / 2), abs=0.1)


def test_spur_of_a_square_clock_reads_its_fundamental():
    time, volts = modulated(4e9, 250e6, 0.05, square=True)
    assert measure.spur_dbc(time, volts, 4e9, 250e6) == pytest.approx(20 * np.log10(0.025), abs=0.2)


def test_spur_needs_six_offset_periods():
    time, volts = modulated(4e9, 250e6, 0.05, stop=20 * NS)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, volts, 4e9, 250e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, volts, 4e9, 5e9)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[::-1], volts, 4e9, 500e6)


# Pulse widths and pulse counts

def square_pulses(starts, width, step=1e-12, stop=3e-9):
    time = np.arange(0, stop, step)
    volts = np.zeros_like(time)
    for begin in starts:
        volts[(time >= begin) & (time < begin + width)] = 0.7
    return time, volts


def test_pulse_width_reads_a_known_pulse():
    time, volts = square_pulses([1e-9], 40e-12)
    width = measure.pulse_width(time, volts, 0.35, 0.5e-9, 1.5e-9)
    assert width == pytest.approx(40e-12, abs=1e-12)


def test_pulse_width_takes_the_pulse_that_starts_in_the_window():
    time2, volts2 = square_pulses([0.5e-9, 2e-9], 30e-12)
    volts2[(time2 >= 2e-9) & (time2 < 2.08e-9)] = 0.7
    assert measure.pulse_width(time2, volts2, 0.35, 1.5e-9, 2.5e-9) == pytest.approx(80e-12, abs=1e-12)
    assert measure.pulse_width(time2, volts2, 0.35, 0.2e-9, 1e-9) == pytest.approx(30e-12, abs=1e-12)


def test_pulse_width_fails_without_a_pulse():
    time, volts = square_pulses([], 40e-12)
    with pytest.raises(ValueError):
        measure.pulse_width(time, volts, 0.35, 0, 2e-9)


def test_pulse_width_fails_on_a_pulse_that_never_ends():
    time, volts = square_pulses([2.9e-9], 1e-9)
    with pytest.raises(ValueError):
        measure.pulse_width(time, volts, 0.35, 2.5e-9, 3e-9)


def test_high_intervals_counts_separate_pulses():
    time, volts = square_pulses([0.5e-9, 1e-9, 2e-9], 50e-12)
    assert measure.high_intervals(time, volts, 0.35, 0, 3e-9) == 3
    assert measure.high_intervals(time, volts, 0.35, 0.8e-9, 1.5e-9) == 1
    assert measure.high_intervals(time, volts, 0.35, 1.2e-9, 1.9e-9) == 0


def test_high_intervals_counts_a_window_that_opens_high():
    time, volts = square_pulses([0.9e-9], 200e-12)
    assert measure.high_intervals(time, volts, 0.35, 1e-9, 2e-9) == 1


def test_high_intervals_fails_on_an_empty_window_or_garbled_input():
    time, volts = square_pulses([0.5e-9], 50e-12)
    with pytest.raises(ValueError):
        measure.high_intervals(time, volts, 0.35, 5e-9, 6e-9)
    with pytest.raises(ValueError):
        measure.high_intervals(time, volts[:-3], 0.35, 0, 1e-9)


# divider releases in one run

RST_RISES = np.array([0.05, 5.2, 11.7]) * NS
RST_FALLS = np.array([1.0, 5.6, 12.1]) * NS
RST_STOP = 18.0 * NS


def test_release_windows_run_from_each_fall_to_the_next_rise():
    windows = measure.release_windows(RST_RISES, RST_FALLS, RST_STOP)
    assert np.allclose(windows, [(1.0 * NS, 5.2 * NS), (5.6 * NS, 11.7 * NS), (12.1 * NS, 18.0 * NS)], rtol=0, atol=1e-15)


def test_release_windows_end_with_a_reset_still_asserted():
    windows = measure.release_windows(np.append(RST_RISES, 15 * NS), RST_FALLS, RST_STOP)
    assert len(windows) == 3
    assert windows[-1] == pytest.approx((12.1 * NS, 15 * NS))


@pytest.mark.parametrize("rises, falls, stop", [
    (RST_FALLS, RST_RISES, RST_STOP),
    (RST_RISES, RST_FALLS[[0, 0, 2]] + [0, 0.1 * NS, 0], RST_STOP),
    (RST_RISES[:1], RST_FALLS, RST_STOP),
    (RST_RISES, RST_FALLS, 12.0 * NS),
    (RST_RISES[::-1], RST_FALLS, RST_STOP),
    (RST_RISES, [1.0 * NS, np.nan, 12.1 * NS], RST_STOP),
    (None, RST_FALLS, RST_STOP),
    (RST_RISES, None, RST_STOP),
    (RST_RISES, RST_FALLS, "end"),
])
def test_release_windows_reject_garbled_edges(rises, falls, stop):
    with pytest.raises(ValueError):
        measure.release_windows(rises, falls, stop)


def test_edges_in_reset_count_each_asserted_interval():
    fb = np.array([0.3, 0.8, 3.0, 5.4, 7.0, 11.9, 12.0, 13.0]) * NS
    held = measure.edges_in_reset(fb, RST_RISES, RST_FALLS, 0.5 * NS, RST_STOP)
    assert list(held) == [1, 1, 2]


def test_edges_in_reset_see_a_reset_left_asserted():
    rises = np.append(RST_RISES, 15 * NS)
    held = measure.edges_in_reset([2.0 * NS, 16.0 * NS, 17.0 * NS], rises, RST_FALLS, 0.5 * NS, RST_STOP)
    assert list(held) == [0, 0, 0, 2]


def test_edges_in_reset_of_a_clean_run_are_zero():
    assert not measure.edges_in_reset([], RST_RISES, RST_FALLS, 0.5 * NS, RST_STOP).any()


def test_edges_in_reset_reject_garbled_input():
    with pytest.raises(ValueError):
        measure.edges_in_reset([3.0 * NS, 2.0 * NS], RST_RISES, RST_FALLS, 0.5 * NS, RST_STOP)
    with pytest.raises(ValueError):
        measure.edges_in_reset(None, RST_RISES, RST_FALLS, 0.5 * NS, RST_STOP)
    with pytest.raises(ValueError):
        measure.edges_in_reset([2.0 * NS], RST_FALLS, RST_RISES, 0.5 * NS, RST_STOP)
    with pytest.raises(ValueError):
        measure.edges_in_reset([2.0 * NS], RST_RISES, RST_FALLS, "start", RST_STOP)

# settling time

def decay(start_volts, tau, stop=2000 * NS, target=0.35):
    time = uneven_time(stop, 0.5 * NS)
    return time, target + (start_volts - target) * np.exp(-time / tau)


@pytest.mark.parametrize("start_volts", [0.0, 0.7, 0.22, 0.48])
def test_settling_time_of_an_exponential_either_side(start_volts):
    tau = 150 * NS
    time, volts = decay(start_volts, tau)
    expected = tau * np.log(abs(start_volts - 0.35) / 0.01)
    assert measure.settling_time(time, volts, 0.35, 0.01, 0.0) == pytest.approx(expected, rel=0.01)


def test_settling_time_counts_from_start():
    time, volts = decay(0.0, 100 * NS)
    whole = measure.settling_time(time, volts, 0.35, 0.01, 0.0)
    assert measure.settling_time(time, volts, 0.35, 0.01, 50 * NS) == pytest.approx(whole - 50 * NS, rel=1e-3)


def test_settling_time_takes_the_last_exit_not_the_first_entry():
    time = uneven_time(1000 * NS, 0.5 * NS)
    volts = 0.35 + 0.1 * np.exp(-time / (100 * NS)) * np.cos(2 * np.pi * time / (200 * NS))
    last = measure.settling_time(time, volts, 0.35, 0.01, 0.0)
    assert last > 150 * NS
    assert np.all(np.abs(volts[time > last + 1 * NS] - 0.35) <= 0.01)


def test_settling_time_inside_the_band_is_zero():
    time, volts = decay(0.355, 100 * NS)
    assert measure.settling_time(time, volts, 0.35, 0.01, 0.0) == 0.0


def test_settling_time_rejects_a_run_that_never_settles_and_bad_input():
    time, volts = decay(0.0, 10000 * NS)
    with pytest.raises(ValueError, match="end of the run"):
        measure.settling_time(time, volts, 0.35, 0.01, 0.0)
    time, volts = decay(0.0, 100 * NS)
    with pytest.raises(ValueError):
        measure.settling_time(time, volts[:-1], 0.35, 0.01, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.r_[volts[:-1], np.nan], 0.35, 0.01, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(time, volts, 0.35, 0.0, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(time, volts, 0.35, 0.01, 5000 * NS)
    with pytest.raises(ValueError):
        measure.settling_time(None, volts, 0.35, 0.01, 0.0)


# mean between

def test_mean_between_of_a_ramp_and_an_exponential():
    time = uneven_time(100 * NS, 0.1 * NS)
    assert measure.mean_between(time, time / NS, 20 * NS, 60 * NS) == pytest.approx(40.0, rel=1e-6)
    tau = 30 * NS
    expected = tau / (80 * NS) * (np.exp(-20 / 30) - np.exp(-100 / 30))
    time = uneven_time(200 * NS, 0.1 * NS)
    assert measure.mean_between(time, np.exp(-time / tau), 20 * NS, 100 * NS) == pytest.approx(expected, rel=1e-4)


def test_mean_between_rejects_bad_windows_and_input():
    time = uneven_time(100 * NS, 0.1 * NS)
    with pytest.raises(ValueError):
        measure.mean_between(time, time, 60 * NS, 20 * NS)
    with pytest.raises(ValueError):
        measure.mean_between(time, time, 20 * NS, 200 * NS)
    with pytest.raises(ValueError):
        measure.mean_between(time, "garbled", 20 * NS, 60 * NS)


# settle_time

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    volts = 0.35 * (1 - np.exp(-(time - 2e-9).clip(0) / 50e-9))
    assert measure.settle_time(time, volts, 0.01, start=2e-9) == pytest.approx(50e-9 * np.log(100), rel=1e-3)
    assert measure.settle_time(time, volts, 0.02, start=2e-9) == pytest.approx(50e-9 * np.log(50), rel=1e-3)
    assert measure.settle_time(time, -volts, 0.01, start=2e-9) == pytest.approx(50e-9 * np.log(100), rel=1e-3)


def test_settle_time_of_a_ringing_overshoot():
    time = np.linspace(0, 1e-6, 100001)
    volts = 1 + np.exp(-time / 40e-9) * np.cos(2 * np.pi * time / 30e-9)
    settled = measure.settle_time(time, volts, 0.01)
    assert 40e-9 * np.log(100) - 30e-9 < settled <= 40e-9 * np.log(100)
    assert np.all(np.abs(volts[time > settled] - 1) <= 0.01)


def test_settle_time_fails_when_unsettled_or_garbled():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        measure.settle_time(time, 1 + time / 1e-6, 0.001)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.zeros_like(time), 0.01)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.ones(10), 0.01)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.ones_like(time), 0)
