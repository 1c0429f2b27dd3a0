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
CODE_MAX = 127
RUN_TIMEOUT_S = 3600
JOBS = 3

# Offset trials on the pixel, periods in ns. A sample edge must follow the fall
# of the launch edge, and early must have settled when it is read 8 ns after
# the launch edge, which bounds the period.
TRIALS = 8
COARSE_PERIODS_NS = tuple(3.7 + 0.6 * index / (TRIALS - 1) for index in range(TRIALS))
PERIOD_RANGE_NS = (3.0, 5.0)
EARLY_HIGH = 0.7
EARLY_LOW = 0.3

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


def write_deck(source, folder, corner, cells, params=None, name=None):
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
    path = Path(folder) / ((name or Path(source).stem) + ".sp")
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
# Calibration offset on the pixel
# ==============================================================================

def seven_bit(code, what):
    """code as an int; anything but a whole number from 0 to CODE_MAX raises."""
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise BenchError(f"{what} {code:g} is not a 7-bit code")
    return int(code)


def offset_codes(code):
    """The transistors' calibrated code and the next one up, one on each side of the boundary."""
    low = min(seven_bit(code, "calibrated code"), CODE_MAX - 1)
    return low, low + 1


def period_parameters(periods):
    """The deck's period parameters. A period outside the deck's cycle raises."""
    if len(periods) != TRIALS:
        raise BenchError(f"{len(periods)} periods for {TRIALS} trials")
    low, high = PERIOD_RANGE_NS
    wrong = [period for period in periods if not low <= period <= high]
    if wrong:
        raise BenchError(f"period {wrong[0]:.4f} ns outside {low} to {high} ns")
    return {f"period{index}": f"{period:.6f}n" for index, period in enumerate(periods)}


def trial_results(figures, vdd_logic):
    """Period and early decision of every trial of one offset run."""
    trials = []
    for index in range(TRIALS):
        period, level = figures.get(f"period_ns_{index}"), figures.get(f"early_v_{index}")
        if period is None or level is None or not (math.isfinite(period) and math.isfinite(level)):
            raise BenchError(f"offset run: no figures for trial {index}")
        if EARLY_LOW * vdd_logic < level < EARLY_HIGH * vdd_logic:
            raise BenchError(f"offset run: early unresolved at {level:.3f} V after {period:.4f} ns")
        trials.append((period, level >= EARLY_HIGH * vdd_logic))
    return trials


class NoFlip(BenchError):
    """early reads the same at every period of the sweep."""


def flip_bracket(trials):
    """Longest period read late and shortest read early. early must turn high exactly once."""
    ordered = sorted(trials)
    early = [flag for _, flag in ordered]
    if all(early) or not any(early):
        raise NoFlip(f"early reads {'high' if early[0] else 'low'} at every period from "
                     f"{ordered[0][0]:.4f} to {ordered[-1][0]:.4f} ns")
    first = early.index(True)
    if not all(early[first:]):
        raise BenchError("early turns high, then low again as the period grows")
    return ordered[first - 1][0], ordered[first][0]


def fine_periods(low, high):
    return tuple(low + (high - low) * (index + 1) / (TRIALS + 1) for index in range(TRIALS))


def offset_at_code(runner, code):
    """Photon-mode hold-off, flip period and offset at one code, from a coarse and a fine run."""
    coarse = runner(code, COARSE_PERIODS_NS, "coarse")
    trials = coarse["trials"]
    trials = trials + runner(code, fine_periods(*flip_bracket(trials)), "fine")["trials"]
    low, high = flip_bracket(trials)
    flip = 0.5 * (low + high)
    return {"code": code, "holdoff_ns": coarse["holdoff_ns"], "flip_ns": flip, "step_ns": high - low,
            "offset_ns": flip - coarse["holdoff_ns"]}


def offset_points(jobs):
    """Offset points of the codes whose flip lies in the sweep, and notes on the others.

    A code whose hold-off lies outside the sweep (a slip in the line can put one
    there) gives no point; the offset is then taken from the other code alone.
    With no point at all the bench fails."""
    points, notes = [], []
    for code, job in jobs:
        try:
            points.append(job())
        except NoFlip as error:
            notes.append(f"offset at code {code} left out: {error}")
    if not points:
        raise BenchError("; ".join(notes) or "no offset points")
    return points, notes


def pixel_offset(points):
    """Mean offset of the codes, and its spread between them."""
    if not points:
        raise BenchError("no offset points")
    offsets = [point["offset_ns"] for point in points]
    return sum(offsets) / len(offsets), max(offsets) - min(offsets)


def setup_for_offset(offset_ns, clock_to_launch_ns, schmitt_ns):
    """SETUP_NS that makes CLOCK_TO_LAUNCH_NS + SETUP_NS - SCHMITT_NS equal the pixel's offset."""
    return offset_ns - clock_to_launch_ns + schmitt_ns


def transistor_code(figures):
    return seven_bit(figures["calibrated_code"], "the transistors' calibrated code")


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


def model_parameters(pixel, blocks, calfront, offset_ns, code, corner):
    """The model's named parameters from the block runs and the pixel's offset."""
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
        "SETUP_NS": setup_for_offset(offset_ns, calfront["t_cq_ns"], calfront["t_schmitt_ns"]),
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
        "// CLOCK_TO_LAUNCH_NS and SCHMITT_NS come from the calfront bench, and SETUP_NS is set",
        "// so that CLOCK_TO_LAUNCH_NS + SETUP_NS - SCHMITT_NS is the calibration offset measured",
        "// on the pixel (bench/pixel_offset.spice).",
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


def offset_runner(folder, corner, cells, schmitt_upper):
    """Runs the offset deck at one code and eight periods, and returns its trials and hold-off."""
    needed = ["code_read", "holdoff_ns"] + [f"{name}_{index}" for name in ("period_ns", "early_v")
                                            for index in range(TRIALS)]

    def run(code, periods, stage):
        parameters = {"code": code, "schmitt_upper": schmitt_upper, **period_parameters(periods)}
        deck = write_deck("bench/pixel_offset.spice", folder, corner, cells, parameters,
                          f"pixel_offset_{code}_{stage}")
        figures = run_deck(deck, needed)
        if figures["code_read"] != code:
            raise BenchError(f"{deck.name}: the pixel read code {figures['code_read']:g}, not {code}")
        return {"trials": trial_results(figures, float(corner.vdd_logic)), "holdoff_ns": figures["holdoff_ns"]}

    return run


def check_at_code(folder, corner, cells, code, schmitt_upper):
    """Transistor pixel's dead time and hold-off at one static code."""
    deck = write_deck("bench/model_check.spice", folder, corner, cells, {"code": code, "schmitt_upper": schmitt_upper},
                      f"model_check_{code}")
    return run_deck(deck, ["dead_time_ns", "holdoff_ns"])


def main():
    corner = corner_from_environment()
    folder = Path(corner.folder)
    cells = netlist_cells(corner.netlist)

    # Block runs and the transistors' calibration
    pixel_needed = ["vdd_final", "resting", "sense_trip_v", "schmitt_upper_v", "schmitt_lower_v", "anode_high_ns",
                    "anode_mid_ns", "crossing_ns", "count_on_ns", "holdoff_ns", "reset_ns", "pulse_ns",
                    "schmitt_rise_ns", "count_off_ns", "dead_time_ns", "anode_release"]
    blocks_needed = ["line0_ns"] + [f"line{code}_ns" for code in LINE_CODES] + ["shift_up_ns", "shift_down_ns"]
    calfront_needed = ["t_cq_ns", "t_schmitt_ns", "schmitt_threshold_v"]
    calibration_needed = ["calibrated_code", "calibration_ns", "saturated_flag"]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        calibration_job = pool.submit(run_deck, write_deck("bench/calibrated_code.spice", folder, corner, cells),
                                      calibration_needed)
        pixel_job = pool.submit(run_deck, write_deck("bench/model_pixel.spice", folder, corner, cells,
                                                     {"code": FIT_CODE}), pixel_needed)
        calfront_job = pool.submit(run_deck, write_deck("bench/calfront.spice", folder, corner, cells,
                                                        {"setup_search": 0}), calfront_needed)
        blocks_job = pool.submit(run_deck, write_deck("bench/model_blocks.spice", folder, corner, cells),
                                 blocks_needed)

        # Offset on the pixel, on each side of the transistors' boundary, beside the
        # pixel fit. The transistors' dead time at their own code is run at once,
        # because the fitted model nearly always calibrates to that code.
        transistors_code = transistor_code(calibration_job.result())
        calfront = calfront_job.result()
        threshold = calfront["schmitt_threshold_v"]
        runner = offset_runner(folder, corner, cells, threshold)
        offset_jobs = [(code, pool.submit(offset_at_code, runner, code).result)
                       for code in offset_codes(transistors_code)]
        checks = {transistors_code: pool.submit(check_at_code, folder, corner, cells, transistors_code, threshold)}
        pixel, blocks = pixel_job.result(), blocks_job.result()
        points, offset_notes = offset_points(offset_jobs)
        offset, spread = pixel_offset(points)

        # Fit and model
        parameters = model_parameters(pixel, blocks, calfront, offset, FIT_CODE, corner)
        (folder / "duiq_model_params.svh").write_text(parameter_file(parameters, corner))
        model = run_model(folder)
        code = int(model["model_code"])

        # Transistors at the model's code
        if code not in checks:
            checks[code] = pool.submit(check_at_code, folder, corner, cells, code, threshold)
        check = checks[code].result()
    transistors = check["dead_time_ns"]
    error_pct = abs(model["model_dead_time_ns"] - transistors) / transistors * 100.0

    _, line_error = fit_line(blocks)
    for note in offset_notes:
        print(note)
    for point in points:
        print(f"offset at code {point['code']}: photon-mode hold-off {point['holdoff_ns']:.4f} ns, early from "
              f"{point['flip_ns']:.4f} ns (step {point['step_ns']:.4f} ns), offset {point['offset_ns']:.4f} ns")
    print(f"model_code = {code}")
    print(f"transistor_code = {transistors_code}")
    print(f"code_difference = {abs(code - transistors_code)}")
    print(f"pixel_offset_ns = {offset:.4f}")
    print(f"pixel_offset_spread_ns = {spread:.4f}")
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
