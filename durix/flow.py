"""Reports of the controller's ORFS run."""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}
REPORTS = Path("build/flow/reports/asap7/durix_ctrl/base")

# Slack of this size or more is the timer's infinity: nothing is constrained at that corner
NO_PATH_NS = 1e6


class ReportError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, and each corner's own {corner: (setup, hold)}."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ReportError("the corner slack report is empty")

    # Read the unit
    unit = re.fullmatch(r"time unit (\w+)", lines[0])
    if not unit or unit.group(1) not in UNITS_NS:
        raise ReportError(f"the corner slack report has no known time unit: {lines[0][:80]!r}")
    scale = UNITS_NS[unit.group(1)]

    # Read each corner's slack
    found = {}
    corner = None
    for line in lines[1:]:
        match = re.fullmatch(r"(corner|setup_slack|hold_slack) (\S+)", line)
        if not match:
            raise ReportError(f"line not understood in the corner slack report: {line[:80]!r}")
        key, value = match.groups()
        if key == "corner":
            if value in found:
                raise ReportError(f"corner {value} appears twice")
            corner = value
            found[corner] = {}
            continue
        if corner is None:
            raise ReportError(f"{key} before any corner")
        if key in found[corner]:
            raise ReportError(f"{key} appears twice for corner {corner}")
        try:
            slack = float(value) * scale
        except ValueError:
            raise ReportError(f"{key} of corner {corner} is not a number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise ReportError(f"{key} of corner {corner} reads {value}, so nothing is timed there")
        found[corner][key] = slack

    # Take the worst of the corners asked for
    each = {}
    for name in corners:
        if name not in found:
            raise ReportError(f"corner {name} is missing from the corner slack report")
        missing = {"setup_slack", "hold_slack"} - set(found[name])
        if missing:
            raise ReportError(f"corner {name} has no {', '.join(sorted(missing))}")
        each[name] = (found[name]["setup_slack"], found[name]["hold_slack"])
    setup = min(values[0] for values in each.values())
    hold = min(values[1] for values in each.values())
    return setup, hold, each


def markers(text, head, what):
    """Number of records in a report whose records start at an unindented line matching head.

    Indented lines are a record's details. Any other unindented line is an error."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line[0] in " \t":
            if not count:
                raise ReportError(f"{what} report has details before any record: {line.strip()[:80]!r}")
            continue
        if not re.fullmatch(head, line.rstrip()):
            raise ReportError(f"line not understood in the {what} report: {line[:80]!r}")
        count += 1
    return count


def drc_markers(text):
    """Markers in the detailed router's DRC report (empty when clean)."""
    return markers(text, r"violation type: \S.*", "routing DRC")


def antenna_nets(text):
    """Nets in the antenna checker's report (empty when clean)."""
    return markers(text, r"Net: \S+", "antenna")


def connectivity(text):
    """Unrouted and open signal nets in flow/connectivity.tcl's report, as (unrouted, open).

    Each count line is followed by exactly that many records, and a net is listed once at most."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    position = 0

    # Read a count line, and the records that follow it when a record pattern is given
    def section(key, record=None):
        nonlocal position
        if position >= len(lines):
            raise ReportError(f"the connectivity report has no {key} line")
        match = re.fullmatch(rf"{key} (\d+)", lines[position])
        if not match:
            raise ReportError(f"line not understood in the connectivity report: {lines[position][:80]!r}")
        count = int(match.group(1))
        position += 1
        if record is None:
            return count, []
        records = lines[position:position + count]
        if len(records) < count:
            raise ReportError(f"{key} is {count}, but the connectivity report ends after {len(records)} records")
        for line in records:
            if not re.fullmatch(record, line):
                raise ReportError(f"{key} is {count}, but the connectivity report lists {line[:80]!r}")
        position += count
        return count, [line.split()[1] for line in records]

    checked, _ = section("checked_nets")
    if not checked:
        raise ReportError("the connectivity report checked no net")
    unrouted, unrouted_names = section("unrouted_nets", r"unrouted \S+")
    opens, open_names = section("open_nets", r"open \S+( \S+)+")
    if position < len(lines):
        raise ReportError(f"line not understood in the connectivity report: {lines[position][:80]!r}")

    # Refuse a net listed twice
    names = unrouted_names + open_names
    if len(set(names)) < len(names):
        raise ReportError("the connectivity report lists a net twice")
    return unrouted, opens


def finish_setup(text):
    """Worst setup slack in the report's own unit, from the 'report_worst_slack' section of the final report."""
    section = re.search(r"\n=+\nfinish report_worst_slack\n-+\n(.*?)(?:\n=+\n|\Z)", "\n" + text, re.S)
    if not section:
        raise ReportError("the final report has no report_worst_slack section")
    match = re.fullmatch(r"worst slack max (-?\d+(?:\.\d+)?)", section.group(1).strip())
    if not match:
        raise ReportError(f"the final report's worst slack is not understood: {section.group(1).strip()[:80]!r}")
    return float(match.group(1))


def read_reports(folder):
    """Slack over the corners, and routing DRC, antenna, unrouted and open counts, from a finished run's reports folder."""
    folder = Path(folder)

    # Hold the corner report to the final report's own worst setup slack, both written to 0.01 of a unit
    corners_text = read(folder / "6_corner_slack.rpt")
    setup, hold, each = corner_slack(corners_text)
    scale = UNITS_NS[corners_text.split()[2]]
    final = finish_setup(read(folder / "6_finish.rpt")) * scale
    if abs(final - setup) > 0.015 * scale:
        raise ReportError(f"the corner report's worst setup slack, {setup:.5f} ns, is not the final "
                          f"report's {final:.5f} ns")

    unrouted, opens = connectivity(read(folder / "6_connectivity.rpt"))
    return {
        "setup_ns": setup,
        "hold_ns": hold,
        "corners": each,
        "drc": drc_markers(read(folder / "5_route_drc.rpt")),
        "antenna": antenna_nets(read(folder / "drt_antennas.log")),
        "unrouted": unrouted,
        "open": opens,
    }
