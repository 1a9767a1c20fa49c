"""Pattern bench figures"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern_plan as plan

NOT_SETTLED_NS = plan.PERIOD_NS
NO_FLIP = 99.0


class MeasurementError(Exception):
    """The waveforms cannot give the figure."""


def load_table(path, names):
    """Read a wrdata table with a header of vector names; return time and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} has a line that is not numbers: {error}") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} has no header starting with time")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    columns = {}
    for short, vector in names.items():
        if vector not in header:
            raise MeasurementError(f"{path} has no column {vector}")
        columns[short] = data[:, header.index(vector)]
    return time, columns


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, rising, start, stop):
    found = [t for t in crossings(time, values, level, rising) if start <= t <= stop]
    return found[0] if found else None


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def clock_edges(time, clock, vdd, count):
    """The rising clock edges at vdd/2 that start each operation."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    found = []
    for index in range(count):
        nominal = plan.edge_ns(index) * 1e-9
        near = edges[np.abs(edges - nominal) < 2e-9]
        if near.size != 1:
            raise MeasurementError(f"no single clock edge near {nominal * 1e9:.1f} ns")
        found.append(float(near[0]))
    return found


def output_word(time, columns, instant, vdd):
    word = 0
    for bit in range(plan.BITS):
        if value_at(time, columns[f"dout{bit}"], instant) > vdd / 2:
            word |= 1 << bit
    return word


def count_errors(time, columns, sequence, edges, vdd):
    """Wrong output bits at the end of every operation; writes must hold the last read value."""
    errors = 0
    for edge, expected in zip(edges, plan.expected_outputs(sequence)):
        word = output_word(time, columns, edge + plan.SAMPLE_AFTER_NS * 1e-9, vdd)
        errors += bin(word ^ expected).count("1")
    return errors


def settle_time(time, values, start, stop, band):
    """Time after start at which values last enter band of their level at stop."""
    final = value_at(time, values, stop)
    window = (time > start) & (time < stop)
    outside = np.nonzero(window & (np.abs(values - final) > band))[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last + 1 >= time.size:
        return None
    v0, v1 = values[last], values[last + 1]
    level = final + band if v0 > final else final - band
    return time[last] + (level - v0) * (time[last + 1] - time[last]) / (v1 - v0)


def access_times(time, columns, sequence, edges, vdd):
    """Per read: clock edge to the last changing output within 10% of vdd of its final level."""
    expected = plan.expected_outputs(sequence)
    times = []
    for index, operation in enumerate(sequence):
        kind, _, data = operation[:3]
        if kind != "read":
            continue
        before = expected[index - 1] if index else 0
        changed = [bit for bit in range(plan.BITS) if (before ^ data) >> bit & 1]
        if not changed:
            raise MeasurementError(f"read {index} changes no output, so its access cannot be taken")
        edge, stop = edges[index], edges[index] + plan.SAMPLE_AFTER_NS * 1e-9
        latest = 0.0
        for bit in changed:
            values = columns[f"dout{bit}"]
            settled = settle_time(time, values, edge, stop, 0.1 * vdd)
            wrong = (value_at(time, values, stop) > vdd / 2) != bool(data >> bit & 1)
            delay = NOT_SETTLED_NS * 1e-9 if settled is None or wrong else settled - edge
            latest = max(latest, delay)
        times.append(latest)
    return times


def wordline_pulse(time, columns, vdd, address, edge, index):
    """Rise and fall of a wordline at vdd/2 within the period that starts at edge."""
    wordline = columns[f"wl{address}"]
    end = edge + plan.PERIOD_NS * 1e-9
    rise = first_crossing(time, wordline, vdd / 2, True, edge, end)
    fall = None if rise is None else first_crossing(time, wordline, vdd / 2, False, rise, end)
    if fall is None:
        raise MeasurementError(f"wordline {address} makes no pulse in operation {index}")
    return rise, fall


def isolation_times(time, columns, sequence, edges, vdd):
    """Per read: when isolate rises through vdd/2, cutting the amplifiers off the bitlines; None where it never does."""
    found = []
    for index, operation in enumerate(sequence):
        if operation[0] != "read":
            continue
        edge = edges[index]
        found.append(first_crossing(time, columns["isolate"], vdd / 2, True, edge, edge + plan.PERIOD_NS * 1e-9))
    return found


def splits(time, columns, sequence, edges, vdd):
    """Per read: bitline difference of column 15 when the isolation turns off; 0 where it never does."""
    found = []
    for cut in isolation_times(time, columns, sequence, edges, vdd):
        if cut is None:
            found.append(0.0)
            continue
        found.append(abs(value_at(time, columns["bl15"], cut) - value_at(time, columns["blb15"], cut)))
    return found


def sense_splits(time, columns, sequence, edges, vdd):
    """Per read: difference of bit 15's amplifier inputs when sae rises through vdd/2.

    The difference is signed by the bit read, input_one less input_zero for a 1,
    so a split of the wrong sign reads negative.
    """
    found = []
    for index, operation in enumerate(sequence):
        kind, _, data = operation[:3]
        if kind != "read":
            continue
        edge = edges[index]
        fire = first_crossing(time, columns["sae"], vdd / 2, True, edge, edge + plan.PERIOD_NS * 1e-9)
        if fire is None:
            raise MeasurementError(f"sae never rises in operation {index}")
        split = value_at(time, columns["sense_input_one"], fire) - value_at(time, columns["sense_input_zero"], fire)
        found.append(split if data >> 15 & 1 else -split)
    if not found:
        raise MeasurementError("the sequence has no read, so the amplifier's split cannot be taken")
    return found


def kicks(time, columns, sequence, edges, vdd):
    """Per read: drop of column 15's high bitline from the isolation cut to its lowest before the precharge."""
    reads = [index for index, operation in enumerate(sequence) if operation[0] == "read"]
    found = []
    for index, cut in zip(reads, isolation_times(time, columns, sequence, edges, vdd)):
        if cut is None:
            raise MeasurementError(f"isolate never rises in operation {index}")
        end = edges[index] + plan.PERIOD_NS * 1e-9
        release = first_crossing(time, columns["pre_b"], vdd / 2, False, cut, end)
        stop = end if release is None else release
        high = "bl15" if value_at(time, columns["bl15"], cut) > value_at(time, columns["blb15"], cut) else "blb15"
        inside = (time > cut) & (time < stop)
        lowest = min([value_at(time, columns[high], stop)] + list(columns[high][inside]))
        found.append(max(0.0, value_at(time, columns[high], cut) - lowest))
    return found


def swings(time, columns, sequence, edges, vdd):
    """Per read: largest drop of column 15's bitlines from vdd when the selected wordline falls."""
    found = []
    for index, operation in enumerate(sequence):
        kind, address = operation[:2]
        if kind != "read":
            continue
        _, fall = wordline_pulse(time, columns, vdd, address, edges[index], index)
        low = min(value_at(time, columns["bl15"], fall), value_at(time, columns["blb15"], fall))
        found.append(vdd - low)
    return found


def flip_ratios(time, columns, sequence, edges, vdd):
    """Per write that must flip the column 15 cell: flip time over wordline pulse, from the wordline's 50% points.

    A write whose mask leaves out bit 15's byte must not flip the cell, and is skipped.
    """
    found = []
    for index, operation in enumerate(sequence):
        kind, address, data = operation[:3]
        if kind != "write" or not plan.byte_bits(plan.write_mask(operation)) >> 15 & 1:
            continue
        edge = edges[index]
        difference = columns[f"q{address}"] - columns[f"qb{address}"]
        target_one = bool(data >> 15 & 1)
        if (value_at(time, difference, edge) > 0) == target_one:
            continue
        rise, fall = wordline_pulse(time, columns, vdd, address, edge, index)
        end = edge + plan.PERIOD_NS * 1e-9
        flip = first_crossing(time, difference, 0.0, target_one, rise, end)
        found.append(NO_FLIP if flip is None else (flip - rise) / (fall - rise))
    if not found:
        raise MeasurementError("no write flips a column 15 cell, so the flip time cannot be taken")
    return found


def worst_overlap(time, columns, vdd, step=1e-12):
    """Longest time in one clock period with pre_b low while a wordline, rwl or a write enable is high."""
    grid = np.arange(time[0], time[-1], step)
    precharging = np.interp(grid, time, columns["pre_b"]) < vdd / 2
    driven = np.zeros(grid.size, dtype=bool)
    for name in [f"wl{word}" for word in range(plan.WORDS)] + ["rwl", "we_en0", "we_en1"]:
        driven |= np.interp(grid, time, columns[name]) > vdd / 2
    overlap = precharging & driven
    period = int(round(plan.PERIOD_NS * 1e-9 / step))
    per_period = np.add.reduceat(overlap.astype(np.int64), np.arange(0, grid.size, period))
    return float(per_period.max()) * step


def read_energy(time, columns, sequence, edges, vdd):
    """Charge from the supply and the clock driver over the trailing reads, times vdd, per read."""
    reads = plan.energy_reads(sequence)
    if not reads:
        raise MeasurementError("the sequence ends with no read")
    start = edges[reads[0]]
    stop = start + len(reads) * plan.PERIOD_NS * 1e-9
    if stop > time[-1]:
        raise MeasurementError("the run ends before the energy window does")
    grid = np.linspace(start, stop, 200001)
    current = -(np.interp(grid, time, columns["supply_current"]) + np.interp(grid, time, columns["clock_current"]))
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)))
    return charge * vdd / len(reads)


def run_statistics(log):
    """Accepted time points and analysis time from ngspice's rusage lines."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    return (int(points.group(1)) if points else None, float(seconds.group(1)) if seconds else None)


def figures(path, sequence_name, vdd):
    """Every figure of the bench; a figure that cannot be taken is reported in failures instead."""
    sequence = plan.operations(sequence_name)
    time, columns = load_table(path, plan.probes())
    if time[-1] < plan.edge_ns(len(sequence) - 1) * 1e-9 + plan.SAMPLE_AFTER_NS * 1e-9:
        raise MeasurementError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the last operation is sampled")
    edges = clock_edges(time, columns["clk"], vdd, len(sequence))
    print(f"pattern_figures: {len(sequence)} operations, {time.size} time points", file=sys.stderr)
    takes = {
        "errors": lambda: count_errors(time, columns, sequence, edges, vdd),
        "access_ns": lambda: max(access_times(time, columns, sequence, edges, vdd)) * 1e9,
        "split_mv": lambda: min(splits(time, columns, sequence, edges, vdd)) * 1e3,
        "sense_split_mv": lambda: min(sense_splits(time, columns, sequence, edges, vdd)) * 1e3,
        "swing_mv": lambda: max(swings(time, columns, sequence, edges, vdd)) * 1e3,
        "kick_mv": lambda: max(kicks(time, columns, sequence, edges, vdd)) * 1e3,
        "flip_ratio": lambda: max(flip_ratios(time, columns, sequence, edges, vdd)),
        "overlap_ps": lambda: worst_overlap(time, columns, vdd) * 1e12,
        "read_energy_pj": lambda: read_energy(time, columns, sequence, edges, vdd) * 1e12,
    }
    found, failures = {}, {}
    for name, take in takes.items():
        try:
            found[name] = take()
        except MeasurementError as error:
            failures[name] = str(error)
    return found, failures


def print_figures(found, failures, run_log, script):
    """Print each figure taken and the run's statistics, then fail on any figure not taken."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    points, seconds = run_statistics(run_log)
    if points is not None:
        print(f"timesteps = {points}")
    if seconds is not None:
        print(f"analysis_s = {seconds:.6g}")
    for name, reason in failures.items():
        print(f"{script}: {name} not taken: {reason}", file=sys.stderr)
    if failures:
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sequence", default="full", choices=sorted(plan.SEQUENCES))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    if args.folder is None or args.vdd is None:
        parser.error("give --folder and --vdd, or run under signoff (SIGNOFF_DIR, SIGNOFF_VDD)")

    try:
        found, failures = figures(args.folder / "pattern.txt", args.sequence, args.vdd)
    except MeasurementError as error:
        print(f"pattern_figures: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(found, failures, args.folder / "run.log", "pattern_figures")


if __name__ == "__main__":
    main()
