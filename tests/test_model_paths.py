"""Read path decks of the timing model"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import model_paths
import spice_nodes

EXTRACTED = ROOT / "build" / "extracted" / "edeon_unit.spice"
HEADER, NETLIST = "header.spice", "cells.spice"


def estimated_load(cell, name):
    """The estimated wire load in fF of the capacitor name in cells/cell.spice."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^{name} \S+ \S+ \{{([0-9.]+)f\*wire_scale\}}", text)
    assert match, f"{cell} has no capacitor {name}"
    return float(match[1])


def schematics():
    return sorted(path for path in (ROOT / "cells").glob("*.spice") if path.name != "edeon_unit.spice")


def test_cell_pitch_is_the_drawn_cell():
    width, height = model_paths.cell_pitch_um()
    print(f"cell {width} x {height} um")
    assert (width, height) == pytest.approx((5.53, 1.55), abs=0.005)


@pytest.mark.parametrize("load, cell, capacitor", [
    ("bitline", "edeon_column", "Cwire_bl"),
    ("wordline", "edeon_decoder", "Cwl0"),
    ("predecoded", "edeon_decoder", "Cpa0"),
    ("pre_b", "edeon_core", "cpre_b"),
    ("sae", "edeon_core", "csae"),
    ("we_en", "edeon_core", "cwe_en"),
    ("wl_en", "edeon_core", "cwl_en"),
    ("done", "edeon_core", "cdone"),
])
def test_loads_at_16x16_are_the_macro_estimates(load, cell, capacitor):
    """The macro rounds its estimates; wl_en is rounded up from 4.64 to 5 fF."""
    ours, theirs = model_paths.wire_loads(16, 16)[load], estimated_load(cell, capacitor)
    print(f"{load}: {ours:.3f} fF here, {theirs} fF in {cell}")
    assert ours == pytest.approx(theirs, abs=0.4)


def test_loads_follow_the_array():
    small, large = model_paths.wire_loads(4, 4), model_paths.wire_loads(8, 8)
    for load in ("bitline", "predecoded", "wl_en"):
        assert large[load] == pytest.approx(2 * small[load])
    for load in ("sae", "we_en"):
        assert large[load] == pytest.approx(2 * small[load])
    for load in ("wordline", "pre_b"):
        assert large[load] == pytest.approx(small[load] * 9 / 5)
    assert large["done"] == small["done"]


@pytest.mark.parametrize("size", [4, 8])
def test_path_holds_the_array_of_its_size(size):
    text = "\n".join(model_paths.path_deck(size, HEADER, NETLIST))
    def count(pattern):
        return len(re.findall(pattern, text, re.MULTILINE))
    assert count(r"^xdata\d+ bl0 blb0 wl\d+ vdd 0 edeon_bitcell$") == size
    assert count(rf"^xcell\d+ bl\d+ blb\d+ wl{size - 1} vdd 0 edeon_bitcell$") == size - 1
    assert count(r"^xreplica\d+ rbl rblb rwl vdd 0 edeon_replica_cell$") == model_paths.REPLICA_ON_RWL
    assert count(r"^xreplica\d+ rbl rblb 0 vdd 0 edeon_replica_cell$") == size - model_paths.REPLICA_ON_RWL
    assert count(r"^xdriver\d+ .* edeon_wordline_driver$") == size
    assert count(r"^xio\d+ .* edeon_io$") == size
    assert count(r"^xtimer .* edeon_timer$") == 1
    assert count(r"^xfront .* edeon_front$") == 1


@pytest.mark.parametrize("size", [4, 8, 16])
def test_path_nodes_exist(size):
    deck = "\n".join(model_paths.path_deck(size, HEADER, NETLIST))
    print(f"checking {len(spice_nodes.probed_nodes(deck))} nodes of the {size}x{size} path")
    assert spice_nodes.missing_nodes(deck, schematics()) == []


def test_macro_nodes_exist():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make extracted writes it from the drawn unit")
    deck = "\n".join(model_paths.macro_deck(HEADER, NETLIST))
    print(f"checking {len(spice_nodes.probed_nodes(deck))} nodes of the macro read")
    assert spice_nodes.missing_nodes(deck, [EXTRACTED, *schematics()]) == []


def test_macro_holds_its_word():
    text = "\n".join(model_paths.macro_deck(HEADER, NETLIST))
    assert len(re.findall(r"^\.ic v\(\S+\.xdata15[._]qb\)=0$", text, re.MULTILINE)) == 16
    assert len(re.findall(r"^\.ic v\(\S+\.xdata\d+[._]qb\)=0$", text, re.MULTILINE)) == 16


@pytest.mark.parametrize("size", [2, 6, 32])
def test_other_sizes_are_refused(size):
    with pytest.raises(model_paths.PathError):
        model_paths.path_deck(size, HEADER, NETLIST)
