"""welts.schematic: the final Verilog netlist as SPICE over the cells' CDL."""
import pathlib
import shutil

import pytest

from welts import schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]
GOOD = (ROOT / "tests/cases/block/final_good.v").read_text()


def edit(old, new):
    assert GOOD.count(old) == 1
    return GOOD.replace(old, new)


def top(text):
    lines = text.splitlines()
    start = lines.index(next(l for l in lines if l.startswith(".SUBCKT top ")))
    return lines[start:]


def test_the_block_is_written_over_the_cells():
    text = schematic.write(GOOD)
    assert text.startswith("* top: written by welts.schematic")
    for cell in ("WE_BUF_X8", "WE_DFFRQ_X2", "WE_TIEHL"):
        assert text.count(f".SUBCKT {cell} ") == 1
    assert ".SUBCKT WE_INV_X4 " not in text
    assert top(text) == [
        ".SUBCKT top clk a y VDD VSS",
        "Xtie one zero VDD VSS WE_TIEHL",
        "Xq_reg a clknet_0_clk one q VDD VSS WE_DFFRQ_X2",
        "Xy_buf q y VDD VSS WE_BUF_X8",
        "Xclkbuf_0_clk clk clknet_0_clk VDD VSS WE_BUF_X8",
        "Xclkload0 clknet_0_clk clkload0_X_open VDD VSS WE_BUF_X8",
        ".ENDS",
    ]


def test_each_cell_is_its_cdl_subcircuit():
    text = schematic.write(GOOD)
    cdl = (ROOT / "cells/WE_TIEHL/WE_TIEHL.cdl").read_text().splitlines()
    body = cdl[cdl.index(next(l for l in cdl if l.startswith(".SUBCKT"))):cdl.index(".ENDS") + 1]
    assert "\n".join(body) in text


def test_an_empty_output_pin_is_open_too():
    text = schematic.write(edit(" WE_BUF_X8 clkload0 (.A(clknet_0_clk));",
                                " WE_BUF_X8 clkload0 (.A(clknet_0_clk),\n    .X());"))
    assert "Xclkload0 clknet_0_clk clkload0_X_open VDD VSS WE_BUF_X8" in text


@pytest.mark.parametrize("old, new, says", [
    (" WE_DFFRQ_X2 q_reg (.D(a),", " WE_DFFRQ_X2 q_reg .D(a),", "not an instance"),
    ("module top (clk,", "modul top (clk,", "no module header"),
    (" WE_BUF_X8 y_buf (.A(q),", " WE_NAND9_X1 y_buf (.A(q),", "WE_NAND9_X1 is not a WELTS cell"),
    (" WE_BUF_X8 y_buf (.A(q),", " WE_BUF_X8 y_buf (.B(q),", "y_buf: WE_BUF_X8 has no pin B"),
    ("    .RESET_B(one),\n", "", "q_reg: input RESET_B of WE_DFFRQ_X2 is not connected"),
    (" wire q;", " wire q;\n wire clkload0_X_open;\n WE_BUF_X8 extra (.A(q),\n    .X(clkload0_X_open));",
     "net clkload0_X_open is taken"),
])
def test_a_bad_netlist_fails(old, new, says):
    with pytest.raises(schematic.SchematicError, match=says):
        schematic.write(edit(old, new))


def test_a_missing_cdl_fails(tmp_path):
    for cell in ("WE_BUF_X8", "WE_TIEHL"):
        (tmp_path / cell).mkdir()
        shutil.copy(ROOT / f"cells/{cell}/{cell}.cdl", tmp_path / cell)
    with pytest.raises(schematic.SchematicError, match="no CDL .*WE_DFFRQ_X2"):
        schematic.write(GOOD, cdl="{cell}/{cell}.cdl", root=tmp_path)


@pytest.mark.parametrize("old, new, says", [
    (".ENDS", "", "has no .ENDS"),
    ("*.PININFO A:I X:O VDD:B VSS:B", "*.PININFO A:I VDD:B VSS:B", ".PININFO names"),
    (".SUBCKT WE_BUF_X8 ", ".SUBCKT WE_BUF_X4 ", "0 .SUBCKT WE_BUF_X8"),
])
def test_a_bad_cdl_fails(tmp_path, old, new, says):
    for cell in ("WE_BUF_X8", "WE_TIEHL", "WE_DFFRQ_X2"):
        (tmp_path / cell).mkdir()
        shutil.copy(ROOT / f"cells/{cell}/{cell}.cdl", tmp_path / cell)
    path = tmp_path / "WE_BUF_X8/WE_BUF_X8.cdl"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(schematic.SchematicError, match=says):
        schematic.write(GOOD, cdl="{cell}/{cell}.cdl", root=tmp_path)


def test_a_supply_named_as_a_signal_port_fails():
    with pytest.raises(schematic.SchematicError, match="VDD is a signal port"):
        schematic.write(edit("module top (clk,", "module top (VDD,\n    clk,").replace(
            " input clk;", " input clk;\n input VDD;"))
