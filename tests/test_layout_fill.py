"""The fill cells' plan (welts.layout.fill): whole sites from the cell table, no Activ."""
import pytest

from welts import cells
from welts import template as T
from welts.layout import fill
from welts.layout.__main__ import GENERATORS

FILLS = {"WE_FILL1": 1, "WE_FILL2": 2, "WE_FILL4": 4}


def script(name):
    return GENERATORS[name](name, "test")


def test_fill_sites_come_from_the_table():
    for name, sites in FILLS.items():
        assert cells.cell(name)["sites"] == sites
        assert f"{sites} site" in cells.cell(name)["function"]


def test_fill_spans_exactly_its_sites():
    for name, sites in FILLS.items():
        w = fill.plan(sites)["width"]
        assert w == T.cell_width(sites) == T.snap(sites * T.SITE_WIDTH)
        assert f"box 0.000um 0.000um {w:.3f}um {T.ROW_HEIGHT:.3f}um\nproperty FIXED_BBOX" in script(name)


def test_fill_holds_no_activ():
    # Only the rails and the NWell are painted; the pSD band is a mask hint.
    for name in FILLS:
        painted = {l.split()[1] for l in script(name).splitlines() if l.startswith("paint ")}
        assert painted == {"metal1", "nwell"}, name


def test_fill_sites_must_be_whole():
    for sites in (0, 1.5):
        with pytest.raises(ValueError):
            fill.plan(sites)
