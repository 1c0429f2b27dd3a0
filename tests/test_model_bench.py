# ==============================================================================
# test_model_bench.py : model fit and record arithmetic
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_records  # noqa: E402


# ------------------------------------------------------------------------------
# Quench fit
# ------------------------------------------------------------------------------
def synthetic_points(quench, upper):
    times = model_bench.quench_waveform(quench, [0.2, model_bench.MID_LEVEL_V, upper])
    return {"anode_high_ns": times[0.2], "anode_mid_ns": times[model_bench.MID_LEVEL_V], "crossing_ns": times[upper]}


@pytest.mark.parametrize("capacitance, loop, slope", [(0.9e-12, 0.75, 6.4), (1.8e-12, 0.3, 3.0)])
def test_quench_fit_recovers_known_parameters(capacitance, loop, slope):
    known = model_bench.Quench(capacitance, loop, slope, 0.2, 0.0, 3.3)
    fitted = model_bench.fit_quench(synthetic_points(known, 2.5), 0.2, 2.5, 0.0, 3.3)
    assert fitted.anode_f == pytest.approx(capacitance, rel=0.03)
    assert fitted.loop_ns == pytest.approx(loop, abs=0.01)
    assert fitted.slope_v_per_ns == pytest.approx(slope, rel=0.05)


def test_larger_capacitance_slows_the_anode():
    fast = model_bench.quench_waveform(model_bench.Quench(0.8e-12, 0.3, 5.0, 0.3, 0.0, 3.3), [0.2])[0.2]
    slow = model_bench.quench_waveform(model_bench.Quench(1.6e-12, 0.3, 5.0, 0.3, 0.0, 3.3), [0.2])[0.2]
    assert slow == pytest.approx(2 * fast, rel=0.15)


def test_anode_that_never_crosses_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.quench_waveform(model_bench.Quench(0.8e-12, 0.3, 0.0, 5.0, 0.0, 3.3), [3.0])


# ------------------------------------------------------------------------------
# Reset and line fits
# ------------------------------------------------------------------------------
def test_reset_fit_recovers_slope_and_time_constant():
    slope, tau, pulse = 9.0, 0.04, 0.48
    reset = model_bench.reset_time(slope, tau, 0.0, 3.3)
    tail = pulse - reset
    released = 0.25 * 2.718281828 ** (-tail / tau)
    fitted = model_bench.fit_reset({"anode_release": released, "pulse_ns": pulse, "reset_ns": reset}, 0.0, 3.3)
    assert fitted[0] == pytest.approx(slope, rel=0.03)
    assert fitted[1] == pytest.approx(tau, rel=0.03)


def test_reset_ending_after_the_pulse_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_reset({"anode_release": 0.01, "pulse_ns": 0.3, "reset_ns": 0.4}, 0.0, 3.3)


def test_line_fit_of_a_known_cubic():
    coefficients = (0.05, -8e-5, 3e-7)
    blocks = {"line0_ns": 1.0}
    for code in model_bench.LINE_CODES:
        blocks[f"line{code}_ns"] = 1.0 + model_bench.line_delay(coefficients, code)
    fitted, error = model_bench.fit_line(blocks)
    assert fitted == pytest.approx(coefficients, rel=1e-6)
    assert error < 1e-9


def test_line_fit_reports_a_wrong_bank():
    blocks = {"line0_ns": 1.0, **{f"line{code}_ns": 1.0 + 0.05 * code for code in model_bench.LINE_CODES}}
    blocks["line64_ns"] = 1.0
    assert model_bench.fit_line(blocks)[1] > 0.3


# ------------------------------------------------------------------------------
# Calibration offset on the pixel
# ------------------------------------------------------------------------------
def offset_figures(periods, flip, vdd_logic=1.8):
    figures = {}
    for index, period in enumerate(periods):
        figures[f"period_ns_{index}"] = period
        figures[f"early_v_{index}"] = vdd_logic if period > flip else 2e-7
    return figures


def pixel_with_flip(flip, holdoff):
    """Runner of a pixel whose early turns high above a known period."""
    calls = []

    def run(code, periods, stage):
        calls.append((code, stage))
        return {"trials": model_bench.trial_results(offset_figures(periods, flip), 1.8), "holdoff_ns": holdoff}

    return run, calls


def test_offset_codes_straddle_the_boundary():
    assert model_bench.offset_codes(27) == (27, 28)
    assert model_bench.offset_codes(0) == (0, 1)
    assert model_bench.offset_codes(127) == (126, 127)
    for code in (128, -1, 27.5):
        with pytest.raises(model_bench.BenchError):
            model_bench.offset_codes(code)


def test_offset_of_a_known_flip_period():
    run, calls = pixel_with_flip(3.9812, 4.1148)
    point = model_bench.offset_at_code(run, 27)
    assert calls == [(27, "coarse"), (27, "fine")]
    assert point["step_ns"] < 0.012
    assert point["flip_ns"] == pytest.approx(3.9812, abs=0.006)
    assert point["offset_ns"] == pytest.approx(-0.1336, abs=0.006)


def test_offset_above_the_holdoff_is_positive():
    run, _ = pixel_with_flip(4.2301, 4.1802)
    assert model_bench.offset_at_code(run, 40)["offset_ns"] == pytest.approx(0.0499, abs=0.006)


def test_flip_bracket_in_either_order():
    trials = [(3.9, False), (4.0, True), (3.95, False), (4.1, True)]
    assert model_bench.flip_bracket(trials) == (3.95, 4.0)
    assert model_bench.flip_bracket(list(reversed(trials))) == (3.95, 4.0)


@pytest.mark.parametrize("trials", [
    [(3.9, True), (4.0, True)],
    [(3.9, False), (4.0, False)],
    [(3.9, False), (3.95, True), (4.0, False), (4.1, True)],
    [(3.9, True), (4.0, False)],
])
def test_flip_bracket_without_one_clean_flip_fails(trials):
    with pytest.raises(model_bench.BenchError):
        model_bench.flip_bracket(trials)


def test_fine_periods_split_the_step():
    periods = model_bench.fine_periods(3.957, 4.043)
    assert len(periods) == model_bench.TRIALS
    assert periods[0] == pytest.approx(3.957 + 0.086 / 9)
    assert periods[-1] == pytest.approx(4.043 - 0.086 / 9)


def test_period_parameters_and_their_range():
    parameters = model_bench.period_parameters(model_bench.COARSE_PERIODS_NS)
    assert parameters["period0"] == "3.700000n"
    assert parameters["period7"] == "4.300000n"
    with pytest.raises(model_bench.BenchError):
        model_bench.period_parameters(model_bench.COARSE_PERIODS_NS[:-1])
    with pytest.raises(model_bench.BenchError):
        model_bench.period_parameters((6.0,) * model_bench.TRIALS)


def test_trial_results_read_early_against_the_logic_supply():
    figures = offset_figures(model_bench.COARSE_PERIODS_NS, 4.0, 1.62)
    trials = model_bench.trial_results(figures, 1.62)
    assert [early for _, early in trials] == [False] * 4 + [True] * 4


@pytest.mark.parametrize("name, value", [("early_v_3", 0.9), ("early_v_5", float("nan")), ("period_ns_2", None)])
def test_unresolved_or_missing_trials_fail(name, value):
    figures = offset_figures(model_bench.COARSE_PERIODS_NS, 4.0)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(model_bench.BenchError):
        model_bench.trial_results(figures, 1.8)


def test_offset_points_leave_out_a_code_outside_the_sweep():
    def good():
        return {"code": 31, "offset_ns": -0.12}

    def outside():
        raise model_bench.NoFlip("early reads low at every period from 3.7000 to 4.3000 ns")

    for jobs in ([(31, good), (32, outside)], [(32, outside), (31, good)]):
        points, notes = model_bench.offset_points(jobs)
        assert points == [{"code": 31, "offset_ns": -0.12}]
        assert notes == ["offset at code 32 left out: early reads low at every period from 3.7000 to 4.3000 ns"]


def test_offset_points_without_any_flip_fail():
    def outside():
        raise model_bench.NoFlip("early reads high at every period from 3.7000 to 4.3000 ns")

    with pytest.raises(model_bench.BenchError, match="code 5 left out"):
        model_bench.offset_points([(5, outside), (6, outside)])


def test_offset_points_pass_other_failures_on():
    def garbled():
        raise model_bench.BenchError("offset run: no figures for trial 3")

    with pytest.raises(model_bench.BenchError, match="no figures"):
        model_bench.offset_points([(5, garbled)])


def test_pixel_offset_mean_and_spread():
    points = [{"offset_ns": -0.1337}, {"offset_ns": -0.1309}]
    assert model_bench.pixel_offset(points) == pytest.approx((-0.1323, 0.0028))
    assert model_bench.pixel_offset(list(reversed(points))) == pytest.approx((-0.1323, 0.0028))
    with pytest.raises(model_bench.BenchError):
        model_bench.pixel_offset([])


def test_setup_makes_the_model_offset_the_pixel_offset():
    setup = model_bench.setup_for_offset(-0.1323, 0.8629, 0.6991)
    assert setup == pytest.approx(-0.2961)
    assert 0.8629 + setup - 0.6991 == pytest.approx(-0.1323)


def test_transistor_code_must_be_seven_bits():
    assert model_bench.transistor_code({"calibrated_code": 27.0}) == 27
    for code in (27.5, 128.0, -1.0):
        with pytest.raises(model_bench.BenchError):
            model_bench.transistor_code({"calibrated_code": code})


# ------------------------------------------------------------------------------
# Deck handling and figures
# ------------------------------------------------------------------------------
def test_inline_leaves_out_supplied_cells():
    lines = model_bench.inline(ROOT / "bench/model_check.spice", {"duiq_core", "duiq_holdoff", "duiq_calfront",
                                                                  "duiq_lsup", "duiq_lsdown", "duiq_output"})
    text = "\n".join(lines)
    assert ".subckt duiq_frontend" in text
    assert ".subckt spad" in text
    assert ".subckt duiq_core" not in text
    assert "XMSENSE" not in text


def test_figures_parse_and_skip_garbled_values():
    figures = model_bench.parse_figures("dead_time_ns = 5.67\nholdoff_ns = nan-ish\nnoise\n x = 1e-3\n")
    assert figures == {"dead_time_ns": 5.67, "x": 1e-3}


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.corner_from_environment()


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def test_ideal_rate_of_a_non_paralysable_counter():
    assert model_records.ideal_rate(100.0, 5.0) == pytest.approx(100.0 / 1.5)
    assert model_records.ideal_rate(1.0, 5.0) == pytest.approx(1.0, rel=0.01)


def test_drift_coefficients_of_a_known_quadratic():
    def delay(delta):
        return 4.0 * (1 + 0.004 * delta + 2e-5 * delta ** 2)
    linear, quadratic = model_records.drift_coefficients(delay(0), delay(-47), delay(58), -47.0, 58.0)
    assert linear == pytest.approx(0.004)
    assert quadratic == pytest.approx(2e-5)
    swapped = model_records.drift_coefficients(delay(0), delay(58), delay(-47), 58.0, -47.0)
    assert swapped == pytest.approx((linear, quadratic))


def test_line_interpolation_between_codes():
    blocks = {f"line{code}_ns": float(code) for code in (0, 1, 2, 4, 8, 16, 32, 64, 127)}
    assert model_records.line_at(blocks, 48) == pytest.approx(48.0)
    with pytest.raises(model_records.RecordError):
        model_records.line_at(blocks, 200)


def test_points_parse_and_garbled_output_fails():
    assert model_records.points("point code=3 holdoff_ns=2.5\n") == [{"code": 3.0, "holdoff_ns": 2.5}]
    with pytest.raises(model_records.RecordError):
        model_records.points("no points here\n")


def test_record_table_keeps_every_corner_column(tmp_path):
    rows = [{"corner": "tt", "failure": "no parameter file"}, {"corner": "ss_hot", "model_code": 1}]
    path = tmp_path / "fits.csv"
    model_records.write_csv(path, rows, "generated")
    assert path.read_text().splitlines() == ["# generated", "corner,failure,model_code",
                                             "tt,no parameter file,", "ss_hot,,1"]
