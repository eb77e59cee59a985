"""Ring sensitivity run tests."""

import numpy as np
import pytest

from durix import noise, sensitivity, sim

PS = 1e-12
PERIOD = 250 * PS


def noise_table(gate=0.0):
    """A .noise table of two devices over three frequencies, as wrdata writes it with repeated names."""
    frequency = np.array([1e3, 1e6, 1e9])
    flicker = np.array([3e-12, 3e-13, 3e-15])
    thermal = np.full(3, 4e-13)
    other = np.full(3, 1e-13)
    first = np.sqrt(flicker ** 2 + 2 * thermal ** 2 + gate ** 2)
    columns = {
        "frequency": [frequency, frequency],
        "onoise_n.xring.xstage1.nm1": [first],
        "onoise_n.xring.xstage1.nm1_1overf": [flicker],
        "onoise_n.xring.xstage1.nm1_id": [thermal, thermal],
        "onoise_n.xring.xstage1.nm1_igd": [np.full(3, gate), np.zeros(3)],
        "onoise_rtune": [other],
        "onoise_rtune_thermal": [other],
        "onoise_spectrum": [np.sqrt(first ** 2 + other ** 2)],
    }
    names = [name for name, values in columns.items() for _ in values]
    table = np.column_stack([value for values in columns.values() for value in values])
    return names, table


def test_device_noise_sorts_generators():
    frequency, devices = sensitivity.device_noise(*noise_table())
    total, flicker, gate = devices["n.xring.xstage1.nm1"]
    assert np.allclose(frequency, [1e3, 1e6, 1e9])
    assert set(devices) == {"n.xring.xstage1.nm1", "rtune"}

    # Both columns named id count, so the thermal part is twice one of them
    assert np.allclose(total ** 2, [3e-12 ** 2 + 2 * 4e-13 ** 2, 3e-13 ** 2 + 2 * 4e-13 ** 2, 3e-15 ** 2 + 2 * 4e-13 ** 2])
    assert np.allclose(flicker, [3e-12, 3e-13, 3e-15])
    assert np.allclose(gate, 0)


def test_device_noise_sets_gate_shot_noise_apart():
    _, devices = sensitivity.device_noise(*noise_table(gate=1e-6))
    total, _, gate = devices["n.xring.xstage1.nm1"]
    assert np.allclose(gate, 1e-6)
    assert np.all(total < 4e-12)


def test_device_noise_refuses_garbled_tables():
    names, table = noise_table()

    # A generator that does not add up to its device
    broken = table.copy()
    broken[:, names.index("onoise_n.xring.xstage1.nm1_1overf")] *= 2
    with pytest.raises(sim.SimulationError, match="do not add up to its noise"):
        sensitivity.device_noise(names, broken)

    # A device missing from the output sum
    short = table.copy()
    short[:, names.index("onoise_spectrum")] *= 1.1
    with pytest.raises(sim.SimulationError, match="output noise"):
        sensitivity.device_noise(names, short)

    # No output column
    with pytest.raises(sim.SimulationError, match="onoise_spectrum"):
        sensitivity.device_noise(names[:-1], table[:, :-1])


def test_read_columns_keeps_repeated_names(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency onoise_a_id onoise_a_id\n 1e3 1 2\n 1e4 3 4\n")
    names, table = sensitivity.read_columns(path)
    assert names == ["frequency", "onoise_a_id", "onoise_a_id"]
    assert np.allclose(table[:, 2], [2, 4])
    path.write_text(" frequency onoise_a_id\n 1e3 1 2\n")
    with pytest.raises(sim.SimulationError, match="columns"):
        sensitivity.read_columns(path)


def test_cycle_finds_each_node_lag():
    time = np.arange(0, 3e-9, 0.5 * PS)
    nodes = [0.35 + 0.35 * np.sin(2 * np.pi * (time / PERIOD - node / 8)) for node in range(8)]
    start, lags, voltages = sensitivity.cycle(time, nodes, 0.7, 2.5e-9, PERIOD, points=8)

    # Node k rises k eighths of a period after n0, and n0 sits at mid-rail at the start of the cycle
    assert start == pytest.approx(2.0e-9, abs=0.01 * PS)
    assert np.allclose(lags, np.arange(8) / 8, atol=1e-4)
    assert voltages.shape == (8, 8)
    assert voltages[0, 0] == pytest.approx(0.35, abs=1e-3)
    assert voltages[2, 0] == pytest.approx(0.7, abs=1e-3)
    assert voltages[2, 2] == pytest.approx(0.35, abs=1e-3)


def test_cycle_needs_a_whole_cycle_before_the_kick():
    time = np.arange(0, 1e-9, 0.5 * PS)
    nodes = [0.35 + 0.35 * np.sin(2 * np.pi * (time / PERIOD - node / 8)) for node in range(8)]
    with pytest.raises(sim.SimulationError, match="whole cycle"):
        sensitivity.cycle(time, nodes, 0.7, 0.3e-9, PERIOD)


def test_kick_source_puts_the_charge_in():
    text = sensitivity.kick_source([1e-9, 2e-9])
    assert text.startswith("ikick 0 xring.n0 pwl(")
    values = [float(value) for value in text[text.index("(") + 1:-1].split()]
    times, amps = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(amps, times) == pytest.approx(2 * sensitivity.CHARGE, rel=1e-9)


def test_group_sorts_ring_bias_and_bench():
    assert sensitivity.group("n.xring.xstage3.nm2") == "stages"
    assert sensitivity.group("n.xring.xvtoi.nm6") == "vtoi"
    assert sensitivity.group("n.xring.xtap4.nm1") == "loads"
    assert sensitivity.group("r.xbias.r2") == "bias"
    assert sensitivity.group("rtune") == "bench"


def test_ring_run_picks_its_groups():
    frequency = np.array([1e4, 1e6])
    devices = ["n.xring.xstage1.nm1", "r.xbias.r2", "rtune"]
    baseband = np.array([[[1.0, 1.0], [2.0, 2.0], [4.0, 4.0]]] * 2)
    carrier = np.zeros((2, 3))
    isf = noise.Sensitivity(np.array([0.0, 0.5]), np.ones(2), 250 * PS, 0.0)
    ring = sensitivity.RingRun(10, 0.3, 2e9, isf, 1e-3, 1e-3, frequency, devices, baseband, carrier)
    assert ring.carrier_hz == pytest.approx(4e9)
    assert ring.chosen(["stages"]) == [0]
    stages = ring.psd(["stages"])[0]
    bias = ring.psd(["bias"])[0]
    assert np.allclose(bias, 4 * stages)
    with pytest.raises(sim.SimulationError, match="no device"):
        ring.psd(["banks"])


CELLS = """
.subckt stage INP OUTP VBP VDD VSS
NM1 vp VBP VDD VDD pmos_lvt l=40n nfin=96
NM2 OUTP INP vp VDD pmos_slvt l=20n nfin=16
NM3 OUTP INP VSS VSS nmos_slvt l=20n nfin=16
NM4 VDD VBP spare VSS nmos_lvt l=40n nfin=2
.ends stage
.subckt nosupply A B
R1 A B 1k
.ends nosupply
"""


def test_supply_devices_finds_every_channel_on_vdd():
    from durix import edges
    library = edges.subcircuits(CELLS)
    assert sensitivity.supply_devices(library, "stage", "xring.xstage2") == ["n.xring.xstage2.nm1",
                                                                              "n.xring.xstage2.nm4"]
    with pytest.raises(ValueError, match="lacks"):
        sensitivity.supply_devices(library, "vtoi", "xring.xvtoi")
    with pytest.raises(ValueError, match="no VDD port"):
        sensitivity.supply_devices(library, "nosupply", "xa")
