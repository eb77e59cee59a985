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


def shared_setup(monkeypatch, tmp_path, code=0, log="done\n"):
    """A store in tmp_path, a header and a cell file, and a stand-in ngspice that counts its runs and writes
    a data file whose value is the count, so that a run read from the store shows the first run's value."""
    store, work = tmp_path / "store", tmp_path / "work"
    work.mkdir()
    monkeypatch.setattr(sim, "SHARED", store)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    calls = []

    def ngspice(where, stem, minutes, slot=True):
        calls.append(stem)
        if code == 0:
            (Path(where) / f"{stem}.dat").write_text(f"time v(a)\n0 {len(calls)}\n1e-9 {len(calls)}\n")
        (Path(where) / f"{stem}.log").write_text(log)
        return log, code, 7.0

    monkeypatch.setattr(sim, "ngspice", ngspice)
    return store, calls


def shared_deck(tmp_path, cell_text, header_name="header.spice", title="a"):
    """A deck as sim.deck writes it, whose header and cells lie at paths named after header_name."""
    header = tmp_path / header_name
    header.write_text("* corner tt\n.temp 25\n")
    cell = tmp_path / f"cells_{header_name}"
    cell.write_text(cell_text)
    return f'* {title}\n.include "{header}"\n.include "{cell}"\nr1 a 0 1k\nx1 a x\n.tran 1p 1n\n.end\n'


def test_shared_runs_run_a_deck_once_and_read_it_after(monkeypatch, tmp_path, capsys):
    print("running one deck under two stems, titles and header paths, then a deck whose cell differs")
    store, calls = shared_setup(monkeypatch, tmp_path)
    sim.CPU.clear()
    first = sim.run(shared_deck(tmp_path, ".subckt x a\n.ends\n", "h1.spice", "first bench"), "one", ["v(a)"])
    second = sim.run(shared_deck(tmp_path, ".subckt x a\n.ends\n", "h2.spice", "second bench"), "two", ["v(a)"])
    assert calls == ["one"]
    assert first["v(a)"][0] == 1 and second["v(a)"][0] == 1
    assert sim.CPU == {"one": 7.0, "two": 0.0}
    assert "the same deck as" in capsys.readouterr().out
    # A cell whose content differs is another deck, though its path is the same
    third = sim.run(shared_deck(tmp_path, ".subckt x a b\n.ends\n", "h2.spice", "second bench"), "three", ["v(a)"])
    assert calls == ["one", "three"] and third["v(a)"][0] == 2
    # A subcircuit that nothing calls, as another bench's list of cells adds, leaves the deck the same
    sim.run(shared_deck(tmp_path, ".subckt x a b\n.ends\n.subckt unused a\nr1 a 0 1\n.ends\n", "h3.spice"), "five",
            ["v(a)"])
    assert calls == ["one", "three"]
    # Other vectors are another run too
    sim.run(shared_deck(tmp_path, ".subckt x a\n.ends\n", "h2.spice"), "four", ["v(b)"])
    assert calls[-1] == "four"


def test_key_text_keeps_the_called_subcircuits_and_fails_on_a_broken_one(tmp_path):
    print("a deck's key keeps what its top level calls through two levels, drops the rest, and fails on an "
          "unclosed subcircuit")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt outer a\nXinner a\n+ inner w=2\n.ends\n.subckt inner a\nr1 a 0 1\n.ends\n"
                     ".subckt spare a\nr1 a 0 2\n.ends\n")
    text = sim.key_text(f'* title\n.include "{cells}"\nx1 a outer params: k=1\n.end\n')
    assert ".subckt outer a" in text and ".subckt inner a" in text and "spare" not in text
    assert "xinner a inner w=2" in text and "title" not in text
    # The same cells listed in another order read the same
    cells.write_text(".subckt spare a\nr1 a 0 2\n.ends\n.subckt inner a\nr1 a 0 1\n.ends\n"
                     ".subckt outer a\nXinner a\n+ inner w=2\n.ends\n")
    assert sim.key_text(f'* other title\n.include "{cells}"\nx1 a outer params: k=1\n.end\n') == text
    cells.write_text(".subckt outer a\nr1 a 0 1\n")
    with pytest.raises(sim.SimulationError, match="no .ends"):
        sim.key_text(f'* title\n.include "{cells}"\nx1 a outer\n.end\n')


def test_shared_runs_keep_no_failed_run(monkeypatch, tmp_path):
    print("a run that fails is not kept, so the next bench runs it again and fails on its own")
    store, calls = shared_setup(monkeypatch, tmp_path, log="Error: Timestep too small\n")
    deck = shared_deck(tmp_path, ".subckt x a\n.ends\n")
    for stem in ("one", "two"):
        with pytest.raises(sim.SimulationError):
            sim.run(deck, stem, ["v(a)"])
    assert calls == ["one", "two"]
    assert not [path for path in store.iterdir() if path.is_dir()]


def test_shared_runs_fail_on_a_missing_include_and_ignore_an_unfinished_entry(monkeypatch, tmp_path):
    print("a deck that includes a missing file fails before running; a kept folder without its source line is "
          "run again")
    store, calls = shared_setup(monkeypatch, tmp_path)
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.run('* t\n.include "/nonexistent/header.spice"\nr1 a 0 1k\n.end\n', "gone", ["v(a)"])
    assert calls == []
    deck = shared_deck(tmp_path, ".subckt x a\n.ends\n")
    sim.run(deck, "one", ["v(a)"])
    kept = [path for path in store.iterdir() if path.is_dir()]
    assert len(kept) == 1
    (kept[0] / "source").unlink()
    assert sim.run(deck, "two", ["v(a)"])["v(a)"][0] == 2
    assert calls == ["one", "two"]


def test_shared_run_waits_for_the_run_that_holds_its_key(tmp_path):
    print("a second bench asking for a key that another holds waits until it is released")
    import threading
    import time

    got, started = [], time.monotonic()
    with sim.shared_run("k", tmp_path) as kept:
        assert kept is None

        def other():
            with sim.shared_run("k", tmp_path) as found:
                got.append((found, time.monotonic() - started))

        waiter = threading.Thread(target=other)
        waiter.start()
        time.sleep(0.3)
        assert got == []
    waiter.join(5)
    assert len(got) == 1 and got[0][0] is None and got[0][1] >= 0.3


def test_shared_runs_are_off_outside_signoff(monkeypatch, tmp_path):
    print("with no store every run goes to ngspice")
    store, calls = shared_setup(monkeypatch, tmp_path)
    monkeypatch.setattr(sim, "SHARED", None)
    deck = shared_deck(tmp_path, ".subckt x a\n.ends\n")
    sim.run(deck, "one", ["v(a)"])
    sim.run(deck, "two", ["v(a)"])
    assert calls == ["one", "two"] and not store.exists()


def test_a_run_takes_its_key_only_inside_a_core_slot(monkeypatch, tmp_path):
    print("a run waiting for a core slot holds no key, so an unslotted loop can take that deck meanwhile; once "
          "the slot is free the run reads what the loop kept")
    import threading
    import time

    store, calls = shared_setup(monkeypatch, tmp_path)
    slots = tmp_path / "slots"
    monkeypatch.setattr(sim, "SLOTS", slots)
    monkeypatch.setattr(sim, "slot_count", lambda folder=None: 1)
    deck = shared_deck(tmp_path, ".subckt x a\n.ends\n")
    got = []
    with sim.core_slot(1, slots, poll=0.01):
        waiter = threading.Thread(target=lambda: got.append(sim.run(deck, "slotted", ["v(a)"])))
        waiter.start()
        time.sleep(0.3)
        assert got == [] and calls == []
        for lock in store.glob("*.lock"):
            with open(lock, "a") as handle:
                sim.fcntl.flock(handle, sim.fcntl.LOCK_EX | sim.fcntl.LOCK_NB)
                sim.fcntl.flock(handle, sim.fcntl.LOCK_UN)
        # The loop bench takes no slot and runs the deck itself
        monkeypatch.setattr(sim, "SLOTTED", False)
        sim.run(deck, "loop", ["v(a)"])
        monkeypatch.setattr(sim, "SLOTTED", True)
    waiter.join(5)
    assert calls == ["loop"] and got[0]["v(a)"][0] == 1


def test_a_run_waits_for_the_bench_that_runs_its_deck_and_reads_it(monkeypatch, tmp_path):
    print("while another bench holds a deck's key the run waits without a slot, then reads the kept run")
    import threading
    import time

    store, calls = shared_setup(monkeypatch, tmp_path)
    monkeypatch.setattr(sim, "SLOTS", tmp_path / "slots")
    deck = shared_deck(tmp_path, ".subckt x a\n.ends\n")
    sim.run(deck, "first", ["v(a)"])
    key = next(path.stem for path in store.glob("*.lock"))
    got = []
    with sim.shared_run(key, store):
        waiter = threading.Thread(target=lambda: got.append(sim.run(deck, "second", ["v(a)"])))
        waiter.start()
        time.sleep(0.3)
        assert got == []
    waiter.join(5)
    assert calls == ["first"] and got[0]["v(a)"][0] == 1
