"""Waveforms of one read"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern_figures as figures
import pattern_plan as plan

TRACES = [
    ("clk", "clk"),
    ("wordline", "wl{address}"),
    ("rbl", "rbl"),
    ("sae", "sae"),
    ("bl15", "bl15"),
    ("blb15", "blb15"),
    ("dout15", "dout15"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the pattern bench")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--operation", type=int, default=48, help="index of the read to draw")
    parser.add_argument("--run", required=True, help="name of the run, printed under the plot")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()

    sequence = plan.full()
    kind, address, data = sequence[args.operation]
    if kind != "read":
        raise SystemExit(f"plot_read: operation {args.operation} is a {kind}, not a read")
    time, columns = figures.load_table(args.folder / "pattern.txt", plan.probes())
    edge = figures.clock_edges(time, columns["clk"], args.vdd, len(sequence))[args.operation]
    window = (time > edge - 0.5e-9) & (time < edge + 3.5e-9)

    # Draw the traces against time from the clock edge
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for label, name in TRACES:
        axis.plot((time[window] - edge) * 1e9, columns[name.format(address=address)][window], label=label, linewidth=1.2)
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Read of word {address} (0x{data:04X})")
    axis.legend(loc="center right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"run: {args.run}", fontsize=7)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"plot_read: wrote {args.output}")


if __name__ == "__main__":
    main()
