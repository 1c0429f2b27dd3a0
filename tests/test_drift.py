# ==============================================================================
# test_drift.py : drift fit, window exit and run reading
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import drift  # noqa: E402


# ==============================================================================
# Drift fit
# ==============================================================================

def test_slope_of_a_line():
    temps = [-20, 0, 27, 50, 85]
    gradient, residual = drift.slope(temps, [4.05 + 0.0072 * (temp - 27) for temp in temps])
    assert gradient == pytest.approx(0.0072, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-12)


def test_slope_keeps_its_sign():
    supplies = [2.97, 3.135, 3.3, 3.465, 3.63]
    gradient, _ = drift.slope(supplies, [4.05 - 1.8 * (vdd - 3.3) for vdd in supplies])
    assert gradient == pytest.approx(-1.8, rel=1e-9)


def test_slope_through_scatter():
    # The scatter is even about the middle point, so the slope stays 2 and the
    # largest residual is the scatter's own 0.1.
    scatter = [0.1, -0.1, 0.0, -0.1, 0.1]
    gradient, residual = drift.slope([0, 1, 2, 3, 4], [2 * x + e for x, e in zip(range(5), scatter)])
    assert gradient == pytest.approx(2.0, rel=1e-9)
    assert residual == pytest.approx(0.1, rel=1e-9)


def test_slope_needs_values():
    with pytest.raises(ValueError):
        drift.slope([27, 27, 27], [4.0, 4.1, 4.2])
    with pytest.raises(ValueError):
        drift.slope([0, 27, 85], [4.0, None, 4.2])
    with pytest.raises(ValueError):
        drift.slope([0, 27], [4.0])
    with pytest.raises(ValueError):
        drift.slope([0, 27, 85], [4.0, float("nan"), 4.2])


# ==============================================================================
# Window exit
# ==============================================================================

TEMPERATURE = {-20: 3.70, 0: 3.85, 27: 4.05, 50: 4.25, 85: 4.60}


def test_exit_above_the_window():
    # 4.25 at 50 C to 4.60 at 85 C crosses 4.4 at 65 C, 38 C above 27 C.
    assert drift.leaving(TEMPERATURE, 27, 1) == pytest.approx(38.0, abs=1e-9)


def test_exit_below_the_window():
    falling = {27: 4.05, 50: 3.85, 85: 3.50}
    # 3.85 at 50 C to 3.50 at 85 C crosses 3.6 at 75 C.
    assert drift.leaving(falling, 27, 1) == pytest.approx(48.0, abs=1e-9)
    supplies = {2.97: 4.70, 3.135: 4.35, 3.3: 4.05}
    # 4.35 at 3.135 V to 4.70 at 2.97 V crosses 4.4 at 3.11143 V.
    assert drift.leaving(supplies, 3.3, -1) == pytest.approx(3.3 - (3.135 - 0.05 / 0.35 * 0.165), abs=1e-9)


def test_no_exit_within_the_sweep():
    assert drift.leaving(TEMPERATURE, 27, -1) is None


def test_first_exit_counts():
    curve = {0: 4.0, 1: 4.6, 2: 4.0, 3: 3.0}
    assert drift.leaving(curve, 0, 1) == pytest.approx(2 / 3, abs=1e-9)


def test_start_outside_the_window():
    assert drift.leaving({27: 4.45, 50: 4.5}, 27, 1) == 0.0
    assert drift.leaving({27: 3.55, 50: 3.9}, 27, 1) == 0.0


def test_failed_point_before_the_exit_fails():
    with pytest.raises(ValueError):
        drift.leaving({27: 4.05, 50: None, 85: 4.6}, 27, 1)
    with pytest.raises(ValueError):
        drift.leaving({0: 4.0, 50: 4.6}, 27, 1)
    with pytest.raises(ValueError):
        drift.leaving(TEMPERATURE, 27, 0)


def test_failed_point_after_the_exit_is_not_read():
    assert drift.leaving({27: 4.0, 50: 4.46, 85: None}, 27, 1) == pytest.approx(20.0, abs=1e-9)


# ==============================================================================
# Smallest change over corners and directions
# ==============================================================================

def test_tightest_in_both_orders():
    pairs = [(38.0, ("tt", 1)), (12.0, ("ff", -1))]
    assert drift.tightest(pairs) == (12.0, ("ff", -1))
    assert drift.tightest(list(reversed(pairs))) == (12.0, ("ff", -1))


def test_tightest_skips_sweeps_without_exit():
    assert drift.tightest([(None, ("tt", -1)), (40.0, ("ss", 1))]) == (40.0, ("ss", 1))
    assert drift.tightest([(None, ("tt", -1))]) is None


def test_rule_by_variable_in_both_orders():
    exits = {("tt", "temp", 1): ("ok", 50.0), ("ss", "temp", -1): ("ok", 30.0),
             ("ff", "vdd", 1): ("ok", 0.2), ("tt", "vdd", -1): ("ok", 0.25)}
    assert drift.rule(exits, "temp") == ((30.0, ("ss", -1)), False)
    assert drift.rule(dict(reversed(list(exits.items()))), "vdd") == ((0.2, ("ff", 1)), False)


def test_rule_reports_a_failed_sweep():
    exits = {("tt", "temp", 1): ("ok", 50.0), ("ss", "temp", 1): ("failed", "the point at 50 failed")}
    assert drift.rule(exits, "temp") == ((50.0, ("tt", 1)), True)


def test_analysis_of_sweeps():
    codes = {"tt": 27}
    measured = {}
    for point in drift.points("tt"):
        value = 4.05 + 0.008 * (point.temp - 27) - 1.5 * (point.vdd - 3.3)
        measured[point] = {"figures": {"holdoff_ns": value}, "failure": ""}
    fits, exits, combined = drift.analyse(measured, codes)
    assert fits["tt"]["temp"][0] == pytest.approx(0.008, rel=1e-9)
    assert fits["tt"]["vdd"][0] == pytest.approx(-1.5, rel=1e-9)
    # 4.4 is reached 0.35/0.008 = 43.75 C above, 3.6 is 0.3 V above.
    assert exits[("tt", "temp", 1)] == ("ok", pytest.approx(43.75, abs=1e-9))
    assert exits[("tt", "temp", -1)] == ("ok", None)
    assert exits[("tt", "vdd", 1)] == ("ok", pytest.approx(0.3, abs=1e-9))
    value, estimate = combined[("tt", 85, 2.97)]
    assert value == pytest.approx(estimate, abs=1e-12)


# ==============================================================================
# Reading signoff sim
# ==============================================================================

DRIFT_RUN = """\
drift tt_m20c_3300mv: reference_supply=3.3, level=4.6727e-09..1.8, holdoff_ns=3.7012, static_code=27, schmitt_upper_v=2.5463
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2 and 3 more; runs in build/drift/tt_m20c_3300mv/spec
"""

CAL_RUN = """\
holdoff cal_ss: vdd_final=3.3, holdoff_ns=4.0213, calibrated_code=41, calibration_ns=107.2, saturated_flag=0
row holdoff, missed on the schematic: 4.0213 ns (at least 3.6, at most 4.4) at cal_ss
"""


def test_drift_run_is_read():
    result = drift.parse_output("drift", "tt_m20c_3300mv", DRIFT_RUN, 0, drift.DRIFT_FIGURES)
    assert result["failure"] == ""
    assert result["figures"] == {"holdoff_ns": 3.7012, "static_code": 27.0, "schmitt_upper_v": 2.5463}


def test_missed_row_keeps_the_figures():
    result = drift.parse_output("holdoff", "cal_ss", CAL_RUN, 1, drift.CAL_FIGURES)
    assert result["failure"] == ""
    assert result["figures"]["calibrated_code"] == 41
    assert "missed" in result["rows"][0]


@pytest.mark.parametrize("output", [
    "",
    "drift tt_m20c_3300mv: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log\n",
    DRIFT_RUN.replace("holdoff_ns=3.7012", "holdoff_ns=abc"),
    DRIFT_RUN.replace("holdoff_ns=3.7012", "holdoff_ns=3.6..3.8"),
    DRIFT_RUN.replace("holdoff_ns=3.7012", "holdoff_ns=nan"),
    DRIFT_RUN.replace("holdoff_ns=3.7012, ", ""),
    DRIFT_RUN.replace("tt_m20c_3300mv:", "tt_0c_3300mv:"),
    DRIFT_RUN + DRIFT_RUN,
])
def test_bad_output_fails(output):
    result = drift.parse_output("drift", "tt_m20c_3300mv", output, 0, drift.DRIFT_FIGURES)
    assert result["failure"]


def test_nonzero_exit_without_rows_fails():
    result = drift.parse_output("drift", "tt_m20c_3300mv", DRIFT_RUN, 1, drift.DRIFT_FIGURES)
    assert "exited with 1" in result["failure"]


def test_wrong_code_at_the_pixel_fails():
    result = drift.parse_output("drift", "tt_m20c_3300mv", DRIFT_RUN, 0, drift.DRIFT_FIGURES)
    assert drift.check_code(result, 27)["failure"] == ""
    result = drift.parse_output("drift", "tt_m20c_3300mv", DRIFT_RUN, 0, drift.DRIFT_FIGURES)
    assert "64" in drift.check_code(result, 64)["failure"]


def test_calibrated_code_must_be_seven_bits():
    for text in ("calibrated_code=41.5", "calibrated_code=128", "calibrated_code=-1"):
        result = drift.parse_output("holdoff", "cal_ss", CAL_RUN.replace("calibrated_code=41", text), 1,
                                    drift.CAL_FIGURES)
        assert drift.check_calibration(result)["failure"]


def test_corner_names_are_distinct():
    names = [point.name for process in drift.PROCESSES for point in drift.points(process)]
    assert len(names) == len(set(names)) == 39
    assert drift.Point("ss", -20, 2.97).name == "ss_m20c_2970mv"
