"""Byte write sequence, deck and figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import byte_write_figures as figures
import make_benches as benches
import pattern_plan as plan
import pattern_waveforms as waveforms
from pattern_waveforms import VDD, Timing

SEQUENCE = plan.byte_write()
READS = [index for index, operation in enumerate(SEQUENCE) if operation[0] == "read"]
WRITES = [index for index, operation in enumerate(SEQUENCE) if operation[0] == "write"]


def wrong_bits(write):
    """Run the sequence on a memory whose write is write(word, data, mask); count wrong read bits."""
    memory = dict(plan.BYTE_WORDS)
    wrong = 0
    for operation in SEQUENCE:
        kind, address, data = operation[:3]
        if kind == "write":
            memory[address] = write(memory[address], data, operation[3])
        else:
            wrong += bin(memory[address] ^ data).count("1")
    return wrong


def swap(mask):
    """The mask with its two bytes exchanged, as crossed enables see it."""
    return (mask & 1) << 1 | mask >> 1


# Sequence

def test_masks_in_bytes():
    print("checking the bits that each mask enables")
    assert [plan.byte_bits(mask) for mask in range(4)] == [0x0000, 0x00FF, 0xFF00, 0xFFFF]
    assert plan.masked_write(0x1234, 0xABCD, 0b01) == 0x12CD
    assert plan.masked_write(0x1234, 0xABCD, 0b10) == 0xAB34
    with pytest.raises(ValueError):
        plan.write_mask(("write", 0, 0, 4))


def test_reads_expect_the_masked_writes():
    print(f"running {len(SEQUENCE)} operations on a working memory")
    assert len(SEQUENCE) == 10
    assert wrong_bits(plan.masked_write) == 0


def test_every_mask_and_polarity_is_read_back():
    print("listing the byte writes that a later read checks")
    memory, pending, checked, held = dict(plan.BYTE_WORDS), {}, set(), set()
    for operation in SEQUENCE:
        kind, address, data = operation[:3]
        if kind == "write":
            for byte in range(plan.BYTES):
                if operation[3] >> byte & 1:
                    pending[address, byte] = (operation[3], data >> 8 * byte & 0xFF)
                else:
                    held.add((byte, memory[address] >> 8 * byte & 0xFF))
            memory[address] = plan.masked_write(memory[address], data, operation[3])
            continue
        for byte in range(plan.BYTES):
            if (address, byte) in pending:
                mask, value = pending.pop((address, byte))
                checked.add((address, byte, mask, value))
    assert not pending

    # Each word is written under every mask, and each byte under each of its masks in both polarities
    for address in plan.BYTE_WORDS:
        assert {mask for written, _, mask, _ in checked if written == address} == {0b01, 0b10, 0b11}
    for byte, single in [(0, 0b01), (1, 0b10)]:
        for mask in (single, 0b11):
            assert {value for _, written, used, value in checked if written == byte and used == mask} == {0x00, 0xFF}

    # Each masked byte holds the value that the next write of it leaves, so only the second write of a pair shows a leak
    assert held == {(0, 0xFF), (1, 0x00)}


def test_every_write_flips_the_cells_it_enables():
    memory = dict(plan.BYTE_WORDS)
    for operation in SEQUENCE:
        if operation[0] == "write":
            _, address, data, mask = operation
            assert (data ^ memory[address]) & plan.byte_bits(mask) == plan.byte_bits(mask)
            memory[address] = plan.masked_write(memory[address], data, mask)


def test_single_byte_pairs_run_in_both_orders():
    seconds = set()
    for index in READS:
        address = SEQUENCE[index][1]
        masks = [operation[3] for operation in SEQUENCE[:index] if operation[0] == "write" and operation[1] == address]
        if masks[-1] != 0b11:
            seconds.add(masks[-1])
    assert seconds == {0b01, 0b10}


def test_masked_byte_gets_inverse_data():
    print("checking that din of each masked byte is the inverse of the byte held")
    memory = dict(plan.BYTE_WORDS)
    for operation in SEQUENCE:
        kind, address, data = operation[:3]
        if kind != "write":
            continue
        masked = ~plan.byte_bits(operation[3]) & 0xFFFF
        assert (data ^ memory[address]) & masked == masked
        memory[address] = plan.masked_write(memory[address], data, operation[3])


def test_each_single_byte_read_follows_a_write_of_the_other_byte():
    print("checking the writes between each write and its read")
    for index in READS:
        address = SEQUENCE[index][1]
        masks = [operation[3] for operation in SEQUENCE[:index] if operation[0] == "write" and operation[1] == address]
        if masks[-1] != 0b11:
            assert masks[-2] == swap(masks[-1])


def test_each_read_moves_every_output():
    outputs = [0] + [SEQUENCE[index][2] for index in READS]
    assert all(before ^ after == 0xFFFF for before, after in zip(outputs, outputs[1:]))


@pytest.mark.parametrize("name, write", [
    ("enables crossed", lambda word, data, mask: plan.masked_write(word, data, swap(mask))),
    ("mask ignored", lambda word, data, mask: data),
    ("byte 0 never written", lambda word, data, mask: plan.masked_write(word, data, mask & 0b10)),
    ("byte 1 never written", lambda word, data, mask: plan.masked_write(word, data, mask & 0b01)),
    ("byte 1 written with byte 0", lambda word, data, mask: plan.masked_write(word, data, mask | (mask & 1) << 1)),
    ("byte 0 written with byte 1", lambda word, data, mask: plan.masked_write(word, data, mask | mask >> 1)),
])
def test_faulty_memories_read_wrong(name, write):
    wrong = wrong_bits(write)
    print(f"{name}: {wrong} wrong bits")
    assert wrong >= 8


def test_crossed_enables_read_one_byte_wrong_after_each_single_byte_pair():
    # The first crossed write of a pair already sets the other byte as the second write should
    assert wrong_bits(lambda word, data, mask: plan.masked_write(word, data, swap(mask))) == 2 * 8


# Deck

def test_deck_starts_the_words_with_their_bytes():
    print("checking the power-up state and the mask inputs of the deck")
    lines = benches.byte_write_deck()
    first, second = plan.BYTE_WORDS
    assert plan.BYTE_WORDS == {first: 0x0000, second: 0xFFFF}
    assert f".ic v({plan.UNIT_NODE.format(word=first, node='q')})=0" in lines
    assert f".ic v({plan.UNIT_NODE.format(word=second, node='qb')})=0" in lines
    assert f".ic v({plan.COLUMN_NODE.format(column=0, word=first, node='q')})=0" in lines
    assert f".ic v({plan.COLUMN_NODE.format(column=0, word=second, node='qb')})=0" in lines
    assert sum(line.startswith(".ic ") for line in lines) == plan.WORDS * plan.BITS
    assert sum(line.startswith(".ic ") and line.endswith("qb)=0") for line in lines) == 16
    assert any(line.startswith("vwmask0 ") for line in lines)
    assert any(line.startswith("vwmask1 ") for line in lines)
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2].rstrip("n"))
    assert stop == pytest.approx(plan.edge_ns(len(SEQUENCE)) + 1.0)
    assert "wrdata byte_write.txt" in " ".join(lines)


def test_mask_source_follows_the_writes():
    print("checking the wmask1 source against the writes")
    lines = benches.byte_write_deck()
    source = next(line for line in lines if line.startswith("vwmask1 "))
    points = source[source.index("(") + 1:source.rindex(")")].split()
    changes = [float(points[index].rstrip("n")) for index in range(2, len(points), 4)]
    expected, level = [], 0
    for index in WRITES:
        bit = SEQUENCE[index][3] >> 1 & 1
        if bit != level:
            expected.append(plan.edge_ns(index) - benches.SETUP_NS)
            level = bit
    assert changes == pytest.approx(expected)


# Figures on synthetic waveforms

def timing(**changes):
    """A synthetic run of the byte sequence whose column 15 cell flips at 0.3 of each pulse that writes it."""
    flips, held = {}, dict(plan.BYTE_WORDS)
    for index, operation in enumerate(SEQUENCE):
        if operation[0] != "write":
            continue
        _, address, data, mask = operation
        after = plan.masked_write(held[address], data, mask)
        if (after ^ held[address]) >> 15 & 1:
            flips[index] = 0.3
        held[address] = after
    values = {
        "output_delay": {index: 1.2e-9 for index in READS},
        "sense_delay": {index: 0.2e-9 for index in READS},
        "kick": {},
        "pulse": {index: 0.4e-9 for index in range(len(SEQUENCE))},
        "flip_fraction": flips,
        "precharge_early": {},
    }
    values.update(changes)
    return Timing(**values)


def write_run(tmp_path, run_timing, stop=None):
    return waveforms.write(tmp_path / figures.TABLE, run_timing, stop, SEQUENCE, plan.BYTE_WORDS)


def run(tmp_path, run_timing):
    found, failures = figures.figures(write_run(tmp_path, run_timing), VDD)
    assert not failures, failures
    print("figures:", found)
    return found


def test_known_run(tmp_path):
    found = run(tmp_path, timing())
    assert found["wrong_bits"] == 0
    assert found["access_ns"] == pytest.approx(1.39, abs=0.002)
    assert found["flip_ratio"] == pytest.approx(0.3, abs=0.005)
    assert found["overlap_ps"] == 0


@pytest.mark.parametrize("read, byte", [(READS[0], 0x00FF), (READS[-1], 0xFF00)])
def test_byte_of_the_other_word_counts_eight(tmp_path, read, byte):
    assert run(tmp_path, timing(read_back={read: SEQUENCE[read][2] ^ byte}))["wrong_bits"] == 8


def test_other_word_counts_every_bit(tmp_path):
    read = READS[1]
    assert run(tmp_path, timing(read_back={read: SEQUENCE[read][2] ^ 0xFFFF}))["wrong_bits"] == 16


def test_one_wrong_bit_counts_one(tmp_path):
    read = READS[2]
    assert run(tmp_path, timing(read_back={read: SEQUENCE[read][2] ^ 0x0100}))["wrong_bits"] == 1


def test_wrong_bits_add_over_reads(tmp_path):
    wrong = {READS[1]: SEQUENCE[READS[1]][2] ^ 0x0001, READS[3]: SEQUENCE[READS[3]][2] ^ 0x8080}
    assert run(tmp_path, timing(read_back=wrong))["wrong_bits"] == 3


def test_flip_takes_the_slowest_and_leaves_out_masked_writes(tmp_path):
    flips = timing().flip_fraction
    print("writes that flip the column 15 cell:", sorted(flips))
    assert all(SEQUENCE[index][3] & 0b10 for index in flips)
    assert any(not operation[3] & 0b10 for operation in SEQUENCE if operation[0] == "write")
    for slow in (min(flips), max(flips)):
        changed = {**flips, slow: 0.45}
        assert run(tmp_path, timing(flip_fraction=changed))["flip_ratio"] == pytest.approx(0.45, abs=0.005)


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.MeasurementError, match="missing"):
        figures.figures(tmp_path / figures.TABLE, VDD)


def test_garbled_line_fails(tmp_path):
    path = write_run(tmp_path, timing())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.MeasurementError, match="not numbers"):
        figures.figures(path, VDD)


def test_missing_output_column_fails(tmp_path):
    path = write_run(tmp_path, timing())
    path.write_text(path.read_text().replace("v(dout8)", "v(dout_8)", 1))
    with pytest.raises(figures.MeasurementError, match="no column"):
        figures.figures(path, VDD)


def test_truncated_run_fails(tmp_path):
    path = write_run(tmp_path, timing(), stop=plan.edge_ns(len(SEQUENCE) - 1) * 1e-9 + 5e-9)
    with pytest.raises(figures.MeasurementError, match="stops at"):
        figures.figures(path, VDD)


def test_sequence_without_reads_fails(tmp_path):
    path = write_run(tmp_path, timing())
    found, failures = figures.figures(path, VDD, [operation for operation in SEQUENCE if operation[0] == "write"])
    assert "wrong_bits" not in found and "no read" in failures["wrong_bits"]


def test_command_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["byte_write_figures", "--folder", str(tmp_path), "--vdd", "1.8"])
    with pytest.raises(SystemExit) as stop:
        figures.main()
    assert stop.value.code == 1


def test_command_prints_wrong_bits(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, timing(read_back={READS[0]: SEQUENCE[READS[0]][2] ^ 0x00FF}))
    monkeypatch.setattr(sys, "argv", ["byte_write_figures", "--folder", str(tmp_path), "--vdd", str(VDD)])
    figures.main()
    assert "wrong_bits = 8" in capsys.readouterr().out.splitlines()
