"""Tests of the logic bench script"""

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "logic", "bench", "logic_bench.py")
CASES = os.path.join(ROOT, "tests", "cases")
FRONT = os.path.join(ROOT, "logic", "edeon_front.sv")

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_script(folder, netlist):
    print(f"running logic_bench on {os.path.basename(str(netlist))}")
    result = subprocess.run([sys.executable, SCRIPT, "--folder", str(folder),
                             "--netlist", str(netlist)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr[-3000:])
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def front_variant(tmp_path, old, new):
    """Write edeon_front with one change, as a stand-in for a netlist."""
    with open(FRONT) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "front_variant.sv"
    path.write_text(text.replace(old, new, 1))
    return path


# Bench log

def test_bench_log_that_passes():
    print("checking a bench log with no failed check")
    assert logic_bench.parse_bench_log(case("logic_bench_pass.log")) == 0


def test_bench_log_with_failures():
    print("checking a bench log with three failed checks")
    assert logic_bench.parse_bench_log(case("logic_bench_fail.log")) == 3


@pytest.mark.parametrize("name, says", [
    ("logic_bench_garbled.log", "summary counts 0"),
    ("logic_bench_missing.log", "no summary"),
    ("logic_bench_limit.log", "cycle limit"),
])
def test_bench_log_cases_that_fail(name, says):
    print(f"checking that {name} is refused")
    with pytest.raises(logic_bench.LogicError, match=says):
        logic_bench.parse_bench_log(case(name))


@pytest.mark.parametrize("change, says", [
    (lambda text: text + "VCD warning: something\n", "follows the summary"),
    (lambda text: "WARNING: bench.sv:3: timescale\n" + text, "unparsed"),
    (lambda text: text.replace("36741 checks", "many checks"), "garbled summary"),
    (lambda text: text.replace("36741 checks", "0 checks"), "0 checks"),
    (lambda text: text.replace("logic_bench: reading every word\n",
                               "logic_bench: FAIL dout wrong\n"), "garbled line"),
    (lambda text: text.replace("end of run", "End of run"), "unparsed"),
    (lambda text: "", "printed nothing"),
])
def test_bench_log_variants_that_fail(change, says):
    print(f"checking that a changed bench log is refused: {says}")
    with pytest.raises(logic_bench.LogicError, match=says):
        logic_bench.parse_bench_log(change(case("logic_bench_pass.log")))


# Reset log

def test_reset_log_that_passes():
    print("checking a reset log with no unknown output")
    assert logic_bench.parse_reset_log(case("logic_reset_pass.log")) == 0


def test_reset_log_with_unknown_outputs():
    print("checking a reset log with 16, 1 and 2 unknown bits")
    assert logic_bench.parse_reset_log(case("logic_reset_unknown.log")) == 19


@pytest.mark.parametrize("text, says", [
    (case("logic_reset_garbled.log"), "garbled line"),
    (case("logic_reset_unknown.log").replace("19 unknown", "18 unknown"), "summary counts 18"),
    (case("logic_reset_pass.log").rsplit("logic_reset: end", 1)[0], "no summary"),
    (case("logic_reset_pass.log") + "logic_reset: stopped at the cycle limit of 20\n",
     "cycle limit"),
])
def test_reset_log_variants_that_fail(text, says):
    print(f"checking that a changed reset log is refused: {says}")
    with pytest.raises(logic_bench.LogicError, match=says):
        logic_bench.parse_reset_log(text)


# Whole script, with the RTL standing in for the gate-level netlist

def test_script_on_the_rtl(tmp_path):
    result = run_script(tmp_path, FRONT)
    assert result.returncode == 0
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("old, new, unknown", [
    # din_q without reset: 16 bits at 6 check points in 2 macros, in the second run only
    ("            din_q   <= '0;", "            din_q   <= din_q;", 192),
    # wmask_q without reset: 2 bits at the same 12 checks
    ("            wmask_q <= '0;", "            wmask_q <= wmask_q;", 24),
])
def test_script_counts_registers_without_reset(tmp_path, old, new, unknown):
    netlist = front_variant(tmp_path, old, new)
    result = run_script(tmp_path, netlist)
    assert result.returncode == 0
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": unknown}


@pytest.mark.parametrize("make, says", [
    (lambda tmp_path: tmp_path / "missing.v", "source not found"),
    (lambda tmp_path: front_variant(tmp_path, "endmodule", "endmodul"), "iverilog exited"),
])
def test_script_fails_without_a_netlist(tmp_path, make, says):
    result = run_script(tmp_path, make(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr


# Whole script on copies of the design with the byte mask misused
# The bench runs on the RTL of the copy, so each copy holds logic/ and model/.

def design_variant(tmp_path, path, old, new):
    """Copy logic/ and model/ with one change in path; return the folder of the copy."""
    place = tmp_path / "design"
    for folder in ("logic", "model"):
        shutil.copytree(os.path.join(ROOT, folder), place / folder)
    text = (place / path).read_text()
    assert text.count(old) == 1, f"{old!r} in {path}"
    (place / path).write_text(text.replace(old, new))
    return place


@pytest.mark.parametrize("path, old, new", [
    # Mask bits crossed in the registers
    ("logic/edeon_front.sv", "wmask_q <= wmask;", "wmask_q <= {wmask[0], wmask[1]};"),
    # Mask ignored by the core: every write stores both bytes
    ("model/edeon_core_model.sv", "mask = wmask_q;", "mask = '1;"),
    # Mask bits crossed in the core
    ("model/edeon_core_model.sv", "mask = wmask_q;", "mask = {wmask_q[0], wmask_q[1]};"),
    # A reset inside the wordline pulse losing the masked byte too
    ("model/edeon_core_model.sv", "memory[writing_row] = merge(memory[writing_row], 'x, writing_columns);",
     "memory[writing_row] = 'x;"),
    # A read that applies the mask held from the last write
    ("model/edeon_core_model.sv", "dout = known ? memory[address] : 'x;",
     "dout = known ? memory[address] & {{8{mask[1]}}, {8{mask[0]}}} : 'x;"),
])
def test_script_catches_a_misused_mask(tmp_path, path, old, new):
    place = design_variant(tmp_path, path, old, new)
    print(f"running the copied logic_bench with {new!r} in {path}")
    result = subprocess.run([sys.executable, str(place / "logic" / "bench" / "logic_bench.py"),
                             "--folder", str(tmp_path / "run"),
                             "--netlist", str(place / "logic" / "edeon_front.sv")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr[-3000:])
    assert result.returncode == 0
    values = figures(result.stdout)
    print(f"  {values}")
    assert values["failures"] > 0
    assert values["unknown_outputs"] == 0
