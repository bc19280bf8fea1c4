"""Clock-to-Q of WE_DFFRQ_X2 and of sg13g2_dfrbpq_2 like for like against a second simulation."""
import pathlib
import shutil
import subprocess
import sys

import pytest

from welts.char import grid as G
from welts.char import liberty
from welts.char import models

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/dff_clk_q.sp"
OURS = "xdut d clk rb q vdd vss WE_DFFRQ_X2"
# cell -> (committed Liberty, the deck's instance line)
CELLS = {"WE_DFFRQ_X2": ("lib/welts_typ_1p20V_25C.lib", OURS),
         "sg13g2_dfrbpq_2": ("lib/kitref_typ_1p20V_25C.lib", "xdut q clk d rb vdd vss sg13g2_dfrbpq_2")}


def measured(out):
    got = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) >= 3 and f[0] in ("clk_q_rise", "clk_q_fall") and f[1] == "=":
            got[f[0]] = float(f[2])
    if sorted(got) != ["clk_q_fall", "clk_q_rise"]:
        raise AssertionError(f"ngspice printed no clock-to-Q:\n{out[-2000:]}")
    return got


def deck(cell):
    text = DECK.read_text()
    if text.count(OURS) != 1:
        raise AssertionError(f"{DECK} has no line {OURS!r}")
    return text.replace(OURS, CELLS[cell][1])


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_clock_to_q_equals_the_liberty_at_the_datasheet_point(cell, extracted, tmp_path):
    shutil.copy(extracted / f"{cell}.spice", tmp_path / "dut.spice")
    (tmp_path / "deck.sp").write_text(deck(cell))
    models.spiceinit(tmp_path)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=models.environment(),
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    got = measured(r.stdout + r.stderr)
    arc = liberty.cell(liberty.read_file(ROOT / CELLS[cell][0]), cell)["timing"][("CLK", "Q")]
    for edge in ("rise", "fall"):
        table = liberty.at(arc[f"cell_{edge}"], G.POINT_SLEW_NS, G.POINT_LOAD_PF[cell])
        assert got[f"clk_q_{edge}"] * 1e9 == pytest.approx(table, rel=0.02), edge


def test_a_run_without_the_measures_fails():
    with pytest.raises(AssertionError):
        measured("clk_q_rise = 2.1e-10\n")


def test_a_deck_without_our_instance_line_fails(monkeypatch, tmp_path):
    bare = tmp_path / "deck.sp"
    bare.write_text(DECK.read_text().replace(OURS, "* no instance"))
    monkeypatch.setattr(sys.modules[__name__], "DECK", bare)
    with pytest.raises(AssertionError):
        deck("sg13g2_dfrbpq_2")
