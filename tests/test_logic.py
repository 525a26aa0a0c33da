"""Summary lines and Icarus reports of the logic benches."""

import pytest

from illsrr import logic

BENCH_LOG = """case 'best code first': code 0 (table 0), DONE after 34.85 periods
  mismatch in 'bypass', pulse 42: code 011, model 111
21 cases, 968 pulses compared
failures = 3
cal_bench.sv:271: $finish called at 1936000 (1ps)
"""


@pytest.mark.parametrize("count", [0, 1, 17, 200])
def test_summary_reads_the_count(count):
    assert logic.summary(f"21 cases\nfailures = {count}\n", "failures") == count


def test_summary_reads_a_bench_log():
    assert logic.summary(BENCH_LOG, "failures") == 3


def test_summary_keeps_figures_apart():
    text = "unknown_outputs = 5\nfailures = 2\n"
    assert logic.summary(text, "unknown_outputs") == 5
    assert logic.summary(text, "failures") == 2


def test_summary_needs_its_line():
    with pytest.raises(logic.LogicError, match="found 0"):
        logic.summary("21 cases, 968 pulses compared\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1",
                                  "failures = 2.5", "failures = 3 of 9", "failures=3"])
def test_summary_refuses_a_garbled_line(line):
    with pytest.raises(logic.LogicError):
        logic.summary(f"21 cases\n{line}\n", "failures")


def test_summary_refuses_two_lines():
    with pytest.raises(logic.LogicError, match="found 2"):
        logic.summary("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("line", [
    "benches/logic/cal_bench.sv:12: syntax error",
    "benches/logic/cal_bench.sv:70: sorry: Subroutine ports with unpacked dimensions are not yet supported.",
    "ERROR: cal_bench.sv:40: $fatal",
    "2 error(s) during elaboration.",
])
def test_problem_finds_icarus_errors(line):
    assert logic.problem(f"compiling\n{line}\n") == line


def test_problem_passes_a_clean_log():
    assert logic.problem(BENCH_LOG) is None


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial begin\n    $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.compile_bench("broken", [source], tmp_path)


def test_bench_without_summary_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text("module silent;\n  initial $display(\"21 cases\");\nendmodule\n")
    with pytest.raises(logic.LogicError, match="found 0"):
        logic.run_bench("silent", "failures", [source], tmp_path)


def test_bench_counts_are_relayed(tmp_path):
    source = tmp_path / "counted.sv"
    source.write_text("module counted;\n  initial $display(\"failures = %0d\", 4);\nendmodule\n")
    assert logic.run_bench("counted", "failures", [source], tmp_path) == 4


def test_failed_run_fails_despite_its_summary(tmp_path):
    source = tmp_path / "stopped.sv"
    source.write_text("module stopped;\n  initial begin\n    $display(\"failures = 0\");\n"
                      "    $fatal(1, \"stopped\");\n  end\nendmodule\n")
    with pytest.raises(logic.LogicError, match="vvp"):
        logic.run_bench("stopped", "failures", [source], tmp_path)
