"""ngspice log checks"""

import pytest

from durix import sim

RESOLVED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.x1#di and vsup#branch

Note: Dynamic gmin stepping completed
Initial Transient Solution
"""


def test_singular_matrix_resolved_by_gmin_stepping_passes():
    assert sim.troubles(RESOLVED) == []


def test_singular_matrix_without_completed_stepping_fails():
    log = RESOLVED.replace("Note: Dynamic gmin stepping completed\n", "")
    assert sim.troubles(log) == ["Warning: singular matrix:  check nodes n.x1#di and vsup#branch"]


def test_singular_matrix_after_the_stepping_fails():
    log = RESOLVED + "Warning: singular matrix:  check nodes a and b\n"
    assert sim.troubles(log) == ["Warning: singular matrix:  check nodes a and b"]


def test_timestep_too_small_fails():
    log = RESOLVED + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert len(sim.troubles(log)) == 1


# VCD of digital nodes

VCD = """$date December 22, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! ref $end
$var wire 1 " fb $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1011000
1!
#1013500
1"
#3011000
0!
#3013500
0"
#5011250
1!
#5012000
1"
"""


def test_read_vcd_times_each_node(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    found = sim.read_vcd(path, ["fb", "ref"])
    assert list(found["ref"][1]) == [0, 1, 0, 1]
    assert sim.rises(found["ref"]) == pytest.approx([1.011e-9, 5.01125e-9], abs=1e-18)
    assert sim.rises(found["fb"]) == pytest.approx([1.0135e-9, 5.012e-9], abs=1e-18)

    # A picosecond timescale scales every stamp
    path.write_text(VCD.replace("1 fs", "1 ps"))
    assert sim.rises(sim.read_vcd(path, ["ref"])["ref"])[0] == pytest.approx(1.011e-6)


@pytest.mark.parametrize("change, message", [("1!", "no node clk"), ("x!", "ref is x"), ("#12a", "not understood"),
                                              ("1#", "not understood")])
def test_read_vcd_fails_on_garbled_input(tmp_path, change, message):
    path = tmp_path / "run.vcd"
    if message == "no node clk":
        path.write_text(VCD)
        with pytest.raises(sim.SimulationError, match=message):
            sim.read_vcd(path, ["ref", "clk"])
        return
    path.write_text(VCD + change + "\n")
    with pytest.raises(sim.SimulationError, match=message):
        sim.read_vcd(path, ["ref"])


def test_read_vcd_fails_on_a_missing_file_or_timescale(tmp_path):
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.read_vcd(tmp_path / "none.vcd", ["ref"])
    path = tmp_path / "run.vcd"
    path.write_text(VCD.replace("$timescale 1 fs $end\n", ""))
    with pytest.raises(sim.SimulationError, match="timescale"):
        sim.read_vcd(path, ["ref"])
