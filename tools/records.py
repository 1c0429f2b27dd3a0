#!/usr/bin/env python3
# ==============================================================================
# records.py : corner records of benches outside CI
# ==============================================================================

import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicerun import rst_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "duiq.toml"
WORK = ROOT / "build" / "records"
DOC = ROOT / "doc" / "records"
PARALLEL_RUNS = 2

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


# ==============================================================================
# Records
# ==============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vdd_logic: float
    temp: int


CORNERS = [
    Corner("tt",      "tt", 3.30, 1.80,  27),
    Corner("ss_cold", "ss", 2.97, 1.62, -20),
    Corner("ss_hot",  "ss", 2.97, 1.62,  85),
    Corner("ff_cold", "ff", 3.63, 1.98, -20),
    Corner("ff_hot",  "ff", 3.63, 1.98,  85),
]


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    about: str
    positive: bool = False


@dataclass(frozen=True)
class Record:
    bench: str
    deck: str
    title: str
    design: str
    figures: tuple
    failure_count: str = ""


RECORDS = {
    "holdoff_range": Record(
        bench="holdoff_range",
        deck="bench/holdoff_range.spice",
        title="Hold-off line against trim code",
        design=(
            "duiq_holdoff delays the rising edge of its input by a starved "
            "current that a binary-weighted load stretches, so the delay grows "
            "with the 7-bit trim code. The testbench drives the line as the mux "
            "output does, loads it with the reset gate input, and runs every "
            "code from power-up, with the code held at shifter levels."
        ),
        figures=(
            Figure("delay0_ns",     "ns", "delay at code 0", positive=True),
            Figure("delay1_ns",     "ns", "delay at code 1", positive=True),
            Figure("delay64_ns",    "ns", "delay at code 64", positive=True),
            Figure("delay126_ns",   "ns", "delay at code 126", positive=True),
            Figure("delay127_ns",   "ns", "delay at code 127", positive=True),
            Figure("step_ns",       "ns", "largest step between adjacent codes"),
            Figure("least_step_ns", "ns", "smallest step between adjacent codes"),
            Figure("monotonic",     "",   "1 if every step is positive"),
            Figure("recovery_ns",   "ns", "largest recovery of the falling edge", positive=True),
            Figure("static_ua",     "uA", "largest idle current"),
        ),
        failure_count="measure_failures",
    ),
    "shifters": Record(
        bench="shifters",
        deck="bench/shifters.spice",
        title="Level shifters and count output",
        design=(
            "duiq_lsup lifts 1.8 V logic to the 3.3 V blocks and stays low while "
            "vdd_logic is absent, and duiq_lsdown brings 3.3 V pulses down to "
            "1.8 V. duiq_output gives one count pulse per avalanche from the "
            "Schmitt output, with cal33 passed through a latch that is "
            "transparent only while sch is high, so a change of cal never cuts "
            "or adds a pulse. The testbench drives the count output twice, once "
            "through 1 kOhm sources with exact edge timing and once as the front "
            "end drives it, with sch from an inverter sized as the Schmitt "
            "output stage and cal through a kit buffer and duiq_lsup."
        ),
        figures=(
            Figure("lsup_unpowered_v",      "V",  "up-shifter output while vdd_logic is absent"),
            Figure("lsup_rise_ns",          "ns", "up-shifter rising delay", positive=True),
            Figure("lsup_fall_ns",          "ns", "up-shifter falling delay", positive=True),
            Figure("lsup_duty_pct",         "%",  "up-shifter duty cycle at 250 MHz", positive=True),
            Figure("lsup_static_ua",        "uA", "up-shifter static current"),
            Figure("lsdown_rise_ns",        "ns", "down-shifter rising delay", positive=True),
            Figure("lsdown_fall_ns",        "ns", "down-shifter falling delay", positive=True),
            Figure("count_width_ns",        "ns", "count pulse of one event", positive=True),
            Figure("count_cal_v",           "V",  "highest count during an event while cal33 is high"),
            Figure("cal_skew_ns",           "ns", "cal33 rising after sch falls", positive=True),
            Figure("cal_start_width_ns",    "ns", "count high time with cal33 rising after sch falls"),
            Figure("cal_end_high_ns",       "ns", "count high time with cal33 falling while sch is low"),
            Figure("fe_count_width_ns",     "ns", "front-end drive, count pulse of one event", positive=True),
            Figure("fe_count_cal_v",        "V",  "front-end drive, highest count while cal33 is high"),
            Figure("fe_cal_skew_ns",        "ns", "front-end drive, cal33 rising after sch falls", positive=True),
            Figure("fe_cal_start_width_ns", "ns", "front-end drive, count high time with cal33 rising after sch falls"),
            Figure("fe_cal_end_high_ns",    "ns", "front-end drive, count high time with cal33 falling while sch is low"),
        ),
    ),
}

FAILED = "failed"


# ==============================================================================
# Runs
# ==============================================================================

def configuration(record):
    """Use the project's configuration if it holds the bench, else a scratch
    one under build/ that includes it and adds the bench."""
    with open(CONFIG, "rb") as stream:
        benches = tomllib.load(stream).get("bench", [])
    if any(bench.get("name") == record.bench for bench in benches):
        return CONFIG
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{record.bench}.toml"
    path.write_text(
        f'include = "{CONFIG.relative_to(ROOT)}"\n\n'
        f'[[bench]]\nname = "{record.bench}"\ndeck = "{record.deck}"\n')
    return path


def run_corner(record, config, corner):
    """Run the bench at one corner. Returns the exit code and the text of the
    ngspice log, or None when signoff left no log."""
    out = WORK / f"{record.bench}_{corner.name}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), record.bench,
               "--corner", corner.name, "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (WORK / f"{record.bench}_{corner.name}.log").write_text(result.stdout)
    log = out / "spec" / record.bench / corner.name / "run.log"
    return result.returncode, log.read_text() if log.exists() else None


# ==============================================================================
# Parsing
# ==============================================================================

def parse_figures(text, record):
    """Figures of one run, by name. A figure that is missing, printed twice
    with different values, not a finite number, or not positive where it must
    be, is failed. Every figure is failed if the deck counted failed measures."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        values.setdefault(name, []).append(value)

    if record.failure_count:
        count = values.get(record.failure_count, [None])
        if len(set(count)) != 1 or count[0] is None or count[0] != 0:
            return {figure.name: FAILED for figure in record.figures}

    figures = {}
    for figure in record.figures:
        found = values.get(figure.name, [])
        if not found or None in found or len(set(found)) != 1:
            figures[figure.name] = FAILED
        elif figure.positive and found[0] <= 0:
            figures[figure.name] = FAILED
        else:
            figures[figure.name] = found[0]
    return figures


def run_record(record):
    config = configuration(record)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = list(pool.map(lambda corner: run_corner(record, config, corner), CORNERS))
    results = {}
    for corner, (code, text) in zip(CORNERS, runs):
        if code != 0 or text is None:
            results[corner.name] = {figure.name: FAILED for figure in record.figures}
        else:
            results[corner.name] = parse_figures(text, record)
    return config, results


# ==============================================================================
# Output
# ==============================================================================

def cell(value):
    return value if value == FAILED else f"{value:.4g}"


def paragraph(text):
    return textwrap.wrap(text, width=79, break_on_hyphens=False)


def render(record, config, results, target):
    title = f"{record.title} records"
    config_name = config.relative_to(ROOT)
    failures = [(corner, figure.name) for corner in results
                for figure in record.figures if results[corner][figure.name] == FAILED]
    lines = [
        f".. Generated by make {target} (python3 tools/records.py {record.bench}) "
        "from the schematic netlists. Do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        *paragraph(record.design),
        "",
        "1. Conditions",
        "-------------",
        "",
        *paragraph(
            f"Every figure comes from the schematic, simulated in ngspice by "
            f"``signoff sim {config_name} {record.bench} --corner CORNER`` on "
            f"{record.deck}, one run at each corner below. No extracted layout "
            "and no mismatch draw is included."),
        "",
    ]
    lines += rst_table(
        ["corner", "process", "vdd (V)", "vdd_logic (V)", "temperature (C)"],
        [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.vdd_logic:g}", f"{corner.temp:g}"]
         for corner in CORNERS])
    lines += [
        "",
        "2. Results",
        "----------",
        "",
        *paragraph(
            "The following table gives each figure at each corner. A measure "
            "that did not run, or a run that did not finish, is written as "
            "failed."),
        "",
    ]
    header = ["figure", "unit"] + [corner.name for corner in CORNERS] + ["description"]
    rows = [[figure.name, figure.unit or "-"]
            + [cell(results[corner.name][figure.name]) for corner in CORNERS]
            + [figure.about] for figure in record.figures]
    lines += rst_table(header, rows)
    lines.append("")
    if failures:
        listed = ", ".join(f"{name} at {corner}" for corner, name in failures)
        lines += [*paragraph(f"{len(failures)} figures failed: {listed}."), ""]
    else:
        lines += ["Every measure ran at every corner.", ""]
    return "\n".join(lines)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a record bench at the five corners")
    parser.add_argument("bench", choices=sorted(RECORDS))
    parser.add_argument("--target", help="make target named in the record")
    arguments = parser.parse_args(argv)

    record = RECORDS[arguments.bench]
    target = arguments.target or record.bench.replace("_", "-")
    config, results = run_record(record)
    DOC.mkdir(parents=True, exist_ok=True)
    path = DOC / f"{record.bench}.rst"
    path.write_text(render(record, config, results, target))
    failed = sum(value == FAILED for corner in results.values() for value in corner.values())
    print(f"wrote {path.relative_to(ROOT)}, {failed} failed figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
