"""Plots of the datasheet"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt_1v80_27c", "ss_1v62_m40c", "ff_1v98_125c", "sf_1v62_125c", "fs_1v62_125c"]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<seed>\d+)$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>[-+0-9.eE]+)$")


class PlotError(Exception):
    pass


def row_values(path, row):
    """Figures of one row of a signoff values.csv, by corner."""
    if not path.is_file():
        raise PlotError(f"no values file {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            corner = line["where"].split(",")[0]
            if corner in values:
                raise PlotError(f"{path} gives {row} twice at {corner}")
            try:
                values[corner] = float(line["value"])
            except ValueError:
                raise PlotError(f"{path}: {row} at {corner} is not a number: {line['value']!r}")
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise PlotError(f"{path} has no {row} at {', '.join(missing)}")
    return [values[corner] for corner in CORNERS]


def sample_figures(folder, log_name, figure):
    """The figure printed by each mismatch sample of a run, by seed."""
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    figures = {}
    for sample in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(sample.name)
        if not match:
            continue
        log = sample / log_name
        if not log.is_file():
            raise PlotError(f"sample {sample.name} has no {log_name}")
        found = [FIGURE_LINE.match(line.strip()) for line in log.read_text().splitlines()]
        found = [match for match in found if match and match["name"] == figure]
        if len(found) != 1:
            raise PlotError(f"sample {sample.name} prints {figure} {len(found)} times in {log_name}")
        figures[int(match["seed"])] = float(found[0]["value"])
    if not figures:
        raise PlotError(f"no samples in {folder}")
    return figures


def plot_access(arguments):
    access = row_values(arguments.values, "read_access")
    split = row_values(arguments.values, "bitline_split")
    print(f"plot_datasheet: access {min(access):.2f} to {max(access):.2f} ns, split from {min(split):.0f} mV")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.bar(range(len(CORNERS)), access, color="tab:blue")
    left.axhline(5.0, color="tab:red", linestyle="--", label="limit, 5 ns")
    left.set_ylabel("read access (ns)")
    left.legend(loc="upper right", fontsize=8)
    right.bar(range(len(CORNERS)), split, color="tab:green")
    right.axhline(100, color="tab:red", linestyle="--", label="limit, 100 mV")
    right.set_ylabel("bitline split at sae (mV)")
    right.legend(loc="lower right", fontsize=8)
    for axis in (left, right):
        axis.set_xticks(range(len(CORNERS)), CORNERS, rotation=30, ha="right", fontsize=8)
        axis.grid(axis="y", alpha=0.3)
    figure.suptitle("Read access and bitline split at each corner, extracted column")
    finish(figure, arguments)


def plot_mismatch(arguments):
    offsets = sample_figures(arguments.offset, "run.log", "offset_mv")
    margins = sample_figures(arguments.rsnm, "post.log", "margin_mv")
    print(f"plot_datasheet: {len(offsets)} offset samples, {len(margins)} margin samples")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.hist(list(offsets.values()), bins=30, color="tab:blue")
    for limit in (-3 * 15, 3 * 15):
        left.axvline(limit, color="tab:red", linestyle="--")
    left.set_xlabel("sense offset (mV); dashed: 3 x the 15 mV sigma limit")
    left.set_ylabel("samples")
    left.set_title(arguments.offset_corner, fontsize=9)
    right.hist(list(margins.values()), bins=30, color="tab:green")
    right.axvline(80, color="tab:red", linestyle="--")
    right.set_xlabel("read noise margin (mV); dashed: 80 mV")
    right.set_title(arguments.rsnm_corner, fontsize=9)
    figure.suptitle("Mismatch, 300 samples at the worst corner, schematic")
    finish(figure, arguments)


def finish(figure, arguments):
    figure.text(0.01, 0.01, f"run: {arguments.run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)
    print(f"plot_datasheet: wrote {arguments.output}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    access = commands.add_parser("access", help="access and split at each corner")
    access.add_argument("--values", type=Path, required=True, help="spec/values.csv of a signoff run")
    access.set_defaults(plot=plot_access)
    mismatch = commands.add_parser("mismatch", help="offset and read noise margin histograms")
    mismatch.add_argument("--offset", type=Path, required=True, help="folder of the offset samples")
    mismatch.add_argument("--offset-corner", required=True)
    mismatch.add_argument("--rsnm", type=Path, required=True, help="folder of the rsnm samples")
    mismatch.add_argument("--rsnm-corner", required=True)
    mismatch.set_defaults(plot=plot_mismatch)
    for command in (access, mismatch):
        command.add_argument("--run", required=True, help="name of the run, printed under the plot")
        command.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        arguments.plot(arguments)
    except PlotError as error:
        raise SystemExit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
