"""PFD bench deck tests."""

import importlib.util
from pathlib import Path

import numpy as np

PATH = Path(__file__).resolve().parent.parent / "benches" / "pfd.py"
SPEC = importlib.util.spec_from_file_location("pfd_bench", PATH)
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def gates(deck, net):
    """Devices whose gate is net, by name."""
    return sorted(line.split()[0] for line in deck.split("\n") if line.startswith("n") and line.split()[2] == net)


def test_reset_deck_keeps_the_sampler_inputs_as_load():
    edges = BENCH.FIRST + BENCH.PERIOD * np.arange(BENCH.FB_PULSES)
    full = BENCH.body(edges, True, BENCH.RST_STOP, 2e-12)
    bare = BENCH.body(edges, True, BENCH.RST_STOP, 2e-12, sampler=False)
    print("full deck has the LATE sampler, the bare deck its three input inverters", flush=True)
    assert "late_sampler" in full and "late_sampler" not in bare
    assert " late " not in bare

    # One inverter of one fin takes each sampler input
    for net in ("ref", "up", "dn"):
        assert [line for line in bare.split("\n") if line.startswith(f"nsample{net}")] == [
            f"nsample{net}p {net}_sample {net} vdd vdd pmos_lvt nfin=1 l=20n",
            f"nsample{net}n {net}_sample {net} 0 0 nmos_lvt nfin=1 l=20n"]
    assert gates(bare, "up") == ["nloadupn", "nloadupp", "nsampleupn", "nsampleupp"]
    assert gates(full, "up") == ["nloadupn", "nloadupp"]


def test_decks_take_the_step_given():
    edges = BENCH.FIRST + BENCH.PERIOD * np.arange(2)
    deck = BENCH.body(edges, False, 9e-9, 1.5e-12)
    assert deck.split("\n")[-1] == ".tran 1.500e-12 9.000000e-09 0 1.500e-12"
    assert "rrst 0 rst 100" in deck
