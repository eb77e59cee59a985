"""Noise bench helper tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from durix import model, sim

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


def test_crossing_after_tells_rising_from_falling():
    time = np.linspace(0, 1e-9, 1001)
    volts = {"node": np.where((time > 0.2e-9) & (time < 0.6e-9), 0.665, 0.0)}
    crossings = {"node": np.array([0.2e-9, 0.6e-9])}
    assert BENCH.crossing_after(crossings, volts, time, "node", 0.0, "rise") == pytest.approx(0.2e-9)
    assert BENCH.crossing_after(crossings, volts, time, "node", 0.0, "fall") == pytest.approx(0.6e-9)
    with pytest.raises(sim.SimulationError, match="no rise"):
        BENCH.crossing_after(crossings, volts, time, "node", 0.3e-9, "rise")
    with pytest.raises(sim.SimulationError, match="never switches"):
        BENCH.crossing_after(crossings, volts, time, "other", 0.0, "rise")


def test_divider_run_ends_between_the_second_and_third_fb_edges():
    circuit, sources, stop = BENCH.divider_circuit()
    period = 1 / (BENCH.TARGET_GHZ * 1e9)

    # The first FB edge comes within five input edges of release and the second N edges later
    assert stop >= model.DIVIDER_RELEASE + (5 + BENCH.N + 2) * period
    assert stop < model.DIVIDER_RELEASE + 2 * BENCH.N * period
    assert any(line.startswith("vclk") for line in sources)
    assert not any(line.startswith(".tran") for line in circuit + sources)


def test_pump_deck_sets_both_currents_together(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    on, off = BENCH.pump_deck("on"), BENCH.pump_deck("off")
    assert "rup vdd up 1k" in on and "rdn vdd dn 1k" in on and "rupb 0 upb 1k" in on
    assert "rup 0 up 1k" in off and "rdnb vdd dnb 1k" in off

    # Code 16 turns on bit 4 alone
    assert "ricp4 vdd icp4 1k" in on and "ricp0 0 icp0 1k" in on


def test_filter_deck_keeps_vctrl_without_adding_noise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = BENCH.filter_deck()
    assert "noisy=0" in deck and ".noise v(vtune)" in deck


def test_phase_noise_plot_draws_and_refuses_an_empty_record(tmp_path):
    plots = importlib.util.spec_from_file_location("plots", PATH.parent.parent / "tools" / "plots.py")
    module = importlib.util.module_from_spec(plots)
    plots.loader.exec_module(module)
    record = tmp_path / "phase_noise.csv"
    record.write_text("offset_hz,total,ring\n1e4,-100,-101\n1e6,-90,-92\n1.25e8,-120,-125\n")
    module.phase_noise(record, tmp_path / "plot.png", "test")
    assert (tmp_path / "plot.png").stat().st_size > 1000
    empty = tmp_path / "empty.csv"
    empty.write_text("offset_hz,total\n")
    with pytest.raises(SystemExit, match="no rows"):
        module.phase_noise(empty, tmp_path / "empty.png", "test")
