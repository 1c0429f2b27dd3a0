# ==============================================================================
# test_tables.py : figures and parsing of the sizing table tools
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import spicerun  # noqa: E402
from delay_tables import crossing, edge_timing  # noqa: E402
from gmid_tables import gmid_figures, threshold_estimate  # noqa: E402


# ==============================================================================
# Parsing
# ==============================================================================

GOOD = """ v-sweep i(va) i(vb)
 0.0 1.0e-6 2.0e-6
 0.1 1.5e-6 2.5e-6
 0.2 2.0e-6 3.0e-6
"""


def test_parse_good_file():
    data = spicerun.parse_wrdata(GOOD, ["i(vb)", "i(va)"])
    assert list(data) == ["v-sweep", "i(vb)", "i(va)"]
    assert data["i(vb)"] == [2.0e-6, 2.5e-6, 3.0e-6]
    assert data["v-sweep"][2] == 0.2


@pytest.mark.parametrize("text", [
    "",
    " v-sweep i(va)\n",
    GOOD.replace("2.5e-6", "garbage"),
    GOOD.replace(" 0.2 2.0e-6 3.0e-6", " 0.2 2.0e-6"),
    GOOD.replace("2.5e-6", "nan"),
    GOOD.replace("2.5e-6", "inf"),
])
def test_parse_garbled_file_raises(text):
    with pytest.raises(ValueError):
        spicerun.parse_wrdata(text, ["i(va)", "i(vb)"])


def test_parse_missing_column_raises():
    with pytest.raises(ValueError, match="i\\(vc\\)"):
        spicerun.parse_wrdata(GOOD, ["i(va)", "i(vc)"])


def test_write_csv_without_rows_raises(tmp_path):
    with pytest.raises(ValueError):
        spicerun.write_csv(tmp_path / "empty.csv", ["a"], [])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_run_without_data_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "BUILD", tmp_path)
    deck = "broken\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        spicerun.run_ngspice(deck, "broken")


# ==============================================================================
# gm/ID figures
# ==============================================================================

VTH, K, LAMBDA, VDS, STEP = 0.7, 2e-4, 0.05, 1.65, 0.05


def square_law(vgs, vds):
    overdrive = np.clip(vgs - VTH, 0, None)
    return 0.5 * K * overdrive ** 2 * (1 + LAMBDA * vds)


def test_square_law_figures():
    vgs = np.linspace(0.0, 3.3, 331)
    cgg = np.full_like(vgs, 10e-15)
    currents = [square_law(vgs, VDS + k * STEP) for k in (-1, 0, 1)]
    figures = gmid_figures(vgs, *currents, cgg, STEP, width=2.0)
    on = (vgs > VTH + 0.2) & (vgs < 3.2)
    overdrive = vgs[on] - VTH
    gm = K * overdrive * (1 + LAMBDA * VDS)
    np.testing.assert_allclose(figures["gm_id"][on], 2 / overdrive, rtol=1e-3)
    np.testing.assert_allclose(figures["id_per_w"][on], currents[1][on] / 2.0, rtol=1e-12)
    np.testing.assert_allclose(figures["gm_gds"][on],
                               2 * (1 + LAMBDA * VDS) / (LAMBDA * overdrive), rtol=1e-3)
    np.testing.assert_allclose(figures["ft"][on], gm / (2 * math.pi * 10e-15), rtol=1e-3)
    assert figures["vth"][0] == pytest.approx(VTH, abs=2e-3)


def test_pmos_sign_gives_same_figures():
    vgs = np.linspace(0.0, 3.3, 331)
    cgg = np.full_like(vgs, 10e-15)
    currents = [square_law(vgs, VDS + k * STEP) for k in (-1, 0, 1)]
    nmos = gmid_figures(vgs, *currents, cgg, STEP, width=1.0)
    pmos = gmid_figures(vgs, *(-c for c in currents), -cgg, STEP, width=1.0)
    on = vgs > VTH + 0.2
    for name in ("gm_id", "gm_gds", "ft", "id_per_w"):
        np.testing.assert_allclose(pmos[name][on], nmos[name][on], rtol=1e-12)
    assert np.all(nmos["gm_gds"][on] > 0)


def test_exponential_gm_id():
    slope_factor, thermal = 1.4, 0.02585
    vgs = np.linspace(0.0, 0.5, 501)
    current = 1e-12 * np.exp(vgs / (slope_factor * thermal))
    figures = gmid_figures(vgs, current * 0.99, current, current * 1.01,
                           np.full_like(vgs, 1e-15), STEP, width=1.0)
    np.testing.assert_allclose(figures["gm_id"][1:-1], 1 / (slope_factor * thermal), rtol=2e-3)


def test_threshold_of_shifted_device():
    vgs = np.linspace(-0.5, 2.0, 251)
    current = 0.5 * K * np.clip(vgs + 0.1, 0, None) ** 2
    assert threshold_estimate(vgs, current) == pytest.approx(-0.1, abs=2e-3)


def test_falling_sweep_raises():
    vgs = np.linspace(3.3, 0.0, 10)
    current = square_law(vgs, VDS)
    with pytest.raises(ValueError):
        gmid_figures(vgs, current, current, current, np.ones(10), STEP, 1.0)


def test_dead_device_raises():
    with pytest.raises(ValueError):
        threshold_estimate(np.linspace(0, 1, 11), np.zeros(11))


# ==============================================================================
# Edge timing
# ==============================================================================

def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


TIME = np.linspace(0, 20e-9, 2001)
VDD = 3.3


def test_crossing_of_ramps():
    rising = ramp(TIME, 2e-9, 4e-9, 0, VDD)
    assert crossing(TIME, rising, VDD / 4, True) == pytest.approx(3e-9, abs=1e-13)
    falling = VDD - rising
    assert crossing(TIME, falling, VDD / 4, False) == pytest.approx(5e-9, abs=1e-13)


def test_crossing_of_wrong_edge_raises():
    rising = ramp(TIME, 2e-9, 4e-9, 0, VDD)
    with pytest.raises(ValueError):
        crossing(TIME, rising, VDD / 2, False)
    with pytest.raises(ValueError):
        crossing(TIME, rising, VDD / 2, True, after=7e-9)


def test_crossing_after_picks_later_edge():
    pulse = ramp(TIME, 2e-9, 1e-9, 0, VDD) - ramp(TIME, 6e-9, 1e-9, 0, VDD) \
        + ramp(TIME, 10e-9, 1e-9, 0, VDD)
    assert crossing(TIME, pulse, VDD / 2, True) == pytest.approx(2.5e-9, abs=1e-13)
    assert crossing(TIME, pulse, VDD / 2, True, after=4e-9) == pytest.approx(10.5e-9, abs=1e-13)


def test_edge_timing_rising_output():
    stimulus = ramp(TIME, 2e-9, 0.1e-9, VDD, 0)
    output = ramp(TIME, 3e-9, 5e-9, 0, VDD)
    delay, slope = edge_timing(TIME, stimulus, output, VDD, True)
    assert delay == pytest.approx(5.5e-9 - 2.05e-9, abs=1e-12)
    assert slope == pytest.approx(0.6 * 5e-9, abs=1e-12)


def test_edge_timing_falling_output_after():
    stimulus = ramp(TIME, 2e-9, 0.1e-9, VDD, 0) + ramp(TIME, 12e-9, 0.1e-9, 0, VDD)
    output = ramp(TIME, 2.1e-9, 1e-9, 0, VDD) - ramp(TIME, 13e-9, 2e-9, 0, VDD)
    delay, slope = edge_timing(TIME, stimulus, output, VDD, False, after=11e-9)
    assert delay == pytest.approx(14e-9 - 12.05e-9, abs=1e-12)
    assert slope == pytest.approx(1.2e-9, abs=1e-12)
    with pytest.raises(ValueError):
        edge_timing(TIME, stimulus, VDD - output, VDD, False, after=11e-9)
