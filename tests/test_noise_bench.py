"""Noise bench helper tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from durix import sim

PATH = Path(__file__).resolve().parent.parent / "benches" / "noise.py"
SPEC = importlib.util.spec_from_file_location("noise_bench", PATH)
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def test_block_follows_the_top_instance():
    assert BENCH.block("n.xpfd.nm5") == "pfd"
    assert BENCH.block("n.xlate.nm12") == "pfd"
    assert BENCH.block("n.xdiv16.xprescaler.nm3") == "divider"
    assert BENCH.block("n.xtap16.nm1") == "divider"
    assert BENCH.block("r.xfilter.r1") == "filter"
    assert BENCH.block("n.xpump.nm63") == "pump"

    # Devices of the testbench itself, at the top or named like a block, are not counted
    assert BENCH.block("nlatep") == "bench"
    assert BENCH.block("rref") == "bench"


def test_block_noise_adds_power_and_leaves_gate_shot_noise_out():
    ones = np.ones(3)
    table = {"n.xpfd.nm1": (3 * ones, ones, 100 * ones), "n.xpfd.nm2": (4 * ones, ones, ones),
             "n.xref.nm1": (ones, ones, ones)}
    powers = BENCH.block_noise(table)
    assert np.allclose(powers["pfd"], 25)
    assert np.allclose(powers["ref_buffer"], 1)


def test_white_level_reads_near_one_gigahertz():
    frequency = np.logspace(3, 10, 36)
    power = 1e-20 * (1 + 1e6 / frequency)
    assert BENCH.white_level(frequency, power) == pytest.approx(1e-20 * 1.001, rel=1e-3)


def test_clock_edges_rise_where_asked():
    lines = sim.clock("ref", "refclk", [1e-9, 5e-9], 4e-9, 20e-12)
    assert lines[1] == "rref ref_source refclk 100"
    points = lines[0][lines[0].index("PWL(") + 4:-1].split()
    times = [float(value) for value in points[0::2]]
    assert times == sorted(times)
    assert "1.000000e-09 0" in lines[0] and "1.020000e-09 {vdd}" in lines[0] and "3.000000e-09 {vdd}" in lines[0]
