"""The co-simulated controller lists its bridge nodes in the order of the Verilog top's ports."""
import json
import re

import pytest

from scripts import cosim_netlist

KIT = """* one cell
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X n VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
"""

PORTS = {"CLK": {"direction": "input", "bits": [2]},
         "COMP": {"direction": "input", "bits": [3]},
         "COUNT": {"direction": "output", "bits": [4, 5]},
         "DONE": {"direction": "output", "bits": [6]}}


def write(tmp_path, ports=PORTS, kit=KIT):
    (tmp_path / "d.json").write_text(json.dumps({"modules": {"top": {"ports": ports, "cells": {}, "netnames": {}}}}))
    (tmp_path / "kit.spice").write_text(kit)
    print("writing the co-simulated netlist of a two-input controller")
    cosim_netlist.main([str(tmp_path / "d.json"), "top", str(tmp_path / "kit.spice"),
                        "-o", str(tmp_path / "o.sp"), "--verilog", str(tmp_path / "o.v")])
    return (tmp_path / "o.sp").read_text(), (tmp_path / "o.v").read_text()


def test_bridges_follow_declaration_order(tmp_path):
    spice, _ = write(tmp_path)
    assert ".subckt top CLK COMP COUNT0 COUNT1 DONE VDD VSS" in spice
    assert "alogic [d_CLK d_COMP] [d_COUNT0 d_COUNT1 d_DONE] ctrl_logic" in spice


def test_verilog_ports_in_the_same_order(tmp_path):
    _, verilog = write(tmp_path)
    declared = re.findall(r"^\s+(input|output)\s+(\w+)", verilog, re.M)
    assert declared == [("input", "CLK"), ("input", "COMP"), ("output", "COUNT0"), ("output", "COUNT1"),
                        ("output", "DONE")]
    assert "`timescale 1ns / 1ps" in verilog


def test_bus_bits_join_msb_first(tmp_path):
    # COUNT0 is bit 0, so it stands last in the concatenation
    _, verilog = write(tmp_path)
    assert ".COUNT({COUNT1, COUNT0})" in verilog


def test_each_output_through_a_kit_buffer(tmp_path):
    spice, _ = write(tmp_path)
    assert "xdrv_COUNT1 b_COUNT1 VSS VSS VDD VDD COUNT1 ja_sky130_fd_sc_hd__buf_2" in spice
    assert spice.count("ja_sky130_fd_sc_hd__buf_2\n") == 4
    assert "ad=" in spice.split(".ends ja_sky130_fd_sc_hd__buf_2")[0]


def test_inout_port_fails(tmp_path):
    ports = dict(PORTS, PAD={"direction": "inout", "bits": [7]})
    with pytest.raises(ValueError, match="inout"):
        write(tmp_path, ports)


def test_missing_driver_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="buf_2"):
        write(tmp_path, kit=KIT.replace("buf_2", "buf_1"))
