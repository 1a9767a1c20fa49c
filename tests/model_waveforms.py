"""Synthetic waveforms of the model bench"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern_waveforms import Signal

VDD = 1.8
STEP = 1e-12


@dataclass
class PathTiming:
    """Crossings at vdd/2 of one path read, in seconds, and the known parts between them.

    Every output ramps from 0 to its final level from its start; a column not in
    starts begins at dout_start.
    """

    columns: int = 8
    edge: float = 4.1e-9
    select_b_fall: float = 4.55e-9
    rwl_rise: float = 4.6e-9
    trip_rise: float = 4.7e-9
    sae_rise: float = 4.8e-9
    done_rise: float = 4.72e-9
    done_fall: float = 5.8e-9
    dout_ramp: float = 0.2e-9
    dout_start: float = 5.0e-9
    starts: dict = field(default_factory=dict)
    finals: dict = field(default_factory=dict)
    stop: float = 8e-9

    def start(self, column):
        return self.starts.get(column, self.dout_start)

    def final(self, column):
        return self.finals.get(column, VDD)

    @property
    def dout_settled(self):
        """The last output enters 10% of vdd of its final level 90% of the way up its ramp."""
        return max(self.start(column) for column in range(self.columns)) + 0.9 * self.dout_ramp


@dataclass
class DecoderTiming:
    """Clock edge and the fall of the selected NAND3 output, in seconds."""

    edge: float = 4.1e-9
    select_b_fall: float = 4.62e-9
    select_b_start: float = VDD
    stop: float = 6e-9


def write_table(path, columns, names=None, stop=8e-9):
    """A wrdata table of the given signals, with a header of vector names."""
    grid = np.arange(0.0, stop + STEP / 2, STEP)
    names = names or {name: f"v({name})" for name in columns}
    header = "time " + " ".join(names[name] for name in columns)
    data = np.column_stack([grid] + [signal.sample(grid) for signal in columns.values()])
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return path


def path_signals(timing):
    signals = {name: Signal() for name in ("clk", "rwl", "trip", "sae", "done")}
    signals["select_b"] = Signal(VDD)
    signals["clk"].move(timing.edge, VDD)
    signals["select_b"].move(timing.select_b_fall, 0.0)
    signals["rwl"].move(timing.rwl_rise, VDD)
    signals["trip"].move(timing.trip_rise, VDD)
    signals["sae"].move(timing.sae_rise, VDD)
    signals["done"].move(timing.done_rise, VDD)
    signals["done"].move(timing.done_fall, 0.0)
    for column in range(timing.columns):
        signal = Signal()
        start = timing.start(column)
        signal.points += [(start, 0.0), (start + timing.dout_ramp, timing.final(column))]
        signals[f"dout{column}"] = signal
    return signals


def write_path(path, timing, probes, leave_out=()):
    """The path's table under the deck's vector names; signals in leave_out are not written."""
    signals = {name: signal for name, signal in path_signals(timing).items() if name not in leave_out}
    return write_table(path, signals, {name: probes[name] for name in signals}, timing.stop)


def write_decoder(path, timing, probes):
    signals = {"clk": Signal(), "select_b": Signal(timing.select_b_start)}
    signals["clk"].move(timing.edge, VDD)
    signals["select_b"].move(timing.select_b_fall, 0.0)
    return write_table(path, signals, {name: probes[name] for name in signals}, timing.stop)


@dataclass
class MacroTiming:
    """One macro read: clk edge and, per output, the start of its ramp."""

    edge: float = 4.1e-9
    ramp: float = 0.2e-9
    starts: dict = field(default_factory=lambda: {bit: 5.0e-9 for bit in range(16)})
    finals: dict = field(default_factory=lambda: {bit: VDD for bit in range(16)})
    stop: float = 8e-9


def write_macro(path, timing, probes):
    signals = {"clk": Signal()}
    signals["clk"].move(timing.edge, VDD)
    for bit in range(16):
        signal = Signal()
        signal.points += [(timing.starts[bit], 0.0), (timing.starts[bit] + timing.ramp, timing.finals[bit])]
        signals[f"dout{bit}"] = signal
    return write_table(path, signals, {name: probes[name] for name in signals}, timing.stop)
