"""The cell table (welts.cells, architecture section 3) and the inverter's plan."""
import pathlib

import pytest

from welts import cells
from welts import template as T
from welts.layout import inv
from welts.layout.__main__ import GENERATORS

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_the_table_holds_the_architecture_s_cells():
    # DR1: NAND2, NOR2 and TIEHL are in the set, so the block can be synthesised from it.
    assert sorted(c["name"] for c in cells.CELLS) == sorted([
        "WE_INV_X4", "WE_MUX2_X2", "WE_XOR2_X2", "WE_DFFRQ_X2", "WE_TAP", "WE_BUF_X8",
        "WE_TIEHL", "WE_FILL1", "WE_FILL2", "WE_FILL4", "WE_NAND2_X2", "WE_NOR2_X2"])


def test_built_cells_have_generators():
    assert cells.built() == ["WE_INV_X4", "WE_MUX2_X2", "WE_XOR2_X2", "WE_DFFRQ_X2", "WE_TAP",
                             "WE_BUF_X8", "WE_TIEHL", "WE_FILL1", "WE_FILL2", "WE_FILL4"]
    for name in cells.built():
        assert name in GENERATORS, name


def subckt_ports(name):
    lines = (ROOT / f"cells/{name}/{name}.cdl").read_text().splitlines()
    heads = [l.split() for l in lines if l.upper().startswith(".SUBCKT ")]
    assert len(heads) == 1 and heads[0][1] == name
    return heads[0][2:]


def test_schematic_ports_are_the_table_s_in_order():
    # LVS and the LEF pin order both follow welts.cells.ports().
    for name in cells.built():
        assert subckt_ports(name) == [p for p, _, _ in cells.ports(name)], name


def test_unknown_cell():
    with pytest.raises(KeyError):
        cells.cell("nokit")


def test_inverter_fingers_fit_their_bands():
    # The NMOS band holds 1.79 - 0.27 = 1.52 um, the PMOS band 4.73 - 2.41 = 2.32 um
    # (NW.c from the NWell's edge at the cell top).
    p = inv.plan(1.52, 2.32)
    for wn, wp in ((1.525, 2.30), (1.50, 2.325)):
        with pytest.raises(ValueError):
            inv.plan(wn, wp)
    assert p["width"] == T.cell_width(T.sites_for(p["width"]))
    assert p["width"] == 1.92
