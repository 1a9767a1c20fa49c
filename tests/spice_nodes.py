"""Hierarchical node names in SPICE netlists"""

import re
from pathlib import Path

PROBE = re.compile(r"\bv\(\s*([^()\s,]+)\s*(?:,\s*([^()\s]+)\s*)?\)", re.IGNORECASE)


class NodeError(Exception):
    """A node name that the netlist does not hold."""


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().split("\n"):
        line = re.sub(r"(\s\$\s.*|;.*)$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def words_of(line):
    """Node and model words of an element line, without parameters."""
    return [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if "=" not in word and word != "params:"]


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.nets = set(ports)
        self.instances = {}

    def add(self, line):
        words = words_of(line)
        name = words[0]
        if name[0] == "x":
            nodes, model = words[1:-1], words[-1]
            self.instances[name] = model
        elif name[0] in "rcl":
            nodes = words[1:3]
        elif name[0] in "mvi":
            nodes = words[1:5] if name[0] == "m" else words[1:3]
        else:
            nodes = words[1:3]
        self.nets.update(nodes)


def read_subcircuits(text, found=None):
    """Every .subckt of a netlist text, by lower-case name; later files do not replace earlier ones."""
    found = {} if found is None else found
    current = None
    for line in logical_lines(text):
        first = line.split()[0]
        if first == ".subckt":
            words = words_of(line)
            current = Subcircuit(words[1], words[2:])
        elif first == ".ends":
            if current is None:
                raise NodeError(".ends without .subckt")
            found.setdefault(current.name, current)
            current = None
        elif current is not None and not first.startswith("."):
            current.add(line)
    if current is not None:
        raise NodeError(f".subckt {current.name} has no .ends")
    return found


def top_level(text):
    """The deck's own instances and nets, outside every .subckt and .control block."""
    top = Subcircuit("deck", [])
    inside, control = 0, False
    for line in logical_lines(text):
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif first == ".subckt":
            inside += 1
        elif first == ".ends":
            inside -= 1
        elif not control and not inside and not first.startswith("."):
            top.add(line)
    return top


def probed_nodes(text):
    """Nodes that a deck saves, writes out or initialises with v(...)."""
    nodes = []
    for line in logical_lines(text):
        first = line.split()[0]
        if first in (".save", ".ic", "wrdata", "save"):
            for match in PROBE.finditer(line):
                nodes += [node for node in match.groups() if node]
    if not nodes:
        raise NodeError("the deck saves and initialises no node")
    return list(dict.fromkeys(nodes))


def resolve(path, top, subcircuits):
    """Walk a dotted node name down the instances; raise NodeError where it leaves the netlist."""
    parts = path.lower().split(".")
    here, trail = top, []
    for part in parts[:-1]:
        model = here.instances.get(part)
        if model is None:
            raise NodeError(f"{path}: {here.name} has no instance {part}")
        if model not in subcircuits:
            raise NodeError(f"{path}: {'.'.join(trail + [part])} is a {model}, which has no subcircuit here")
        here, trail = subcircuits[model], trail + [part]
    if parts[-1] not in here.nets:
        raise NodeError(f"{path}: {here.name} has no node {parts[-1]}")


def missing_nodes(deck_text, netlist_paths):
    """The probed nodes of a deck that the netlists do not hold, with the reason for each."""
    subcircuits = {}
    for path in netlist_paths:
        path = Path(path)
        if not path.is_file():
            raise NodeError(f"{path} is missing")
        read_subcircuits(path.read_text(), subcircuits)
    top = top_level(deck_text)
    missing = []
    for node in probed_nodes(deck_text):
        try:
            resolve(node, top, subcircuits)
        except NodeError as error:
            missing.append(str(error))
    return missing
