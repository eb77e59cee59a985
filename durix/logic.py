"""Output of the controller's Icarus benches."""

import re

# Cases of the closed-loop bench, in the order it runs them
CASES = (
    "cold_start_n12", "cold_start_n16", "cold_start_n18", "mode_change_n16_to_n12", "standby_wake",
    "standby_write_n_wake", "standby_during_search", "loss_of_lock_fb_stopped", "register_reads",
    "cal_fail_n18_band15_far", "cal_fail_n18_band15_near", "cal_fail_n12_band0_above",
    "end_band_within_reach_n18", "drift_after_lock",
)

NAME = r"[a-z][a-z0-9_]*"
BENCH_LINES = {
    "title": re.compile(r"logic bench: durix_ctrl around the loop model"),
    "start": re.compile(rf"case ({NAME}) start at (\d+\.\d) ns"),
    "pass": re.compile(rf"case ({NAME}) pass"),
    "fail": re.compile(rf"case ({NAME}) fail: (\d+) checks"),
    "check": re.compile(rf"check ({NAME}) fail: (.+) at (\d+\.\d) ns"),
    "note": re.compile(rf"note ({NAME}): (.+)"),
    "wake": re.compile(r"wake checks = (\d+)"),
    "failures": re.compile(r"failures = (\d+)"),
    "cases_passed": re.compile(r"cases_passed = (\d+)"),
}
RESET_LINES = {
    "title": re.compile(r"reset test: durix_ctrl"),
    "progress": re.compile(r"(inputs unknown|inputs random|reset applied|released and clocked) for \d+ (ns|cycles)"),
    "reset_unknowns": re.compile(r"reset_unknowns = (\d+)"),
}


class OutputError(ValueError):
    pass


def classify(text, patterns):
    """[(kind, match)] for each non-empty line, or OutputError on the first line that no pattern takes."""
    if not isinstance(text, str):
        raise OutputError("the output is not text")
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        line = line.rstrip()
        if not line:
            continue
        for kind, pattern in patterns.items():
            match = pattern.fullmatch(line)
            if match:
                lines.append((kind, match))
                break
        else:
            raise OutputError(f"line {number} is not understood: {line[:120]!r}")
    return lines


def only(lines, kind):
    found = [match for seen, match in lines if seen == kind]
    if len(found) != 1:
        raise OutputError(f"expected one '{kind}' line, found {len(found)}")
    return found[0]


def parse_bench(text, cases=CASES):
    """{'failures', 'cases_passed', 'wake_checks', 'passed': [names], 'failed': [names]} of the closed-loop bench.

    Every case must start and end once, in the given order, and the totals must agree with the lines.
    """
    lines = classify(text, BENCH_LINES)
    if not lines or lines[0][0] != "title":
        raise OutputError("the bench's title line is missing")
    if [kind for kind, _ in lines[-2:]] != ["failures", "cases_passed"]:
        raise OutputError("the output does not end with failures and cases_passed")
    only(lines, "title")
    wake_checks = int(only(lines, "wake")[1])
    failures = int(only(lines, "failures")[1])
    cases_passed = int(only(lines, "cases_passed")[1])

    # Follow each case from start to end
    current, started, passed, failed, counted, loose = None, [], [], [], 0, 0
    for kind, match in lines:
        if kind == "start":
            if current is not None:
                raise OutputError(f"case {match[1]} starts inside case {current}")
            current = match[1]
            started.append(current)
        elif kind in ("pass", "fail"):
            if match[1] != current:
                raise OutputError(f"case {match[1]} ends while {current} runs")
            if kind == "pass":
                passed.append(current)
            else:
                failed.append(current)
                counted += int(match[2])
                if int(match[2]) < 1:
                    raise OutputError(f"case {current} failed with no check")
            current = None
        elif kind in ("check", "note") and match[1] != (current or "none"):
            raise OutputError(f"a line of case {match[1]} while {current or 'none'} runs")
        elif kind == "check" and current is None:
            loose += 1
        elif kind in ("wake", "failures", "cases_passed") and current is not None:
            raise OutputError(f"case {current} did not end")
    if current is not None:
        raise OutputError(f"case {current} did not end")
    if tuple(started) != tuple(cases):
        missing = [name for name in cases if name not in started]
        raise OutputError(f"cases run {started} differ from those expected; missing {missing}")

    # Totals against the lines
    if cases_passed != len(passed):
        raise OutputError(f"cases_passed = {cases_passed} but {len(passed)} cases passed")
    if failures != counted + loose:
        raise OutputError(f"failures = {failures} but the cases count {counted + loose}")
    return {"failures": failures, "cases_passed": cases_passed, "wake_checks": wake_checks,
            "passed": passed, "failed": failed}


def parse_reset(text):
    """The number of output bits left unknown, from the reset test."""
    lines = classify(text, RESET_LINES)
    if not lines or lines[0][0] != "title":
        raise OutputError("the reset test's title line is missing")
    if sum(kind == "progress" for kind, _ in lines) != 4:
        raise OutputError("the reset test did not report all four of its steps")
    if lines[-1][0] != "reset_unknowns":
        raise OutputError("the reset test does not end with reset_unknowns")
    return int(only(lines, "reset_unknowns")[1])
