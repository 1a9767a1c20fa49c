"""Timing model parts and their fit"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from pattern_figures import MeasurementError, crossings, load_table, settle_time, value_at

# Vectors that the parts are taken from
PATH_SIGNALS = ["clk", "select_b", "wordline", "trip", "sae", "done", "dout"]

# Parts of the read path, in the order of the path
PARTS = ["decode", "wordline", "replica", "sense", "output", "restore"]

# Model parameters: part, then the variable of its slope (None for a constant part)
EQUATIONS = {
    "decode": "bits",
    "wordline": "columns",
    "replica": "rows",
    "sense": None,
    "output": None,
    "restore": "rows",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL_READ = re.compile(rf"^read word (\d+): access_ns = ({NUMBER}), cycle_ns = ({NUMBER})$")
MODEL_READS = 2


def first_after(time, values, level, rising, start, what):
    """First crossing of level after start; a missing one is an error naming what."""
    found = [instant for instant in crossings(time, values, level, rising) if instant > start]
    if not found:
        raise MeasurementError(f"{what} never {'rises' if rising else 'falls'} through {level:.3g} V")
    return float(found[0])


def path_parts(time, columns, vdd):
    """Each part of one read of a path, in seconds.

    The path has no wire resistance, as the macro's netlist has none, so the
    driver output and the far cell of the wordline are one node. The wordline
    part is therefore taken from the driver's input (the NAND3 output), and
    holds the driver's delay into the load of the columns.
    """
    half = vdd / 2
    edge = first_after(time, columns["clk"], half, True, time[0], "clk")
    wordline = first_after(time, columns["wordline"], half, True, edge, "the selected wordline")
    driver_input = first_after(time, columns["select_b"], half, False, edge, "the selected driver's input")
    trip = first_after(time, columns["trip"], half, True, wordline, "the trip inverter output")
    sense = first_after(time, columns["sae"], half, True, trip, "sae")
    done = first_after(time, columns["done"], half, True, trip, "done")
    released = first_after(time, columns["done"], half, False, done, "done")
    stop = time[-1]
    if value_at(time, columns["dout"], stop) < half:
        raise MeasurementError("dout ends at 0, but the word read holds 1")
    settled = settle_time(time, columns["dout"], sense, stop, 0.1 * vdd)
    if settled is None or settled >= stop:
        raise MeasurementError("dout has not settled when the run ends")
    return {
        "decode": driver_input - edge,
        "wordline": wordline - driver_input,
        "replica": trip - wordline,
        "sense": sense - trip,
        "output": settled - sense,
        "restore": released - trip,
        "access": settled - edge,
    }


def read_path(path, probes, vdd):
    """Parts of the path read whose wrdata table is at path."""
    time, columns = load_table(path, {name: probes[name] for name in PATH_SIGNALS})
    return path_parts(time, columns, vdd)


def variables(size):
    """Address bits, columns and rows of a square array."""
    bits = math.log2(size)
    if size < 2 or bits != int(bits):
        raise MeasurementError(f"an array of {size} rows has no whole number of address bits")
    return {"bits": int(bits), "columns": size, "rows": size}


def parameter_names(part):
    name = f"{part.upper()}_NS"
    slope = EQUATIONS[part]
    return name, (f"{name}_PER_{slope[:-1].upper()}" if slope else None)


def fit(parts_by_size):
    """Model parameters in ns from the parts of two sizes, and the spread of each constant part.

    Two sizes give the two constants of a linear part exactly; a constant part
    is the mean of the two.
    """
    sizes = sorted(parts_by_size)
    if len(sizes) != 2:
        raise MeasurementError(f"the fit takes two sizes, not {len(sizes)}")
    small, large = sizes
    parameters, spreads = {}, {}
    for part in PARTS:
        values = []
        for size in sizes:
            if part not in parts_by_size[size] or not math.isfinite(parts_by_size[size][part]):
                raise MeasurementError(f"the {size}x{size} path has no {part} part")
            values.append(parts_by_size[size][part] * 1e9)
        name, slope_name = parameter_names(part)
        slope_variable = EQUATIONS[part]
        if slope_variable:
            low, high = variables(small)[slope_variable], variables(large)[slope_variable]
            slope = (values[1] - values[0]) / (high - low)
            parameters[name] = values[0] - slope * low
            parameters[slope_name] = slope
        else:
            parameters[name] = (values[0] + values[1]) / 2
            spreads[part] = abs(values[1] - values[0])
    return parameters, spreads


def part_at(parameters, part, size):
    name, slope_name = parameter_names(part)
    value = parameters[name]
    if slope_name:
        value += parameters[slope_name] * variables(size)[EQUATIONS[part]]
    return value


def equations_at(parameters, size):
    """Access and cycle in ns of a size x size array, as the model's equations give them."""
    trip = sum(part_at(parameters, part, size) for part in ("decode", "wordline", "replica"))
    access = trip + part_at(parameters, "sense", size) + part_at(parameters, "output", size)
    cycle = max(trip + part_at(parameters, "restore", size), access)
    return access, cycle


def model_reads(text):
    """Worst access and cycle in ns of the model bench's reads, from its printout."""
    reads = []
    for line in text.splitlines():
        match = MODEL_READ.match(line.strip())
        if match:
            reads.append((float(match[2]), float(match[3])))
        elif line.startswith("read word"):
            raise MeasurementError(f"the model bench says: {line.strip()}")
    if len(reads) != MODEL_READS:
        raise MeasurementError(f"the model bench timed {len(reads)} reads, not {MODEL_READS}")
    return max(access for access, _ in reads), max(cycle for _, cycle in reads)


def macro_access(time, columns, vdd, before, data, bits):
    """Clock edge to the last changing output within 10% of vdd of its final level, as pattern takes it."""
    edge = first_after(time, columns["clk"], vdd / 2, True, time[0], "clk")
    changed = [bit for bit in range(bits) if (before ^ data) >> bit & 1]
    if not changed:
        raise MeasurementError("the read changes no output, so its access cannot be taken")
    stop, latest = time[-1], 0.0
    for bit in changed:
        values = columns[f"dout{bit}"]
        if (value_at(time, values, stop) > vdd / 2) != bool(data >> bit & 1):
            raise MeasurementError(f"dout{bit} ends at the wrong level")
        settled = settle_time(time, values, edge, stop, 0.1 * vdd)
        if settled is None or settled >= stop:
            raise MeasurementError(f"dout{bit} has not settled when the run ends")
        latest = max(latest, settled - edge)
    return latest


def read_macro(path, probes, vdd, before, data, bits):
    time, columns = load_table(path, probes)
    return macro_access(time, columns, vdd, before, data, bits)


def error_pct(model, transistor):
    if not transistor > 0:
        raise MeasurementError(f"the transistor access {transistor} ns is not positive")
    return abs(model - transistor) / transistor * 100
