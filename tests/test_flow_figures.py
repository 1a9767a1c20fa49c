"""Tests of the flow figures script"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases")
ROUTE = os.path.join(CASES, "flow_route.json")
ROUTE_CLEAN = os.path.join(CASES, "flow_route_clean.json")
SLOW = os.path.join(CASES, "flow_sta_slow.log")
FAST = os.path.join(CASES, "flow_sta_fast.log")


def run(route=ROUTE, slow=SLOW, fast=FAST):
    print(f"running flow_figures read on {os.path.basename(str(route))},"
          f" {os.path.basename(str(slow))}, {os.path.basename(str(fast))}")
    result = subprocess.run([sys.executable, SCRIPT, "read", "--route", str(route),
                             "--slow", str(slow), "--fast", str(fast)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("flow_figures"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def variant(tmp_path, source, name, changes):
    text = open(source).read()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_reports():
    # Slow holds the worst setup (0.25 against 0.40) and the worst hold (0.08 against 0.20)
    result = run()
    assert result.returncode == 0
    assert figures(result) == {"route_violations": 3, "setup_slack_ns": 0.25,
                               "hold_slack_ns": 0.08}


def test_clean_route():
    # Violations of an early iteration do not count
    result = run(route=ROUTE_CLEAN)
    assert result.returncode == 0
    assert figures(result)["route_violations"] == 0


def test_fast_corner_worse(tmp_path):
    # The same reports with the fast corner worse, and negative
    fast = variant(tmp_path, FAST, "fast.log", [("setup 0.9000", "setup -0.1250"),
                                               ("removal 0.2000", "removal -0.0500")])
    result = run(fast=fast)
    assert result.returncode == 0
    assert figures(result) == {"route_violations": 3, "setup_slack_ns": -0.125,
                               "hold_slack_ns": -0.05}


def test_recovery_and_removal_count(tmp_path):
    # Recovery and removal are the worst checks
    slow = variant(tmp_path, SLOW, "slow.log", [("recovery 0.6000", "recovery 0.0400"),
                                               ("removal 0.1500", "removal -0.3000")])
    result = run(slow=slow)
    assert result.returncode == 0
    assert figures(result) == {"route_violations": 3, "setup_slack_ns": 0.04,
                               "hold_slack_ns": -0.3}


def missing_check(tmp_path):
    return {"slow": variant(tmp_path, SLOW, "slow.log", [("slack slow removal 0.1500\n", "")])}


def untimed(tmp_path):
    return {"fast": variant(tmp_path, FAST, "fast.log", [
        ("edeon_front_sta: check_setup\n",
         "edeon_front_sta: check_setup\nWarning: There is 1 unconstrained endpoint.\n")])}


def no_paths(tmp_path):
    return {"fast": variant(tmp_path, FAST, "fast.log", [("hold 0.3000", "hold none")])}


def wrong_corner(tmp_path):
    return {"slow": FAST}


def tool_error(tmp_path):
    return {"slow": variant(tmp_path, SLOW, "slow.log", [
        ("Startpoint", "Error: edeon_front_sta.tcl, 20 cannot open 6_final.spef\nStartpoint")])}


def route_missing_key(tmp_path):
    return {"route": variant(tmp_path, ROUTE, "route.json", [
        ('"detailedroute__route__drc_errors": 2,\n', "")])}


@pytest.mark.parametrize("change, message", [
    (missing_check, "no slack for removal"),
    (untimed, "untimed paths"),
    (no_paths, "no hold paths"),
    (wrong_corner, "expected slow"),
    (tool_error, "cannot open"),
    (route_missing_key, "no count detailedroute__route__drc_errors"),
])
def test_incomplete_reports_fail(tmp_path, change, message):
    result = run(**change(tmp_path))
    assert result.returncode != 0
    assert message in result.stdout
    assert figures(result) == {}


@pytest.mark.parametrize("case", ["missing route", "garbled route", "missing timing",
                                  "garbled timing"])
def test_unreadable_reports_fail(tmp_path, case):
    garbled_route = tmp_path / "route.json"
    garbled_route.write_text('{"detailedroute__route__drc_errors": 0,')
    inputs = {
        "missing route": {"route": os.path.join(CASES, "flow_route_missing.json")},
        "garbled route": {"route": garbled_route},
        "missing timing": {"fast": os.path.join(CASES, "flow_sta_missing.log")},
        "garbled timing": {"slow": os.path.join(CASES, "flow_sta_garbled.log")},
    }[case]
    result = run(**inputs)
    assert result.returncode != 0
    assert ("not found" if "missing" in case else
            "not valid JSON" if case == "garbled route" else "unreadable slack line") in result.stdout
    assert figures(result) == {}
