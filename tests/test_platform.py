"""The ORFS platform and the block's config read their numbers from the template and the cell table."""
import pathlib
import re
import subprocess
import sys

import pytest

from welts import cells
from welts import template as T

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAMES = ("TAP_DISTANCE_UM TRACK_X_PITCH TRACK_Y_PITCH TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT "
         "CTS_BUF_LIST FILL_CELLS TAP_CELL_NAME PLACE_SITE CORE_AREA DIE_AREA").split()


def flow_vars(python=sys.executable):
    """The variables of both config.mk files as make reads them."""
    probe = "\n".join(["include flow/prbs_ser/config.mk", "include flow/platform/config.mk",
                       "show:"] + [f"\t@echo '{n}=$({n})'" for n in NAMES]) + "\n"
    run = subprocess.run(["make", "--no-print-directory", "-f", "-", "show",
                          f"WELTS_PYTHON={python}", f"WELTS_ROOT={ROOT}"],
                         input=probe, text=True, capture_output=True, cwd=ROOT, timeout=60)
    if run.returncode:
        raise RuntimeError(run.stderr)
    return dict(line.split("=", 1) for line in run.stdout.splitlines())


@pytest.fixture(scope="module")
def v():
    return flow_vars()


def test_numbers_come_from_the_template(v):
    assert float(v["TAP_DISTANCE_UM"]) == T.TAP_DISTANCE_UM
    assert float(v["TRACK_X_PITCH"]) == T.M2_PITCH == T.SITE_WIDTH
    assert float(v["TRACK_Y_PITCH"]) == T.M1_PITCH
    assert v["PLACE_SITE"] == T.SITE_NAME


def test_cells_are_the_table_s(v):
    tie = dict(cells.cell("WE_TIEHL")["pins"])
    hi, lo = v["TIEHI_CELL_AND_PORT"].split(), v["TIELO_CELL_AND_PORT"].split()
    assert hi[0] == lo[0] == "WE_TIEHL" and tie[hi[1]] == tie[lo[1]] == "output"
    assert (hi[1], lo[1]) == ("HI", "LO")
    assert v["CTS_BUF_LIST"] == "WE_BUF_X8"
    assert v["FILL_CELLS"].split() == [c["name"] for c in cells.CELLS if c["family"] == "fill"]
    assert v["TAP_CELL_NAME"] == "WE_TAP"


def test_tcl_hooks_hold_no_number_of_the_template():
    tracks = (ROOT / "flow/platform/make_tracks.tcl").read_text()
    tap = (ROOT / "flow/platform/tapcell.tcl").read_text()
    assert "$::env(TRACK_X_PITCH)" in tracks and "$::env(TRACK_Y_PITCH)" in tracks
    assert "$::env(TAP_DISTANCE_UM)" in tap
    assert not re.search(r"\b0\.4[28]\b|\b18\b", tracks + tap)


def on_grid(x, pitch):
    return abs(x / pitch - round(x / pitch)) < 1e-6


def test_the_core_lies_on_the_site_and_row_grid(v):
    x0, y0, x1, y1 = map(float, v["CORE_AREA"].split())
    _, _, dx, dy = map(float, v["DIE_AREA"].split())
    assert 0 < x0 < x1 < dx and 0 < y0 < y1 < dy
    for x in (x0, x1, dx):
        assert on_grid(x, T.SITE_WIDTH), x
    for y in (y0, y1, dy):
        assert on_grid(y, T.M1_PITCH), y
    assert on_grid(y1 - y0, T.ROW_HEIGHT)


def test_on_grid_is_tight():
    assert on_grid(53.76, 0.48) and not on_grid(53.765, 0.48)
    assert on_grid(60.48, 5.04) and not on_grid(60.48 + 0.42, 5.04)


def test_without_the_template_make_stops():
    with pytest.raises(RuntimeError, match="welts.template"):
        flow_vars(python="false")


def test_the_clock_runs_at_the_target_rate():
    # the default of clk_period, which welts.sta overrides for its sweep
    sdc = (ROOT / "flow/prbs_ser/constraint.sdc").read_text()
    assert "create_clock -name clk -period $clk_period" in sdc
    period = float(re.search(r"\n\s*set clk_period ([0-9.]+)\n", sdc).group(1))
    assert period == pytest.approx(1 / 1.25)
    assert "set_input_delay [expr {0.75 * $clk_period}]" in sdc
