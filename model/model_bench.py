"""Model bench"""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import model_fit
import model_paths
import pattern_plan as plan
from pattern_figures import MeasurementError, run_statistics

SIZES = (4, 8)
MODEL_SIZE = 16
EXTRAPOLATED = (32, 64)
TYPICAL = "tt_1v80_27c"
JOBS = 2                    # ngspice runs at once, one thread each
EQUATION_TOLERANCE_NS = 0.005
SOURCES = ["model/edeon_model_access_tb.sv", "model/edeon_sram16x16.sv", "model/edeon_core_model.sv", "logic/edeon_front.sv"]
TOP = "edeon_model_access_tb"

# Lines of an ngspice log that void its run
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                         r"Timestep too small|Unable to open|^Undefined parameter|IC on non-existent node|"
                         r"no such vector|Too (few|many) parameters for subcircuit", re.MULTILINE)


class BenchError(Exception):
    """A simulation that failed or could not run."""


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def simulate(name, lines, folder, table):
    """Write a deck into its own folder and run ngspice on it; return the folder."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / table).unlink(missing_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    say(f"simulating {name}")
    start = time.monotonic()
    # Bound the run by the deck's stop time; the bench's minutes in signoff/edeon.toml end a hang
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: ngspice could not run: {error}") from None
    log = done.stdout + done.stderr
    (place / "run.log").write_text(log)
    errors = [match.group(0) for match in SPICE_ERROR.finditer(log)]
    if done.returncode != 0 or errors:
        first = next((line for line in log.splitlines() if SPICE_ERROR.search(line)), f"exit code {done.returncode}")
        raise BenchError(f"{name}: ngspice failed: {first.strip()}; see {place / 'run.log'}")
    if not (place / table).is_file():
        raise BenchError(f"{name}: ngspice wrote no {table}; see {place / 'run.log'}")
    say(f"{name} done in {time.monotonic() - start:.0f} s")
    return place


def run_model(parameters, folder):
    """Compile and run the SystemVerilog model with the fitted parameters; return its printout."""
    place = folder / "icarus"
    place.mkdir(parents=True, exist_ok=True)
    overrides = [f"-P{TOP}.{name}={value:.6f}" for name, value in parameters.items()]
    compile_command = ["iverilog", "-g2012", "-o", str(place / "model.vvp"), "-s", TOP, *overrides,
                       *(str(ROOT / source) for source in SOURCES)]
    (place / "compile.cmd").write_text(" ".join(compile_command) + "\n")
    say("running the SystemVerilog model in Icarus")
    for command, log in ((compile_command, "compile.log"), (["vvp", "-n", str(place / "model.vvp")], "run.log")):
        try:
            done = subprocess.run(command, cwd=place, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"{command[0]} could not run: {error}") from None
        (place / log).write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^.*\berror\b", done.stdout + done.stderr):
            raise BenchError(f"{command[0]} failed; see {place / log}")
    return done.stdout


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args()
    if None in (args.folder, args.header, args.netlist, args.vdd, args.corner):
        parser.error("give --folder, --header, --netlist, --vdd and --corner, or run under signoff")
    folder = args.folder.resolve()

    try:
        # Simulate the paths, and at typical the macro, longest first
        runs = {}
        if args.corner == TYPICAL:
            runs["macro_16x16"] = (model_paths.macro_deck(args.header, args.netlist), "macro.txt")
        for size in reversed(SIZES):
            runs[f"path_{size}x{size}"] = (model_paths.path_deck(size, args.header, args.netlist), "path.txt")
        say(f"{len(runs)} runs at {args.corner}, {JOBS} at a time")
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            futures = {name: pool.submit(simulate, name, lines, folder, table) for name, (lines, table) in runs.items()}
            places = {name: future.result() for name, future in futures.items()}

        # Measure each part and fit the equations
        parts = {}
        for size in SIZES:
            place = places[f"path_{size}x{size}"]
            parts[size] = model_fit.read_path(place / "path.txt", model_paths.path_probes(size - 1), args.vdd)
        parameters, spreads = model_fit.fit(parts)
        (folder / "model_parameters.json").write_text(json.dumps(
            {"corner": args.corner, "sizes": list(SIZES), "parameters": parameters,
             "spreads_ns": spreads}, indent=2) + "\n")
        say(f"wrote {folder / 'model_parameters.json'}")

        # Time the model at 16x16
        access, cycle = model_fit.model_reads(run_model(parameters, folder))
        expected, _ = model_fit.equations_at(parameters, MODEL_SIZE)
        if abs(access - expected) > EQUATION_TOLERANCE_NS:
            raise BenchError(f"the model reads in {access:.4f} ns, but its equations give {expected:.4f} ns")

        # Time the transistors at typical
        transistor = None
        if args.corner == TYPICAL:
            transistor = model_fit.read_macro(places["macro_16x16"] / "macro.txt", model_paths.macro_probes(), args.vdd,
                                              0, model_paths.MACRO_DATA, plan.BITS) * 1e9
    except (BenchError, MeasurementError, model_paths.PathError) as error:
        say(f"failed: {error}")
        sys.exit(1)

    # Figures
    for size in SIZES:
        for part, value in parts[size].items():
            figure(f"path_{size}x{size}_{part}_ns", value * 1e9)
    for name, value in parameters.items():
        figure(f"fit_{name.lower()}", value)
    for part, spread in spreads.items():
        figure(f"{part}_spread_ns", spread)
    figure("access_ns", access)
    figure("cycle_ns", cycle)
    figure("sense_delay_ns", parameters["SENSE_NS"])
    for size in EXTRAPOLATED:
        extrapolated_access, extrapolated_cycle = model_fit.equations_at(parameters, size)
        figure(f"access_{size}x{size}_ns", extrapolated_access)
        figure(f"cycle_{size}x{size}_ns", extrapolated_cycle)
    if transistor is not None:
        figure("transistor_access_ns", transistor)
        figure("access_error_pct", model_fit.error_pct(access, transistor))
    for name, place in places.items():
        points, seconds = run_statistics(place / "run.log")
        if points is not None and seconds is not None:
            figure(f"{name}_timesteps", points)
            figure(f"{name}_analysis_s", seconds)


if __name__ == "__main__":
    main()
