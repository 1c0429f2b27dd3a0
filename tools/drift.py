#!/usr/bin/env python3
# ==============================================================================
# drift.py : hold-off drift after calibration, on transistors
# ==============================================================================

import argparse
import csv
import io
import json
import math
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicerun import rst_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/duiq.toml"
DECK = "bench/drift.spice"
WORK = "build/drift"
DOCUMENT = "doc/records/drift.rst"
TABLE = "doc/records/drift.csv"
COMMAND = "make drift"
# Files that the runs read, for the source state of the record.
SOURCES = ("design", "layout", "rtl", "signoff/duiq.toml", "signoff/duiq.limits.toml", DECK,
           "bench/pixel_static.spice", "bench/pixel_cal.spice", "bench/holdoff.spice", "bench/spad.spice",
           "bench/schmitt_reference.spice", "bench/schmitt_reference.control",
           "bench/calibration_result.control", "bench/duiq_cal_cosim.spice", "bench/duiq_cal_cosim.sv")
MOST_RUNS = 3

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
PROCESSES = ("tt", "ss", "ff")
CAL_TEMP = 27
CAL_VDD = 3.3
VDD_LOGIC = 1.8
TEMPS = (-20, 0, 27, 50, 85)
SUPPLIES = (2.97, 3.135, 3.3, 3.465, 3.63)
BOTH = ((-20, 2.97), (-20, 3.63), (85, 2.97), (85, 3.63))
LOW = 3.6
HIGH = 4.4

CAL_FIGURES = ("calibrated_code", "holdoff_ns", "saturated_flag", "calibration_ns")
DRIFT_FIGURES = ("holdoff_ns", "static_code", "schmitt_upper_v")

FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


@dataclass(frozen=True)
class Point:
    process: str
    temp: int
    vdd: float

    @property
    def name(self):
        sign = "m" if self.temp < 0 else ""
        return f"{self.process}_{sign}{abs(self.temp)}c_{round(self.vdd * 1000)}mv"

    @property
    def sweep(self):
        if self.temp == CAL_TEMP and self.vdd == CAL_VDD:
            return "calibration"
        if self.vdd == CAL_VDD:
            return "temperature"
        if self.temp == CAL_TEMP:
            return "supply"
        return "both"


def points(process):
    chosen = [Point(process, temp, CAL_VDD) for temp in TEMPS]
    chosen += [Point(process, CAL_TEMP, vdd) for vdd in SUPPLIES if vdd != CAL_VDD]
    chosen += [Point(process, temp, vdd) for temp, vdd in BOTH]
    return chosen


# ==============================================================================
# Configuration
# ==============================================================================

def corner_lines(name, process, temp, vdd, code=None):
    params = f"vdd_logic = {VDD_LOGIC}" + ("" if code is None else f", code = {code}")
    return ["[[corner]]",
            f'name    = "{name}"',
            f'process = "{process}"',
            f"vdd     = {vdd}",
            f"temp    = {temp}",
            f"params  = {{ {params} }}",
            ""]


def configuration(codes):
    """Scratch configuration: the drift bench, a calibration corner for each
    process, and a corner for each point of the processes with a code."""
    lines = [f'include = "{CONFIG}"', "", "[[bench]]", 'name = "drift"', f'deck = "{DECK}"', ""]
    for process in PROCESSES:
        lines += corner_lines(f"cal_{process}", process, CAL_TEMP, CAL_VDD)
    for process, code in codes.items():
        for point in points(process):
            lines += corner_lines(point.name, process, point.temp, point.vdd, code)
    return "\n".join(lines)


# ==============================================================================
# Reading signoff sim
# ==============================================================================

def parse_output(bench, corner, output, status, required):
    """Figures of one run as floats, with the row verdicts, or the reason it
    failed. A figure that is missing, printed as a range or not a finite
    number fails the run. A missed row does not, because the figure stands."""
    result = {"figures": {}, "rows": [], "failure": ""}
    summaries = []
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            summaries.append(line.split(":", 1)[1].strip())
        elif line.startswith("row "):
            result["rows"].append(line[4:].strip())

    if len(summaries) != 1:
        lines = [line for line in output.splitlines() if line.strip()]
        if summaries:
            result["failure"] = f"{len(summaries)} result lines for {bench} at {corner}"
        elif lines:
            result["failure"] = lines[-1]
        else:
            result["failure"] = f"signoff sim printed nothing (exit {status})"
        return result

    raw = {}
    for word in summaries[0].split(","):
        match = FIGURE.match(word.strip())
        if not match:
            result["failure"] = summaries[0]
            return result
        raw[match.group(1)] = match.group(2)

    for name in required:
        if name not in raw:
            result["failure"] = f"{name} was not printed"
            return result
        try:
            value = float(raw[name])
        except ValueError:
            result["failure"] = f"{name} = {raw[name]} is not one number"
            return result
        if not math.isfinite(value):
            result["failure"] = f"{name} = {raw[name]}"
            return result
        result["figures"][name] = value

    if status != 0 and not result["rows"]:
        result["failure"] = f"signoff sim exited with {status} and judged no row"
    return result


def check_code(result, code):
    """Fail a drift run whose pixel did not see the code that was set."""
    if result["failure"]:
        return result
    seen = result["figures"]["static_code"]
    if seen != code:
        result["failure"] = f"the pixel read code {seen:g}, not {code}"
    return result


def check_calibration(result):
    if result["failure"]:
        return result
    code = result["figures"]["calibrated_code"]
    if code != int(code) or not 0 <= code <= 127:
        result["failure"] = f"calibrated_code = {code:g} is not a 7-bit code"
    return result


# ==============================================================================
# Drift and window
# ==============================================================================

def slope(xs, ys):
    """Least-squares slope of ys against xs, with the largest residual."""
    if len(xs) != len(ys):
        raise ValueError("xs and ys differ in length")
    if any(value is None or not math.isfinite(value) for value in list(xs) + list(ys)):
        raise ValueError("a point has no value")
    if len(set(xs)) < 2:
        raise ValueError("a slope needs two distinct abscissae")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    gradient = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    residual = max(abs(y - mean_y - gradient * (x - mean_x)) for x, y in zip(xs, ys))
    return gradient, residual


def leaving(curve, start, direction, low=LOW, high=HIGH):
    """Change of x from start, along direction (+1 or -1), at which the
    piecewise-linear curve first leaves low..high. curve maps x to a value or
    None (a failed point). Returns None when the curve stays inside to its
    end, and raises when a failed point comes before the exit."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    if start not in curve:
        raise ValueError(f"the curve holds no point at {start}")
    path = sorted((x for x in curve if (x - start) * direction >= 0), key=lambda x: (x - start) * direction)
    for x in path:
        if curve[x] is None or not math.isfinite(curve[x]):
            raise ValueError(f"the point at {x:g} failed")
        if x == start:
            if not low <= curve[x] <= high:
                return 0.0
            continue
        previous = path[path.index(x) - 1]
        before, after = curve[previous], curve[x]
        if low <= after <= high:
            continue
        edge = high if after > high else low
        crossing = previous + (edge - before) * (x - previous) / (after - before)
        return abs(crossing - start)
    return None


def tightest(limits):
    """The smallest change among (change, label) pairs, skipping None."""
    found = [(change, label) for change, label in limits if change is not None]
    if not found:
        return None
    return min(found, key=lambda pair: pair[0])


# ==============================================================================
# Runs
# ==============================================================================

def run(bench, corner, config):
    out = f"{WORK}/{corner}"
    # One plain run each, without mismatch samples and on one core.
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, status = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, status = f"cannot start signoff: {error}", -1
    (ROOT / f"{out}.txt").write_text(output)
    return {"command": " ".join(command), "output": output, "status": status,
            "seconds": time.monotonic() - start}


def run_many(jobs, config, pool):
    futures = {key: pool.submit(run, bench, corner, config) for key, (bench, corner) in jobs.items()}
    results = {}
    for key, future in futures.items():
        results[key] = future.result()
        print(f"{jobs[key][0]} at {jobs[key][1]}: exit {results[key]['status']}, "
              f"{results[key]['seconds']:.0f} s", flush=True)
    return results


def calibrations(runs):
    found = {}
    for process in PROCESSES:
        raw = runs[f"cal_{process}"]
        result = parse_output("holdoff", f"cal_{process}", raw["output"], raw["status"], CAL_FIGURES)
        found[process] = {**check_calibration(result), "seconds": raw["seconds"]}
    return found


def measurements(runs, codes):
    found = {}
    for process in PROCESSES:
        for point in points(process):
            if process not in codes:
                found[point] = {"figures": {}, "rows": [], "failure": "not run, calibration failed",
                                "seconds": None}
                continue
            raw = runs[point.name]
            result = parse_output("drift", point.name, raw["output"], raw["status"], DRIFT_FIGURES)
            found[point] = {**check_code(result, codes[process]), "seconds": raw["seconds"]}
    return found


# ==============================================================================
# Analysis
# ==============================================================================

def holdoff(measured, point):
    result = measured[point]
    return None if result["failure"] else result["figures"]["holdoff_ns"]


def analyse(measured, codes):
    fits, exits, combined = {}, {}, {}
    for process in codes:
        temps = {temp: holdoff(measured, Point(process, temp, CAL_VDD)) for temp in TEMPS}
        supplies = {vdd: holdoff(measured, Point(process, CAL_TEMP, vdd)) for vdd in SUPPLIES}
        fit = {}
        for label, curve in (("temp", temps), ("vdd", supplies)):
            known = {x: y for x, y in curve.items() if y is not None}
            fit[label] = slope(list(known), list(known.values())) if len(known) >= 3 else None
            fit[f"{label}_points"] = len(known)
            for direction in (1, -1):
                start = CAL_TEMP if label == "temp" else CAL_VDD
                try:
                    exits[(process, label, direction)] = ("ok", leaving(curve, start, direction))
                except ValueError as error:
                    exits[(process, label, direction)] = ("failed", str(error))
        fits[process] = fit

        base = holdoff(measured, Point(process, CAL_TEMP, CAL_VDD))
        for temp, vdd in BOTH:
            value = holdoff(measured, Point(process, temp, vdd))
            if None in (value, base) or fit["temp"] is None or fit["vdd"] is None:
                combined[(process, temp, vdd)] = (value, None)
                continue
            sum_ = base + fit["temp"][0] * (temp - CAL_TEMP) + fit["vdd"][0] * (vdd - CAL_VDD)
            combined[(process, temp, vdd)] = (value, sum_)
    return fits, exits, combined


def rule(exits, label):
    """Smallest change of one variable after which any process leaves the
    window, with the process and direction, and whether any exit failed."""
    limits = [(value, (process, direction)) for (process, name, direction), (state, value) in exits.items()
              if name == label and state == "ok"]
    failed = any(state == "failed" for (_, name, _), (state, _) in exits.items() if name == label)
    return tightest(limits), failed


# ==============================================================================
# Document
# ==============================================================================

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def source_state():
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--", *SOURCES).splitlines())
    if changed:
        return f"commit {commit} with local changes to {', '.join(changed)}"
    return f"commit {commit}"


def paragraph(text):
    return textwrap.wrap(text, width=79, break_on_hyphens=False)


def cell(text):
    text = re.sub(r"\s+", " ", str(text)).strip()
    return text.replace("*", "x").replace("`", "'").replace("|", "/") or "-"


def number(value, digits=3):
    return "failed" if value is None else f"{value:.{digits}f}"


def signed(value):
    return f"{value + 0.0:+.0f}"


def seconds(value):
    return "-" if value is None else f"{value:.0f}"


def change_text(state, value, unit, extent):
    if state == "failed":
        return f"failed ({cell(value)})"
    if value is None:
        return f"stays inside to {extent}"
    return f"{value:.{0 if unit == 'C' else 3}f} {unit}"


def limit_sentence(found, label, unit, failed):
    if found is None:
        text = (f"No single change of {label} within the range took the hold-off out of "
                f"{LOW} to {HIGH} ns at any process corner.")
    else:
        change, (process, direction) = found
        way = "rise" if direction > 0 else "fall"
        text = (f"The smallest change of {label} that takes the hold-off out of {LOW} to {HIGH} ns is a "
                f"{way} of {change:.{0 if unit == 'C' else 3}f} {unit}, at {process}.")
    if failed:
        text += " Some sweeps failed, so this limit can be too large."
    return text


def rounded_down(change, step):
    return math.floor(change / step + 1e-9) * step


def render(state, config, calibrated, measured, codes, fits, exits, combined):
    lines = [
        f".. Generated by {COMMAND} (python3 tools/drift.py) from ngspice runs of {state},",
        ".. with duiq_core extracted from its layout. Do not edit.",
        "",
        "Hold-off drift after calibration",
        "================================",
        "",
        *paragraph(
            "duiq_cal trims the hold-off at start-up to one 4.0 ns period of the 250 MHz clock, "
            "which corrects the process and the temperature and supply of that moment. Between "
            "searches the code is fixed, and the hold-off follows the current of the starving "
            "device in duiq_holdoff and the Schmitt threshold, both of which move with temperature "
            "and with the 3.3 V supply. This record gives that drift at the calibrated code of "
            "each process corner, and the change after which start must be asserted again to "
            f"keep the hold-off within {LOW} to {HIGH} ns."),
        "",
        "1. Conditions",
        "-------------",
        "",
        *paragraph(
            "Every figure comes from ngspice with duiq_core extracted from its drawn layout "
            "(capacitance only) and the other blocks from their schematics, run by ``signoff sim "
            f"{config} BENCH --corner CORNER --samples 0 -j 1`` with each point as a corner of that "
            "scratch configuration. signoff's row lines in section 2 say 'on the schematic' for "
            "every figure of ``signoff sim``, while its notes list duiq_core apart from the cells "
            "simulated from their schematics. Every run has one ngspice thread, the fixed seed "
            f"that signoff sets and no mismatch, and at most {MOST_RUNS} ran at a time. Resistors and "
            f"capacitors are typical and vdd_logic is {VDD_LOGIC} V throughout."),
        "",
        *paragraph(
            "The code of each process corner is found by the holdoff bench, in which duiq_cal "
            f"is co-simulated in Icarus and calibrates the pixel at {CAL_TEMP} C and {CAL_VDD} V. "
            f"That code is then set as a parameter of {DECK}, one pixel with static trim inputs, "
            "which reads the code back from the pixel's trim inputs. The hold-off is the time "
            "from the anode crossing the Schmitt upper threshold to rst rising through half of "
            "vdd, for one photon 40 ns after power-up."),
        "",
        "The following table gives the points run at each process corner.",
        "",
    ]
    lines += rst_table(
        ["sweep", "temperature (C)", "vdd (V)"],
        [["temperature", ", ".join(f"{temp:g}" for temp in TEMPS), f"{CAL_VDD:g}"],
         ["supply", f"{CAL_TEMP:g}", ", ".join(f"{vdd:g}" for vdd in SUPPLIES)],
         ["both", "-20, 85", "2.97, 3.63"]])

    # calibrated codes
    lines += ["", "2. Calibrated codes", "-------------------", "",
              *paragraph(
                  "The following table gives the code that calibration found at each process "
                  f"corner ({CAL_TEMP} C, {CAL_VDD} V), the hold-off that the holdoff bench "
                  "measured after calibration, and that of the drift bench at the same code and "
                  "conditions."),
              ""]
    rows = []
    for process in PROCESSES:
        found = calibrated[process]
        if found["failure"]:
            rows.append([process, "failed", "-", "-", "-", seconds(found["seconds"])])
            continue
        figures = found["figures"]
        rows.append([process, f"{figures['calibrated_code']:.0f}", "yes" if figures["saturated_flag"] else "no",
                     number(figures["holdoff_ns"]),
                     number(holdoff(measured, Point(process, CAL_TEMP, CAL_VDD))),
                     seconds(found["seconds"])])
    lines += rst_table(["process", "code", "saturated", "holdoff bench (ns)", "drift bench (ns)",
                        "run time (s)"], rows)
    notes = [f"At {process} the calibration failed: {cell(calibrated[process]['failure'])}."
             for process in PROCESSES if calibrated[process]["failure"]]
    notes += [f"At {process}, row {cell(verdict)}." for process in PROCESSES for verdict in calibrated[process]["rows"]]
    lines += [""] + [f"- {note}" for note in notes] + [""] * bool(notes)

    # every point
    lines += ["3. Hold-off at every point", "--------------------------", "",
              *paragraph(
                  "The following table gives the hold-off at every point, at the calibrated code, "
                  "with its change from the calibration point of the same process corner and the "
                  "Schmitt upper threshold from the reference in the same run. A failed run is "
                  "listed with its reason."),
              ""]
    rows = []
    for process in PROCESSES:
        base = holdoff(measured, Point(process, CAL_TEMP, CAL_VDD))
        for point in points(process):
            result = measured[point]
            value = holdoff(measured, point)
            if result["failure"]:
                rows.append([process, point.sweep, f"{point.temp:g}", f"{point.vdd:g}",
                             codes.get(process, "-"), "failed", "-", "-", "-", seconds(result["seconds"])])
                continue
            shift = "-" if base is None else signed((value - base) * 1000)
            inside = "yes" if LOW <= value <= HIGH else "no"
            rows.append([process, point.sweep, f"{point.temp:g}", f"{point.vdd:g}", codes[process],
                         number(value), shift, inside, number(result["figures"]["schmitt_upper_v"]),
                         seconds(result["seconds"])])
    lines += rst_table(["process", "sweep", "temp (C)", "vdd (V)", "code", "hold-off (ns)", "change (ps)",
                        "in window", "Schmitt upper (V)", "run time (s)"], rows)
    failed = [(point, result) for point, result in measured.items() if result["failure"]]
    if failed:
        lines += ["", *paragraph(f"{len(failed)} of {len(measured)} points failed:"), ""]
        lines += [f"- {point.name}: {cell(result['failure'])}." for point, result in failed]
    else:
        lines += ["", "Every point ran.", ""]
    lines += [""] if failed else []

    # drift
    lines += ["4. Drift", "--------", "",
              *paragraph(
                  "The following table gives the drift of the hold-off at the calibrated code, the "
                  "least-squares slope over the temperature sweep (at 3.3 V) and over the supply "
                  "sweep (at 27 C), with the largest distance of a measured point from the fitted "
                  "line."),
              ""]
    rows = []
    for process in PROCESSES:
        fit = fits.get(process)
        row = [process]
        for label, unit in (("temp", "C"), ("vdd", "V")):
            if fit is None or fit[label] is None:
                row += ["failed", "-", str(fit[f"{label}_points"]) if fit else "0"]
            else:
                gradient, residual = fit[label]
                row += [f"{gradient * 1000:+.2f}" if unit == "C" else f"{gradient * 1000:+.0f}",
                        f"{residual * 1000:.0f}", str(fit[f"{label}_points"])]
        rows.append(row)
    lines += rst_table(["process", "drift (ps/C)", "off line (ps)", "points", "drift (ps/V)", "off line (ps)",
                        "points"], rows)
    lines += ["", *paragraph(
        "The following table compares the hold-off at the four corners of the range with the "
        "calibration point's hold-off plus the two fitted drifts, to show how far the two "
        "effects add."), ""]
    rows = []
    for (process, temp, vdd), (value, sum_) in combined.items():
        error = "-" if None in (value, sum_) else signed((value - sum_) * 1000)
        estimate = "-" if sum_ is None else number(sum_)
        rows.append([process, f"{temp:g}", f"{vdd:g}", number(value), estimate, error])
    for process in PROCESSES:
        if process not in codes:
            rows += [[process, f"{temp:g}", f"{vdd:g}", "failed", "-", "-"] for temp, vdd in BOTH]
    lines += rst_table(["process", "temp (C)", "vdd (V)", "measured (ns)", "sum of drifts (ns)",
                        "difference (ps)"], rows)

    # rule
    temp_rule, temp_failed = rule(exits, "temp")
    vdd_rule, vdd_failed = rule(exits, "vdd")
    extents = {("temp", 1): f"{TEMPS[-1]:g} C", ("temp", -1): f"{TEMPS[0]:g} C",
               ("vdd", 1): f"{SUPPLIES[-1]:g} V", ("vdd", -1): f"{SUPPLIES[0]:g} V"}
    lines += ["", "5. Recalibration", "----------------", "",
              *paragraph(
                  "The following table gives, for each process corner and direction, the change "
                  f"from the calibration point ({CAL_TEMP} C, {CAL_VDD} V) after which the measured "
                  f"hold-off leaves {LOW} to {HIGH} ns, interpolated linearly between points. Only "
                  "one variable moves at a time."),
              ""]
    rows = []
    for process in PROCESSES:
        row = [process]
        for label, unit in (("temp", "C"), ("vdd", "V")):
            for direction in (1, -1):
                if (process, label, direction) not in exits:
                    row.append("failed")
                    continue
                state, value = exits[(process, label, direction)]
                row.append(change_text(state, value, unit, extents[(label, direction)]))
        rows.append(row)
    lines += rst_table(["process", "temperature rise", "temperature fall", "supply rise", "supply fall"], rows)
    bases = [holdoff(measured, Point(process, CAL_TEMP, CAL_VDD)) for process in codes]
    bases = [value for value in bases if value is not None]
    if bases:
        lines += ["", *paragraph(
            f"At the calibration point the hold-off is {min(bases):.3f} to {max(bases):.3f} ns over the "
            f"process corners, which leaves {(HIGH - max(bases)) * 1000:.0f} to {(HIGH - min(bases)) * 1000:.0f} ps "
            f"of room up to {HIGH} ns and {(min(bases) - LOW) * 1000:.0f} to {(max(bases) - LOW) * 1000:.0f} ps "
            f"down to {LOW} ns.")]
    lines += ["", *paragraph(limit_sentence(temp_rule, "temperature", "C", temp_failed)),
              "", *paragraph(limit_sentence(vdd_rule, "supply", "V", vdd_failed)), ""]

    clauses = []
    if temp_rule:
        clauses.append(f"the temperature has moved by {rounded_down(temp_rule[0], 1):.0f} C")
    if vdd_rule:
        clauses.append(f"the supply has moved by {rounded_down(vdd_rule[0], 0.01) * 1000:.0f} mV")
    if clauses:
        statement = (f"Start must be asserted again once {' or '.join(clauses)} from its value at "
                     "calibration, whichever comes first.")
    else:
        statement = "No single change within the range needs a new calibration."
    if temp_failed or vdd_failed or len(codes) < len(PROCESSES):
        statement += " The rule is incomplete because some runs failed."
    lines += [*paragraph(statement), ""]
    differences = [(value - sum_) * 1000 for value, sum_ in combined.values() if None not in (value, sum_)]
    together = ("Each limit holds with the other variable at its value at calibration. When both move, "
                "their drifts add")
    if differences:
        together += (f", and at the corners of the range the measured hold-off differs from the sum of the "
                     f"fitted drifts by {min(differences):+.0f} to {max(differences):+.0f} ps (section 4)")
    together += (", so a rise of temperature with a fall of supply needs a new calibration before "
                 "either limit is reached.")
    lines += [*paragraph(together), ""]
    lines += [*paragraph(
        f"The rule is derived from calibration at {CAL_TEMP} C and {CAL_VDD} V only. A calibration at "
        "another temperature or supply picks another code and starts from another point of curves "
        "that are not straight (section 4), so its allowed change was not measured here. The rule "
        "also leaves out vdd_logic, the resistor and capacitor corners, mismatch between pixels and "
        "the quantisation of the code, which places the calibrated hold-off anywhere within one step "
        "of the period."), ""]
    return "\n".join(lines)


def table(state, measured, codes):
    stream = io.StringIO()
    stream.write(f"# generated by {COMMAND} (tools/drift.py) from {state}, duiq_core extracted\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["process", "sweep", "temp_c", "vdd_v", "vdd_logic_v", "code", "holdoff_ns",
                     "schmitt_upper_v", "failure"])
    for point, result in measured.items():
        figures = result["figures"]
        writer.writerow([point.process, point.sweep, f"{point.temp:g}", f"{point.vdd:g}", f"{VDD_LOGIC:g}",
                         codes.get(point.process, ""),
                         "" if result["failure"] else f"{figures['holdoff_ns']:.5g}",
                         "" if result["failure"] else f"{figures['schmitt_upper_v']:.5g}",
                         result["failure"]])
    return stream.getvalue()


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold-off drift at the calibrated code of each process corner.")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_RUNS, help=f"runs at a time, at most {MOST_RUNS}")
    parser.add_argument("--render", action="store_true",
                        help=f"write the record again from the runs saved in {WORK}/runs.json")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_RUNS:
        parser.error(f"--jobs must be 1 to {MOST_RUNS}")

    work = ROOT / WORK
    work.mkdir(parents=True, exist_ok=True)
    config = f"{WORK}/drift.toml"
    saved = work / "runs.json"

    if args.render:
        record = json.loads(saved.read_text())
        state, runs = record["state"], record["runs"]
        codes = {process: code for process, code in record["codes"].items()}
    else:
        state = source_state()
        (ROOT / config).write_text(configuration({}))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = run_many({f"cal_{process}": ("holdoff", f"cal_{process}") for process in PROCESSES},
                            config, pool)
            calibrated = calibrations(runs)
            codes = {process: int(found["figures"]["calibrated_code"])
                     for process, found in calibrated.items() if not found["failure"]}
            (ROOT / config).write_text(configuration(codes))
            jobs = {point.name: ("drift", point.name) for process in codes for point in points(process)}
            runs.update(run_many(jobs, config, pool))
        saved.write_text(json.dumps({"state": state, "codes": codes, "runs": runs}, indent=1))

    calibrated = calibrations(runs)
    measured = measurements(runs, codes)
    fits, exits, combined = analyse(measured, codes)
    (ROOT / DOCUMENT).write_text(render(state, config, calibrated, measured, codes, fits, exits, combined))
    (ROOT / TABLE).write_text(table(state, measured, codes))

    failed = sum(bool(found["failure"]) for found in calibrated.values())
    failed += sum(bool(result["failure"]) for result in measured.values())
    print(f"{DOCUMENT} and {TABLE} written, {failed} of {len(calibrated) + len(measured)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
