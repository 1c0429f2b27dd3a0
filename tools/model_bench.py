#!/usr/bin/env python3
# ==============================================================================
# model_bench.py : model fit, calibration and agreement with transistors
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["rtl/duiq_cal.sv", "model/duiq_frontend_model.sv", "model/duiq_pixel_model.sv"]
BENCH_TOP = "model/tb_model_bench.sv"
FIT_CODE = 32
LINE_CODES = (1, 2, 4, 8, 16, 32, 64, 127)
RUN_TIMEOUT_S = 3600

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)

# SPAD bench model
EXCESS_V = 2.5
SPAD_OHM = 3.07e3
LATCH_A = 100e-6
SPAD_RISE_NS = 0.05

# Model integration, as in duiq_frontend_model.sv
STEP_NS = 0.002
RESET_DONE_V = 0.25
MID_LEVEL_V = 1.2


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Decks
# ==============================================================================

def netlist_cells(netlist):
    """Subcircuit names that signoff's netlist defines."""
    return {match.group(1).lower() for match in map(SUBCKT.match, Path(netlist).read_text().splitlines()) if match}


def inline(path, cells):
    """Deck lines with includes expanded, leaving out the cells that signoff supplies."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (Path(path).parent / match.group(1)).resolve()
            if target.parent == ROOT / "design" and target.stem.lower() in cells:
                continue
            lines += inline(target, cells)
        elif line.strip().lower() != ".end":
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(source, folder, corner, cells, params=None):
    """One runnable deck in folder: signoff's header and cells, the kit's cells, the bench."""
    body = inline(ROOT / source, cells)
    overrides = dict(params or {})
    overrides.update(vdd=corner.vdd, vdd_logic=corner.vdd_logic)
    deck = [
        body[0],
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {corner.standard_cells}",
        *body[1:],
        ".param " + " ".join(f"{name}={value}" for name, value in overrides.items()),
        ".end",
    ]
    path = Path(folder) / (Path(source).stem + ".sp")
    path.write_text("\n".join(deck) + "\n")
    return path


def parse_figures(text):
    """name = value lines of a run, with the value as a float."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_deck(deck, needed):
    """Run one deck in ngspice and return its figures; any error or missing figure raises."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{deck.name}: ngspice did not run: {error}")
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "warning" not in line.lower()]
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'})")
    figures = parse_figures(done.stdout)
    missing = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck.name}: no figure for {', '.join(missing)}")
    return figures


# ==============================================================================
# Quench fit
# ==============================================================================

@dataclass
class Quench:
    anode_f: float
    loop_ns: float
    slope_v_per_ns: float
    sense_trip_v: float
    rest_v: float
    vdd_v: float


def quench_waveform(quench, levels):
    """Times from onset at which the anode first rises through each level, by the model's steps."""
    decay = 1.0 - math.exp(-STEP_NS / SPAD_RISE_NS)
    anode, state, current = quench.rest_v, 0.0, 0.0
    latched, pullup, pullup_at = True, False, math.inf
    onset, crossings, t = None, {}, 0.0
    while len(crossings) < len(levels) and t < 20.0:
        t += STEP_NS
        excess = EXCESS_V - anode
        state += ((1.0 if latched else 0.0) - state) * decay
        previous = current
        current = state * excess / SPAD_OHM if excess > 0.0 else 0.0
        if latched and state > 0.5 and current < LATCH_A:
            latched = False
        if onset is None and previous < LATCH_A <= current:
            onset = t
        slope = current / quench.anode_f * 1e-9 + (quench.slope_v_per_ns if pullup else 0.0)
        anode = min(anode + slope * STEP_NS, quench.vdd_v)
        if pullup_at == math.inf and anode > quench.sense_trip_v:
            pullup_at = t + quench.loop_ns
        if not pullup and t >= pullup_at:
            pullup = True
        for level in levels:
            if level not in crossings and anode > level and onset is not None:
                crossings[level] = t - onset
    if len(crossings) < len(levels):
        raise BenchError("the model's anode never reached " + ", ".join(
            f"{level:.3f} V" for level in levels if level not in crossings))
    return crossings


def bisect(function, target, low, high, rising, iterations=50):
    """x in [low, high] where a monotonic function meets target."""
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_quench(points, sense_trip_v, upper_v, rest_v, vdd_v):
    """Anode capacitance, loop delay and pull-up slope that give the measured anode times."""
    quench = Quench(0.8e-12, 0.3, 5.0, sense_trip_v, rest_v, vdd_v)

    def set_and(name, value, level_a, level_b=None):
        setattr(quench, name, value)
        times = quench_waveform(quench, [level for level in (level_a, level_b) if level is not None])
        return times[level_a] if level_b is None else times[level_b] - times[level_a]

    quench.anode_f = bisect(lambda c: set_and("anode_f", c, 0.2), points["anode_high_ns"], 0.1e-12, 5e-12, True)
    for _ in range(3):
        quench.slope_v_per_ns = bisect(
            lambda s: set_and("slope_v_per_ns", s, MID_LEVEL_V, upper_v),
            points["crossing_ns"] - points["anode_mid_ns"], 0.05, 100.0, False)
        quench.loop_ns = bisect(lambda d: set_and("loop_ns", d, MID_LEVEL_V), points["anode_mid_ns"], 0.0, 5.0, True)
    return quench


def reset_time(slope_v_per_ns, tau_ns, rest_v, vdd_v):
    """Time from rst rising until the model's anode falls through the reset-done level."""
    anode, t = vdd_v, 0.0
    while anode >= RESET_DONE_V:
        anode -= min(slope_v_per_ns, (anode - rest_v) / tau_ns) * STEP_NS
        t += STEP_NS
        if t > 20.0:
            raise BenchError("the model's reset never ends")
    return t


def fit_reset(pixel, rest_v, vdd_v):
    """M_R's saturation slope and triode time constant from the reset time and the anode at release."""
    released = max(pixel["anode_release"], rest_v + 1e-3)
    tail_ns = pixel["pulse_ns"] - pixel["reset_ns"]
    if tail_ns <= 0:
        raise BenchError("rst falls before the anode is reset")
    tau = tail_ns / math.log((RESET_DONE_V - rest_v) / (released - rest_v))
    slope = bisect(lambda s: reset_time(s, tau, rest_v, vdd_v), pixel["reset_ns"], 0.5, 200.0, False)
    return slope, tau


# ==============================================================================
# Parameters
# ==============================================================================

def fit_line(blocks):
    """Cubic of the line delay in the trim code, through the code-0 delay, and its worst residual."""
    codes = numpy.array(LINE_CODES, dtype=float)
    delays = numpy.array([blocks[f"line{code}_ns"] for code in LINE_CODES]) - blocks["line0_ns"]
    powers = numpy.vstack([codes, codes ** 2, codes ** 3]).T
    coefficients = numpy.linalg.lstsq(powers, delays, rcond=None)[0]
    return [float(value) for value in coefficients], float(numpy.max(numpy.abs(powers @ coefficients - delays)))


def line_delay(coefficients, code):
    return sum(value * code ** (power + 1) for power, value in enumerate(coefficients))


def model_parameters(pixel, blocks, calfront, code, corner):
    """The model's named parameters from the three block runs."""
    rest = pixel["resting"]
    vdd = pixel["vdd_final"]
    quench = fit_quench(pixel, pixel["sense_trip_v"], pixel["schmitt_upper_v"], rest, vdd)
    line, _ = fit_line(blocks)
    if pixel["reset_ns"] <= 0 or not rest < RESET_DONE_V < vdd:
        raise BenchError("reset figures out of range")
    reset_slope, reset_tau = fit_reset(pixel, rest, vdd)
    return {
        "VDD_V": vdd,
        "FIT_TEMP_C": float(corner.temp),
        "EXCESS_V": EXCESS_V,
        "SPAD_OHM": SPAD_OHM,
        "LATCH_A": LATCH_A,
        "SPAD_RISE_NS": SPAD_RISE_NS,
        "ANODE_F": quench.anode_f,
        "REST_V": rest,
        "SENSE_TRIP_V": pixel["sense_trip_v"],
        "LOOP_NS": quench.loop_ns,
        "QUENCH_V_PER_NS": quench.slope_v_per_ns,
        "SCHMITT_UPPER_V": pixel["schmitt_upper_v"],
        "SCHMITT_LOWER_V": pixel["schmitt_lower_v"],
        "SCHMITT_RISE_NS": pixel["schmitt_rise_ns"],
        "PATH_CODE0_NS": pixel["holdoff_ns"] - line_delay(line, code),
        "LINE_NS_PER_CODE": line[0],
        "LINE_NS_PER_CODE2": line[1],
        "LINE_NS_PER_CODE3": line[2],
        "RESET_V_PER_NS": reset_slope,
        "RESET_TAU_NS": reset_tau,
        "PULSE_NS": pixel["pulse_ns"],
        "COUNT_ON_NS": pixel["count_on_ns"],
        "COUNT_OFF_NS": pixel["count_off_ns"],
        "SHIFT_UP_NS": blocks["shift_up_ns"],
        "SHIFT_DOWN_NS": blocks["shift_down_ns"],
        "CLOCK_TO_LAUNCH_NS": calfront["t_cq_ns"],
        "SETUP_NS": calfront["t_setup_ns"],
        "SCHMITT_NS": calfront["t_schmitt_ns"],
        "DRIFT_PER_C": 0.0,
        "DRIFT_PER_C2": 0.0,
        "DRIFT_PER_V": 0.0,
        "DRIFT_PER_V2": 0.0,
    }


def parameter_file(parameters, corner):
    width = max(map(len, parameters))
    lines = [
        f"// Generated by tools/model_bench.py from block simulations at {corner.name}",
        f"// ({corner.temp} C, vdd {corner.vdd} V, vdd_logic {corner.vdd_logic} V). Do not edit.",
    ]
    lines += [f"parameter real {name:<{width}} = {value:.6g};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Model run
# ==============================================================================

def run_model(folder):
    image = Path(folder) / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES + [BENCH_TOP]]
    try:
        subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *sources],
                       check=True, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.SubprocessError) as error:
        raise BenchError(f"Icarus did not run: {getattr(error, 'stderr', '') or error}")
    (Path(folder) / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        raise BenchError("model run failed: " + (done.stdout + done.stderr).strip().splitlines()[-1])
    figures = parse_figures(done.stdout)
    needed = ["model_code", "model_saturated", "model_quench_ns", "model_holdoff_ns", "model_reset_ns",
              "model_dead_time_ns"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError("model printed no " + ", ".join(missing))
    return figures


# ==============================================================================
# Bench
# ==============================================================================

@dataclass
class Corner:
    name: str
    temp: str
    vdd: str
    vdd_logic: str
    header: str
    netlist: str
    folder: str
    standard_cells: str


def corner_from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise BenchError(f"no kit standard cells at {cells}")
    return Corner(*(os.environ[name] for name in names[:-1]), str(cells))


def main():
    corner = corner_from_environment()
    folder = Path(corner.folder)
    cells = netlist_cells(corner.netlist)

    # Block runs
    pixel_needed = ["vdd_final", "resting", "sense_trip_v", "schmitt_upper_v", "schmitt_lower_v", "anode_high_ns",
                    "anode_mid_ns", "crossing_ns", "count_on_ns", "holdoff_ns", "reset_ns", "pulse_ns",
                    "schmitt_rise_ns", "count_off_ns", "dead_time_ns", "anode_release"]
    blocks_needed = ["line0_ns"] + [f"line{code}_ns" for code in LINE_CODES] + ["shift_up_ns", "shift_down_ns"]
    calfront_needed = ["t_cq_ns", "t_setup_ns", "t_schmitt_ns", "offset_ns"]
    runs = [
        (write_deck("bench/model_pixel.spice", folder, corner, cells, {"code": FIT_CODE}), pixel_needed),
        (write_deck("bench/model_blocks.spice", folder, corner, cells), blocks_needed),
        (write_deck("bench/calfront.spice", folder, corner, cells), calfront_needed),
    ]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        pixel, blocks, calfront = pool.map(lambda run: run_deck(*run), runs)

    # Fit and model
    parameters = model_parameters(pixel, blocks, calfront, FIT_CODE, corner)
    (folder / "duiq_model_params.svh").write_text(parameter_file(parameters, corner))
    model = run_model(folder)
    code = int(model["model_code"])

    # Transistors at the model's code
    check = run_deck(write_deck("bench/model_check.spice", folder, corner, cells,
                                {"code": code, "schmitt_upper": pixel["schmitt_upper_v"]}),
                     ["dead_time_ns", "holdoff_ns"])
    transistors = check["dead_time_ns"]
    error_pct = abs(model["model_dead_time_ns"] - transistors) / transistors * 100.0

    _, line_error = fit_line(blocks)
    print(f"calibrated_code = {code}")
    print(f"model_dead_time_ns = {model['model_dead_time_ns']:.4f}")
    print(f"transistor_dead_time_ns = {transistors:.4f}")
    print(f"model_quench_ns = {model['model_quench_ns']:.4f}")
    print(f"model_holdoff_ns = {model['model_holdoff_ns']:.4f}")
    print(f"transistor_holdoff_ns = {check['holdoff_ns']:.4f}")
    print(f"model_reset_ns = {model['model_reset_ns']:.4f}")
    print(f"fit_dead_time_ns = {pixel['dead_time_ns']:.4f}")
    print(f"line_fit_error_ns = {line_error:.4f}")
    print(f"dead_time_error_pct = {error_pct:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
