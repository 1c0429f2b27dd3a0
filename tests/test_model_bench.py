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
