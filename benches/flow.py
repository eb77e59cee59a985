#!/usr/bin/env python3
"""Controller flow bench"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

from durix import flow

ROOT = Path(__file__).resolve().parent.parent
MINUTES = 110


def run_flow():
    """Run flow/run.sh in its own process group, and return its CPU and wall time in seconds."""
    start = os.times()
    began = time.monotonic()
    process = subprocess.Popen(["sh", "flow/run.sh"], cwd=ROOT, start_new_session=True)
    try:
        code = process.wait(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        # Stop the whole group, since make and openroad outlive the shell
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise flow.ReportError(f"the flow ran over {MINUTES} minutes") from None
    if code:
        raise flow.ReportError(f"flow/run.sh exited with {code}")
    used = os.times()
    cpu = used.children_user + used.children_system - start.children_user - start.children_system
    return cpu, time.monotonic() - began


def main():
    print("flow bench: durix_ctrl through ORFS on asap7", flush=True)
    try:
        cpu, wall = run_flow()
        result = flow.read_reports(ROOT / flow.REPORTS)
    except flow.ReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    # Print each corner, then the figures
    for corner, (setup, hold) in result["corners"].items():
        print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    print(f"routing DRC markers {result['drc']}, antenna violations {result['antenna']}", flush=True)
    print(f"unrouted nets {result['unrouted']}, open nets {result['open']}", flush=True)
    print(f"CPU time of the flow: {cpu:.0f} s, wall time {wall:.0f} s", flush=True)
    print(f"setup_slack_ns = {result['setup_ns']:.4f}", flush=True)
    print(f"hold_slack_ns = {result['hold_ns']:.4f}", flush=True)
    violations = result["drc"] + result["antenna"] + result["unrouted"] + result["open"]
    print(f"violations = {violations}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
