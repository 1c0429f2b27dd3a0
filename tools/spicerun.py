# ==============================================================================
# spicerun.py : batch ngspice runs and table output helpers
# ==============================================================================

import csv
import math
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TABLES = BUILD / "tables"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
RUN_TIMEOUT_S = 900


# ==============================================================================
# Corners
# ==============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float
    vdd_logic: float


CORNERS = {
    "tt":      Corner("tt",      "tt", 27.0,  3.30, 1.80),
    "ss_cold": Corner("ss_cold", "ss", -20.0, 2.97, 1.62),
    "ss_hot":  Corner("ss_hot",  "ss", 85.0,  2.97, 1.62),
    "ff_cold": Corner("ff_cold", "ff", -20.0, 3.63, 1.98),
    "ff_hot":  Corner("ff_hot",  "ff", 85.0,  3.63, 1.98),
}


def deck_header(title, corner):
    return "\n".join([
        title,
        f".lib {MODEL_LIB} {corner.section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vdd_logic={corner.vdd_logic:g}",
        "",
    ])


def control_block(*commands):
    """A batch .control block that writes wrdata files with names and one scale."""
    return [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *commands, ".endc", ".end"]


def junctions(w, thick=True):
    """Junction estimate of the project for one MOS of width w (um)."""
    ext = 0.5 if thick else 0.29
    return f"ad={ext * w:.4g} as={ext * w:.4g} pd={2 * (w + ext):.4g} ps={2 * (w + ext):.4g}"


# ==============================================================================
# Running ngspice
# ==============================================================================

def run_ngspice(deck, name, data_files=("out.txt",)):
    """Run one deck in batch in a fresh folder under build/ and return the
    text of each data file it writes. The folder is kept on failure."""
    (BUILD / "tmp").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=BUILD / "tmp"))
    (folder / "deck.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "deck.spice"], cwd=folder, env=env,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        timeout=RUN_TIMEOUT_S)
    (folder / "ngspice.log").write_text(result.stdout)
    missing = [file for file in data_files if not (folder / file).exists()]
    if result.returncode != 0 or missing:
        raise RuntimeError(
            f"ngspice run {name} failed (exit {result.returncode}, "
            f"missing {missing}), see {folder}")
    texts = {file: (folder / file).read_text() for file in data_files}
    shutil.rmtree(folder)
    return texts


# ==============================================================================
# Parsing
# ==============================================================================

def parse_wrdata(text, expected):
    """Parse wrdata output written with wr_vecnames and wr_singlescale.

    Returns a dict of column name to list of floats. Raises ValueError on an
    empty or garbled file, a missing column or a non-finite value."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError("ngspice data file is empty or truncated")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in expected if name.lower() not in header]
    if missing:
        raise ValueError(f"ngspice data lacks columns {missing}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"line {number}: {len(fields)} fields, expected {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"line {number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"line {number}: non-finite value in {name}")
            columns[name].append(value)
    return {name: columns[name.lower()] for name in [header[0]] + list(expected)}


# ==============================================================================
# Output
# ==============================================================================

def rst_table(header, rows):
    """A reStructuredText simple table, one line a row."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def write_csv(path, fieldnames, rows):
    if not rows:
        raise ValueError(f"no rows for {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fieldnames)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: _format(row[key]) for key in fieldnames})


def _format(value):
    return f"{value:.5g}" if isinstance(value, float) else value
