"""WE_TIEHL's plan (welts.layout.tie): fingers in their bands, whole sites, pins on grid."""
import itertools

import pytest

from welts import template as T
from welts.layout import tie
from tests.landing import landings

# The generator's sizes (welts/layout/__main__.py): the kit's output widths.
SIZES = (0.88, 1.155)


def test_tie_fingers_fit_their_bands():
    # LO's line on track 4 leaves the NMOS 1.415 - 0.27 = 1.145 um; the PMOS band is the
    # template's 4.73 - 2.41 = 2.32 um.
    for sizes in (SIZES, (1.145, 2.32)):
        tie.check(tie.plan(*sizes))
    for sizes in ((1.15, 1.155), (0.88, 2.325)):
        with pytest.raises(ValueError):
            tie.plan(*sizes)


def test_tie_bands_stay_inside_the_template():
    p = tie.plan(*SIZES)
    assert p["ndiff"][1] <= T.NDIFF_TOP
    assert p["pdiff"][0] >= T.PDIFF_BOTTOM


def test_tie_width_is_whole_sites():
    p = tie.plan(*SIZES)
    assert p["width"] == T.cell_width(T.sites_for(p["width"]))
    assert p["width"] == T.cell_width(4)


def test_tie_pins_land_on_distinct_metal2_tracks():
    p = tie.plan(*SIZES)
    assert sorted(p["pins"]) == ["HI", "LO"]
    tracks = {name: {x for x, _ in landings(r, p["width"])} for name, r in p["pins"].items()}
    for name, found in tracks.items():
        assert found, f"{name} has no whole Via1 landing on a pin track"
    assert any(len(set(c)) == len(c) for c in itertools.product(*tracks.values()))
