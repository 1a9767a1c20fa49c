"""Model bench"""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import model_fit
import model_paths
import pattern_plan as plan
from pattern_figures import MeasurementError, run_statistics

# Sizes as (rows, columns)
FITTED = ((4, 4), (8, 8))
CHECKED = (16, 16)
EXTRAPOLATED = ((32, 32), (64, 64))
ESTIMATED = ((64, 16), (16, 64))        # not square: no path can check them
DECODER_ROWS = (16, 32, 64)
TYPICAL = "tt_1v80_27c"
JOBS = 2                    # ngspice runs at once, one thread each
EQUATION_TOLERANCE_NS = 0.005
SOURCES = ["model/edeon_model_access_tb.sv", "model/edeon_sram16x16.sv", "model/edeon_core_model.sv", "logic/edeon_front.sv"]
TOP = "edeon_model_access_tb"

# Lines of an ngspice log that void its run
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                         r"Timestep too small|Unable to open|^Undefined parameter|IC on non-existent node|"
                         r"no such vector|Too (few|many) parameters for subcircuit", re.MULTILINE)
TABLE = re.compile(r"^\s*wrdata\s+(\S+)", re.MULTILINE)


class BenchError(Exception):
    """A simulation that failed or could not run."""


@dataclass
class Run:
    """A finished ngspice run: its folder, its table and its processor time."""

    place: Path
    table: Path
    cpu_s: float


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def path_name(rows, columns):
    return f"path_{rows}x{columns}"


def decoder_name(rows):
    return f"decoder_{rows}"


def deck_table(lines):
    """File name of the table that a deck's wrdata line writes."""
    names = TABLE.findall("\n".join(lines))
    if len(names) != 1:
        raise BenchError(f"the deck has {len(names)} wrdata lines, not one")
    return names[0]


def simulate(name, lines, folder):
    """Write a deck into its own folder, run ngspice on it, and return the run.

    The processor time is the ngspice process's own, from os.wait4.
    """
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    table = place / deck_table(lines)
    table.unlink(missing_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    say(f"simulating {name}")
    start = time.monotonic()
    # Bound the run by the deck's stop time; the bench's minutes in the configuration end a hang
    log_path = place / "run.log"
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=place, stdout=log_file,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise BenchError(f"{name}: ngspice could not run: {error}") from None
    log = log_path.read_text(errors="replace")
    errors = [match.group(0) for match in SPICE_ERROR.finditer(log)]
    if process.returncode != 0 or errors:
        first = next((line for line in log.splitlines() if SPICE_ERROR.search(line)), f"exit code {process.returncode}")
        raise BenchError(f"{name}: ngspice failed: {first.strip()}; see {log_path}")
    if not table.is_file():
        raise BenchError(f"{name}: ngspice wrote no {table.name}; see {log_path}")
    cpu = usage.ru_utime + usage.ru_stime
    say(f"{name} done in {time.monotonic() - start:.0f} s, {cpu:.0f} s of processor time")
    return Run(place, table, cpu)


def simulate_all(runs, folder, jobs):
    """Run every deck of runs, a name to its lines, jobs at a time; return the runs by name.

    The first failure cancels the runs not started and is raised.
    """
    say(f"{len(runs)} runs, {jobs} at a time")
    done = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(simulate, name, lines, folder): name for name, lines in runs.items()}
        try:
            for future in concurrent.futures.as_completed(futures):
                done[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return {name: done[name] for name in runs}


def run_model(parameters, folder, rows=CHECKED[0], columns=CHECKED[1]):
    """Compile and run the SystemVerilog model at rows x columns; return its printout.

    parameters holds every parameter of edeon_core_model but ROWS and COLUMNS.
    """
    place = folder / ("icarus" if (rows, columns) == CHECKED else f"icarus_{rows}x{columns}")
    place.mkdir(parents=True, exist_ok=True)
    overrides = [f"-P{TOP}.ROWS={rows}", f"-P{TOP}.COLUMNS={columns}"]
    overrides += [f"-P{TOP}.{name}={value:.6f}" for name, value in parameters.items()]
    compile_command = ["iverilog", "-g2012", "-o", str(place / "model.vvp"), "-s", TOP, *overrides,
                       *(str(ROOT / source) for source in SOURCES)]
    (place / "compile.cmd").write_text(" ".join(compile_command) + "\n")
    say(f"running the SystemVerilog model at {rows}x{columns} in Icarus")
    for command, log in ((compile_command, "compile.log"), (["vvp", "-n", str(place / "model.vvp")], "run.log")):
        try:
            done = subprocess.run(command, cwd=place, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"{command[0]} could not run: {error}") from None
        (place / log).write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^.*\berror\b", done.stdout + done.stderr):
            raise BenchError(f"{command[0]} failed; see {place / log}")
    return done.stdout


def check_model(parameters, address_ns, folder, rows, columns):
    """Access and cycle in ns of the model in Icarus, checked against its equations."""
    access, cycle = model_fit.model_reads(run_model(dict(parameters, ADDRESS_NS=address_ns), folder, rows, columns))
    expected = model_fit.equations_at(parameters, rows, columns, address_ns)
    for what, model, equation in (("reads", access, expected["access"]), ("cycles", cycle, expected["cycle"])):
        if abs(model - equation) > EQUATION_TOLERANCE_NS:
            raise BenchError(f"the model at {rows}x{columns} {what} in {model:.4f} ns, "
                             f"but its equations give {equation:.4f} ns")
    return access, cycle


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench_arguments(description):
    """Run folder, kit header, cells, supply and corner, from signoff's environment or the command line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args()
    if None in (args.folder, args.header, args.netlist, args.vdd, args.corner):
        parser.error("give --folder, --header, --netlist, --vdd and --corner, or run under signoff")
    return args


def main():
    args = bench_arguments(__doc__)
    folder = args.folder.resolve()
    started = time.monotonic()

    try:
        # Simulate the macro at typical, the paths and the decoders, longest first
        decks = {}
        if args.corner == TYPICAL:
            decks["macro_16x16"] = model_paths.macro_deck(args.header, args.netlist)
        for rows, columns in (CHECKED, *reversed(FITTED)):
            decks[path_name(rows, columns)] = model_paths.path_deck(rows, columns, args.header, args.netlist)
        for rows in reversed(DECODER_ROWS):
            decks[decoder_name(rows)] = model_paths.decoder_deck(rows, args.header, args.netlist)
        say(f"simulating at {args.corner}")
        runs = simulate_all(decks, folder, JOBS)

        # Measure each path's parts and each decoder's address arrival
        parts = {}
        for rows, columns in (*FITTED, CHECKED):
            run = runs[path_name(rows, columns)]
            parts[rows, columns] = model_fit.read_path(run.table, model_paths.path_probes(rows, columns), args.vdd)
        address = {}
        for rows in DECODER_ROWS:
            run = runs[decoder_name(rows)]
            address[rows] = model_fit.read_decoder(run.table, model_paths.decoder_probes(rows), args.vdd) * 1e9

        # Fit on the two small paths alone
        parameters = model_fit.fit({size: parts[size] for size in FITTED})
        model = {(rows, columns): model_fit.equations_at(parameters, rows, columns, address[rows])
                 for rows, columns in (CHECKED, *EXTRAPOLATED, *ESTIMATED)}
        for (rows, columns), equations in model.items():
            say(f"{rows}x{columns}: decode through wl_en {equations['address_margin'] + address[rows]:.4f} ns, "
                f"address arrival {address[rows]:.4f} ns, margin {equations['address_margin']:+.4f} ns")
        (folder / "model_parameters.json").write_text(json.dumps(
            {"corner": args.corner, "fitted": [list(size) for size in FITTED], "parameters": parameters,
             "address_ns": {str(rows): value for rows, value in address.items()}}, indent=2) + "\n")
        say(f"wrote {folder / 'model_parameters.json'}")

        # Time the model at 16x16 in Icarus
        access, cycle = check_model(parameters, address[CHECKED[0]], folder, *CHECKED)

        # Time the transistors at typical
        transistor = None
        if args.corner == TYPICAL:
            transistor = model_fit.read_macro(runs["macro_16x16"].table, model_paths.macro_probes(), args.vdd,
                                              0, model_paths.MACRO_DATA, plan.BITS) * 1e9
    except (BenchError, MeasurementError, model_paths.PathError) as error:
        say(f"failed: {error}")
        sys.exit(1)

    # Figures
    for (rows, columns), measured in parts.items():
        for part, value in measured.items():
            if part != "slowest_output":
                figure(f"{path_name(rows, columns)}_{part}_ns", value * 1e9)
    for name in model_fit.parameter_order():
        figure(f"fit_{name.lower()}", parameters[name])
    for rows, value in address.items():
        figure(f"address_{rows}_rows_ns", value)
    checked = model[CHECKED]
    for part in model_fit.PARTS:
        figure(f"model_16x16_{part}_ns", checked[part])
    figure("address_margin_ns", checked["address_margin"])
    figure("access_ns", access)
    figure("cycle_ns", cycle)
    figure("sense_delay_ns", checked["sense"])
    path_access = parts[CHECKED]["access"] * 1e9
    figure("path_16x16_error_ns", access - path_access)
    figure("path_error_pct", model_fit.error_pct(access, path_access))
    for rows, columns in EXTRAPOLATED:
        equations = model[rows, columns]
        figure(f"access_{rows}x{columns}_ns", equations["access"])
        figure(f"cycle_{rows}x{columns}_ns", equations["cycle"])
        figure(f"address_margin_{rows}x{columns}_ns", equations["address_margin"])
    for rows, columns in ESTIMATED:
        equations = model[rows, columns]
        figure(f"estimate_{rows}x{columns}_access_ns", equations["access"])
        figure(f"estimate_{rows}x{columns}_cycle_ns", equations["cycle"])
    if transistor is not None:
        figure("transistor_access_ns", transistor)
        figure("access_error_pct", model_fit.error_pct(access, transistor))
    for name, run in runs.items():
        figure(f"{name}_cpu_s", run.cpu_s)
        points, seconds = run_statistics(run.place / "run.log")
        if points is not None and seconds is not None:
            figure(f"{name}_timesteps", points)
            figure(f"{name}_analysis_s", seconds)
    say(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
