#!/usr/bin/env python3
"""Yosys JSON to a SPICE subcircuit of kit standard cells"""

import argparse
import json
import os
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
SUPPLY_NETS = ("vdd", "vss")
IDENTIFIER = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
LINE_WIDTH = 78


class MappingError(Exception):
    pass


def report(message):
    print(f"front_netlist: {message}", flush=True)


def read_kit(path):
    """Return the pin order and the device count of every .subckt in the kit SPICE file."""
    if not os.path.isfile(path):
        raise MappingError(f"kit SPICE file not found: {path}")
    pins = {}
    devices = {}
    current = None
    inside = None
    with open(path) as handle:
        for line in handle:
            # Join continuation lines to the .subckt line
            if current and line.startswith("+"):
                pins[current].extend(line[1:].split())
                continue
            current = None
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = inside = fields[1]
                pins[current] = [f for f in fields[2:] if "=" not in f]
                devices[current] = 0
            elif fields and fields[0].lower() == ".ends":
                inside = None
            elif inside and fields and fields[0][0].lower() in "xmdcr":
                devices[inside] += 1
    if not pins:
        raise MappingError(f"no .subckt found in {path}")
    return pins, devices


def bit_indices(entry, width):
    """Return the bus index of each bit, in the order Yosys lists them."""
    offset = entry.get("offset", 0)
    if entry.get("upto", 0):
        return [offset + width - 1 - k for k in range(width)]
    return [offset + k for k in range(width)]


def read_module(path):
    if not os.path.isfile(path):
        raise MappingError(f"Yosys JSON not found: {path}")
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MappingError(f"{path} is not valid JSON: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise MappingError(f"{path} has no modules table")

    # Pick the top module
    tops = [name for name, module in design["modules"].items()
            if int(str(module.get("attributes", {}).get("top", "0")), 2)]
    if len(tops) != 1:
        raise MappingError(f"expected one top module in {path}, found {len(tops)}")
    module = design["modules"][tops[0]]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise MappingError(f"module {tops[0]} has no {key} table")
    return tops[0], module


def name_nets(module):
    """Name every net: port bits first, then visible internal names."""
    names = {}
    taken = set(SUPPLY_NETS)
    port_order = []
    directions = {}

    # Name the ports in declaration order, buses ascending
    for port, entry in module["ports"].items():
        if not IDENTIFIER.match(port):
            raise MappingError(f"port name {port!r} is not a SPICE identifier")
        bits = entry.get("bits")
        if not isinstance(bits, list) or not bits:
            raise MappingError(f"port {port} has no bits")
        direction = entry.get("direction")
        if direction not in ("input", "output"):
            raise MappingError(f"port {port} has direction {direction!r}")
        indices = bit_indices(entry, len(bits))
        for index, bit in sorted(zip(indices, bits)):
            if not isinstance(bit, int):
                raise MappingError(f"port {port} bit {index} is the constant {bit!r}")
            net = port if len(bits) == 1 else f"{port}{index}"
            if bit in names:
                raise MappingError(f"port bits {names[bit]} and {net} share one net;"
                                   " a buffer is needed between them")
            if net.lower() in taken:
                raise MappingError(f"port bit name {net} is already taken")
            names[bit] = net
            taken.add(net.lower())
            port_order.append(net)
            directions[bit] = direction

    # Name the internal nets from visible names where they are unique
    for netname, entry in module["netnames"].items():
        bits = entry.get("bits", [])
        if entry.get("hide_name", 1) or not IDENTIFIER.match(netname):
            continue
        indices = bit_indices(entry, len(bits))
        for index, bit in zip(indices, bits):
            if not isinstance(bit, int) or bit in names:
                continue
            net = netname if len(bits) == 1 else f"{netname}{index}"
            if net.lower() in taken:
                continue
            names[bit] = net
            taken.add(net.lower())
    return names, port_order, directions


def unique_name(base, names):
    """Return base, or base with a suffix, that no net is named yet."""
    taken = {name.lower() for name in names.values()} | set(SUPPLY_NETS)
    name = base
    suffix = 1
    while name.lower() in taken:
        name = f"{base}_{suffix}"
        suffix += 1
    return name


def order_ports(port_order, directions, names, reference_path):
    """Return the port bits in the order of the reference module, checking that they match."""
    _, reference = read_module(reference_path)
    reference_names, reference_order, reference_directions = name_nets(reference)
    reference_direction = {reference_names[bit]: direction
                           for bit, direction in reference_directions.items()}
    own_direction = {names[bit]: direction for bit, direction in directions.items()}
    if sorted(reference_order) != sorted(port_order):
        extra = sorted(set(port_order) - set(reference_order))
        missing = sorted(set(reference_order) - set(port_order))
        raise MappingError(f"ports differ from {reference_path}: extra {extra}, missing {missing}")
    for net in reference_order:
        if own_direction[net] != reference_direction[net]:
            raise MappingError(f"port {net} is an {own_direction[net]} here and an"
                               f" {reference_direction[net]} in {reference_path}")
    return list(reference_order)


def read_layout_cells(path):
    """Return {master: count} of the COMPONENTS of a DEF file."""
    if not os.path.isfile(path):
        raise MappingError(f"layout DEF not found: {path}")
    counts = {}
    inside = False
    with open(path, errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["COMPONENTS"]:
                inside = True
            elif fields[:2] == ["END", "COMPONENTS"]:
                inside = False
            elif inside and len(fields) >= 3 and fields[0] == "-":
                counts[fields[2]] = counts.get(fields[2], 0) + 1
    if not counts:
        raise MappingError(f"{path} has no COMPONENTS")
    return counts


def left_out_cells(layout_counts, netlist_counts, kit_devices, path):
    """Return {master: count} of the layout cells missing from the netlist; each must hold no devices."""
    for master in sorted(netlist_counts):
        if master not in layout_counts:
            raise MappingError(f"netlist cell {master} is not in the layout {path}")
    left_out = {}
    for master, count in sorted(layout_counts.items()):
        listed = netlist_counts.get(master, 0)
        if listed == count:
            continue
        if listed:
            raise MappingError(f"{path} has {count} {master}, the netlist {listed}")
        if master not in kit_devices:
            raise MappingError(f"layout cell {master} is not a kit cell")
        if kit_devices[master]:
            raise MappingError(f"layout cell {master} holds {kit_devices[master]} devices"
                               " but is missing from the netlist")
        left_out[master] = count
    return left_out


def map_cells(module, kit_pins, names, directions):
    """Return one (instance, pins, cell type) entry for each cell."""
    instances = []
    drivers = {bit for bit, direction in directions.items() if direction == "input"}
    loads = {bit for bit, direction in directions.items() if direction == "output"}

    for number, (cell, entry) in enumerate(module["cells"].items(), start=1):
        kind = entry.get("type", "")
        if kind not in kit_pins:
            raise MappingError(f"cell {cell} has type {kind!r}, which is not a kit cell")
        connections = entry.get("connections", {})
        pin_directions = entry.get("port_directions", {})
        pins = []
        for pin in kit_pins[kind]:
            # Tie the supply pins to the rails
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise MappingError(f"cell {cell} connects supply pin {pin}")
                pins.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                raise MappingError(f"cell {cell} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise MappingError(f"cell {cell} pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise MappingError(f"cell {cell} pin {pin} is tied to the constant"
                                   f" {bit!r}; map it to a tie cell")
            if bit not in names:
                names[bit] = unique_name(f"net{bit}", names)
            pins.append(names[bit])
            if pin_directions.get(pin) == "output":
                if bit in drivers:
                    raise MappingError(f"net {names[bit]} has more than one driver")
                drivers.add(bit)
            else:
                loads.add(bit)
        extra = set(connections) - set(kit_pins[kind])
        if extra:
            raise MappingError(f"cell {cell} ({kind}) has pins {sorted(extra)}"
                               " that the kit cell lacks")
        instances.append((f"X{number}", pins, kind))

    # Check that every load has a driver
    undriven = sorted(names[bit] for bit in loads - drivers)
    if undriven:
        raise MappingError(f"nets with no driver: {' '.join(undriven)}")
    return instances


def wrap(words):
    """Return SPICE lines no wider than LINE_WIDTH, continued with '+'."""
    lines = []
    current = ""
    for word in words:
        if current and len(current) + 1 + len(word) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def wrap_comment(text):
    """Return comment lines no wider than LINE_WIDTH, without their '* '."""
    lines = []
    current = ""
    for word in text.split():
        if current and len(current) + 1 + len(word) > LINE_WIDTH - 2:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def write_netlist(path, source, top, port_order, instances, notes=()):
    lines = [
        f"* {top} standard-cell netlist",
        f"* Generated by flow/front_netlist.py from {source}; do not edit.",
        "* Supplies: kit VPWR and VPB on vdd, VGND and VNB on vss.",
    ]
    lines += [f"* {note}" for note in notes]
    lines += [""]
    lines += wrap([".subckt", top] + port_order + list(SUPPLY_NETS))
    for instance, pins, kind in instances:
        lines += wrap([instance] + pins + [kind])
    lines += [f".ends {top}", ""]

    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--kit", default=None, help="kit standard-cell SPICE file")
    parser.add_argument("--port-order", default=None,
                        help="Yosys JSON whose top module gives the port order")
    parser.add_argument("--layout", default=None,
                        help="routed DEF; its cells that hold no devices may be left out")
    arguments = parser.parse_args()

    kit = arguments.kit
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            report("error: PDK_ROOT is not set and no --kit was given")
            return 1
        kit = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    try:
        # Read the kit pin orders
        report(f"reading kit cells from {kit}")
        kit_pins, kit_devices = read_kit(kit)
        report(f"{len(kit_pins)} kit subcircuits")

        # Read the synthesised module
        report(f"reading {arguments.json}")
        top, module = read_module(arguments.json)
        names, port_order, directions = name_nets(module)
        report(f"module {top}: {len(port_order)} port bits, {len(module['cells'])} cells")

        # Put the ports in the order of the reference module
        if arguments.port_order:
            report(f"ordering the ports as in {arguments.port_order}")
            port_order = order_ports(port_order, directions, names, arguments.port_order)

        # Map the cells and write the subcircuit
        instances = map_cells(module, kit_pins, names, directions)
        if not instances:
            raise MappingError(f"module {top} has no cells")
        counts = {}
        for _, _, kind in instances:
            counts[kind] = counts.get(kind, 0) + 1
        for kind in sorted(counts):
            report(f"  {counts[kind]:3d} {kind}")
        source = arguments.json
        design_file = module.get("attributes", {}).get("src", "").split(":")[0]
        if design_file:
            source = f"{source} (Yosys, {design_file})"

        # Check the layout's other cells: only those with no devices may be left out
        notes = []
        if arguments.layout:
            report(f"comparing with the layout {arguments.layout}")
            left_out = left_out_cells(read_layout_cells(arguments.layout), counts,
                                      kit_devices, arguments.layout)
            words = [f"{count} {master}" for master, count in left_out.items()]
            for word in words:
                report(f"  left out, no devices: {word}")
            notes.append(f"Routed cells of {arguments.layout}.")
            notes += wrap_comment("Left out, since they hold no devices: "
                                  + (", ".join(words) if words else "none") + ".")
            decaps = sorted(master for master in counts if "decap" in master)
            notes.append("Decap cells kept: " + (", ".join(decaps) if decaps
                                                 else "none; the layout has none."))
        write_netlist(arguments.spice, source, top, port_order, instances, notes)
        report(f"wrote {arguments.spice}")
    except MappingError as error:
        report(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
