"""signoff/welts.toml and doc/library.md follow the cell table and the LEF sizes."""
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


def library_rows(text=None):
    """(cell, w, h, area, kit) of doc/library.md's first table; kit is None or
    ([(kit cell, w, h)], kit area, ratio), a pair of kit cells written "a + b"."""
    rows = []
    lines = (text or (ROOT / "doc/library.md").read_text()).splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("|"))
    for line in lines[first:]:
        if not line.startswith("|"):
            break
        f = [x.strip() for x in line.strip("|").split("|")]
        if len(f) == 7 and f[0].startswith("WE_"):
            w, h = (float(x) for x in f[1].split(" x "))
            kit = None
            if f[3] != "none":
                names, sizes = f[3].split(" + "), f[4].split(" + ")
                if len(names) != len(sizes):
                    raise ValueError(f"{f[0]}: {len(names)} kit cells, {len(sizes)} sizes")
                parts = [(n, *(float(x) for x in z.split(" x "))) for n, z in zip(names, sizes)]
                kit = (parts, float(f[5]), float(f[6]))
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
        parts, karea, ratio = kit
        assert " + ".join(p[0] for p in parts) == cells.cell(name)["kit"]
        for kname, kw, kh in parts:
            assert macro_size(text, kname) == (kw, kh)
        total = sum(kw * kh for _, kw, kh in parts)
        assert round(total, 2) == karea
        # The ratio is ours over the kit's: a swapped ratio (1.12) would fail.
        assert round(w * h / total, 2) == ratio


def test_a_pair_with_one_size_fails():
    with pytest.raises(ValueError):
        library_rows("| WE_TIEHL | 1.92 x 5.04 | 9.68 | a + b | 1.92 x 3.78 | 7.26 | 1.33 |")


def test_a_missing_size_fails():
    with pytest.raises(ValueError):
        macro_size("MACRO nokit\nEND nokit\n", "nokit")
