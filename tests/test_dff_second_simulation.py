"""WE_DFFRQ_X2's clock-to-Q in the Liberty against a second simulation (tests/cases/dff_clk_q.sp)."""
import pathlib
import shutil
import subprocess

import pytest

from welts.char import grid as G
from welts.char import liberty
from welts.char import models

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/dff_clk_q.sp"
LIB = ROOT / "lib/welts_typ_1p20V_25C.lib"


def measured(out):
    got = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) >= 3 and f[0] in ("clk_q_rise", "clk_q_fall") and f[1] == "=":
            got[f[0]] = float(f[2])
    if sorted(got) != ["clk_q_fall", "clk_q_rise"]:
        raise AssertionError(f"ngspice printed no clock-to-Q:\n{out[-2000:]}")
    return got


def test_clock_to_q_equals_the_liberty_at_the_datasheet_point(extracted, tmp_path):
    shutil.copy(extracted / "WE_DFFRQ_X2.spice", tmp_path / "dut.spice")
    shutil.copy(DECK, tmp_path / "deck.sp")
    models.spiceinit(tmp_path)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=models.environment(),
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    got = measured(r.stdout + r.stderr)
    arc = liberty.cell(liberty.read_file(LIB), "WE_DFFRQ_X2")["timing"][("CLK", "Q")]
    for edge in ("rise", "fall"):
        table = liberty.at(arc[f"cell_{edge}"], G.POINT_SLEW_NS, G.POINT_LOAD_PF["WE_DFFRQ_X2"])
        assert got[f"clk_q_{edge}"] * 1e9 == pytest.approx(table, rel=0.02), edge


def test_a_run_without_the_measures_fails():
    with pytest.raises(AssertionError):
        measured("clk_q_rise = 2.1e-10\n")
