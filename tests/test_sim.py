"""ngspice log checks"""

import re
from pathlib import Path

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


BREAKPOINT = """Initial Transient Solution
1 : condition met: stop  when v(swings) > 6.5
doAnalyses: pause requested

run simulation interrupted
"""


def test_a_met_breakpoint_passes():
    assert sim.troubles(BREAKPOINT) == []


def test_a_pause_without_its_breakpoint_fails():
    log = BREAKPOINT.replace("1 : condition met: stop  when v(swings) > 6.5\n", "")
    assert sim.troubles(log) == ["doAnalyses: pause requested"]


def test_a_breakpoint_does_not_hide_a_later_failure():
    log = BREAKPOINT + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert sim.troubles(log) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-09"]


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


RC_DECK = """* RC step
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran {step} {stop}
.end
"""
CONTROL = ".control\nrun\n.endc\n.end\n"


def test_run_alone_returns_code_output_and_own_cpu(tmp_path):
    log = tmp_path / "run.log"
    code, cpu = sim.run_alone(["python3", "-c", "import sys, time\nend = time.process_time() + 0.3\n"
                                 "while time.process_time() < end: pass\nprint('done')\nsys.exit(3)"],
                                tmp_path, log, minutes=1)
    assert code == 3
    assert 0.25 < cpu < 2.0
    assert log.read_text().strip() == "done"


def test_run_alone_cpu_is_per_process_beside_another_run(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    busy = "import time\nend = time.process_time() + {}\nwhile time.process_time() < end: pass"
    with ThreadPoolExecutor(2) as pool:
        short = pool.submit(sim.run_alone, ["python3", "-c", busy.format(0.2)], tmp_path, tmp_path / "a.log", 1)
        long = pool.submit(sim.run_alone, ["python3", "-c", busy.format(0.8)], tmp_path, tmp_path / "b.log", 1)
    assert short.result()[1] < 0.5 < long.result()[1]


def test_run_alone_times_out(tmp_path):
    code, cpu = sim.run_alone(["sleep", "30"], tmp_path, tmp_path / "run.log", minutes=0.01)
    assert code is None


def test_run_alone_missing_command_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sim.run_alone(["no-such-command-here"], tmp_path, tmp_path / "run.log", minutes=1)


def test_ngspice_reports_its_own_cpu_time(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(step="1p", stop="20n").replace(".end\n", CONTROL))
    log, code, cpu = sim.ngspice(tmp_path, "rc", minutes=1)
    assert code == 0
    assert "Transient" in log or "tran" in log.lower()
    assert 0 <= cpu < 30


def test_ngspice_time_out_gives_no_exit_code(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(step="1f", stop="1").replace(".end\n", CONTROL))
    _, code, _ = sim.ngspice(tmp_path, "rc", minutes=0.02)
    assert code is None


def test_run_fails_on_a_time_out(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="ran over"):
        sim.run(RC_DECK.format(step="1f", stop="1"), "slow", ["v(b)"], minutes=0.02)


def test_run_keeps_the_cpu_time_of_each_stem(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sim, "CPU", {})
    data = sim.run(RC_DECK.format(step="10p", stop="5n"), "rc", ["v(b)"])
    assert data["v(b)"][-1] == pytest.approx(1 - 2.718281828 ** -4, abs=0.02)
    assert list(sim.CPU) == ["rc"]


def test_switch_reads_and_prints_its_value(monkeypatch, capsys):
    monkeypatch.delenv("DURIX_TEST_STEP", raising=False)
    assert sim.switch("DURIX_TEST_STEP", 2e-12) == 2e-12
    monkeypatch.setenv("DURIX_TEST_STEP", "1e-12")
    assert sim.switch("DURIX_TEST_STEP", 2e-12) == 1e-12
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["switch DURIX_TEST_STEP = 2e-12 (default)", "switch DURIX_TEST_STEP = 1e-12 (set)"]


def test_switch_fails_on_a_garbled_value_or_name(monkeypatch):
    monkeypatch.setenv("DURIX_TEST_STEP", "2 ps")
    with pytest.raises(ValueError):
        sim.switch("DURIX_TEST_STEP", 2e-12)
    with pytest.raises(ValueError):
        sim.switch("LOOP_STEP", 2e-12)


def test_core_slots_hold_each_run_apart_and_free_on_exit(tmp_path):
    print("taking both of two core slots, then waiting in a thread for one")
    import threading
    import time

    with sim.core_slot(2, tmp_path, poll=0.01) as first:
        with sim.core_slot(2, tmp_path, poll=0.01) as second:
            assert {first, second} == {0, 1}
            got, started = [], time.monotonic()

            def third():
                with sim.core_slot(2, tmp_path, poll=0.01) as index:
                    got.append((index, time.monotonic() - started))

            waiter = threading.Thread(target=third)
            waiter.start()
            time.sleep(0.3)
            assert got == []
        waiter.join(5)
    # The third run waited for the second slot to be freed, and took it
    assert len(got) == 1 and got[0][0] == second and got[0][1] >= 0.3


def test_core_slot_is_freed_when_its_body_fails(tmp_path):
    print("failing inside the only slot, then taking it again")
    with pytest.raises(RuntimeError):
        with sim.core_slot(1, tmp_path, poll=0.01):
            raise RuntimeError("a run failed")
    with sim.core_slot(1, tmp_path, poll=0.01) as index:
        assert index == 0


def test_core_slots_count_the_cores_less_the_running_loops(monkeypatch, tmp_path):
    print("counting slots on 8 and 2 cores with no loop, one and two loops running, and skipping them where the "
          "bench takes none")
    import threading
    import time

    for cores, counts in ((8, (8, 7, 6)), (2, (2, 1, 0))):
        monkeypatch.setattr(sim.os, "sched_getaffinity", lambda pid, cores=cores: set(range(cores)))
        assert sim.slot_count(tmp_path) == counts[0]
        with sim.loop_core(tmp_path, poll=0.01) as first:
            assert sim.slot_count(tmp_path) == counts[1]
            with sim.loop_core(tmp_path, poll=0.01) as second:
                assert {first, second} == {0, 1}
                assert sim.slot_count(tmp_path) == counts[2]
        assert sim.slot_count(tmp_path) == counts[0]

    # On two cores with both loops running a simulation waits, and takes a slot once a loop has ended
    got, started = [], time.monotonic()
    with sim.loop_core(tmp_path, poll=0.01):
        with sim.loop_core(tmp_path, poll=0.01):
            def simulation():
                with sim.core_slot(None, tmp_path, poll=0.01) as index:
                    got.append((index, time.monotonic() - started))

            waiter = threading.Thread(target=simulation)
            waiter.start()
            time.sleep(0.3)
            assert got == []
        waiter.join(5)
    assert len(got) == 1 and got[0][0] == 0 and got[0][1] >= 0.3

    with pytest.raises(ValueError):
        with sim.core_slot(0, tmp_path):
            pass
    monkeypatch.setattr(sim, "SLOTTED", False)
    with sim.core_slot(1, tmp_path) as index:
        assert index is None


def test_serve_prints_the_bench_cpu_time_last_and_fails_on_an_error(capsys):
    print("serving a bench that burns CPU in a child, and one that fails")
    import subprocess

    def bench():
        subprocess.run(["python3", "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                       check=True)

    sim.serve(bench, "busy")
    last = capsys.readouterr().out.splitlines()[-1]
    total, children = (float(word) for word in re.findall(r"([\d.]+) s", last))
    assert last.startswith("busy bench CPU time: ") and 0.25 <= children <= total

    def broken():
        raise sim.SimulationError("no data")

    with pytest.raises(SystemExit) as stop:
        sim.serve(broken, "broken")
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "broken bench failed: no data" in captured.err
    assert captured.out.splitlines()[-1].startswith("broken bench CPU time: ")


def fake_ngspice(monkeypatch, tmp_path, code=0, log="done\n"):
    """A bench folder in tmp_path and a stand-in ngspice that counts its runs and writes a data file whose
    value is the count."""
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setattr(sim, "SLOTS", tmp_path / "slots")
    calls = []

    def ngspice(where, stem, minutes, slot=True):
        calls.append(stem)
        if code == 0:
            (Path(where) / f"{stem}.dat").write_text(f"time v(a)\n0 {len(calls)}\n1e-9 {len(calls)}\n")
        (Path(where) / f"{stem}.log").write_text(log)
        return log, code, 7.0

    monkeypatch.setattr(sim, "ngspice", ngspice)
    return work, calls


def test_every_run_goes_to_ngspice_and_keeps_nothing_outside_its_folder(monkeypatch, tmp_path):
    print("the same deck under two stems runs twice, and only the bench's own folder is written")
    work, calls = fake_ngspice(monkeypatch, tmp_path)
    deck = "* a\nr1 a 0 1k\n.tran 1p 1n\n.end\n"
    sim.CPU.clear()
    first = sim.run(deck, "one", ["v(a)"])
    second = sim.run(deck, "two", ["v(a)"])
    assert calls == ["one", "two"]
    assert first["v(a)"][0] == 1 and second["v(a)"][0] == 2
    assert sim.CPU == {"one": 7.0, "two": 7.0}
    assert {path.name for path in tmp_path.iterdir()} <= {"work", "slots"}
    assert {path.suffix for path in work.iterdir()} == {".sp", ".dat", ".log"}
    assert not hasattr(sim, "SHARED")


def test_a_failed_run_fails_every_time(monkeypatch, tmp_path):
    print("a run whose log holds a failure raises, and the next run of the same deck runs and fails again")
    _, calls = fake_ngspice(monkeypatch, tmp_path, log="Error: Timestep too small\n")
    deck = "* a\nr1 a 0 1k\n.tran 1p 1n\n.end\n"
    for stem in ("one", "two"):
        with pytest.raises(sim.SimulationError, match="Timestep too small"):
            sim.run(deck, stem, ["v(a)"])
    assert calls == ["one", "two"]
