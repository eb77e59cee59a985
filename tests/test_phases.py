"""Phase spacing and mismatch tests"""

import numpy as np
import pytest

from durix import measure, mismatch

PS = 1e-12
PERIOD = 250 * PS


def ideal_edges(cycles=6, period=PERIOD, phases=8, offset=10 * PS):
    """Rising edges of evenly spaced phases, one list per phase."""
    return [offset + np.arange(cycles) * period + phase * period / phases for phase in range(phases)]


# phase_spacing_errors

def test_even_phases_have_no_spacing_error():
    errors = measure.phase_spacing_errors(ideal_edges(), 4)
    assert errors.shape == (8,)
    assert np.max(np.abs(errors)) < 1e-6 * PS


def test_one_late_phase_gives_plus_and_minus_its_delay():
    edges = ideal_edges()
    edges[3] = edges[3] + 2 * PS
    errors = measure.phase_spacing_errors(edges, 4)

    # PH2 to PH3 grows by 2 ps and PH3 to PH4 shrinks by as much
    expected = np.zeros(8)
    expected[2], expected[3] = 2 * PS, -2 * PS
    assert errors == pytest.approx(expected, abs=1e-6 * PS)


def test_late_ph7_shows_in_the_closing_spacing():
    edges = ideal_edges()
    edges[7] = edges[7] + 1.5 * PS
    errors = measure.phase_spacing_errors(edges, 4)
    assert errors[6] == pytest.approx(1.5 * PS, abs=1e-6 * PS)
    assert errors[7] == pytest.approx(-1.5 * PS, abs=1e-6 * PS)


def test_spacing_is_against_the_measured_period():
    edges = ideal_edges(period=270 * PS)
    edges[5] = edges[5] - 1 * PS
    errors = measure.phase_spacing_errors(edges, 3)
    assert errors[4] == pytest.approx(-1 * PS, abs=1e-6 * PS)
    assert errors[5] == pytest.approx(1 * PS, abs=1e-6 * PS)


def test_errors_are_averaged_over_cycles():
    edges = ideal_edges()

    # Late by 4 ps in the first of two cycles only
    edges[1] = edges[1].copy()
    edges[1][0] += 4 * PS
    errors = measure.phase_spacing_errors(edges, 2)
    assert errors[0] == pytest.approx(2 * PS, abs=1e-6 * PS)
    assert errors[1] == pytest.approx(-2 * PS, abs=1e-6 * PS)


def test_swapped_phases_are_caught():
    edges = ideal_edges()
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(ValueError, match="out of order"):
        measure.phase_spacing_errors(edges, 4)


def test_phases_at_twice_the_spacing_are_caught():
    edges = [10 * PS + np.arange(6) * PERIOD + phase * PERIOD / 4 for phase in range(8)]
    with pytest.raises(ValueError):
        measure.phase_spacing_errors(edges, 4)


def test_a_missing_edge_is_caught():
    edges = ideal_edges()
    edges[4] = np.delete(edges[4], 1)
    with pytest.raises(ValueError):
        measure.phase_spacing_errors(edges, 4)


@pytest.mark.parametrize("edges, cycles", [
    (None, 4),
    ([], 4),
    ([np.arange(6) * PERIOD], 4),
    (ideal_edges()[:7] + [[]], 4),
    (ideal_edges()[:7] + [[np.nan] * 6], 4),
    (ideal_edges()[:7] + [["a", "b"]], 4),
    (ideal_edges()[:7] + [ideal_edges()[7][::-1]], 4),
    (ideal_edges(cycles=3), 4),
    (ideal_edges(), 0),
    (ideal_edges(), 2.0),
])
def test_garbled_edges_fail(edges, cycles):
    with pytest.raises(ValueError):
        measure.phase_spacing_errors(edges, cycles)


# spacing_statistics

def test_statistics_of_known_seeds():
    # Spacing 0 has mean 1 and sigma 1, spacing 1 mean -0.5 and sigma 0
    table = np.array([[0.0, -0.5], [2.0, -0.5], [1.0, -0.5]]) * PS
    worst, systematic, sigma = measure.spacing_statistics(table)
    assert worst == pytest.approx(4 * PS)
    assert systematic == pytest.approx(1 * PS)
    assert sigma == pytest.approx(1 * PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_spacing_is_picked_in_either_order(order):
    # A large mean on one spacing against a large sigma on the other
    first = np.array([3.0, 3.0, 3.0, 3.0])
    second = np.array([-1.0, 1.0, -1.0, 1.0])
    table = np.c_[first, second][:, list(order)] * PS
    worst, systematic, sigma = measure.spacing_statistics(table)
    assert worst == pytest.approx(3 * np.std(second, ddof=1) * PS)
    assert systematic == pytest.approx(3 * PS)
    assert sigma == pytest.approx(np.std(second, ddof=1) * PS)


def test_a_negative_mean_counts_by_its_size():
    table = np.array([[-2.0, 0.5], [-2.0, 0.5]]) * PS
    assert measure.spacing_statistics(table)[0] == pytest.approx(2 * PS)


@pytest.mark.parametrize("errors", [None, [], [[1.0, 2.0]], [1.0, 2.0], [[1.0, np.inf], [1.0, 2.0]], [["x"], ["y"]]])
def test_garbled_statistics_fail(errors):
    with pytest.raises(ValueError):
        measure.spacing_statistics(errors)


# mismatch

CELLS = """
.subckt inv A Y VDD VSS
NM1 Y A VDD VDD pmos_lvt l=20n nfin=4
NM2 Y A VSS VSS nmos_lvt l=20n
+ nfin=1
Cwire_y Y VSS {wire}
.ends inv
.subckt pair A Y VDD VSS
x1 A mid VDD VSS inv
x2 mid Y VDD VSS inv
.ends pair
"""


def test_every_instance_gets_its_own_copy():
    library = mismatch.subcircuits(CELLS)
    text, shifts = mismatch.vary(library, ["xa in out vdd 0 pair", "xb out in2 vdd 0 inv"], seed=3)
    assert sorted(shifts) == ["xa.x1.nm1", "xa.x1.nm2", "xa.x2.nm1", "xa.x2.nm2", "xb.nm1", "xb.nm2"]
    assert ".subckt inv__xa_x1 A Y VDD VSS" in text
    assert ".subckt inv__xa_x2 A Y VDD VSS" in text
    assert "xb out in2 vdd 0 inv__xb" in text
    assert len({value for value, _ in shifts.values()}) == 6


def test_delvtrand_is_the_negated_shift():
    library = mismatch.subcircuits(CELLS)
    text, shifts = mismatch.vary(library, ["xb in out vdd 0 inv"], seed=5)
    for line in text.split("\n"):
        if line.lower().startswith("nm"):
            written = float(line.split("delvtrand=")[1])
            assert written == pytest.approx(-shifts["xb." + line.split()[0].lower()][0], rel=1e-5)


def test_sigma_falls_with_the_root_of_the_fins():
    library = mismatch.subcircuits(CELLS)
    values = {1: [], 4: []}
    for seed in range(400):
        _, shifts = mismatch.vary(library, ["xb in out vdd 0 inv"], seed=seed)
        for value, fins in shifts.values():
            values[fins].append(value)
    assert np.std(values[1]) == pytest.approx(0.015, rel=0.1)
    assert np.std(values[4]) == pytest.approx(0.0075, rel=0.1)


def test_a_seed_repeats_and_none_is_nominal():
    library = mismatch.subcircuits(CELLS)
    assert mismatch.vary(library, ["xa in out vdd 0 pair"], seed=7) == mismatch.vary(library, ["xa in out vdd 0 pair"], seed=7)
    _, shifts = mismatch.vary(library, ["xa in out vdd 0 pair"], seed=None)
    assert all(value == 0 for value, _ in shifts.values())


def test_only_keeps_the_other_draws():
    library = mismatch.subcircuits(CELLS)
    _, every = mismatch.vary(library, ["xa in out vdd 0 pair"], seed=9)
    _, some = mismatch.vary(library, ["xa in out vdd 0 pair"], seed=9, only=r"\.x2\.")
    for path, (value, _) in some.items():
        assert value == (every[path][0] if ".x2." in path else 0.0)


@pytest.mark.parametrize("cells, top", [
    (CELLS, ["xa in out vdd 0 missing"]),
    (CELLS.replace("nfin=4", ""), ["xb in out vdd 0 inv"]),
    (CELLS.replace("nfin=4", "nfin=two"), ["xb in out vdd 0 inv"]),
    (CELLS.replace("nfin=4", "nfin=0"), ["xb in out vdd 0 inv"]),
])
def test_a_bad_netlist_fails(cells, top):
    with pytest.raises(ValueError):
        mismatch.vary(mismatch.subcircuits(cells), top, seed=1)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        mismatch.subcircuits(".subckt inv A Y\nNM1 Y A 0 0 nmos_lvt nfin=1\n")
