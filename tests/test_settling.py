"""Loop settling tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("settling", ROOT / "tools" / "settling.py")
settling = importlib.util.module_from_spec(specification)
specification.loader.exec_module(settling)

VDD = 0.7
STEP = 0.5e-12


def clock(time, segments):
    """A square PH0 whose frequency is segments[i][1] from segments[i][0] on, with continuous phase."""
    phase = np.zeros_like(time)
    for index, (start, hertz) in enumerate(segments):
        stop = segments[index + 1][0] if index + 1 < len(segments) else time[-1] + 1
        inside = (time >= start) & (time < stop)
        phase[inside] = phase[time < start][-1] if start > 0 else 0
        phase[inside] += hertz * (time[inside] - start)
    return VDD / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))


def test_cycle_figures_read_frequency_and_mean():
    time = np.arange(0, 24e-9, STEP)
    ph0 = clock(time, [(0.0, 4.001e9)])
    vtune = 0.3 + 1e6 * time
    ref = np.arange(1, 6) * 4e-9
    frequency, mean = settling.cycle_figures(time, ph0, vtune, ref, VDD)
    assert frequency == pytest.approx(np.full(4, 4.001e9), rel=2e-5)
    assert mean == pytest.approx(0.3 + 1e6 * (ref[:-1] + ref[1:]) / 2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(4.0e9, 3.0e9), (3.0e9, 4.0e9)])
def test_cycle_figures_keep_the_order_of_periods(first, second):
    time = np.arange(0, 20e-9, STEP)
    ph0 = clock(time, [(0.0, first), (10e-9, second)])
    ref = np.array([2e-9, 6e-9, 12e-9, 16e-9])
    frequency, _ = settling.cycle_figures(time, ph0, np.zeros_like(time), ref, VDD)
    assert frequency[0] == pytest.approx(first, rel=1e-3)
    assert frequency[2] == pytest.approx(second, rel=1e-3)


def test_cycle_figures_refuse_a_stopped_clock_and_short_vtune():
    time = np.arange(0, 12e-9, STEP)
    ph0 = np.where(time < 5e-9, clock(time, [(0.0, 4e9)]), 0.0)
    ref = np.array([1e-9, 4.5e-9, 8e-9])
    with pytest.raises(ValueError, match="PH0 edges"):
        settling.cycle_figures(time, ph0, np.zeros_like(time), ref, VDD)
    with pytest.raises(ValueError, match="VTUNE"):
        settling.cycle_figures(time, clock(time, [(0.0, 4e9)]), np.zeros(10), ref, VDD)


def test_linear_step_matches_the_second_order_loop():
    icp, kvco, n, c1, damping = 20e-6, 1e9, 16, 10e-12, 0.5
    natural = np.sqrt(icp * kvco / (n * c1))
    r1 = 2 * damping * natural * n / (icp * kvco)
    errors = settling.linear_step_errors(icp, kvco, n, (r1, c1, 0, 0, 0), 100e-12, 20)
    times = np.arange(20) * 4e-9
    damped = natural * np.sqrt(1 - damping**2)
    expected = 100e-12 * np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping / np.sqrt(1 - damping**2) * np.sin(damped * times))
    assert errors == pytest.approx(expected, abs=1e-14)
    assert errors[0] == pytest.approx(100e-12)


def test_linear_step_refuses_a_missing_gain():
    with pytest.raises(ValueError, match="icp"):
        settling.linear_step_errors(0, 1e9, 16, (9e3, 10e-12, 0.25e-12, 3e3, 0.3e-12), 1e-10, 10)


def test_corner_of_reads_the_header_and_refuses_a_log_without_preset(tmp_path):
    (tmp_path / "header.spice").write_text("* ff wire=3e-16\n.param vdd=0.735\n.param wire=3e-16\n"
                                          ".param rscale=0.8\n.param cscale=0.8\n")
    (tmp_path / "command.log").write_text("band = 6\nvtune_preset = 0.377892\n")
    assert settling.corner_of(tmp_path) == (0.735, 0.8, 0.8, 0.377892)
    (tmp_path / "command.log").write_text("band = 6\nvtune_preset = nan-ish\n")
    with pytest.raises(ValueError, match="vtune_preset"):
        settling.corner_of(tmp_path)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(OSError):
        settling.corner_of(tmp_path)
