"""Release plan of the divider bench."""

import pytest

from benches import divider

NS = 1e-9


@pytest.mark.parametrize("hertz", [4.5e9, 8.1e9])
def test_every_release_reaches_the_third_fb_edge_of_a_slow_ring(hertz):
    print(f"planning the releases for {hertz * 1e-9:.1f} GHz")
    segments = divider.schedule(hertz)
    assert [n for n, _, _ in segments] == list(divider.RATIOS)
    period = 1 / (divider.SLOW * hertz)
    for n, release, end in segments:
        assert end - release >= (divider.PERIODS * n + 1) * period + divider.LATENCY - 1e-15


def test_reset_is_held_for_a_prescaler_cycle_between_releases():
    print("checking the reset intervals at 4.5 and 8.1 GHz")
    for hertz in (4.5e9, 8.1e9):
        segments = divider.schedule(hertz)
        for (_, _, end), (_, release, _) in zip(segments, segments[1:]):
            assert release - end >= max(divider.HOLD, divider.HOLD_CYCLES / hertz)
    assert divider.schedule(4.5e9)[0][1] == pytest.approx(divider.SETTLE)


def test_the_plan_of_one_ratio_is_one_release():
    print("planning N = 12 alone")
    (n, release, end), = divider.schedule(5.8e9, [12])
    assert n == 12 and release == pytest.approx(divider.SETTLE)
    assert end - release == pytest.approx(25 / (divider.SLOW * 5.8e9) + divider.LATENCY)


def test_codes_give_n_from_p_and_s():
    print("checking P and S for N = 12 to 18")
    for n in divider.RATIOS:
        p, s = divider.codes(n)
        assert 4 * p - s == n and 0 <= s <= p
    assert divider.codes(13) == (4, 3)


def test_sources_rise_with_the_supply_and_step_later():
    print("writing a PWL source of three levels")
    text = divider.pwl([(0.0, "{vdd}"), (2 * NS, "0"), (5 * NS, "{vdd}")])
    assert text.startswith("PWL(0 0 1.000000e-10 {vdd} ")
    assert "2.000000e-09 {vdd} 2.020000e-09 0" in text
    assert text.endswith("5.000000e-09 0 5.020000e-09 {vdd})")
