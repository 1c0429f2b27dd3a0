# ==============================================================================
# test_routed_spice.py : routed netlist to transistor-level subcircuit
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import routed_spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "routed_small.v"
PORTS = ["a", "b", "clk", "y", "q"]

EXPECTED = """\
* small case

.subckt small_routed a b clk y q0 q1 vdd_logic vss
X_1_ a b vss vss vdd_logic vdd_logic n1 sky130_fd_sc_hd__nand2_1
Xheld_0___DFF_P_ clk n1 vss vss vdd_logic vdd_logic held_0_ sky130_fd_sc_hd__dfxtp_1
X_2_ held_0_ vss vss vdd_logic vdd_logic y sky130_fd_sc_hd__inv_1
X_3_ n1 vss vss vdd_logic vdd_logic q0 sky130_fd_sc_hd__buf_1
X_4_ tie_lo vss vss vdd_logic vdd_logic q1 sky130_fd_sc_hd__buf_1
XTIE_1 vss vss vdd_logic vdd_logic open_TIE_1_HI tie_lo sky130_fd_sc_hd__conb_1
XDECAP_1 vss vss vdd_logic vdd_logic sky130_fd_sc_hd__decap_3
.ends
"""


@pytest.fixture(scope="module")
def cells():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / routed_spice.KIT_SPICE
    if not library.exists():
        pytest.fail(f"{library} is missing")
    return routed_spice.read_library(library)


def convert(text, cells, tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(text)
    module = routed_spice.read_verilog(netlist)
    return routed_spice.subcircuit(module, cells, "small_routed", "vdd_logic", "vss", "small case", PORTS)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_small_netlist_gives_known_subcircuit(cells, tmp_path):
    text, kept, skipped = convert(CASE.read_text(), cells, tmp_path)
    assert text == EXPECTED
    assert (kept, skipped) == (7, 2)


def test_command_line_writes_the_same_file(tmp_path):
    out = tmp_path / "small.spice"
    status = routed_spice.main([str(CASE), "--out", str(out), "--name", "small_routed",
                                "--origin", "small case", "--ports", *PORTS])
    assert status == 0
    assert out.read_text() == EXPECTED


# ------------------------------------------------------------------------------
# Faulty inputs
# ------------------------------------------------------------------------------

def test_garbled_netlist_fails(cells, tmp_path):
    text = CASE.read_text()
    garbled = text[:text.index(".Y(n1)")] + ".Y(n1;\n" + text[text.index(".Y(n1)") + 7:]
    with pytest.raises(routed_spice.NetlistError):
        convert(garbled, cells, tmp_path)


def test_truncated_netlist_fails_on_the_command_line(tmp_path):
    netlist = tmp_path / "truncated.v"
    netlist.write_text(CASE.read_text().split("endmodule")[0])
    out = tmp_path / "truncated.spice"
    assert routed_spice.main([str(netlist), "--out", str(out)]) == 1
    assert not out.exists()


def test_open_input_fails(cells, tmp_path):
    text = CASE.read_text().replace(".B(b),", "")
    with pytest.raises(routed_spice.NetlistError, match="input B"):
        convert(text, cells, tmp_path)


def test_unknown_cell_fails(cells, tmp_path):
    text = CASE.read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99")
    with pytest.raises(routed_spice.NetlistError, match="not in the library"):
        convert(text, cells, tmp_path)
