#!/usr/bin/env python3
"""Logic bench and reset test in Icarus"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FRONT = "logic/edeon_front.sv"
MODEL = ["model/edeon_core_model.sv", "model/edeon_sram16x16.sv"]
BENCH = "logic/bench/edeon_logic_bench.sv"
RESET_TEST = "logic/bench/edeon_reset_test.sv"
FRONT_JSON = "build/front/edeon_front_routed.json"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_VERILOG = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]

# Lines of the bench log
BENCH_FAIL = re.compile(r"^logic_bench: FAIL at -?\d+\.\d+ ns: \S.*$")
BENCH_END = re.compile(r"^logic_bench: end of run, (\d+) cycles, (\d+) checks, (\d+) failed$")
BENCH_LIMIT = re.compile(r"^logic_bench: stopped at the cycle limit of \d+$")
BENCH_PROGRESS = re.compile(r"^logic_bench: [a-z0-9].*$")

# Lines of the reset log
RESET_UNKNOWN = re.compile(
    r"^logic_reset: UNKNOWN at -?\d+\.\d+ ns: \S.* has (\d+) unknown bits, [01xz]+$")
RESET_END = re.compile(r"^logic_reset: end of run, (\d+) checks, (\d+) unknown outputs$")
RESET_LIMIT = re.compile(r"^logic_reset: stopped at the cycle limit of \d+$")
RESET_PROGRESS = re.compile(r"^logic_reset: [a-z0-9].*$")


class LogicError(Exception):
    pass


def report(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def parse_log(text, prefix, event, end, limit, progress):
    """Return the summary numbers and the event lines of one simulation log.

    Every line must be progress, an event or the summary, the summary must be
    the last line, and a run stopped at its cycle limit is an error.
    """
    lines = text.splitlines()
    if not lines:
        raise LogicError(f"{prefix}: the simulation printed nothing")
    events = []
    summary = None
    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise LogicError(f"{prefix}: line {number} follows the summary: {line!r}")
        if limit.match(line):
            raise LogicError(f"{prefix}: the run reached its cycle limit: {line!r}")
        if line.startswith(f"{prefix}: end of run"):
            match = end.match(line)
            if not match:
                raise LogicError(f"{prefix}: garbled summary on line {number}: {line!r}")
            summary = [int(group) for group in match.groups()]
            continue
        if line.startswith(f"{prefix}: FAIL") or line.startswith(f"{prefix}: UNKNOWN"):
            match = event.match(line)
            if not match:
                raise LogicError(f"{prefix}: garbled line {number}: {line!r}")
            events.append(match)
            continue
        if not progress.match(line):
            raise LogicError(f"{prefix}: unparsed line {number}: {line!r}")
    if summary is None:
        raise LogicError(f"{prefix}: no summary line; the run ended early")
    return summary, events


def parse_bench_log(text):
    """Return the number of failed checks in a logic bench log."""
    (cycles, checks, failures), events = parse_log(
        text, "logic_bench", BENCH_FAIL, BENCH_END, BENCH_LIMIT, BENCH_PROGRESS)
    if cycles == 0 or checks == 0:
        raise LogicError(f"logic_bench: the run made {cycles} cycles and {checks} checks")
    if failures != len(events):
        raise LogicError(f"logic_bench: the summary counts {failures} failed checks, "
                         f"the log shows {len(events)}")
    return failures


def parse_reset_log(text):
    """Return the number of unknown output bits in a reset test log."""
    (checks, unknown), events = parse_log(
        text, "logic_reset", RESET_UNKNOWN, RESET_END, RESET_LIMIT, RESET_PROGRESS)
    if checks == 0:
        raise LogicError("logic_reset: the run made no checks")
    shown = sum(int(match.group(1)) for match in events)
    if unknown != shown:
        raise LogicError(f"logic_reset: the summary counts {unknown} unknown outputs, "
                         f"the log shows {shown}")
    return unknown


def run(command, log_path, cwd):
    """Run one tool, keep its output in log_path and return it."""
    report("running " + " ".join(command))
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}")
    output = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(output)
    for line in output.splitlines():
        print(f"  {line}", file=sys.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}; see {log_path}")
    return result.stdout


def simulate(name, top, sources, folder, defines=()):
    """Compile sources with Icarus and run top; return its log."""
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"source not found: {source}")
    image = os.path.join(folder, f"{name}.vvp")
    compile_command = (["iverilog", "-g2012", "-o", image, "-s", top]
                       + [f"-D{define}" for define in defines] + list(sources))
    run(compile_command, os.path.join(folder, f"{name}_compile.log"), ROOT)
    # Run from the folder, so nothing the simulation writes lands in the project
    return run(["vvp", "-n", image], os.path.join(folder, f"{name}.log"), folder)


def gate_netlist(folder, pdk_root):
    """Write the routed edeon_front, as the macro simulates it, as Verilog and return its path."""
    json_path = os.path.join(ROOT, FRONT_JSON)
    if not os.path.isfile(json_path):
        raise LogicError(f"{FRONT_JSON} not found; run make front first")
    netlist = os.path.join(folder, "edeon_front_gates.v")
    script = (f"read_liberty -lib {os.path.join(pdk_root, LIBERTY)}; "
              f"read_json {json_path}; write_verilog -noattr {netlist}")
    # Keep Yosys's scratch files in /tmp, as the Makefile does
    environment = dict(os.environ, TMPDIR="/tmp")
    report(f"writing the gate-level edeon_front from {FRONT_JSON}")
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run yosys: {error}")
    with open(os.path.join(folder, "yosys.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise LogicError(f"yosys exited {result.returncode}; see {folder}/yosys.log")
    return netlist


def run_all(folder, netlist=None):
    """Run the bench and both reset tests; return failures and unknown outputs."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set")
    os.makedirs(folder, exist_ok=True)
    model = [os.path.join(ROOT, path) for path in MODEL]
    front = os.path.join(ROOT, FRONT)

    # Self-checking bench on the RTL registers
    report("logic bench on the RTL of edeon_front")
    log = simulate("logic_bench", "edeon_logic_bench",
                   [front] + model + [os.path.join(ROOT, BENCH)], folder)
    failures = parse_bench_log(log)
    report(f"bench: {failures} failed checks")

    # Reset test on the RTL registers
    report("reset test on the RTL of edeon_front")
    log = simulate("logic_reset_rtl", "edeon_reset_test",
                   [front] + model + [os.path.join(ROOT, RESET_TEST)], folder)
    unknown_rtl = parse_reset_log(log)
    report(f"reset test, RTL: {unknown_rtl} unknown outputs")

    # Reset test on the gate-level registers, kit models with unit delays
    if netlist is None:
        netlist = gate_netlist(folder, pdk_root)
    report(f"reset test on the gate-level edeon_front {netlist}")
    kit = [os.path.join(pdk_root, path) for path in KIT_VERILOG]
    log = simulate("logic_reset_gates", "edeon_reset_test",
                   kit + [os.path.abspath(netlist)] + model + [os.path.join(ROOT, RESET_TEST)],
                   folder, defines=("FUNCTIONAL", "UNIT_DELAY=#1"))
    unknown_gates = parse_reset_log(log)
    report(f"reset test, gates: {unknown_gates} unknown outputs")
    return failures, unknown_rtl + unknown_gates


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist",
                        help="gate-level Verilog of edeon_front for the reset test "
                             "(default: written from " + FRONT_JSON + ")")
    options = parser.parse_args(arguments)
    if not options.folder:
        report("give --folder or set SIGNOFF_DIR")
        return 2
    try:
        failures, unknown = run_all(os.path.abspath(options.folder), options.netlist)
    except LogicError as error:
        report(f"error: {error}")
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
