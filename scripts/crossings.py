"""Block benches at the crossing corners"""

import argparse
import json
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim_runs

CONFIG = "crossings/edeon_crossings.toml"
CORNERS = "crossings/corners.toml"
LIMITS = "signoff/edeon.limits.toml"
FOLDER = Path("build/crossings")
CAUSES = Path("doc/causes/crossings.rst")

# Benches, longest first
BENCHES = ["pattern_short", "byte_write", "reset_read", "sense_race", "front", "decoder", "offset", "sense", "io_resolution", "unit_split", "precharge", "write", "dout", "rsnm"]

# Benches of another configuration than CONFIG
# io_resolution runs on the extracted edeon_io, which signoff/edeon.toml does not list.
CONFIGS = {"io_resolution": "crossings/edeon_io_crossings.toml"}

# Benches with the mismatch samples of their row in LIMITS; the others run without
SAMPLED = ["offset"]

# Judged figures: block, bench, figure, bound kind, bound, source of the bound
# A bound given as a name is another figure of the same run.
CHECKS = [
    ("edeon_sram16x16", "pattern_short", "errors", "max", 0, "specification: pattern correct"),
    ("edeon_sram16x16", "pattern_short", "access_ns", "max", 5.0, "specification: read access"),
    ("edeon_sram16x16", "pattern_short", "split_mv", "min", 100, "specification: bitline split when the isolation turns off"),
    ("edeon_sram16x16", "pattern_short", "flip_ratio", "max", 0.5, "own row: write flip"),
    ("edeon_sram16x16", "pattern_short", "overlap_ps", "max", 0, "own row: precharge overlap"),
    ("edeon_sram16x16", "byte_write", "wrong_bits", "max", 0, "own row: byte write"),
    ("edeon_sram16x16", "reset_read", "errors", "max", 0, "own row: reset during a read"),
    ("edeon_timer", "sense_race", "margin_ps", "min", 0, "own row: sense before precharge"),
    ("edeon_front", "front", "errors", "max", 0, "registered words as written"),
    ("edeon_front", "front", "clock_to_addr_q_ps", "max", 1100, "budget: clock to acc_q and addr_q"),
    ("edeon_front", "front", "clock_to_acc_q_ps", "max", 1100, "budget: clock to acc_q and addr_q"),
    ("edeon_decoder", "decoder", "wl_rise_ps", "max", 150, "budget: wordline 10-90%"),
    ("edeon_decoder", "decoder", "unselected_mv", "max", "unselected_limit_mv", "unselected wordlines below 10% of vdd"),
    ("edeon_sense_amp", "offset", "offset_mv", "max", 12, "budget: offset sigma over the row's samples, limit 15 at typical"),
    ("edeon_sense_amp", "sense", "resolve_ps", "max", 500, "budget: resolves 100 mV"),
    ("edeon_io", "io_resolution", "sae_to_dout_ns", "max", 1.3, "own row: sae to dout, 100 mV, 10 fF, extracted"),
    ("edeon_unit", "unit_split", "split_mv", "min", 100, "specification: bitline split"),
    ("edeon_precharge", "precharge", "restore_ns", "max", 2.0, "budget: bitlines back within 10 mV"),
    ("edeon_write_driver", "write", "fall_ps", "max", 150, "budget: 30% of the 0.5 ns pulse"),
    ("edeon_dout", "dout", "rise_ps", "max", 150, "budget of the first design: 10 fF, 10-90%"),
    ("edeon_dout", "dout", "fall_ps", "max", 150, "budget of the first design: 10 fF, 10-90%"),
    ("edeon_dout", "dout", "set_settle_ps", "max", 800, "budget: 10 fF, to 10% of vdd within 0.8 ns"),
    ("edeon_dout", "dout", "clear_settle_ps", "max", 800, "budget: 10 fF, to 10% of vdd within 0.8 ns"),
    ("edeon_bitcell", "rsnm", "margin_mv", "min", 100, "budget: read noise margin (limit 80)"),
]

HEAD = """\
Crossing corners
================

The five corners of the sign-off pair the slow process with a low supply and cold, the fast process with a high supply and heat, and the skewed processes with a low supply and heat. The crossing corners below take each block's shortest bench to the other combinations that the specification's ranges allow, and set the estimated wire loads against the transistors. They run outside CI, with ``make crossings``. The corners are in ``crossings/corners.toml``; ``crossings/edeon_crossings.toml`` includes them with ``signoff/edeon.toml``, and ``crossings/edeon_io_crossings.toml`` with ``signoff/edeon_io.toml`` for the extracted ``edeon_io``.

{corners}

Wire loads
----------

Every estimated wire capacitor of ``edeon_column``, ``edeon_decoder`` and ``edeon_core``, and the wire part of each stand-in load in the block benches, is written as its value times the parameter ``wire_scale``. Each deck that uses ``wire_scale`` sets it to 1, for the five corners of the sign-off, which give no ``params``. Note that a corner's ``params`` do not override it: signoff writes them into the run deck ahead of the deck's own lines, and ngspice keeps the last value that a parameter is given, so the deck's 1 stands at every corner. The run decks of ``signoff sim crossings/edeon_crossings.toml sense --corner ff_1v98_125c_wire_high`` show ``.param wire_scale=1.23`` on line 23 and the deck's ``.param wire_scale=1`` on line 31, and ``sense`` gives 267.25 ps there with or without ``--at wire_scale=1.23``. The two wire-load corners have therefore run with the nominal wire loads, and differ from the sign-off corners beside them only in process, supply and temperature. A deck cannot give a default that the run deck overrides; the mend is a ``wire_scale`` of 1 in the sign-off corners themselves, or the corner's parameters placed after the deck.

The spread of ``wire_scale`` comes from the kit's OpenRCX extraction rules for sky130A, whose title is "Extraction Rules for OpenRCX", in their min, nom and max sets. Over the tables ``Metal n OVER m``, ``Metal n UNDER m`` and ``Metal n OVER m UNDER k`` of local interconnect, metal 1 and metal 2 (n = 1 to 3), the capacitance of a wire at each tabulated spacing, taken as twice its coupling to a neighbour plus its fringe, lies between 0.85 and 1.00 of nominal in the min set and between 0.94 and 1.23 of nominal in the max set. ``wire_scale`` therefore runs from {low} to {high}. The kit's passive corners (``res`` and ``cap``) move only the kit's resistor and capacitor devices, which the macro does not use, so they are set to match the ends of ``wire_scale`` for completeness.

Note that ``edeon_unit`` is not scaled. It is the drawn unit, simulated as extracted, and its capacitance comes from the extraction at every corner, whatever ``wire_scale`` is. The crossings therefore move the wire loads of the other 15 columns, the decoder and the core, but not those of column 15 and the replica column.

Results
-------

Each bench ran once at each crossing corner. ``offset`` ran with the mismatch samples of the row ``sense_offset_sigma`` of ``signoff/edeon.limits.toml``, and its figure is the sample standard deviation of ``offset_mv``; ``rsnm`` ran with no mismatch (``--samples 0``). A value marked *miss* is outside its bound, and *failed* means that the run failed or printed no such figure. Budgets are those of the architecture for the block, limits those of the specification, and own rows those of ``signoff/edeon.toml``; a budget given at ``ss_1v62_m40c`` is held at every crossing corner here.

{source}

"""


def crossing_corners(config=CORNERS):
    """The corners of the crossings, in their order."""
    corners = tomllib.loads((sim_runs.ROOT / config).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{config} adds no corner")
    return corners


def corner_table(corners):
    """The list-table of the crossing corners."""
    processes = {"sf": "sf (fast N, slow P)", "fs": "fs (slow N, fast P)"}
    lines = [".. list-table:: Crossing corners", "   :header-rows: 1", ""]
    lines += ["   * - Corner", "     - Process", "     - vdd (V)", "     - Temperature (C)", "     - Passives", "     - ``wire_scale``"]
    for corner in corners:
        lines += [f"   * - ``{corner['name']}``", f"     - {processes.get(corner['process'], corner['process'])}",
                  f"     - {corner['vdd']:g}", f"     - {corner['temp']:g}", f"     - {corner.get('cap', 'typical')}",
                  f"     - {corner.get('params', {}).get('wire_scale', 1):g}"]
    return "\n".join(lines)


def row_samples(bench, limits=LIMITS):
    """The mismatch samples of the row in the limits that reads the bench."""
    rows = tomllib.loads((sim_runs.ROOT / limits).read_text()).get("spec", [])
    counts = [row["samples"] for row in rows if row.get("figure", "").split(".")[0] == bench and "samples" in row]
    if len(counts) != 1:
        raise ValueError(f"{limits} has {len(counts)} rows with samples on {bench}, not one")
    return counts[0]


def plan(folder, corners, benches=None):
    """Each bench at every crossing corner, each run in its own folder; all benches unless named."""
    runs = []
    for bench in benches or BENCHES:
        options = ["-j", "1", "--samples", str(row_samples(bench)) if bench in SAMPLED else "0"]
        for corner in corners:
            runs.append(sim_runs.Run(bench, corner, folder / bench / corner, CONFIGS.get(bench, CONFIG), options))
    return runs


def run(arguments):
    """Run the benches at every crossing corner."""
    folder = sim_runs.fresh_folder(sim_runs.ROOT / arguments.folder)
    runs = plan(folder, [corner["name"] for corner in crossing_corners()], arguments.bench)

    # Record what ran, for a record of some benches
    if arguments.bench:
        source = json.loads((folder / "source.json").read_text())
        source["benches"] = arguments.bench
        (folder / "source.json").write_text(json.dumps(source, indent=1) + "\n")
    print(f"crossings: {len(runs)} runs, {arguments.jobs} at a time, into {arguments.folder}", flush=True)
    statuses = sim_runs.run_batch(runs, arguments.jobs, "crossings")
    failed = sum(1 for status in statuses if status != 0)
    print(f"crossings: {len(runs) - failed} runs ended with status 0, {failed} did not")
    return 0


def judge(value, kind, bound, figures):
    """Return the bound as a number and whether the value keeps it."""
    if kind == "none":
        return None, True
    if isinstance(bound, str):
        if bound not in figures:
            return None, False
        bound = figures[bound]
    return bound, value <= bound if kind == "max" else value >= bound


def format_value(value):
    return f"{value:.4g}"


def format_bound(kind, bound):
    if kind == "none":
        return "none"
    sign = "at most" if kind == "max" else "at least"
    return f"{sign} {bound}" if not isinstance(bound, str) else f"{sign} ``{bound}``"


def figure_of(outcome, figure):
    """The figure of one sample, or the sigma over several; None where a sample lacks it."""
    values = [sample["figures"].get(figure) for sample in outcome.samples]
    if outcome.failed or not values or not all(sim_runs.finite(value) for value in values):
        return None
    if len(values) == 1:
        return values[0]
    return statistics.stdev(values)


def collect(folder, corners, benches=None):
    """Read the runs of the benches, all unless named, and judge each checked figure at each corner."""
    outcomes = {}
    benches = benches or BENCHES
    for bench in benches:
        for corner in corners:
            outcomes[bench, corner] = sim_runs.read_run(folder / bench / corner, bench, corner)
            print(f"crossings: read {bench} at {corner}: {outcomes[bench, corner].failed or 'ran'}")
    rows = []
    for block, bench, figure, kind, bound, source in CHECKS:
        if bench not in benches:
            continue
        cells = []
        for corner in corners:
            outcome = outcomes[bench, corner]
            value = figure_of(outcome, figure)
            if value is None:
                cells.append(("failed", None))
                continue
            _, kept = judge(value, kind, bound, outcome.figures)
            cells.append(("ran" if kind == "none" else "pass" if kept else "miss", value))
        rows.append({"block": block, "bench": bench, "figure": figure, "bound": format_bound(kind, bound),
                     "source": source, "cells": cells})
    return outcomes, rows


def verdict(cells, corners):
    """Pass, or the corners where the row missed or failed."""
    words = []
    for word in ("failed", "miss"):
        places = [corner for corner, (state, _) in zip(corners, cells) if state == word]
        if places:
            words.append(f"{word} at " + ", ".join(f"``{place}``" for place in places))
    if words:
        return "; ".join(words)
    return "ran, no bound" if all(state == "ran" for state, _ in cells) else "pass"


def describe_source(source, folder):
    """A sentence that names the runs and the tree that they ran on."""
    text = f"This page is generated by ``scripts/crossings.py``. The figures come from the runs of ``make crossings`` in ``{folder}`` on commit ``{source['commit']}``"
    if source["changes"]:
        text += ", with local changes to " + ", ".join(f"``{name}``" for name in source["changes"])
    return text + ", with column 15 and the replica column extracted from the drawn unit, ``io_resolution`` on the extracted ``edeon_io``, and every other block on the schematic with estimated wire loads."


def result_lines(outcomes, rows, names, title):
    """The list-table of the judged figures and the list of failed runs."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    lines += ["   * - Block and figure", "     - Bound"]
    lines += [f"     - ``{corner}``" for corner in names]
    lines += ["     - Result"]
    for row in rows:
        lines.append(f"   * - ``{row['block']}``, ``{row['bench']}.{row['figure']}``")
        lines.append(f"     - {row['bound']} ({row['source']})")
        for state, value in row["cells"]:
            if state == "failed":
                lines.append("     - *failed*")
            elif state == "miss":
                lines.append(f"     - {format_value(value)} *miss*")
            else:
                lines.append(f"     - {format_value(value)}")
        lines.append(f"     - {verdict(row['cells'], names)}")
    failures = [outcome for outcome in outcomes.values() if outcome.failed]
    lines += [""]
    if failures:
        lines += ["The runs below failed or printed no figure, so every figure of theirs is marked *failed* above.", ""]
        lines += [".. list-table:: Failed runs", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Reason"]
        for outcome in failures:
            reason = outcome.failed.replace("`", "'")
            lines += [f"   * - ``{outcome.bench}``", f"     - ``{outcome.corner}``", f"     - {reason}"]
    else:
        lines.append("Every run printed its figures.")
    return lines


def cause_lines():
    """The causes, which are written by hand."""
    lines = ["Causes", "------", ""]
    causes = sim_runs.ROOT / CAUSES
    if causes.is_file():
        lines += [f"The causes below are kept by hand in ``{CAUSES}`` and were found from the runs named in each.", ""]
        lines.append(causes.read_text().strip())
    else:
        lines.append("No cause has been recorded for these runs.")
    return lines


def render(outcomes, rows, source, folder, corners):
    """The text of doc/crossings.rst."""
    names = [corner["name"] for corner in corners]
    scales = [corner.get("params", {}).get("wire_scale", 1) for corner in corners]
    head = HEAD.format(corners=corner_table(corners), low=f"{min(scales):g}", high=f"{max(scales):g}",
                       source=describe_source(source, folder))
    lines = [head.rstrip(), ""]
    results = result_lines(outcomes, rows, names, "Block figures at the crossing corners")
    cut = results.index("")
    lines += results[:cut] + ["", "Failed runs", "-----------"] + results[cut:]
    return "\n".join(lines + [""] + cause_lines()) + "\n"


LATER = "Later runs of some benches"


def render_later(page, outcomes, rows, source, folder, corners):
    """The page with its introduction, its section of later runs and its causes written anew from these runs."""
    names = [corner["name"] for corner in corners]
    scales = [corner.get("params", {}).get("wire_scale", 1) for corner in corners]
    benches = source.get("benches")
    if not benches:
        raise ValueError(f"{folder}/source.json names no benches, so its runs are not runs of some benches")

    # Keep the page up to its later runs or its causes
    ends = [place for place in (page.find(f"\n{LATER}\n"), page.find("\nCauses\n------\n")) if place >= 0]
    if not ends or "\nFailed runs\n-----------\n" not in page:
        raise ValueError("the page has no results of a full run to add later runs to")
    results = page.find("\nResults\n-------\n")
    if results < 0:
        raise ValueError("the page has no results of a full run to add later runs to")
    intro = HEAD[:HEAD.index("Results\n-------\n")].format(corners=corner_table(corners), low=f"{min(scales):g}", high=f"{max(scales):g}")
    kept = intro.rstrip() + "\n" + page[results:min(ends)].rstrip()
    command = "python3 scripts/crossings.py run " + " ".join(f"--bench {bench}" for bench in benches)
    text = f"The figures below are generated by ``scripts/crossings.py`` from the runs of ``{command}`` in ``{folder}`` on commit ``{source['commit']}``"
    if source["changes"]:
        text += ", with local changes to " + ", ".join(f"``{name}``" for name in source["changes"])
    text += ". " + " and ".join(f"``{bench}``" for bench in benches) + " ran at every crossing corner, and their rows here stand for the rows of the same benches in the table above until ``make crossings`` runs every bench again."
    lines = [kept, "", LATER, "-" * len(LATER), "", text, ""]
    lines += result_lines(outcomes, rows, names, "Block figures of the later runs")
    return "\n".join(lines + [""] + cause_lines()) + "\n"


def table(arguments):
    """Collect the figures of the runs into the record."""
    folder = sim_runs.ROOT / arguments.folder
    try:
        corners = crossing_corners(arguments.corners)
        source = json.loads((folder / "source.json").read_text())
        outcomes, rows = collect(folder, [corner["name"] for corner in corners], arguments.bench)
        if arguments.bench:
            page = arguments.output.read_text()
            text = render_later(page, outcomes, rows, source, arguments.folder, corners)
        else:
            text = render(outcomes, rows, source, arguments.folder, corners)
    except (OSError, ValueError, KeyError, sim_runs.RunError) as error:
        print(f"crossings: cannot collect the runs: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    misses = sum(1 for row in rows for state, _ in row["cells"] if state == "miss")
    failed = sum(1 for outcome in outcomes.values() if outcome.failed)
    print(f"crossings: wrote {arguments.output}: {misses} figures missed, {failed} runs failed")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--corners", default=CORNERS, help="file of the corners")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only this bench; repeat for more")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", type=Path, default=Path("doc/crossings.rst"))
    arguments = parser.parse_args(argv)
    return run(arguments) if arguments.action == "run" else table(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
