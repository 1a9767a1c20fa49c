"""Timing model parts and their fit"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from pattern_figures import MeasurementError, crossings, load_table, settle_time, value_at

# Parts of the read path, in the order of the path
PARTS = ["decode", "wordline", "replica", "sense", "output", "restore"]
ACCESS_PARTS = ["decode", "wordline", "replica", "sense", "output"]


# Loads, one a part, counted from the circuit of an array of rows x columns

def decode_gates(rows, columns):
    """Wordline drivers on wl_en: one a row and the replica's."""
    return rows + 1


def wordline_pitches(rows, columns):
    """Cell pitches along rwl: the wire of a full row and the replica column."""
    return columns + 1


def replica_cells(rows, columns):
    """Replica cells on rbl, one a row; the four on rwl stay fixed."""
    return rows


def sense_columns(rows, columns):
    """Amplifiers and output latches on sae, one a column."""
    return columns


def output_columns(rows, columns):
    """Columns on sae, whose slower edge delays the resolution."""
    return columns


def restore_rows(rows, columns):
    """Replica cells on rbl; the restore follows pre_b too, but it is assigned the rows."""
    return rows


# Each part's load and the word its slope is named by
LOADS = {
    "decode": (decode_gates, "GATE"),
    "wordline": (wordline_pitches, "PITCH"),
    "replica": (replica_cells, "CELL"),
    "sense": (sense_columns, "COLUMN"),
    "output": (output_columns, "COLUMN"),
    "restore": (restore_rows, "ROW"),
}

# Decoder term from the decoder deck, not fitted
ADDRESS = "ADDRESS_NS"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL_READ = re.compile(rf"^read word (\d+): access_ns = ({NUMBER}), cycle_ns = ({NUMBER})$")
MODEL_READS = 2
DOUT = re.compile(r"^dout(\d+)$")


def parameter_names(part):
    """Names of a part's intrinsic delay and slope, as edeon_core_model takes them."""
    name = f"{part.upper()}_NS"
    return name, f"{name}_PER_{LOADS[part][1]}"


def parameter_order():
    """Every fitted parameter, in the order of the path."""
    return [name for part in PARTS for name in parameter_names(part)]


def first_after(time, values, level, rising, start, what):
    """First crossing of level after start; a missing one is an error naming what."""
    found = [instant for instant in crossings(time, values, level, rising) if instant > start]
    if not found:
        raise MeasurementError(f"{what} never {'rises' if rising else 'falls'} through {level:.3g} V")
    return float(found[0])


def output_names(probes):
    """dout vectors of a probe table, by column; the columns must run 0 to n-1."""
    columns = sorted(int(match[1]) for match in map(DOUT.match, probes) if match)
    if not columns or columns != list(range(len(columns))):
        raise MeasurementError(f"the path's outputs are not dout0 to dout{len(columns) - 1}: {columns}")
    return [f"dout{column}" for column in columns]


def last_output(time, signals, outputs, start, data, vdd):
    """Instant the last output enters 10% of vdd of its final level, and that output.

    Each output must end at its bit of data.
    """
    stop, latest, slowest = time[-1], None, None
    for column, name in enumerate(outputs):
        values = signals[name]
        high = value_at(time, values, stop) > vdd / 2
        if high != bool(data >> column & 1):
            raise MeasurementError(f"{name} ends at {int(high)}, but the word read holds {data >> column & 1}")
        settled = settle_time(time, values, start, stop, 0.1 * vdd)
        if settled is None or settled >= stop:
            raise MeasurementError(f"{name} has not settled when the run ends")
        if latest is None or settled > latest:
            latest, slowest = float(settled), name
    return latest, slowest


def path_parts(time, signals, vdd, outputs, data):
    """Each part of one read of a path in seconds, with its access and cycle.

    The path has no wire resistance, so a driver's output and its far cell are
    one node; the wordline part runs from the selected driver's input to rwl,
    which carries the wire of a full row.
    """
    half = vdd / 2
    edge = first_after(time, signals["clk"], half, True, time[0], "clk")
    select = first_after(time, signals["select_b"], half, False, edge, "the selected driver's input select_b")
    replica_wordline = first_after(time, signals["rwl"], half, True, edge, "rwl")
    trip = first_after(time, signals["trip"], half, True, replica_wordline, "the trip inverter output")
    sense = first_after(time, signals["sae"], half, True, trip, "sae")
    done = first_after(time, signals["done"], half, True, edge, "done")
    released = first_after(time, signals["done"], half, False, max(done, trip), "done")
    settled, slowest = last_output(time, signals, outputs, sense, data, vdd)
    access = settled - edge
    return {
        "decode": select - edge,
        "wordline": replica_wordline - select,
        "replica": trip - replica_wordline,
        "sense": sense - trip,
        "output": settled - sense,
        "restore": released - trip,
        "access": access,
        "cycle": max(released - edge, access),
        "slowest_output": slowest,
    }


def read_path(path, probes, vdd, data=None):
    """Parts of the path read whose wrdata table is at path.

    data is the word read, all ones unless given.
    """
    outputs = output_names(probes)
    if data is None:
        data = (1 << len(outputs)) - 1
    needed = ["clk", "select_b", "rwl", "trip", "sae", "done"] + outputs
    missing = [name for name in needed if name not in probes]
    if missing:
        raise MeasurementError(f"the path's probes lack {', '.join(missing)}")
    time, signals = load_table(path, {name: probes[name] for name in needed})
    return path_parts(time, signals, vdd, outputs, data)


def decoder_arrival(time, signals, vdd):
    """Clock edge at 50% to the selected NAND3 output falling through 50%, in seconds."""
    half = vdd / 2
    edge = first_after(time, signals["clk"], half, True, time[0], "clk")
    if value_at(time, signals["select_b"], edge) < half:
        raise MeasurementError("select_b is already low at the clock edge")
    return first_after(time, signals["select_b"], half, False, edge, "select_b") - edge


def read_decoder(path, probes, vdd):
    """Address arrival of the decoder deck whose wrdata table is at path, in seconds."""
    missing = [name for name in ("clk", "select_b") if name not in probes]
    if missing:
        raise MeasurementError(f"the decoder's probes lack {', '.join(missing)}")
    time, signals = load_table(path, {name: probes[name] for name in ("clk", "select_b")})
    return decoder_arrival(time, signals, vdd)


def fit(parts_by_size):
    """Fitted parameters in ns from the parts, in seconds, of two square paths.

    parts_by_size maps (rows, columns) to a path's parts. Two sizes give the
    intrinsic delay and the slope of each part exactly.
    """
    sizes = sorted(parts_by_size)
    if len(sizes) != 2:
        raise MeasurementError(f"the fit takes two sizes, not {len(sizes)}")
    for rows, columns in sizes:
        if rows != columns:
            raise MeasurementError(f"the fit takes square paths, not {rows}x{columns}")
    parameters = {}
    for part in PARTS:
        load, _ = LOADS[part]
        points = []
        for size in sizes:
            value = parts_by_size[size].get(part)
            if value is None or not math.isfinite(value):
                raise MeasurementError(f"the {size[0]}x{size[1]} path has no {part} part")
            points.append((load(*size), value * 1e9))
        (low, small), (high, large) = points
        if low == high:
            raise MeasurementError(f"the {part} load is {low} at both sizes")
        name, slope_name = parameter_names(part)
        slope = (large - small) / (high - low)
        parameters[name] = small - slope * low
        parameters[slope_name] = slope
    return parameters


def equations_at(parameters, rows, columns, address_ns):
    """Each part, access, cycle and address margin in ns of a rows x columns array.

    The decode part is the later of its wl_en equation and address_ns, the
    decoder deck's address arrival at this many rows.
    """
    parts = {}
    for part in PARTS:
        name, slope_name = parameter_names(part)
        load, _ = LOADS[part]
        parts[part] = parameters[name] + parameters[slope_name] * load(rows, columns)
    from_enable = parts["decode"]
    parts["decode"] = max(from_enable, address_ns)
    trip = parts["decode"] + parts["wordline"] + parts["replica"]
    parts["access"] = sum(parts[part] for part in ACCESS_PARTS)
    parts["cycle"] = max(trip + parts["restore"], parts["access"])
    parts["address_margin"] = from_enable - address_ns
    return parts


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
