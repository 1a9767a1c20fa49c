"""Pattern sequence against address faults"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pattern_plan as plan


def stuck(bit, level):
    """An address map with one address bit stuck at a level."""
    mask = 1 << bit
    return lambda address: (address | mask) if level else (address & ~mask)


def wrong_reads(sequence, address_map):
    """Run a sequence on a word memory whose decoder applies address_map."""
    memory = [0] * plan.WORDS
    wrong = 0
    for kind, address, data in sequence:
        word = address_map(address)
        if kind == "write":
            memory[word] = data
        elif memory[word] != data:
            wrong += 1
    return wrong


def write_then_read():
    """The earlier sequence: the checkerboard written in full, then read back."""
    operations = [("write", address, plan.checkerboard(address)) for address in range(plan.WORDS)]
    operations += [("read", address, plan.checkerboard(address)) for address in range(plan.WORDS)]
    return operations


def test_full_sequence_shape():
    sequence = plan.full()
    print("cycles:", len(sequence))
    assert len(sequence) == 64
    assert [kind for kind, _, _ in sequence].count("read") == 32
    assert [address for _, address, _ in sequence[-16:]] == list(range(15, -1, -1))


def test_working_memory_reads_right():
    assert wrong_reads(plan.full(), lambda address: address) == 0


def stuck_high_bits_low(address):
    """addr[3:1] tied low: only words 0 and 1 answer."""
    return address & 1


def test_earlier_sequence_misses_two_word_memory():
    # Show the fault that the full sequence replaces
    assert wrong_reads(write_then_read(), stuck_high_bits_low) == 0


def test_full_sequence_catches_two_word_memory():
    wrong = wrong_reads(plan.full(), stuck_high_bits_low)
    print("wrong reads with addr[3:1] low:", wrong)
    assert wrong > 0


@pytest.mark.parametrize("bit", range(4))
@pytest.mark.parametrize("level", (0, 1))
def test_full_sequence_catches_stuck_address_bit(bit, level):
    wrong = wrong_reads(plan.full(), stuck(bit, level))
    print(f"addr[{bit}] stuck at {level}: {wrong} wrong reads")
    assert wrong > 0


@pytest.mark.parametrize("pair", [(0, 2), (2, 0), (5, 13), (13, 5), (6, 9)])
def test_full_sequence_catches_one_aliased_word(pair):
    alias, target = pair
    wrong = wrong_reads(plan.full(), lambda address: target if address == alias else address)
    print(f"word {alias} decoded as {target}: {wrong} wrong reads")
    assert wrong > 0


def test_unknown_sequence_stops():
    with pytest.raises(SystemExit, match="unknown sequence"):
        plan.operations("nosuch")
