"""Long mismatch runs at each row's worst corner"""

import argparse
import json
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import names
import sim_runs

CONFIG = "signoff/edeon.toml"
FOLDER = Path("build/mismatch")
CAUSES = Path("doc/causes/mismatch.rst")
SEARCH_SAMPLES = 30
FINAL_SAMPLES = 300
FINAL_SEED = 1

# Rows: bench, figure, statistic, limit kind, limit, title
ROWS = {
    "offset": ("offset_mv", "sigma", "max", 15.0, "Sense offset sigma"),
    "rsnm": ("margin_mv", "3sigma", "min", 80.0, "Read noise margin, mean - 3 sigma"),
}

HEAD = """\
Mismatch
========

Two rows of the specification rest on mismatch: the sense amplifier's input offset sigma (at most 15 mV, untrimmed) and the cell's read noise margin, mean minus three sigma (at least 80 mV at every corner). CI holds them to 50 samples at ``tt_1v80_27c`` and to 30 samples at each corner. This page gives each row {final} samples at the corner where it is worst, from ``make mismatch``.

``make mismatch`` first runs {search} samples of ``offset`` and ``rsnm`` at each of the five corners of ``signoff/edeon.toml``, and takes the corner with the largest offset sigma and the one with the smallest margin mean - 3 sigma. It then runs {final} samples of each bench at that corner, with ``signoff sim ... --samples {final} --seed {seed}``, which draws seeds other than those of the short runs. Each sample uses the kit's ``_mm`` section of its corner with its own fixed seed. Sigma is the sample standard deviation. Everything here is on the schematic.

{source}

"""


def five_corners(config=CONFIG):
    """The corners of the sign-off configuration."""
    corners = [corner["name"] for corner in names.load(sim_runs.ROOT / config).get("corner", [])]
    if not corners:
        raise ValueError(f"{config} has no corner")
    return corners


def statistic(values, kind):
    """Mean, sigma and the row's statistic of the samples."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples are too few for a sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "value": sigma if kind == "sigma" else mean - 3 * sigma}


def worst_sample(samples, figure, kind):
    """The sample furthest from the row's side: the largest offset, or the smallest margin."""
    if kind == "sigma":
        return max(samples, key=lambda sample: abs(sample["figures"][figure]))
    return min(samples, key=lambda sample: sample["figures"][figure])


def summarise(outcome, bench):
    """The statistics of one mismatch run, or the reason that it has none."""
    figure, kind, _, _, _ = ROWS[bench]
    if outcome.failed:
        return {"failed": outcome.failed}
    lacking = [sample["folder"] for sample in outcome.samples if not sim_runs.finite(sample["figures"].get(figure))]
    if lacking:
        return {"failed": f"{len(lacking)} of {len(outcome.samples)} samples printed no {figure}, first in {lacking[0]}"}
    values = [sample["figures"][figure] for sample in outcome.samples]
    result = statistic(values, kind)
    worst = worst_sample(outcome.samples, figure, kind)
    seeds = [sample["seed"] for sample in outcome.samples]
    result |= {"samples": len(values), "worst": worst["figures"][figure], "worst_seed": worst["seed"],
               "seeds": seeds, "rows": outcome.rows}
    return result


def pick_worst(results, bench):
    """The corner whose statistic is worst for the row, among the runs that did not fail."""
    _, kind, _, _, _ = ROWS[bench]
    usable = {corner: result for corner, result in results.items() if "failed" not in result}
    if not usable:
        return None
    pick = max if kind == "sigma" else min
    return pick(usable, key=lambda corner: usable[corner]["value"])


def search_runs(folder, corners, jobs):
    return [sim_runs.Run(bench, corner, folder / "search" / bench / corner, CONFIG,
                         ["-j", str(jobs), "--samples", str(SEARCH_SAMPLES)])
            for bench in ROWS for corner in corners]


def final_run(folder, bench, corner, jobs):
    return sim_runs.Run(bench, corner, folder / "final" / bench, CONFIG,
                        ["-j", str(jobs), "--samples", str(FINAL_SAMPLES), "--seed", str(FINAL_SEED)])


def read_search(folder, corners):
    """Statistics of every short run, by bench and corner."""
    found = {}
    for bench in ROWS:
        found[bench] = {}
        for corner in corners:
            outcome = sim_runs.read_run(folder / "search" / bench / corner, bench, corner)
            found[bench][corner] = summarise(outcome, bench)
            print(f"mismatch: read {bench} at {corner}: {found[bench][corner].get('failed', 'ran')}")
    return found


def run(arguments):
    """Find each row's worst corner with short runs, then run it long."""
    folder = sim_runs.fresh_folder(sim_runs.ROOT / arguments.folder)
    corners = five_corners()

    # Run the short runs one at a time, each on jobs threads
    print(f"mismatch: {SEARCH_SAMPLES} samples of each bench at {len(corners)} corners", flush=True)
    sim_runs.run_batch(search_runs(folder, corners, arguments.jobs), 1, "mismatch search")
    found = read_search(folder, corners)

    # Run each bench long at its worst corner
    chosen = {bench: pick_worst(found[bench], bench) for bench in ROWS}
    (folder / "chosen.json").write_text(json.dumps(chosen, indent=1) + "\n")
    finals = [final_run(folder, bench, corner, arguments.jobs) for bench, corner in chosen.items() if corner]
    for bench, corner in chosen.items():
        print(f"mismatch: {bench} is worst at {corner}" if corner else f"mismatch: every short run of {bench} failed")
    sim_runs.run_batch(finals, 1, "mismatch final")
    return 0


def number(value, digits=1):
    return f"{value:.{digits}f}"


def search_table(found, chosen, corners):
    lines = [".. list-table:: Short runs, {} samples a corner".format(SEARCH_SAMPLES), "   :header-rows: 1", ""]
    lines += ["   * - Row"] + [f"     - ``{corner}``" for corner in corners]
    for bench, (_, kind, _, _, title) in ROWS.items():
        lines.append(f"   * - {title} (mV), ``{bench}``")
        for corner in corners:
            result = found[bench][corner]
            if "failed" in result:
                lines.append("     - *failed*")
            else:
                mark = " (worst)" if corner == chosen.get(bench) else ""
                lines.append(f"     - {number(result['value'])}{mark}")
    return lines


def final_table(finals, chosen):
    lines = [".. list-table:: Long runs at the worst corner", "   :header-rows: 1", ""]
    lines += ["   * - Row", "     - Limit", "     - Corner", "     - Samples and seeds", "     - Mean (mV)",
              "     - Sigma (mV)", "     - Row figure (mV)", "     - Worst sample (mV)", "     - Result"]
    for bench, (figure, kind, side, limit, title) in ROWS.items():
        corner, result = chosen.get(bench), finals.get(bench)
        bound = f"{'at most' if side == 'max' else 'at least'} {limit:g} mV"
        lines += [f"   * - {title}, ``{bench}.{figure}``", f"     - {bound}", f"     - ``{corner}``" if corner else "     - none"]
        if result is None or "failed" in result:
            reason = result["failed"] if result else "no short run gave a corner"
            lines += [f"     - {FINAL_SAMPLES}", "     - ", "     - ", "     - ", "     - ", f"     - *failed*: {reason}"]
            continue
        seeds = result["seeds"]
        seed_text = f"{result['samples']}, seeds {seeds[0]} to {seeds[-1]}" if None not in seeds else f"{result['samples']}, seeds not found"
        kept = result["value"] <= limit if side == "max" else result["value"] >= limit
        lines += [f"     - {seed_text}", f"     - {number(result['mean'])}", f"     - {number(result['sigma'], 2)}",
                  f"     - {number(result['value'], 2)}", f"     - {number(result['worst'])} (seed {result['worst_seed']})",
                  f"     - {'pass' if kept else 'miss'}"]
    return lines


def describe_source(source, folder):
    text = (f"This page is generated by ``scripts/mismatch.py`` from the runs of ``make mismatch`` in ``{folder}`` "
            f"on commit ``{source['commit']}``")
    if source["changes"]:
        text += ", with local changes to " + ", ".join(f"``{name}``" for name in source["changes"])
    return text + "."


def render(found, chosen, finals, source, folder, corners):
    """The text of doc/mismatch.rst."""
    head = HEAD.format(search=SEARCH_SAMPLES, final=FINAL_SAMPLES, seed=FINAL_SEED, source=describe_source(source, folder))
    lines = [head.rstrip(), "", "Worst corner", "------------", ""]
    seeds = sorted({seed for bench in found for result in found[bench].values() for seed in result.get("seeds", [])},
                   key=lambda seed: (seed is None, seed or 0))
    drawn = f"seeds {seeds[0]} to {seeds[-1]}" if seeds and None not in seeds else "seeds not found"
    lines += [f"The short runs give the row's own figure at each corner ({drawn}): the offset sigma, and the margin's mean - 3 sigma.", ""]
    lines += search_table(found, chosen, corners)
    lines += ["", "Long runs", "---------", ""]
    lines += ["The worst sample is the largest offset in magnitude, or the smallest margin, with the seed that drew it.", ""]
    lines += final_table(finals, chosen)
    judged = [line for result in finals.values() for line in result.get("rows", [])]
    if judged:
        lines += ["", "signoff printed its own judgement of the same samples:", ""]
        lines += [f"- ``{line}``" for line in judged]
    failures = [(bench, corner, result["failed"]) for bench in found for corner, result in found[bench].items() if "failed" in result]
    if failures:
        lines += ["", "These short runs failed, so they took no part in the choice of corner:", ""]
        lines += [f"- ``{bench}`` at ``{corner}``: {reason}" for bench, corner, reason in failures]

    # Append the causes, which are written by hand
    causes = sim_runs.ROOT / CAUSES
    if causes.is_file():
        lines += ["", "Causes", "------", "", f"The causes below are kept by hand in ``{CAUSES}`` and were found from the runs named in each.", ""]
        lines.append(causes.read_text().strip())
    return "\n".join(lines) + "\n"


def table(arguments):
    """Collect the short and long runs into the record."""
    folder = sim_runs.ROOT / arguments.folder
    try:
        corners = five_corners()
        source = json.loads((folder / "source.json").read_text())
        found = read_search(folder, corners)
        chosen = json.loads((folder / "chosen.json").read_text())
        if chosen != {bench: pick_worst(found[bench], bench) for bench in ROWS}:
            raise ValueError(f"the corners in {folder / 'chosen.json'} are not the worst of the short runs")
        finals = {}
        for bench, corner in chosen.items():
            if corner:
                finals[bench] = summarise(sim_runs.read_run(folder / "final" / bench, bench, corner), bench)
                print(f"mismatch: read {bench} at {corner}: {finals[bench].get('failed', 'ran')}")
    except (OSError, ValueError, KeyError, sim_runs.RunError) as error:
        print(f"mismatch: cannot collect the runs: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(render(found, chosen, finals, source, arguments.folder, corners))
    print(f"mismatch: wrote {arguments.output}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", type=Path, default=Path("doc/mismatch.rst"))
    arguments = parser.parse_args(argv)
    return run(arguments) if arguments.action == "run" else table(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
