# ==============================================================================
# test_mismatch_record.py : reading of the core mismatch draws
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import mismatch_record  # noqa: E402
from mismatch_record import RecordError  # noqa: E402

FIGURES = {
    "quench_ns": 1.30319, "reset_margin_ns": 0.13039, "reset_pulse_ns": 0.47741,
    "schmitt_upper_v": 2.551317, "latch_off_margin_v": 0.361317, "resting_anode_v": 0.0085437,
    "sns_trip_distance_v": 1.393761, "idle_vdd_ua": 0.9243974, "idle_drift_ua": -0.0036705,
    "sense_trip_v": 1.867574,
}


def log(figures=FIGURES, extra=""):
    """An ngspice log as the deck leaves it, measures first."""
    lines = ["idle_a              =  9.243231e-07 from=  2.800000e-08 to=  3.600100e-08",
             "sns_rest            =  3.261335e+00"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n" + extra + "Note: Simulation executed from .control section\n"


def write_draws(folder, place, values):
    """One run.log a draw, with quench_ns and reset_margin_ns taken from values."""
    for number, (quench, margin) in enumerate(values, 1):
        figures = dict(FIGURES, quench_ns=quench, reset_margin_ns=margin)
        path = folder / "spec" / "core_mismatch" / f"{place}_sample_{number}" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(log(figures))


# ------------------------------------------------------------------------------
# One draw
# ------------------------------------------------------------------------------

def test_figures_of_a_draw():
    figures = mismatch_record.read_sample(log())
    assert figures["quench_ns"] == pytest.approx(1.30319)
    assert figures["idle_vdd_ua"] == pytest.approx(0.9243974)
    assert figures["latch_off_margin_v"] == pytest.approx(0.361317)
    assert "sns_rest" not in figures


@pytest.mark.parametrize("name", mismatch_record.PRINTED)
def test_missing_figure_fails(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(RecordError, match=name):
        mismatch_record.read_sample(log(figures))


@pytest.mark.parametrize("field", ["nan", "inf", "1.3.0", "-"])
def test_garbled_figure_fails(field):
    text = log().replace("quench_ns = 1.3031900000e+00", f"quench_ns = {field}")
    with pytest.raises(RecordError, match="quench_ns"):
        mismatch_record.read_sample(text)


def test_figure_printed_twice_with_another_value_fails():
    with pytest.raises(RecordError, match="twice"):
        mismatch_record.read_sample(log(extra="quench_ns = 1.2\n"))


def test_error_line_fails_a_draw_with_every_figure():
    text = log(extra="Error: the second photon came before the first cycle had ended\n")
    with pytest.raises(RecordError, match="second photon"):
        mismatch_record.read_sample(text)


def test_empty_log_fails():
    with pytest.raises(RecordError):
        mismatch_record.read_sample("")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_summary_known_answer():
    result = mismatch_record.summary([1.0, 2.0, 3.0, 4.0], "high")
    assert result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert result["worst"] == 4.0


@pytest.mark.parametrize("values", [[1.2, 1.4, 1.3], [1.4, 1.2, 1.3]])
def test_worst_draw_in_both_orders(values):
    assert mismatch_record.summary(values, "high")["worst"] == 1.4
    assert mismatch_record.summary(values, "low")["worst"] == 1.2


def test_one_draw_has_no_sigma():
    with pytest.raises(RecordError):
        mismatch_record.summary([1.3], "high")


# ------------------------------------------------------------------------------
# One place
# ------------------------------------------------------------------------------

def test_place_takes_the_worst_of_each_figure(tmp_path):
    write_draws(tmp_path, "ss_hot", [(1.40, 0.20), (1.48, 0.12), (1.44, 0.16)])
    result = mismatch_record.read_place(tmp_path, "ss_hot", 3)
    assert result["quench_ns"]["worst"] == pytest.approx(1.48)
    assert result["quench_ns"]["mean"] == pytest.approx(1.44)
    assert result["reset_margin_ns"]["worst"] == pytest.approx(0.12)
    assert result["reset_margin_ns"]["sigma"] == pytest.approx(0.04)
    assert result["latch_off_margin_v"]["ratio"] == math.inf


def test_place_with_a_missing_draw_fails(tmp_path):
    write_draws(tmp_path, "ss_hot", [(1.40, 0.20), (1.48, 0.12)])
    with pytest.raises(RecordError, match="draw 3"):
        mismatch_record.read_place(tmp_path, "ss_hot", 3)


def test_place_with_a_draw_missing_a_figure_fails(tmp_path):
    write_draws(tmp_path, "ff_hot", [(1.10, 0.09), (1.12, 0.08)])
    figures = dict(FIGURES)
    del figures["idle_vdd_ua"]
    (tmp_path / "spec" / "core_mismatch" / "ff_hot_sample_2" / "run.log").write_text(log(figures))
    with pytest.raises(RecordError, match="draw 2: no figure for idle_vdd_ua"):
        mismatch_record.read_place(tmp_path, "ff_hot", 2)


# ------------------------------------------------------------------------------
# Replica
# ------------------------------------------------------------------------------

def test_committed_replica_matches_the_core():
    mismatch_record.check_replica((ROOT / mismatch_record.SCHEMATIC).read_text(),
                                  (ROOT / mismatch_record.DECK).read_text())


def test_replica_of_another_width_fails():
    deck = (ROOT / mismatch_record.DECK).read_text()
    changed = deck.replace("XMSP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 ",
                           "XMSP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 ")
    assert changed != deck
    with pytest.raises(RecordError, match="XMSP"):
        mismatch_record.check_replica((ROOT / mismatch_record.SCHEMATIC).read_text(), changed)
