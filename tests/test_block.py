"""welts.block: the routed netlist keeps every structural cell; DEF counts and utilisation."""
import pathlib

import pytest

from welts import block

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block"
LEF = str(ROOT / "cells/{cell}/{cell}.lef")


def read(name):
    return block.instances((CASES / name).read_text())


def test_structural_netlist_reads():
    assert read("structural.v") == {"tie": "WE_TIEHL", "q_reg": "WE_DFFRQ_X2", "y_buf": "WE_BUF_X8"}


def pins(name):
    return block.netlist((CASES / name).read_text())


def test_clock_buffers_and_a_dummy_load_may_be_added():
    assert block.kept(read("structural.v"), read("final_good.v"), pins("final_good.v")) == []


def test_a_buffer_added_on_a_data_net_fails():
    assert block.kept(read("structural.v"), read("final_data_buffer.v"), pins("final_data_buffer.v")) \
        == ["rebuffer1 (WE_BUF_X8) is not fed from clk"]


def test_a_clock_buffer_that_drives_a_data_pin_fails():
    assert block.kept(read("structural.v"), read("final_clock_to_data.v"), pins("final_clock_to_data.v")) \
        == ["clkbuf_0_clk (WE_BUF_X8) drives more than clock pins"]


def test_a_removed_buffer_fails():
    assert block.kept(read("structural.v"), read("final_buffer_removed.v")) == ["y_buf (WE_BUF_X8) is missing"]


def test_a_changed_master_fails():
    assert block.kept(read("structural.v"), read("final_master_changed.v")) == ["y_buf is WE_INV_X4, not WE_BUF_X8"]


def test_an_added_cell_other_than_a_clock_buffer_fails():
    assert block.kept(read("structural.v"), read("final_cell_added.v")) == ["rebuffer1 (WE_INV_X4) was added"]


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(block.BlockError):
        read("final_garbled.v")
    with pytest.raises(block.BlockError):
        read("final_bad_pin.v")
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
    counts, _, _, _ = block.components((CASES / "small_no_fill2_def.txt").read_text())
    assert block.missing_physical(counts) == ["no WE_FILL2 placed"]


def test_a_wrong_component_count_or_missing_section_fails():
    with pytest.raises(block.BlockError):
        block.components((CASES / "small_count_wrong_def.txt").read_text())
    with pytest.raises(block.BlockError):
        block.components("UNITS DISTANCE MICRONS 1000 ;\n")


def test_a_master_without_lef_fails():
    with pytest.raises(block.BlockError):
        block.sizes(["WE_NOKIT_X1"], LEF)


def test_main_fails_on_a_lost_cell_and_on_a_missing_file(tmp_path):
    args = [str(CASES / "structural.v"), str(CASES / "final_buffer_removed.v"),
            str(CASES / "small_def.txt"), "--lef", LEF]
    assert block.main(args) == 1
    args[1] = str(CASES / "final_good.v")
    assert block.main(args) == 0
    args[2] = str(tmp_path / "none.def")
    assert block.main(args) == 2
