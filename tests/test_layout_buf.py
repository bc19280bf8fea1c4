"""WE_BUF_X8's plan (welts.layout.buf): fingers in their bands, whole sites, pins on grid, drive."""
import itertools

import pytest

from welts import template as T
from welts.layout import buf
from tests.landing import landings

# The generator's sizes (welts/layout/__main__.py): first NMOS, first PMOS, output NMOS, output PMOS.
SIZES = (1.12, 1.70, 1.50, 2.30)


def widths(rects, gates):
    """Width of each gate's finger: the height of the Activ under it."""
    return [next(r[3] - r[1] for r in rects if r[0] <= g and g + T.GATE_L <= r[2]) for g in gates]


def test_buf_fingers_fit_their_bands():
    # Every finger may fill its band: NMOS 1.79 - 0.27 = 1.52 um, PMOS 4.73 - 2.41 = 2.32 um.
    for sizes in (SIZES, (1.52, 2.32, 1.52, 2.32)):
        buf.check(buf.plan(*sizes))
    for sizes in ((1.12, 1.70, 1.525, 2.30), (1.12, 1.70, 1.50, 2.325)):
        with pytest.raises(ValueError):
            buf.plan(*sizes)


def test_buf_first_stage_is_no_wider_than_the_output():
    for sizes in ((1.505, 1.70, 1.50, 2.30), (1.12, 2.305, 1.50, 2.30)):
        with pytest.raises(ValueError):
            buf.plan(*sizes)


def test_buf_first_fingers_hold_their_contacts():
    # A finger narrower than Cont and two Cnt.c (0.30 um) has no room for its contacts.
    for sizes in ((0.25, 1.70, 1.50, 2.30), (1.12, 0.25, 1.50, 2.30)):
        with pytest.raises(ValueError):
            buf.check(buf.plan(*sizes))


def test_buf_width_is_whole_sites():
    p = buf.plan(*SIZES)
    assert p["width"] == T.cell_width(T.sites_for(p["width"]))
    assert p["width"] == 3.84


def test_buf_drive_is_at_least_the_kit_s():
    # sg13g2_buf_8's CDL: first stage 2.22 / 3.36 um, output stage 5.92 / 8.96 um.
    p = buf.plan(*SIZES)
    first, out = p["gates"][:2], p["gates"][2:]
    assert len(first) == 2 and len(out) == 4
    assert T.snap(sum(widths(p["ndiff"], first))) >= 2.22
    assert T.snap(sum(widths(p["pdiff"], first))) >= 3.36
    assert T.snap(sum(widths(p["ndiff"], out))) >= 5.92
    assert T.snap(sum(widths(p["pdiff"], out))) >= 8.96


def test_buf_pins_land_on_distinct_metal2_tracks():
    p = buf.plan(*SIZES)
    pins = p["pins"]
    assert sorted(pins) == ["A", "X"]
    tracks = {name: {x for x, _ in landings(r, p["width"])} for name, r in pins.items()}
    for name, found in tracks.items():
        assert found, f"{name} has no whole Via1 landing on a pin track"
    # A router reaches each pin from above on its own Metal2 track.
    assert any(len(set(c)) == len(c) for c in itertools.product(*tracks.values()))
    # The output spans several pin tracks, as Y of WE_INV_X4 does.
    x = pins["X"]
    assert sum(x[1] <= T.pin_track_y(j) <= x[3] for j in range(2, 11)) >= 4
