"""The Liberty against runs that start from the state that use leaves, not from DC."""
import pathlib
import re
import shutil
import subprocess

import pytest

from welts.char import grid as G
from welts.char import liberty
from welts.char import models

ROOT = pathlib.Path(__file__).resolve().parents[1]
TYP = ROOT / "lib/welts_typ_1p20V_25C.lib"
FAST = G.SLEWS_NS[0]


def measures(out, names):
    """{name: value} of ngspice's `meas` lines; every name must be there."""
    got = {}
    for line in out.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m and m.group(1) in names:
            got[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in got]
    if missing:
        raise AssertionError(f"ngspice printed no {', '.join(missing)}:\n{out[-2000:]}")
    return got


def run(tmp_path, cell, deck, names, **params):
    """Run a deck of tests/cases on a cell's extracted netlist, with .param lines replaced."""
    text = (ROOT / "tests/cases" / deck).read_text()
    for k, v in params.items():
        line = re.compile(rf"^\.param {k}=.*$", re.M)
        if len(line.findall(text)) != 1:
            raise AssertionError(f"{deck} has no one line .param {k}=")
        text = line.sub(f".param {k}={v:.6g}n", text)
    folder = tmp_path / deck.replace(".sp", "") / "_".join(f"{v:.6g}" for v in params.values())
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "build/extracted" / f"{cell}.spice", folder / "dut.spice")
    (folder / "deck.sp").write_text(text)
    models.spiceinit(folder)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=models.environment(),
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return measures(r.stdout + r.stderr, names)


def within(table_ns, ngspice_ns):
    return abs(table_ns - ngspice_ns) <= max(0.05 * abs(ngspice_ns), 0.002)


def test_setup_with_d_falling_after_a_clock_cycle_holds_its_push_out(extracted, tmp_path):
    cell = liberty.cell(liberty.read_file(TYP), "WE_DFFRQ_X2")
    setup = liberty.entry(cell["constraints"][("setup_rising", "CLK", "D")]["fall_constraint"],
                          FAST, FAST)
    names = ["q_before", "clk_q", "q_end"]
    ref = run(tmp_path, "WE_DFFRQ_X2", "dff_setup_after_cycle.sp", names, gap=0.8)
    got = run(tmp_path, "WE_DFFRQ_X2", "dff_setup_after_cycle.sp", names, gap=setup)
    for m in (ref, got):
        assert m["q_before"] > 0.99 * 1.2 and m["q_end"] < 0.01 * 1.2, m
    assert got["clk_q"] <= (1 + G.PUSH_OUT) * ref["clk_q"], (setup, got, ref)


def test_xor2_rise_slew_one_ns_after_b_rose(extracted, tmp_path):
    cell = liberty.cell(liberty.read_file(TYP), "WE_XOR2_X2")
    table = liberty.entry(cell["timing"][("B", "X")]["rise_transition"], 0.3294, G.MIN_LOAD_PF)
    got = run(tmp_path, "WE_XOR2_X2", "xor2_rise_after_edge.sp", ["x_low", "rise_slew"])
    assert got["x_low"] < 0.01 * 1.2, got
    assert within(table, got["rise_slew"] * 1e9), (table, got)


def test_a_run_without_its_measures_fails():
    with pytest.raises(AssertionError):
        measures("clk_q = 1.6e-10\n", ["q_before", "clk_q"])
    with pytest.raises(AssertionError):
        measures("rise_slew = failed\n", ["rise_slew"])


def test_a_deck_without_the_param_line_fails(extracted, tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "WE_XOR2_X2", "xor2_rise_after_edge.sp", ["rise_slew"], gap=1.0)


@pytest.mark.parametrize("table, ngspice, ok", [
    (0.0584, 0.0632, False), (0.0632, 0.0584, False),       # 8 % either way
    (0.0620, 0.0632, True), (0.0010, 0.0028, True), (0.0010, 0.0031, False)])
def test_within_five_percent_or_two_ps(table, ngspice, ok):
    assert within(table, ngspice) is ok
