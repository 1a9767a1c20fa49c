#!/usr/bin/env python3
"""Routing and slack figures of the edeon_front flow"""

import argparse
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STA_SCRIPT = os.path.join(ROOT, "flow", "edeon_front_sta.tcl")
SDC = os.path.join(ROOT, "flow", "edeon_front.sdc")
RESULTS = "results/sky130hd/edeon_front/base"
LOGS = "logs/sky130hd/edeon_front/base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"

# Sign-off corners of the flow, one Liberty each
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_100C_1v95"}
SETUP_CHECKS = ("setup", "recovery")
HOLD_CHECKS = ("hold", "removal")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# check_setup findings that leave a path untimed
UNTIMED = re.compile(r"unconstrained|unclocked|no clock|combinational loop|multiple clock", re.I)
SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)$")


class FigureError(Exception):
    pass


def report(message):
    print(f"flow_figures: {message}", flush=True)


def read_text(path, what):
    if not os.path.isfile(path):
        raise FigureError(f"{what} not found: {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def read_route(path):
    """Return the violations left after detailed routing, from the route metrics."""
    text = read_text(path, "route metrics")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not valid JSON: {error}")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics table")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FigureError(f"{path} has no count {key} (found {value!r})")
        report(f"  {key} = {value}")
        total += value
    return total


def read_sta(path, corner):
    """Return {check: slack in ns} from one corner's STA log."""
    text = read_text(path, f"{corner} timing report")
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if re.search(r"\bError\b|\bERROR\b", line):
            raise FigureError(f"{path}:{number}: {line.strip()}")
        if UNTIMED.search(line) and not line.startswith("slack "):
            raise FigureError(f"{path}:{number}: untimed paths: {line.strip()}")
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: unreadable slack line: {line.strip()}")
        name, check, value = match.groups()
        if name != corner:
            raise FigureError(f"{path}:{number}: corner {name}, expected {corner}")
        if check not in SETUP_CHECKS + HOLD_CHECKS:
            raise FigureError(f"{path}:{number}: unknown check {check}")
        if check in slacks:
            raise FigureError(f"{path}:{number}: {check} given twice")
        if value == "none":
            raise FigureError(f"{path}:{number}: no {check} paths were timed")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"{path}:{number}: slack {value!r} is not a number")
        if not math.isfinite(slack):
            raise FigureError(f"{path}:{number}: slack {value} is not finite")
        slacks[check] = slack
    missing = [check for check in SETUP_CHECKS + HOLD_CHECKS if check not in slacks]
    if missing:
        raise FigureError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, checks):
    """Return (slack, corner, check) of the smallest slack among checks."""
    entries = [(slacks[corner][check], corner, check)
               for corner in sorted(slacks) for check in checks]
    return min(entries)


def figures(route_path, sta_paths):
    """Read the reports and return the three figures."""
    report(f"reading {route_path}")
    violations = read_route(route_path)
    slacks = {}
    for corner, path in sta_paths.items():
        report(f"reading {path}")
        slacks[corner] = read_sta(path, corner)
        for check, value in slacks[corner].items():
            report(f"  {corner} {check} {value:.4f} ns")
    setup = worst(slacks, SETUP_CHECKS)
    hold = worst(slacks, HOLD_CHECKS)
    report(f"worst setup or recovery: {setup[0]:.4f} ns ({setup[2]}, {setup[1]})")
    report(f"worst hold or removal: {hold[0]:.4f} ns ({hold[2]}, {hold[1]})")
    return violations, setup[0], hold[0]


def run_sta(flow, output):
    """Time the routed design at each corner, one corner a session."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set")
    results = os.path.join(flow, RESULTS)
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FigureError(f"routed design not found: {os.path.join(results, name)}")
    os.makedirs(output, exist_ok=True)
    paths = {}
    for corner, library in CORNERS.items():
        path = os.path.join(output, f"sta_{corner}.log")
        environment = dict(os.environ, FRONT_RESULTS=results, FRONT_SDC=SDC, FRONT_CORNER=corner,
                           FRONT_LIBERTY=os.path.join(root, LIBERTY.format(library)))
        report(f"timing the {corner} corner ({library}) into {path}")
        with open(path, "w") as handle:
            status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", STA_SCRIPT],
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment).returncode
        if status != 0:
            raise FigureError(f"openroad exited {status} at the {corner} corner; see {path}")
        paths[corner] = path
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="time the routed design, then print the figures")
    run.add_argument("flow", help="build folder of flow/front_flow.sh")
    run.add_argument("--output", default=None, help="folder for the timing logs")
    read = commands.add_parser("read", help="print the figures of existing reports")
    read.add_argument("--route", required=True, help="route metrics (5_2_route.json)")
    read.add_argument("--slow", required=True, help="STA log of the slow corner")
    read.add_argument("--fast", required=True, help="STA log of the fast corner")
    arguments = parser.parse_args()

    try:
        if arguments.command == "run":
            output = arguments.output or os.environ.get("SIGNOFF_DIR") or os.path.join(
                arguments.flow, "sta")
            sta_paths = run_sta(arguments.flow, output)
            route_path = os.path.join(arguments.flow, LOGS, "5_2_route.json")
        else:
            sta_paths = {"slow": arguments.slow, "fast": arguments.fast}
            route_path = arguments.route
        violations, setup, hold = figures(route_path, sta_paths)
    except FigureError as error:
        report(f"error: {error}")
        return 1

    # Print the figures last, once every report has been read
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
