import pytest

from sairamp.gates import read_pin_orders, write_subckt

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "code": {"direction": "output", "bits": [4, 5]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def test_pins_follow_kit_order(tmp_path):
    kit = tmp_path / "cells.spice"
    kit.write_text(KIT)
    cells = {
        "a": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [6]}},
        "b": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [6], "CLK": [2], "RESET_B": [3], "Q": [4]}},
        "c": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}},
    }
    text = write_subckt(netlist(cells), "top", read_pin_orders(kit), "gates")
    assert text.splitlines() == [
        ".subckt gates vdd vss clk rst_n code0 code1",
        "X0 n6 code0 vdd vss sg13g2_inv_1",
        "X1 code0 clk n6 rst_n vdd vss sg13g2_dfrbpq_1",
        "X2 code1 code0 vdd vss sg13g2_inv_1",
        ".ends gates",
    ]


def test_rejects_constants_and_unknown_cells(tmp_path):
    kit = tmp_path / "cells.spice"
    kit.write_text(KIT)
    orders = read_pin_orders(kit)
    with pytest.raises(ValueError, match="constant"):
        write_subckt(netlist({"a": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [4]}}}),
                     "top", orders, "gates")
    with pytest.raises(ValueError, match="not in the kit"):
        write_subckt(netlist({"a": {"type": "sg13g2_nand9_1", "connections": {"A": [2], "Y": [4]}}}),
                     "top", orders, "gates")
    with pytest.raises(ValueError, match="unconnected"):
        write_subckt(netlist({"a": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}), "top", orders, "gates")


def test_rejects_shared_port_nets():
    ports = {"a": {"direction": "output", "bits": [4]}, "b": {"direction": "output", "bits": [4]}}
    with pytest.raises(ValueError, match="share one net"):
        write_subckt(netlist({}, ports), "top", {}, "gates")


def test_rejects_empty_kit(tmp_path):
    kit = tmp_path / "cells.spice"
    kit.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        read_pin_orders(kit)
