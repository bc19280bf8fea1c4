"""WE_PRBS_SER in Icarus against welts.prbs: the RTL, and the netlist on the cells' Verilog."""
import pathlib
import subprocess

import pytest

from welts import prbs, prbs_sim

ROOT = pathlib.Path(__file__).resolve().parents[1]

BITS = 2 * prbs.PERIOD + 8


@pytest.mark.parametrize("kind", ["rtl", "cells"])
def test_no_mismatch_over_two_periods(kind, tmp_path):
    r = prbs_sim.run(kind, tmp_path, BITS)
    assert r == dict(bits=BITS, cycles=BITS + 4, sout_errors=0, frame_errors=0, errors=0)
    assert len((tmp_path / "capture.txt").read_text().splitlines()) == BITS + 4


def test_a_frame_one_bit_early_in_the_netlist_is_caught(tmp_path, monkeypatch):
    top, files = prbs_sim.sources("cells")
    text = files[0].read_text()
    good = "WE_DFFRQ_X2 frame_reg (.D(le_state),"
    assert text.count(good) == 1
    early = tmp_path / "prbs_ser_cells.v"
    early.write_text(text.replace(good, "WE_DFFRQ_X2 frame_reg (.D(load_next),"))
    monkeypatch.setattr(prbs_sim, "sources", lambda kind: (top, [early, *files[1:]]))
    r = prbs_sim.run("cells", tmp_path / "run", BITS)
    assert (r["sout_errors"], r["frame_errors"]) == (0, 2 * len(range(0, BITS, 4)))


def test_no_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog"):
        prbs_sim.run("rtl", tmp_path, 8)


def test_a_netlist_that_does_not_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.v"
    broken.write_text("module prbs_ser (input clk;\n")
    monkeypatch.setattr(prbs_sim, "sources", lambda kind: ("prbs_ser", [broken]))
    with pytest.raises(RuntimeError, match="iverilog exited"):
        prbs_sim.run("rtl", tmp_path / "run", 8)


def test_an_unknown_run_and_no_bits_fail(tmp_path):
    with pytest.raises(ValueError):
        prbs_sim.sources("gates")
    with pytest.raises(ValueError):
        prbs_sim.run("rtl", tmp_path, 0)


def test_the_xor_feedback_fault_fails_the_cells_run(tmp_path, monkeypatch, capsys):
    top, files = prbs_sim.sources("cells")
    cut = tmp_path / "prbs_ser_cells.v"
    cut.write_text(files[0].read_text())
    r = subprocess.run(["patch", "-s", str(cut), str(ROOT / "tests/faults/xor_feedback_cut.patch")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    monkeypatch.setattr(prbs_sim, "sources", lambda kind: (top, [cut, *files[1:]]))
    assert prbs_sim.main(["cells", "--out", str(tmp_path / "run")]) == 1
    assert "mismatches with welts.prbs" in capsys.readouterr().err
