"""Tuning window tests."""

import pytest

from durix import tuning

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
