"""Nodes that the macro decks save and initialise"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import make_benches
import spice_nodes

CASES = ROOT / "tests" / "cases"
EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("edeon_unit", "edeon_io")]
DRAWN = {path.name for path in EXTRACTED}
TINY_DECK = """Tiny deck
xdut in out vdd 0 top
vsupply vdd 0 1.8
.ic v(xdut.xleft.mid)=0 v(xdut.xright.xhalf_q)=0
.save v(out) v(xdut.xleft.a, xdut.xright.b)
.end
"""


def netlists():
    """The files that the signoff run simulates: the extracted unit and periphery first, then the schematics."""
    for path in EXTRACTED:
        if not path.is_file():
            pytest.fail(f"{path} is missing; make extracted writes it from the drawn cell")
    schematics = sorted(path for path in (ROOT / "cells").glob("*.spice") if path.name not in DRAWN)
    return [*EXTRACTED, *schematics]


# Known answers on a small hierarchy

def test_tiny_deck_resolves():
    assert spice_nodes.missing_nodes(TINY_DECK, [CASES / "nodes_tiny.spice"]) == []


def test_tiny_deck_catches_wrong_names():
    deck = TINY_DECK.replace("xdut.xright.xhalf_q", "xdut.xright.xhalf.q").replace("v(out)", "v(xdut.xmiddle.a)")
    missing = spice_nodes.missing_nodes(deck, [CASES / "nodes_tiny.spice"])
    print("missing:", missing)
    assert len(missing) == 2
    assert any("no instance xhalf" in line for line in missing)
    assert any("no instance xmiddle" in line for line in missing)


def test_node_inside_a_device_fails():
    deck = TINY_DECK.replace("xdut.xleft.mid", "xdut.xleft.xone.d")
    missing = spice_nodes.missing_nodes(deck, [CASES / "nodes_tiny.spice"])
    assert len(missing) == 1 and "sky130_fd_pr__nfet_01v8" in missing[0]


def test_missing_netlist_fails():
    with pytest.raises(spice_nodes.NodeError):
        spice_nodes.missing_nodes(TINY_DECK, [CASES / "no_such_netlist.spice"])


def test_garbled_netlist_fails():
    with pytest.raises(spice_nodes.NodeError):
        spice_nodes.read_subcircuits(".subckt open a b\nR1 a b 1k\n")


def test_deck_without_probes_fails():
    with pytest.raises(spice_nodes.NodeError):
        spice_nodes.probed_nodes("Empty deck\nvsupply vdd 0 1.8\n.end\n")


# Generated macro decks against the simulated netlist

@pytest.mark.parametrize("sequence", ["short", "full"])
def test_pattern_nodes_exist(sequence):
    deck = "\n".join(make_benches.pattern_deck(sequence))
    print(f"checking {len(spice_nodes.probed_nodes(deck))} nodes of the {sequence} pattern deck")
    assert spice_nodes.missing_nodes(deck, netlists()) == []


@pytest.mark.parametrize("writer", [make_benches.byte_write_deck, make_benches.standby_deck, make_benches.reset_read_deck,
                                    make_benches.energy_deck])
def test_other_macro_nodes_exist(writer):
    deck = "\n".join(writer())
    print(f"checking {len(spice_nodes.probed_nodes(deck))} nodes of {writer.__name__}")
    assert spice_nodes.missing_nodes(deck, netlists()) == []


def test_schematic_unit_names_are_refused():
    deck = "\n".join(make_benches.pattern_deck("short")).replace("xunit.xdata0_q", "xunit.xdata0.q")
    missing = spice_nodes.missing_nodes(deck, netlists())
    print("missing:", missing[:2])
    assert missing and all("xunit.xdata0.q" in line for line in missing)


@pytest.mark.parametrize("writer", [lambda: make_benches.pattern_deck("full"), make_benches.byte_write_deck],
                         ids=["pattern", "byte_write"])
def test_periphery_nodes_are_in_the_extracted_slice(writer):
    deck = "\n".join(writer())
    inside = [node for node in spice_nodes.probed_nodes(deck) if ".xio" in node]
    print("nodes inside edeon_io:", inside)
    assert inside
    assert spice_nodes.missing_nodes(deck, netlists()) == []
    slice_netlist = spice_nodes.read_subcircuits(EXTRACTED[1].read_text())
    assert "edeon_io" in slice_netlist
    for node in inside:
        assert node.split(".")[-1] in slice_netlist["edeon_io"].nets


def test_schematic_periphery_names_are_refused():
    deck = "\n".join(make_benches.pattern_deck("short")).replace("xio15.xsense_input_one", "xio15.xsense.input_one")
    missing = spice_nodes.missing_nodes(deck, netlists())
    print("missing:", missing)
    assert missing and all("xio15.xsense.input_one" in line for line in missing)
