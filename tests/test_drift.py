"""Band drift over temperature tests"""

import math

import pytest

from durix import drift, sim, tuning

GHZ = 1e9
TEMPERATURES = drift.TEMPERATURES
WINDOW = drift.WINDOW


# Band choice

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
@pytest.mark.parametrize("target, band", [(3.4, 1), (3.6, 2), (2.6, 1), (2.4, 0)])
def test_pick_band_takes_the_nearest_centre(order, target, band):
    centres = {index: (2.0, 3.0, 4.0)[index] * GHZ for index in order}
    assert drift.pick_band(centres, target * GHZ) == band


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_pick_band_keeps_the_lower_band_on_a_tie(order):
    centres = {index: (2.0, 3.0, 4.0)[index] * GHZ for index in order}
    assert drift.pick_band(centres, 3.5 * GHZ) == 1


@pytest.mark.parametrize("target, band", [(9.0, 2), (0.5, 0)])
def test_pick_band_outside_every_band_takes_the_end_band(target, band):
    assert drift.pick_band({0: 2.0 * GHZ, 1: 3.0 * GHZ, 2: 4.0 * GHZ}, target * GHZ) == band


@pytest.mark.parametrize("centres", [{}, {0: 2.0 * GHZ, 1: None}, {0: 2.0 * GHZ, 1: math.nan}, {0: 0.0}])
def test_pick_band_needs_every_centre(centres):
    with pytest.raises(ValueError):
        drift.pick_band(centres, 3.0 * GHZ)


# Held range

def linear(at_cold, per_degree):
    return [at_cold + per_degree * (temp + 40) for temp in TEMPERATURES]


def test_held_follows_a_window_that_falls_with_temperature():
    low = linear(3.5 * GHZ, -4e6)
    high = linear(4.5 * GHZ, -4e6)
    assert drift.held(TEMPERATURES, low, high, 4.0 * GHZ, -40.0) == pytest.approx((-40.0, 85.0))
    assert drift.held(TEMPERATURES, low, high, 4.0 * GHZ, 125.0) is None


def test_held_follows_a_window_that_rises_with_temperature():
    low = linear(2.84 * GHZ, 4e6)
    high = linear(3.84 * GHZ, 4e6)
    assert drift.held(TEMPERATURES, low, high, 4.0 * GHZ, 125.0) == pytest.approx((0.0, 125.0))
    assert drift.held(TEMPERATURES, low, high, 4.0 * GHZ, -40.0) is None


def test_held_is_quadratic_in_temperature():
    # The top of the window rises by 2e4 Hz per square degree away from 42.5 C, so it is under the
    # target within 70.71 C of there
    high = [4.1 * GHZ + 2e4 * (temp - 42.5) ** 2 for temp in TEMPERATURES]
    low = [3.0 * GHZ] * 3
    edge = 100 ** 0.5 * 1e3 / 2e4 ** 0.5
    assert drift.held(TEMPERATURES, low, high, 4.2 * GHZ, -40.0) == pytest.approx((-40.0, 42.5 - edge))
    assert drift.held(TEMPERATURES, low, high, 4.2 * GHZ, 125.0) == pytest.approx((42.5 + edge, 125.0))


def test_held_covers_the_range_for_a_target_inside_throughout():
    low, high = [3.6 * GHZ] * 3, [4.4 * GHZ] * 3
    for calibration in drift.CALIBRATIONS:
        assert drift.held(TEMPERATURES, low, high, 4.0 * GHZ, calibration) == (-40.0, 125.0)


@pytest.mark.parametrize("target", [3.0, 5.0])
def test_held_is_none_for_a_target_outside_the_window(target):
    assert drift.held(TEMPERATURES, [3.6 * GHZ] * 3, [4.4 * GHZ] * 3, target * GHZ, -40.0) is None


def test_held_refuses_a_swapped_window():
    with pytest.raises(ValueError, match="not above"):
        drift.held(TEMPERATURES, [4.4 * GHZ] * 3, [3.6 * GHZ] * 3, 4.0 * GHZ, -40.0)


@pytest.mark.parametrize("low, temperatures, calibration", [
    ([3.6 * GHZ, math.nan, 3.6 * GHZ], TEMPERATURES, -40.0),
    ([3.6 * GHZ] * 2, TEMPERATURES, -40.0),
    ([3.6 * GHZ] * 3, (-40.0, -40.0, 125.0), -40.0),
    ([3.6 * GHZ] * 3, TEMPERATURES, 150.0),
])
def test_held_refuses_garbled_input(low, temperatures, calibration):
    with pytest.raises(ValueError):
        drift.held(temperatures, low, [4.4 * GHZ] * 3, 4.0 * GHZ, calibration)


def test_span_of_nothing_held_is_zero():
    assert drift.span(None) == 0.0
    assert drift.span((-40.0, 85.0)) == 125.0


# Whole table

def band_table(bands, drop=None):
    """Bands 500 MHz apart with a 1 GHz window, falling 4 MHz per degree; band 1 is centred on 3.0 GHz at -40 C."""
    table = {}
    for temp in TEMPERATURES:
        table[temp] = {}
        for band in bands:
            centre = (2.5 + 0.5 * band) * GHZ - 4e6 * (temp + 40)
            for offset, shift in ((-WINDOW, -0.5 * GHZ), (0.0, 0.0), (WINDOW, 0.5 * GHZ)):
                table[temp][(band, offset)] = centre + shift
    if drop:
        del table[drop[0]][drop[1]]
    return table


def test_picks_take_each_calibration_own_band():
    table = band_table(range(6))
    assert drift.picks(table, (3.0, 4.0)) == {(3.0, -40.0): 1, (4.0, -40.0): 3, (3.0, 125.0): 2, (4.0, 125.0): 4}


def test_spans_of_a_falling_band_set():
    rows = drift.spans(band_table(range(6)), (3.1,))
    found = {(target, calibration): (band, interval, span) for target, calibration, band, interval, span in rows}

    # Band 1 tops out at 3.5 GHz at -40 C and falls 0.4 GHz by 60 C
    assert found[(3.1, -40.0)][0] == 1
    assert found[(3.1, -40.0)][1] == pytest.approx((-40.0, 60.0))
    assert found[(3.1, -40.0)][2] == pytest.approx(100.0)

    # Band 3 is centred at 3.34 GHz at 125 C, against 2.84 GHz for band 2, and its bottom of 2.84 GHz
    # rises to the target by 60 C
    assert found[(3.1, 125.0)][0] == 3
    assert found[(3.1, 125.0)][1] == pytest.approx((60.0, 125.0))
    assert found[(3.1, 125.0)][2] == pytest.approx(65.0)


def test_spans_of_a_target_outside_every_band_are_zero():
    rows = drift.spans(band_table(range(3)), (9.0,))
    assert [(band, interval, span) for _, _, band, interval, span in rows] == [(2, None, 0.0), (2, None, 0.0)]


def test_spans_need_every_window_end():
    with pytest.raises(ValueError, match="band 1 at VMID\\+0.130 V was not measured at 42.5 C"):
        drift.spans(band_table(range(3), drop=(42.5, (1, WINDOW))), (3.0,))


def test_picks_need_the_centres_at_each_calibration():
    table = band_table(range(3))
    del table[125.0]
    with pytest.raises(ValueError):
        drift.picks(table, (3.0,))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_span_in_either_order(order):
    rows = [(3.0, -40.0, 1, (-40.0, 85.0), 125.0), (4.0, 125.0, 4, (95.0, 125.0), 30.0)][::order]
    assert drift.smallest(rows)[4] == 30.0
    assert drift.smallest(rows)[0] == 4.0


def test_smallest_of_no_span_fails():
    with pytest.raises(ValueError):
        drift.smallest([])


# Temperature of a run

def test_testbench_sets_the_temperature_after_the_header_only_when_asked(monkeypatch):
    for key, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
                       "SIGNOFF_TEMP": "125", "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2"}.items():
        monkeypatch.setenv(key, value)
    segments = tuning.schedule([(8, 0.0)])
    assert ".temp" not in tuning.testbench(segments, 2e-12)
    assert tuning.testbench(segments, 2e-12, -40.0).split("\n")[-1] == ".temp -40"
    assert tuning.testbench(segments, 2e-12, 42.5).split("\n")[-1] == ".temp 42.5"


def test_windows_are_sized_for_the_run_temperature(monkeypatch):
    for key, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
                       "SIGNOFF_TEMP": "125", "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2"}.items():
        monkeypatch.setenv(key, value)
    assert tuning.guess_hz(8, 0.0, -40.0) == pytest.approx(tuning.guess_hz(8, 0.0) * 233.15 / 398.15)
    assert tuning.guess_hz(8, 0.0, 125.0) == pytest.approx(tuning.guess_hz(8, 0.0))


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_check_temperature_passes_its_own_temperature(tmp_path):
    sim.check_temperature(write_log(tmp_path, "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"), -40.0)


@pytest.mark.parametrize("text", ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n",
                                  "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                                  "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n",
                                  "Circuit: * no analysis\n"])
def test_check_temperature_fails_another_or_no_temperature(tmp_path, text):
    with pytest.raises(sim.SimulationError):
        sim.check_temperature(write_log(tmp_path, text), -40.0)


def test_check_temperature_fails_a_missing_log(tmp_path):
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.check_temperature(tmp_path / "none.log", -40.0)


# A 1 kohm resistor with tc1 = 0.01 /K from TNOM = 27 C is 330 ohm at -40 C
TEMPERATURE_DECK = """* Second temperature card
.temp 25
{override}
v1 a 0 1
r1 a 0 1k tc1=0.01
.tran 1n 10n
.end
"""


def test_a_later_temp_card_replaces_the_first(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    data = sim.run(TEMPERATURE_DECK.format(override=".temp -40"), "later", ["i(v1)"])
    assert -data["i(v1)"][-1] == pytest.approx(1 / 330, rel=1e-6)
    sim.check_temperature(tmp_path / "later.log", -40.0)


def test_a_later_options_temp_is_dropped(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    data = sim.run(TEMPERATURE_DECK.format(override=".options temp=-40"), "options", ["i(v1)"])
    assert -data["i(v1)"][-1] == pytest.approx(1 / 980, rel=1e-6)
    with pytest.raises(sim.SimulationError, match="25 C"):
        sim.check_temperature(tmp_path / "options.log", -40.0)
