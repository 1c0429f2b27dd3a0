#!/usr/bin/env python3
# ==============================================================================
# crossings.py : shortest benches at the crossings of the ranges
# ==============================================================================

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import time

from spicerun import rst_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/duiq.toml"
WORK = "build/crossings"
DOCUMENT = "doc/crossings.rst"
COMMAND = "make crossings"
# Folders whose files make the circuit that a crossing run simulates.
SOURCES = ("design", "bench", "layout")

# ------------------------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------------------------
# The passive crossings keep the supplies and temperature of the locked corner
# of the same process, so only the resistor and capacitor corner moves.
CROSSINGS = [
    {"name": "ss_cold_high", "process": "ss", "temp": -20, "vdd": 3.63, "vdd_logic": 1.62,
     "res": "high", "cap": "high", "about": "slow and cold, 3.3 V high and 1.8 V low"},
    {"name": "ff_hot_low", "process": "ff", "temp": 85, "vdd": 2.97, "vdd_logic": 1.62,
     "res": "low", "cap": "low", "about": "fast and hot, both supplies low"},
    {"name": "ss_rc_low", "process": "ss", "temp": 85, "vdd": 2.97, "vdd_logic": 1.62,
     "res": "low", "cap": "low", "about": "ss_hot with low resistors and capacitors"},
    {"name": "ff_rc_high", "process": "ff", "temp": -20, "vdd": 3.63, "vdd_logic": 1.98,
     "res": "high", "cap": "high", "about": "ff_cold with high resistors and capacitors"},
]

BENCHES = [
    ("duiq_core", "quench"),
    ("duiq_core", "reset"),
    ("duiq_core", "avalanche"),
    ("duiq_holdoff", "range"),
    ("duiq_calfront", "calfront"),
    ("whole calibration", "holdoff"),
]

NOT_RUN = [
    ("duiq_lsup, duiq_lsdown, duiq_output", "shifters",
     "bench/shifters.spice has no [[bench]] entry in signoff/duiq.toml yet"),
]

FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def configuration(crossings):
    """Text of a scratch configuration that adds the crossings as corners."""
    lines = [f'include = "{CONFIG}"', ""]
    for crossing in crossings:
        lines += [
            "[[corner]]",
            f'name    = "{crossing["name"]}"',
            f'process = "{crossing["process"]}"',
            f'vdd     = {crossing["vdd"]}',
            f'temp    = {crossing["temp"]}',
            f'res     = "{crossing["res"]}"',
            f'cap     = "{crossing["cap"]}"',
            f'params  = {{ vdd_logic = {crossing["vdd_logic"]} }}',
            "",
        ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def parse_output(bench, corner, output, status):
    """Figures, row verdicts and the reason for a failure, from signoff sim's output."""
    result = {"figures": {}, "rows": [], "failure": ""}
    summary = None
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            summary = line.split(":", 1)[1].strip()
        elif line.startswith("row "):
            result["rows"].append(line[4:].strip())
    if summary is None:
        lines = [line for line in output.splitlines() if line.strip()]
        result["failure"] = lines[-1] if lines else f"signoff sim printed nothing (exit {status})"
        return result
    words = [word.strip() for word in summary.split(",")]
    if not all(FIGURE.match(word) for word in words):
        result["failure"] = summary
        return result
    for word in words:
        name, value = word.split("=", 1)
        if value == "none":
            result["failure"] = f"{name} has no value"
        result["figures"][name] = value
    if status != 0 and not result["rows"] and not result["failure"]:
        result["failure"] = f"signoff sim exited with {status} and judged no row"
    return result


def log_errors(log):
    """Lines of an ngspice log that report an error."""
    if not log.is_file():
        return []
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if line.lstrip().startswith("Error")]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(bench, crossing, config, tree):
    out = f"{WORK}/{bench}_{crossing}"
    # One plain run each: without --samples 0 and -j 1 the holdoff bench would
    # also start its mismatch samples, many at a time.
    command = ["signoff", "sim", config, bench, "--corner", crossing, "--samples", "0", "-j", "1", "--out", out]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
        output, status = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, status = f"cannot start signoff: {error}", -1
    (tree / f"{out}.txt").write_text(output)
    result = parse_output(bench, crossing, output, status)
    result["errors"] = log_errors(tree / out / "spec" / bench / crossing / "run.log")
    result["seconds"] = time.monotonic() - start
    result["command"] = " ".join(command)
    return result


def run_all(config, jobs, tree):
    pairs = [(bench, crossing["name"]) for _, bench in BENCHES for crossing in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(run, *pair, config, tree) for pair in pairs}
        results = {}
        for pair, future in futures.items():
            results[pair] = future.result()
            state = results[pair]["failure"] or "done"
            print(f"{pair[0]} at {pair[1]}: {state}", flush=True)
    return results


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def cell(text):
    """One table cell on one line, without characters that reST would read as markup."""
    text = re.sub(r"\s+", " ", text).strip()
    return text.replace("*", "x").replace("`", "'").replace("|", "/") or "-"


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def source_state(tree):
    """The commit of the project and the source files of tree that differ from it."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    if tree == ROOT:
        changed = sorted(line[3:] for line in git("status", "--porcelain", "--", *SOURCES).splitlines())
        return commit, changed
    committed = set(git("ls-tree", "-r", "--name-only", "HEAD", "--", *SOURCES).split())
    present = {str(path.relative_to(tree)) for folder in SOURCES
               for path in (tree / folder).rglob("*") if path.is_file()}
    changed = sorted(present ^ committed)
    for path in sorted(present & committed):
        if (tree / path).read_bytes() != subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT,
                                                         capture_output=True, check=True).stdout:
            changed.append(path)
    return commit, sorted(changed)


def document(results, state, crossings=CROSSINGS, benches=BENCHES):
    commit, changed = state
    if changed:
        tree = f"commit {commit} with local changes to {', '.join(changed)}"
    else:
        tree = f"commit {commit}"
    lines = [
        ".. " + "=" * 78,
        ".. crossings.rst : bench figures at the crossings of the ranges",
        ".. " + "=" * 78,
        "",
        f".. Generated by tools/crossings.py ({COMMAND}) from ngspice simulations.",
        ".. Do not edit: run the command again.",
        "",
        "Crossing runs",
        "=============",
        "",
        "Each block's shortest bench was run once at every crossing of the",
        "specification's supply and temperature ranges that no locked corner covers,",
        "and with the kit's resistor and capacitor corners set against the transistor",
        "corner. Every figure comes from ngspice, with duiq_core extracted from its",
        "drawn layout (capacitance only) and the other blocks from their schematics,",
        "through ``signoff sim`` with a scratch configuration that adds the",
        "crossings as corners. signoff's own lines below say 'on the schematic' for",
        "every figure of ``signoff sim``. A failed run is listed with its reason.",
        "The circuit was that of",
        f"{tree}.",
        "",
        "Every row that a bench serves is judged at each crossing, also where the",
        "configuration holds that row at one corner only, so a miss below can be",
        "outside the row's own corners. The run time is the wall time of one",
        "``signoff sim`` run, one ngspice thread, two runs at a time.",
        "",
        "1. Crossings",
        "------------",
        "",
        "The following table defines the crossings.",
        "",
    ]
    lines += rst_table(
        ["crossing", "process", "temp (C)", "vdd (V)", "vdd_logic (V)", "res", "cap", "case"],
        [[one["name"], one["process"], one["temp"], one["vdd"], one["vdd_logic"], one["res"], one["cap"],
          one["about"]] for one in crossings])
    lines += ["", "2. Results", "----------", ""]
    for number, (block, bench) in enumerate(benches, 1):
        title = f"2.{number} {bench} ({block})"
        lines += [title, "~" * len(title), "",
                  f"The following table gives the figures that the {bench} bench printed at each crossing.", ""]
        names = []
        for crossing in crossings:
            for name in results[(bench, crossing["name"])]["figures"]:
                if name not in names:
                    names.append(name)
        rows = []
        for name in names:
            row = [name]
            for crossing in crossings:
                result = results[(bench, crossing["name"])]
                row.append("failed" if result["failure"] else result["figures"].get(name, "-"))
            rows.append(row)
        if not rows:
            rows = [["(none)"] + ["failed"] * len(crossings)]
        rows.append(["run time (s)"] + [f"{results[(bench, crossing['name'])]['seconds']:.0f}" for crossing in crossings])
        lines += rst_table(["figure"] + [one["name"] for one in crossings], rows)
        notes = []
        for crossing in crossings:
            result = results[(bench, crossing["name"])]
            where = crossing["name"]
            if result["failure"]:
                notes.append(f"At {where} the run failed: {cell(result['failure'])}.")
            for verdict in result["rows"]:
                notes.append(f"At {where}, row {cell(verdict)}.")
            if result["errors"]:
                notes.append(f"At {where} the log holds {len(result['errors'])} error lines, the first: "
                             f"{cell(result['errors'][0])}.")
        lines += [""] + [f"- {note}" for note in notes] + [""] * bool(notes)
        if not notes:
            lines += [""]
    lines += ["3. Benches not run", "------------------", "",
              "The following table lists the blocks whose bench did not run here.", ""]
    lines += rst_table(["block", "bench", "reason"], [list(entry) for entry in NOT_RUN])
    lines += [""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at a time, at most 2")
    parser.add_argument("--tree", type=pathlib.Path, default=ROOT,
                        help="project tree to simulate, for example an export of the last commit")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    tree = args.tree.resolve()
    if not (tree / CONFIG).is_file():
        parser.error(f"{tree} holds no {CONFIG}")

    (tree / WORK).mkdir(parents=True, exist_ok=True)
    config = f"{WORK}/crossings.toml"
    (tree / config).write_text(configuration(CROSSINGS))

    state = source_state(tree)
    results = run_all(config, args.jobs, tree)
    (ROOT / DOCUMENT).write_text(document(results, state))
    failed = [pair for pair, result in results.items() if result["failure"]]
    print(f"{DOCUMENT} written, {len(failed)} of {len(results)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
