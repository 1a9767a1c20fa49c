"""Clock gating of the routed edeon_front netlist"""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import front_netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMITTED = os.path.join(ROOT, "cells", "edeon_front.spice")
BUILT = os.path.join(ROOT, "build", "front", "edeon_front.spice")
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
GATE = re.compile(r"^dlclkp_\d+$")
GATED = {f"din_q{bit}" for bit in range(16)} | {"wmask_q0", "wmask_q1"}
REGISTER = re.compile(r"^(dfrtp|dfrbp|dfstp|dfsbp|dfbbp|dfxtp|dfxbp|edfxtp|sdf\w*|df\w*)_\d+$")
BUFFER = re.compile(r"^(clkbuf|buf|clkdlybuf\w*|dlygate\w*)_\d+$")


def kit_pins():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    pins, _ = front_netlist.read_kit(os.path.join(root, KIT))
    return pins


def read_instances(path):
    """Return [(name, cell, {pin: net})] of the kit cells in a netlist."""
    pins = kit_pins()
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
    instances = []
    for line in lines:
        fields = line.split()
        if not fields[0].upper().startswith("X"):
            continue
        cell = fields[-1]
        assert cell in pins, f"{cell} is not a kit cell"
        assert len(fields) - 2 == len(pins[cell]), f"{fields[0]}: pin count of {cell}"
        instances.append((fields[0], cell[len(PREFIX):], dict(zip(pins[cell], fields[1:-1]))))
    return instances


def clock_nets(instances, start):
    """Return the nets reached from start through buffers."""
    reached = {start}
    grown = True
    while grown:
        grown = False
        for _, cell, connections in instances:
            if BUFFER.match(cell) and connections.get("A") in reached:
                if connections["X"] not in reached:
                    reached.add(connections["X"])
                    grown = True
    return reached


def check_gating(path):
    print(f"checking the clock gating of {os.path.relpath(path, ROOT)}")
    instances = read_instances(path)

    # Find the one kit clock gate, clocked by clk
    gates = [entry for entry in instances if GATE.match(entry[1])]
    assert len(gates) == 1, f"expected one clock gate, found {len(gates)}"
    name, cell, gate = gates[0]
    assert gate["CLK"] in clock_nets(instances, "clk"), f"{name} is not clocked by clk"
    gated = clock_nets(instances, gate["GCLK"])
    print(f"  gate {name} ({cell}), gated clock {sorted(gated)}")

    # Sort the registers by the net that clocks them
    registers = [entry for entry in instances if REGISTER.match(entry[1])]
    assert len(registers) == 24, f"expected 24 registers, found {len(registers)}"
    behind_gate = {entry[2]["Q"] for entry in registers if entry[2]["CLK"] in gated}
    ungated = {entry[2]["Q"] for entry in registers
               if entry[2]["CLK"] in clock_nets(instances, "clk")}
    print(f"  behind the gate: {sorted(behind_gate)}")
    print(f"  on clk: {sorted(ungated)}")
    assert behind_gate == GATED
    assert ungated == {"acc_q", "we_q", "addr_q0", "addr_q1", "addr_q2", "addr_q3"}


def test_committed_netlist_gates_din_and_wmask():
    check_gating(COMMITTED)


def test_built_netlist_gates_din_and_wmask():
    if not os.path.isfile(BUILT):
        pytest.skip("no built netlist; make front builds it")
    check_gating(BUILT)


def write_case(tmp_path, lines):
    path = tmp_path / "front.spice"
    path.write_text("\n".join(["* test case", ".subckt edeon_front clk vdd vss"] + lines
                               + [".ends edeon_front", ""]))
    return path


def flops(clock_of_bit, others="clk", clock_of_mask=lambda bit: "gclk"):
    lines = []
    for bit in range(16):
        lines.append(f"Xd{bit} {clock_of_bit(bit)} d{bit} rst_n vss vss vdd vdd din_q{bit}"
                     " sky130_fd_sc_hd__dfrtp_1")
    for bit in range(2):
        lines.append(f"Xm{bit} {clock_of_mask(bit)} m{bit} rst_n vss vss vdd vdd wmask_q{bit}"
                     " sky130_fd_sc_hd__dfrtp_1")
    for output in ("acc_q", "we_q", "addr_q0", "addr_q1", "addr_q2", "addr_q3"):
        lines.append(f"X{output} {others} d_{output} rst_n vss vss vdd vdd {output}"
                     " sky130_fd_sc_hd__dfrtp_1")
    return lines


def test_case_with_buffered_gate_passes(tmp_path):
    # The gate drives two buffers, each with eight registers
    lines = ["Xgate clk write vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1",
             "Xb0 gclk vss vss vdd vdd gclk0 sky130_fd_sc_hd__clkbuf_4",
             "Xb1 gclk vss vss vdd vdd gclk1 sky130_fd_sc_hd__clkbuf_4"]
    check_gating(write_case(tmp_path, lines + flops(lambda bit: f"gclk{bit // 8}",
                                                     clock_of_mask=lambda bit: f"gclk{bit}")))


def test_case_with_din_register_on_clk_fails(tmp_path):
    # din_q5 left on the free-running clock
    lines = ["Xgate clk write vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1"]
    path = write_case(tmp_path, lines + flops(lambda bit: "clk" if bit == 5 else "gclk"))
    with pytest.raises(AssertionError):
        check_gating(path)


def test_case_with_wmask_register_on_clk_fails(tmp_path):
    # wmask_q1 clocked on every read
    lines = ["Xgate clk write vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1"]
    path = write_case(tmp_path, lines + flops(lambda bit: "gclk",
                                              clock_of_mask=lambda bit: "clk" if bit else "gclk"))
    with pytest.raises(AssertionError):
        check_gating(path)


def test_case_without_wmask_registers_fails(tmp_path):
    # The mask left out of the registers
    lines = ["Xgate clk write vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1"]
    path = write_case(tmp_path, lines + [line for line in flops(lambda bit: "gclk")
                                         if "wmask_q" not in line])
    with pytest.raises(AssertionError, match="expected 24 registers"):
        check_gating(path)


def test_case_with_ungated_register_behind_gate_fails(tmp_path):
    # acc_q and the others clocked only on writes
    lines = ["Xgate clk write vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1"]
    path = write_case(tmp_path, lines + flops(lambda bit: "gclk", others="gclk"))
    with pytest.raises(AssertionError):
        check_gating(path)


def test_case_without_gate_fails(tmp_path):
    # The stock synthesis: every register on clk
    path = write_case(tmp_path, flops(lambda bit: "clk"))
    with pytest.raises(AssertionError):
        check_gating(path)
