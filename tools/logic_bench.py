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

# Case kinds of tb_logic, in its scenario order
KINDS = ("start_clock_high", "photon_before_cal", "photon_in_search", "photon_last_trial", "reset_in_trial",
         "restart_in_search", "clock_stop_idle", "clock_stop_search", "short_start", "start_held",
         "clock_stop_trial")
WORST = ("done_from_idle_periods", "done_from_search_periods")

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
COUNT = re.compile(r"^\d+$")
DECIMAL = re.compile(r"^\d+(\.\d+)?$")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    top: str
    source: str
    counts: tuple
    markers: tuple
    nonzero: tuple
    worst: tuple = ()
    parameters: tuple = ()


def logic_benches():
    counts = ("cases", "checks", "failures") + tuple(f"{prefix}_{kind}" for kind in KINDS
                                                      for prefix in ("checks", "failures"))
    nonzero = ("cases",) + tuple(f"checks_{kind}" for kind in KINDS)
    return [Bench(f"logic_{part}", "tb_logic", "model/tb_logic.sv", counts, (("FAIL ", "failures"),), nonzero,
                  WORST, (("PART", part), ("PARTS", LOGIC_PARTS))) for part in range(LOGIC_PARTS)]


RESET = Bench("reset", "tb_reset", "model/tb_reset.sv", ("reset_checks", "reset_unknowns", "reset_failures"),
              (("UNKNOWN ", "reset_unknowns"), ("FAIL ", "reset_failures")), ("reset_checks",))


# ==============================================================================
# Reading a run
# ==============================================================================

def parse_run(text, bench):
    """The bench's figures and its failure lines; anything missing, doubled or garbled raises."""
    figures = {}
    lines = []
    marked = {marker: 0 for marker, _ in bench.markers}
    for line in text.splitlines():
        marker = next((marker for marker in marked if line.startswith(marker)), None)
        if marker is not None:
            marked[marker] += 1
            lines.append(line)
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in bench.counts + bench.worst:
            continue
        name, value = match.group(1), match.group(2).strip()
        form = COUNT if name in bench.counts else DECIMAL
        if not form.match(value):
            raise BenchError(f"{bench.name}: unreadable figure line '{line}'")
        if name in figures:
            raise BenchError(f"{bench.name}: {name} printed twice")
        figures[name] = int(value) if name in bench.counts else float(value)
    missing = [name for name in bench.counts + bench.worst if name not in figures]
    if missing:
        raise BenchError(f"{bench.name}: no figure for {', '.join(missing)}")
    for name in bench.nonzero:
        if figures[name] == 0:
            raise BenchError(f"{bench.name}: {name} = 0, so nothing was checked")
    for marker, name in bench.markers:
        if figures[name] != marked[marker]:
            raise BenchError(f"{bench.name}: {name} = {figures[name]} but {marked[marker]} lines say what failed")
    return figures, lines


def total(results, name):
    return sum(figures[name] for figures, _ in results)


def worst(results, name):
    return max(figures[name] for figures, _ in results)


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


def summary(logic, reset):
    """Figure lines of the whole bench. The reset test's failed search checks count as failures."""
    lines = [f"cases = {total(logic, 'cases')}",
             f"checks = {total(logic, 'checks')}",
             f"failures = {total(logic, 'failures') + reset[0]['reset_failures']}",
             f"reset_checks = {reset[0]['reset_checks']}",
             f"reset_unknowns = {reset[0]['reset_unknowns']}",
             f"reset_failures = {reset[0]['reset_failures']}"]
    for kind in KINDS:
        lines.append(f"checks_{kind} = {total(logic, f'checks_{kind}')}")
        lines.append(f"failures_{kind} = {total(logic, f'failures_{kind}')}")
    lines += [f"{name} = {worst(logic, name):.2f}" for name in WORST]
    return lines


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
    for line in summary(logic, reset):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
