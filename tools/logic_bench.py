#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py : calibration logic bench and reset test in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/duiq_cal.sv", "model/duiq_frontend_model.sv", "model/duiq_pixel_model.sv"]
INCLUDE = "model/params"
WORK = "build/logic"
LOGIC_PARTS = 2
PARALLEL_RUNS = 2

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
NUMBER = re.compile(r"^\d+$")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    top: str
    source: str
    figures: tuple
    marker: str
    counted_by: str
    parameters: tuple = ()


def logic_benches():
    figures = ("cases", "checks", "failures")
    return [Bench(f"logic_{part}", "tb_logic", "model/tb_logic.sv", figures, "FAIL ", "failures",
                  (("PART", part), ("PARTS", LOGIC_PARTS))) for part in range(LOGIC_PARTS)]


RESET = Bench("reset", "tb_reset", "model/tb_reset.sv", ("reset_checks", "reset_unknowns"), "UNKNOWN ",
              "reset_unknowns")


# ==============================================================================
# Reading a run
# ==============================================================================

def parse_run(text, bench):
    """The bench's figures and its failure lines; anything missing, doubled or garbled raises."""
    figures = {}
    lines = []
    for line in text.splitlines():
        if line.startswith(bench.marker):
            lines.append(line)
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in bench.figures:
            continue
        name, value = match.groups()
        if not NUMBER.match(value.strip()):
            raise BenchError(f"{bench.name}: unreadable figure line '{line}'")
        if name in figures:
            raise BenchError(f"{bench.name}: {name} printed twice")
        figures[name] = int(value)
    missing = [name for name in bench.figures if name not in figures]
    if missing:
        raise BenchError(f"{bench.name}: no figure for {', '.join(missing)}")
    if figures[bench.figures[0]] == 0:
        raise BenchError(f"{bench.name}: {bench.figures[0]} = 0, so nothing was checked")
    if figures[bench.counted_by] != len(lines):
        raise BenchError(f"{bench.name}: {bench.counted_by} = {figures[bench.counted_by]} but "
                         f"{len(lines)} lines say what failed")
    return figures, lines


def total(results, name):
    return sum(figures[name] for figures, _ in results)


# ==============================================================================
# Icarus
# ==============================================================================

def run_icarus(command, log, what):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {command[0]} did not run: {error}")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        detail = (done.stderr or done.stdout).strip().splitlines()
        raise BenchError(f"{what}: {command[0]} exit {done.returncode}"
                         + (f" ({detail[0]})" if detail else "") + f", see {log}")
    return done.stdout


def build_and_run(bench, folder):
    image = folder / f"{bench.name}.vvp"
    command = ["iverilog", "-g2012", "-I", INCLUDE, "-s", bench.top, "-o", str(image)]
    command += [f"-P{bench.top}.{name}={value}" for name, value in bench.parameters]
    command += SOURCES + [bench.source]
    log = folder / f"{bench.name}_build.log"
    run_icarus(command, log, f"{bench.name} build")
    if "sorry" in log.read_text().lower():
        raise BenchError(f"{bench.name} build: Icarus left out a construct it does not support, see {log}")
    output = run_icarus(["vvp", "-n", str(image)], folder / f"{bench.name}.log", f"{bench.name} run")
    return parse_run(output, bench)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / WORK).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    benches = logic_benches() + [RESET]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda bench: build_and_run(bench, folder), benches))

    logic, reset = results[:-1], results[-1]
    for _, lines in results:
        for line in lines:
            print(line)
    print(f"cases = {total(logic, 'cases')}")
    print(f"checks = {total(logic, 'checks')}")
    print(f"failures = {total(logic, 'failures')}")
    print(f"reset_checks = {reset[0]['reset_checks']}")
    print(f"reset_unknowns = {reset[0]['reset_unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
