# ==============================================================================
# test_run_flow.py : flow report parsing and the routed search check
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

LOG = Path("timing.log")


# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

def test_worst_slacks_known_answer():
    text = "worst slack max -0.2500\nworst slack min 0.1300\n"
    assert run_flow.worst_slacks(text, LOG) == {"max": "-0.2500", "min": "0.1300"}


@pytest.mark.parametrize("text", [
    "worst slack max 0.5\n",
    "worst slack min 0.5\n",
    "worst slack max abc\nworst slack min 0.1\n",
    "worst slack max 0.5\nworst slack max 0.4\nworst slack min 0.1\n",
    "",
])
def test_missing_garbled_or_repeated_slack_fails(text):
    with pytest.raises(FlowError):
        run_flow.worst_slacks(text, LOG)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_picks_the_lowest_in_either_order(order):
    values = {"slow": {"max": "-1.2", "min": "0.6"}, "fast": {"max": "0.3", "min": "0.15"}}
    slacks = {view: values[view] for view in order}
    assert run_flow.worst_of(slacks, "max") == ("slow", "-1.2")
    assert run_flow.worst_of(slacks, "min") == ("fast", "0.15")


def test_worst_of_compares_numbers_not_text():
    slacks = {"slow": {"max": "-0.5"}, "fast": {"max": "-10.0"}}
    assert run_flow.worst_of(slacks, "max") == ("fast", "-10.0")


# ------------------------------------------------------------------------------
# Parasitic annotation
# ------------------------------------------------------------------------------

def test_dummy_tree_loads_may_lack_parasitics():
    run_flow.check_annotation("Found 1 unannotated drivers.\n clkload0/Y\nFound 0 partially unannotated drivers.\n",
                              LOG)
    run_flow.check_annotation("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", LOG)


@pytest.mark.parametrize("text", [
    "Found 2 unannotated drivers.\n clkload0/Y\n _081_/Y\nFound 0 partially unannotated drivers.\n",
    "Found 2 unannotated drivers.\n clkload0/Y\nFound 0 partially unannotated drivers.\n",
    "no annotation report\n",
])
def test_unannotated_net_or_missing_report_fails(text):
    with pytest.raises(FlowError):
        run_flow.check_annotation(text, LOG)


# ------------------------------------------------------------------------------
# Search of the RTL and of the routed netlist
# ------------------------------------------------------------------------------

def search_log(expected, found):
    lines = [f"expected: trim = {expected[0]}, saturated = {expected[1]}"]
    if found is not None:
        lines.append(f"search done: trim = {found[0]}, saturated = {found[1]}")
    return "\n".join(lines) + "\n"


def test_search_result_known_answer():
    assert run_flow.search_result(search_log((27, 0), (26, 1)), LOG) == ((27, 0), (26, 1))


@pytest.mark.parametrize("text", [
    search_log((27, 0), None),
    "search done: trim = 27, saturated = 0\n",
    "expected: trim = 27, saturated = 0\nsearch done: trim = x, saturated = 0\n",
    search_log((27, 0), (27, 0)) + "search done: trim = 27, saturated = 0\n",
])
def test_unfinished_or_garbled_search_fails(text):
    with pytest.raises(FlowError):
        run_flow.search_result(text, LOG)


def test_routed_search_at_the_rtl_code_passes():
    assert run_flow.check_search(((27, 0), (27, 0)), ((27, 0), (27, 0))) == 27


@pytest.mark.parametrize("rtl, routed", [
    (((27, 0), (27, 0)), ((27, 0), (26, 0))),
    (((27, 0), (27, 0)), ((27, 0), (27, 1))),
    (((27, 0), (26, 0)), ((27, 0), (27, 0))),
    (((27, 0), (27, 0)), ((28, 0), (28, 0))),
    (((0, 1), (0, 1)), ((0, 1), (0, 1))),
])
def test_routed_search_off_the_expectation_fails(rtl, routed):
    with pytest.raises(FlowError):
        run_flow.check_search(rtl, routed)


def test_testbench_expects_the_code_of_its_own_delays(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    source = (ROOT / "flow" / "tb_search.sv").read_text()
    constants = {name: float(re.search(rf"localparam real {name}\s*=\s*([\d.]+);", source).group(1))
                 for name in ("PERIOD_NS", "OFFSET_NS", "STEP_NS")}
    code = max(code for code in range(128)
               if constants["OFFSET_NS"] + constants["STEP_NS"] * code < constants["PERIOD_NS"])
    assert code == 27

    kit = Path(os.environ["PDK_ROOT"]) / run_flow.KIT / "verilog"
    image = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image),
                    str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"),
                    str(ROOT / "rtl" / "duiq_cal.sv"), str(ROOT / "flow" / "tb_search.sv")],
                   check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    assert run_flow.search_result(text, LOG) == ((code, 0), (code, 0))


# ------------------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------------------

REPORT = """\
--- leakage
Group                  Internal  Switching    Leakage      Total
Total                  0.000000e+00 0.000000e+00 9.118210e-10 9.118210e-10
--- search
Total                  4.1e-04 2.4e-04 9.2e-10 6.5e-04
"""


def test_power_totals_known_answer():
    totals = run_flow.power_totals(REPORT, LOG)
    assert totals["leakage"][2] == pytest.approx(9.11821e-10)
    assert totals["search"][3] == pytest.approx(6.5e-4)


@pytest.mark.parametrize("text", [
    REPORT.split("--- search")[0],
    REPORT.replace("4.1e-04", "n/a"),
    REPORT.replace("Total                  0.0", "Sum                  0.0"),
])
def test_missing_or_garbled_power_report_fails(text):
    with pytest.raises(FlowError):
        run_flow.power_totals(text, LOG)


# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------

def test_subcircuit_ports_join_continuation_lines():
    text = "* CDL\n.SUBCKT top a b\n+ c VSS VDD\nXa a b VSS VSS VDD VDD c cell\n.ENDS top\n"
    assert run_flow.subcircuit_ports(text) == ("top", ["a", "b", "c", "VSS", "VDD"])


def test_netlist_without_subcircuit_fails():
    with pytest.raises(FlowError):
        run_flow.subcircuit_ports("* empty\n")


def test_committed_netlist_is_generated_with_the_expected_ports():
    text = run_flow.COMMITTED_NETLIST.read_text()
    first = text.splitlines()[0]
    assert first.startswith("* Generated by 'python3 flow/run_flow.py") and "Do not edit" in first
    assert run_flow.subcircuit_ports(text) == (run_flow.DESIGN, run_flow.NETLIST_PORTS)


def test_idle_deck_wires_every_port_in_order():
    deck = (ROOT / "bench" / "cal_idle.spice").read_text().replace("\n+", " ")
    nodes = re.search(r"^Xcal\s+(.*)\s+duiq_cal$", deck, re.MULTILINE).group(1).split()
    wired = {"clk": "gclk", "VSS": "0", "VDD": "vdd_cal"}
    expected = [wired.get(port, re.sub(r"\[(\d)\]", r"\1", port)) for port in run_flow.NETLIST_PORTS]
    assert nodes == expected
