#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "bist" / "config.mk"
SDC = ROOT / "flow" / "bist" / "constraint.sdc"

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]
# the SDC's port loads are timed wrongly until the parasitics are read again
read_spef {spef}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log):
    with open(log, "w") as stream:
        status = subprocess.call(command, stdout=stream, stderr=subprocess.STDOUT)
    if status != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {status}, see {log}")


def make_command(flow_home, work):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]


def flow_variable(flow_home, work, name):
    output = subprocess.run(make_command(flow_home, work) + [f"print-{name}"], capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", output.stdout, re.MULTILINE)
    if output.returncode != 0 or not match:
        raise FlowError(f"make print-{name} gave no value: {output.stderr.strip()}")
    return match.group(1).strip()


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, source):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {source}")
    return int(found[-1])


def corner_slack(flow_home, work, results, corner):
    liberty = flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb",
                                        spef=results / "6_final.spef", sdc=SDC))
    log = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], log)
    text = read_report(log)
    if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error, see {log}")
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not setup_check or setup_check.group(1).strip():
        raise FlowError(f"check_setup found unconstrained or unclocked paths, see {log}")
    slacks = {}
    for side in ("max", "min"):
        match = re.search(rf"^worst slack {side} (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"no worst {side} slack in {log}")
        slacks[side] = float(match.group(1))
    return slacks


def violations(logs):
    log = logs / "5_2_route.log"
    text = read_report(log)
    route_count = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    antenna_count = last_count(text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    return route_count, antenna_count


def main():
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_flow").resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run(make_command(flow_home, work) + ["finish"], work / "flow.log")

    results = Path(flow_variable(flow_home, work, "RESULTS_DIR"))
    logs = Path(flow_variable(flow_home, work, "LOG_DIR"))
    corners = flow_variable(flow_home, work, "CORNERS").split()
    slacks = {corner: corner_slack(flow_home, work, results, corner) for corner in corners}
    route_count, antenna_count = violations(logs)

    for corner, slack in slacks.items():
        print(f"{corner}: setup {slack['max']:.4f} ns, hold {slack['min']:.4f} ns", file=sys.stderr)
    print(f"detailed route {route_count}, antenna {antenna_count}", file=sys.stderr)
    print(f"setup_slack_ns = {min(slack['max'] for slack in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(slack['min'] for slack in slacks.values()):.4f}")
    print(f"violations = {route_count + antenna_count}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
