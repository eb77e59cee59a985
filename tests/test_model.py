"""Model fit and run-analysis tests."""

import re
import subprocess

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


def test_fit_band_through_moves_the_band_onto_its_point():
    print("moving a band fit onto a point 4 MHz below it")
    fit = (4.06 * GHZ, 3.6 * GHZ, -2 * GHZ)
    moved = model.fit_band_through(fit, -0.02, 4.06 * GHZ - 0.072 * GHZ - 0.0008 * GHZ - 4e6)
    assert moved[0] == pytest.approx(4.06 * GHZ - 4e6, rel=1e-12)
    assert moved[1:] == fit[1:]
    assert model.band_frequency([moved], 0, -0.02) == pytest.approx(fit[0] - 0.072 * GHZ - 0.0008 * GHZ - 4e6)


def test_fit_band_through_moves_either_way():
    fit = (4.0 * GHZ, 3.6 * GHZ, 0.0)
    assert model.fit_band_through(fit, 0.01, 4.040 * GHZ)[0] == pytest.approx(4.004 * GHZ)
    assert model.fit_band_through(fit, 0.01, 4.032 * GHZ)[0] == pytest.approx(3.996 * GHZ)


def test_fit_band_through_fails_on_garbled_input():
    fit = (4.0 * GHZ, 3.6 * GHZ, 0.0)
    with pytest.raises(model.FitError, match="outside the window"):
        model.fit_band_through(fit, 0.2, 4.0 * GHZ)
    with pytest.raises(model.FitError, match="positive"):
        model.fit_band_through(fit, 0.0, -4.0 * GHZ)
    with pytest.raises(model.FitError):
        model.fit_band_through(fit, np.nan, 4.0 * GHZ)
    with pytest.raises(model.FitError):
        model.fit_band_through(None, 0.0, 4.0 * GHZ)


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


# Lock points measured on the ring

def test_lock_estimates_take_the_nearest_band_for_every_ratio():
    fits = model.fit_bands(quadratic_table(CENTRES))
    estimates = model.lock_estimates(fits)
    assert sorted(estimates) == list(model.RATIOS)

    # 3.0 GHz lies nearest band 5 (3.10 GHz), 4.5 GHz nearest band 9 (4.38 GHz)
    assert estimates[12][0] == 5 and estimates[12][1] < 0
    assert estimates[18][0] == 9 and estimates[18][1] > 0


def test_lock_run_points_straddle_each_estimate_once():
    points = model.lock_run_points({12: (5, -0.03), 13: (5, -0.03), 16: (8, 0.01)}, 0.02)
    assert [band for band, _ in points] == [5, 5, 5, 8, 8, 8]
    assert [offset for _, offset in points] == pytest.approx([-0.05, -0.03, -0.01, -0.01, 0.01, 0.03])


def test_solve_lock_recovers_a_known_quadratic():
    print("solving a band of 3.6 GHz/V and -2 GHz/V^2 for 4.0 GHz")
    offsets = [0.0, 0.02, 0.04]
    hertz = [3.95 * GHZ + 3.6 * GHZ * x - 2 * GHZ * x * x for x in offsets]
    offset, kvco = model.solve_lock(offsets, hertz, 4.0 * GHZ)
    assert 3.95 * GHZ + 3.6 * GHZ * offset - 2 * GHZ * offset ** 2 == pytest.approx(4.0 * GHZ, rel=1e-12)
    assert kvco == pytest.approx(3.6 * GHZ - 4 * GHZ * offset, rel=1e-9)


def test_solve_lock_reads_the_local_slope_of_a_bent_curve():
    print("an S-shaped band, steep at VMID and flat at the window's bottom")
    def ring(x):
        return 2.93 * GHZ + 4.4 * GHZ * x - 40 * GHZ * x ** 3 * (x < 0)
    curve, slope, centre = np.polyfit(model.OFFSETS, [ring(offset) for offset in model.OFFSETS], 2)
    _, _, window_kvco = model.lock_point([(centre, slope, curve)], 3.0 * GHZ)
    offsets = [0.016 - 0.02, 0.016, 0.016 + 0.02]
    offset, kvco = model.solve_lock(offsets, [ring(x) for x in offsets], 3.0 * GHZ)
    assert ring(offset) == pytest.approx(3.0 * GHZ, rel=1e-4)
    assert kvco == pytest.approx(4.4 * GHZ, rel=0.01)
    assert window_kvco < 0.95 * kvco


def test_solve_lock_gives_twice_the_slope_of_a_band_twice_as_steep():
    offsets = [-0.02, 0.0, 0.02]
    _, single = model.solve_lock(offsets, [4.0 * GHZ + 3 * GHZ * x for x in offsets], 4.01 * GHZ)
    _, double = model.solve_lock(offsets, [4.0 * GHZ + 6 * GHZ * x for x in offsets], 4.01 * GHZ)
    assert double == pytest.approx(2 * single, rel=1e-9)


@pytest.mark.parametrize("target, side", [(4.03 * GHZ, 1), (3.97 * GHZ, -1)])
def test_solve_lock_finds_the_point_on_either_side(target, side):
    offsets = [-0.02, 0.0, 0.02]
    offset, _ = model.solve_lock(offsets, [4.0 * GHZ + 3 * GHZ * x for x in offsets], target)
    assert offset == pytest.approx(side * 0.01, rel=1e-9)


def test_solve_lock_fails_on_bad_points():
    offsets = [-0.02, 0.0, 0.02]
    rising = [3.94 * GHZ, 4.0 * GHZ, 4.06 * GHZ]
    with pytest.raises(model.FitError, match="does not rise"):
        model.solve_lock(offsets, rising[::-1], 4.0 * GHZ)
    with pytest.raises(model.FitError, match="beyond the points"):
        model.solve_lock(offsets, rising, 4.5 * GHZ)
    with pytest.raises(model.FitError, match="outside the window"):
        model.solve_lock([0.11, 0.13, 0.15], rising, 4.05 * GHZ)
    with pytest.raises(ValueError):
        model.solve_lock(offsets[:2], rising[:2], 4.0 * GHZ)
    with pytest.raises(ValueError):
        model.solve_lock(offsets, [3.94 * GHZ, np.nan, 4.06 * GHZ], 4.0 * GHZ)
    with pytest.raises(ValueError):
        model.solve_lock(offsets[::-1], rising, 4.0 * GHZ)
    with pytest.raises(ValueError):
        model.solve_lock(offsets, rising, None)


# fit_pump and the HOLD clamp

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


CLAMP = {"ctrl": 800.0, "zero": 300.0, "source": 550.0, "volts": 0.356}


def clamp_sweep(clamp=CLAMP, r1=8e3, volts=(0.22, 0.35, 0.48)):
    """(volts, current, divider node, C1's top) of a linear clamp network driven at VCTRL."""
    volts = np.array(volts)
    zero_branch = r1 + clamp["zero"]
    parallel = clamp["ctrl"] * zero_branch / (clamp["ctrl"] + zero_branch)
    current = (volts - clamp["volts"]) / (parallel + clamp["source"])
    divider = clamp["volts"] + clamp["source"] * current
    zero = divider + clamp["zero"] * (volts - divider) / zero_branch
    return volts, current, divider, zero


def test_clamp_network_recovers_each_resistance():
    print("fitting the clamp of a known network")
    found = model.clamp_network(*clamp_sweep(), 8e3)
    for key, value in CLAMP.items():
        assert found[key] == pytest.approx(value, rel=1e-9)
    assert model.clamp_resistance(found, 8e3) == pytest.approx(800 * 8300 / 9100 + 550)

    # Gates the other way round, and R1 at a corner's rscale
    other = {"ctrl": 300.0, "zero": 800.0, "source": 700.0, "volts": 0.344}
    found = model.clamp_network(*clamp_sweep(other, 9.6e3), 9.6e3)
    for key, value in other.items():
        assert found[key] == pytest.approx(value, rel=1e-9)


def test_clamp_network_needs_the_corner_r1():
    found = model.clamp_network(*clamp_sweep(), 16e3)
    assert found["source"] == pytest.approx(550.0) and found["volts"] == pytest.approx(0.356)
    assert found["zero"] > 1.9 * CLAMP["zero"]
    assert found["ctrl"] < 0.97 * CLAMP["ctrl"]


def test_clamp_network_fails_on_swapped_or_bad_readings():
    volts, current, divider, zero = clamp_sweep()
    with pytest.raises(model.FitError, match="C1 gate does not conduct"):
        model.clamp_network(volts, current, zero, divider, 8e3)
    with pytest.raises(model.FitError, match="does not conduct"):
        model.clamp_network(volts, -current, divider, zero, 8e3)
    with pytest.raises(model.FitError, match="differ in length"):
        model.clamp_network(volts, current[:2], divider, zero, 8e3)
    with pytest.raises(ValueError):
        model.clamp_network(volts, current, [0.3, np.nan, 0.4], zero, 8e3)
    with pytest.raises(ValueError):
        model.clamp_network(volts, current, divider, None, 8e3)
    with pytest.raises(model.FitError, match="R1"):
        model.clamp_network(volts, current, divider, zero, 0.0)


def test_loop_filter_has_the_clamp_nodes():
    netlist = (model.ROOT / "build" / "netlist" / "loop_filter.spice").read_text()
    nets = {field.lower() for line in netlist.splitlines() if line[:1] in "RrMmCc" for field in line.split()[1:3]}
    assert set(model.CLAMP_NODES) <= nets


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
    print("comparing the linear loop without delay with its closed form")
    bandwidth, margin = model.loop_figures(icp, kvco, n, r1, c1, 0.0, 0.0, 0.0, delay=0.0)

    # Closed form of Icp Kvco (1 + s R1 C1) / (N C1 s^2)
    gain = icp * kvco / (n * c1)
    tau = r1 * c1
    zeta = tau * np.sqrt(gain) / 2
    spread = 1 + 2 * zeta ** 2
    expected = np.sqrt(gain) * np.sqrt(spread + np.sqrt(spread ** 2 + 1)) / (2 * np.pi)
    crossover = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(np.degrees(np.arctan(crossover * tau)), abs=0.05)


def test_loop_figures_take_the_sampling_delay_off_the_margin():
    # Place the crossover at four times the zero (6.37 MHz): the margin is atan(4) = 75.96 degrees, and
    # half a 4 ns reference period of delay takes 4 / (R1 C1) x 2 ns = 4.58 degrees more
    r1, c1, n = 10e3, 10e-12, 16
    tau = r1 * c1
    crossover = 4 / tau
    gain = crossover ** 2 * c1 / np.sqrt(17)
    icp, kvco = 24e-6, gain * n / 24e-6
    print(f"crossover {crossover / 2 / np.pi * 1e-6:.3f} MHz, hand margins 75.96 and 75.96 - "
          f"{np.degrees(crossover * 2e-9):.2f} degrees")
    _, plain = model.loop_figures(icp, kvco, n, r1, c1, 0.0, 0.0, 0.0, delay=0.0)
    _, delayed = model.loop_figures(icp, kvco, n, r1, c1, 0.0, 0.0, 0.0)
    assert plain == pytest.approx(np.degrees(np.arctan(4)), abs=0.05)
    assert delayed == pytest.approx(75.96 - 4.58, abs=0.05)

    # A whole period of delay doubles the loss
    _, whole = model.loop_figures(icp, kvco, n, r1, c1, 0.0, 0.0, 0.0, delay=4e-9)
    assert plain - whole == pytest.approx(2 * (plain - delayed), rel=0.01)


def test_loop_figures_widen_with_the_delay():
    # The delay adds peaking, so the -3 dB point moves up
    values = (24e-6, 3.6e9, 16, *model.filter_values(1.0, 1.0))
    assert model.loop_figures(*values)[0] > model.loop_figures(*values, delay=0.0)[0]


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
    with pytest.raises(model.FitError, match="delay"):
        model.loop_figures(24e-6, 3.6e9, 16, *model.filter_values(1.0, 1.0), delay=-1e-9)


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


# fit_bands_sparse

def centre_table(centres):
    return {(band, 0.0): hertz for band, hertz in enumerate(centres)}


def sparse_table(ends):
    table = quadratic_table(CENTRES)
    return {key: value for key, value in table.items() if key[1] == 0.0 or key[0] in ends}


def test_fit_bands_sparse_borrows_the_nearest_slope():
    print("fitting bands 5 and 9 fully, the rest at VMID only")
    table = sparse_table({5, 9})
    table[(9, model.WINDOW)] += 0.1 * GHZ
    fits, borrowed = model.fit_bands_sparse(table)
    assert len(fits) == model.BANDS
    assert borrowed == {band: 5 if band <= 7 else 9 for band in range(model.BANDS) if band not in (5, 9)}

    # Each band keeps its own centre, and band 8 takes band 9's steeper slope, not band 5's
    for band, (centre, _, _) in enumerate(fits):
        assert centre == pytest.approx(CENTRES[band], rel=1e-9)
    assert fits[5][1] == pytest.approx(3.6 * GHZ, rel=1e-9)
    assert fits[8][1] == pytest.approx(fits[9][1]) and fits[9][1] > 3.9 * GHZ
    assert fits[8][2] == pytest.approx(fits[9][2])


def test_fit_bands_sparse_matches_fit_bands_on_a_full_table():
    table = quadratic_table(CENTRES)
    fits, borrowed = model.fit_bands_sparse(table)
    assert borrowed == {}
    assert np.array(fits) == pytest.approx(np.array(model.fit_bands(table)))


def test_fit_bands_sparse_fails_without_ends_or_centres():
    with pytest.raises(model.FitError, match="both window ends"):
        model.fit_bands_sparse(centre_table(CENTRES))
    table = sparse_table({5})
    del table[(11, 0.0)]
    with pytest.raises(model.FitError, match="band 11"):
        model.fit_bands_sparse(table)
    table = sparse_table({5})
    table[(12, 0.0)] = -1.0
    with pytest.raises(model.FitError, match="band 12"):
        model.fit_bands_sparse(table)
    with pytest.raises(model.FitError, match="missing"):
        model.fit_bands_sparse({})


# pfd_timing and model_parameters

PFD_FIGURES = {"reset_pulse_ps": 36.7, "static_offset_ps": -0.25, "late_lag_delay_ps": 312.3,
               "late_lead_delay_ps": 204.2, "late_errors": 0}


def test_pfd_timing_in_seconds_with_signs():
    timing = model.pfd_timing(PFD_FIGURES)
    assert timing["reset_pulse"] == pytest.approx(36.7 * PS)
    assert timing["offset"] == pytest.approx(-0.25 * PS)
    assert timing["late_lag"] == pytest.approx(312.3 * PS)
    assert timing["late_lead"] == pytest.approx(204.2 * PS)
    assert timing["late_errors"] == 0


def test_pfd_timing_fails_on_missing_or_garbled_figures():
    for key in ("reset_pulse_ps", "late_lag_delay_ps", "late_lead_delay_ps"):
        figures = dict(PFD_FIGURES)
        del figures[key]
        with pytest.raises(model.FitError, match=key):
            model.pfd_timing(figures)
    with pytest.raises(model.FitError, match="late_lag"):
        model.pfd_timing(PFD_FIGURES | {"late_lag_delay_ps": float("nan")})
    with pytest.raises(model.FitError, match="positive"):
        model.pfd_timing(PFD_FIGURES | {"late_lead_delay_ps": -204.2})

    # A chain shorter than the reset pulse would flag a locked loop
    with pytest.raises(model.FitError, match="reset pulse"):
        model.pfd_timing(PFD_FIGURES | {"late_lead_delay_ps": 30.0})


def pulses(time, spans, vdd=0.7, edge=2 * PS):
    """A waveform high over each (rise, fall) span, with linear edges."""
    volts = np.zeros_like(time)
    for rise, fall in spans:
        volts = np.maximum(volts, vdd * np.clip(np.minimum(time - rise, fall - time) / edge + 0.5, 0, 1))
    return volts


def pfd_run(up_width=36 * PS, down_width=38 * PS, lag=312 * PS, lead=204 * PS, late_high=True):
    """Waveforms of the PFD timing run: REF 10 ps after each REFCLK edge, FB 400 ps ahead in the last cycle."""
    period, first = 4 * NS, 1 * NS
    edges = first + period * np.arange(3)
    time = np.arange(0, first + 2.5 * period, 0.5 * PS)
    ref = edges + 10 * PS
    down_rise = ref[2] - 400 * PS
    data = {"time": time,
            "v(ref)": pulses(time, [(edge, edge + period / 2) for edge in ref]),
            "v(up)": pulses(time, [(edge, edge + up_width) for edge in ref]),
            "v(dn)": pulses(time, [(ref[0], ref[0] + down_width), (ref[1], ref[1] + down_width),
                                   (down_rise, ref[2] + up_width)]),
            "v(xlate.dck)": pulses(time, [(edge + lag, edge + lag + period / 2) for edge in ref]),
            "v(xlate.e4)": 0.7 - pulses(time, [(down_rise + lead, ref[2] + up_width + lead)]),
            "v(late)": pulses(time, [(ref[2] + 0.3 * period, time[-1] + NS)] if late_high else [])}
    return data, edges


def test_pfd_cycle_figures_known_answer():
    data, edges = pfd_run()
    figures = model.pfd_cycle_figures(data, 0.35, edges, 4 * NS, 400)
    assert figures["reset_pulse_ps"] == pytest.approx(36, abs=0.05)
    assert figures["static_offset_ps"] == pytest.approx(-2, abs=0.05)
    assert figures["late_lag_delay_ps"] == pytest.approx(312, abs=0.05)
    assert figures["late_lead_delay_ps"] == pytest.approx(204, abs=0.05)
    assert figures["late_errors"] == 0


def test_pfd_cycle_figures_take_the_narrower_pulse_either_way():
    data, edges = pfd_run(up_width=40 * PS, down_width=35 * PS)
    figures = model.pfd_cycle_figures(data, 0.35, edges, 4 * NS, 400)
    assert figures["reset_pulse_ps"] == pytest.approx(35, abs=0.05)
    assert figures["static_offset_ps"] == pytest.approx(5, abs=0.05)


def test_pfd_cycle_figures_count_a_wrong_late_reading():
    data, edges = pfd_run(late_high=False)
    assert model.pfd_cycle_figures(data, 0.35, edges, 4 * NS, 400)["late_errors"] == 1


def test_pfd_cycle_figures_fail_on_missing_edges():
    data, edges = pfd_run()
    with pytest.raises(model.FitError, match="delayed DN"):
        model.pfd_cycle_figures(data | {"v(xlate.e4)": np.full_like(data["time"], 0.7)}, 0.35, edges, 4 * NS, 400)
    with pytest.raises(model.FitError, match="REF rose"):
        model.pfd_cycle_figures(data, 0.35, np.append(edges, 13 * NS), 4 * NS, 400)
    with pytest.raises(KeyError):
        model.pfd_cycle_figures({key: value for key, value in data.items() if key != "v(up)"}, 0.35, edges, 4 * NS, 400)


PUMP = {"up": {code: code * 1.52e-6 for code in (12, 16, 18)}, "down": {code: code * 1.48e-6 for code in (12, 16, 18)},
        "pump_leak": -30e-12, "hold_leak": 20e-12, "clamp": CLAMP}
TIMING = {12: (43e-12, 5e-12, 1), 16: (44e-12, 6e-12, 1), 18: (45e-12, 7e-12, 1)}
PFD = model.pfd_timing(PFD_FIGURES) | {"phase_offset": -1.1e-12}


def test_model_parameters_gathers_the_fits():
    bands = model.fit_bands(quadratic_table(CENTRES))
    fit = model.model_parameters(0.7, 1.2, 0.8, bands, PUMP, PFD, TIMING, 8e9)
    assert fit["unit_up"] == pytest.approx(1.52e-6) and fit["unit_down"] == pytest.approx(1.48e-6)
    assert fit["pump_leak"] == -30e-12 and fit["hold_leak"] == 20e-12
    assert fit["divider_delay"] == 44e-12 and fit["first_extra"] == 6e-12
    assert fit["late_lag"] == pytest.approx(312.3 * PS) and fit["late_lead"] == pytest.approx(204.2 * PS)
    assert (fit["rscale"], fit["cscale"], fit["fmax"]) == (1.2, 0.8, 8e9)
    assert fit["phase_offset"] == -1.1e-12
    assert model.model_parameters(0.7, 1, 1, bands, PUMP, PFD, TIMING, 8e9, ratio=18)["divider_delay"] == 45e-12


def test_model_parameters_fails_on_missing_or_bad_input():
    bands = model.fit_bands(quadratic_table(CENTRES))
    pfd = PFD
    with pytest.raises(model.FitError, match="N = 16"):
        model.model_parameters(0.7, 1, 1, bands, PUMP, pfd, {12: TIMING[12]}, 8e9)
    with pytest.raises(model.FitError, match="fmax"):
        model.model_parameters(0.7, 1, 1, bands, PUMP, pfd, TIMING, float("nan"))
    with pytest.raises(model.FitError, match="band fits"):
        model.model_parameters(0.7, 1, 1, bands[:-1], PUMP, pfd, TIMING, 8e9)
    with pytest.raises(model.FitError, match="wrong sign"):
        model.model_parameters(0.7, 1, 1, bands, PUMP | {"down": {12: -1e-6, 16: 1e-6, 18: 1e-6}}, pfd, TIMING, 8e9)


def test_model_parameters_takes_the_clamp_whole():
    bands = model.fit_bands(quadratic_table(CENTRES))
    assert model.model_parameters(0.7, 1, 1, bands, PUMP, PFD, TIMING, 8e9)["clamp"] == CLAMP
    without = {key: value for key, value in CLAMP.items() if key != "source"}
    with pytest.raises(model.FitError, match="missing or garbled"):
        model.model_parameters(0.7, 1, 1, bands, PUMP | {"clamp": without}, PFD, TIMING, 8e9)
    with pytest.raises(model.FitError, match="clamp's zero"):
        model.model_parameters(0.7, 1, 1, bands, PUMP | {"clamp": CLAMP | {"zero": -300.0}}, PFD, TIMING, 8e9)
    with pytest.raises(model.FitError, match="not below VDD"):
        model.model_parameters(0.7, 1, 1, bands, PUMP | {"clamp": CLAMP | {"volts": 0.7}}, PFD, TIMING, 8e9)
    with pytest.raises(model.FitError, match="missing or garbled"):
        model.model_parameters(0.7, 1, 1, bands, {key: value for key, value in PUMP.items() if key != "clamp"},
                               PFD, TIMING, 8e9)


def test_drift_stretches_standby_to_ten_microseconds():
    assert model.drift() * model.STANDBY_CYCLES * model.REF_PERIOD == pytest.approx(10e-6)


# cold start, wakes and the locked state

MARKS = [("reset", 15 * NS), ("lock", 1555 * NS), ("standby", 1715 * NS), ("wake", 1739 * NS),
         ("standby", 2103 * NS), ("wake", 2127 * NS), ("end", 2500 * NS)]


def test_cold_start_time_from_reset_to_lock():
    changes = [(10 * NS, {"lock": 1}), (900 * NS, {"lock": 0}), (1553 * NS, {"lock": 1})]
    print("cold start from the reset release at 15 ns")
    assert model.cold_start_time(MARKS, changes[1:]) == pytest.approx(1538 * NS)

    # A LOCK before reset is released does not count
    assert model.cold_start_time(MARKS, changes) == pytest.approx(1538 * NS)


def test_cold_start_time_fails_on_timeout_or_no_lock():
    with pytest.raises(model.FitError, match="timed out"):
        model.cold_start_time([("reset", 15 * NS), ("timeout", 3215 * NS)], [])
    with pytest.raises(model.FitError, match="never rose"):
        model.cold_start_time(MARKS, [(900 * NS, {"lock": 0})])
    with pytest.raises(model.FitError, match="reset"):
        model.cold_start_time(MARKS[1:], [(1553 * NS, {"lock": 1})])


def test_wake_windows_run_to_the_next_mark():
    assert model.wake_windows(MARKS) == [(1739 * NS, 2103 * NS), (2127 * NS, 2500 * NS)]
    with pytest.raises(model.FitError, match="no end"):
        model.wake_windows(MARKS[:-1])


def decaying_wake(first_ps, cycles=120, settled_ps=3.0, tau=10.0):
    wake = 100 * NS
    ref = wake + 2 * NS + 4 * NS * np.arange(cycles)
    error = (settled_ps + (first_ps - settled_ps) * np.exp(-np.arange(cycles) / tau)) * PS
    return wake, ref, ref + error


def test_wake_relock_known_answer_and_sign():
    wake, ref, fb = decaying_wake(203.0)
    relock, first, settled = model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)

    # 3 + 200 exp(-k / 10) ps falls to 5 ps after 10 ln 100 = 46.1 cycles, counted from the wake 2 ns
    # before the first edge
    assert settled
    assert first == pytest.approx(203 * PS)
    assert relock == pytest.approx(2 * NS + 4 * NS * 10 * np.log(100), rel=0.02)

    # The mirror image, with FB leading, gives the same time and a negative first error
    wake, ref, fb = decaying_wake(-203.0, settled_ps=-3.0)
    relock_lead, first_lead, _ = model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)
    assert first_lead == pytest.approx(-203 * PS)
    assert relock_lead == pytest.approx(relock, rel=1e-6)

    # The settled offset counts: with it on the other side the error reaches -5 ps sooner
    wake, ref, fb = decaying_wake(-203.0, settled_ps=3.0)
    assert model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)[0] == pytest.approx(2 * NS + 4 * NS * 10 * np.log(25),
                                                                                rel=0.02)

    # A loop twice as slow takes about twice as long
    wake, ref, fb = decaying_wake(203.0, tau=20.0, cycles=200)
    assert model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)[0] == pytest.approx(2 * NS + 4 * NS * 20 * np.log(100),
                                                                                rel=0.02)


def test_wake_relock_fails_a_wake_that_settles_off_zero():
    # Onto a phase 10 ps off, drifting by under 4 ps per 32-cycle window: never within 5 ps of zero,
    # although every window lies within 4 ps of its own mean
    wake, ref, fb = decaying_wake(150.0, cycles=150, settled_ps=10.0)
    fb += 3.5 * PS * np.arange(150) / 150
    errors = fb - ref
    assert np.ptp(errors[-32:]) < 4 * PS
    relock, _, settled = model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)
    assert not settled
    assert relock == pytest.approx(ref[-1] - wake)


def test_wake_relock_needs_the_hold_cycles_after_it():
    # Within 5 ps only for the last 10 edges: too few to show that it stays there
    wake, ref, fb = decaying_wake(203.0, cycles=56)
    relock, _, settled = model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)
    assert not settled
    assert relock == pytest.approx(ref[-1] - wake)

    # With 16 edges after it, it counts
    wake, ref, fb = decaying_wake(203.0, cycles=64)
    assert model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)[2]


def test_wake_relock_unsettled_reads_the_whole_window():
    wake, ref, fb = decaying_wake(203.0, cycles=140, tau=60.0)
    fb[-1] += 20 * PS
    relock, _, settled = model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)
    assert not settled
    assert relock == pytest.approx(ref[-1] - wake)
    assert relock > 500 * NS
    with pytest.raises(model.FitError, match="FB edges"):
        model.wake_relock(ref, fb[:10], wake, ref[-1] + 1 * NS)


def test_locked_state_and_thermometer_band():
    changes = [(20 * NS, {"lock": 0, "bandt": "000000000000000"}),
               (1553 * NS, {"lock": 1, "bandt": "000000011111111", "icp": 16})]
    state = model.locked_state(changes, 0.0)
    assert state["icp"] == 16
    assert model.thermometer_band(state["bandt"]) == 8
    assert model.thermometer_band("111111111111111") == 15
    assert model.thermometer_band("000000000000000") == 0
    with pytest.raises(model.FitError, match="never rose"):
        model.locked_state(changes[:1], 0.0)
    for code in ("000000011101111", "00000001111111", "00000001111111x"):
        with pytest.raises(model.FitError, match="thermometer"):
            model.thermometer_band(code)


# model_deck

def deck_fit():
    bands = model.fit_bands(quadratic_table(CENTRES))
    return model.model_parameters(0.7, 1.0, 1.0, bands, PUMP, PFD, TIMING, 8e9)


def filter_lines(text):
    return [line for line in text.splitlines() if line.startswith(("nfilter ", ".model filter_fit "))]


def test_model_deck_gives_the_filter_each_clamp_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    instance, card = filter_lines(model.model_deck(deck_fit(), model.MODEL_STEP))
    assert instance.split()[1:] == ["vctrl", "vtune", "hold_a", "c1top", "filter_fit"]
    values = dict(field.split("=") for field in card.split()[3:])
    assert float(values["ron_ctrl"]) == 800.0 and float(values["ron_zero"]) == 300.0
    assert float(values["rsource"]) == 550.0 and float(values["vsource"]) == 0.356
    assert float(values["r1"]) == 8e3 and float(values["leak"]) == 20e-12


def filter_run(tmp_path, hold, fit):
    """Current into VCTRL from 0.48 V and C1's top at DC, from the compiled filter with the deck's card."""
    from durix import sim
    osdi = model.BUILD / model.OSDI["durix_filter"]
    assert osdi.is_file(), "run make model"
    deck = ["* filter clamp", "vctl vctrl 0 0.48", f"vhold hold_a 0 {hold}",
            *filter_lines(model.model_deck(fit, model.MODEL_STEP)),
            ".control", f"pre_osdi {osdi}", "set num_threads=1", "op", "print i(vctl) v(c1top)", ".endc", ".end", ""]
    (tmp_path / "clamp.sp").write_text("\n".join(deck))

    # Run outside the benches' core slots, so that a busy machine does not hold the test
    run = subprocess.run(["ngspice", "-b", "clamp.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not sim.troubles(log), log
    current = re.search(r"^i\(vctl\) = (\S+)$", log, re.M)
    zero = re.search(r"^v\(c1top\) = (\S+)$", log, re.M)
    assert current and zero, log
    return -float(current[1]), float(zero[1])


def test_filter_model_clamps_through_both_gates(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    print("running the compiled filter at DC with HOLD high and low")
    _, expected, divider, zero = clamp_sweep(volts=(0.48,))
    current, top = filter_run(tmp_path, 0.7, deck_fit())
    assert current == pytest.approx(expected[0], rel=1e-4)
    assert top == pytest.approx(zero[0], abs=1e-6)

    # Open, only the gate leakage flows, out of VTUNE into the source
    current, top = filter_run(tmp_path, 0.0, deck_fit())
    assert current == pytest.approx(-20e-12, rel=0.05)
    assert top == pytest.approx(0.48, abs=1e-6)

    # Gates the other way round move C1's top and the current
    swapped = deck_fit() | {"clamp": CLAMP | {"ctrl": 300.0, "zero": 800.0}}
    current, top = filter_run(tmp_path, 0.7, swapped)
    _, expected, _, zero = clamp_sweep(swapped["clamp"], volts=(0.48,))
    assert current == pytest.approx(expected[0], rel=1e-4) and top == pytest.approx(zero[0], abs=1e-6)


def test_model_deck_places_the_fitted_late_chains(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    text = model.model_deck(deck_fit(), model.MODEL_STEP)
    print("checking the LATE sampler, the pump's drift and the logic's outputs in the deck")

    # UP is sampled on REF delayed by the lag chain, and DN delayed by the lead chain on REF
    assert re.search(r"^alagdelay ref ref_lag lag_gate$", text, re.M)
    assert re.search(r"^alagflop uq ref_lag ", text, re.M)
    assert re.search(r"^aleaddelay dq dq_lead lead_gate$", text, re.M)
    assert re.search(r"^aleadflop dq_lead ref ", text, re.M)
    lag = re.search(r"model lag_gate d_buffer\(rise_delay=(\S+) ", text)
    lead = re.search(r"model lead_gate d_buffer\(rise_delay=(\S+) ", text)
    assert float(lag[1]) == pytest.approx(312.3 * PS, rel=1e-3)
    assert float(lead[1]) == pytest.approx(204.2 * PS, rel=1e-3)

    # The HOLD gate's leakage joins the pump's, both scaled to 10 us of standby
    pump = re.search(r"durix_pump .*leak=(\S+) gate_leak=(\S+) drift=(\S+)", text)
    assert float(pump[1]) == pytest.approx(-30e-12) and float(pump[2]) == pytest.approx(20e-12)
    assert float(pump[3]) == pytest.approx(model.drift(), rel=1e-5)

    # The logic drives at most 32 outputs, and the oscillator takes a 4-bit band code
    outputs = re.search(r"^alogic \[[^\]]*\] \[([^\]]*)\] logic$", text, re.M)[1].split()
    assert len(outputs) <= 32
    assert outputs[2:11] == ["icp4", "icp3", "icp2", "icp1", "icp0", "band3", "band2", "band1", "band0"]
    assert re.search(r"^nvco vtune vmid band0_a band1_a band2_a band3_a kick shift_a ck vco_fit$", text, re.M)


@pytest.mark.parametrize("offset, ref_gate, fb_gate", [(-1.1e-12, 1e-12, 2.1e-12), (2.5e-12, 3.5e-12, 1e-12)])
def test_model_deck_balances_the_pfd_at_the_phase_offset(monkeypatch, offset, ref_gate, fb_gate):
    # A negative offset settles FB ahead of REF, so FB's path inside the PFD is the longer one
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    text = model.model_deck(deck_fit() | {"phase_offset": offset}, model.MODEL_STEP)
    ref = re.search(r"model ref_gate d_buffer\(rise_delay=(\S+) ", text)
    fb = re.search(r"model fb_path_gate d_buffer\(rise_delay=(\S+) ", text)
    assert float(ref[1]) == pytest.approx(ref_gate) and float(fb[1]) == pytest.approx(fb_gate)
    assert float(ref[1]) - float(fb[1]) == pytest.approx(offset)


@pytest.mark.parametrize("fmax", [8e9, 40e9])
def test_model_deck_forces_time_points_around_both_edges(monkeypatch, fmax):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    fit = deck_fit() | {"fmax": fmax}
    text = model.model_deck(fit, model.MODEL_STEP)
    line = re.search(r"^vcomb comb 0 PWL\((.*)\) r=0$", text, re.M)[1].split()
    times = np.array([float(value) for value in line[0::2]])
    assert times[0] == 0 and times[-1] == pytest.approx(model.REF_PERIOD)
    assert np.all(np.diff(times) > 0)

    # Points every 0.25 ps across the REF crossing at 1.01 ns, and across the ring edge that raises FB,
    # a divider delay earlier, or the fmax gate, the logic's delay and three 1 ps steps where that is longer
    crossing = 1.01e-9
    ring_edge = crossing + 1e-12 + fit["phase_offset"] - max(fit["divider_delay"], 0.5 / fit["fmax"] + 3e-12 + model.COSIM_DELAY)
    for centre, half in ((crossing, 2e-12), (ring_edge, 12e-12)):
        near = times[np.abs(times - centre) <= half + 1e-15]
        assert near.size == 2 * round(half / model.COMB_STEP) + 1
        assert np.allclose(np.diff(near), model.COMB_STEP)
    assert "vcomb" not in model.model_deck(fit, model.MODEL_STEP, comb=False)


def test_model_deck_spaces_the_comb_by_its_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    for step in (2e-12, 4e-12):
        line = re.search(r"^vcomb comb 0 PWL\((.*)\) r=0$", model.model_deck(deck_fit(), step), re.M)[1].split()
        times = np.array([float(value) for value in line[0::2]])
        near = times[np.abs(times - 1.01e-9) <= 2e-12 + 1e-15]
        assert np.allclose(np.diff(near), step / 8)


def test_comb_times_wrap_into_the_period():
    times = model.comb_times((0.1e-12,), (0.5e-12,), step=0.25e-12, period=4e-9)
    assert times[0] == 0 and times[-1] == 4e-9
    assert 0.35e-12 in [round(time, 16) for time in times]
    assert any(abs(time - (4e-9 - 0.15e-12)) < 1e-18 for time in times)
    with pytest.raises(model.FitError):
        model.comb_times((0.0,), (1e-12,), step=0.0)
    with pytest.raises(ValueError):
        model.comb_times((0.0, 1e-9), (1e-12,))


def test_zero_charge_offset_known_line():
    # 24 uA of charge per second of error, zero at FB 1.1 ps ahead of REF
    errors = np.array([-10.3, 9.7, -10.3, 9.7]) * PS
    charges = 24e-6 * (errors + 1.1 * PS)
    offset, gain = model.zero_charge_offset(errors, charges)
    assert offset == pytest.approx(-1.1 * PS) and gain == pytest.approx(24e-6)
    assert model.zero_charge_offset(errors[::-1], charges[::-1])[0] == pytest.approx(-1.1 * PS)

    # UP and DN swapped give a falling line, which must fail
    with pytest.raises(model.FitError, match="swapped"):
        model.zero_charge_offset(errors, -charges)


def test_zero_charge_offset_rejects_bad_input():
    with pytest.raises(model.FitError):
        model.zero_charge_offset([1 * PS, 1 * PS], [1e-16, 2e-16])
    with pytest.raises(model.FitError):
        model.zero_charge_offset([1 * PS, 2 * PS, 3 * PS], [1e-16, 2e-16])
    with pytest.raises(ValueError):
        model.zero_charge_offset([1 * PS, np.nan], [1e-16, 2e-16])
    with pytest.raises(ValueError):
        model.zero_charge_offset(None, [1e-16, 2e-16])


def test_model_deck_needs_a_step_under_the_logic_delay(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    text = model.model_deck(deck_fit(), 2e-12)
    assert float(re.search(r"d_cosim .* delay=(\S+)$", text, re.M)[1]) == pytest.approx(model.COSIM_DELAY)
    for step in (model.COSIM_DELAY, 10e-12, 0.0):
        with pytest.raises(model.FitError, match="step"):
            model.model_deck(deck_fit(), step)


def test_divider_delay_holds_the_fit_unless_the_gate_is_longer():
    fit = deck_fit() | {"fmax": 40e9, "divider_delay": 44e-12}
    assert model.divider_delay(fit) == pytest.approx(44e-12)
    fit = deck_fit() | {"fmax": 8e9, "divider_delay": 44e-12}
    assert model.divider_delay(fit) == pytest.approx(62.5e-12 + 1e-12 + model.COSIM_DELAY + 2e-12)


def test_require_reference_finds_a_lost_edge():
    ref = 1e-9 + 4 * NS * np.arange(50)
    model.require_reference(ref)
    model.require_reference(ref + 0.3e-12 * np.sin(np.arange(50)))
    with pytest.raises(model.FitError, match="1 REF interval"):
        model.require_reference(np.delete(ref, 20))
    with pytest.raises(model.FitError, match="2 REF intervals"):
        model.require_reference(np.delete(ref, [5, 30]))
    with pytest.raises(ValueError):
        model.require_reference(ref[::-1])


def test_model_deck_fails_on_a_missing_fit(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    fit = deck_fit()
    del fit["late_lead"]
    with pytest.raises(KeyError, match="late_lead"):
        model.model_deck(fit, model.MODEL_STEP)


def test_divider_cycles_follow_the_largest_ratio():
    assert model.divider_cycles((12, 16, 18), 2) == 44
    assert model.divider_cycles((18, 12), 2) == 44
    assert model.divider_cycles((16,), 2) == 40
    assert model.divider_cycles((16,), 4) == 72
    with pytest.raises(model.FitError):
        model.divider_cycles((), 2)
    with pytest.raises(model.FitError):
        model.divider_cycles((16,), 0)


# remeasure_short and the standby length

def test_remeasure_short_lengthens_only_the_short_points(monkeypatch):
    calls = []

    def fake(points, step, stem, periods, short_ok, temp):
        calls.append((list(points), periods, temp))
        return {point: (None if periods < 32 and point == (15, -0.13) else 3.5 * GHZ) for point in points}
    monkeypatch.setattr(model.tuning, "curves", fake)
    found = {(15, 0.13): 7.0 * GHZ, (15, -0.13): None, (14, -0.13): None}
    table = model.remeasure_short(found, 2e-12, "ends")
    assert table == {(15, 0.13): 7.0 * GHZ, (15, -0.13): 3.5 * GHZ, (14, -0.13): 3.5 * GHZ}
    assert calls == [([(15, -0.13), (14, -0.13)], 8, None), ([(15, -0.13)], 32, None)]

    # Keep the runs' own temperature
    calls.clear()
    model.remeasure_short({(15, -0.13): None}, 2e-12, "ends", temp=-40.0)
    assert [call[2] for call in calls] == [-40.0, -40.0]


def test_remeasure_short_leaves_a_full_table_alone(monkeypatch):
    monkeypatch.setattr(model.tuning, "curves", lambda *args, **kwargs: pytest.fail("remeasured a full table"))
    found = {(15, 0.13): 7.0 * GHZ, (15, -0.13): 4.0 * GHZ}
    assert model.remeasure_short(found, 2e-12, "ends") == found


def test_remeasure_short_fails_when_a_point_stays_short(monkeypatch):
    monkeypatch.setattr(model.tuning, "curves", lambda points, *args, **kwargs: {point: None for point in points})
    with pytest.raises(model.sim.SimulationError, match="band 15 at VMID-0.130 V"):
        model.remeasure_short({(15, -0.13): None}, 2e-12, "ends")


def test_drift_follows_the_standby_length():
    assert model.drift(1e-3) == pytest.approx(100 * model.drift())
    assert model.drift(1e-3) * model.STANDBY_CYCLES * model.REF_PERIOD == pytest.approx(1e-3)
    for bad in (1e-9, float("nan"), -1e-6):
        with pytest.raises(model.FitError):
            model.drift(bad)


# cycle slips after a wake

def test_after_slip_keeps_the_edges_after_the_last_shared_fb_edge():
    ref = 4 * NS * np.arange(1, 11)
    fb = np.delete(ref + 50 * PS, [3, 6])
    assert np.allclose(model.after_slip(ref, fb), ref[7:])
    assert np.allclose(model.after_slip(ref, ref + 50 * PS), ref)
    with pytest.raises(ValueError):
        model.after_slip(ref, fb[::-1])
    with pytest.raises(ValueError):
        model.after_slip(None, fb)


def test_wake_relock_times_a_slip_from_the_wake():
    wake, ref, fb = decaying_wake(3.0, cycles=120)
    fb = np.delete(fb, 30)
    relock, first, settled = model.wake_relock(ref, fb, wake, ref[-1] + 1 * NS)

    # The slip at edge 30 is the last excursion, so relock ends at the first edge after it
    assert settled
    assert first == pytest.approx(3 * PS)
    assert relock == pytest.approx(ref[31] - wake)


def test_wake_relock_reads_a_late_slip_as_the_whole_window():
    for drop in (110, 115):
        wake, ref, fb = decaying_wake(100.0, cycles=120)
        stop = ref[-1] + 1 * NS
        relock, first, settled = model.wake_relock(ref, np.delete(fb, drop), wake, stop)
        assert not settled
        assert first == pytest.approx(100 * PS)
        assert relock == pytest.approx(stop - wake)


def test_lock_timeout_gives_time_from_reset():
    marks = [("reset", 10e-9), ("timeout", 3210e-9), ("end", 3300e-9)]
    assert model.lock_timeout(marks) == pytest.approx(3200e-9)


def test_lock_timeout_is_none_when_lock_rose():
    assert model.lock_timeout([("reset", 10e-9), ("lock", 1500e-9), ("standby", 2000e-9)]) is None


def test_lock_timeout_fails_on_marks_out_of_order():
    with pytest.raises(model.FitError):
        model.lock_timeout([("timeout", 5e-9), ("reset", 10e-9)])
    with pytest.raises(model.FitError):
        model.lock_timeout([("timeout", 3000e-9)])


def test_model_bands_are_the_oscillator_bench_run_point_for_point(monkeypatch):
    print("the model's band run asks tuning.curves for the oscillator bench's points at its step")
    from benches import oscillator

    asked = []
    monkeypatch.setattr(model.tuning, "curves", lambda points, step, stem: asked.append((list(points), step)) or {})
    model.measure_bands()
    points = [(band, offset) for band in range(oscillator.tuning.BITS, -1, -1) for offset in oscillator.OFFSETS]
    assert asked == [(points, oscillator.STEP)]
