# ==============================================================================
# test_logic_bench.py : reading and running of the logic bench
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import logic_bench  # noqa: E402

LOGIC = logic_bench.logic_benches()[0]
RESET = logic_bench.RESET

KIND_LINES = "".join(f"checks_{kind} = 100\nfailures_{kind} = 0\n" for kind in logic_bench.KINDS)

GOOD_LOGIC = ("""\
line 6: code-0 hold-off 2.000 ns, step 0.0489 to 0.0441 ns, offset -0.018 ns, code 43
FAIL line 6 (code-0 hold-off 2.000 ns, scale 1.00, code 43), scenario 5: start asserted again during a search
FAIL line 9 (code-0 hold-off 2.000 ns, scale 2.50, code 16), scenario 1: photon before cal rises: code 96, 16 expected
cases = 164
checks = 4352
failures = 2
""" + KIND_LINES.replace("failures_restart_in_search = 0", "failures_restart_in_search = 1")
              .replace("failures_photon_before_cal = 0", "failures_photon_before_cal = 1") + """\
done_from_idle_periods = 24.50
done_from_search_periods = 26.39
model/tb_logic.sv:565: $finish called at 446000000 (1fs)
""")

GOOD_RESET = """\
UNKNOWN duiq_cal, unknown inputs in reset: saturated is x
FAIL pixel, unknown inputs after a search: cal 0, done 0, code 0 (25 expected), saturated 0, 0 launches
reset_checks = 82
reset_unknowns = 1
reset_failures = 1
"""


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_logic_run_reads_every_figure():
    figures, lines = logic_bench.parse_run(GOOD_LOGIC, LOGIC)
    assert (figures["cases"], figures["checks"], figures["failures"]) == (164, 4352, 2)
    assert figures["failures_restart_in_search"] == 1
    assert figures["checks_clock_stop_trial"] == 100
    assert figures["done_from_idle_periods"] == 24.5
    assert figures["done_from_search_periods"] == 26.39
    assert len(lines) == 2
    assert "scenario 1" in lines[1]


def test_reset_run_reads_every_figure():
    figures, lines = logic_bench.parse_run(GOOD_RESET, RESET)
    assert figures == {"reset_checks": 82, "reset_unknowns": 1, "reset_failures": 1}
    assert lines[0] == "UNKNOWN duiq_cal, unknown inputs in reset: saturated is x"
    assert lines[1].startswith("FAIL pixel")


def test_clean_run_reads_zero():
    text = without(GOOD_LOGIC, "FAIL").replace("failures = 2", "failures = 0")
    figures, lines = logic_bench.parse_run(text, LOGIC)
    assert figures["failures"] == 0
    assert lines == []


def test_parts_add_up():
    first = logic_bench.parse_run(GOOD_LOGIC, LOGIC)
    second = logic_bench.parse_run(GOOD_LOGIC.replace("cases = 164", "cases = 100"), LOGIC)
    assert logic_bench.total([first, second], "cases") == 264
    assert logic_bench.total([first, second], "failures") == 4


@pytest.mark.parametrize("order", [0, 1])
def test_parts_keep_the_longest_start_to_done(order):
    short = logic_bench.parse_run(GOOD_LOGIC.replace("= 26.39", "= 13.2"), LOGIC)
    long = logic_bench.parse_run(GOOD_LOGIC, LOGIC)
    parts = [short, long] if order == 0 else [long, short]
    assert logic_bench.worst(parts, "done_from_search_periods") == 26.39


def test_summary_counts_reset_search_failures():
    clean = without(GOOD_LOGIC, "FAIL").replace("failures = 2", "failures = 0")
    logic = [logic_bench.parse_run(clean, LOGIC), logic_bench.parse_run(clean, LOGIC)]
    reset = logic_bench.parse_run(GOOD_RESET, RESET)
    lines = logic_bench.summary(logic, reset)
    assert lines[:6] == ["cases = 328", "checks = 8704", "failures = 1", "reset_checks = 82",
                         "reset_unknowns = 1", "reset_failures = 1"]
    assert "checks_short_start = 200" in lines
    assert "done_from_search_periods = 26.39" in lines


def test_other_lines_with_figure_form_are_ignored():
    figures, _ = logic_bench.parse_run("delay = 3.2\n" + GOOD_LOGIC, LOGIC)
    assert "delay" not in figures


# ------------------------------------------------------------------------------
# Missing or garbled output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cases", "checks", "failures", "failures_short_start", "checks_start_held",
                                  "done_from_idle_periods"])
def test_missing_figure_fails(name):
    with pytest.raises(logic_bench.BenchError, match=name):
        logic_bench.parse_run(without(GOOD_LOGIC, name + " ="), LOGIC)


def test_kind_that_checked_nothing_fails():
    with pytest.raises(logic_bench.BenchError, match="checks_short_start"):
        logic_bench.parse_run(GOOD_LOGIC.replace("checks_short_start = 100", "checks_short_start = 0"), LOGIC)


def test_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_run("", RESET)


@pytest.mark.parametrize("value", ["", "x", "2.5", "-1", "2 of 3", "nan"])
def test_garbled_figure_fails(value):
    text = GOOD_RESET.replace("reset_unknowns = 1", f"reset_unknowns = {value}")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_run(text, RESET)


@pytest.mark.parametrize("value", ["", "x", "-1", "nan", "26.4 periods"])
def test_garbled_start_to_done_fails(value):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_run(GOOD_LOGIC.replace("= 26.39", f"= {value}"), LOGIC)


def test_count_with_a_fraction_fails():
    with pytest.raises(logic_bench.BenchError, match="unreadable"):
        logic_bench.parse_run(GOOD_LOGIC.replace("checks = 4352", "checks = 4352.5"), LOGIC)


def test_figure_without_spaces_counts_as_missing():
    with pytest.raises(logic_bench.BenchError, match="reset_unknowns"):
        logic_bench.parse_run(GOOD_RESET.replace("reset_unknowns = 1", "reset_unknowns=1"), RESET)


def test_doubled_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_run(GOOD_LOGIC + "failures = 2\n", LOGIC)


def test_failure_count_without_its_lines_fails():
    with pytest.raises(logic_bench.BenchError, match="lines"):
        logic_bench.parse_run(without(GOOD_LOGIC, "FAIL"), LOGIC)


def test_failure_line_without_count_fails():
    with pytest.raises(logic_bench.BenchError, match="lines"):
        logic_bench.parse_run(GOOD_LOGIC.replace("failures = 2", "failures = 0"), LOGIC)


def test_reset_search_failure_without_count_fails():
    with pytest.raises(logic_bench.BenchError, match="reset_failures"):
        logic_bench.parse_run(GOOD_RESET.replace("reset_failures = 1", "reset_failures = 0"), RESET)


def test_reset_unknown_lines_and_failure_lines_are_told_apart():
    text = GOOD_RESET.replace("reset_unknowns = 1", "reset_unknowns = 2").replace("reset_failures = 1",
                                                                                  "reset_failures = 0")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_run(text, RESET)


def test_run_that_checked_nothing_fails():
    text = without(GOOD_LOGIC, "FAIL").replace("cases = 164", "cases = 0").replace("failures = 2", "failures = 0")
    with pytest.raises(logic_bench.BenchError, match="nothing"):
        logic_bench.parse_run(text, LOGIC)


def test_reset_test_that_checked_nothing_fails():
    with pytest.raises(logic_bench.BenchError, match="nothing"):
        logic_bench.parse_run(GOOD_RESET.replace("reset_checks = 82", "reset_checks = 0"), RESET)


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def small_bench(folder, body):
    source = folder / "tb_small.sv"
    source.write_text("module tb_small;\n    initial begin\n" + body + "        $finish;\n    end\nendmodule\n")
    return logic_bench.Bench("small", "tb_small", str(source), ("cases", "checks", "failures"),
                             (("FAIL ", "failures"),), ("cases",))


@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def test_small_bench_runs_through_icarus(tmp_path, icarus):
    bench = small_bench(tmp_path, '        $display("FAIL one check");\n'
                                  '        $display("cases = 1");\n'
                                  '        $display("checks = 3");\n'
                                  '        $display("failures = 1");\n')
    figures, lines = logic_bench.build_and_run(bench, tmp_path)
    assert figures == {"cases": 1, "checks": 3, "failures": 1}
    assert lines == ["FAIL one check"]


def test_bench_that_stops_early_fails(tmp_path, icarus):
    bench = small_bench(tmp_path, '        $display("cases = 1");\n'
                                  '        $fatal(1, "stopped");\n')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.build_and_run(bench, tmp_path)


def test_bench_that_does_not_compile_fails(tmp_path, icarus):
    bench = small_bench(tmp_path, "        this is not verilog;\n")
    with pytest.raises(logic_bench.BenchError, match="build"):
        logic_bench.build_and_run(bench, tmp_path)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="did not run"):
        logic_bench.run_icarus(["no_such_simulator_here"], tmp_path / "run.log", "probe")
