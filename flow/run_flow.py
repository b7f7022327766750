#!/usr/bin/env python3
# range_fsm place and route

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN = Path("sky130hd") / "range_fsm" / "base"
ROUTE_LOG = Path("logs") / DESIGN / "5_2_route.log"
RESULTS = Path("results") / DESIGN
SLACK_LOG = Path("slack.log")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"corner_slack (\S+) (\S+) (\S+)")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# A slack this large is OpenSTA's infinity, which it gives when no path is constrained.
UNCONSTRAINED_NS = 1e6

SLACK_TCL = """\
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(FINAL_SPEF)
}
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  puts [format "corner_slack %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "corner_slack %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
report_checks -path_delay min_max -format end
"""


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not finite")
    return value


def route_violations(folder):
    path = folder / ROUTE_LOG
    count = None
    complete = False
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if "DRT-0199" in line:
            match = VIOLATIONS.search(line)
            if not match:
                raise FlowError(f"{path.name} line {number}: unreadable violation count '{line.strip()}'")
            count = int(match.group(1))
            complete = False
        elif "DRT-0198" in line:
            complete = True
    if count is None:
        raise FlowError(f"{path} has no violation count")
    # The count of the last iteration stands only once that run of the router has completed.
    if not complete:
        raise FlowError(f"{path} ends before detailed routing completed")
    return count


def corner_slacks(folder):
    path = folder / SLACK_LOG
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.startswith("corner_slack"):
            continue
        where = f"{path.name} line {number}"
        match = SLACK.fullmatch(line.strip())
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise FlowError(f"{where}: unreadable slack line '{line.strip()}'")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise FlowError(f"{where}: {key[0]} {key[1]} slack given twice")
        value = parse_number(match.group(3), where)
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{where}: {key[0]} {key[1]} slack {value:g} ns, no path is constrained")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(folder):
    slacks = corner_slacks(folder)
    return {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}


def measure(folder):
    slacks = worst_slacks(folder)
    return {
        "route_violations": route_violations(folder),
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
    }


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "--no-print-directory", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]


def run(command, log, work, environment=None):
    try:
        return subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} is not installed: {error}")


def run_flow(work):
    command = make_command(work)
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        for stage in STAGES:
            progress(f"make {stage}")
            log.write(f"### make {stage}\n")
            log.flush()
            code = run(command + [stage], log, work)
            if code != 0:
                raise FlowError(f"make {stage} failed with exit {code}, see {log_path}")


def flow_variables(work, names):
    command = make_command(work) + ["-s"] + [f"print-{name}" for name in names]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise FlowError(f"make is not installed: {error}")
    if result.returncode != 0:
        raise FlowError(f"make could not print the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's {name} is empty")
    return values


def run_sta(work):
    names = ["CORNERS"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    environment = dict(os.environ)
    environment.update(flow_variables(work, names))
    if environment["CORNERS"].split() != list(CORNERS):
        raise FlowError(f"the flow's corners are '{environment['CORNERS']}', expected {' '.join(CORNERS)}")

    # Time the final database against the project's SDC, which holds the derates.
    results = work / RESULTS
    environment["FINAL_ODB"] = str(results / "6_final.odb")
    environment["FINAL_SPEF"] = str(results / "6_final.spef")
    environment["FINAL_SDC"] = str(ROOT / "flow" / "constraint.sdc")
    for name in ("FINAL_ODB", "FINAL_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")

    script = work / "slack.tcl"
    script.write_text(SLACK_TCL)
    progress("timing the final database at " + " and ".join(CORNERS))
    with open(work / SLACK_LOG, "w") as log:
        code = run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)],
                   log, work, environment)
    if code != 0:
        raise FlowError(f"openroad failed on {script} with exit {code}, see {work / SLACK_LOG}")


def main():
    try:
        work = work_folder()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        progress(f"work folder {work}")

        # Run the stages
        start = time.monotonic()
        run_flow(work)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"flow took {time.monotonic() - start:.0f} s wall, "
                 f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")

        # Read the routed block
        run_sta(work)
        slacks = corner_slacks(work)
        for corner in CORNERS:
            progress(f"{corner} corner: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
                     f"hold slack {slacks[(corner, 'hold')]:.4f} ns")
        figures = measure(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}", flush=True)


if __name__ == "__main__":
    main()
