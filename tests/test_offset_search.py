# Tests of the offset search

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "tests", "cases", "offset_test.toml")
CORNER = "tt_1v80_27c"
FIGURE = re.compile(r"^offset_mv = (\S+)\s*$", re.MULTILINE)


def run_search(folder, *settings):
    """Run the offset bench through signoff and return its result and log."""
    command = ["signoff", "sim", CONFIG, "offset", "--corner", CORNER,
               "--samples", "0", "--out", str(folder)]
    for setting in settings:
        command += ["-D", setting]
    # guard against a hung simulator
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    log_path = os.path.join(str(folder), "spec", "offset", CORNER, "run.log")
    log = open(log_path).read() if os.path.exists(log_path) else ""
    return result, log


@pytest.mark.parametrize("standin, expected", [("plus", 20.0), ("minus", -20.0)])
def test_search_finds_offset(tmp_path, standin, expected):
    print(f"searching a stand-in that turns over at {expected:+.0f} mV")
    result, log = run_search(tmp_path, f"standin={standin}")
    assert result.returncode == 0, result.stdout + result.stderr
    found = [float(value) for value in FIGURE.findall(log)]
    print(f"offset_mv = {found}")
    assert len(found) == 1
    assert found[0] == pytest.approx(expected, abs=0.5)
    assert "no decision" not in log


def test_no_decision_fails(tmp_path):
    print("searching a stand-in that never decides")
    result, log = run_search(tmp_path, "standin=undecided")
    print(result.stdout.strip())
    assert "offset search: no decision at step 0" in log
    assert FIGURE.search(log) is None
    assert "offset_mv=" not in result.stdout
    assert "not measured" in result.stdout
    assert result.returncode != 0


def test_offset_beyond_the_search_fails(tmp_path):
    print("searching a stand-in that turns over at +150 mV, beyond the search")
    result, log = run_search(tmp_path, "standin=far")
    print(result.stdout.strip())
    assert "offset search: the turning point lies at or beyond 100 mV" in log
    assert FIGURE.search(log) is None
    assert result.returncode != 0


def test_missing_deck_fails(tmp_path):
    print("running a deck that does not exist")
    result, log = run_search(tmp_path, "standin=plus", "deck=tests/cases/offset_absent.sp")
    print((result.stdout + result.stderr).strip())
    assert result.returncode != 0
    assert "offset_absent.sp" in result.stdout + result.stderr
    assert "offset_mv" not in result.stdout
    assert log == ""


def test_late_balance_ends_search(tmp_path):
    print("searching a stand-in that balances within 0.5 mV of +22.4 mV")
    result, log = run_search(tmp_path, "standin=balanced")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset search: balanced at step 7" in log
    found = [float(value) for value in FIGURE.findall(log)]
    print(f"offset_mv = {found}")
    assert len(found) == 1
    assert found[0] == pytest.approx(22.4, abs=0.5)


def test_early_balance_fails(tmp_path):
    print("searching a stand-in whose balance window meets the search at a 3.1 mV bracket")
    result, log = run_search(tmp_path, "standin=balanced_early")
    assert "offset search: no decision at step 6" in log
    assert FIGURE.search(log) is None
    assert result.returncode != 0
