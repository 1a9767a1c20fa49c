"""Byte write bench figures"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern_figures as pattern
import pattern_plan as plan
from pattern_figures import MeasurementError

TABLE = "byte_write.txt"


def wrong_bits(time, columns, sequence, edges, vdd):
    """Bits of dout that differ from the expected word, summed over every read."""
    wrong, reads = 0, 0
    for edge, operation in zip(edges, sequence):
        kind, _, data = operation[:3]
        if kind != "read":
            continue
        word = pattern.output_word(time, columns, edge + plan.SAMPLE_AFTER_NS * 1e-9, vdd)
        wrong += bin(word ^ data).count("1")
        reads += 1
    if not reads:
        raise MeasurementError("the sequence has no read")
    return wrong


def worst(values, name):
    if not values:
        raise MeasurementError(f"the sequence gives no {name}")
    return max(values)


def figures(path, vdd, sequence=None):
    """Every figure of the bench; a figure that cannot be taken is reported in failures instead."""
    sequence = plan.byte_write() if sequence is None else sequence
    time, columns = pattern.load_table(path, plan.probes())
    last_sample = plan.edge_ns(len(sequence) - 1) + plan.SAMPLE_AFTER_NS
    if time[-1] < last_sample * 1e-9:
        raise MeasurementError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the last operation is sampled")
    edges = pattern.clock_edges(time, columns["clk"], vdd, len(sequence))
    print(f"byte_write_figures: {len(sequence)} operations, {time.size} time points", file=sys.stderr)
    takes = {
        "wrong_bits": lambda: wrong_bits(time, columns, sequence, edges, vdd),
        "access_ns": lambda: worst(pattern.access_times(time, columns, sequence, edges, vdd), "read") * 1e9,
        "flip_ratio": lambda: max(pattern.flip_ratios(time, columns, sequence, edges, vdd)),
        "overlap_ps": lambda: pattern.worst_overlap(time, columns, vdd) * 1e12,
    }
    found, failures = {}, {}
    for name, take in takes.items():
        try:
            found[name] = take()
        except MeasurementError as error:
            failures[name] = str(error)
    return found, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    if args.folder is None or args.vdd is None:
        parser.error("give --folder and --vdd, or run under signoff (SIGNOFF_DIR, SIGNOFF_VDD)")

    # Print every figure that could be taken, then fail on any that could not
    try:
        found, failures = figures(args.folder / TABLE, args.vdd)
    except MeasurementError as error:
        print(f"byte_write_figures: {error}", file=sys.stderr)
        sys.exit(1)
    pattern.print_figures(found, failures, args.folder / "run.log", "byte_write_figures")


if __name__ == "__main__":
    main()
