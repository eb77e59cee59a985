"""ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*ERROR\b|error:|Fatal|"
                      r"no such vector|Unable to open|Too (few|many) parameters|singular matrix|"
                      r"doAnalyses: .*|Could not find|unknown subckt|is not a valid", re.M | re.I)


# Time-out of one simulation
# CI starts every bench at once and runs all but the transistor loops at low priority, so a run can take
# several times its CPU time on the clock. The time-out only catches a run that hangs.
MINUTES = 110


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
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


def troubles(log):
    """Lines of an ngspice log that void its run.

    A singular matrix met inside a gmin or source stepping that then completed is left out, because the
    stepping is how ngspice resolves it (the loop deck's supply starts at 0 V).
    """
    kept = STEPPING.sub("", log)
    return [line for line in kept.split("\n") if FAILURES.search(line)]


def run(text, stem, vectors, minutes=MINUTES, setup=()):
    """Run a deck whose body holds its analysis, and return {vector: array} with 'time' (or the sweep) first.

    The deck must not hold a .control section: one is added that runs it and writes the vectors, after
    the setup commands (pre_osdi lines, for example).
    """
    where = folder()
    data = where / f"{stem}.dat"
    data.unlink(missing_ok=True)
    control = [".control", *setup, "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
               f"wrdata {data.name} " + " ".join(vectors), ".endc"]
    text = text.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n")
    (where / f"{stem}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=where, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{stem}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (where / f"{stem}.log").write_text(log)
    if done.returncode:
        raise SimulationError(f"{stem}: ngspice exited with {done.returncode}; see {where / stem}.log")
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


def serve(main, name):
    """Run a bench's main, and exit non-zero with the reason when a simulation or a measurement fails."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
