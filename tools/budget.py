#!/usr/bin/env python3
# ==============================================================================
# budget.py : quench, hold-off, energy and wiring budget tables
# ==============================================================================

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from crossings import source_state  # noqa: E402
from spicerun import rst_table  # noqa: E402

CONFIG = "signoff/duiq.toml"
SCRATCH_BENCHES = ("budget_holdoff", "budget_energy", "budget_gates")
CORE_CONFIG = "signoff/duiq_core.toml"
EXTRACTED = ROOT / "build" / "extracted" / "duiq_core.spice"
CODES = ROOT / "doc" / "records" / "model_fits.csv"
DOC = ROOT / "doc" / "records"
CORNERS = ("tt", "ss_hot")
PARALLEL_RUNS = 2
WIRING_NETS = ("anode", "mq_g", "sns", "senseh")
# Extracted wiring that the quench ledger allows each net, in fF
WIRING_BUDGET_FF = {"anode": 20.0, "mq_g": 12.5, "sns": 11.0, "senseh": 10.5}
LATCH_UA = 100.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

QUENCH_FIGURES = ("quench_trip_ns", "quench_sense_ns", "quench_senseh_ns", "quench_gate_ns", "quench_ns",
                  "switch_point_v", "sense_trip_v", "resting_anode_v", "trip_distance_v", "schmitt_upper_v")
HOLDOFF_FIGURES = ("code_set", "code_read", "schmitt_upper_v", "path_sch_ns", "path_sch_int_ns", "path_ramp_ns",
                   "path_dly_ns", "path_rg_b_ns", "path_drv1_ns", "path_drv2_ns", "path_rst_ns", "quench_ns",
                   "reset_ns", "dead_time_ns")
ENERGY_BLOCKS = ("core33", "holdoff33", "calfront33", "shift33", "output33", "shift18", "output18", "logic18")
ENERGY_FIGURES = ("code_set", "vdd_final", "vdd_logic_final", "resting_anode_v", "static_avalanche_ua",
                  "idle_avalanche_ua", "recharge_pj", "core_rest_pj", "core_pj", "holdoff_pj", "calfront_pj",
                  "shift_pj", "output_pj", "logic_pj", "supply_static_ua", "logic_static_ua",
                  *(f"{block}_static_ua" for block in ENERGY_BLOCKS),
                  *(f"{block}_idle_ua" for block in ENERGY_BLOCKS))
GATES_FIGURES = ("code_set", "resting_anode_v", "idle_avalanche_ua", "mq_gate_pj", "reset_driver_pj",
                 "schematic_core_pj")
CAL_IDLE_FIGURES = ("cal_idle_ua", "cal_idle_power_uw")


class BudgetError(Exception):
    pass


# ==============================================================================
# Figures
# ==============================================================================

def parse_figures(text, needed):
    """The printed name = value figures of a run; a missing or garbled one raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)

    values = {}
    for name in needed:
        if name not in figures:
            raise BudgetError(f"no figure {name}")
        try:
            value = float(figures[name])
        except ValueError:
            raise BudgetError(f"figure {name} reads {figures[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"figure {name} is {figures[name]}")
        values[name] = value
    return values


def calibrated_codes(path=CODES):
    """Transistor codes of the model records, by corner."""
    try:
        with open(path, newline="") as stream:
            rows = [row for row in csv.reader(stream) if row and not row[0].startswith("#")]
    except OSError as error:
        raise BudgetError(f"no code records: {error}") from None
    header, *rows = rows
    if "corner" not in header or "transistor_code" not in header:
        raise BudgetError(f"{path.name} has no corner and transistor_code columns")
    corner, code = header.index("corner"), header.index("transistor_code")
    codes = {}
    for row in rows:
        try:
            codes[row[corner]] = int(row[code])
        except (IndexError, ValueError):
            raise BudgetError(f"{path.name}: unreadable row {row}") from None
    return codes


def wiring_ff(text, nets=WIRING_NETS):
    """Sum of the extracted capacitors on each net, in fF."""
    totals = {net: 0.0 for net in nets}
    found = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        value = spice_number(words[3])
        for net in set(words[1:3]) & set(nets):
            totals[net] += value * 1e15
            found.add(net)
    missing = [net for net in nets if net not in found]
    if missing:
        raise BudgetError(f"no extracted capacitor on {', '.join(missing)}")
    return totals


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?", text)
    if not match:
        raise BudgetError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


# ==============================================================================
# Runs
# ==============================================================================

@dataclass
class Run:
    bench: str
    corner: str
    needed: tuple
    code: int = None
    schematic: bool = False
    figures: dict = field(default_factory=dict)

    @property
    def key(self):
        words = [self.bench, self.corner]
        if self.code is not None:
            words.append(f"code{self.code}")
        if self.schematic:
            words.append("schematic")
        return "_".join(words)

    def command(self, folder):
        words = [os.environ.get("SIGNOFF", "signoff"), "sim", str(folder.parent / "budget.toml"), self.bench, "--corner", self.corner,
                 "-j", "1", "--out", str(folder)]
        if self.code is not None:
            words += ["--at", f"code={self.code}"]
        if self.schematic:
            words.append("--schematic")
        return words


def scratch_configuration(work):
    """A configuration that adds the budget decks to the project's, so that CI never runs them."""
    lines = [f'include = "{CONFIG}"', ""]
    for bench in SCRATCH_BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "bench/{bench}.spice"', ""]
    lines += ["[[bench]]", 'name = "budget_cal_idle"', 'deck = "bench/cal_idle.spice"', ""]
    path = work / "budget.toml"
    path.write_text("\n".join(lines))
    return path


def simulate(run, work):
    folder = work / run.key
    done = subprocess.run(run.command(folder.relative_to(ROOT)), cwd=ROOT, capture_output=True, text=True)
    (work / f"{run.key}.log").write_text(done.stdout + done.stderr)
    # signoff sim also exits non-zero when a row on the bench misses its limit,
    # which is no fault of the run; any other complaint is.
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    broken = [line for line in rows if ", missed " not in line and ", met " not in line]
    if done.returncode != 0 and (broken or not rows):
        raise BudgetError(f"{run.key}: signoff sim failed (exit {done.returncode}), see {run.key}.log")
    logs = sorted(folder.glob(f"spec/{run.bench}/*/run.log"))
    if len(logs) != 1:
        raise BudgetError(f"{run.key}: {len(logs)} run logs where one was expected")
    try:
        run.figures = parse_figures(logs[0].read_text(errors="replace"), run.needed)
    except BudgetError as error:
        raise BudgetError(f"{run.key}: {error}") from None
    return run


def plan(corners, codes):
    runs = []
    for corner in corners:
        if corner not in codes:
            raise BudgetError(f"no calibrated code for {corner} in the model records")
        code = codes[corner]
        runs += [
            Run("quench", corner, QUENCH_FIGURES),
            Run("budget_holdoff", corner, HOLDOFF_FIGURES, code=0),
            Run("budget_holdoff", corner, HOLDOFF_FIGURES, code=code),
            Run("budget_energy", corner, ENERGY_FIGURES, code=code),
            Run("budget_gates", corner, GATES_FIGURES, code=code, schematic=True),
            Run("budget_cal_idle", corner, CAL_IDLE_FIGURES),
        ]
    return runs


def extract():
    done = subprocess.run([os.environ.get("SIGNOFF", "signoff"), "extract", CORE_CONFIG, "duiq_core"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not EXTRACTED.is_file():
        raise BudgetError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return wiring_ff(EXTRACTED.read_text())


# ==============================================================================
# Checks
# ==============================================================================

def check(runs):
    """Each run must have simulated the code it was given and one avalanche alone."""
    for run in runs:
        figures = run.figures
        if run.code is not None and round(figures["code_set"]) != run.code:
            raise BudgetError(f"{run.key}: ran at code {figures['code_set']:g}")
        if "code_read" in figures and round(figures["code_read"]) != run.code:
            raise BudgetError(f"{run.key}: the shifted trim reads code {figures['code_read']:g}")
        for name in ("static_avalanche_ua", "idle_avalanche_ua"):
            if name in figures and not figures[name] < LATCH_UA:
                raise BudgetError(f"{run.key}: an avalanche outside the count window ({name} "
                                  f"{figures[name]:.4g} uA), so the loop is not armed")


# ==============================================================================
# Tables
# ==============================================================================

QUENCH_ROWS = [
    ("(a)", "anode reaches the sense trip", "quench_trip_ns"),
    ("(b)", "sns falls through the sense inverter's switching point", "quench_sense_ns"),
    ("(c)", "senseh rises through half the supply", "quench_senseh_ns"),
    ("(d)", "mq_g falls through half the supply", "quench_gate_ns"),
    ("(e)", "anode reaches the Schmitt upper threshold", "quench_ns"),
]

HOLDOFF_ROWS = [
    ("sch", "falls", "path_sch_ns"),
    ("sch_int", "falls", "path_sch_int_ns"),
    ("mid (line)", "falls", "path_ramp_ns"),
    ("dly", "rises", "path_dly_ns"),
    ("rg_b", "falls", "path_rg_b_ns"),
    ("drv1", "rises", "path_drv1_ns"),
    ("drv2", "falls", "path_drv2_ns"),
    ("rst", "rises", "path_rst_ns"),
]

ENERGY_ROWS = [
    ("anode recharge through M_Q", "extracted, anode pin", lambda energy, gates: energy["recharge_pj"]),
    ("M_Q's gate (mq_g)", "schematic, pull-up currents", lambda energy, gates: gates["mq_gate_pj"]),
    ("reset driver and M_R's gate", "schematic, pull-up currents", lambda energy, gates: gates["reset_driver_pj"]),
    ("rest of duiq_core", "extracted less the rows above",
     lambda energy, gates: energy["core_rest_pj"] - gates["mq_gate_pj"] - gates["reset_driver_pj"]),
    ("hold-off line and bank", "duiq_holdoff", lambda energy, gates: energy["holdoff_pj"]),
    ("mux and flops", "duiq_calfront", lambda energy, gates: energy["calfront_pj"]),
    ("shifters", "duiq_lsup x10, duiq_lsdown", lambda energy, gates: energy["shift_pj"]),
    ("output", "duiq_output", lambda energy, gates: energy["output_pj"]),
    ("logic", "clock gates", lambda energy, gates: energy["logic_pj"]),
]

STATIC_ROWS = [
    ("duiq_core", "core33", None),
    ("duiq_holdoff", "holdoff33", None),
    ("duiq_calfront", "calfront33", None),
    ("shifters", "shift33", "shift18"),
    ("duiq_output", "output33", "output18"),
    ("clock gates", None, "logic18"),
]


def fixed(value, digits):
    """value to digits places, with no minus sign on a figure that rounds to zero"""
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def ns(value):
    return fixed(value, 3)


def by_corner(runs, bench, corner, code=None):
    for run in runs:
        if run.bench == bench and run.corner == corner and (code is None or run.code == code):
            return run.figures
    raise BudgetError(f"no {bench} run at {corner}")


def quench_table(runs, corners):
    lines = ["The quench breakdown gives each crossing's time from the avalanche onset (SPAD current rising",
             "through 100 uA) and its step from the crossing above it, in ns.", ""]
    header = ["point", "crossing"] + [f"{corner} {part}" for corner in corners for part in ("time", "step")]
    rows = []
    previous = {corner: 0.0 for corner in corners}
    for label, text, name in QUENCH_ROWS:
        row = [label, text]
        for corner in corners:
            figure = by_corner(runs, "quench", corner)[name]
            row += [ns(figure), ns(figure - previous[corner])]
            previous[corner] = figure
        rows.append(row)
    lines += rst_table(header, rows)

    lines += ["", "The sense trip is the anode voltage at crossing (b). The following table gives it with the",
              "switching point of the sense inverter, the resting anode before the photon and the Schmitt upper",
              "threshold, in V.", ""]
    header = ["figure"] + list(corners)
    rows = []
    for text, name in (("sense inverter switching point", "switch_point_v"), ("sense trip", "sense_trip_v"),
                       ("resting anode (magnitude)", "resting_anode_v"),
                       ("trip distance from the resting anode", "trip_distance_v"),
                       ("Schmitt upper threshold", "schmitt_upper_v")):
        rows.append([text] + [f"{by_corner(runs, 'quench', corner)[name]:.3f}" for corner in corners])
    return lines + rst_table(header, rows)


def holdoff_table(runs, corners, codes):
    lines = ["The hold-off breakdown gives each node's crossing of half the supply after the anode crosses",
             "the Schmitt upper threshold, and its step from the node above it, in ns. The hold-off as the",
             "specification defines it ends at rst.", ""]
    for corner in corners:
        shortest = by_corner(runs, "budget_holdoff", corner, 0)
        calibrated = by_corner(runs, "budget_holdoff", corner, codes[corner])
        header = ["node", "edge", "code 0 time", "step", f"code {codes[corner]} time", "step"]
        rows = [["anode", "rises", ns(0.0), "", ns(0.0), ""]]
        previous = [0.0, 0.0]
        for node, edge, name in HOLDOFF_ROWS:
            row = [node, edge]
            for index, figures in enumerate((shortest, calibrated)):
                row += [ns(figures[name]), ns(figures[name] - previous[index])]
                previous[index] = figures[name]
            rows.append(row)
        lines += [f".. table:: Hold-off path at {corner}", ""]
        lines += ["   " + line for line in rst_table(header, rows)]
        lines.append("")

    lines += ["The line runs from sch_int falling to dly rising. Its fixed part is its delay at code 0, and",
              "its trimmed part is what the code adds to that at the same corner, in ns.", ""]
    header = ["corner", "code", "line", "fixed part", "trimmed part"]
    rows = []
    for corner in corners:
        fixed = line_delay(by_corner(runs, "budget_holdoff", corner, 0))
        for code in (0, codes[corner]):
            total = line_delay(by_corner(runs, "budget_holdoff", corner, code))
            rows.append([corner, str(code), ns(total), ns(fixed), ns(total - fixed)])
    return lines + rst_table(header, rows)


def cycle_table(runs, corners, codes):
    lines = ["The cycle of one count is taken from the same runs, from the avalanche onset to the anode back",
             "within 0.25 V of ground, in ns. The reset runs from rst rising through half the supply to that",
             "point.", ""]
    header = ["corner", "code", "quench", "hold-off", "reset", "dead time"]
    rows = []
    for corner in corners:
        for code in (0, codes[corner]):
            figures = by_corner(runs, "budget_holdoff", corner, code)
            rows.append([corner, str(code), ns(figures["quench_ns"]), ns(figures["path_rst_ns"]),
                         ns(figures["reset_ns"]), ns(figures["dead_time_ns"])])
    return lines + rst_table(header, rows)


def line_delay(figures):
    return figures["path_dly_ns"] - figures["path_sch_int_ns"]


def energy_table(runs, corners, codes):
    lines = ["The energy of one count is taken by block over a 40 ns window that holds the photon, less the",
             "same block's settled idle power over the window, at the calibrated code of each corner, in pJ.",
             "The block totals come from the extracted core. The routed duiq_cal draws only its idle current,",
             "so it has no row here.", ""]
    header = ["block", "taken from"] + [f"{corner} (code {codes[corner]})" for corner in corners]
    rows = []
    totals = {corner: 0.0 for corner in corners}
    for text, source, value in ENERGY_ROWS:
        row = [text, source]
        for corner in corners:
            energy = by_corner(runs, "budget_energy", corner)
            gates = by_corner(runs, "budget_gates", corner)
            figure = value(energy, gates)
            totals[corner] += figure
            row.append(fixed(figure, 2))
        rows.append(row)
    rows.append(["total", "", *(fixed(totals[corner], 2) for corner in corners)])
    return lines + rst_table(header, rows), totals


def static_table(runs, corners, totals):
    lines = ["The static current is the mean of each supply's current from 40 to 80 ns, after power-up with",
             "the loop armed and the clock running at the pixel input, in uA. The routed duiq_cal's idle",
             "current comes from its own deck with its clock gated.", ""]
    header = ["block"] + [f"{corner} {supply}" for corner in corners for supply in ("3.3 V", "1.8 V")]
    rows = []
    sums = {(corner, supply): 0.0 for corner in corners for supply in ("high", "low")}

    def cell(figures, name, corner, supply):
        if name is None:
            return "-"
        value = figures[f"{name}_static_ua"]
        sums[(corner, supply)] += value
        return fixed(value, 3)

    for text, high, low in STATIC_ROWS:
        row = [text]
        for corner in corners:
            figures = by_corner(runs, "budget_energy", corner)
            row += [cell(figures, high, corner, "high"), cell(figures, low, corner, "low")]
        rows.append(row)
    row = ["routed duiq_cal"]
    for corner in corners:
        value = by_corner(runs, "budget_cal_idle", corner)["cal_idle_ua"]
        sums[(corner, "low")] += value
        row += ["-", f"{value:.3f}"]
    rows.append(row)
    rows.append(["total", *(f"{sums[(corner, supply)]:.3f}" for corner in corners for supply in ("high", "low"))])
    lines += rst_table(header, rows)

    lines += ["", "The power at 10 Mcps follows from the settled idle current between counts (40 ns after the",
              "photon, routed duiq_cal included) and the energy of one count, in uW. It is an estimate from this",
              "budget's fixture, which holds the code static and runs no calibration.", ""]
    header = ["corner", "static (uW)", "counts (uW)", "total (uW)"]
    rows = []
    for corner in corners:
        figures = by_corner(runs, "budget_energy", corner)
        high = sum(figures[f"{block}_idle_ua"] for block in ENERGY_BLOCKS if block.endswith("33"))
        low = sum(figures[f"{block}_idle_ua"] for block in ENERGY_BLOCKS if block.endswith("18"))
        low += by_corner(runs, "budget_cal_idle", corner)["cal_idle_ua"]
        static = high * figures["vdd_final"] + low * figures["vdd_logic_final"]
        counts = totals[corner] * 10.0
        rows.append([corner, f"{static:.2f}", f"{counts:.2f}", f"{static + counts:.2f}"])
    return lines + rst_table(header, rows)


def wiring_table(wiring):
    lines = ["The wiring capacitance of a net is the sum of the extracted capacitors on it, to every other",
             "net and to the rails, read from the extracted netlist, in fF.", ""]
    rows = [[net, f"{wiring[net]:.1f}", f"{WIRING_BUDGET_FF[net]:.1f}",
             "within" if wiring[net] <= WIRING_BUDGET_FF[net] else "over"] for net in WIRING_NETS]
    return lines + rst_table(["net", "wiring (fF)", "budget (fF)", "status"], rows)


# ==============================================================================
# Document
# ==============================================================================

def state_text():
    commit, changed = source_state(ROOT)
    if changed:
        return f"the working tree of commit {commit}, with local changes to {', '.join(changed)}"
    return f"commit {commit}"


def document(label, runs, corners, codes, wiring, state):
    command = f"python3 tools/budget.py {label}"
    energy_lines, totals = energy_table(runs, corners, codes)
    introduction = (f"The tables below are generated by ``{command}`` from {state}, at the corners "
                    f"{' and '.join(corners)}, with ngspice through ``signoff sim`` on the extracted duiq_core "
                    "and the schematics of the other blocks, except where a row says schematic. The calibrated "
                    "codes are the transistor codes of the model records. No mismatch draw is included.")
    parts = [
        [f".. Generated by {command} (make budget LABEL={label}). Do not edit: run the command again.", "",
         *textwrap.wrap(introduction, 100, break_on_hyphens=False, break_long_words=False)],
        quench_table(runs, corners),
        holdoff_table(runs, corners, codes),
        cycle_table(runs, corners, codes),
        energy_lines,
        static_table(runs, corners, totals),
        wiring_table(wiring),
    ]
    lines = []
    for part in parts:
        lines += part + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="quench, hold-off, energy and wiring budget tables")
    parser.add_argument("label", help="names doc/records/budget_LABEL.rst and the run folder")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    arguments = parser.parse_args()
    if not re.fullmatch(r"\w+", arguments.label):
        raise BudgetError(f"label {arguments.label!r} must be a plain word")
    corners = arguments.corners.split(",")

    codes = calibrated_codes()
    wiring = extract()
    work = ROOT / "build" / f"budget_{arguments.label}"
    work.mkdir(parents=True, exist_ok=True)
    scratch_configuration(work)
    runs = plan(corners, codes)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = list(pool.map(lambda run: simulate(run, work), runs))
    check(runs)

    text = document(arguments.label, runs, corners, codes, wiring, state_text())
    path = DOC / f"budget_{arguments.label}.rst"
    path.write_text(text)
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
