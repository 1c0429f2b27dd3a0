# ==============================================================================
# test_records.py : reading of the record runs
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import records  # noqa: E402

RANGE = records.RECORDS["holdoff_range"]
SHIFTERS = records.RECORDS["shifters"]


def range_log(**changes):
    values = {figure.name: 1.25 for figure in RANGE.figures}
    values["measure_failures"] = 0
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_good_log_reads_every_figure():
    figures = records.parse_figures(range_log(delay0_ns=2.5, delay127_ns=5.0), RANGE)
    assert figures["delay0_ns"] == 2.5
    assert figures["delay127_ns"] == 5.0
    assert records.FAILED not in figures.values()


def test_values_are_not_swapped():
    figures = records.parse_figures(range_log(delay0_ns=5.0, delay127_ns=2.5), RANGE)
    assert figures["delay0_ns"] == 5.0
    assert figures["delay127_ns"] == 2.5


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_figure_fails():
    text = "\n".join(line for line in range_log().splitlines() if not line.startswith("step_ns"))
    assert records.parse_figures(text, RANGE)["step_ns"] == records.FAILED


def test_garbled_figure_fails():
    assert records.parse_figures(range_log(step_ns="nan"), RANGE)["step_ns"] == records.FAILED


def test_doubled_figure_with_two_values_fails():
    text = range_log() + "step_ns = 3.0\n"
    assert records.parse_figures(text, RANGE)["step_ns"] == records.FAILED


def test_non_positive_delay_fails():
    assert records.parse_figures(range_log(delay1_ns=-1), RANGE)["delay1_ns"] == records.FAILED


def test_failed_measures_fail_every_figure():
    figures = records.parse_figures(range_log(measure_failures=2), RANGE)
    assert set(figures.values()) == {records.FAILED}


def test_empty_log_fails_every_figure():
    assert set(records.parse_figures("", SHIFTERS).values()) == {records.FAILED}
