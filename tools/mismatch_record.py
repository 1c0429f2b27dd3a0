#!/usr/bin/env python3
# ==============================================================================
# mismatch_record.py : core mismatch draws at corners and crossings
# ==============================================================================

import argparse
import math
import pathlib
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from crossings import CROSSINGS, cell, configuration, source_state  # noqa: E402
from spicerun import rst_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = "core_mismatch"
DECK = "bench/core_mismatch.spice"
SCHEMATIC = "design/duiq_core.spice"
WORK = "build/mismatch"
DOCUMENT = "doc/records/mismatch.rst"
COMMAND = "make mismatch-record"
SAMPLES = 30
LATCH_OFF_V = 2.19

# ------------------------------------------------------------------------------
# Corners, crossings and figures
# ------------------------------------------------------------------------------
# As in the locked limits: process, temperature (C), vdd (V), resistors and
# capacitors.
CORNERS = {
    "tt":      ("tt", 27,  3.3,  "typical", "typical"),
    "ss_cold": ("ss", -20, 2.97, "high",    "high"),
    "ss_hot":  ("ss", 85,  2.97, "high",    "high"),
    "ff_cold": ("ff", -20, 3.63, "low",     "low"),
    "ff_hot":  ("ff", 85,  3.63, "low",     "low"),
}

# The two crossings with the lowest Schmitt upper threshold in the crossing runs.
CROSSING_NAMES = ["ff_hot_low", "ss_rc_low"]


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    worst: str
    about: str


FIGURES = [
    Figure("schmitt_upper_v",     "V",  "low",  "Schmitt upper threshold of the reference core"),
    Figure("latch_off_margin_v",  "V",  "low",  f"upper threshold less the {LATCH_OFF_V} V latch-off anode level"),
    Figure("sns_trip_distance_v", "V",  "low",  "sns at rest above the switching point of the sense inverter"),
    Figure("reset_margin_ns",     "ns", "low",  "anode under 0.25 V ahead of rst falling, worse of two cycles"),
    Figure("quench_ns",           "ns", "high", "avalanche onset to the upper threshold, worse of two cycles"),
    Figure("idle_vdd_ua",         "uA", "high", "core current from 3.3 V with the loop armed"),
]

# Every figure that the deck prints must be there, also those not recorded.
PRINTED = [figure.name for figure in FIGURES] + ["reset_pulse_ns", "resting_anode_v", "idle_drift_ua",
                                                 "sense_trip_v"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Replica check
# ------------------------------------------------------------------------------
def devices(text, names):
    """Model and sizes of the named devices in a netlist, as dictionaries."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or words[0].upper() not in names:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found[words[0].upper()] = {"model": words[5], **{key: float(value) for key, value in sizes.items()}}
    return found


def check_replica(schematic, deck):
    """The deck's sense inverter replica must equal XMSP and XMSN of the core."""
    names = {"XMSP", "XMSN"}
    core = devices(schematic, names)
    replica = devices(deck, names)
    for name in sorted(names):
        if name not in core:
            raise RecordError(f"{SCHEMATIC} has no {name}")
        if replica.get(name) != core[name]:
            raise RecordError(f"the replica's {name} in {DECK} differs from {SCHEMATIC}: "
                              f"{replica.get(name)} against {core[name]}")


# ------------------------------------------------------------------------------
# Reading one draw
# ------------------------------------------------------------------------------
def read_sample(text):
    """Figures of one draw from its ngspice log. An error line, or a figure
    that is missing, printed twice or not a finite number, raises."""
    errors = [line.strip() for line in text.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise RecordError(errors[0])
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in PRINTED:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise RecordError(f"{name} reads {field!r}")
        if not math.isfinite(value):
            raise RecordError(f"{name} reads {field}")
        if name in values and values[name] != value:
            raise RecordError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise RecordError(f"no figure for {', '.join(missing)}")
    return values


def summary(values, worst):
    """Mean, sigma and worst draw of one figure over the draws."""
    if len(values) < 2:
        raise RecordError("fewer than two draws")
    pick = min if worst == "low" else max
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "worst": pick(values)}


def read_place(out, place, samples):
    """Summaries of every recorded figure over the draws of one place."""
    folder = out / "spec" / BENCH
    draws = []
    for number in range(1, samples + 1):
        log = folder / f"{place}_sample_{number}" / "run.log"
        if not log.is_file():
            raise RecordError(f"draw {number} left no log")
        try:
            draws.append(read_sample(log.read_text(errors="replace")))
        except RecordError as error:
            raise RecordError(f"draw {number}: {error}")
    result = {figure.name: summary([draw[figure.name] for draw in draws], figure.worst) for figure in FIGURES}
    margin = result["latch_off_margin_v"]
    margin["ratio"] = margin["mean"] / margin["sigma"] if margin["sigma"] > 0 else math.inf
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_place(config, place, samples, jobs):
    out = f"{WORK}/{place}"
    command = ["signoff", "sim", config, BENCH, "--corner", place, "--samples", str(samples),
               "-j", str(jobs), "--out", out]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = done.stdout + done.stderr
    except OSError as error:
        output = f"cannot start signoff: {error}"
    (ROOT / f"{out}.txt").write_text(output)
    outcome = {"command": " ".join(command), "seconds": time.monotonic() - start}
    try:
        outcome["figures"] = read_place(ROOT / out, place, samples)
        outcome["failure"] = ""
    except RecordError as error:
        outcome["figures"] = {}
        outcome["failure"] = str(error)
    return outcome


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def number(value):
    return f"{value:.4g}"


def document(results, places, state, samples):
    commit, changed = state
    if changed:
        tree = f"the working tree of commit {commit}, with local changes to {', '.join(changed)}"
    else:
        tree = f"commit {commit}"
    crossings = {crossing["name"]: crossing for crossing in CROSSINGS}
    lines = [
        ".. " + "=" * 78,
        ".. mismatch.rst : core figures under mismatch",
        ".. " + "=" * 78,
        "",
        f".. Generated by tools/mismatch_record.py ({COMMAND}) from ngspice simulations.",
        ".. Do not edit: run the command again.",
        "",
        "Core mismatch records",
        "=====================",
        "",
        "duiq_core senses the avalanche, pulls the anode to the rail, waits for the",
        "Schmitt trigger and resets the anode within its own kill loop, so its",
        "timing margins and its idle current depend on the matching of a few small",
        "devices. The testbench simulates the core alone, extracted from its drawn",
        "layout (capacitance only), with the SPAD bench model, gate stand-ins for",
        "the calibration mux and the hold-off line, and cal33 low. It powers up,",
        "takes the idle current with the loop armed, and then takes two photons, the",
        "second after the first cycle has ended. The Schmitt upper threshold comes",
        "from two ramps of different slope on a second core, and the switching point",
        "of the sense inverter from a replica of it driven by a stiff ramp.",
        "",
        "1. Conditions",
        "-------------",
        "",
        f"Every figure comes from ngspice, from {samples} fixed-seed mismatch draws at",
        f"each place (seeds 1 to {samples}), run by ``signoff sim`` with a scratch",
        "configuration that adds the crossings as corners. The circuit was that of",
        f"{tree}. The following table gives the places.",
        "",
    ]
    rows = []
    for place in places:
        if place in crossings:
            one = crossings[place]
            rows.append([place, one["process"], one["temp"], one["vdd"], one["res"], one["cap"], "crossing"])
        else:
            rows.append([place, *CORNERS[place], "corner"])
    lines += rst_table(["place", "process", "temp (C)", "vdd (V)", "res", "cap", "kind"], rows)
    repeats = [(place, other) for place in places for other in places
               if place in crossings and other in CORNERS and results[place]["figures"]
               and results[place]["figures"] == results[other]["figures"]]
    for place, other in repeats:
        lines += ["", f"{place} gives exactly the figures of {other}, because the core alone holds",
                  "no resistor or capacitor of the PDK, so only the transistor corner, the",
                  "supply and the temperature bear on it."]
    lines += ["", "The following table defines the figures. The worst draw is the lowest or",
              "the highest, as given.", ""]
    lines += rst_table(["figure", "unit", "worst", "definition"],
                       [[figure.name, figure.unit, figure.worst, figure.about] for figure in FIGURES])
    lines += ["", "2. Results", "----------", ""]
    for index, figure in enumerate(FIGURES, 1):
        title = f"2.{index} {figure.name}"
        lines += [title, "~" * len(title), ""]
        header = ["place", f"mean ({figure.unit})", f"sigma ({figure.unit})", f"worst ({figure.unit})"]
        if figure.name == "latch_off_margin_v":
            lines += [f"The following table gives {figure.name} at each place, and its mean over",
                      "its sigma, which must be at least 3.", ""]
            header.append("mean / sigma")
        else:
            lines += [f"The following table gives {figure.name} at each place.", ""]
        rows = []
        for place in places:
            result = results[place]
            if result["failure"]:
                rows.append([place] + ["failed"] * (len(header) - 1))
                continue
            values = result["figures"][figure.name]
            row = [place, number(values["mean"]), number(values["sigma"]), number(values["worst"])]
            if figure.name == "latch_off_margin_v":
                row.append(f"{values['ratio']:.2f}")
            rows.append(row)
        lines += rst_table(header, rows) + [""]
    lines += ["3. Runs", "-------", "",
              "The following table gives each place's run, two ngspice runs at a time",
              "with one thread each, and its wall time.", ""]
    states = {place: cell(results[place]["failure"]) if results[place]["failure"] else "done" for place in places}
    lines += rst_table(["place", "state", "time (s)"],
                       [[place, states[place], f"{results[place]['seconds']:.0f}"] for place in places])
    lines += [""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the core's figures under mismatch.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time, at most 2")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch draws at each place")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    try:
        check_replica((ROOT / SCHEMATIC).read_text(), (ROOT / DECK).read_text())
    except (OSError, RecordError) as error:
        print(f"mismatch record: {error}", file=sys.stderr)
        return 1

    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    config = f"{WORK}/mismatch.toml"
    chosen = [crossing for crossing in CROSSINGS if crossing["name"] in CROSSING_NAMES]
    (ROOT / config).write_text(configuration(chosen))
    state = source_state(ROOT)

    places = list(CORNERS) + CROSSING_NAMES
    results = {}
    for place in places:
        results[place] = run_place(config, place, args.samples, args.jobs)
        print(f"{place}: {results[place]['failure'] or 'done'}", flush=True)

    (ROOT / DOCUMENT).write_text(document(results, places, state, args.samples))
    failed = [place for place in places if results[place]["failure"]]
    print(f"{DOCUMENT} written, {len(failed)} of {len(places)} places failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
