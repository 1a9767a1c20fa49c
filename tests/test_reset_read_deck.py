"""Tests of the reset-during-read deck"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import make_benches as benches
import pattern_plan as plan


def deck():
    return benches.reset_read_deck()


def measures(lines, prefix):
    return [line for line in lines if line.startswith(f".meas tran {prefix}")]


def test_sequence_aborts_and_checks():
    print("checking the read sequence")
    sequence = benches.reset_read_sequence()
    pulses = [pulse for _, pulse in sequence if pulse]
    assert (0.8, 3.0) in pulses
    assert pulses == benches.RESET_CASES

    # every abort is followed by a finished read, and both words are read after the last one
    for index, (_, pulse) in enumerate(sequence):
        if pulse:
            assert sequence[index + 1][1] is None
    last_abort = max(index for index, (_, pulse) in enumerate(sequence) if pulse)
    words_after = {word for (word, _), pulse in sequence[last_abort + 1:]}
    assert words_after == {benches.RESET_WORD, benches.RESET_NEIGHBOUR}


def test_power_up_state_holds_both_words():
    print("checking the power-up state of the aborted word and its neighbour")
    lines = benches.reset_read_state()
    assert len(lines) == plan.WORDS * plan.BITS
    nodes = plan.cell_nodes()
    for index, line in enumerate(lines):
        column, word = divmod(index, plan.WORDS)
        one = word == benches.RESET_WORD and benches.RESET_WORD_DATA >> column & 1
        expected = nodes[index][:-1] + "qb" if one else nodes[index]
        assert line == f".ic v({expected})=0"

    # the neighbour holds the inverse of the aborted word
    assert benches.RESET_WORD_DATA ^ benches.RESET_NEIGHBOUR_DATA == 0xFFFF


def test_windows_follow_each_reset():
    print("checking the windows in which dout must stay 0")
    lines = deck()
    sequence = benches.reset_read_sequence()
    windows = measures(lines, "aborted")
    assert len(windows) == plan.BITS * len(benches.RESET_CASES)
    for index, (_, pulse) in enumerate(sequence):
        if not pulse:
            continue
        edge = benches.RESET_FIRST_EDGE_NS + plan.PERIOD_NS * index
        start = edge + pulse[1] + benches.RESET_SETTLE_NS
        found = [line for line in windows if line.startswith(f".meas tran aborted{index}_dout")]
        assert len(found) == plan.BITS
        for line in found:
            assert f"from={start:.3f}n to={edge + plan.PERIOD_NS:.3f}n" in line


def test_reset_source_matches_cases():
    print("checking the reset source")
    source = next(line for line in deck() if line.startswith("vrst_n "))
    times = [float(value) for value in re.findall(r"([0-9.]+)n", source)]
    sequence = benches.reset_read_sequence()
    for index, (_, pulse) in enumerate(sequence):
        if pulse:
            edge = benches.RESET_FIRST_EDGE_NS + plan.PERIOD_NS * index
            assert edge + pulse[0] in times
            assert edge + pulse[1] in times


def test_read_checks_compare_with_stored_data():
    print("checking the expected value of each finished read")
    lines = deck()
    sequence = benches.reset_read_sequence()
    terms = " ".join(measures(lines, "wrong_bits_part"))
    for index, ((word, data), pulse) in enumerate(sequence):
        if pulse or index == 0:
            continue
        for bit in range(plan.BITS):
            compare = "<" if data >> bit & 1 else ">"
            assert f"(read{index}_dout{bit} {compare} vdd/2 ? 1 : 0)" in terms


def test_error_total_adds_both_parts():
    print("checking the error total")
    lines = deck()
    assert ".meas tran errors param='set_bits + wrong_bits'" in lines
    set_parts = measures(lines, "set_bits_part")
    assert len(set_parts) == len(benches.RESET_CASES)
    total = next(line for line in lines if line.startswith(".meas tran set_bits param="))
    for number in range(len(set_parts)):
        assert f"set_bits_part{number}" in total
