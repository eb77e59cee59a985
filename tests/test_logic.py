"""Tests of the controller bench's output parsing."""

import pytest

from durix import logic

CASES = ("cold_start_n16", "register_reads", "standby_wake")


def bench_output(failed=None, checks=2, cases=CASES, passed_total=None, failures_total=None):
    """A bench log in which every case passes except `failed`, which fails with `checks` checks."""
    lines = ["logic bench: durix_ctrl around the loop model"]
    passed = 0
    for index, name in enumerate(cases):
        lines.append(f"case {name} start at {1000.0 * index:.1f} ns")
        lines.append(f"note {name}: LOCK 1534 ns after reset")
        if name == failed:
            lines += [f"check {name} fail: LOCK not held at {1000.0 * index + 500:.1f} ns"] * checks
            lines.append(f"case {name} fail: {checks} checks")
        else:
            passed += 1
            lines.append(f"case {name} pass")
    lines.append("wake checks = 3")
    lines.append(f"failures = {failures_total if failures_total is not None else (checks if failed else 0)}")
    lines.append(f"cases_passed = {passed_total if passed_total is not None else passed}")
    return "\n".join(lines) + "\n"


RESET_OUTPUT = """reset test: durix_ctrl
inputs unknown for 10 ns
inputs random for 200 ns
reset applied for 40 ns
released and clocked for 200 cycles
reset_unknowns = 3
"""


# parse_bench

def test_a_clean_run_reads_back():
    result = logic.parse_bench(bench_output(), CASES)
    assert (result["failures"], result["cases_passed"], result["wake_checks"]) == (0, 3, 3)
    assert result["passed"] == list(CASES) and result["failed"] == []


def test_a_failed_case_counts_its_checks():
    result = logic.parse_bench(bench_output(failed="register_reads", checks=2), CASES)
    assert (result["failures"], result["cases_passed"]) == (2, 2)
    assert result["failed"] == ["register_reads"]


def test_the_default_cases_are_the_benchs_own():
    assert len(logic.CASES) == len(set(logic.CASES)) == 14
    assert "cal_fail_n18_band15_near" in logic.CASES and "drift_after_lock" in logic.CASES


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("cases_passed = 3", "cases_passed = 4"),
    lambda text: text.replace("failures = 0", "failures = 1"),
    lambda text: text.replace("case standby_wake pass\n", ""),
    lambda text: text.replace("failures = 0\n", ""),
    lambda text: text.replace("cases_passed = 3\n", ""),
    lambda text: text.replace("logic bench: durix_ctrl around the loop model\n", ""),
    lambda text: text.replace("wake checks = 3\n", ""),
    lambda text: text.replace("case register_reads pass", "case register_reads passed"),
    lambda text: text.replace("failures = 0", "failures = zero"),
    lambda text: text + "vvp: $finish called\n",
    lambda text: text.replace("note register_reads", "note standby_wake"),
    lambda text: text.replace("cases_passed = 3\n", "") + "cases_passed = 3\nfailures = 0\n",
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_damaged_bench_output_fails(damage):
    with pytest.raises(logic.OutputError):
        logic.parse_bench(damage(bench_output()), CASES)


def test_a_missing_case_fails():
    output = bench_output(cases=CASES[:2])
    with pytest.raises(logic.OutputError, match="missing"):
        logic.parse_bench(output, CASES)


def test_cases_out_of_order_fail():
    output = bench_output(cases=tuple(reversed(CASES)))
    with pytest.raises(logic.OutputError):
        logic.parse_bench(output, CASES)


def test_totals_that_hide_a_failed_case_fail():
    output = bench_output(failed="standby_wake", checks=3, failures_total=0)
    with pytest.raises(logic.OutputError, match="failures"):
        logic.parse_bench(output, CASES)
    output = bench_output(failed="standby_wake", checks=3, passed_total=3)
    with pytest.raises(logic.OutputError, match="cases_passed"):
        logic.parse_bench(output, CASES)


def test_a_check_outside_a_case_counts():
    output = bench_output().replace("wake checks = 3", "check none fail: an output is unknown at 4.0 ns\nwake checks = 3")
    with pytest.raises(logic.OutputError, match="failures"):
        logic.parse_bench(output, CASES)
    result = logic.parse_bench(output.replace("failures = 0", "failures = 1"), CASES)
    assert result["failures"] == 1


def test_bench_output_that_is_not_text_fails():
    with pytest.raises(logic.OutputError):
        logic.parse_bench(None, CASES)


# parse_reset

def test_reset_unknowns_read_back():
    assert logic.parse_reset(RESET_OUTPUT) == 3
    assert logic.parse_reset(RESET_OUTPUT.replace("= 3", "= 0")) == 0


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("reset_unknowns = 3\n", ""),
    lambda text: text.replace("reset applied for 40 ns\n", ""),
    lambda text: text.replace("reset test: durix_ctrl\n", ""),
    lambda text: text.replace("= 3", "= 3.5"),
    lambda text: text.replace("= 3", "= x"),
    lambda text: text + "reset_unknowns = 0\n",
    lambda text: text + "ERROR: tb.sv:41: $urandom's seed must be a variable\n",
    lambda text: "",
])
def test_damaged_reset_output_fails(damage):
    with pytest.raises(logic.OutputError):
        logic.parse_reset(damage(RESET_OUTPUT))


# The bench script

def bench_script():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_tool_that_fails_or_is_missing_stops_the_bench(tmp_path):
    script = bench_script()
    with pytest.raises(script.BenchError, match="exited with 3"):
        script.command(["python3", "-c", "import sys; sys.exit(3)"], tmp_path, "exit.log")
    with pytest.raises(script.BenchError, match="stderr"):
        script.command(["python3", "-c", "import sys; sys.stderr.write('warning')"], tmp_path, "stderr.log")
    with pytest.raises(script.BenchError, match="not installed"):
        script.command(["nokit-simulator"], tmp_path, "missing.log")


def test_a_compile_error_stops_the_bench(tmp_path):
    script = bench_script()
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("`timescale 1ns/1ps\nmodule broken_tb; initial begin x = ; end endmodule\n")
    with pytest.raises(script.BenchError, match="iverilog"):
        script.simulate("broken", [broken], tmp_path)


def test_a_missing_source_stops_the_bench(tmp_path):
    script = bench_script()
    with pytest.raises(script.BenchError, match="missing"):
        script.simulate("absent", [tmp_path / "absent_tb.sv"], tmp_path)


def test_a_run_that_ends_early_is_not_a_pass(tmp_path):
    script = bench_script()
    early = tmp_path / "early_tb.sv"
    early.write_text('`timescale 1ns/1ps\nmodule early_tb; initial begin '
                     '$display("logic bench: durix_ctrl around the loop model"); $finish(0); end endmodule\n')
    output = script.simulate("early", [early], tmp_path)
    with pytest.raises(logic.OutputError):
        logic.parse_bench(output)
