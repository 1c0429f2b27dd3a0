#!/usr/bin/env python3
# ==============================================================================
# schematic_corners.py : core schematic reset and quench corner record
# ==============================================================================

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import CROSSINGS, configuration, source_state
from records import CORNERS, FAILED, Figure, Record, cell, paragraph, parse_figures
from spicerun import rst_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/duiq.toml"
WORK = ROOT / "build" / "schematic_corners"
DOC = ROOT / "doc" / "records" / "schematic_corners.rst"
COMMAND = "make schematic-corners"
PARALLEL_RUNS = 2

# The crossings of the supply and temperature ranges, which no locked corner
# covers, run through a scratch configuration that adds them as corners.
CROSSING_NAMES = ("ss_cold_high", "ff_hot_low")
SCRATCH = WORK / "crossings.toml"

# The reset and phase benches print these values when a run is void (a pixel
# not at rest before the photon, or a measure that found nothing).
VOID = 999


# ------------------------------------------------------------------------------
# Benches and columns
# ------------------------------------------------------------------------------

BENCHES = {
    "quench": Record("quench", "bench/quench.spice", "", "", (
        Figure("resting_anode_v", "V",  "resting anode"),
        Figure("quench_ns",       "ns", "quench time", positive=True),
    )),
    "reset": Record("reset", "bench/reset.spice", "", "", (
        Figure("reset_pulse_ns",  "ns", "reset pulse", positive=True),
        Figure("reset_margin_ns", "ns", "reset margin"),
    )),
    "phase": Record("phase", "bench/phase.spice", "", "", (
        Figure("phase_errors",    "",   "phase errors"),
    )),
}

COLUMNS = [
    ("quench", "resting_anode_v", "resting anode (V)", "{:.3f}"),
    ("reset",  "reset_pulse_ns",  "reset pulse (ns)",  "{:.3f}"),
    ("reset",  "reset_margin_ns", "reset margin (ns)", "{:.3f}"),
    ("phase",  "phase_errors",    "phase errors",      "{:.0f}"),
    ("quench", "quench_ns",       "quench (ns)",       "{:.3f}"),
]

# Limits that the schematic alone must meet
LIMITS = {
    "resting_anode_v": (None, 0.1),
    "reset_margin_ns": (0.05, None),
    "phase_errors":    (None, 0),
}


# ==============================================================================
# Runs
# ==============================================================================

def places():
    """The locked corners' names, then the crossings'."""
    return [corner.name for corner in CORNERS] + list(CROSSING_NAMES)


def run(bench, place):
    """One bench at one corner or crossing on the core's schematic. Returns
    its figures, each failed when the run or its measure failed."""
    record = BENCHES[bench]
    out = WORK / f"{bench}_{place}"
    config = str(SCRATCH.relative_to(ROOT)) if place in CROSSING_NAMES else CONFIG
    command = ["signoff", "sim", config, bench, "--corner", place, "--schematic",
               "-j", "1", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"{bench}_{place}.log").write_text(result.stdout)
    log = out / "spec" / bench / place / "run.log"
    if not log.exists():
        return {figure.name: FAILED for figure in record.figures}
    figures = parse_figures(log.read_text(), record)
    for name, value in figures.items():
        if value != FAILED and abs(value) >= VOID:
            figures[name] = FAILED
    return figures


def run_all():
    WORK.mkdir(parents=True, exist_ok=True)
    SCRATCH.write_text(configuration([crossing for crossing in CROSSINGS if crossing["name"] in CROSSING_NAMES]))
    jobs = [(bench, place) for place in places() for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        figures = list(pool.map(lambda job: run(*job), jobs))
    results = {place: {} for place in places()}
    for (bench, place), found in zip(jobs, figures):
        results[place].update(found)
    return results


# ==============================================================================
# Record
# ==============================================================================

def state_text():
    commit, changed = source_state(ROOT)
    if changed:
        return f"the working tree of commit {commit}, with local changes to {', '.join(changed)}"
    return f"commit {commit}"


def misses(results):
    found = []
    for corner, figures in results.items():
        for name, (least, most) in LIMITS.items():
            value = figures[name]
            if value == FAILED:
                continue
            if (least is not None and value < least) or (most is not None and abs(value) > most):
                found.append(f"{name} at {corner}")
    return found


def render(results, state):
    failed = [f"{name} at {corner}" for corner, figures in results.items()
              for name, value in figures.items() if value == FAILED]
    missed = misses(results)
    lines = [
        f".. Generated by {COMMAND} (python3 tools/schematic_corners.py) from {state}. Do not edit.",
        "",
        "Reset end on the core schematic",
        "===============================",
        "",
        *paragraph(
            "The kill latch ends the reset pulse by its own timed loop, so the "
            "pulse must outlast the anode's return to ground with the core's "
            "schematic alone, without the extracted wiring. These runs hold "
            "duiq_core as its schematic, with junction areas and no wire loads, "
            "and every other block as its schematic too."),
        "",
        "1. Conditions",
        "-------------",
        "",
        *paragraph(
            f"Every figure comes from the schematic, simulated in ngspice by "
            f"``signoff sim {CONFIG} BENCH --corner CORNER --schematic`` for the "
            "quench, reset and phase benches at the five corners, and at the "
            "crossings ss_cold_high (ss, -20 C, 3.63 V and 1.62 V) and ff_hot_low "
            "(ff, 85 C, 2.97 V and 1.62 V) through a scratch configuration that "
            "adds them as corners, two runs at a time. No extracted layout "
            "and no mismatch draw is included. The "
            "resting anode is read on the quench bench just before its photon, "
            "after the reset that ends the power-up event. The reset bench voids "
            "its figures when the anode is not at rest before the photon."),
        "",
        "2. Results",
        "----------",
        "",
        *paragraph(
            "The following table gives the figures at each corner and crossing. "
            "The limits "
            "are a resting anode within 0.1 V of ground, a reset margin of at "
            "least 0.05 ns and no phase errors. A run or measure that failed is "
            "written as failed."),
        "",
    ]
    header = ["corner"] + [title for _, _, title, _ in COLUMNS]
    rows = []
    for place in places():
        row = [place]
        for _, name, _, form in COLUMNS:
            value = results[place][name]
            row.append(cell(value) if value == FAILED else form.format(value))
        rows.append(row)
    lines += rst_table(header, rows)
    lines.append("")
    if failed:
        lines += [*paragraph(f"{len(failed)} figures failed: {', '.join(failed)}."), ""]
    else:
        lines += ["Every measure ran at every corner and crossing.", ""]
    if missed:
        lines += [*paragraph(f"Limits missed: {', '.join(missed)}."), ""]
    else:
        lines += ["Every limit is met at every corner and crossing.", ""]
    return "\n".join(lines), failed


def main():
    state = state_text()
    results = run_all()
    text, failed = render(results, state)
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)
    print(text)
    print(f"wrote {DOC.relative_to(ROOT)}, {len(failed)} failed figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
