# ==============================================================================
# test_kit_cells.py : kit cells extracted from their layouts
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit_cells  # noqa: E402


def test_extracted_cell_keeps_the_kit_ports_and_carries_areas_and_wiring(tmp_path):
    text = kit_cells.extract("buf_1", tmp_path)
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[1] == "extracted__buf_1"
    assert header.split()[2:] == kit_cells.kit_ports("buf_1")
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 4
    assert all(" ad=" in line and " pd=" in line for line in devices)
    assert any(line.startswith("C") for line in lines)


def test_extraction_is_the_same_run_to_run(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    assert kit_cells.extract("or2_1", first) == kit_cells.extract("or2_1", second)


def test_cell_that_the_kit_lacks_fails(tmp_path):
    with pytest.raises(kit_cells.ExtractionError, match="missing"):
        kit_cells.extract("nokit_cell_1", tmp_path)
