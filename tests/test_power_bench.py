# ==============================================================================
# test_power_bench.py : pixel and routed logic power added up
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import power_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

PIXEL = {"pixel_power_uw": 190.0, "supply_power_uw": 150.0, "logic_power_uw": 40.0, "idle_ua": 0.95,
         "idle_drift_ua": 0.001, "idle_logic_uw": 3.0, "idle_logic_ua": 1.7, "energy_pj": 19.0, "event1_pj": 18.5,
         "event2_pj": 19.5, "calibrated_code": 27.0}


def idle(current_ua=0.025, early_ua=0.0249, late_ua=0.0251, volts=1.8):
    return {"cal_idle_power_uw": current_ua * volts, "cal_idle_ua": current_ua,
            "cal_idle_early_ua": early_ua, "cal_idle_late_ua": late_ua}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_routed_logic_power_is_added_to_the_pixel():
    figures = power_bench.combine(PIXEL, idle(current_ua=10.0, early_ua=9.9, late_ua=10.1))
    assert figures["power_uw"] == pytest.approx(208.0)
    assert figures["cal_idle_power_uw"] == pytest.approx(18.0)
    assert figures["logic_power_uw"] == pytest.approx(58.0)
    assert figures["idle_logic_uw"] == pytest.approx(21.0)
    assert figures["idle_logic_ua"] == pytest.approx(11.7)
    assert figures["idle_ua"] == pytest.approx(0.95)
    assert figures["supply_power_uw"] == pytest.approx(150.0)
    assert figures["power_uw"] == pytest.approx(figures["supply_power_uw"] + figures["logic_power_uw"])
    assert figures["cal_idle_drift_ua"] == pytest.approx(0.2)


def test_every_pixel_figure_is_passed_on():
    figures = power_bench.combine(PIXEL, idle())
    for name in ("idle_ua", "idle_drift_ua", "energy_pj", "event1_pj", "event2_pj", "calibrated_code"):
        assert figures[name] == PIXEL[name]


# ------------------------------------------------------------------------------
# Faulty runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("current", [0.0, -0.02, math.nan])
def test_idle_current_that_no_circuit_draws_fails(current):
    with pytest.raises(BenchError):
        power_bench.combine(PIXEL, idle(current_ua=current, early_ua=current, late_ua=current))


def test_idle_current_decaying_in_its_window_passes():
    figures = power_bench.combine(PIXEL, idle(current_ua=0.034, early_ua=0.040, late_ua=0.028))
    assert figures["cal_idle_drift_ua"] == pytest.approx(-0.012)


def test_idle_current_rising_within_a_tenth_passes():
    power_bench.combine(PIXEL, idle(current_ua=0.025, early_ua=0.024, late_ua=0.026))


def test_idle_current_rising_in_its_window_fails():
    with pytest.raises(BenchError, match="not idle"):
        power_bench.combine(PIXEL, idle(current_ua=0.025, early_ua=0.020, late_ua=0.030))


@pytest.mark.parametrize("drift", [math.nan, math.inf])
def test_garbled_idle_halves_fail(drift):
    with pytest.raises(BenchError):
        power_bench.combine(PIXEL, idle(current_ua=0.025, early_ua=0.025, late_ua=drift))


@pytest.mark.parametrize("name", ["energy_pj", "idle_logic_ua"])
def test_missing_figure_fails(name):
    broken = dict(PIXEL)
    del broken[name]
    with pytest.raises(KeyError):
        power_bench.combine(broken, idle())


def test_bench_outside_signoff_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "power_bench.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr
    assert "power_uw" not in done.stdout
