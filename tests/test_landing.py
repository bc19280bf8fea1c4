"""The pin-landing finder of the layout tests (tests/landing.py)."""
from welts import template as T
from tests.landing import landings


def test_a_landing_just_fits_and_just_misses():
    # Track x = 0.48, pin track 5 (y = 2.10): 0.21 um across, 0.29 um along.
    x, y = 0.48, T.pin_track_y(5)
    fits = (x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    assert landings(fits, 1.92) == [(0.48, 2.1)]
    short = (x - 0.105, y - 0.14, x + 0.105, y + 0.145)      # 0.005 um short along
    assert landings(short, 1.92) == []
    # Turned: 0.29 um across and 0.21 um along also lands.
    turned = (x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    assert landings(turned, 1.92) == [(0.48, 2.1)]


def test_tracks_on_the_cell_sides_do_not_count():
    # x = 0 and x = the width are the neighbours' tracks as much as this cell's.
    y = T.pin_track_y(5)
    assert landings((-0.2, y - 0.2, 0.2, y + 0.2), 1.92) == []
    assert landings((1.72, y - 0.2, 2.12, y + 0.2), 1.92) == []
