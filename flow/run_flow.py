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

DESIGN = "duiq_cal"
PLATFORM = "sky130hd"
COMMITTED_NETLIST = ROOT / "bench" / "duiq_cal_routed.spice"
UPDATE_COMMAND = "python3 flow/run_flow.py --out build/flow --update"
TOOLS = ["make", "openroad", "yosys", "klayout", "iverilog", "vvp"]

# Port order of write_cdl, which bench/cal_idle.spice follows
NETLIST_PORTS = ["busy", "cal", "clk", "done", "early", "launch_en", "rst_n", "saturated", "start",
                 *(f"trim[{bit}]" for bit in range(7)), "VSS", "VDD"]

KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_CDL = f"{KIT}/cdl/sky130_fd_sc_hd.cdl"
KIT_RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

LIBERTY = {
    "slow":    "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

# The platform's rcx_patterns.rules and setRC.tcl hold one typical corner, so
# the worst and best RC come from the kit's OpenRCX rules.
RC_CORNER = {"slow": "max", "fast": "min"}

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)
SEARCH_LINE = re.compile(r"^(expected|search done): trim = (\d+), saturated = ([01])$", re.MULTILINE)


class FlowError(Exception):
    pass


# ==============================================================================
# OpenSTA sessions
# ==============================================================================

# The SDC comes before the SPEF, because set_load read after the parasitics is
# timed wrongly until they are read again.
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
define_process_corner -ext_model_index 0 {rc}
extract_parasitics -ext_model_file {rules}
write_spef {spef}

set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}

puts "--- check_setup"
check_setup -verbose
report_parasitic_annotation -report_unannotated
puts "--- end check_setup"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -digits 3 > {report}
report_checks -path_delay min -group_path_count 5 -digits 3 >> {report}
"""

# With the clock gate closed the clock port is still, so the idle case holds
# leakage alone, and only that column is taken.
POWER_TCL = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}

set_power_activity -input -density 0
set_power_activity -input_ports [get_ports {{clk start early}}] -density 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1
puts "--- leakage"
report_power -digits 6

read_vcd -scope tb_search/dut {vcd}
puts "--- search"
report_power -digits 6
"""

CDL_TCL = """\
read_db {odb}
write_cdl -masters {masters} {cdl}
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
# Report parsing
# ==============================================================================

def worst_slacks(text, log):
    """Setup and hold worst slack of one session, as strings that parse as numbers."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise FlowError(f"worst {side} slack reported twice in {log}")
        try:
            float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack {value!r} in {log} is not a number")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in {log}")
    return found


def worst_of(slacks, side):
    """The view and value of the lowest slack of one side over all views."""
    view = min(slacks, key=lambda name: float(slacks[name][side]))
    return view, slacks[view][side]


def check_annotation(text, log):
    """Every driver has parasitics, except the tree's dummy loads, which drive no net."""
    match = UNANNOTATED.search(text)
    if match is None:
        raise FlowError(f"no parasitic annotation report in {log}")
    pins = match.group(2).split()
    if len(pins) != int(match.group(1)):
        raise FlowError(f"the annotation report in {log} lists {len(pins)} of {match.group(1)} drivers")
    missing = [pin for pin in pins if not pin.startswith("clkload")]
    if missing:
        raise FlowError(f"no parasitics on {', '.join(missing)} in {log}")


def search_result(text, log):
    """Expected and found (code, saturated) of one tb_search run."""
    found = {}
    for kind, code, saturated in SEARCH_LINE.findall(text):
        if kind in found:
            raise FlowError(f"two '{kind}' lines in {log}")
        found[kind] = (int(code), int(saturated))
    if "expected" not in found:
        raise FlowError(f"no expected code in {log}")
    if "search done" not in found:
        raise FlowError(f"the search did not finish, see {log}")
    return found["expected"], found["search done"]


def check_search(rtl, routed):
    """The routed netlist ends where the RTL and the testbench's own expectation end."""
    expected, from_rtl = rtl
    expected_routed, from_routed = routed
    if expected_routed != expected:
        raise FlowError(f"the two searches expect different results, {expected} and {expected_routed}")
    if expected[1]:
        raise FlowError(f"tb_search expects a saturated code ({expected[0]}), which tests nothing")
    if from_rtl != expected:
        raise FlowError(f"the RTL ended at code {from_rtl[0]}, saturated {from_rtl[1]}, "
                        f"where {expected[0]}, saturated 0 is expected")
    if from_routed != expected:
        raise FlowError(f"the routed netlist ended at code {from_routed[0]}, saturated {from_routed[1]}, "
                        f"where the RTL gives {expected[0]}, saturated 0")
    return expected[0]


def power_totals(text, log):
    """Total rows (internal, switching, leakage, total in W) of the leakage and search cases."""
    totals = {}
    for case in ("leakage", "search"):
        found = POWER_TOTAL.search(section(text, case, log))
        if found is None:
            raise FlowError(f"no total power for the {case} case in {log}")
        try:
            totals[case] = [float(value) for value in found.groups()]
        except ValueError:
            raise FlowError(f"total power line of the {case} case in {log} is not numeric")
    return totals


def subcircuit_ports(text):
    """Name and ports of the first .SUBCKT, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise FlowError("a .SUBCKT line without a name")
            return words[1], words[2:]
    raise FlowError("no .SUBCKT in the netlist")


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


def timing(work, results, kit_lib, pdk, cores):
    slacks = {}
    for view, rc in RC_CORNER.items():
        log = work / f"timing_{view}.log"
        text = openroad(TIMING_TCL.format(liberty=kit_lib / LIBERTY[view], odb=results / "6_final.odb",
                                          rc=rc, rules=pdk / KIT_RCX.format(rc),
                                          spef=work / f"6_final_{rc}.spef", sdc=FLOW / "constraint.sdc",
                                          report=work / f"timing_{view}.rpt"),
                        f"timing_{view}", work, cores)

        setup_report = section(text, "check_setup", log)
        check_annotation(setup_report, log)
        if re.search(r"warning|error", setup_report, re.IGNORECASE):
            raise FlowError(f"check_setup at the {view} view is not clean, see {log}")
        slacks[view] = worst_slacks(text, log)
    return slacks


def search(work, netlist, kit_verilog, name, vcd=None):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image),
         str(kit_verilog / "primitives.v"), str(kit_verilog / "sky130_fd_sc_hd.v"),
         str(netlist), str(FLOW / "tb_search.sv")], work / f"{name}_build.log", work)
    log = work / f"{name}.log"
    text = run(["vvp", "-n", str(image), *([f"+vcd={vcd}"] if vcd else [])], log, work)
    return search_result(text, log)


def power(work, results, kit_lib, cores):
    log = work / "power.log"
    text = openroad(POWER_TCL.format(liberty=kit_lib / LIBERTY["typical"], odb=results / "6_final.odb",
                                     spef=results / "6_final.spef", sdc=FLOW / "constraint.sdc",
                                     vcd=work / "search.vcd"),
                    "power", work, cores)
    totals = power_totals(text, log)
    return totals["leakage"][2] * 1e6, totals["search"][3] * 1e6


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def netlist(work, results, pdk, cores, update):
    generated = work / "duiq_cal_routed.cdl"
    openroad(CDL_TCL.format(odb=results / "6_final.odb", masters=pdk / KIT_CDL, cdl=generated), "cdl", work, cores)
    body = generated.read_text()
    name, ports = subcircuit_ports(body)
    if name != DESIGN or ports != NETLIST_PORTS:
        raise FlowError(f"write_cdl gave .SUBCKT {name} {' '.join(ports)}, where bench/cal_idle.spice "
                        f"expects {DESIGN} {' '.join(NETLIST_PORTS)}")
    cells = sum(1 for line in body.splitlines() if line.startswith("X"))
    print(f"routed netlist: {cells} cells, written by write_cdl")

    # The first line names the run folder, so it is left out of the comparison.
    text = (f"* Generated by '{' '.join(['python3 flow/run_flow.py', *sys.argv[1:]])}' from "
            f"{shown(results / '6_final.odb')} (OpenROAD write_cdl). Do not edit.\n") + body
    if update:
        COMMITTED_NETLIST.write_text(text)
        print(f"written to {shown(COMMITTED_NETLIST)}")
        return
    if not COMMITTED_NETLIST.exists():
        raise FlowError(f"{shown(COMMITTED_NETLIST)} is missing; write it with '{UPDATE_COMMAND}'")
    if COMMITTED_NETLIST.read_text().splitlines()[1:] != text.splitlines()[1:]:
        raise FlowError(f"{shown(COMMITTED_NETLIST)} differs from the routed netlist in "
                        f"{shown(generated)}; run '{UPDATE_COMMAND}'")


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
        pdk = Path(os.environ["PDK_ROOT"])
        kit_lib, kit_verilog = pdk / KIT / "lib", pdk / KIT / "verilog"
        needed = [flow_home / "Makefile", pdk / KIT_CDL, *(pdk / KIT_RCX.format(rc) for rc in RC_CORNER.values()),
                  *(kit_lib / name for name in LIBERTY.values())]
        for path in needed:
            if not path.exists():
                raise FlowError(f"{path} is missing")

        run_orfs(work, args.cores, flow_home)
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (results / name).exists():
                raise FlowError(f"the flow left no {name} in {results}")

        violations = route_violations(work)
        slacks = timing(work, results, kit_lib, pdk, args.cores)
        code = check_search(search(work, ROOT / "rtl" / "duiq_cal.sv", kit_verilog, "search_rtl"),
                            search(work, results / "6_final.v", kit_verilog, "search_routed",
                                   work / "search.vcd"))
        leakage_uw, search_uw = power(work, results, kit_lib, args.cores)

        for view, found in slacks.items():
            print(f"{view} view ({LIBERTY[view]}, {RC_CORNER[view]} RC): "
                  f"setup {found['max']} ns, hold {found['min']} ns")
        print(f"search of the RTL and of the routed netlist ended at code {code}, not saturated")
        setup_view, setup = worst_of(slacks, "max")
        hold_view, hold = worst_of(slacks, "min")

        print(f"setup_slack_ns = {setup}")
        print(f"hold_slack_ns = {hold}")
        print(f"route_violations = {violations}")
        print(f"cal_leakage_power_uw = {leakage_uw:.6g}")
        print(f"cal_search_power_uw = {search_uw:.6g}")
        print(f"worst setup at the {setup_view} view, worst hold at the {hold_view} view")

        netlist(work, results, pdk, args.cores, args.update)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
