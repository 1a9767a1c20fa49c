"""Tests of the read energy deck"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import make_benches as benches
import pattern_plan as plan

CASES = Path(__file__).resolve().parent / "cases"


def test_core_blocks_get_their_own_supplies():
    print("typing out a small core with a supply for each block")
    lines = benches.core_lines(CASES / "core_tiny.spice")
    supplies = {line.split()[0]: line.split()[-3] for line in lines if line.startswith("x")}
    assert supplies == {
        "xdecoder": "decoder_vdd",
        "xcolumn0": "array_vdd",
        "xunit": "array_vdd",
        "xio0": "io_vdd",
        "xtimer": "timer_vdd",
    }
    assert "xio0 b bb din0 we_en isolate sae rst_n dout0 one_b0 zero_b0 io_vdd 0 edeon_io" in lines
    assert "cpre_b pre_b 0 2f" in lines
    assert not any(" vdd " in f" {line} " or " vss " in f" {line} " for line in lines)


def test_the_real_core_is_fully_typed_out():
    print("typing out cells/edeon_core.spice")
    lines = benches.core_lines()
    instances = [line.split()[0] for line in lines if line.startswith("x")]
    # decoder, 15 columns, unit, the reset driver of the output latches, 16 slices, timer
    assert len(instances) == 1 + 15 + 1 + 1 + 16 + 1
    assert sum(line.startswith("c") for line in lines) == 3
    assert not any(line.split()[1] in ("sae", "isolate", "we_en0", "we_en1") for line in lines if line.startswith("c"))


@pytest.mark.parametrize("writer", [benches.energy_deck, benches.standby_deck])
def test_periphery_stays_whole_on_its_supply(writer):
    print(f"checking the column periphery of {writer.__name__}")
    lines = [line for line in writer() if line.startswith("x")]
    periphery = [line for line in lines if line.endswith(" edeon_io")]
    assert len(periphery) == plan.BITS
    assert all(line.split()[-3:-1] == ["io_vdd", "0"] for line in periphery)
    for child in ("edeon_write_driver", "edeon_sense_amp", "edeon_dout"):
        assert not any(line.endswith(f" {child}") for line in lines)


@pytest.mark.parametrize("name", ["core_unknown_block.spice", "core_continued.spice", "front_tiny.json"])
def test_an_unreadable_core_fails(name):
    print(f"reading {name}, which must fail")
    with pytest.raises(SystemExit):
        benches.core_lines(CASES / name)


def test_timer_pull_ups_are_grouped_by_the_net_they_drive():
    print("grouping the pull-ups of a small timer by net")
    nets = benches.timer_nets(CASES / "timer_tiny.spice")
    assert nets == {"trip": ["xtripp"], "sae": ["xsaep1"], "done": ["xdonep1"]}


def test_a_pull_up_that_drives_nothing_fails():
    print("grouping a timer with a dangling pull-up, which must fail")
    with pytest.raises(SystemExit):
        benches.timer_nets(CASES / "timer_dangling.spice")


def test_the_real_timer_splits_its_outputs():
    print("grouping the pull-ups of cells/edeon_timer.spice")
    nets = benches.timer_nets()
    for net in ["sae", "pre_b", "wl_en", "isolate", "we_en0", "we_en1", "write_go", "done", "trip"]:
        assert net in nets


def test_power_up_state_holds_the_words_read():
    print("checking the power-up state of the words read")
    lines = benches.energy_state()
    assert len(lines) == plan.WORDS * plan.BITS
    set_bits = sum(bin(data).count("1") for _, data in benches.ENERGY_WORDS)
    assert sum(line.endswith("qb)=0") for line in lines) == set_bits
    assert ".ic v(xunit.xdata15_qb)=0" in lines
    assert ".ic v(xcolumn0.xdata15.q)=0" in lines
    assert ".ic v(xcolumn1.xdata15.qb)=0" in lines
    assert not any(plan.CORE in line for line in lines)


def test_every_read_after_the_first_moves_all_outputs():
    print("checking that the reads in the energy window move every output")
    words = benches.ENERGY_WORDS
    for (_, before), (_, after) in zip(words[benches.ENERGY_FIRST_READ - 1:], words[benches.ENERGY_FIRST_READ:]):
        assert before ^ after == 0xFFFF


def test_energy_is_taken_over_whole_cycles_of_reads():
    print("checking the energy window and the sum of the blocks")
    lines = benches.energy_deck()
    reads = len(benches.ENERGY_WORDS) - benches.ENERGY_FIRST_READ
    windows = {re.search(r"from=(\S+)n to=(\S+)n", line).groups() for line in lines if " integ " in line}
    start, stop = plan.edge_ns(benches.ENERGY_FIRST_READ), plan.edge_ns(len(benches.ENERGY_WORDS))
    assert windows == {(f"{start:.3f}", f"{stop:.3f}")}
    assert stop - start == pytest.approx(reads * plan.PERIOD_NS)
    total = next(line for line in lines if line.startswith(".meas tran read_energy_pj"))
    for block in ["front", "array", "decoder", "io", "timer", "clock"]:
        assert f"energy_{block}_pj" in total
        assert f".meas tran energy_{block}_pj param='-charge_{block}*vdd/{reads}*1e12'" in lines
    assert ".meas tran timer_net_sae_pj param='(charge_timer_xsaep)*vdd/3*1e12'" in lines
