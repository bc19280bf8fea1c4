"""signoff/welts.toml and the docs follow the cell table; the library's areas follow the LEF.

The areas in docs/library.md are signoff's CELL.area_um2; here they are computed a second
way, from the committed LEF SIZE, and the kit cell's from the kit's own LEF.
"""
import os
import pathlib
import tomllib

import pytest

from welts import cells
from welts.lef import macro_size, parse

ROOT = pathlib.Path(__file__).resolve().parents[1]


def config():
    return tomllib.loads((ROOT / "signoff/welts.toml").read_text())


def test_signoff_lists_the_built_cells():
    assert config()["library"]["cells"] == cells.built()


def test_every_committed_view_has_a_rebuilt_pair():
    pairs = {(r["committed"], r["built"]) for r in config()["rebuilt"]}
    for c in cells.built():
        for ext in ("tcl", "lef", "v", "md"):
            assert (f"cells/{c}/{c}.{ext}", f"build/cells/{c}.{ext}") in pairs
    assert ("lef/welts_site.lef", "build/lef/welts_site.lef") in pairs
    assert ("lib/welts_*.lib", "build/lib/welts_*.lib") in pairs


def library_rows():
    """(cell, w, h, area, kit, kit_w, kit_h, kit_area, ratio) of docs/library.md's first table."""
    rows = []
    for line in (ROOT / "docs/library.md").read_text().splitlines():
        f = [x.strip() for x in line.strip("|").split("|")]
        if len(f) == 7 and f[0].startswith("WE_"):
            w, h = (float(x) for x in f[1].split(" x "))
            kit = None
            if f[3] != "none":
                kw, kh = (float(x) for x in f[4].split(" x "))
                kit = (f[3], kw, kh, float(f[5]), float(f[6]))
            rows.append((f[0], w, h, float(f[2]), kit))
    return rows


def test_library_areas_are_the_lef_sizes():
    rows = library_rows()
    assert [r[0] for r in rows] == cells.built()
    for name, w, h, area, _ in rows:
        lw, lh = parse((ROOT / f"cells/{name}/{name}.lef").read_text())["size"]
        assert (lw, lh) == (w, h)
        assert round(w * h, 2) == area


def test_kit_areas_and_ratios():
    kit_lef = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    text = kit_lef.read_text()
    for name, w, h, area, kit in library_rows():
        if kit is None:
            continue
        kname, kw, kh, karea, ratio = kit
        assert macro_size(text, kname) == (kw, kh)
        assert round(kw * kh, 2) == karea
        # The ratio is ours over the kit's: a swapped ratio (1.12) would fail.
        assert round(w * h / (kw * kh), 2) == ratio


def test_a_missing_size_fails():
    with pytest.raises(ValueError):
        macro_size("MACRO nokit\nEND nokit\n", "nokit")
