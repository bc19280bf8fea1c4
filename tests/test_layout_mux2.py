"""The multiplexer's plan (welts.layout.mux2): bands, width, pins on the router's grid."""
import pytest

from welts import cells
from welts import template as T
from welts.layout import mux2
from tests.landing import landings

# sg13g2_mux2_2's sizes for each role (its CDL): select inverter, branches, output inverter.
KIT = dict(wn_inv=0.55, wp_inv=0.84, wn=0.74, wp=1.00, wn_out=1.48, wp_out=2.24)


def fits(**sizes):
    p = mux2.plan(**dict(KIT, **sizes))
    mux2.check(p)
    return p


def test_the_kit_s_sizes_fit_seven_sites():
    p = fits()
    assert p["width"] == T.cell_width(T.sites_for(p["width"]))
    assert p["width"] == T.cell_width(7)


def test_output_fingers_fit_their_bands():
    # NMOS band 1.79 - 0.27 = 1.52 um; PMOS 4.73 - 2.41 = 2.32 um (NW.c at the cell top).
    fits(wn_out=1.52, wp_out=2.32)
    for over in (dict(wn_out=1.525), dict(wp_out=2.325)):
        with pytest.raises(ValueError):
            fits(**over)


def test_branch_fingers_fit_beside_the_pins():
    # Under the NMOS: S and A0's contacts keep Cnt.e; over the PMOS: A1's contact on
    # track 9 and the Sb corridor's contact under INNER_M1_HIGH.
    fits(wn=0.98, wp=1.02)
    for over in (dict(wn=0.985), dict(wp=1.025)):
        with pytest.raises(ValueError):
            fits(**over)


def test_fingers_step_one_way():
    with pytest.raises(ValueError):
        fits(wn_inv=0.80)


def test_each_pin_has_a_landing_on_its_own_metal2_track():
    p = fits()
    tracks = {}
    for name, direction, use in cells.ports("WE_MUX2_X2"):
        if use != "signal":
            continue
        found = [l for r in p["metal"][name] for l in landings(r, p["width"])]
        assert found, name
        tracks[name] = {x for x, _ in found}
    # One Metal2 track a pin, so the router reaches each from above without blocking another.
    assert len(set().union(*tracks.values())) == len(tracks)
    # The output spans several pin tracks, as Y of WE_INV_X4.
    x_rows = {y for r in p["metal"]["X"] for _, y in landings(r, p["width"])}
    assert len(x_rows) >= 3


def test_metal1_keeps_m1e_from_the_rails():
    p = fits()
    for net, rects in p["metal"].items():
        for r in rects:
            assert r[1] >= T.INNER_M1_LOW and r[3] <= T.INNER_M1_HIGH, net
