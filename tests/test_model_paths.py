"""Read path decks of the timing model"""

import itertools
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import model_paths
import spice_nodes

EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("edeon_unit", "edeon_io")]
HEADER, NETLIST = "header.spice", "cells.spice"
SHAPES = [(4, 4), (8, 8), (16, 16), (32, 32), (64, 64), (64, 16)]

# Predecoders of each size: 2-to-4, 3-to-8
PREDECODER_COUNTS = {4: (1, 0), 8: (2, 0), 16: (2, 0), 32: (1, 1), 64: (0, 2)}


def estimated_load(cell, name):
    """The estimated wire load in fF of the capacitor name in cells/cell.spice."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^{name} \S+ \S+ \{{([0-9.]+)f\*wire_scale\}}", text)
    assert match, f"{cell} has no capacitor {name}"
    return float(match[1])


def schematics():
    return sorted(path for path in (ROOT / "cells").glob("*.spice") if path.name != "edeon_unit.spice")


def simulated():
    """The extracted unit and periphery, then the schematics of the other cells."""
    for path in EXTRACTED:
        if not path.is_file():
            pytest.fail(f"{path} is missing; make extracted writes it from the drawn cell")
    return [*EXTRACTED, *(path for path in schematics() if path.name != "edeon_io.spice")]


def test_cell_pitch_is_the_drawn_cell():
    width, height = model_paths.cell_pitch_um()
    print(f"cell {width} x {height} um")
    assert (width, height) == pytest.approx((5.53, 1.55), abs=0.005)


@pytest.mark.parametrize("load, cell, capacitor", [
    ("bitline", "edeon_column", "Cwire_bl"),
    ("wordline", "edeon_decoder", "Cwl0"),
    ("predecoded", "edeon_decoder", "Cpa0"),
    ("pre_b", "edeon_core", "cpre_b"),
    ("wl_en", "edeon_core", "cwl_en"),
    ("done", "edeon_core", "cdone"),
])
def test_loads_at_16x16_are_the_macro_estimates(load, cell, capacitor):
    """The macro rounds its estimates; wl_en is rounded up from 4.64 to 5 fF."""
    ours, theirs = model_paths.wire_loads(16, 16)[load], estimated_load(cell, capacitor)
    print(f"{load}: {ours:.3f} fF here, {theirs} fF in {cell}")
    assert ours == pytest.approx(theirs, abs=0.4)


@pytest.mark.parametrize("rows, columns", [(4, 4), (16, 16), (64, 64)])
def test_slice_wires_get_no_estimate(rows, columns):
    """The extracted edeon_io carries sae, isolate and the write enables, in the macro as on the paths."""
    text = deck_text(rows, columns)
    for net in ("sae", "isolate", "we_en0", "we_en1"):
        assert not re.search(rf"(?im)^c\S* {net} ", text), f"the {rows}x{columns} path has an estimate on {net}"
        assert not re.search(rf"(?im)^c\S* {net} ", (ROOT / "cells" / "edeon_core.spice").read_text())
    assert not re.search(r'(?m)^\.include .*/cells/edeon_io\.spice"$', text)
    assert set(model_paths.wire_loads(rows, columns)).isdisjoint({"sae", "isolate", "we_en"})


def test_loads_follow_the_array():
    small, large = model_paths.wire_loads(4, 4), model_paths.wire_loads(8, 8)
    for load in ("bitline", "predecoded", "wl_en"):
        assert large[load] == pytest.approx(2 * small[load])
    for load in ("wordline", "pre_b"):
        assert large[load] == pytest.approx(small[load] * 9 / 5)
    assert large["done"] == small["done"]


def test_loads_follow_rows_and_columns_apart():
    square, tall = model_paths.wire_loads(16, 16), model_paths.wire_loads(64, 16)
    for load in ("bitline", "predecoded", "wl_en"):
        assert tall[load] == pytest.approx(4 * square[load])
    for load in ("wordline", "pre_b", "done"):
        assert tall[load] == pytest.approx(square[load])


def deck_text(rows, columns):
    return "\n".join(model_paths.path_deck(rows, columns, HEADER, NETLIST))


def decoder_text(rows):
    return "\n".join(model_paths.decoder_deck(rows, HEADER, NETLIST))


def counter(text):
    def count(pattern):
        return len(re.findall(pattern, text, re.MULTILINE))
    return count


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_path_holds_the_array_of_its_size(rows, columns):
    count = counter(deck_text(rows, columns))
    bits = rows.bit_length() - 1
    print(f"{rows}x{columns}: {bits} address bits")
    assert count(r"^xdata\d+ bl0 blb0 wl\d+ vdd 0 edeon_bitcell$") == rows
    assert count(rf"^xcell\d+ bl\d+ blb\d+ wl{rows - 1} vdd 0 edeon_bitcell$") == columns - 1
    assert count(r"^x\w+ .* edeon_bitcell$") == rows + columns - 1
    assert count(r"^xreplica\d+ rbl rblb rwl vdd 0 edeon_replica_cell$") == model_paths.REPLICA_ON_RWL
    assert count(r"^xreplica\d+ rbl rblb 0 vdd 0 edeon_replica_cell$") == rows - model_paths.REPLICA_ON_RWL
    assert count(r"^xdriver\d+ .* edeon_wordline_driver$") == rows
    assert count(r"^xdriver_replica wl_en rwl vdd 0 edeon_replica_driver$") == 1
    assert count(r"^x\w+ .* edeon_precharge$") == columns
    assert count(r"^xreplica_precharge rbl pre_b vdd 0 edeon_replica_precharge$") == 1
    assert count(r"^xio\d+ .* edeon_io$") == columns
    assert count(r"^cload\d+ dout\d+ 0 10f$") == columns
    assert count(r"^xtimer .* edeon_timer$") == 1
    assert count(r"^xfront .* edeon_front$") == 1
    assert (count(r"^xpredecoder_\w+ .* edeon_predecoder$"), count(r"^xpredecoder_\w+ .* edeon_predecoder3$")) == \
        PREDECODER_COUNTS[rows]
    assert count(r"^xaddress_register\d+ clk addr\d+ rst_n 0 0 vdd vdd addr_q\d+ sky130_fd_sc_hd__dfrtp_1$") == \
        max(0, bits - 4)
    assert count(r"^xbuffer_addr\d+ ") == max(4, bits)
    assert count(r"^xio\d+ bl\d+ blb\d+ 0 ") == max(0, columns - 16)
    assert count(r"^xio\d+ bl\d+ blb\d+ din_q\d+ ") == min(columns, 16)


@pytest.mark.parametrize("rows", [4, 8, 16, 32, 64])
def test_decoder_deck_holds_the_address_path(rows):
    count = counter(decoder_text(rows))
    bits = rows.bit_length() - 1
    assert count(r"^xaddress_register\d+ clk addr\d+ rst_n 0 0 vdd vdd addr_q\d+ sky130_fd_sc_hd__dfrtp_1$") == bits
    assert count(r"^xclock_buffer .* sky130_fd_sc_hd__clkbuf_4$") == 1
    assert count(r"^xbuffer_wl_en wl_en_source .* wl_en sky130_fd_sc_hd__buf_2$") == 1
    assert count(r"^vwl_en wl_en_source 0 pwl\(0 \{vdd\}\)$") == 1
    assert count(r"^xdriver\d+ .* edeon_wordline_driver$") == rows
    assert count(r"^cwl\d+ wl\d+ 0 ") == rows
    assert (count(r"^xpredecoder_\w+ .* edeon_predecoder$"), count(r"^xpredecoder_\w+ .* edeon_predecoder3$")) == \
        PREDECODER_COUNTS[rows]
    assert count(r"^x\w+ .* edeon_(bitcell|io|timer|front)$") == 0


# Switch-level logic of the predecoders

def devices(cell):
    """Channel devices of cells/cell.spice: (kind, drain, gate, source)."""
    found = []
    for line in spice_nodes.logical_lines((ROOT / "cells" / f"{cell}.spice").read_text()):
        words = spice_nodes.words_of(line)
        if words[0].startswith("x") and words[-1].startswith("sky130_fd_pr__"):
            kind = "n" if "nfet" in words[-1] else "p"
            found.append((kind, words[1], words[2], words[3]))
    assert found, f"{cell} has no devices"
    return found


def evaluate(cell, inputs):
    """Node levels of a static CMOS cell for input levels, from conducting paths to vdd and vss."""
    channel = devices(cell)
    levels = {"vdd": 1, "vss": 0, **inputs}
    nodes = sorted({node for _, drain, _, source in channel for node in (drain, source)} - set(levels))
    for _ in range(len(channel)):
        changed = False
        for node in nodes:
            reach, frontier = {node}, [node]
            while frontier:
                here = frontier.pop()
                for kind, drain, gate, source in channel:
                    if levels.get(gate) != (1 if kind == "n" else 0) or here not in (drain, source):
                        continue
                    other = source if here == drain else drain
                    if other not in reach:
                        reach.add(other)
                        if other not in ("vdd", "vss"):
                            frontier.append(other)
            assert not {"vdd", "vss"} <= reach, f"{cell}: {node} shorts vdd to vss for {inputs}"
            level = 1 if "vdd" in reach else 0 if "vss" in reach else None
            if level is not None and levels.get(node) != level:
                levels[node], changed = level, True
        if not changed:
            break
    return levels


@pytest.mark.parametrize("cell, inputs, outputs", [("edeon_predecoder", 2, 4), ("edeon_predecoder3", 3, 8)])
def test_predecoder_raises_one_line(cell, inputs, outputs):
    for address in range(2 ** inputs):
        levels = evaluate(cell, {f"a{bit}": address >> bit & 1 for bit in range(inputs)})
        high = [line for line in range(outputs) if levels.get(f"p{line}") == 1]
        low = [line for line in range(outputs) if levels.get(f"p{line}") == 0]
        print(f"{cell} address {address}: line {high} high")
        assert high == [address] and len(low) == outputs - 1


def truth_table(cell, inputs):
    """The raised output lines of cell for each combination of its input levels."""
    table = {}
    for levels in itertools.product((0, 1), repeat=inputs):
        nodes = evaluate(cell, {f"a{bit}": level for bit, level in enumerate(levels)})
        table[levels] = [line for line in range(8) if nodes.get(f"p{line}") == 1]
    return table


TABLES = {}


def selected_words(text, address):
    """Words whose driver sees both its predecoded lines high while the registers hold address."""
    for cell, inputs in (("edeon_predecoder", 2), ("edeon_predecoder3", 3)):
        if cell not in TABLES:
            TABLES[cell] = truth_table(cell, inputs)
    high = {"vdd"}
    for match in re.finditer(r"^xpredecoder_\w+ (.*) vdd 0 (edeon_predecoder3?)$", text, re.MULTILINE):
        nets, cell = match[1].split(), match[2]
        count = 3 if cell == "edeon_predecoder3" else 2
        levels = []
        for net in nets[:count]:
            bit = re.fullmatch(r"addr_q(\d+)", net)
            assert bit or net == "0", f"predecoder input {net} is neither a register nor vss"
            levels.append(address >> int(bit[1]) & 1 if bit else 0)
        high.update(nets[count + line] for line in TABLES[cell][tuple(levels)])
    words = []
    for match in re.finditer(r"^xdriver(\d+) (\S+) (\S+) wl_en wl(\d+) vdd 0 edeon_wordline_driver$", text, re.MULTILINE):
        assert match[1] == match[4], f"driver {match[1]} drives wl{match[4]}"
        if match[2] in high and match[3] in high:
            words.append(int(match[1]))
    return words


@pytest.mark.parametrize("rows", [4, 8, 16, 32, 64])
@pytest.mark.parametrize("kind", ["path", "decoder"])
def test_every_address_opens_one_row(kind, rows):
    """Two rows open together where the selects do not tell two words apart."""
    text = deck_text(rows, rows) if kind == "path" else decoder_text(rows)
    bits = rows.bit_length() - 1
    registers = {int(bit) for bit in re.findall(r"\baddr_q(\d+)\b", text)}
    assert registers == set(range(max(bits, 4) if kind == "path" else bits))
    print(f"{kind} of {rows} rows: {2 ** bits} addresses")
    for address in range(2 ** bits):
        assert selected_words(text, address) == [address], f"address {address}"


def test_selects_that_repeat_are_caught():
    text = deck_text(64, 64).replace("xdriver9 pa1 pb1 ", "xdriver9 pa1 pb0 ")
    assert selected_words(text, 1) == [1, 9]
    assert selected_words(text, 9) == []


# Probes

@pytest.mark.parametrize("rows, columns", SHAPES)
def test_path_probes_name_every_output(rows, columns):
    probes = model_paths.path_probes(rows, columns)
    assert [name for name in probes if name.startswith("dout")] == [f"dout{column}" for column in range(columns)]
    assert probes["select_b"] == f"v(xdriver{rows - 1}.select_b)"
    assert probes["replica_select_b"] == "v(xdriver_replica.select_b)"
    assert probes["wordline"] == f"v(wl{rows - 1})"
    assert probes["trip"] == "v(xtimer.trip)"
    assert ("predecoded_high" in probes) == (rows > 4)
    for name in ("clk", "wl_en", "rwl", "rbl", "sae", "done", "pre_b", "acc_q", "predecoded_low"):
        assert probes[name]


@pytest.mark.parametrize("rows, low, high", [(4, "pa3", None), (8, "pa3", "pb1"), (16, "pa3", "pb3"), (32, "pa3", "pb7"),
                                             (64, "pa7", "pb7")])
def test_probes_take_the_lines_of_the_last_word(rows, low, high):
    for probes in (model_paths.path_probes(rows, 16), model_paths.decoder_probes(rows)):
        assert probes["predecoded_low"] == f"v({low})"
        assert probes.get("predecoded_high") == (f"v({high})" if high else None)
    assert list(model_paths.decoder_probes(rows))[:2] == ["clk", "select_b"]


def test_schematics_hold_the_new_predecoder():
    assert ROOT / "cells" / "edeon_predecoder3.spice" in schematics()


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_path_nodes_exist(rows, columns):
    deck = deck_text(rows, columns)
    print(f"checking {len(spice_nodes.probed_nodes(deck))} nodes of the {rows}x{columns} path")
    assert spice_nodes.missing_nodes(deck, simulated()) == []


@pytest.mark.parametrize("rows", [4, 8, 16, 32, 64])
def test_decoder_nodes_exist(rows):
    deck = decoder_text(rows)
    print(f"checking {len(spice_nodes.probed_nodes(deck))} nodes of the {rows}-row decoder")
    assert spice_nodes.missing_nodes(deck, schematics()) == []


def test_cells_of_the_decks_are_on_the_model_bench():
    config = tomllib.loads((ROOT / "signoff" / "edeon.toml").read_text())
    library = set(config["library"]["cells"]) | {cell["name"] for cell in config["cell"]}
    bench = set(next(bench for bench in config["bench"] if bench["name"] == "model")["cell"])
    used = set()
    for text in (deck_text(64, 64), deck_text(32, 32), decoder_text(8)):
        used |= set(re.findall(r"^x\S+ .* (edeon_\w+)$", text, re.MULTILINE))
    leaves = used - set(model_paths.PATH_LEVELS)
    print("leaf blocks:", sorted(leaves))
    assert leaves <= library
    assert leaves <= bench


def test_macro_nodes_exist():
    deck = "\n".join(model_paths.macro_deck(HEADER, NETLIST))
    print(f"checking {len(spice_nodes.probed_nodes(deck))} nodes of the macro read")
    assert spice_nodes.missing_nodes(deck, simulated()) == []
    assert not re.search(r'(?m)^\.include .*/cells/edeon_(io|unit)\.spice"$', deck)


def test_macro_holds_its_word():
    text = "\n".join(model_paths.macro_deck(HEADER, NETLIST))
    assert len(re.findall(r"^\.ic v\(\S+\.xdata15[._]qb\)=0$", text, re.MULTILINE)) == 16
    assert len(re.findall(r"^\.ic v\(\S+\.xdata\d+[._]qb\)=0$", text, re.MULTILINE)) == 16


@pytest.mark.parametrize("rows, columns", [(2, 4), (6, 8), (128, 16), (16, 2), (16, 48), (16, 128), (0, 16), (-4, 16),
                                           (16.0, 16), (True, 16)])
def test_other_sizes_are_refused(rows, columns):
    with pytest.raises(model_paths.PathError):
        model_paths.path_deck(rows, columns, HEADER, NETLIST)
    with pytest.raises(model_paths.PathError):
        model_paths.path_probes(rows, columns)


@pytest.mark.parametrize("rows", [2, 12, 128, 0])
def test_other_decoders_are_refused(rows):
    with pytest.raises(model_paths.PathError):
        model_paths.decoder_deck(rows, HEADER, NETLIST)
    with pytest.raises(model_paths.PathError):
        model_paths.decoder_probes(rows)
