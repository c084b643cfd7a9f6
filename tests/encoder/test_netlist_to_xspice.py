import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "rtl"))
SPEC = importlib.util.spec_from_file_location("netlist_to_xspice", ROOT / "rtl" / "netlist_to_xspice.py")
netlist_to_xspice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist_to_xspice)
NetlistError = netlist_to_xspice.NetlistError

CELLS = """\
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB
+ VPWR Q
.ends
"""

LIBERTY = """\
library ("cells") {
    cell ("sky130_fd_sc_hd__a21oi_1") {
        pin ("A1") { capacitance : 0.0023; direction : "input"; }
        pin ("A2") { capacitance : 0.0024; direction : "input"; }
        pin ("B1") { capacitance : 0.0021; direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () { related_pin : "A1"; }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") { capacitance : 0.0017; direction : "input"; }
        pin ("D") { capacitance : 0.0019; direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
}
"""

NETLIST = """\
module block(clk, a, y);
  input clk;
  input [2:0] a;
  output y;
  wire _0_;
  sky130_fd_sc_hd__a21oi_1 _1_ (
    .A1(a[0]),
    .A2(a[1]),
    .B1(a[2]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(y)
  );
endmodule
"""


@pytest.fixture
def parts(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    cell_ports = netlist_to_xspice.read_cell_ports(path)
    name, ports, instances = netlist_to_xspice.read_module(NETLIST, cell_ports)
    liberty = netlist_to_xspice.read_liberty(LIBERTY, {cell for _, _, cell in instances})
    return name, ports, instances, liberty, cell_ports


# FUNCTIONS
def test_table_runs_from_all_inputs_low_with_the_first_input_as_bit_zero():
    assert netlist_to_xspice.truth_table("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"]) == "11100000"
    assert netlist_to_xspice.truth_table("(A&!B)", ["A", "B"]) == "0100"
    assert netlist_to_xspice.truth_table("(A&!B)", ["B", "A"]) == "0010"


def test_operators_bind_in_the_liberty_order():
    assert netlist_to_xspice.truth_table("A|B&C", ["A", "B", "C"]) == "01010111"
    assert netlist_to_xspice.truth_table("A^B&C", ["A", "B", "C"]) == "00000110"
    assert netlist_to_xspice.truth_table("(A|B)&C", ["A", "B", "C"]) == "00000111"
    assert netlist_to_xspice.truth_table("A'", ["A"]) == "10"


@pytest.mark.parametrize("function", ["(A&B", "A&", "A$B", "A B)"])
def test_garbled_function_fails(function):
    with pytest.raises(NetlistError):
        netlist_to_xspice.truth_table(function, ["A", "B"])


def test_function_of_a_pin_that_is_no_input_fails():
    with pytest.raises(NetlistError, match="C"):
        netlist_to_xspice.truth_table("A&C", ["A", "B"])


# LIBERTY
def test_liberty_gives_inputs_output_and_flip_flop(parts):
    _, _, _, liberty, _ = parts
    gate = liberty["sky130_fd_sc_hd__a21oi_1"]
    assert gate["inputs"] == {"A1": 0.0023, "A2": 0.0024, "B1": 0.0021}
    assert gate["output"] == "Y" and gate["flip_flop"] is None
    flop = liberty["sky130_fd_sc_hd__dfxtp_1"]
    assert flop["flip_flop"] == {"state": "IQ", "clock": "CLK", "next": "D"}
    assert flop["output"] == "Q"


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="nand2"):
        netlist_to_xspice.read_liberty(LIBERTY, {"sky130_fd_sc_hd__nand2_1"})


def test_flip_flop_with_a_clear_is_refused():
    text = LIBERTY.replace('clocked_on : "CLK";', 'clear : "!RESET_B"; clocked_on : "CLK";')
    with pytest.raises(NetlistError, match="clear"):
        netlist_to_xspice.read_liberty(text, {"sky130_fd_sc_hd__dfxtp_1"})


def test_unclosed_group_fails():
    with pytest.raises(NetlistError):
        netlist_to_xspice.read_liberty(LIBERTY[:-4], {"sky130_fd_sc_hd__dfxtp_1"})


# WRITER
def test_writer_bridges_ports_and_loads_inputs_with_their_pins(parts):
    text = netlist_to_xspice.write_xspice(*parts, "block.v", "test")
    lines = text.splitlines()
    assert ".subckt block clk a0 a1 a2 y vddd vssd" in lines
    assert "abridge_in [clk a0 a1 a2] [clk_logic a0_logic a1_logic a2_logic] block_input" in lines
    assert "abridge_out [y_logic] [y] block_output" in lines
    assert "cclk_pins clk vssd 1.7f" in lines
    assert "ca2_pins a2 vssd 2.1f" in lines
    assert "a_1_ [a0_logic a1_logic a2_logic] _0_ sky130_fd_sc_hd__a21oi_1_logic" in lines
    assert any('sky130_fd_sc_hd__a21oi_1_logic d_lut' in line and '"11100000"' in line for line in lines)


def test_flip_flop_is_a_master_and_a_slave_on_the_clock(parts):
    lines = netlist_to_xspice.write_xspice(*parts, "block.v", "test").splitlines()
    assert "a_2__master [_0_ clk_logic _2__master] _2__master sesfla_logic_master" in lines
    assert "a_2__slave [y_logic clk_logic _2__master] y_logic sesfla_logic_slave" in lines


@pytest.mark.parametrize("data, clock, held, expected", [
    (0, 0, 0, 0), (1, 0, 0, 1), (0, 0, 1, 0), (1, 0, 1, 1),
    (0, 1, 0, 0), (1, 1, 0, 0), (0, 1, 1, 1), (1, 1, 1, 1),
])
def test_master_follows_data_while_the_clock_is_low_and_holds_while_high(data, clock, held, expected):
    assert netlist_to_xspice.MASTER_TABLE[data + 2 * clock + 4 * held] == str(expected)


@pytest.mark.parametrize("output, clock, master, expected", [
    (0, 0, 1, 0), (1, 0, 0, 1), (0, 1, 1, 1), (1, 1, 0, 0),
])
def test_slave_holds_while_the_clock_is_low_and_follows_the_master_while_high(output, clock, master, expected):
    assert netlist_to_xspice.SLAVE_TABLE[output + 2 * clock + 4 * master] == str(expected)


# CLOCK GATE
GATE_CELLS = CELLS + """\
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
.ends
"""

GATE_LIBERTY = LIBERTY.rstrip()[:-1] + """\
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") { clock_gate_clock_pin : "true"; capacitance : 0.0042; direction : "input"; }
        pin ("GATE") { clock_gate_enable_pin : "true"; capacitance : 0.0018; direction : "input"; }
        pin ("GCLK") {
            clock_gate_out_pin : "true";
            direction : "output";
            state_function : "(CLK*M0)";
        }
        statetable ("CLK GATE","M0") { table : "L L : - : L,L H : - : H,H - : - : N"; }
    }
}
"""

GATE_NETLIST = """\
module block(clk, enable, d, y);
  input clk;
  input enable;
  input d;
  output y;
  wire gated;
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK(clk),
    .GATE(enable),
    .GCLK(gated)
  );
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(gated),
    .D(d),
    .Q(y)
  );
endmodule
"""


@pytest.fixture
def gate_parts(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(GATE_CELLS)
    cell_ports = netlist_to_xspice.read_cell_ports(path)
    name, ports, instances = netlist_to_xspice.read_module(GATE_NETLIST, cell_ports)
    liberty = netlist_to_xspice.read_liberty(GATE_LIBERTY, {cell for _, _, cell in instances})
    return name, ports, instances, liberty, cell_ports


def test_liberty_gives_the_clock_gate_its_clock_and_enable(gate_parts):
    liberty = gate_parts[3]
    gate = liberty["sky130_fd_sc_hd__dlclkp_1"]
    assert gate["clock_gate"] == {"clock": "CLK", "enable": "GATE"}
    assert gate["output"] == "GCLK" and gate["flip_flop"] is None


def test_clock_gate_is_a_latch_open_while_the_clock_is_low_and_an_and(gate_parts):
    lines = netlist_to_xspice.write_xspice(*gate_parts, "block.v", "test").splitlines()
    assert "agate_latch [enable_logic clk_logic gate_latch] gate_latch sesfla_logic_master" in lines
    assert "agate_and [clk_logic gate_latch] gated sesfla_logic_clock_gate" in lines
    assert "a_1__master [d_logic gated _1__master] _1__master sesfla_logic_master" in lines
    assert any(line.startswith(".model sesfla_logic_clock_gate d_lut") and '"0001"' in line for line in lines)
    assert "cclk_pins clk vssd 4.2f" in lines


@pytest.mark.parametrize("clock, latch, expected", [(0, 0, 0), (1, 0, 0), (0, 1, 0), (1, 1, 1)])
def test_gated_clock_is_high_only_with_the_clock_and_the_latch(clock, latch, expected):
    assert netlist_to_xspice.CLOCK_GATE_AND_TABLE[clock + 2 * latch] == str(expected)


def test_view_without_a_clock_gate_has_no_clock_gate_model(parts):
    text = netlist_to_xspice.write_xspice(*parts, "block.v", "test")
    assert "sesfla_logic_clock_gate" not in text


@pytest.mark.parametrize("change", [
    ('"latch_posedge"', '"latch_negedge"'),
    ('clock_gate_enable_pin : "true"; ', ""),
], ids=["other kind", "no enable pin"])
def test_clock_gate_that_the_writer_cannot_model_fails(change):
    with pytest.raises(NetlistError):
        netlist_to_xspice.read_liberty(GATE_LIBERTY.replace(*change), {"sky130_fd_sc_hd__dlclkp_1"})


# BRIDGE CARDS
def test_bridges_of_many_ports_are_split_into_cards_of_at_most_64():
    sources = [f"p{k}" for k in range(130)]
    lines = netlist_to_xspice.bridges("abridge_in", sources, [f"{port}_logic" for port in sources], "m")
    assert [line.split()[0] for line in lines] == ["abridge_in", "abridge_in_64", "abridge_in_128"]
    assert lines[1].startswith("abridge_in_64 [p64 p65 ") and lines[1].endswith("p127_logic] m")
    assert lines[2] == "abridge_in_128 [p128 p129] [p128_logic p129_logic] m"


def test_few_ports_keep_one_bridge_card():
    assert netlist_to_xspice.bridges("abridge_out", ["a"], ["b"], "m") == ["abridge_out [a] [b] m"]
