"""ngspice runs for the command benches."""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*ERROR\b|error:|Fatal|"
                      r"no such vector|Unable to open|Too (few|many) parameters|singular matrix|"
                      r"doAnalyses: .*|Could not find|unknown subckt|is not a valid", re.M | re.I)


# Time-out of one simulation, counted from its start once it holds a core slot. The time-out only catches
# a run that hangs.
MINUTES = 110

# Core slots. CI starts every bench at once. Each simulation waits for one of the machine's cores, held by
# a lock on a file in SLOTS, so that the machine never runs more simulations than it has cores. With every
# bench's runs side by side on eight cores, runs took about twice the CPU time that they took with a few
# beside them: the pfd bench 134 to 140 s a corner in the clean-clone .ci/run of commit 891f46b against 59
# to 64 s, the cycles bench 1626 to 1791 s against 750 s at tt. The transistor loop bench takes no slot
# (SLOTTED is False there), because its two runs are the longest: each holds one of LOOP_CORES loop files
# while it runs, and the other simulations share the cores that the running loops leave. A fixed count of
# cores less two starved a machine of two cores: one slot, and a core idle once the loops had ended.
LOOP_CORES = 2
SLOTS = Path(tempfile.gettempdir()) / f"durix-slots-{os.getuid()}"
SLOTTED = True


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def switch(name, default, parse=float):
    """The value of make target switch NAME (an environment variable DURIX_...), or default; print which.

    CI clears every DURIX_ variable, so a signed-off figure always comes from the defaults. The line printed
    says what the bench read, so that a figure taken with a switch set shows it in its log.
    """
    if not name.startswith("DURIX_"):
        raise ValueError(f"{name} is not a DURIX_ switch")
    text = os.environ.get(name)
    value = default if text in (None, "") else parse(text)
    print(f"switch {name} = {value} ({'default' if text in (None, '') else 'set'})", flush=True)
    return value


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work")
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    """(name, vdd, temp, params) of the corner that signoff set."""
    params = {key[len("SIGNOFF_"):].lower(): float(value) for key, value in os.environ.items()
              if key in ("SIGNOFF_WIRE", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE")}
    return environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")), params


def deck(body, title, levels=()):
    """A whole deck: the corner's header, the cells under test, the hand-written levels and the body."""
    lines = [f"* {title}", f'.include "{environment("SIGNOFF_HEADER")}"', f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / "spice" / level}"' for level in levels]
    return "\n".join(lines + [body.strip(), ".end", ""])


# A stepping run that ngspice reports as completed has found the operating point
STEPPING = re.compile(r"^Note: Starting (dynamic gmin|source|true gmin) stepping$.*?^Note: .*stepping completed$",
                      re.M | re.S)


# A `stop when` breakpoint that was met ends the run early on purpose
BREAKPOINT = re.compile(r"^\d+ : condition met: stop\s+when .*\n\s*^doAnalyses: pause requested$", re.M)


def troubles(log):
    """Lines of an ngspice log that void its run.

    A singular matrix met inside a gmin or source stepping that then completed is left out, because the
    stepping is how ngspice resolves it (the loop deck's supply starts at 0 V). So is the pause of a
    breakpoint that a deck's setup set.
    """
    kept = BREAKPOINT.sub("", STEPPING.sub("", log))
    return [line for line in kept.split("\n") if FAILURES.search(line)]


ANALYSIS_TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM", re.M)


def check_temperature(log, temp):
    """Fail unless every analysis in ngspice log file `log` ran at temp C."""
    path = Path(log)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    found = [float(value) for value in ANALYSIS_TEMPERATURE.findall(path.read_text())]
    if not found:
        raise SimulationError(f"{path.name} names no analysis temperature")
    wrong = [value for value in found if abs(value - temp) > 1e-6]
    if wrong:
        raise SimulationError(f"{path.name}: an analysis ran at {wrong[0]:g} C, not {temp:g} C")


# CPU seconds of each run of this bench, by stem
CPU = {}


def loops_running(folder=None):
    """Loop files of LOOP_CORES in `folder` (default SLOTS) that another holder has locked."""
    folder = Path(folder or SLOTS)
    folder.mkdir(parents=True, exist_ok=True)
    held = 0
    for index in range(LOOP_CORES):
        with open(folder / f"loop{index}", "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                held += 1
            else:
                fcntl.flock(handle, fcntl.LOCK_UN)
    return held


def slot_count(folder=None):
    """Core slots: the cores that this process may run on (as taskset or nproc gives them) less the
    transistor loops running now, which may leave none."""
    return max(0, len(os.sched_getaffinity(0)) - loops_running(folder))


@contextlib.contextmanager
def loop_core(folder=None, poll=0.5):
    """Hold one of the LOOP_CORES loop files in `folder` (default SLOTS) for the body, waiting until one is
    free, so that the slotted simulations leave that core to the loop. Yields the file's index."""
    folder = Path(folder or SLOTS)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(LOOP_CORES):
            handle = open(folder / f"loop{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)


@contextlib.contextmanager
def core_slot(count=None, folder=None, poll=0.5):
    """Hold one of `count` core slots (default slot_count(), taken again at every poll) for the body,
    waiting until one is free.

    A slot is an exclusive flock on the file slotK in `folder` (default SLOTS), which the system frees when
    the holder exits for any reason. Yields the slot's index, or None where SLOTTED is False.
    """
    if not SLOTTED:
        yield None
        return
    if count is not None and count < 1:
        raise ValueError(f"{count} core slots")
    folder = Path(folder or SLOTS)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(slot_count(folder) if count is None else count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)


def run_alone(command, folder, log, minutes, slot=True):
    """Run command in folder with its output in log, holding a core slot (unless the caller holds one, with
    slot False); return (exit code, CPU seconds).

    The exit code is None when it ran over its minutes, and is then killed. The process is reaped here with
    wait4 to read its own CPU time, because benches run simulations side by side in threads, where the
    process's total over its children would mix them.
    """
    with core_slot() if slot else contextlib.nullcontext():
        with open(log, "w") as output:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return None if expired.is_set() else process.returncode, usage.ru_utime + usage.ru_stime


def ngspice(where, stem, minutes, slot=True):
    """Run STEM.sp in batch mode with its output in STEM.log; return that output, its exit code (None after
    a time-out) and its CPU seconds. slot False runs it in a core slot that the caller holds."""
    log = Path(where) / f"{stem}.log"
    code, cpu = run_alone(["ngspice", "-b", f"{stem}.sp"], where, log, minutes, slot)
    return log.read_text(), code, cpu


def cpu_total():
    """CPU seconds of every ngspice run of this bench so far."""
    return sum(CPU.values())


def run(text, stem, vectors, minutes=MINUTES, setup=(), events=(), resample=False):
    """Run a deck whose body holds its analysis, and return {vector: array} with 'time' (or the sweep) first.

    The deck must not hold a .control section: one is added that runs it and writes the vectors, after
    the setup commands (pre_osdi lines, for example). events names digital nodes whose changes are written
    to STEM.vcd (read it with read_vcd), and resample writes the vectors at the transient's print step
    rather than at every time point.
    """
    where = folder()
    data = where / f"{stem}.dat"
    data.unlink(missing_ok=True)
    (where / f"{stem}.vcd").unlink(missing_ok=True)
    control = [".control", *setup, "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run"]
    if events:
        control.append(f"eprvcd {' '.join(events)} > {stem}.vcd")
    if resample:
        control.append("linearize " + " ".join(vectors))
    control += [f"wrdata {data.name} " + " ".join(vectors), ".endc"]
    if "\n.end\n" not in text:
        raise SimulationError(f"{stem}: the deck has no .end line")
    text = text.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n")
    (where / f"{stem}.sp").write_text(text)
    log, code, cpu = ngspice(where, stem, minutes)
    CPU[stem] = CPU.get(stem, 0.0) + cpu
    print(f"  {stem}: {cpu:.0f} s of ngspice CPU", flush=True)
    return checked(where, stem, log, code, minutes)


def checked(where, stem, log, code, minutes):
    """The vectors of run STEM in folder `where`, after its exit code, its log and its data are checked."""
    data = where / f"{stem}.dat"
    if code is None:
        raise SimulationError(f"{stem}: ngspice ran over {minutes} minutes")
    if code:
        raise SimulationError(f"{stem}: ngspice exited with {code}; see {where / stem}.log")
    trouble = troubles(log)
    if trouble:
        raise SimulationError(f"{stem}: {trouble[0].strip()}; see {where / stem}.log")
    if not data.is_file():
        raise SimulationError(f"{stem}: ngspice wrote no data; see {where / stem}.log")
    return read(data)


def read(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path} has no header")
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[0] == 0 or table.shape[1] != len(names):
        raise SimulationError(f"{path}: {table.shape[1]} columns under {len(names)} names")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_vcd(path, nodes):
    """{node: (times in s, values 0 or 1)} of one-bit digital nodes from an ngspice VCD file.

    Every node asked for must be declared, and every change must be a 0 or 1 of a declared node under a
    time stamp. A value of x or z fails, since these nodes are clocks and strobes.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    scale, codes, changes, now = None, {}, {}, None
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line in ("$end", "$dumpvars", "$enddefinitions $end") or line.startswith(("$date", "$version")):
            continue
        timescale = re.fullmatch(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
        variable = re.fullmatch(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", line)
        stamp = re.fullmatch(r"#(\d+)", line)
        change = re.fullmatch(r"([01xzXZ])(\S+)", line)
        if timescale:
            scale = int(timescale.group(1)) * units[timescale.group(2)]
        elif variable:
            codes[variable.group(1)] = variable.group(2)
            changes[variable.group(2)] = []
        elif stamp:
            if scale is None:
                raise SimulationError(f"{path.name} line {number}: a time stamp before the timescale")
            now = int(stamp.group(1)) * scale
        elif change and change.group(2) in codes:
            if change.group(1) not in "01":
                raise SimulationError(f"{path.name} line {number}: {codes[change.group(2)]} is {change.group(1)}")
            changes[codes[change.group(2)]].append((0.0 if now is None else now, int(change.group(1))))
        else:
            raise SimulationError(f"{path.name} line {number} is not understood: {line[:60]!r}")
    found = {}
    for node in nodes:
        if node not in changes:
            raise SimulationError(f"{path.name} holds no node {node}")
        pairs = changes[node]
        found[node] = (np.array([time for time, _ in pairs]), np.array([value for _, value in pairs], dtype=int))
    return found


def rises(changes):
    """Times at which a node of read_vcd goes from 0 to 1."""
    times, values = changes
    index = np.flatnonzero((values[1:] == 1) & (values[:-1] == 0)) + 1
    return times[index]


def clock(name, node, edges, period, edge):
    """A PWL clock source through 100 ohm, rising at each of edges and high for half a period."""
    points = ["0 0"]
    for rise in edges:
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    return [f"v{name} {name}_source 0 PWL({' '.join(points)})", f"r{name} {name}_source {node} 100"]


def report(name, value):
    """Print one figure for signoff, as 'name = number'."""
    print(f"{name} = {value:.6g}", flush=True)


def bench_cpu():
    """(CPU seconds of this process and every child it has reaped, those of the children alone)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = children.ru_utime + children.ru_stime
    return own.ru_utime + own.ru_stime + spent, spent


def serve(main, name):
    """Run a bench's main, and exit non-zero with the reason when a simulation or a measurement fails.

    Either way the last line printed gives the bench's CPU time, its own and its simulations'.
    """
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        total, children = bench_cpu()
        print(f"{name} bench CPU time: {total:.1f} s, {children:.1f} s of it in simulations", flush=True)
