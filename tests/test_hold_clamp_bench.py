"""HOLD clamp bench helper tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from durix import sim

PATH = Path(__file__).resolve().parent.parent / "benches" / "hold_clamp.py"
SPEC = importlib.util.spec_from_file_location("hold_clamp_bench", PATH)
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

NS = 1e-9
VMID = 0.3325


def waveforms(name, offset, tau, vmid_step=0.0):
    """VTUNE decaying to VMID from offset after a HOLD edge at HOLD_AT, and VMID stepping back from vmid_step."""
    time = np.linspace(0, 3000 * NS, 30001)
    edge = 0.0 if name == "cold" else BENCH.HOLD_AT
    after = np.clip(time - edge, 0, None)
    vmid = VMID + vmid_step * np.exp(-after / (10 * NS)) * (time >= edge)
    vtune = vmid + offset * np.exp(-after / tau)
    hold = np.where(time >= edge + 10e-12, 0.665, 0.0) if name != "cold" else np.minimum(time / BENCH.RAMP, 1) * 0.665
    return {"time": time, f"v(vmid_{name})": vmid, f"v(vtune_{name})": vtune, f"v(hold_{name})": hold}


@pytest.mark.parametrize("offset", [-0.13, 0.2])
def test_figures_of_a_known_decay_either_sign(offset):
    tau = 100 * NS
    found = BENCH.figures(waveforms("window_low", offset, tau), "window_low")
    assert found["settle"] == pytest.approx(tau * np.log(abs(offset) / BENCH.TOLERANCE), rel=0.01)
    assert found["at_open"] == pytest.approx(offset * np.exp(-BENCH.RESTART_OPEN / tau), rel=0.01)
    start, stop = BENCH.RESTART_OPEN, BENCH.RESTART_OPEN + BENCH.WINDOW
    mean = offset * tau / BENCH.WINDOW * (np.exp(-start / tau) - np.exp(-stop / tau))
    assert found["restart"] == pytest.approx(mean, rel=0.01)
    assert np.sign(found["restart"]) == np.sign(offset)


def test_cold_start_counts_from_the_supply_ramp():
    tau = 100 * NS
    found = BENCH.figures(waveforms("cold", -VMID, tau), "cold")
    start, stop = BENCH.COLD_OPEN, BENCH.COLD_OPEN + BENCH.WINDOW
    mean = -VMID * tau / BENCH.WINDOW * (np.exp(-start / tau) - np.exp(-stop / tau))
    assert found["cold"] == pytest.approx(mean, rel=0.01)


def test_vmid_moving_with_vtune_is_not_a_vtune_error():
    found = BENCH.figures(waveforms("window_high", 0.0, 100 * NS, vmid_step=0.05), "window_high")
    assert found["settle"] == 0.0
    assert found["vmid_moved"] == pytest.approx(0.05 * np.exp(-BENCH.RESTART_OPEN / (10 * NS)), rel=0.02)


def test_figures_fail_on_a_missing_edge_or_a_run_that_never_settles():
    data = waveforms("window_low", -0.13, 100 * NS)
    data["v(hold_window_low)"] = np.zeros_like(data["time"])
    with pytest.raises(sim.SimulationError):
        BENCH.figures(data, "window_low")
    with pytest.raises(ValueError):
        BENCH.figures(waveforms("window_low", -0.13, 20000 * NS), "window_low")
    with pytest.raises(KeyError):
        BENCH.figures(waveforms("window_low", -0.13, 100 * NS), "rail_high")
