"""Tuning window tests."""

import numpy as np
import pytest

from durix import sim, tuning

# process, temperature, supply, rscale and cscale
POINTS = {"tt": ("tt", 25, 0.7, 1.0), "ss": ("ss", 125, 0.665, 1.2), "ff": ("ff", -40, 0.735, 0.8),
          "ss_cold": ("ss", -40, 0.665, 1.2), "ff_hot": ("ff", 125, 0.665, 0.8), "tt_cold": ("tt", -40, 0.7, 1.0),
          "tt_slow_passives": ("tt", 25, 0.7, 1.2), "tt_low": ("tt", 25, 0.665, 1.0), "ss_warm": ("ss", 25, 0.665, 1.2),
          "ff_fast": ("ff", -40, 0.735, 0.8)}


def at(monkeypatch, name):
    process, temp, vdd, scale = POINTS[name]
    for key, value in {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": str(vdd),
                       "SIGNOFF_TEMP": str(temp), "SIGNOFF_RSCALE": str(scale), "SIGNOFF_CSCALE": str(scale)}.items():
        monkeypatch.setenv(key, value)


KELVIN = 273.15


@pytest.mark.parametrize("name, slow", [
    ("tt", 1.0), ("ss", 0.8), ("ff", 1.0),
    ("ff_hot", 0.8 * 0.665 / 0.735),
    ("ss_cold", 0.8 * (KELVIN - 40) / (KELVIN + 125)),
    ("tt_cold", (KELVIN - 40) / (KELVIN + 25)),
    ("tt_slow_passives", 1 / 1.2 ** 2),
    ("tt_low", 0.665 / 0.7),
    ("ss_warm", 0.8 * (KELVIN + 25) / (KELVIN + 125)),
])
def test_guess_scales_the_typical_band_line(monkeypatch, name, slow):
    print(f"guessing band 8 at the window's bottom at {name}")
    at(monkeypatch, name)
    typical = (1.5 + 0.32 * 8 - 3.6 * 0.13) * 1e9
    assert tuning.guess_hz(8, -0.13) == pytest.approx(slow * typical)


def test_the_guess_lies_below_each_band_read_at_the_corners():
    print("comparing the guess with the oscillator bench's tables at tt, 25 and -40 C")
    # band 0, 8 and 15 at the window's bottom, VMID and top, in GHz (oscillator bench, schematic)
    read = {"tt": {0: (1.208, 1.486, 1.882), 8: (3.110, 3.527, 3.973), 15: (4.592, 5.177, 5.802)},
            "tt_cold": {0: (1.085, 1.360, 1.850), 8: (2.812, 3.284, 3.807), 15: (4.196, 4.881, 5.625)}}
    for name, bands in read.items():
        speed = 1.0 if name == "tt" else (KELVIN - 40) / (KELVIN + 25)
        for band, hertz in bands.items():
            for offset, ghz in zip((-0.13, 0.0, 0.13), hertz):
                guess = speed * (1.5 + 0.32 * band + 3.6 * offset)
                # A window holds two periods of the ring while it runs above 0.72 of the guess
                assert ghz > 0.72 * guess, (name, band, offset)


def test_schedule_waits_the_settling_time_before_each_later_window(monkeypatch):
    print("three points with the band run's wait and with 1 ns")
    at(monkeypatch, "ss")
    points = [(8, -0.02), (8, 0.0), (8, 0.02)]
    for settle in (tuning.SETTLE, 1e-9):
        segments = tuning.schedule(points, settle=settle)
        assert segments[0][3] - segments[0][2] == pytest.approx(tuning.FIRST_SETTLE)
        for before, after in zip(segments, segments[1:]):
            assert after[2] == pytest.approx(before[4])
            assert after[3] - after[2] == pytest.approx(settle)


def test_cold_ss_windows_are_longer_in_every_segment(monkeypatch):
    print("scheduling the same points at ss hot and cold")
    points = [(band, offset) for band in (15, 8, 0) for offset in (-0.13, 0.0, 0.13)]
    at(monkeypatch, "ss")
    hot = tuning.schedule(points)
    at(monkeypatch, "ss_cold")
    cold = tuning.schedule(points)
    ratio = (KELVIN + 125) / (KELVIN - 40)
    for (_, _, _, begin_hot, end_hot), (_, _, _, begin_cold, end_cold) in zip(hot, cold):
        assert end_cold - begin_cold == pytest.approx((end_hot - begin_hot) * ratio)


def test_a_faster_point_never_shortens_the_windows(monkeypatch):
    print("fast devices, cold chip, high supply and small passives at ff")
    at(monkeypatch, "ff_fast")
    monkeypatch.setenv("SIGNOFF_RSCALE", "0.8")
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.8")
    assert tuning.speed() == pytest.approx(1.0)
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")
    assert tuning.speed() == pytest.approx(1.0)


@pytest.mark.parametrize("missing", ["SIGNOFF_PROCESS", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_TEMP"])
def test_guess_needs_the_point(monkeypatch, missing):
    print(f"guessing without {missing}")
    at(monkeypatch, "tt")
    monkeypatch.delenv(missing)
    with pytest.raises(sim.SimulationError):
        tuning.guess_hz(8, 0.0)


def test_guess_refuses_an_unknown_process(monkeypatch):
    print("guessing at process sf")
    at(monkeypatch, "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(sim.SimulationError, match="sf"):
        tuning.guess_hz(8, 0.0)


GHZ = 1e9
NS = 1e-9


def square(time, hertz):
    return np.where(np.sin(2 * np.pi * hertz * time + 0.3) >= 0, 0.7, 0.0)


def segments(*windows):
    return [(band, offset, 0.0, begin, end) for band, offset, begin, end in windows]


@pytest.fixture
def typical(monkeypatch):
    at(monkeypatch, "tt")


# window_frequencies

def test_window_frequencies_reads_each_window():
    time = np.arange(0, 4 * NS, 0.2e-12)
    ph0 = np.where(time < 2 * NS, square(time, 3 * GHZ), square(time, 5 * GHZ))
    found = tuning.window_frequencies(time, ph0, 0.35, segments((15, 0.0, 0.1 * NS, 1.9 * NS),
                                                                  (15, 0.13, 2.1 * NS, 3.9 * NS)))
    assert found[(15, 0.0)] == pytest.approx(3 * GHZ, rel=2e-3)
    assert found[(15, 0.13)] == pytest.approx(5 * GHZ, rel=2e-3)


def test_window_frequencies_drops_repeated_time_points():
    time = np.arange(0, 2 * NS, 0.2e-12)
    time = np.insert(time, 1000, time[1000])
    found = tuning.window_frequencies(time, square(time, 4 * GHZ), 0.35, segments((3, 0.0, 0.0, 1.9 * NS)))
    assert found[(3, 0.0)] == pytest.approx(4 * GHZ, rel=2e-3)


def test_window_frequencies_short_window_gives_none_or_fails():
    time = np.arange(0, 4 * NS, 0.2e-12)
    ph0 = square(time, 1 * GHZ)
    windows = segments((15, -0.13, 0.1 * NS, 1.2 * NS), (14, 0.0, 0.0, 3.9 * NS))
    found = tuning.window_frequencies(time, ph0, 0.35, windows, short_ok=True)
    assert found[(15, -0.13)] is None
    assert found[(14, 0.0)] == pytest.approx(1 * GHZ, rel=2e-3)
    with pytest.raises(ValueError, match="band 15 at VMID-0.130 V"):
        tuning.window_frequencies(time, ph0, 0.35, windows)


def test_window_frequencies_fails_on_missing_or_garbled_input():
    time = np.arange(0, 2 * NS, 0.2e-12)
    ph0 = square(time, 4 * GHZ)
    window = segments((3, 0.0, 0.0, 1.9 * NS))
    with pytest.raises(ValueError):
        tuning.window_frequencies(None, ph0, 0.35, window)
    with pytest.raises(ValueError):
        tuning.window_frequencies(time, ph0[:-5], 0.35, window)
    with pytest.raises(ValueError):
        tuning.window_frequencies(time, np.where(time > NS, np.nan, ph0), 0.35, window)
    with pytest.raises(ValueError):
        tuning.window_frequencies(time, ph0, 0.35, [])


# schedule

def test_schedule_lengthens_windows_by_the_count_of_periods(typical):
    short = tuning.schedule([(15, -0.13), (15, 0.13)])
    long = tuning.schedule([(15, -0.13), (15, 0.13)], periods=8)
    for first, second in zip(short, long):
        assert (second[4] - second[3]) / (first[4] - first[3]) == pytest.approx(8.5 / 2.5)
    assert long[1][2] == pytest.approx(long[0][4])
    with pytest.raises(ValueError):
        tuning.schedule([(15, 0.0)], periods=0)


def test_curves_reports_a_failed_window_as_a_simulation_error(typical, monkeypatch):
    def flat(text, stem, vectors, minutes=30):
        time = np.arange(0, 40 * NS, 1e-12)
        return {"time": time, "v(ph0)": np.zeros_like(time), "v(vdd)": np.full_like(time, 0.7)}
    monkeypatch.setattr(sim, "deck", lambda body, title, levels=(): body)
    monkeypatch.setattr(sim, "run", flat)
    with pytest.raises(sim.SimulationError, match="band 15 at VMID"):
        tuning.curves([(15, 0.0)])
    assert tuning.curves([(15, 0.0)], short_ok=True) == {(15, 0.0): None}


# retry of short windows

def test_curves_measures_short_points_again_over_more_periods(typical, monkeypatch):
    calls = []

    def slow(points, step, stem, periods, temp=None, vdd=None, settle=None):
        calls.append((list(points), periods, stem))
        return {point: (None if periods < 32 and point[0] == 0 or periods < 8 and point[0] == 1 else 1.5 * GHZ)
                for point in points}
    monkeypatch.setattr(tuning, "windows", slow)
    print("two points short in the first run, one of them still short over 8 periods")
    table = tuning.curves([(0, -0.13), (1, -0.13), (15, 0.13)], stem="bands")
    assert table == {(0, -0.13): 1.5 * GHZ, (1, -0.13): 1.5 * GHZ, (15, 0.13): 1.5 * GHZ}
    assert calls == [([(0, -0.13), (1, -0.13), (15, 0.13)], 2, "bands"), ([(0, -0.13), (1, -0.13)], 8, "bands_long0"),
                     ([(0, -0.13)], 32, "bands_long1")]


def test_curves_fails_on_a_point_short_over_the_longest_windows(typical, monkeypatch):
    print("a point that stays short over 32 periods")
    monkeypatch.setattr(tuning, "windows", lambda points, step, stem, periods, temp=None, vdd=None, settle=None:
                        {point: (None if point == (0, -0.13) else GHZ) for point in points})
    with pytest.raises(sim.SimulationError, match="band 0 at VMID-0.130 V gave too few edges over 32 periods"):
        tuning.curves([(0, -0.13), (8, 0.0)])


def test_curves_with_short_ok_returns_the_short_points_without_a_retry(typical, monkeypatch):
    print("a short point under short_ok")
    monkeypatch.setattr(tuning, "windows", lambda points, *args, **options: {point: None for point in points})
    assert tuning.curves([(0, -0.13)], short_ok=True) == {(0, -0.13): None}


def test_curves_keeps_the_supply_in_each_retry(typical, monkeypatch):
    supplies = []

    def fake(points, step, stem, periods, temp=None, vdd=None, settle=None):
        supplies.append(vdd)
        return {point: (GHZ if periods > 2 else None) for point in points}
    monkeypatch.setattr(tuning, "windows", fake)
    print("a short point at 0.71 V")
    tuning.curves([(10, 0.0)], vdd=0.71)
    assert supplies == [0.71, 0.71]


# supply override

def test_testbench_sets_the_supply_before_the_fixture(typical):
    print("a tuning deck at 0.69 V and one at the corner's supply")
    segments = tuning.schedule([(10, 0.0)])
    lines = tuning.testbench(segments, 2e-12, vdd=0.69).splitlines()
    assert lines[0] == ".param vdd=0.690000"
    assert lines.index(".param vdd=0.690000") < lines.index("vsup vdd 0 {vdd}")
    assert ".param" not in tuning.testbench(segments, 2e-12)


# window_offset

@pytest.mark.parametrize("target, offset", [(4.12e9, 0.04), (3.94e9, -0.02), (4.0e9, 0.0)])
def test_window_offset_solves_a_straight_band(target, offset):
    print(f"a 3 GHz/V band centred on 4.0 GHz, aimed at {target / 1e9} GHz")
    hertz = [4.0e9 + 3.0e9 * end for end in (-0.13, 0.0, 0.13)]
    found, gain = tuning.window_offset(hertz, target)
    assert found == pytest.approx(offset, abs=1e-9)
    assert gain == pytest.approx(3.0e9)


def test_window_offset_follows_a_bent_band():
    print("a band whose gain doubles across the window")
    ends = np.array([-0.13, 0.0, 0.13])
    hertz = 4.0e9 + 3.0e9 * ends + 5.0e9 * ends ** 2
    found, gain = tuning.window_offset(hertz, 4.2e9)
    assert 4.0e9 + 3.0e9 * found + 5.0e9 * found ** 2 == pytest.approx(4.2e9)
    assert gain == pytest.approx(3.0e9 + 10.0e9 * found)


def test_window_offset_clips_to_the_window_and_gives_up_beyond_twice_it():
    print("targets just beyond the window and far beyond it")
    hertz = [4.0e9 + 3.0e9 * end for end in (-0.13, 0.0, 0.13)]
    assert tuning.window_offset(hertz, 4.0e9 + 3.0e9 * 0.2)[0] == pytest.approx(0.13)
    assert tuning.window_offset(hertz, 4.0e9 - 3.0e9 * 0.2)[0] == pytest.approx(-0.13)
    assert tuning.window_offset(hertz, 6.0e9) == (None, None)


@pytest.mark.parametrize("hertz", [None, [4.0e9, 4.1e9], [4.0e9, float("nan"), 4.2e9], [4e9, 4.1e9, 4.2e9, 4.3e9]])
def test_window_offset_fails_on_missing_or_garbled_input(hertz):
    print(f"band frequencies {hertz}")
    with pytest.raises(ValueError):
        tuning.window_offset(hertz, 4.0e9)


# HOLD and the V-to-I's reference filter

def test_fixture_holds_hold_low_unless_asked_and_wires_it_to_the_ring():
    print("fixtures with HOLD low and high")
    bands = ["0"] * tuning.BITS
    for hold, level in ((False, "0"), (True, "vdd")):
        lines = tuning.fixture("dc 0.35", bands, hold=hold)
        assert f"rhold {level} hold 1k" in lines
        ring = [line for line in lines if line.startswith("xring ")]
        assert len(ring) == 1 and " ivtoi hold ph_en " in ring[0]


def test_bias_state_gives_the_filtered_gate_against_vdd(typical, monkeypatch):
    print("bias state from a stand-in operating point")
    data = {"v(xbias.ctat)": np.array([0.25]), "v(xbias.cdrain)": np.array([0.5]),
            "v(xbias.cpmos)": np.array([0.4]), "v(ivtoi)": np.array([0.36])}
    monkeypatch.setattr(sim, "deck", lambda body, title, levels=(): body)
    monkeypatch.setattr(sim, "run", lambda text, stem, vectors: {name: data[name] for name in vectors})
    tuning.bias_state.cache_clear()
    try:
        state = tuning.bias_state("xdut.")
    finally:
        tuning.bias_state.cache_clear()
    assert state["xdut.xbias.ctat"] == pytest.approx(0.25)
    assert state["xdut.xring.xvtoi.quiet"] == pytest.approx(0.36 - 0.7)


def test_bias_state_fails_without_the_diode_voltage(typical, monkeypatch):
    print("bias state from a run that lacks v(ivtoi)")
    data = {"v(xbias.ctat)": np.array([0.25]), "v(xbias.cdrain)": np.array([0.5]), "v(xbias.cpmos)": np.array([0.4])}
    monkeypatch.setattr(sim, "deck", lambda body, title, levels=(): body)
    monkeypatch.setattr(sim, "run", lambda text, stem, vectors: {name: data[name] for name in vectors})
    tuning.bias_state.cache_clear()
    try:
        with pytest.raises(KeyError):
            tuning.bias_state()
    finally:
        tuning.bias_state.cache_clear()


DECK = "\n".join(["* loop", "vsup vdd 0 PWL(0 0 1.000e-10 {vdd})",
                   ".ic v(xdut.vctrl)=0.351 v(xdut.xring.xvtoi.quiet)=-0.362348 v(xdut.vmid)=0.35",
                   ".save v(fb)", ".tran 2.000e-12 2.440000e-07 0 2.000e-12", ".end", ""])


def test_filter_preset_moves_the_gate_by_what_the_ramp_put_on_it(typical, monkeypatch):
    print("filtered gate preset from a stand-in ramp run")
    runs = []

    def run(text, stem, vectors):
        runs.append((text, stem, vectors))
        return {"v(xdut.xring.xvtoi.quiet)": np.array([0.0, 0.337152])}
    monkeypatch.setattr(sim, "run", run)
    text = tuning.filter_preset(DECK, "loop_ramp", 100e-12, "xdut.")

    # The gate lands 0.5 mV under 0.337652 V, its operating point, so its preset rises by 0.5 mV
    assert "v(xdut.xring.xvtoi.quiet)=-0.361848 " in text
    assert text.replace("-0.361848", "-0.362348") == DECK
    short, stem, vectors = runs[0]
    assert stem == "loop_ramp" and vectors == ["v(xdut.xring.xvtoi.quiet)"]
    assert ".tran 2.000e-12 1.100000e-09 0 2.000e-12" in short and ".save" not in short


def test_filter_preset_lowers_the_gate_when_it_lands_high(typical, monkeypatch):
    print("filtered gate preset when the ramp leaves it high")
    monkeypatch.setattr(sim, "run", lambda text, stem, vectors: {"v(xring.xvtoi.quiet)": np.array([0.337852])})
    text = tuning.filter_preset(DECK.replace("xdut.", ""), "ramp", 100e-12)
    assert "v(xring.xvtoi.quiet)=-0.362548 " in text


@pytest.mark.parametrize("deck", [DECK.replace("xdut.xring.xvtoi.quiet", "xdut.other"),
                                  DECK.replace(".tran 2.000e-12 2.440000e-07 0 2.000e-12", "")])
def test_filter_preset_fails_without_the_preset_or_the_run(typical, deck, monkeypatch):
    monkeypatch.setattr(sim, "run", lambda text, stem, vectors: pytest.fail("no run may start"))
    with pytest.raises(sim.SimulationError):
        tuning.filter_preset(deck, "loop_ramp", 100e-12, "xdut.")


def test_filter_preset_fails_on_a_run_without_the_gate(typical, monkeypatch):
    monkeypatch.setattr(sim, "run", lambda text, stem, vectors: {"v(xdut.ivtoi)": np.array([0.3379])})
    with pytest.raises(KeyError):
        tuning.filter_preset(DECK, "loop_ramp", 100e-12, "xdut.")


def test_tuning_runs_close_the_filter_bypass(typical):
    print("a tuning deck holds HOLD high")
    lines = tuning.testbench(tuning.schedule([(10, 0.0)]), 2e-12).splitlines()
    assert "rhold vdd hold 1k" in lines and "rhold 0 hold 1k" not in lines


def test_tuning_runs_guide_the_filtered_gate(typical):
    print("a tuning deck gives the V-to-I's diode and filtered gate a nodeset")
    text = tuning.testbench(tuning.schedule([(10, 0.0)]), 2e-12)
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodeset) == 1 and "v(xring.xvtoi.quiet)={0.5*vdd}" in nodeset[0] and "v(xbias.ctat)" in nodeset[0]


def test_ring_nodeset_sets_the_bypass_gate_from_hold():
    print("ring nodesets with HOLD high and low")
    assert tuning.ring_nodeset(hold=True) == tuning.RING_NODESET + " v(hold)={vdd} v(xring.xvtoi.holdb)=0"
    assert tuning.ring_nodeset(hold=False) == tuning.RING_NODESET + " v(hold)=0 v(xring.xvtoi.holdb)={vdd}"


def test_tuning_runs_guide_the_bypass_gate_low(typical):
    print("a tuning deck, with HOLD high, gives HOLD a nodeset of VDD and holdb one of 0 V")
    text = tuning.testbench(tuning.schedule([(10, 0.0)]), 2e-12)
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [tuning.ring_nodeset(hold=True)] and "rhold vdd hold 1k" in text.splitlines()
