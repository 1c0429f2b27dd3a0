#!/usr/bin/env python3
# ==============================================================================
# run_flow.py : routed duiq_cal, its timing, power and netlist
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "tools"))

import routed_spice  # noqa: E402

DESIGN = "duiq_cal"
PLATFORM = "sky130hd"
COMMITTED_SPICE = ROOT / "bench" / "duiq_cal_routed.spice"
SPICE_PORTS = ["clk", "rst_n", "start", "early", "cal", "launch_en", "trim", "done", "saturated"]
TOOLS = ["make", "openroad", "yosys", "klayout", "iverilog", "vvp"]

LIBERTY = {
    "slow":    "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)
SEARCH_DONE = re.compile(r"^search done: trim = (\d+), saturated = (\d+)$", re.MULTILINE)


class FlowError(Exception):
    pass


# ==============================================================================
# OpenSTA sessions
# ==============================================================================

TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}

puts "--- check_setup"
check_setup -verbose
puts "--- end check_setup"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -digits 3 > {report}
report_checks -path_delay min -group_path_count 5 -digits 3 >> {report}
"""

POWER_TCL = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
write_verilog {cells}

# Clock stopped by the gate, reset released, start low
set_power_activity -input -density 0
set_power_activity -input_ports [get_ports {{clk start early}}] -density 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1
puts "--- idle"
report_power -digits 6

set ::clock_tree_built 1
read_sdc {sdc}
read_vcd -scope tb_search/dut {vcd}
puts "--- search"
report_power -digits 6
"""


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed (exit {done.returncode}), see {log}")
    return Path(log).read_text()


def openroad(script_text, name, work, cores):
    script = work / f"{name}.tcl"
    script.write_text(script_text)
    return run(["openroad", "-no_init", "-threads", str(cores), "-exit", str(script)],
               work / f"{name}.log", work)


def section(text, title, log):
    match = re.search(rf"^--- {title}\n(.*?)(?=^--- |\Z)", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise FlowError(f"no '{title}' section in {log}")
    return match.group(1)


# ==============================================================================
# Steps
# ==============================================================================

def run_orfs(work, cores, flow_home):
    for folder in ("results", "logs", "objects", "reports"):
        shutil.rmtree(work / folder, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"], work / "flow.log", work, env)


def route_violations(work):
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    try:
        count = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no detailed-router violation count in {metrics}: {error}")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count {count!r} in {metrics} is not a count")
    return count


def timing(work, results, kit_lib, cores):
    slacks = {}
    for corner in ("slow", "fast"):
        log = work / f"timing_{corner}.log"
        text = openroad(TIMING_TCL.format(liberty=kit_lib / LIBERTY[corner], odb=results / "6_final.odb",
                                          spef=results / "6_final.spef", sdc=FLOW / "constraint.sdc",
                                          report=work / f"timing_{corner}.rpt"),
                        f"timing_{corner}", work, cores)

        if re.search(r"warning|error", section(text, "check_setup", log), re.IGNORECASE):
            raise FlowError(f"check_setup at the {corner} corner is not clean, see {log}")

        found = dict(WORST_SLACK.findall(text))
        for side in ("max", "min"):
            if side not in found:
                raise FlowError(f"no worst {side} slack in {log}")
            try:
                float(found[side])
            except ValueError:
                raise FlowError(f"worst {side} slack {found[side]!r} in {log} is not a number")
        slacks[corner] = found
    setup = min((slacks[corner]["max"] for corner in slacks), key=float)
    hold = min((slacks[corner]["min"] for corner in slacks), key=float)
    return setup, hold, slacks


def search_activity(work, results, kit_verilog):
    image = work / "tb_search.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image),
         str(kit_verilog / "primitives.v"), str(kit_verilog / "sky130_fd_sc_hd.v"),
         str(results / "6_final.v"), str(FLOW / "tb_search.sv")], work / "tb_search_build.log", work)
    log = work / "tb_search.log"
    text = run(["vvp", "-n", str(image), f"+vcd={work / 'search.vcd'}"], log, work)
    done = SEARCH_DONE.search(text)
    if "FAIL" in text or done is None:
        raise FlowError(f"the routed netlist did not finish its search, see {log}")
    return int(done.group(1))


def power(work, results, kit_lib, cores):
    log = work / "power.log"
    text = openroad(POWER_TCL.format(liberty=kit_lib / LIBERTY["typical"], odb=results / "6_final.odb",
                                     spef=results / "6_final.spef", cells=work / "duiq_cal_cells.v",
                                     sdc=FLOW / "constraint.sdc", vcd=work / "search.vcd"),
                    "power", work, cores)
    totals = {}
    for case in ("idle", "search"):
        found = POWER_TOTAL.search(section(text, case, log))
        if found is None:
            raise FlowError(f"no total power for the {case} case in {log}")
        try:
            totals[case] = [float(value) for value in found.groups()]
        except ValueError:
            raise FlowError(f"total power line of the {case} case in {log} is not numeric")

    # With the clock stopped, internal and switching power must read zero.
    internal, switching, _, total = totals["idle"]
    if internal != 0 or switching != 0:
        raise FlowError(f"the idle case still switches ({internal:g} W internal, {switching:g} W switching)")
    return total * 1e6, totals["search"][3] * 1e6


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def netlist(work, update):
    command = " ".join(["python3 flow/run_flow.py", *sys.argv[1:]])
    source = shown(work)
    origin = (f"Generated by '{command}' from the flow run in {source} "
              f"(6_final.odb of {DESIGN}). Do not edit.")
    library = Path(os.environ["PDK_ROOT"]) / routed_spice.KIT_SPICE
    try:
        module = routed_spice.read_verilog(work / "duiq_cal_cells.v")
        text, kept, skipped = routed_spice.subcircuit(module, routed_spice.read_library(library),
                                                      f"{DESIGN}_routed", "vdd_logic", "vss", origin,
                                                      SPICE_PORTS)
    except (OSError, routed_spice.NetlistError) as error:
        raise FlowError(f"transistor netlist: {error}")
    generated = work / "duiq_cal_routed.spice"
    generated.write_text(text)
    print(f"transistor netlist: {kept} cells with devices, {skipped} fill and tap cells left out")

    if update:
        COMMITTED_SPICE.write_text(text)
        print(f"written to {shown(COMMITTED_SPICE)}")
        return
    if not COMMITTED_SPICE.exists():
        raise FlowError(f"{shown(COMMITTED_SPICE)} is missing; write it with --update")
    # The first line names the run folder, so it is left out of the comparison.
    if COMMITTED_SPICE.read_text().splitlines()[1:] != text.splitlines()[1:]:
        raise FlowError(f"{shown(COMMITTED_SPICE)} differs from the routed netlist in "
                        f"{shown(generated)}; run 'python3 flow/run_flow.py --out build/flow --update'")


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow on duiq_cal and print its figures.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="threads of each tool, at most 2")
    parser.add_argument("--update", action="store_true", help="write bench/duiq_cal_routed.spice from this run")
    args = parser.parse_args()

    work = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = work / "results" / PLATFORM / DESIGN / "base"

    try:
        if not 1 <= args.cores <= 2:
            raise FlowError("--cores must be 1 or 2")
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"not installed: {', '.join(missing)}")
        if "PDK_ROOT" not in os.environ:
            raise FlowError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
        kit_lib, kit_verilog = kit / "lib", kit / "verilog"
        for needed in [flow_home / "Makefile", *(kit_lib / name for name in LIBERTY.values())]:
            if not needed.exists():
                raise FlowError(f"{needed} is missing")

        run_orfs(work, args.cores, flow_home)
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (results / name).exists():
                raise FlowError(f"the flow left no {name} in {results}")

        violations = route_violations(work)
        setup, hold, slacks = timing(work, results, kit_lib, args.cores)
        code = search_activity(work, results, kit_verilog)
        idle_uw, search_uw = power(work, results, kit_lib, args.cores)
        for corner, found in slacks.items():
            print(f"{corner} corner ({LIBERTY[corner]}): setup {found['max']} ns, hold {found['min']} ns")
        print(f"search of the routed netlist ended at code {code}")

        print(f"setup_slack_ns = {setup}")
        print(f"hold_slack_ns = {hold}")
        print(f"route_violations = {violations}")
        print(f"cal_idle_power_uw = {idle_uw:.6g}")
        print(f"cal_search_power_uw = {search_uw:.6g}")

        netlist(work, args.update)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
