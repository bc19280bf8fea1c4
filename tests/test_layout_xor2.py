"""WE_XOR2_X2's plan (welts.layout.xor2): fingers in their bands, whole sites, pins on grid."""
import itertools

import pytest

from welts import template as T
from welts.layout import xor2
from tests.landing import landings

# The generator's sizes (welts/layout/__main__.py): NOR NMOS, NOR PMOS, AOI NMOS, AOI PMOS.
SIZES = (0.55, 1.00, 1.48, 2.24)


def test_xor2_fingers_fit_their_bands():
    # The AOI fingers may fill the bands: NMOS 1.79 - 0.27 = 1.52 um, PMOS 4.73 - 2.41 = 2.32 um.
    for sizes in (SIZES, (0.55, 1.00, 1.52, 2.32)):
        xor2.check(xor2.plan(*sizes))
    for sizes in ((0.55, 1.00, 1.525, 2.24), (0.55, 1.00, 1.48, 2.325)):
        with pytest.raises(ValueError):
            xor2.plan(*sizes)


def test_xor2_nor_fingers_leave_room_for_the_input_contacts():
    # B's contact under the NOR NMOS and A's above the NOR PMOS keep Cnt.e 0.14 um on pin tracks.
    for sizes in ((0.75, 1.00, 1.48, 2.24), (0.55, 1.60, 1.48, 2.24)):
        with pytest.raises(ValueError):
            xor2.check(xor2.plan(*sizes))


def test_xor2_width_is_whole_sites():
    p = xor2.plan(*SIZES)
    assert p["width"] == T.cell_width(T.sites_for(p["width"]))
    assert p["width"] == 3.84


def test_xor2_pins_land_on_distinct_metal2_tracks():
    pins = xor2.plan(*SIZES)["pins"]
    assert sorted(pins) == ["A", "B", "X"]
    width = xor2.plan(*SIZES)["width"]
    tracks = {name: {x for x, _ in landings(r, width)} for name, r in pins.items()}
    for name, found in tracks.items():
        assert found, f"{name} has no whole Via1 landing on a pin track"
    # A router reaches each pin from above on its own Metal2 track.
    assert any(len(set(c)) == len(c) for c in itertools.product(*tracks.values()))
    # The output spans several pin tracks, as Y of WE_INV_X4 does.
    x = pins["X"]
    assert sum(x[1] <= T.pin_track_y(j) <= x[3] for j in range(2, 11)) >= 4
