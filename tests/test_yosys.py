"""welts.yosys: Yosys's cell count of rtl/prbs_ser_cells.v, and every row cell in it (DR1)."""
import json
import pathlib

import pytest

from welts import yosys as Y

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
GOOD = (CASES / "yosys_stat.json").read_text()


def test_the_row_cells_are_the_netlist_s_six():
    assert sorted(Y.row_cells()) == sorted([
        "WE_DFFRQ_X2", "WE_MUX2_X2", "WE_XOR2_X2", "WE_INV_X4", "WE_BUF_X8", "WE_TIEHL"])


def test_the_block_holds_every_row_cell(tmp_path):
    counts = Y.stat(ROOT / "rtl/prbs_ser_cells.v", "WE_PRBS_SER", tmp_path)
    assert Y.problems(counts, Y.row_cells()) == []
    assert counts["WE_DFFRQ_X2"] == 19 and counts["WE_TIEHL"] == 1


def test_an_absent_cell_and_a_yosys_cell_are_reported(tmp_path):
    counts = Y.stat(CASES / "yosys_no_tie.v", "NO_TIE", tmp_path)
    assert Y.problems(counts, Y.row_cells()) == ["WE_TIEHL absent", "$and is not a WELTS cell"]


def test_an_unknown_cell_fails_in_yosys(tmp_path):
    netlist = tmp_path / "n.v"
    netlist.write_text("module N (a, y); input a; output y; WE_NAND9 u (.A(a), .Y(y)); endmodule\n")
    with pytest.raises(RuntimeError, match="yosys exited"):
        Y.stat(netlist, "N", tmp_path / "run")


def test_no_yosys_or_no_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="no "):
        Y.stat(tmp_path / "absent.v", "WE_PRBS_SER", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not on PATH"):
        Y.stat(ROOT / "rtl/prbs_ser_cells.v", "WE_PRBS_SER", tmp_path)


# parser

def test_the_report_parses():
    counts = Y.parse_stat(GOOD, "WE_PRBS_SER")
    assert counts == {"WE_BUF_X8": 2, "WE_DFFRQ_X2": 19, "WE_INV_X4": 2, "WE_MUX2_X2": 12,
                      "WE_TIEHL": 1, "WE_XOR2_X2": 6}


@pytest.mark.parametrize("text", [
    (CASES / "yosys_stat_garbled.json").read_text(),
    "",
    "[]",
    '{"modules": {}}',
])
def test_a_garbled_report_fails(text):
    with pytest.raises(Y.StatError):
        Y.parse_stat(text, "WE_PRBS_SER")


def test_another_top_fails():
    with pytest.raises(Y.StatError):
        Y.parse_stat(GOOD, "NO_TIE")


@pytest.mark.parametrize("total, count", [(43, 1), (41, 1), (41, 0)])
def test_counts_that_disagree_fail(total, count):
    report = json.loads(GOOD)
    module = report["modules"]["\\WE_PRBS_SER"]
    module["num_cells"] = total
    module["num_cells_by_type"]["WE_TIEHL"] = count
    with pytest.raises(Y.StatError):
        Y.parse_stat(json.dumps(report), "WE_PRBS_SER")


def test_one_absent_cell_each_way():
    counts = Y.parse_stat(GOOD, "WE_PRBS_SER")
    assert Y.problems(counts, Y.row_cells()) == []
    del counts["WE_TIEHL"]
    assert Y.problems(counts, Y.row_cells()) == ["WE_TIEHL absent"]
    assert Y.problems(dict(counts, WE_TIEHL=1, WE_NAND9=1), Y.row_cells()) == [
        "WE_NAND9 is not a WELTS cell"]


def test_cli(capsys, tmp_path):
    assert Y.main([str(ROOT / "rtl/prbs_ser_cells.v"), "--top", "WE_PRBS_SER",
                   "--out", str(tmp_path)]) == 0
    assert "WE_TIEHL 1" in capsys.readouterr().out
    assert Y.main([str(CASES / "yosys_no_tie.v"), "--top", "NO_TIE",
                   "--out", str(tmp_path)]) == 1
    assert Y.main([str(CASES / "absent.v"), "--top", "NO_TIE",
                   "--out", str(tmp_path)]) == 2
