"""The flip-flop's plan (welts.layout.dffrq): bands, corridors, width, pins on the router's grid."""
import pytest

from welts import cells
from welts import template as T
from welts.layout import dffrq
from tests.landing import landings

KIT = dffrq.KIT_SIZES


def fits(**sizes):
    p = dffrq.plan(**dict(KIT, **sizes))
    dffrq.check(p)
    return p


def test_the_cdl_sizes_fit_twenty_two_sites():
    p = fits()
    assert p["width"] == T.cell_width(T.sites_for(p["width"]))
    assert p["width"] == T.cell_width(22)


def test_fingers_past_their_band_raise():
    # NMOS band 1.79 - 0.27 = 1.52 um, PMOS 4.73 - 2.41 = 2.32 um (NW.c at the cell top);
    # the NAND and output widths are drawn as two fingers of half the width.
    for over in (dict(wn_keep=1.525), dict(wp_in=2.325), dict(wn_out=2 * 1.525),
                 dict(wp_out=2 * 2.325)):
        with pytest.raises(ValueError):
            dffrq.plan(**dict(KIT, **over))


def test_output_fingers_fit_under_the_corridors():
    # cn's bottom corridor passes under the output (Gat.b from its NMOS end caps), cn's top
    # corridor over it: 0.90 um NMOS and 1.50 um PMOS fingers fit, 0.005 um more does not.
    fits(wn_out=1.80, wp_out=3.00)
    for over, rule in ((dict(wn_out=1.81), "Gat.b"), (dict(wp_out=3.01), "Gat.b")):
        with pytest.raises(ValueError, match=rule):
            fits(**over)


def test_the_ma_inverter_pmos_keeps_gat_d_from_cn_s_contact():
    # cn's lower poly contact on the transmission gate's riser sits Cnt.e above its PMOS; the ma
    # inverter's PMOS beside it may not grow past that contact's pad.
    fits(wp_ma=1.00)
    with pytest.raises(ValueError, match="Gat.d"):
        fits(wp_ma=1.005)


def test_each_pin_has_a_landing_on_its_own_metal2_track():
    p = fits()
    tracks = {}
    for name, direction, use in cells.ports("WE_DFFRQ_X2"):
        if use != "signal":
            continue
        found = [l for r in p["metal"][name] for l in landings(r, p["width"])]
        assert found, name
        tracks[name] = {x for x, _ in found}
    # One Metal2 track a pin, so the router reaches each from above without blocking another:
    # the four pins have four different tracks (a distinct track for each, fewest choices first).
    used = set()
    for name in sorted(tracks, key=lambda n: len(tracks[n])):
        free = sorted(tracks[name] - used)
        assert free, name
        used.add(free[0])
    assert len(used) == len(tracks) == 4


def test_q_spans_several_pin_tracks():
    p = fits()
    rows = {y for r in p["metal"]["Q"] for _, y in landings(r, p["width"])}
    assert len(rows) >= 3


def test_inner_metal1_keeps_m1e_from_the_rails():
    p = fits()
    for net, rects in p["metal"].items():
        if net in ("VDD", "VSS"):
            continue
        for r in rects:
            assert r[1] >= T.INNER_M1_LOW and r[3] <= T.INNER_M1_HIGH, net


def test_metal1_only_signal_wiring():
    # Inner wiring is GatPoly and Metal1 (architecture section 2): no other layer is drawn.
    p = fits()
    assert {layer for layer, _, _, _ in p["shapes"]} <= {
        "ndiff", "pdiff", "poly", "ndiffc", "pdiffc", "polycont", "metal1"}
