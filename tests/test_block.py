"""welts.block: the routed netlist keeps every structural cell; DEF counts and utilisation."""
import pathlib

import pytest

from welts import block

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block"
LEF = str(ROOT / "cells/{cell}/{cell}.lef")


GOOD = (CASES / "final_good.v").read_text()
# each variant: one edit of the good routed netlist
VARIANTS = {
    "buffer_removed": (" WE_BUF_X8 y_buf (.A(q),\n    .X(y));\n", ""),
    "master_changed": (" WE_BUF_X8 y_buf (.A(q),\n    .X(y));", " WE_INV_X4 y_buf (.A(q),\n    .Y(y));"),
    "cell_added": ("endmodule", " WE_INV_X4 rebuffer1 (.A(q),\n    .Y(y));\nendmodule"),
    "data_buffer": (" WE_BUF_X8 y_buf (.A(q),", " WE_BUF_X8 rebuffer1 (.A(q),\n    .X(q_1));\n WE_BUF_X8 y_buf (.A(q_1),"),
    "clock_to_data": (" WE_DFFRQ_X2 q_reg (.D(a),", " WE_DFFRQ_X2 q_reg (.D(clknet_0_clk),"),
    "garbled": (" WE_DFFRQ_X2 q_reg (.D(a),", " WE_DFFRQ_X2 q_reg .D(a),"),
    "bad_pin": (".LO(zero));", ".LO(zero) (x));"),
}


def variant(name):
    old, new = VARIANTS[name]
    assert GOOD.count(old) == 1
    return GOOD.replace(old, new)


def read(name):
    text = (CASES / name).read_text() if name.endswith(".v") else variant(name)
    return block.instances(text)


def pins(name):
    return block.netlist((CASES / name).read_text() if name.endswith(".v") else variant(name))


def test_structural_netlist_reads():
    assert read("structural.v") == {"tie": "WE_TIEHL", "q_reg": "WE_DFFRQ_X2", "y_buf": "WE_BUF_X8"}


def test_clock_buffers_and_a_dummy_load_may_be_added():
    assert block.kept(read("structural.v"), read("final_good.v"), pins("final_good.v")) == []


def test_a_buffer_added_on_a_data_net_fails():
    assert block.kept(read("structural.v"), read("data_buffer"), pins("data_buffer")) \
        == ["rebuffer1 (WE_BUF_X8) is not fed from clk"]


def test_a_clock_buffer_that_drives_a_data_pin_fails():
    assert block.kept(read("structural.v"), read("clock_to_data"), pins("clock_to_data")) \
        == ["clkbuf_0_clk (WE_BUF_X8) drives more than clock pins"]


def test_a_removed_buffer_fails():
    assert block.kept(read("structural.v"), read("buffer_removed")) == ["y_buf (WE_BUF_X8) is missing"]


def test_a_changed_master_fails():
    assert block.kept(read("structural.v"), read("master_changed")) == ["y_buf is WE_INV_X4, not WE_BUF_X8"]


def test_an_added_cell_other_than_a_clock_buffer_fails():
    assert block.kept(read("structural.v"), read("cell_added")) == ["rebuffer1 (WE_INV_X4) was added"]


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(block.BlockError):
        read("garbled")
    with pytest.raises(block.BlockError):
        read("bad_pin")
    with pytest.raises(block.BlockError):
        block.instances("")
    with pytest.raises(block.BlockError):
        block.instances("module top (a);\n input a;\nendmodule\n")


def test_def_counts_and_utilisation_by_hand():
    counts, rows, site, dbu = block.components((CASES / "small_def.txt").read_text())
    assert counts == {"WE_TIEHL": 1, "WE_DFFRQ_X2": 1, "WE_BUF_X8": 1, "WE_TAP": 1,
                      "WE_FILL1": 1, "WE_FILL2": 1, "WE_FILL4": 1}
    plan = block.floorplan(counts, rows, site, dbu, block.sizes(counts, LEF))
    # 20 sites of 0.48 um by 2 rows of 5.04 um; TIEHL 4, DFF 20, BUF 8 and TAP 2 sites
    assert plan["core_um2"] == pytest.approx(9.60 * 10.08)
    assert plan["cells_um2"] == pytest.approx(34 * 0.48 * 5.04)
    assert plan["utilisation"] == pytest.approx(34 / 40)
    assert block.missing_physical(counts) == []


def test_a_missing_fill_size_is_named():
    small = (CASES / "small_def.txt").read_text()
    small = small.replace("COMPONENTS 7 ;", "COMPONENTS 6 ;")
    small = "".join(l for l in small.splitlines(True) if "FILLER_1" not in l)
    counts, _, _, _ = block.components(small)
    assert block.missing_physical(counts) == ["no WE_FILL2 placed"]


def test_a_wrong_component_count_or_missing_section_fails():
    small = (CASES / "small_def.txt").read_text()
    with pytest.raises(block.BlockError):
        block.components(small.replace("COMPONENTS 7 ;", "COMPONENTS 8 ;"))
    with pytest.raises(block.BlockError):
        block.components("UNITS DISTANCE MICRONS 1000 ;\n")


def test_a_master_without_lef_fails():
    with pytest.raises(block.BlockError):
        block.sizes(["WE_NOKIT_X1"], LEF)


def test_main_fails_on_a_lost_cell_and_on_a_missing_file(tmp_path):
    (tmp_path / "lost.v").write_text(variant("buffer_removed"))
    args = [str(CASES / "structural.v"), str(tmp_path / "lost.v"),
            str(CASES / "small_def.txt"), "--lef", LEF]
    assert block.main(args) == 1
    args[1] = str(CASES / "final_good.v")
    assert block.main(args) == 0
    args[2] = str(tmp_path / "none.def")
    assert block.main(args) == 2
