"""Pump bench spread tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from durix import measure, sim

PATH = Path(__file__).resolve().parent.parent / "benches" / "pump.py"
SPEC = importlib.util.spec_from_file_location("pump_bench", PATH)
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def normal_samples(sigma, count=4000, seed=7, nominal=20.0):
    """Currents around nominal whose standard deviation is exactly sigma of it."""
    draws = np.random.default_rng(seed).normal(size=count)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    return nominal * (1 + sigma * draws)


# current_spread_pct

def test_known_sigma_comes_back():
    print("checking that a known sigma of 3 % gives 9 % at three sigma", flush=True)
    worst, sigmas = measure.current_spread_pct({"up 12": normal_samples(0.03)}, {"up 12": 20.0})
    assert sigmas["up 12"] == pytest.approx(3.0, rel=1e-6)
    assert worst == pytest.approx(9.0, rel=1e-6)


def test_sigma_is_taken_over_the_nominal_not_the_mean():
    # The mean sits 10 % above the nominal, so the sigma over the nominal is 1.1 times that over the mean
    samples = normal_samples(0.02, nominal=22.0)
    worst, _ = measure.current_spread_pct({"down 18": samples}, {"down 18": 20.0})
    assert worst == pytest.approx(3 * 2.0 * 1.1, rel=1e-6)


@pytest.mark.parametrize("order", [("up 12", "down 18"), ("down 18", "up 12")])
def test_worst_is_picked_in_either_order(order):
    print(f"checking the worst of two currents named in the order {order}", flush=True)
    sigma = {"up 12": 0.01, "down 18": 0.04}
    samples = {name: normal_samples(sigma[name], seed=index) for index, name in enumerate(order)}
    worst, sigmas = measure.current_spread_pct(samples, {name: 20.0 for name in order})
    assert worst == pytest.approx(12.0, rel=1e-6)
    assert sigmas["up 12"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("samples, nominal", [
    ({}, {}),
    ({"up 12": []}, {"up 12": 20.0}),
    ({"up 12": [20.0]}, {"up 12": 20.0}),
    ({"up 12": [20.0, np.nan, 21.0]}, {"up 12": 20.0}),
    ({"up 12": [20.0, 0.0, 21.0]}, {"up 12": 20.0}),
    ({"up 12": [20.0, 19.0, 21.0]}, {"up 12": 0.0}),
    ({"up 12": [20.0, 19.0, 21.0]}, {"up 12": np.nan}),
    ({"up 12": [20.0, 19.0, 21.0]}, {"down 12": 20.0}),
    ({"up 12": [20.0, 19.0, 21.0], "down 12": [20.0, 19.0]}, {"up 12": 20.0, "down 12": 20.0}),
    ({"up 12": ["x", "y"]}, {"up 12": 20.0}),
    (None, None),
])
def test_missing_or_garbled_samples_fail(samples, nominal):
    with pytest.raises(ValueError):
        measure.current_spread_pct(samples, nominal)


# readings of the DC run

def log_of(points):
    lines = ["Circuit: pump"]
    for side, code, current in points:
        lines += [f"pump_point {side} {code}", f"i(vctl) = {current}", "i(vipump) = 1.790000e-06"]
    return "\n".join(lines) + "\n"


FULL = [("up", 12, "2.15e-05"), ("down", 12, "-2.15e-05"), ("up", 18, "3.22e-05"), ("down", 18, "-3.22e-05")]


def test_readings_give_each_point_with_down_as_a_sink():
    print("reading a log of four operating points", flush=True)
    found = BENCH.readings(log_of(FULL), "seed1")
    assert found["up", 12][0] == pytest.approx(21.5)
    assert found["down", 18][0] == pytest.approx(32.2)
    assert found["up", 18][1] == pytest.approx(1.79)


@pytest.mark.parametrize("points", [
    FULL[:3],
    FULL + [FULL[0]],
    FULL[:3] + [("down", 18, "nan")],
    [],
])
def test_a_missing_doubled_or_garbled_reading_fails(points):
    with pytest.raises(sim.SimulationError):
        BENCH.readings(log_of(points), "seed1")


def test_a_run_with_no_current_fails_the_spread():
    found = BENCH.readings(log_of(FULL[:3] + [("down", 18, "0")]), "seed1")
    samples = {"down 18": [found["down", 18][0], 32.0, 32.4]}
    with pytest.raises(ValueError):
        measure.current_spread_pct(samples, {"down 18": 32.2})
