#!/usr/bin/env python3
# ==============================================================================
# model_records.py : long records of the duiq model
# ==============================================================================

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import parse_output, source_state
from model_bench import MODEL_SOURCES, parameter_file, parse_figures
from spicerun import rst_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/duiq.toml"
WORK = ROOT / "build" / "model_records"
PARAMS = ROOT / "model" / "params"
RECORDS = ROOT / "doc" / "records"
DOCUMENT = RECORDS / "model.rst"
COMMAND = "make model-records"
JOBS = 3
SEED = 1
PHOTONS = 2000

CORNERS = {
    "tt":      ("tt", 27, 3.30, 1.80),
    "ss_cold": ("ss", -20, 2.97, 1.62),
    "ss_hot":  ("ss", 85, 2.97, 1.62),
    "ff_cold": ("ff", -20, 3.63, 1.98),
    "ff_hot":  ("ff", 85, 3.63, 1.98),
}
RATE_CORNERS = ("tt", "ss_hot")
RATES_MCPS = (1, 2, 5, 10, 20, 50, 100, 150, 200, 300, 500)

# Drift points: process at 27 C and 3.3 V, then one variable at a time
DRIFT_PROCESSES = ("tt", "ss", "ff")
DRIFT_POINTS = ((27, 3.30), (-20, 3.30), (85, 3.30), (27, 2.97), (27, 3.63))

POINT = re.compile(r"^point (.*)$")


class RecordError(RuntimeError):
    pass


# ==============================================================================
# signoff runs
# ==============================================================================

def drift_corner(process, temp, vdd):
    return f"drift_{process}_{temp}c_{round(vdd * 1000)}mv".replace("-", "m")


def scratch_configuration():
    """Configuration with the drift points as corners and the line deck as a bench."""
    lines = [f'include = "{CONFIG}"', "", "[[bench]]", 'name = "line"', 'deck = "bench/model_blocks.spice"', ""]
    for process in DRIFT_PROCESSES:
        for temp, vdd in DRIFT_POINTS:
            lines += [
                "[[corner]]",
                f'name    = "{drift_corner(process, temp, vdd)}"',
                f'process = "{process}"',
                f"vdd     = {vdd}",
                f"temp    = {temp}",
                'res     = "typ"',
                'cap     = "typ"',
                "params  = { vdd_logic = 1.8 }",
                "",
            ]
    path = WORK / "records.toml"
    path.write_text("\n".join(lines))
    return str(path.relative_to(ROOT))


def simulate(config, bench, corner):
    """One signoff sim run: its figures, and the folder of its run."""
    out = f"build/model_records/{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, status = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, status = f"cannot start signoff: {error}", -1
    (ROOT / f"{out}.txt").write_text(output)
    result = parse_output(bench, corner, output, status)
    result["folder"] = ROOT / out / "spec" / bench / corner
    if not result["failure"] and status != 0 and bench != "model":
        result["failure"] = f"signoff sim exited with {status}"
    return result


def run_many(pairs, config):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(pairs, pool.map(lambda pair: simulate(config, *pair), pairs)))


# ==============================================================================
# Icarus runs
# ==============================================================================

def icarus(sources, include, arguments, name):
    image = WORK / f"{name}.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-I", str(include), "-o", str(image),
                        *[str(ROOT / source) for source in sources]], check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"{name}: Icarus did not run: {getattr(error, 'stderr', '') or error}")
    (WORK / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        raise RecordError(f"{name}: model run failed, see {WORK / (name + '.log')}")
    return done.stdout


def points(text):
    """Rows of 'point name=value ...' lines."""
    rows = []
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            rows.append({key: float(value) for key, value in (pair.split("=") for pair in match.group(1).split())})
    if not rows:
        raise RecordError("the model printed no points")
    return rows


def static_sweep(include, sweep, code, name):
    return points(icarus(["model/duiq_frontend_model.sv", "model/tb_static_code.sv"], include,
                         [f"+sweep={sweep}", f"+code={code}"], name))


# ==============================================================================
# Stages
# ==============================================================================

def fit_corners():
    """Model parameters at every corner, from the model bench."""
    results = run_many([("model", corner) for corner in CORNERS], CONFIG)
    fits = {}
    for (_, corner), result in results.items():
        source = result["folder"] / "duiq_model_params.svh"
        if result["failure"] or not source.is_file():
            fits[corner] = {"failure": result["failure"] or "no parameter file"}
            continue
        target = PARAMS / corner / "duiq_model_params.svh"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        if corner == "tt":
            shutil.copyfile(source, PARAMS / "duiq_model_params.svh")
        fits[corner] = {name: float(value) for name, value in result["figures"].items()}
    return fits


def holdoff_against_code(fits):
    rows = []
    for corner in CORNERS:
        if "failure" in fits[corner]:
            continue
        for point in static_sweep(PARAMS / corner, "code", 0, f"code_{corner}"):
            rows.append({"corner": corner, "code": int(point["code"]), "holdoff_ns": point["holdoff_ns"],
                         "dead_time_ns": point["dead_time_ns"]})
    return rows


def ideal_rate(incident_mcps, dead_time_ns):
    """Non-paralysable counter: m = n / (1 + n tau)."""
    return incident_mcps / (1.0 + incident_mcps * dead_time_ns * 1e-3)


def count_rate(fits):
    rows = []
    jobs = [(corner, rate) for corner in RATE_CORNERS if "failure" not in fits[corner] for rate in RATES_MCPS]

    def one(job):
        corner, rate = job
        text = icarus(MODEL_SOURCES + ["model/tb_poisson.sv"], PARAMS / corner,
                      [f"+rate_mcps={rate}", f"+photons={PHOTONS}", f"+seed={SEED}"], f"rate_{corner}_{rate}")
        result = parse_figures(text)
        incident = result["photons"] / result["span_ns"] * 1e3
        return {"corner": corner, "rate_mcps": rate, "incident_mcps": incident,
                "count_mcps": result["counts"] / result["span_ns"] * 1e3,
                "ideal_mcps": ideal_rate(incident, result["dead_time_ns"]),
                "dead_time_ns": result["dead_time_ns"], "code": int(result["code"])}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        rows = list(pool.map(one, jobs))
    return rows


def read_drift_points():
    """Transistor points of make drift."""
    path = RECORDS / "drift.csv"
    if not path.is_file():
        raise RecordError(f"{path.relative_to(ROOT)} is missing: run make drift first")
    with path.open() as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    if not rows:
        raise RecordError("drift.csv holds no points")
    return rows


def drift_coefficients(nominal, first, second, delta_first, delta_second):
    """Relative drift per unit and per unit squared through three points of the line delay."""
    r1, r2 = first / nominal - 1.0, second / nominal - 1.0
    quadratic = (r1 / delta_first - r2 / delta_second) / (delta_first - delta_second)
    linear = r1 / delta_first - quadratic * delta_first
    return linear, quadratic


def drift(config):
    transistors = read_drift_points()
    nominal = {process: drift_corner(process, 27, 3.30) for process in DRIFT_PROCESSES}
    pairs = [("model", corner) for corner in nominal.values()]
    pairs += [("line", drift_corner(process, temp, vdd)) for process in DRIFT_PROCESSES for temp, vdd in DRIFT_POINTS]
    results = run_many(pairs, config)
    curves, coefficients = [], {}
    for process in DRIFT_PROCESSES:
        fit = results[("model", nominal[process])]
        source = fit["folder"] / "duiq_model_params.svh"
        lines = {point: results[("line", drift_corner(process, *point))] for point in DRIFT_POINTS}
        failed = [item["failure"] for item in [fit, *lines.values()] if item["failure"]]
        if failed or not source.is_file():
            coefficients[process] = {"failure": failed[0] if failed else "no parameter file"}
            continue
        own = [row for row in transistors if row.get("process") == process]
        if not own:
            coefficients[process] = {"failure": "no transistor points"}
            continue
        code = int(float(own[0]["code"]))
        delay = {point: line_at(lines[point]["figures"], code) for point in DRIFT_POINTS}
        per_c = drift_coefficients(delay[(27, 3.30)], delay[(-20, 3.30)], delay[(85, 3.30)], -47.0, 58.0)
        per_v = drift_coefficients(delay[(27, 3.30)], delay[(27, 2.97)], delay[(27, 3.63)], -0.33, 0.33)
        parameters = read_parameters(source)
        parameters.update(DRIFT_PER_C=per_c[0], DRIFT_PER_C2=per_c[1], DRIFT_PER_V=per_v[0], DRIFT_PER_V2=per_v[1])
        folder = PARAMS / f"{process}_27c"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "duiq_model_params.svh").write_text(parameter_file(parameters, Nominal(process)))
        coefficients[process] = {"code": code, "per_c": per_c, "per_v": per_v}
        for sweep, key in (("temperature", "temperature_c"), ("supply", "supply_v")):
            for point in static_sweep(folder, sweep, code, f"drift_{process}_{sweep}"):
                curves.append({"process": process, "sweep": sweep, "code": code, "level": point[key],
                               "holdoff_ns": point["holdoff_ns"]})
    return curves, coefficients, transistors


class Nominal:
    def __init__(self, process):
        self.name, self.temp, self.vdd, self.vdd_logic = f"{process} at 27 C and 3.3 V", 27, 3.3, 1.8


def line_at(blocks, code):
    """Line delay at one code, interpolated between the deck's codes in the code's load."""
    codes = (0, 1, 2, 4, 8, 16, 32, 64, 127)
    values = [float(blocks[f"line{value}_ns"]) for value in codes]
    for low, high, first, second in zip(codes, codes[1:], values, values[1:]):
        if low <= code <= high:
            return first + (second - first) * (code - low) / (high - low)
    raise RecordError(f"code {code} outside 0 to 127")


def read_parameters(path):
    return {name: float(value) for name, value in
            re.findall(r"parameter real (\w+)\s*=\s*(\S+);", Path(path).read_text())}


# ==============================================================================
# Record
# ==============================================================================

def write_csv(path, rows, comment):
    with path.open("w", newline="") as handle:
        handle.write(f"# {comment}\n")
        fields = list(dict.fromkeys(name for row in rows for name in row))
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["all", "fit", "code", "rate", "drift"], default="all")
    arguments = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    commit, changed = source_state(ROOT)
    generated = (f"Generated by {COMMAND} (python3 tools/model_records.py) from commit {commit}"
                 + (f" with local changes to {', '.join(changed)}." if changed else "."))

    if arguments.stage in ("all", "fit", "code", "rate"):
        fits = fit_corners()
        write_csv(RECORDS / "model_fits.csv",
                  [{"corner": corner, **fit} for corner, fit in fits.items()], generated)
    if arguments.stage in ("all", "code"):
        write_csv(RECORDS / "model_holdoff_code.csv", holdoff_against_code(fits), generated)
    if arguments.stage in ("all", "rate"):
        write_csv(RECORDS / "model_count_rate.csv", count_rate(fits), generated)
    if arguments.stage in ("all", "drift"):
        curves, coefficients, _ = drift(scratch_configuration())
        write_csv(RECORDS / "model_drift.csv", curves, generated)
        with (RECORDS / "model_drift_coefficients.csv").open("w") as handle:
            handle.write(f"# {generated}\nprocess,code,per_c,per_c2,per_v,per_v2,failure\n")
            for process, item in coefficients.items():
                if "failure" in item:
                    handle.write(f"{process},,,,,,{item['failure']}\n")
                else:
                    handle.write(f"{process},{item['code']},{item['per_c'][0]:.4g},{item['per_c'][1]:.4g},"
                                 f"{item['per_v'][0]:.4g},{item['per_v'][1]:.4g},\n")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
