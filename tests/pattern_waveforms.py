"""Synthetic pattern bench waveforms"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pattern_plan as plan

VDD = 1.8
RAMP = 20e-12
OUTPUT_RAMP = 100e-12
WORDLINE_DELAY = 0.5e-9


@dataclass
class Timing:
    """Known answers of one synthetic run of the short sequence, by operation index."""

    output_delay: dict = field(default_factory=lambda: {2: 1.2e-9, 3: 1.5e-9, 5: 1.3e-9})
    slow_bit_extra: float = 0.1e-9
    pulse: dict = field(default_factory=lambda: {index: 0.4e-9 for index in range(6)})
    sense_delay: dict = field(default_factory=lambda: {2: 0.2e-9, 3: 0.3e-9, 5: 0.25e-9})
    isolate_lead: float = 50e-12
    kick: dict = field(default_factory=lambda: {2: 0.02, 3: 0.05, 5: 0.03})
    input_step: dict = field(default_factory=lambda: {2: (-20e-12, 0.03)})
    bitline_slope: float = 1e9
    flip_fraction: dict = field(default_factory=lambda: {0: 0.3, 4: 0.4})
    precharge_early: dict = field(default_factory=lambda: {3: 30e-12})
    supply_current: float = 2e-4
    clock_current: float = 1e-5
    stuck_bits: dict = field(default_factory=dict)
    read_back: dict = field(default_factory=dict)


class Signal:
    """A piecewise-linear waveform made of ramps between levels."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def move(self, centre, level, ramp=RAMP):
        last = self.points[-1][1]
        self.points += [(centre - ramp / 2, last), (centre + ramp / 2, level)]

    def times(self):
        return [time for time, _ in self.points]

    def sample(self, grid):
        times, levels = zip(*self.points)
        return np.interp(grid, times, levels)


def build(timing, stop=None, sequence=None, initial=None):
    """Waveforms of a sequence (the short one by default) with the given timing, by short probe name.

    initial gives the words held at power-up, of which column 15 is drawn; read_back
    gives the word that a read puts on dout in place of its data.
    """
    sequence = sequence or plan.short()
    stop = stop or plan.edge_ns(len(sequence)) * 1e-9
    signals = {name: Signal() for name in plan.probes() if not name.endswith("_current")}
    signals["pre_b"] = Signal(0.0)
    signals["bl15"] = Signal(VDD)
    signals["blb15"] = Signal(VDD)
    signals["sense_input_one"] = Signal(VDD)
    signals["sense_input_zero"] = Signal(VDD)
    for word in range(plan.WORDS):
        one = bool((initial or {}).get(word, 0) >> 15 & 1)
        signals[f"q{word}"] = Signal(VDD if one else 0.0)
        signals[f"qb{word}"] = Signal(0.0 if one else VDD)

    for cycle in range(len(sequence) + 1):
        edge = plan.edge_ns(cycle) * 1e-9 - plan.PERIOD_NS * 1e-9
        signals["clk"].move(edge, VDD)
        signals["clk"].move(edge + plan.PERIOD_NS * 0.5e-9, 0.0)

    output = 0
    for index, operation in enumerate(sequence):
        kind, address, data = operation[:3]
        edge = plan.edge_ns(index) * 1e-9
        rise = edge + WORDLINE_DELAY
        fall = rise + timing.pulse[index]
        enables = [f"we_en{byte}" for byte in range(plan.BYTES) if plan.write_mask(operation) >> byte & 1]
        for name in [f"wl{address}", "rwl"] + (enables if kind == "write" else []):
            signals[name].move(rise, VDD)
            signals[name].move(fall, 0.0)
        signals["pre_b"].move(edge + 0.3e-9, VDD)
        early = timing.precharge_early.get(index)
        signals["pre_b"].move(fall - early if early else fall + 0.2e-9, 0.0)

        if kind == "write":
            if index in timing.flip_fraction:
                flip = rise + timing.flip_fraction[index] * timing.pulse[index]
                one = bool(data >> 15 & 1)
                signals[f"q{address}"].move(flip, VDD if one else 0.0)
                signals[f"qb{address}"].move(flip, 0.0 if one else VDD)
            continue

        sense = rise + timing.sense_delay[index]
        signals["isolate"].move(sense - timing.isolate_lead, VDD)
        signals["isolate"].move(sense + 1e-9, 0.0)
        signals["sae"].move(sense, VDD)
        signals["sae"].move(sense + 1e-9, 0.0)
        falling = "blb15" if data >> 15 & 1 else "bl15"
        holding = "bl15" if falling == "blb15" else "blb15"
        signals[holding].move(sense, VDD - timing.kick.get(index, 0.0))
        signals[holding].move(sense + 0.2e-9, VDD)
        signals[falling].points += [(rise, VDD), (fall, VDD - timing.bitline_slope * (fall - rise))]
        signals[falling].move(fall + 1e-9, VDD, ramp=0.4e-9)

        # The falling input follows its bitline to the isolation cut, then holds,
        # but for a step (time from sae, volts up) that narrows the split.
        cut = sense - timing.isolate_lead
        falling_input = signals["sense_input_zero" if falling == "blb15" else "sense_input_one"]
        held = VDD - timing.bitline_slope * (cut - rise)
        falling_input.points += [(rise, VDD), (cut, held)]
        if index in timing.input_step:
            offset, volts = timing.input_step[index]
            falling_input.move(sense + offset, held + volts)
        falling_input.move(fall + 1e-9, VDD, ramp=0.4e-9)

        data = timing.read_back.get(index, data)
        changed = output ^ data
        for bit in range(plan.BITS):
            if not changed >> bit & 1:
                continue
            start = edge + timing.output_delay[index] + (timing.slow_bit_extra if bit == 3 else 0.0)
            level = VDD if data >> bit & 1 else 0.0
            if timing.stuck_bits.get(index) == bit:
                continue
            signals[f"dout{bit}"].points += [(start, VDD - level), (start + OUTPUT_RAMP, level)]
        output = data

    times = {0.0, stop}
    for signal in signals.values():
        times.update(time for time in signal.times() if 0 <= time <= stop)
    grid = np.array(sorted(times | set(np.arange(0, stop, 0.1e-9))))
    columns = {name: signal.sample(grid) for name, signal in signals.items()}
    columns["supply_current"] = np.full(grid.size, -timing.supply_current)
    columns["clock_current"] = np.full(grid.size, -timing.clock_current)
    return grid, columns


def write(path, timing, stop=None, sequence=None, initial=None):
    """Write the waveforms as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    grid, columns = build(timing, stop, sequence, initial)
    vectors = plan.probes()
    names = ["time"] + [vectors[name] for name in vectors]
    data = np.column_stack([grid] + [columns[name] for name in vectors])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path
