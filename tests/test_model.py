"""Model fit and run-analysis tests."""

import numpy as np
import pytest

from durix import model

GHZ = 1e9
PS = 1e-12
NS = 1e-9


def quadratic_table(centres, slope=3.6 * GHZ, curve=-2 * GHZ):
    return {(band, offset): centre + slope * offset + curve * offset * offset
            for band, centre in enumerate(centres) for offset in model.OFFSETS}


CENTRES = [1.5 * GHZ + 0.32 * GHZ * band for band in range(model.BANDS)]


# fit_bands and lock_point

def test_fit_bands_recovers_a_quadratic():
    print("fitting 16 quadratic bands")
    fits = model.fit_bands(quadratic_table(CENTRES))
    assert len(fits) == model.BANDS
    for band, (centre, slope, curve) in enumerate(fits):
        assert centre == pytest.approx(CENTRES[band], rel=1e-9)
        assert slope == pytest.approx(3.6 * GHZ, rel=1e-9)
        assert curve == pytest.approx(-2 * GHZ, rel=1e-6)


def test_fit_bands_fails_on_a_missing_or_falling_band():
    table = quadratic_table(CENTRES)
    del table[(7, model.WINDOW)]
    with pytest.raises(model.FitError, match="band 7"):
        model.fit_bands(table)
    falling = quadratic_table(CENTRES, slope=-3.6 * GHZ, curve=0)
    with pytest.raises(model.FitError, match="does not rise"):
        model.fit_bands(falling)
    with pytest.raises(model.FitError):
        model.fit_bands(None)


def test_lock_point_solves_inside_the_nearest_band():
    fits = model.fit_bands(quadratic_table(CENTRES))
    band, offset, kvco = model.lock_point(fits, 4.0 * GHZ)

    # Band 8 sits at 4.06 GHz at VMID, so 4.0 GHz is 60 MHz below it
    assert band == 8
    assert model.band_frequency(fits, band, offset) == pytest.approx(4.0 * GHZ, rel=1e-9)
    assert offset < 0
    assert kvco == pytest.approx(3.6 * GHZ - 4 * GHZ * offset, rel=1e-6)


def test_lock_point_fails_outside_the_window():
    fits = model.fit_bands(quadratic_table(CENTRES, curve=0))
    with pytest.raises(model.FitError, match="outside the window"):
        model.lock_point(fits, 12 * GHZ)


# fit_pump and clamp_resistance

def test_fit_pump_gives_unit_currents_and_signed_mismatch():
    up = {code: code * 1.52e-6 for code in model.CODES}
    down = {code: code * 1.48e-6 for code in model.CODES}
    unit_up, unit_down, mismatch = model.fit_pump(up, down)
    assert unit_up == pytest.approx(1.52e-6)
    assert unit_down == pytest.approx(1.48e-6)
    assert mismatch == pytest.approx(200 * 0.04 / 3.0)

    # Swap the sides and the sign follows
    assert model.fit_pump(down, up)[2] == pytest.approx(-mismatch)


def test_fit_pump_fails_on_a_wrong_sign_or_missing_code():
    up = {code: code * 1.5e-6 for code in model.CODES}
    down = dict(up)
    down[14] = -down[14]
    with pytest.raises(model.FitError, match="wrong sign"):
        model.fit_pump(up, down)
    del down[14]
    with pytest.raises(model.FitError, match="same codes"):
        model.fit_pump(up, down)


def test_clamp_resistance_from_the_sweep_ends():
    volts = np.array([0.22, 0.35, 0.48])
    assert model.clamp_resistance(volts, (volts - 0.35) / 4e3) == pytest.approx(4e3)
    with pytest.raises(model.FitError, match="does not conduct"):
        model.clamp_resistance(volts, -(volts - 0.35) / 4e3)
    with pytest.raises(ValueError):
        model.clamp_resistance(volts, [0.0, np.nan, 1e-6])


# divider_timing

def divider_edges(n, delay, extra, first_index, periods=3):
    clock = 0.25 * NS + 0.5 * NS * np.arange(80)
    release = 3.1 * NS
    start = np.searchsorted(clock, release) + first_index - 1
    triggers = start + n * np.arange(periods)
    feedback = clock[triggers] + delay
    feedback[0] += extra
    return clock, np.concatenate(([0.2 * NS], feedback)), release


def test_divider_timing_known_answer():
    print("timing a divider with 80 ps delay and 30 ps of first-edge latency")
    clock, feedback, release = divider_edges(16, 80 * PS, 30 * PS, 1)
    delay, extra, count = model.divider_timing(clock, feedback, release, 16)
    assert delay == pytest.approx(80 * PS)
    assert extra == pytest.approx(30 * PS)
    assert count == 1


def test_divider_timing_counts_a_late_first_edge():
    clock, feedback, release = divider_edges(12, 120 * PS, 0.0, 3)
    assert model.divider_timing(clock, feedback, release, 12)[2] == 3


def test_divider_timing_fails_on_a_wrong_count_or_too_few_edges():
    clock, feedback, release = divider_edges(15, 80 * PS, 0.0, 1)
    with pytest.raises(model.FitError, match="periods"):
        model.divider_timing(clock, feedback, release, 16)
    with pytest.raises(model.FitError, match="fewer than 3"):
        model.divider_timing(clock, feedback[:3], release, 15)


# loop_figures

def test_loop_figures_match_the_second_order_loop():
    icp, kvco, n, r1, c1 = 24e-6, 3.6e9, 16, 10e3, 10e-12
    print("comparing the linear loop with its closed form")
    bandwidth, margin = model.loop_figures(icp, kvco, n, r1, c1, 1e-20, 1e-6, 1e-20)

    # Closed form of Icp Kvco (1 + s R1 C1) / (N C1 s^2)
    gain = icp * kvco / (n * c1)
    tau = r1 * c1
    zeta = tau * np.sqrt(gain) / 2
    spread = 1 + 2 * zeta ** 2
    expected = np.sqrt(gain) * np.sqrt(spread + np.sqrt(spread ** 2 + 1)) / (2 * np.pi)
    crossover = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(np.degrees(np.arctan(crossover * tau)), abs=0.2)


def test_loop_figures_of_the_drawn_filter_at_typical():
    bandwidth, margin = model.loop_figures(24e-6, 3.6e9, 16, *model.filter_values(1.0, 1.0))
    assert 6e6 < bandwidth < 20e6
    assert 40 < margin < 70

    # Doubling the pump current widens the loop
    assert model.loop_figures(48e-6, 3.6e9, 16, *model.filter_values(1.0, 1.0))[0] > 1.4 * bandwidth


def test_loop_figures_fail_on_a_bad_gain():
    with pytest.raises(model.FitError, match="icp"):
        model.loop_figures(-24e-6, 3.6e9, 16, *model.filter_values(1.0, 1.0))
    with pytest.raises(model.FitError, match="kvco"):
        model.loop_figures(24e-6, float("nan"), 16, *model.filter_values(1.0, 1.0))


# spread_pct and worst

def test_spread_pct_is_signed():
    assert model.spread_pct(115.0, 100.0) == pytest.approx(15.0)
    assert model.spread_pct(50.0, 100.0) == pytest.approx(-50.0)
    with pytest.raises(model.FitError):
        model.spread_pct(1.0, 0.0)


def test_worst_in_both_orders():
    assert model.worst({12: 8.0, 18: 6.5}, min) == (18, 6.5)
    assert model.worst({18: 6.5, 12: 8.0}, min) == (18, 6.5)
    assert model.worst({12: 8.0, 18: 6.5}, max) == (12, 8.0)
    assert model.worst({18: 6.5, 12: 8.0}, max) == (12, 8.0)
    with pytest.raises(model.FitError):
        model.worst({})


# events and relock

def test_read_events_and_sequence(tmp_path):
    events = tmp_path / "events.txt"
    events.write_text("R 1.012\nF 1.050\nS 1.2 lock 1 lol 0 bandt 000000011111111\n")
    ref, fb, changes = model.read_events(events)
    assert ref == pytest.approx([1.012 * NS])
    assert fb == pytest.approx([1.05 * NS])
    assert changes[0][1]["lock"] == 1 and changes[0][1]["bandt"] == "000000011111111"
    assert model.first_change(changes, "lock", 1) == pytest.approx(1.2 * NS)
    assert model.first_change(changes, "lock", 1, after=2 * NS) is None

    sequence = tmp_path / "sequence_log.txt"
    sequence.write_text("reset 17.0\nlock 1800.5\n")
    assert model.read_sequence(sequence) == [("reset", 17 * NS), ("lock", 1800.5 * NS)]


def test_read_events_fails_on_garbled_or_missing_files(tmp_path):
    events = tmp_path / "events.txt"
    events.write_text("R 1.012\nR one\n")
    with pytest.raises(model.FitError, match="line 2"):
        model.read_events(events)
    with pytest.raises(model.FitError, match="missing"):
        model.read_events(tmp_path / "none.txt")
    sequence = tmp_path / "sequence_log.txt"
    sequence.write_text("reset 17.0\nlocked 20\n")
    with pytest.raises(model.FitError, match="line 2"):
        model.read_sequence(sequence)


def test_last_exceedance_interpolates_and_keeps_the_sign():
    times = np.arange(6) * 4 * NS
    errors = np.array([40, 20, 10, 6, 4, 2]) * PS
    assert model.last_exceedance(times, errors, 5 * PS) == pytest.approx(14 * NS)
    assert model.last_exceedance(times, -errors, 5 * PS) == pytest.approx(14 * NS)

    # Crossing through zero counts from the side it left
    ringing = np.array([40, -20, 8, -2, 1, 0]) * PS
    assert model.last_exceedance(times, ringing, 5 * PS) == pytest.approx(8 * NS + 0.3 * 4 * NS)
    with pytest.raises(model.FitError, match="still"):
        model.last_exceedance(times, errors[::-1], 5 * PS)


def test_relock_time_from_a_decaying_error():
    release = 100 * NS
    ref = release + 4 * NS * np.arange(120)
    settled = 3 * PS
    error = settled + 200 * PS * np.exp(-np.arange(120) / 10.0)
    fb = ref + error
    relock, first, offset = model.relock_time(ref, fb, release, ref[-1] + 1 * NS)

    # 200 ps decays to 5 ps after 10 ln 40 = 36.9 cycles
    assert offset == pytest.approx(settled, abs=0.01 * PS)
    assert first == pytest.approx(203 * PS)
    assert relock == pytest.approx(4 * NS * 10 * np.log(40), rel=0.02)
    with pytest.raises(model.FitError):
        model.relock_time(ref, fb[:10], release, ref[-1])
