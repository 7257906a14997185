# ============================================================================
# test_encoder_spice.py        tests of the encoder netlist writer
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import encoder_spice  # noqa: E402

KIT = {
    "sky130_fd_sc_hd__dfrtn_1": ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__clkbuf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__tapvpwrvgnd_1": ["VGND", "VPWR"],
}


def design(cells):
    ports = {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "therm": {"direction": "input", "bits": [4, 5, 6, 7, 8, 9, 10]},
        "code": {"direction": "output", "bits": [11, 12, 13]},
        "pd": {"direction": "input", "bits": [14]},
    }
    return {"modules": {"atrex_encoder": {"ports": ports, "cells": cells}}}


def test_pins_follow_the_kit_order():
    cells = {"a": {"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"Q": [11], "D": [4], "CLK_N": [2], "RESET_B": [3]}},
             "b": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [14], "Y": [20]}}}
    text = encoder_spice.subcircuit(design(cells), KIT)
    assert "x0 CLK T1 RST_N VSS VSS VDD VDD D0 sky130_fd_sc_hd__dfrtn_1" in text
    assert "x1 PD VSS VSS VDD VDD n20 sky130_fd_sc_hd__inv_1" in text
    assert ".subckt atrex_encoder CLK RST_N PD T7 T6 T5 T4 T3 T2 T1 D2 D1 D0 VDD VSS" in text


def test_inner_nets_and_constants():
    cells = {"b": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [20]}}}
    assert "x0 VDD VSS VSS VDD VDD n20 sky130_fd_sc_hd__inv_1" in encoder_spice.subcircuit(design(cells), KIT)


def test_clock_leaves_are_named():
    # registers a and c share the leaf of net 30, b has a leaf of its own
    cells = {
        "tree1": {"type": "sky130_fd_sc_hd__clkbuf_1", "connections": {"A": [2], "X": [30]}},
        "tree2": {"type": "sky130_fd_sc_hd__clkbuf_1", "connections": {"A": [2], "X": [31]}},
        "a": {"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"Q": [20], "D": [4], "CLK_N": [30], "RESET_B": [3]}},
        "b": {"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"Q": [21], "D": [5], "CLK_N": [31], "RESET_B": [3]}},
        "c": {"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"Q": [22], "D": [6], "CLK_N": [30], "RESET_B": [3]}},
    }
    text = encoder_spice.subcircuit(design(cells), KIT)
    assert "x0 CLK_LEAF1 T1 RST_N VSS VSS VDD VDD n20 sky130_fd_sc_hd__dfrtn_1" in text
    assert "x1 CLK_LEAF2 T2 RST_N VSS VSS VDD VDD n21 sky130_fd_sc_hd__dfrtn_1" in text
    assert "x2 CLK_LEAF1 T3 RST_N VSS VSS VDD VDD n22 sky130_fd_sc_hd__dfrtn_1" in text
    assert "x3 CLK VSS VSS VDD VDD CLK_LEAF1 sky130_fd_sc_hd__clkbuf_1" in text


def test_register_on_the_pin_keeps_clk():
    cells = {"a": {"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"Q": [20], "D": [4], "CLK_N": [2], "RESET_B": [3]}}}
    text = encoder_spice.subcircuit(design(cells), KIT)
    assert "CLK_LEAF" not in text


def test_dummy_load_and_empty_cells():
    cells = {
        "load": {"type": "sky130_fd_sc_hd__clkbuf_1", "connections": {"A": [2]}},
        "tap": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}},
    }
    text = encoder_spice.subcircuit(design(cells), KIT, empty={"sky130_fd_sc_hd__tapvpwrvgnd_1"})
    assert "x0 CLK VSS VSS VDD VDD open0_x sky130_fd_sc_hd__clkbuf_1" in text
    assert "tapvpwrvgnd" not in text


def test_kit_cells_count_devices():
    text = """
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB
+ VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
    cells = encoder_spice.kit_cells(text)
    assert cells["sky130_fd_sc_hd__fill_1"] == (["VGND", "VNB", "VPB", "VPWR"], 0)
    assert cells["sky130_fd_sc_hd__inv_1"] == (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], 2)


def test_unknown_cell_fails():
    cells = {"a": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {}}}
    with pytest.raises(encoder_spice.NetlistError, match="not in the kit"):
        encoder_spice.subcircuit(design(cells), KIT)


def test_open_input_fails():
    cells = {"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [11]}}}
    with pytest.raises(encoder_spice.NetlistError, match="not connected"):
        encoder_spice.subcircuit(design(cells), KIT)


def test_undefined_value_fails():
    cells = {"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["x"], "Y": [11]}}}
    with pytest.raises(encoder_spice.NetlistError, match="undefined"):
        encoder_spice.subcircuit(design(cells), KIT)


def test_missing_port_fails():
    netlist = design({})
    del netlist["modules"]["atrex_encoder"]["ports"]["pd"]
    with pytest.raises(encoder_spice.NetlistError, match="no port pd"):
        encoder_spice.subcircuit(netlist, KIT)


def test_missing_module_and_empty_netlist_fail():
    with pytest.raises(encoder_spice.NetlistError, match="no module"):
        encoder_spice.subcircuit({"modules": {}}, KIT)
    with pytest.raises(encoder_spice.NetlistError, match="no cell"):
        encoder_spice.subcircuit(design({}), KIT)


def test_garbled_file_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text("{ not json")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert encoder_spice.main(["encoder_spice", str(broken), str(kit), str(tmp_path / "out.spice")]) == 1
