"""Model against larger paths"""

import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import model_bench
import model_fit
import model_paths
from model_bench import BenchError, decoder_name, figure, path_name
from pattern_figures import MeasurementError, load_table, value_at

# Sizes as (rows, columns)
FITTED = model_bench.FITTED
LARGE = ((32, 32), (64, 64))
JOBS = 1                    # signoff runs the two corners side by side, so two ngspice at once

COLUMNS = [
    ("size", "size", "{}"),
    ("model_access_ns", "model access (ns)", "{:.3f}"),
    ("path_access_ns", "path access (ns)", "{:.3f}"),
    ("error_pct", "error (%)", "{:.1f}"),
    ("model_cycle_ns", "model cycle (ns)", "{:.3f}"),
    ("path_cycle_ns", "path cycle (ns)", "{:.3f}"),
    ("address_margin_ns", "address margin (ns)", "{:+.3f}"),
    ("path_cpu_s", "path CPU (s)", "{:.0f}"),
    ("right_word", "right word", "{}"),
]

# Figures of each size
FIGURES = {
    "model_access_ns": "model_access_{size}_ns",
    "path_access_ns": "path_access_{size}_ns",
    "error_pct": "error_{size}_pct",
    "model_cycle_ns": "model_cycle_{size}_ns",
    "path_cycle_ns": "path_cycle_{size}_ns",
    "address_margin_ns": "address_margin_{size}_ns",
    "path_cpu_s": "path_{size}_cpu_s",
}


def say(message):
    print(f"model_large: {message}", file=sys.stderr, flush=True)


def word_read(path, probes, vdd):
    """Whether each dout of a path ends high, by column."""
    outputs = model_fit.output_names(probes)
    time_points, signals = load_table(path, {name: probes[name] for name in outputs})
    return [value_at(time_points, signals[name], time_points[-1]) > vdd / 2 for name in outputs]


def wrong_columns(levels, data):
    """Columns whose final level is not their bit of data."""
    return [column for column, high in enumerate(levels) if high != bool(data >> column & 1)]


def size_row(rows, columns, model, path, cpu_s, wrong, problem=None):
    """One line of the table; path is the path's parts, or None where it could not be measured."""
    row = {
        "size": f"{rows}x{columns}",
        "rows": rows,
        "columns": columns,
        "model_access_ns": model["access"],
        "model_cycle_ns": model["cycle"],
        "address_margin_ns": model["address_margin"],
        "path_access_ns": None,
        "path_cycle_ns": None,
        "error_pct": None,
        "path_cpu_s": cpu_s,
        "right_word": None if wrong is None else not wrong,
        "wrong_columns": wrong,
        "problem": problem,
    }
    if path is not None:
        row["path_access_ns"] = path["access"] * 1e9
        row["path_cycle_ns"] = path["cycle"] * 1e9
        row["error_pct"] = model_fit.error_pct(model["access"], row["path_access_ns"])
    return row


def cell_text(value, form):
    if value is None:
        return "-"
    if isinstance(value, bool):
        return "yes" if value else "no"
    return form.format(value)


def format_table(corner, rows, runs_cpu_s):
    """The table of one corner as text, with the processor time of every run below it."""
    lines = [f"Model against the paths at {corner}", ""]
    table = [[title for _, title, _ in COLUMNS]]
    table += [[cell_text(row.get(key), form) for key, _, form in COLUMNS] for row in rows]
    widths = [max(len(line[index]) for line in table) for index in range(len(COLUMNS))]
    for number, line in enumerate(table):
        lines.append("  ".join(text.rjust(width) for text, width in zip(line, widths)).rstrip())
        if number == 0:
            lines.append("  ".join("-" * width for width in widths))
    for row in rows:
        if row.get("wrong_columns"):
            lines.append(f"{row['size']}: wrong dout in columns {', '.join(map(str, row['wrong_columns']))}")
        if row.get("problem"):
            lines.append(f"{row['size']}: {row['problem']}")
    lines += ["", "Processor time of each ngspice run (s): "
              + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runs_cpu_s.items())]
    return "\n".join(lines) + "\n"


def main():
    args = model_bench.bench_arguments(__doc__)
    folder = args.folder.resolve()
    started = time.monotonic()
    say(f"model against the 32x32 and 64x64 paths at {args.corner}")

    # Fit on the two small paths and take the decoders' address arrival
    try:
        decks = {path_name(*size): model_paths.path_deck(*size, args.header, args.netlist) for size in FITTED}
        decks.update({decoder_name(rows): model_paths.decoder_deck(rows, args.header, args.netlist)
                      for rows, _ in LARGE})
        runs = model_bench.simulate_all(decks, folder, JOBS)
        parts = {size: model_fit.read_path(runs[path_name(*size)].table, model_paths.path_probes(*size), args.vdd)
                 for size in FITTED}
        parameters = model_fit.fit(parts)
        address = {rows: model_fit.read_decoder(runs[decoder_name(rows)].table, model_paths.decoder_probes(rows),
                                                args.vdd) * 1e9 for rows, _ in LARGE}
    except (BenchError, MeasurementError, model_paths.PathError) as error:
        say(f"failed: {error}")
        sys.exit(1)

    # Run each large path and the model at its size; a failure is recorded and ends the run non-zero
    rows_out, failed = [], False
    cpu = {name: run.cpu_s for name, run in runs.items()}
    for rows, columns in LARGE:
        name = path_name(rows, columns)
        try:
            access, cycle = model_bench.check_model(parameters, address[rows], folder, rows, columns)
            model = dict(model_fit.equations_at(parameters, rows, columns, address[rows]), access=access, cycle=cycle)
        except (BenchError, MeasurementError) as error:
            say(f"failed: {error}")
            sys.exit(1)
        path, wrong, problem, cpu_s = None, None, None, None
        try:
            probes = model_paths.path_probes(rows, columns)
            run = model_bench.simulate(name, model_paths.path_deck(rows, columns, args.header, args.netlist), folder)
            cpu[name] = cpu_s = run.cpu_s
            wrong = wrong_columns(word_read(run.table, probes, args.vdd), (1 << columns) - 1)
            if wrong:
                problem = "the path read the wrong word"
            else:
                path = model_fit.read_path(run.table, probes, args.vdd)
        except (BenchError, MeasurementError, model_paths.PathError) as error:
            problem = str(error)
        if problem:
            say(f"{name} failed: {problem}")
            failed = True
        rows_out.append(size_row(rows, columns, model, path, cpu_s, wrong, problem))

    # Write the table
    record = {"corner": args.corner, "fitted": [list(size) for size in FITTED], "parameters": parameters,
              "address_ns": {str(rows): value for rows, value in address.items()}, "sizes": rows_out,
              "runs_cpu_s": cpu}
    (folder / "model_large.json").write_text(json.dumps(record, indent=2) + "\n")
    text = format_table(args.corner, rows_out, cpu)
    (folder / "model_large.txt").write_text(text)
    sys.stderr.write(text)
    say(f"wrote {folder / 'model_large.json'} and model_large.txt")

    # Figures
    for name in model_fit.parameter_order():
        figure(f"fit_{name.lower()}", parameters[name])
    for rows, value in address.items():
        figure(f"address_{rows}_rows_ns", value)
    for row in rows_out:
        for key, name in FIGURES.items():
            if row[key] is not None:
                figure(name.format(size=row["size"]), row[key])
        if row["right_word"] is not None:
            figure(f"right_word_{row['size']}", int(row["right_word"]))
    say(f"done in {time.monotonic() - started:.0f} s")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
