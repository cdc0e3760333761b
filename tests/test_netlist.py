"""Mapped netlist tests."""

import json

import pytest

from kevco import netlist

KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": [3, 4]}},
        "cells": cells}}}


def test_ports_follow_the_kit_order_by_name():
    cells = {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [5]}},
             "b": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [5], "CLK": [2], "RESET_B": [2], "Q": [3]}},
             "c": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [4]}}}
    text = netlist.to_spice(design(cells), "top", netlist.cell_ports(KIT))
    lines = text.splitlines()
    assert ".subckt top CLK Q1 Q0 VDD VSS" in lines
    assert "x0_inv_1 n5 CLK VDD VSS sg13g2_inv_1" in lines
    assert "x1_dfrbpq_1 Q0 CLK n5 CLK VDD VSS sg13g2_dfrbpq_1" in lines
    assert "x2_inv_1 Q1 Q0 VDD VSS sg13g2_inv_1" in lines


@pytest.mark.parametrize("cell, problem", [
    ({"type": "sg13g2_nokit_1", "connections": {"A": [2]}}, "does not have"),
    ({"type": "sg13g2_inv_1", "connections": {"A": [2]}}, "has ports"),
    ({"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [3]}}, "constant"),
])
def test_bad_cells_are_refused(cell, problem):
    with pytest.raises(netlist.NetlistError, match=problem):
        netlist.to_spice(design({"a": cell}), "top", netlist.cell_ports(KIT))


def test_two_outputs_of_one_driver_are_tied():
    module = design({"a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}})
    module["modules"]["top"]["ports"]["q"]["bits"] = [3]
    module["modules"]["top"]["ports"]["p"] = {"direction": "output", "bits": [3]}
    lines = netlist.to_spice(module, "top", netlist.cell_ports(KIT)).splitlines()
    assert ".subckt top CLK Q P VDD VSS" in lines
    assert "x0_inv_1 Q CLK VDD VSS sg13g2_inv_1" in lines
    assert "v_p P Q 0" in lines


def hierarchical(top_cells=None):
    """A top of two module instances: a gated inverter and an always-on flip-flop."""
    inverter = {"ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
                "cells": {"i": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}}
    holder = {"ports": {"clk": {"direction": "input", "bits": [2]}, "d": {"direction": "input", "bits": [3]},
                        "q": {"direction": "output", "bits": [4, 5]}},
              "cells": {"f": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [3], "RESET_B": [2], "Q": [4]}},
                        "g": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}}}}
    cells = {"gated": {"type": "gated", "connections": {"a": [2], "y": [6]}},
             "kept": {"type": "kept", "connections": {"clk": [2], "d": [6], "q": [3, 4]}}}
    top = {"ports": {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": [3, 4]}},
           "cells": cells if top_cells is None else top_cells}
    return {"modules": {"top": top, "gated": inverter, "kept": holder}}


def test_each_module_gets_a_subcircuit_and_the_top_its_rails():
    text = netlist.to_spice(hierarchical(), "top", netlist.cell_ports(KIT), {"gated": "VDDC"})
    lines = text.splitlines()
    print(text)
    assert ".subckt gated A Y VDD VSS" in lines
    assert "x0_inv_1 Y A VDD VSS sg13g2_inv_1" in lines
    assert ".subckt kept CLK D Q1 Q0 VDD VSS" in lines
    assert "x0_dfrbpq_1 Q0 CLK D CLK VDD VSS sg13g2_dfrbpq_1" in lines
    assert ".subckt top CLK Q1 Q0 VDDC VDD VSS" in lines
    assert "xgated CLK n6 VDDC VSS gated" in lines
    assert "xkept CLK n6 Q1 Q0 VDD VSS kept" in lines
    assert [line.split()[1] for line in lines if line.startswith(".subckt ")] == ["gated", "kept", "top"]


def test_a_top_without_a_rail_of_its_own_keeps_vdd_and_vss():
    lines = netlist.to_spice(hierarchical(), "top", netlist.cell_ports(KIT), {}).splitlines()
    assert ".subckt top CLK Q1 Q0 VDD VSS" in lines
    assert "xgated CLK n6 VDD VSS gated" in lines


@pytest.mark.parametrize("change, problem", [
    (lambda design: design["modules"]["top"]["cells"]["kept"]["connections"].pop("d"), "connects"),
    (lambda design: design["modules"]["top"]["cells"]["kept"]["connections"].update(q=[3]), "has 1 bits"),
    (lambda design: design["modules"]["top"]["cells"]["gated"]["connections"].update(a=["0"]), "constant"),
    (lambda design: design["modules"]["top"]["cells"].update(
        t={"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [7]}}), "no module's rail"),
    (lambda design: design["modules"]["top"]["cells"].update(
        u={"type": "sg13g2_nokit_1", "connections": {"A": [2]}}), "no module's rail"),
    (lambda design: design["modules"]["gated"]["cells"].update(
        k={"type": "kept", "connections": {}}), "only one level"),
    (lambda design: design["modules"]["kept"]["cells"]["g"].update(type="sg13g2_nokit_1"), "does not have"),
])
def test_garbled_hierarchy_is_refused(change, problem):
    design = hierarchical()
    change(design)
    with pytest.raises(netlist.NetlistError, match=problem):
        netlist.to_spice(design, "top", netlist.cell_ports(KIT), {"gated": "VDDC"})


def test_writer_refuses_a_rail_for_a_module_that_the_top_lacks(tmp_path, capsys):
    (tmp_path / "design.json").write_text(json.dumps(hierarchical()))
    (tmp_path / "kit.spice").write_text(KIT)
    arguments = [str(tmp_path / "design.json"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice"), "--top", "top"]
    assert netlist.main([*arguments, "--rail", "gated=VDDC"]) == 0
    assert ".subckt top CLK Q1 Q0 VDDC VDD VSS" in (tmp_path / "out.spice").read_text().splitlines()
    (tmp_path / "out.spice").unlink()
    assert netlist.main([*arguments, "--rail", "counter=VDDC"]) == 1
    assert "instantiates no counter" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
    assert netlist.main([*arguments, "--rail", "gated=VDD"]) == 1


def test_unreadable_json_is_refused(tmp_path, capsys):
    (tmp_path / "design.json").write_text('{"modules": {"top": ')
    (tmp_path / "kit.spice").write_text(KIT)
    assert netlist.main([str(tmp_path / "design.json"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice")]) == 1
    assert "netlist:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_writer_names_the_top_subcircuit_as_asked(tmp_path):
    (tmp_path / "design.json").write_text(json.dumps(hierarchical()))
    (tmp_path / "kit.spice").write_text(KIT)
    arguments = [str(tmp_path / "design.json"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice"), "--top", "top"]
    assert netlist.main([*arguments, "--rail", "gated=VDDC", "--subckt", "top_cells"]) == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert ".subckt top_cells CLK Q1 Q0 VDDC VDD VSS" in lines
    assert ".ends top_cells" in lines
    assert not [line for line in lines if line.startswith(".subckt top ")]
