"""Longest-standby helper tests."""

import numpy as np
import pytest

from durix import model, standby

NS = 1e-9
US = 1e-6


def test_lengths_from_text_or_default():
    assert standby.lengths(None) == standby.LENGTHS
    assert standby.lengths("10, 100 1000") == pytest.approx((10 * US, 100 * US, 1000 * US))
    for bad in ("10 ten", "100 10", "0 10", "-5", "10 nan"):
        with pytest.raises(model.FitError):
            standby.lengths(bad)


def test_longest_stops_at_the_first_failure():
    relocks = {10 * US: 240 * NS, 40 * US: 260 * NS, 160 * US: 480 * NS, 640 * US: 700 * NS}
    assert standby.longest(relocks, 500 * NS) == 160 * US
    assert standby.longest(relocks, 250 * NS) == 10 * US
    assert standby.longest(relocks, 200 * NS) is None
    assert standby.longest({10 * US: 240 * NS}, 500 * NS) == 10 * US


def test_longest_ignores_a_later_pass_after_a_failure():
    relocks = {40 * US: 240 * NS, 10 * US: 520 * NS}
    assert standby.longest(relocks, 500 * NS) is None
    assert standby.longest({10 * US: 400 * NS, 40 * US: 520 * NS, 160 * US: 300 * NS}, 500 * NS) == 10 * US


def test_longest_fails_on_missing_or_garbled_relocks():
    with pytest.raises(model.FitError):
        standby.longest({}, 500 * NS)
    with pytest.raises(model.FitError):
        standby.longest({10 * US: float("nan")}, 500 * NS)


def decaying_run(scales, period=4 * NS):
    """REF and FB edges of wakes whose phase errors decay from `scale` seconds, with their marks."""
    ref, fb, marks, start = [], [], [("reset", 0.0)], 0.0
    for scale in scales:
        marks.append(("wake", start))
        edges = start + period * np.arange(1, 101)
        ref.extend(edges)
        fb.extend(edges + scale * np.exp(-np.arange(100) / 10))
        start = edges[-1] + period
    marks.append(("end", start))
    return np.array(ref), np.array(fb), marks


def test_worst_wake_picks_the_longest_in_both_orders():
    for scales, phase in (((20e-12, 80e-12), 0.25), ((80e-12, 20e-12), 0.0)):
        ref, fb, marks = decaying_run(scales)
        time, worst, settled = standby.worst_wake(ref, fb, marks, (0.0, 0.25))
        expected = 4 * NS * (1 + 10 * np.log(80 / 5))
        assert time == pytest.approx(expected, rel=0.02)
        assert worst == phase
        assert settled


def test_worst_wake_fails_on_a_missing_wake():
    ref, fb, marks = decaying_run((20e-12, 80e-12))
    with pytest.raises(model.FitError):
        standby.worst_wake(ref, fb, marks, (0.0, 0.25, 0.5))


def test_pump_off_spans_the_wake():
    changes = [(15 * NS, {"pump_en": 0}), (1171 * NS, {"pump_en": 1}), (1500 * NS, {"lock": 1}),
               (1957 * NS, {"pump_en": 0}), (1960 * NS, {"pump_en": 0, "hold": 0}), (1991 * NS, {"pump_en": 1}),
               (2541 * NS, {"pump_en": 0}), (2575 * NS, {"pump_en": 1})]
    assert standby.pump_off(changes, 1979 * NS) == pytest.approx(34 * NS)
    assert standby.pump_off(changes, 2563 * NS) == pytest.approx(34 * NS)
    assert standby.pump_off(changes, 2600 * NS) is None
    assert standby.pump_off(changes, 1979 * NS, stop=1985 * NS) is None
    with pytest.raises(model.FitError):
        standby.pump_off(changes, 10 * NS)
    with pytest.raises(model.FitError):
        standby.pump_off([], 1979 * NS)


def test_modelled_standby_follows_the_time_off():
    assert standby.modelled(10 * US, 24 * NS) == pytest.approx(10 * US)
    assert standby.modelled(1e-3, 34 * NS) == pytest.approx(1e-3 * 34 / 24)
