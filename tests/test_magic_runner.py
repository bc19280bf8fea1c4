"""The Magic runner (DR9): Magic exits 0 when its script fails, so welts.magic.run must not.

These run Magic. A machine without `magic` on PATH or without PDK_ROOT fails them:
a runner check that cannot run is not a pass.
"""
import os
import pathlib
import shutil

import pytest

from welts import magic as M
from welts.layout import tap

CASES = pathlib.Path(__file__).parent / "cases"


def need_magic():
    assert shutil.which("magic"), "magic is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def case(name, folder):
    # The case's stem is its cell name, so the outputs are CASE.mag, CASE.gds, CASE.raw.lef.
    return shutil.copy(CASES / f"{name}.tcl", folder)


@pytest.mark.parametrize("name", ["magic_garbled", "magic_no_gds"])
def test_a_failed_script_raises(name, tmp_path):
    need_magic()
    with pytest.raises(M.MagicError):
        M.run(case(name, tmp_path))


def test_a_stale_gds_is_deleted(tmp_path):
    # A GDS left by an earlier run must not stand in for this run's.
    need_magic()
    stale = tmp_path / "magic_garbled.gds"
    stale.write_bytes(b"stale")
    with pytest.raises(M.MagicError):
        M.run(case("magic_garbled", tmp_path))
    assert not stale.exists()


def test_the_tap_runs(tmp_path):
    need_magic()
    tcl = tmp_path / "WE_TAP.tcl"
    tcl.write_text(tap.tcl("WE_TAP", header="test"))
    outs = M.run(tcl)
    assert [p.name for p in outs] == ["WE_TAP.mag", "WE_TAP.gds", "WE_TAP.raw.lef"]
    assert all(p.stat().st_size > 0 for p in outs)
