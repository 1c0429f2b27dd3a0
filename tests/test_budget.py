# ==============================================================================
# test_budget.py : figure, code and wiring parsers of the budget tool
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import budget  # noqa: E402

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
onset               =  4.003200e-08
quench_ns = 1.3031300000e+00
quench_gate_ns = 9.8763000000e-01
trip_distance_v = -2.5000000000e-02
"""


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_printed_figures_are_read_with_their_sign():
    figures = budget.parse_figures(LOG, ("quench_ns", "quench_gate_ns", "trip_distance_v"))
    assert figures == {"quench_ns": pytest.approx(1.30313), "quench_gate_ns": pytest.approx(0.98763),
                       "trip_distance_v": pytest.approx(-0.025)}


def test_missing_figure_fails():
    with pytest.raises(budget.BudgetError, match="quench_sense_ns"):
        budget.parse_figures(LOG, ("quench_ns", "quench_sense_ns"))


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3", "failed"])
def test_garbled_figure_fails(value):
    with pytest.raises(budget.BudgetError):
        budget.parse_figures(LOG + f"quench_sense_ns = {value}\n", ("quench_sense_ns",))


def test_empty_log_fails():
    with pytest.raises(budget.BudgetError):
        budget.parse_figures("", ("quench_ns",))


# ------------------------------------------------------------------------------
# Calibrated codes
# ------------------------------------------------------------------------------

def test_codes_come_from_the_transistor_column(tmp_path):
    path = tmp_path / "fits.csv"
    path.write_text("# generated\ncorner,model_code,transistor_code\ntt,25,27\nss_hot,2,1\n")
    assert budget.calibrated_codes(path) == {"tt": 27, "ss_hot": 1}


def test_codes_without_their_column_fail(tmp_path):
    path = tmp_path / "fits.csv"
    path.write_text("corner,model_code\ntt,27\n")
    with pytest.raises(budget.BudgetError):
        budget.calibrated_codes(path)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

NETLIST = """.subckt duiq_core anode vdd vss
X0 anode rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5
Cw0 anode mq_g 2e-15
Cw1 vdd anode 3f
Cw2 sns senseh 1.5e-15
Cw3 senseh vss 0.5f
Cw4 mq_g vdd 4e-15
.ends duiq_core
"""


def test_wiring_adds_every_capacitor_on_a_net_in_either_order():
    wiring = budget.wiring_ff(NETLIST)
    assert wiring == {"anode": pytest.approx(5.0), "mq_g": pytest.approx(6.0), "sns": pytest.approx(1.5),
                      "senseh": pytest.approx(2.0)}


def test_net_without_wiring_fails():
    with pytest.raises(budget.BudgetError, match="sns"):
        budget.wiring_ff(NETLIST.replace("Cw2 sns senseh", "Cw2 foot senseh"))


# ------------------------------------------------------------------------------
# Table figures
# ------------------------------------------------------------------------------

def test_figure_rounding_to_zero_has_no_sign():
    assert budget.fixed(-0.0004, 2) == "0.00"
    assert budget.fixed(-0.006, 2) == "-0.01"
    assert budget.fixed(1.2346, 3) == "1.235"


# ------------------------------------------------------------------------------
# Run checks
# ------------------------------------------------------------------------------

def test_run_at_another_code_fails():
    run = budget.Run("budget_holdoff", "tt", (), code=27, figures={"code_set": 27.0, "code_read": 19.0})
    with pytest.raises(budget.BudgetError, match="reads code 19"):
        budget.check([run])


def test_avalanche_outside_the_window_fails():
    run = budget.Run("budget_energy", "tt", (), code=27,
                     figures={"code_set": 27.0, "static_avalanche_ua": 0.0, "idle_avalanche_ua": 180.0})
    with pytest.raises(budget.BudgetError, match="not armed"):
        budget.check([run])
