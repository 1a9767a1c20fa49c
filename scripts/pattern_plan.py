"""Pattern bench plan"""

PERIOD_NS = 10.0
FIRST_EDGE_NS = 20.0
RESET_RELEASE_NS = 5.0
SAMPLE_AFTER_NS = 9.0
CHECKERBOARD = (0xAAAA, 0x5555)
WORDS = 16
BITS = 16
BYTES = 2
FULL_MASK = (1 << BYTES) - 1


def checkerboard(address, inverse=False):
    """The checkerboard word at an address, or its inverse."""
    value = CHECKERBOARD[address % 2]
    return value ^ 0xFFFF if inverse else value


def full():
    """Write the checkerboard, read each word and write its inverse going up, then read down.

    Reading before each inverse write catches words that alias one another.
    """
    operations = [("write", address, checkerboard(address)) for address in range(WORDS)]
    for address in range(WORDS):
        operations.append(("read", address, checkerboard(address)))
        operations.append(("write", address, checkerboard(address, inverse=True)))
    for address in reversed(range(WORDS)):
        operations.append(("read", address, checkerboard(address, inverse=True)))
    return operations


def short():
    """A few cycles for quick runs while designing."""
    return [
        ("write", 0, 0xAAAA),
        ("write", 15, 0x5555),
        ("read", 0, 0xAAAA),
        ("read", 15, 0x5555),
        ("write", 15, 0xAAAA),
        ("read", 15, 0xAAAA),
    ]


SEQUENCES = {"full": full, "short": short}

# Byte write
# The two words start as each other's inverse, set by the power-up state.
BYTE_WORDS = {5: 0x0000, 10: 0xFFFF}


def byte_write():
    """Write each byte alone, then both, over two words; each write flips every cell it enables.

    The masked byte's din is the inverse of what it holds, and a write of the
    other byte stands between each single-byte write and its read. A write that
    reaches the masked byte is therefore seen on the read wherever it is the
    second of the pair, so the pairs run in both orders. Over the two words each
    byte is written 0 and 1 under each of its masks. Each read moves all 16 outputs.
    """
    first, second = BYTE_WORDS
    return [
        ("write", first, 0xFFFF, 0b01),
        ("write", second, 0x0000, 0b10),
        ("write", first, 0xFF00, 0b10),
        ("write", second, 0xFF00, 0b01),
        ("read", first, 0xFFFF),
        ("read", second, 0x0000),
        ("write", first, 0x0000, 0b11),
        ("write", second, 0xFFFF, 0b11),
        ("read", second, 0xFFFF),
        ("read", first, 0x0000),
    ]


def operations(name):
    """The operations of a named sequence."""
    if name not in SEQUENCES:
        raise SystemExit(f"unknown sequence {name!r}; choose from {', '.join(SEQUENCES)}")
    return SEQUENCES[name]()


def write_mask(operation):
    """The byte mask of a write: its fourth field, or every byte."""
    mask = operation[3] if len(operation) > 3 else FULL_MASK
    if not 0 <= mask <= FULL_MASK:
        raise ValueError(f"write mask {mask!r} is not {BYTES} bits")
    return mask


def byte_bits(mask):
    """The data bits that a write mask enables."""
    bits = 0
    for byte in range(BYTES):
        if mask >> byte & 1:
            bits |= 0xFF << 8 * byte
    return bits


def masked_write(word, data, mask):
    """A stored word after a write of data under a byte mask."""
    bits = byte_bits(mask)
    return (word & ~bits | data & bits) & (1 << BITS) - 1


def edge_ns(index):
    """Rising clock edge that starts operation index."""
    return FIRST_EDGE_NS + PERIOD_NS * index


def energy_reads(sequence):
    """Indices of the trailing run of reads, over which read energy is taken."""
    indices = []
    for index in reversed(range(len(sequence))):
        if sequence[index][0] != "read":
            break
        indices.insert(0, index)
    return indices


def expected_outputs(sequence):
    """The value dout must hold at the end of each operation: reads change it, writes hold it."""
    value, expected = 0, []
    for operation in sequence:
        kind, data = operation[0], operation[2]
        if kind == "read":
            value = data
        expected.append(value)
    return expected


# Probes
# The drawn unit and column periphery are simulated as flat extracted
# subcircuits, in which the node q of cell xdata0 is named xdata0_q. signoff
# renames such nodes only where a deck instantiates the drawn cell itself, not
# inside edeon_core.
CORE = "xdut.xcore"
UNIT = f"{CORE}.xunit"
UNIT_NODE = UNIT + ".xdata{word}_{node}"
COLUMN_NODE = CORE + ".xcolumn{column}.xdata{word}.{node}"
SENSE_NODE = CORE + ".xio15.xsense_{node}"


def probes():
    """Node voltages and supply currents that the pattern bench saves, by short name."""
    nodes = {"clk": "clk"}
    nodes.update({f"dout{bit}": f"dout{bit}" for bit in range(BITS)})
    nodes.update({f"wl{word}": f"{CORE}.wl{word}" for word in range(WORDS)})
    for name in ("rwl", "pre_b", "we_en0", "we_en1", "sae", "isolate", "rbl", "bl15", "blb15"):
        nodes[name] = f"{CORE}.{name}"
    for word in range(WORDS):
        nodes[f"q{word}"] = UNIT_NODE.format(word=word, node="q")
        nodes[f"qb{word}"] = UNIT_NODE.format(word=word, node="qb")
    # Amplifier inputs of bit 15, behind the isolation
    nodes["sense_input_one"] = SENSE_NODE.format(node="input_one")
    nodes["sense_input_zero"] = SENSE_NODE.format(node="input_zero")
    vectors = {name: f"v({node})" for name, node in nodes.items()}
    vectors["supply_current"] = "i(vsupply)"
    vectors["clock_current"] = "i(vclock)"
    return vectors


def cell_nodes():
    """Storage node q of every data cell, for the power-up state."""
    nodes = [COLUMN_NODE.format(column=column, word=word, node="q") for column in range(15) for word in range(WORDS)]
    return nodes + [UNIT_NODE.format(word=word, node="q") for word in range(WORDS)]
