#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_flow.py  Stock OpenROAD flow and routed timing of vref_logic
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "vref_logic.sdc")
STA_SCRIPT = os.path.join(ROOT, "flow", "vref_logic_sta.tcl")

DRC_METRIC = "detailedroute__route__drc_errors"
DESIGN_CHECKS = [("slew", "slew"), ("cap", "capacitance"), ("fanout", "fanout")]
FLOW_VARIABLES = ["CORNERS", "RESULTS_DIR", "LOG_DIR",
                  "SLOW_LIB_FILES", "FAST_LIB_FILES"]


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def route_violations(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError("route metrics are not JSON: %s" % error)
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError("route metrics hold no count under %s" % DRC_METRIC)
    return count


def worst_slacks(text):
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(r"^worst slack %s (\S+)\s*$" % kind, text, re.M)
        if len(found) != 1:
            raise FlowError("%d lines of worst %s slack" % (len(found), kind))
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError("worst %s slack %r is no number" % (kind, found[0]))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError("worst %s slack %r: no path is timed" % (kind, found[0]))
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def check_violations(text):
    counts = {}
    for name, check in DESIGN_CHECKS:
        found = re.findall(r"^max %s violation count (.*?)\s*$" % check, text, re.M)
        if len(found) != 1:
            raise FlowError("%d lines of max %s violations" % (len(found), check))
        if not re.fullmatch(r"[0-9]+", found[0]):
            raise FlowError("max %s violation count %r is no count" % (check, found[0]))
        counts[name] = int(found[0])
    return counts


def corner_reports(reports):
    if len(reports) < 2:
        raise FlowError("%d corner reports, two or more expected" % len(reports))
    return reports


def worst_over_corners(reports):
    slacks = [worst_slacks(text) for text in corner_reports(reports)]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def violations_over_corners(reports):
    counts = [check_violations(text) for text in corner_reports(reports)]
    return {name: max(corner[name] for corner in counts) for name, _ in DESIGN_CHECKS}


def make_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow does not set %s" % " ".join(missing))
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError("%s is not set" % name)
    return value


def run(command, log_path, env):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env).returncode
    if status != 0:
        raise FlowError("%s exited with %d, see %s" % (command[0], status, log_path))
    with open(log_path) as log:
        return log.read()


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError("cannot read %s: %s" % (path, error.strerror))


def flow_figures():
    flow_home = os.path.realpath(environment("FLOW_HOME"))
    work = os.path.realpath(environment("SIGNOFF_DIR"))
    environment("PDK_ROOT")
    if os.path.commonpath([flow_home, work]) == flow_home:
        raise FlowError("the work folder lies inside FLOW_HOME")

    # Fresh work folder
    orfs_home = os.path.join(work, "orfs")
    shutil.rmtree(orfs_home, ignore_errors=True)
    os.makedirs(orfs_home)

    # Yosys's abc can hang under a long TMPDIR, and a calling make must not
    # hand its job server down to the flow.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["TMPDIR"] = "/tmp"

    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + orfs_home]

    # Flow
    printed = run(make + ["--no-print-directory"]
                  + ["print-" + name for name in FLOW_VARIABLES],
                  os.path.join(work, "flow_variables.log"), env)
    variables = make_variables(printed, FLOW_VARIABLES)
    run(make + ["finish"], os.path.join(work, "flow.log"), env)

    # Route
    violations = route_violations(
        read(os.path.join(variables["LOG_DIR"], "5_2_route.json")))

    # Timing at each corner
    reports = []
    for corner in variables["CORNERS"].split():
        liberty = variables.get(corner.upper() + "_LIB_FILES")
        if not liberty:
            raise FlowError("no Liberty for the corner %s" % corner)
        env_corner = dict(env)
        env_corner["STA_LIBERTY"] = liberty
        env_corner["STA_RESULTS"] = variables["RESULTS_DIR"]
        env_corner["STA_SDC"] = SDC
        reports.append(run(["openroad", "-no_init", "-no_splash", "-threads", "1",
                            "-exit", STA_SCRIPT],
                           os.path.join(work, "timing_%s.log" % corner), env_corner))
    setup, hold = worst_over_corners(reports)
    checks = violations_over_corners(reports)

    return violations, setup, hold, checks


def main():
    try:
        violations, setup, hold, checks = flow_figures()
    except FlowError as error:
        sys.exit("logic_flow: " + str(error))
    print("route_violations = %d" % violations)
    print("setup_slack_ns = %.3f" % setup)
    print("hold_slack_ns = %.3f" % hold)
    for name, _ in DESIGN_CHECKS:
        print("%s_violations = %d" % (name, checks[name]))


if __name__ == "__main__":
    main()
