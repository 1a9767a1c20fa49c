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
    """Crossings at vdd/2 of one path read, in seconds, and the known parts between them."""

    edge: float = 4.1e-9
    select_b_fall: float = 4.55e-9
    wordline_rise: float = 4.6e-9
    trip_rise: float = 4.7e-9
    sae_rise: float = 4.8e-9
    done_rise: float = 4.82e-9
    done_fall: float = 5.8e-9
    dout_ramp: float = 0.2e-9
    dout_start: float = 5.0e-9
    dout_final: float = VDD
    stop: float = 8e-9

    @property
    def dout_settled(self):
        """dout enters 10% of vdd of its final level 90% of the way up its ramp."""
        return self.dout_start + 0.9 * self.dout_ramp


def write_table(path, columns, names=None, stop=8e-9):
    """A wrdata table of the given signals, with a header of vector names."""
    grid = np.arange(0.0, stop + STEP / 2, STEP)
    names = names or {name: f"v({name})" for name in columns}
    header = "time " + " ".join(names[name] for name in columns)
    data = np.column_stack([grid] + [signal.sample(grid) for signal in columns.values()])
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return path


def path_signals(timing):
    signals = {name: Signal() for name in ("clk", "wordline", "trip", "sae", "done", "dout")}
    signals["select_b"] = Signal(VDD)
    signals["clk"].move(timing.edge, VDD)
    signals["select_b"].move(timing.select_b_fall, 0.0)
    signals["wordline"].move(timing.wordline_rise, VDD)
    signals["trip"].move(timing.trip_rise, VDD)
    signals["sae"].move(timing.sae_rise, VDD)
    signals["done"].move(timing.done_rise, VDD)
    signals["done"].move(timing.done_fall, 0.0)
    signals["dout"].points += [(timing.dout_start, 0.0), (timing.dout_start + timing.dout_ramp, timing.dout_final)]
    return signals


def write_path(path, timing, probes, leave_out=()):
    """The path's table under the deck's vector names; signals in leave_out are not written."""
    signals = {name: signal for name, signal in path_signals(timing).items() if name not in leave_out}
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
