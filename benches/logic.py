#!/usr/bin/env python3
"""Controller bench"""

import os
import subprocess
import sys
from pathlib import Path

from durix import logic

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = [ROOT / "tb" / "pll_model.sv", ROOT / "tb" / "durix_ctrl_tb.sv"]
RESET = [ROOT / "tb" / "durix_ctrl_reset_tb.sv"]
MINUTES = 30


class BenchError(RuntimeError):
    pass


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    path.mkdir(parents=True, exist_ok=True)
    return path


def command(arguments, where, log):
    """Run one tool, keep its output in log, and return its standard output."""
    try:
        done = subprocess.run(arguments, cwd=where, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise BenchError(f"{arguments[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{arguments[0]} ran over {MINUTES} minutes") from None
    (where / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{arguments[0]} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[:400]}")
    if done.stderr.strip():
        raise BenchError(f"{arguments[0]} wrote to stderr: {done.stderr.strip()[:400]}")
    return done.stdout


def simulate(name, sources, where):
    """Compile sources with Icarus and run them; return the run's output."""
    if not RTL:
        raise BenchError("no controller sources in rtl/")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    image = f"{name}.vvp"
    print(f"compiling {name}", flush=True)
    command(["iverilog", "-g2012", "-o", image] + [str(path) for path in RTL + sources], where, f"{name}_compile.log")
    print(f"running {name}", flush=True)
    output = command(["vvp", "-n", image], where, f"{name}.log")
    for line in output.split("\n"):
        if line.strip():
            print(f"{name}: {line}", flush=True)
    return output


def main():
    where = folder()
    try:
        start = os.times()
        bench = logic.parse_bench(simulate("bench", BENCH, where))
        unknowns = logic.parse_reset(simulate("reset", RESET, where))
        used = os.times()
        seconds = used.children_user + used.children_system - start.children_user - start.children_system
    except (BenchError, logic.OutputError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    if bench["failed"]:
        print(f"failed cases: {', '.join(bench['failed'])}", flush=True)
    print(f"CPU time of the simulations: {seconds:.1f} s", flush=True)
    print(f"failures = {bench['failures']}", flush=True)
    print(f"cases_passed = {bench['cases_passed']}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
