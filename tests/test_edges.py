"""Edge timing noise tests."""

import numpy as np
import pytest

from durix import edges

PS = 1e-12

LIBRARY = """
* two inverters
.subckt buffer IN OUT VDD VSS
NM1 mid IN VDD VDD pmos_lvt l=20n nfin=1
NM2 mid IN VSS VSS nmos_lvt l=20n
+ nfin=1
NM3 OUT mid VDD VDD pmos_lvt l=20n nfin=2
NM4 OUT mid VSS VSS nmos_lvt l=20n nfin=2
Cwire_mid mid VSS {wire}
.ends buffer
.subckt pair A Y VDD VSS
xfirst A link VDD VSS buffer
xsecond link Y VDD VSS buffer
.ends pair
"""

BODY = """
vsupply vdd 0 dc {vdd}
rin source a 100
xdut a y vdd 0 pair
nload y_load y vdd vdd pmos_lvt nfin=2 l=20n
.tran 1p 1n
"""


def flat():
    return edges.flatten(BODY, edges.subcircuits(LIBRARY))


# netlists

def test_subcircuits_read_ports_devices_and_continuations():
    library = edges.subcircuits(LIBRARY)
    assert set(library) == {"buffer", "pair"}
    ports, elements = library["buffer"]
    assert ports == ["in", "out", "vdd", "vss"]
    assert ("device", "nm2", ["mid", "in", "vss", "vss"], "nmos_lvt") in elements
    assert ("branch", "cwire_mid", ["mid", "vss"], None) in elements


def test_flatten_names_nets_as_ngspice_does():
    devices, nets = flat()
    assert {"a", "y", "xdut.link", "xdut.xfirst.mid", "xdut.xsecond.mid", "source", "y_load"} <= set(nets)
    assert "vdd" not in nets and "0" not in nets
    inner = next(device for device in devices if device.name == "xdut.xsecond.nm3")
    assert (inner.drain, inner.gate, inner.source) == ("y", "xdut.xsecond.mid", "vdd")


def test_flatten_refuses_unknown_cells_and_wrong_ports():
    with pytest.raises(ValueError, match="lacks"):
        edges.flatten("xdut a y vdd 0 nosuchcell", edges.subcircuits(LIBRARY))
    with pytest.raises(ValueError, match="ports"):
        edges.flatten("xdut a y 0 pair", edges.subcircuits(LIBRARY))
    with pytest.raises(ValueError, match="no .ends"):
        edges.subcircuits(".subckt open a b\nr1 a b 1k\n")


# tracing

CROSSINGS = {"a": [100 * PS, 600 * PS], "xdut.xfirst.mid": [108 * PS, 607 * PS], "xdut.link": [115 * PS, 614 * PS],
             "xdut.xsecond.mid": [121 * PS, 622 * PS], "y": [130 * PS, 629 * PS], "y_load": [136 * PS, 640 * PS]}


def test_trace_follows_the_chain_back_to_the_input():
    devices, _ = flat()
    chain = edges.trace(devices, CROSSINGS, "y", 629 * PS, {"a"})
    assert [net for net, _ in chain] == ["xdut.xfirst.mid", "xdut.link", "xdut.xsecond.mid", "y"]
    assert [time for _, time in chain] == pytest.approx([607 * PS, 614 * PS, 622 * PS, 629 * PS])

    # The load switches after y, so it never drives it
    assert "y_load" not in [net for net, _ in edges.trace(devices, CROSSINGS, "y", 130 * PS, {"a"})]


def test_trace_takes_the_crossing_before_its_target_not_after():
    devices, _ = flat()

    # A swapped edge order leaves the second stage with no driver before it
    swapped = dict(CROSSINGS, **{"xdut.link": [125 * PS, 630 * PS]})
    with pytest.raises(ValueError, match="no driver"):
        edges.trace(devices, swapped, "xdut.xsecond.mid", 121 * PS, {"a"})


def test_trace_fails_on_a_missing_target_or_a_broken_chain():
    devices, _ = flat()
    with pytest.raises(ValueError, match="no crossings"):
        edges.trace(devices, CROSSINGS, "nowhere", 100 * PS, {"a"})
    broken = {key: value for key, value in CROSSINGS.items() if key != "xdut.link"}
    with pytest.raises(ValueError, match="no driver"):
        edges.trace(devices, broken, "y", 629 * PS, {"a"})


# timing density

def test_window_integral_reaches_a_half():
    assert float(edges.window_integral(0.0)) == 0.0
    assert float(edges.window_integral(1e4)) == pytest.approx(0.5, abs=1e-4)
    numeric = np.trapezoid(np.sinc(np.linspace(0, 0.7, 20001)) ** 2, dx=0.7 / 20000)
    assert float(edges.window_integral(0.7)) == pytest.approx(numeric, rel=1e-6)
    with pytest.raises(ValueError, match="negative"):
        edges.window_integral(-1.0)


def test_white_current_gives_the_known_jitter_per_edge():
    frequency = np.logspace(3, 10, 36)
    current, charge, window, rate = 2e-12, 40e-6, 5 * PS, 250e6
    grid, density = edges.edge_density(frequency, np.full(36, current), charge, window, rate)

    # A white current S over a window w gives S w / (2 I^2) per edge, spread evenly up to rate / 2
    variance = current ** 2 * window / (2 * charge ** 2)
    assert grid[-1] == pytest.approx(rate / 2)
    assert np.all(grid < rate / 2 * (1 + 1e-9))
    assert np.allclose(density, 2 * variance / rate, rtol=1e-3)

    # Twice the charging current halves the jitter, whatever its sign
    assert np.allclose(edges.edge_density(frequency, np.full(36, current), -2 * charge, window, rate)[1], density / 4)


def test_slow_current_passes_with_the_window_squared():
    frequency = np.logspace(3, 10, 36)
    current = 1e-10 * np.sqrt(1e3 / frequency)
    grid, density = edges.edge_density(frequency, current, 20e-6, 6 * PS, 250e6)

    # At 1 kHz the flicker term dominates: S w^2 / I^2
    assert density[0] == pytest.approx(1e-20 * (6 * PS) ** 2 / (20e-6) ** 2, rel=0.01)


def test_edge_density_refuses_bad_inputs():
    frequency = np.logspace(3, 10, 36)
    with pytest.raises(ValueError, match="against"):
        edges.edge_density(frequency, np.ones(35), 1e-6, PS, 250e6)
    with pytest.raises(ValueError, match="not positive"):
        edges.edge_density(frequency, np.zeros(36), 1e-6, PS, 250e6)
    with pytest.raises(ValueError, match="non-zero"):
        edges.edge_density(frequency, np.ones(36), 0.0, PS, 250e6)
    with pytest.raises(ValueError, match="half the rate"):
        edges.edge_density(frequency[:20], np.ones(20), 1e-6, PS, 250e6)
    with pytest.raises(ValueError, match="not finite"):
        edges.edge_density(frequency, np.full(36, np.nan), 1e-6, PS, 250e6)
    with pytest.raises(ValueError, match="missing"):
        edges.edge_density(frequency, None, 1e-6, PS, 250e6)


# pump duty

def test_gated_white_noise_scales_with_duty():
    white = np.full(4, 3e-22)
    assert np.allclose(edges.gated(white, 0.012, 3e-22), 0.012 * 3e-22)
    assert np.allclose(edges.gated(white, 1.0, 3e-22), white)

    # Slow noise passes as the square of the duty, so duty and 1 - duty are not the same
    slow = np.array([1e-18, 1e-20])
    assert edges.gated(slow, 0.25, 0.0)[0] == pytest.approx(0.0625e-18)
    assert edges.gated(slow, 0.75, 0.0)[0] == pytest.approx(0.5625e-18)


def test_gated_refuses_bad_inputs():
    with pytest.raises(ValueError, match="outside"):
        edges.gated(np.ones(3), 1.5, 1.0)
    with pytest.raises(ValueError, match="negative"):
        edges.gated(-np.ones(3), 0.5, 1.0)
    with pytest.raises(ValueError, match="not a number"):
        edges.gated(np.ones(3), "half", 1.0)


def test_on_time_takes_the_longer_pulse_in_either_order():
    assert edges.on_time(40 * PS, 49 * PS) == pytest.approx(49 * PS)
    assert edges.on_time(49 * PS, 40 * PS) == pytest.approx(49 * PS)
    with pytest.raises(ValueError, match="not positive"):
        edges.on_time(0.0, 40 * PS)
    with pytest.raises(ValueError, match="not a number"):
        edges.on_time(None, 40 * PS)


# decks

def test_hold_deck_holds_every_net_and_senses_one(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = edges.hold_deck("xdut a y vdd 0 pair", {"a": 0.1, "y": 0.3325, "xdut.link": 0.6}, "y", "hold test")
    assert "vsense y 0 dc 0.332500" in deck
    assert deck.count(" 0 dc ") == 3
    assert "hcurrent current 0 vsense 1" in deck
    assert ".noise v(current) vsupply" in deck
    with pytest.raises(ValueError, match="no voltage"):
        edges.hold_deck("xdut a y vdd 0 pair", {"a": 0.1}, "y", "hold test")
