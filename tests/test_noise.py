"""Phase noise tests."""

import numpy as np
import pytest

from durix import noise

PS = 1e-12
FC = 1e-15
PERIOD = 250 * PS


def shape(phase):
    """A made-up sensitivity in rad/C: a peak on the rising edge, a dip on the falling one."""
    return 2e14 * np.sin(2 * np.pi * phase) + 0.5e14


def kicked_edges(kick_phases, charge=0.2 * FC, spacing=3.618, jitter=0.0):
    """Rising edges of an ideal oscillator that a kick at each phase advances by shape(phase) * charge."""
    cycles = 3 + np.round(np.arange(len(kick_phases)) * spacing).astype(int)
    edges = np.arange(cycles[-1] + 4) * PERIOD + 10 * PS

    # Shift every edge after a kick by its advance, placing each kick on the edges already shifted
    times = []
    for phase, cycle in zip(kick_phases, cycles):
        time = edges[cycle] + phase * PERIOD
        times.append(time)
        edges[edges > time] -= shape(phase) * charge * PERIOD / (2 * np.pi)
    edges = edges + np.random.default_rng(3).normal(0, jitter, edges.size)
    return edges, np.array(times)


# impulse sensitivity

def test_isf_recovers_a_known_sensitivity():
    phases = (np.arange(30) * 0.618) % 1
    edges, kicks = kicked_edges(phases)
    result = noise.isf_from_edges(edges, kicks, 0.2 * FC)
    assert result.period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(result.phase, phases, atol=1e-9)
    assert np.allclose(result.value, shape(phases), rtol=1e-6, atol=1e6)


def test_isf_sign_follows_advance_and_charge():
    phases = np.array([0.25, 0.5, 0.75, 0.1])
    edges, kicks = kicked_edges(phases)

    # A kick that advances the edges reads positive, and the same shift from a negative charge reads negative
    positive = noise.isf_from_edges(edges, kicks, 0.2 * FC).value
    negative = noise.isf_from_edges(edges, kicks, -0.2 * FC).value
    assert positive[0] > 1e14 and positive[2] < -1e14
    assert np.allclose(negative, -positive)


def test_isf_scales_with_charge():
    phases = np.array([0.25, 0.6, 0.9])
    edges, kicks = kicked_edges(phases)
    single = noise.isf_from_edges(edges, kicks, 0.2 * FC).value
    double = noise.isf_from_edges(edges, kicks, 0.4 * FC).value
    assert np.allclose(double, single / 2)


def test_isf_reports_edge_noise_as_residual():
    phases = (np.arange(20) * 0.618) % 1
    edges, kicks = kicked_edges(phases, jitter=0.01 * PS)
    result = noise.isf_from_edges(edges, kicks, 0.2 * FC)
    assert 0.003 * PS < result.residual < 0.02 * PS
    assert np.max(np.abs(result.value - shape(phases))) < 0.1 * 2e14


def test_isf_ignores_an_edge_that_a_kick_overlaps():
    phases = (np.arange(12) * 0.618) % 1
    edges, kicks = kicked_edges(phases)

    # Move the edge just before kick 5 by 1 ps, as the start of the kick's pulse would
    index = np.searchsorted(edges, kicks[5]) - 1
    edges[index] -= 1 * PS
    kicks[5] = edges[index] + 0.3 * PS
    result = noise.isf_from_edges(edges, kicks, 0.2 * FC)
    assert result.residual < 1e-18
    assert noise.isf_from_edges(edges, kicks, 0.2 * FC, guard=0.0).residual > 1e-16


def test_isf_drops_a_double_crossing_from_a_kick_on_the_edge():
    phases = (np.arange(12) * 0.618) % 1
    edges, kicks = kicked_edges(phases)
    clean = noise.isf_from_edges(edges, kicks, 0.2 * FC)

    # A kick on an edge makes the node cross twice, 3 ps apart, which shifts every later count by one
    index = np.searchsorted(edges, kicks[5])
    doubled = np.sort(np.append(edges, edges[index] + 3 * PS))
    result = noise.isf_from_edges(doubled, kicks, 0.2 * FC)
    assert np.allclose(result.value, clean.value, rtol=1e-6, atol=1e6)
    assert np.max(np.abs(result.value)) < 3e14

    # The same from a rising blip on the falling edge, half a period after the edge before it
    blip = np.sort(np.append(edges, edges[index] + 0.501 * PERIOD))
    assert np.allclose(noise.isf_from_edges(blip, kicks, 0.2 * FC).value, clean.value, rtol=1e-6, atol=1e6)


def test_isf_refuses_bad_inputs():
    edges, kicks = kicked_edges(np.array([0.2, 0.7]))
    with pytest.raises(ValueError, match="charge is zero"):
        noise.isf_from_edges(edges, kicks, 0.0)
    with pytest.raises(ValueError, match="not finite"):
        noise.isf_from_edges(np.where(np.arange(edges.size) == 5, np.nan, edges), kicks, FC)
    with pytest.raises(ValueError, match="strictly increasing"):
        noise.isf_from_edges(edges[::-1], kicks, FC)
    with pytest.raises(ValueError, match="before the last"):
        noise.isf_from_edges(edges, np.append(kicks, edges[-1] + PS), FC)
    with pytest.raises(ValueError, match="no clear edge"):
        noise.isf_from_edges(edges, np.sort(np.append(kicks, kicks[0] + 0.1 * PERIOD)), FC)
    with pytest.raises(ValueError, match="missing"):
        noise.isf_from_edges(None, kicks, FC)
    with pytest.raises(ValueError, match="not numeric"):
        noise.isf_from_edges(["a", "b", "c", "d"], kicks, FC)


def test_periodic_wraps_around_the_cycle():
    values = noise.periodic([0.1, 0.5, 0.9], [1.0, 3.0, 5.0], [0.0, 0.95, 0.3])
    assert np.allclose(values, [3.0, 4.0, 2.0])
    with pytest.raises(ValueError, match="against"):
        noise.periodic([0.1, 0.5], [1.0, 2.0, 3.0], [0.2])


# free-running phase noise

def test_white_density_gives_known_phase_noise():
    frequency = np.array([1e5, 1e6, 1e7])
    carrier = np.array([[1e6, 4e6], [1e6, 4e6]])
    baseband = np.sqrt(carrier)[:, :, None] * np.ones(3)
    total, folded, _ = noise.oscillator_psd(frequency, baseband, carrier)

    # Two steady sources of 1e6 and 4e6 (rad/s)^2/Hz add to 5e6, which gives 5e6 / (2 pi f)^2, none of it folded
    assert np.allclose(total, 5e6 / (2 * np.pi * frequency) ** 2)
    assert np.allclose(folded, 0)
    assert noise.ssb_dbc(total)[1] == pytest.approx(10 * np.log10(5e6 / (2 * np.pi * 1e6) ** 2 / 2))


def test_cyclostationary_noise_splits_between_offset_and_carrier():
    frequency = np.array([1e4, 1e6])
    baseband = np.array([[[10.0, 1.0]], [[30.0, 3.0]]])
    carrier = np.array([[1.0], [9.0]])
    total, folded, baseband_part = noise.oscillator_psd(frequency, baseband, carrier)

    # The mean amplitude is 20 at 10 kHz, so 400 (rad/s)^2/Hz, not the mean power of 500
    assert baseband_part[0] == pytest.approx(400 / (2 * np.pi * 1e4) ** 2)
    assert baseband_part[1] == pytest.approx(4 / (2 * np.pi * 1e6) ** 2)

    # Near the carrier the mean power 5 less the squared mean amplitude 4 folds down
    assert folded[1] == pytest.approx(1 / (2 * np.pi * 1e6) ** 2)
    assert total[1] == pytest.approx(5 / (2 * np.pi * 1e6) ** 2)


def test_oscillator_psd_refuses_bad_inputs():
    frequency = np.array([1e5, 1e6])
    with pytest.raises(ValueError, match="shape"):
        noise.oscillator_psd(frequency, np.ones((2, 3, 3)), np.ones((2, 3)))
    with pytest.raises(ValueError, match="negative"):
        noise.oscillator_psd(frequency, np.ones((2, 3, 2)), -np.ones((2, 3)))
    with pytest.raises(ValueError, match="not finite"):
        noise.oscillator_psd(frequency, np.ones((2, 3, 2)), np.full((2, 3), np.nan))
    with pytest.raises(ValueError, match="positive"):
        noise.oscillator_psd(np.array([0.0, 1e6]), np.ones((2, 3, 2)), np.ones((2, 3)))
    with pytest.raises(ValueError, match="S_phi"):
        noise.ssb_dbc([1e-12, 0.0])


# loop

PLAN = dict(icp=24e-6, r1=10e3, c1=10e-12, c2=0.25e-12, r3=3e3, c3=0.3e-12, kvco=3.0e9, n=16)


def test_loop_crosses_over_where_the_plan_says():
    loop = noise.Loop(**PLAN)

    # Well above the zero and below the poles, |G| falls as Icp R1 Kvco / (2 pi f N)
    crossover = PLAN["icp"] * PLAN["r1"] * PLAN["kvco"] / (2 * np.pi * PLAN["n"])
    assert abs(loop.gain([crossover])[0]) == pytest.approx(1, abs=0.25)
    bandwidth, margin = loop.figures()
    assert 9e6 < bandwidth < 13e6
    assert 50 < margin < 65


def test_sampling_delay_takes_phase_margin():
    plain = noise.Loop(**PLAN).figures()[1]
    sampled = noise.Loop(**PLAN, delay=2e-9).figures()[1]

    # Half a reference period at a crossover near 7 MHz costs about 5 degrees
    assert plain - sampled == pytest.approx(360 * 7e6 * 2e-9, abs=1.5)


def test_loop_shaping_is_a_high_pass():
    loop = noise.Loop(**PLAN)
    shaping = loop.vco_shaping([1e4, 1e9])
    assert shaping[0] < 1e-4
    assert shaping[1] == pytest.approx(1, abs=0.01)

    # Doubling the gain pushes the corner up, so less noise passes at 1 MHz
    stronger = noise.Loop(**{**PLAN, "kvco": 2 * PLAN["kvco"]})
    assert stronger.vco_shaping([1e6])[0] < 0.3 * loop.vco_shaping([1e6])[0]


# integration

def test_white_phase_noise_integrates_to_known_jitter():
    frequency = np.logspace(3, 9, 61)
    s_phi = np.full(frequency.size, 1e-14)

    # 1e-14 rad^2/Hz over 125 MHz is 1.118 mrad, 44.5 fs at 4 GHz
    jitter = noise.rms_jitter(frequency, s_phi, 4e9, 1e4, 125e6)
    assert jitter == pytest.approx(np.sqrt(1e-14 * (125e6 - 1e4)) / (2 * np.pi * 4e9), rel=1e-9)
    assert noise.rms_jitter(frequency, 4 * s_phi, 4e9, 1e4, 125e6) == pytest.approx(2 * jitter)


def test_power_laws_integrate_exactly():
    frequency = np.logspace(3, 9, 13)
    assert noise.integral(frequency, 1e-3 / frequency ** 2, 1e4, 1e8) == pytest.approx(1e-3 * (1e-4 - 1e-8), rel=1e-9)
    assert noise.integral(frequency, 1e-3 / frequency, 1e4, 1e8) == pytest.approx(1e-3 * np.log(1e4), rel=1e-9)
    assert noise.integral(frequency, 1e-3 / frequency ** 3, 1e4, 1e8) == pytest.approx(
        1e-3 * (1e-8 - 1e-16) / 2, rel=1e-9)


def test_integral_refuses_bad_inputs():
    frequency = np.logspace(3, 9, 13)
    with pytest.raises(ValueError, match="not inside"):
        noise.integral(frequency, np.ones(13), 1e2, 1e8)
    with pytest.raises(ValueError, match="not inside"):
        noise.integral(frequency, np.ones(13), 1e8, 1e4)
    with pytest.raises(ValueError, match="positive"):
        noise.integral(frequency, np.zeros(13), 1e4, 1e8)
    with pytest.raises(ValueError, match="against"):
        noise.integral(frequency, np.ones(12), 1e4, 1e8)
    with pytest.raises(ValueError, match="missing"):
        noise.integral(frequency, None, 1e4, 1e8)
    with pytest.raises(ValueError, match="carrier"):
        noise.rms_jitter(frequency, np.ones(13), 0.0, 1e4, 1e8)


# output phase by source

class FlatLoop:
    """A loop whose gain is the same at every frequency, to give each transfer a known value."""

    def __init__(self, gain, icp=24e-6, kvco=2e9, n=16):
        self.value, self.icp, self.kvco, self.n = gain, icp, kvco, n

    def gain(self, frequency):
        return np.full(np.size(frequency), self.value, dtype=complex)


CARRIER = 4e9
BAND = noise.band_grid(1e4, 125e6, 241)


def test_timing_noise_inside_the_loop_gives_its_own_jitter():
    # With the loop tracking fully, 1e-30 s^2/Hz over the band is sqrt(1e-30 x band) of output jitter
    s_t = np.full(BAND.size, 1e-30)
    phase = noise.output_phase("timing", BAND, s_t, FlatLoop(1e9), CARRIER)
    jitter = noise.rms_jitter(BAND, phase, CARRIER, 1e4, 125e6)
    assert jitter == pytest.approx(np.sqrt(1e-30 * (125e6 - 1e4)), rel=1e-6)

    # Four times the density is twice the jitter
    double = noise.rms_jitter(BAND, noise.output_phase("timing", BAND, 4 * s_t, FlatLoop(1e9), CARRIER), CARRIER, 1e4,
                              125e6)
    assert double == pytest.approx(2 * jitter, rel=1e-9)


def test_pump_noise_reads_as_phase_through_n_over_icp():
    s_i = np.full(BAND.size, 1e-24)
    loop = FlatLoop(1e9)
    jitter = noise.rms_jitter(BAND, noise.output_phase("pump", BAND, s_i, loop, CARRIER), CARRIER, 1e4, 125e6)

    # 1 pA/sqrt(Hz) at Icp 24 uA and N 16 is 2 pi N / Icp rad per ampere at the output
    expected = np.sqrt(1e-24 * (125e6 - 1e4)) * 2 * np.pi * 16 / 24e-6 / (2 * np.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=1e-6)


def test_tune_noise_outside_the_loop_integrates_as_one_over_f_squared():
    s_v = np.full(BAND.size, 1e-16)
    phase = noise.output_phase("tune", BAND, s_v, FlatLoop(0.0), CARRIER)

    # 10 nV/sqrt(Hz) on 2 GHz/V gives (Kvco / f)^2 S_v, whose integral is Kvco^2 S_v (1 / low - 1 / high)
    expected = np.sqrt(2e9 ** 2 * 1e-16 * (1 / 1e4 - 1 / 125e6)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(BAND, phase, CARRIER, 1e4, 125e6) == pytest.approx(expected, rel=1e-3)
    assert np.allclose(noise.output_phase("oscillator", BAND, s_v, FlatLoop(0.0), CARRIER), s_v)


def test_real_loop_tracks_below_and_rejects_above_its_bandwidth():
    loop = noise.Loop(**PLAN, delay=2e-9)
    bandwidth, _ = loop.figures()
    low, high = loop.tracking([1e4, 20 * bandwidth])
    assert low == pytest.approx(1, abs=0.01)
    assert high < 0.05

    # Tracking and rejection of the same gain sum to one only with the right feedback sign
    gain = loop.gain([bandwidth])[0]
    assert gain / (1 + gain) + 1 / (1 + gain) == pytest.approx(1)
    assert loop.tracking([bandwidth])[0] == pytest.approx(abs(gain / (1 + gain)) ** 2)
    assert abs(gain / (1 - gain)) ** 2 != pytest.approx(loop.tracking([bandwidth])[0], rel=0.1)


def test_output_phase_refuses_bad_inputs():
    with pytest.raises(ValueError, match="kind"):
        noise.output_phase("reference", BAND, np.ones(BAND.size), FlatLoop(1.0), CARRIER)
    with pytest.raises(ValueError, match="against"):
        noise.output_phase("timing", BAND, np.ones(3), FlatLoop(1.0), CARRIER)
    with pytest.raises(ValueError, match="negative"):
        noise.output_phase("pump", BAND, -np.ones(BAND.size), FlatLoop(1.0), CARRIER)
    with pytest.raises(ValueError, match="missing"):
        noise.output_phase("tune", BAND, None, FlatLoop(1.0), CARRIER)
    with pytest.raises(ValueError, match="positive"):
        noise.output_phase("tune", BAND, np.ones(BAND.size), FlatLoop(1.0), 0.0)


def test_on_grid_interpolates_power_laws_and_stays_inside():
    frequency = np.array([1e3, 1e5, 1e7])
    values = noise.on_grid(frequency, 1e-10 / frequency, [1e4, 1e6])
    assert np.allclose(values, 1e-10 / np.array([1e4, 1e6]))
    with pytest.raises(ValueError, match="reaches outside"):
        noise.on_grid(frequency, np.ones(3), [1e2])
    with pytest.raises(ValueError, match="positive"):
        noise.on_grid(frequency, np.zeros(3), [1e4])


def test_shaped_jitter_applies_the_shaping():
    frequency = np.logspace(3, 9, 61)
    s_phi = np.full(frequency.size, 1e-14)
    plain = noise.shaped_jitter(frequency, s_phi, lambda f: np.ones(np.size(f)), CARRIER, 1e4, 125e6)
    assert plain == pytest.approx(noise.rms_jitter(frequency, s_phi, CARRIER, 1e4, 125e6), rel=1e-6)
    quarter = noise.shaped_jitter(frequency, s_phi, lambda f: np.full(np.size(f), 0.25), CARRIER, 1e4, 125e6)
    assert quarter == pytest.approx(plain / 2, rel=1e-9)
    assert noise.band_grid(1e4, 125e6, 5)[[0, -1]] == pytest.approx([1e4, 125e6])
