"""ngspice log checks"""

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
