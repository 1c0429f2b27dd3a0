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


# ------------------------------------------------------------------------------
# Kit cells from their extracted layouts
# ------------------------------------------------------------------------------

KIT_INCLUDE = ".include /kit/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def deck_with(tmp_path, *lines):
    deck = tmp_path / "power.sp"
    deck.write_text("\n".join(["* deck", KIT_INCLUDE, *lines, ".end"]) + "\n")
    return deck


@pytest.fixture
def extracted(tmp_path, monkeypatch):
    cells = tmp_path / "kit_extracted.spice"
    cells.write_text("* cells\n")
    monkeypatch.setattr(power_bench, "EXTRACTED_CELLS", cells)
    return cells


def test_kit_cells_are_taken_from_their_extracted_layouts(tmp_path, extracted):
    deck = deck_with(tmp_path, "Xgate clk en 0 0 v v gclk sky130_fd_sc_hd__dlclkp_1",
                     "Xbuf a 0 0 v v y", "+     sky130_fd_sc_hd__buf_1")
    lines = power_bench.with_extracted_cells(deck).read_text().splitlines()
    assert lines[1] == KIT_INCLUDE
    assert lines[2] == f".include {extracted}"
    assert lines[3].endswith(" extracted__dlclkp_1")
    assert lines[5].endswith(" extracted__buf_1")
    assert not any("sky130_fd_sc_hd__" in line for line in lines)


def test_kit_cell_without_an_extracted_view_fails(tmp_path, extracted):
    deck = deck_with(tmp_path, "Xff d clk 0 0 v v q sky130_fd_sc_hd__dfrtp_1")
    with pytest.raises(BenchError, match="dfrtp_1"):
        power_bench.with_extracted_cells(deck)


def test_missing_extracted_cells_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(power_bench, "EXTRACTED_CELLS", tmp_path / "none.spice")
    with pytest.raises(BenchError, match="missing"):
        power_bench.with_extracted_cells(deck_with(tmp_path, "Xgate clk en 0 0 v v gclk sky130_fd_sc_hd__dlclkp_1"))


def test_deck_without_the_kit_library_fails(tmp_path, extracted):
    deck = tmp_path / "power.sp"
    deck.write_text("* deck\nXgate clk en 0 0 v v gclk sky130_fd_sc_hd__dlclkp_1\n.end\n")
    with pytest.raises(BenchError, match="does not include"):
        power_bench.with_extracted_cells(deck)
