"""The flip-flop's plan (welts.layout.dffrq): bands, width, pins on the router's grid."""
import pathlib

import pytest

from welts import cells
from welts import template as T
from welts.layout import dffrq
from tests.landing import landings

SIZES = dffrq.SIZES
CDL = pathlib.Path(__file__).resolve().parents[1] / "cells/WE_DFFRQ_X2/WE_DFFRQ_X2.cdl"


def fits(**sizes):
    p = dffrq.plan(dict(SIZES, **sizes))
    p["pins"] = dffrq._pins(p)
    dffrq.check(p)
    return p


def test_the_cdl_s_sizes_fit_twenty_sites():
    p = fits()
    assert p["width"] == T.cell_width(T.sites_for(p["width"]))
    assert p["width"] == T.cell_width(20)


def test_sizes_are_the_cdl_s():
    # One finger a device: each kind's width is the CDL's w= for its devices.
    widths = {}
    for line in CDL.read_text().splitlines():
        if line.startswith("M"):
            f = line.split()
            widths[f[0]] = float([x for x in f if x.startswith("w=")][0][2:-1])
    kind = dict(MN0="clk_n", MN1="clk_n", MP0="clk_p", MP1="clk_p", MN2="mi_n", MN3="mi_n",
                MP2="mi_p", MP3="mi_p", MN4="ma_n", MP4="ma_p", MN5="k_n", MN6="k_n", MN7="k_n",
                MP5="k_p", MP6="k_p", MP7="k_p", MN8="tg_n", MP8="tg_p", MN9="nd_n",
                MN10="nd_n", MP9="nd_p", MP10="nd_p", MN11="sk_n", MN12="sk_n", MP11="sk_p",
                MP12="sk_p", MN13="out_n", MP13="out_p")
    assert sorted(widths) == sorted(kind)
    for dev, k in kind.items():
        assert SIZES[k] == widths[dev], dev


# Each finger kind's band (um): the template's for the output inverter; the NAND's NMOS keeps
# Gat.d over the RESET_B corridor, its PMOS Cnt.e over RESET_B's contact; fingers over the
# clock corridors keep Gat.b from them; the clock's PMOS and the keeper's keep Gat.b under
# the poly contacts of cp and p5 over them.
BANDS = dict(out_n=1.52, out_p=2.32, nd_n=1.50, nd_p=1.48, clk_n=0.74, mi_n=0.74, k_n=0.74,
             ma_n=0.74, tg_n=0.74, sk_n=0.74, clk_p=1.12, k_p=0.42, mi_p=1.18, ma_p=1.14,
             tg_p=1.14, sk_p=1.14)


def test_every_finger_kind_has_its_band():
    assert sorted(BANDS) == sorted(SIZES)
    for kind, w in SIZES.items():
        assert w <= BANDS[kind], kind


@pytest.mark.parametrize("kind", sorted(BANDS))
def test_a_finger_just_past_its_band_raises(kind):
    fits(**{kind: BANDS[kind]})
    with pytest.raises(ValueError):
        fits(**{kind: T.snap(BANDS[kind] + 0.005)})


def test_each_pin_has_a_landing_on_its_own_metal2_track():
    p = fits()
    tracks = {}
    for name, direction, use in cells.ports("WE_DFFRQ_X2"):
        if use != "signal":
            continue
        found = [l for r in p["pins"][name] for l in landings(r, p["width"])]
        assert found, name
        tracks[name] = {x for x, _ in found}
    # Four pins, four Metal2 tracks.
    assert len(set().union(*tracks.values())) == len(tracks) == 4
    # Q spans several pin tracks, as X of WE_MUX2_X2.
    q_rows = {y for r in p["pins"]["Q"] for _, y in landings(r, p["width"])}
    assert len(q_rows) >= 3


def test_inner_wiring_is_gatpoly_and_metal1_only():
    # Architecture section 2: no Metal2 in a cell unless no plan in Metal1 and GatPoly fits.
    p = fits()
    assert {layer for layer, *_ in p["shapes"]} <= {
        "ndiff", "pdiff", "poly", "metal1", "ndiffc", "pdiffc", "polycont"}


def test_metal1_keeps_m1e_from_the_rails():
    p = fits()
    for layer, net, x0, y0, x1, y1 in p["shapes"]:
        if layer == "metal1" and net not in ("VSS", "VDD"):
            assert y0 >= T.INNER_M1_LOW and y1 <= T.INNER_M1_HIGH, (net, y0, y1)


def test_check_names_the_rule_of_a_broken_spacing(monkeypatch):
    # CLK's contact moved down onto c1's: Gat.b between the pads, M1.b between their Metal1.
    monkeypatch.setattr(dffrq, "CLK_Y", dffrq.TB)
    monkeypatch.setattr(dffrq, "PADS", [(k, n, dffrq.TB if n == "CLK" else y, w, v)
                                        for k, n, y, w, v in dffrq.PADS])
    with pytest.raises(ValueError, match="Gat.b|M1.b"):
        fits()


@pytest.mark.parametrize("end", ["left", "right"])
def test_activ_just_past_the_cell_side_fails(end):
    # The first column's Activ reaching 0.005 um past ACTIV_SIDE from the left side, or the
    # last one's from the right (where the plan leaves more room): the side is measured on
    # the drawn Activ, not taken on trust.
    p = fits()
    shapes = [k for k, sh in enumerate(p["shapes"]) if sh[0] in ("ndiff", "pdiff")]
    if end == "left":
        k = min(shapes, key=lambda i: p["shapes"][i][2])
        layer, net, x0, y0, x1, y1 = p["shapes"][k]
        p["shapes"][k] = (layer, net, T.snap(T.ACTIV_SIDE - 0.005), y0, x1, y1)
    else:
        k = max(shapes, key=lambda i: p["shapes"][i][4])
        layer, net, x0, y0, x1, y1 = p["shapes"][k]
        p["shapes"][k] = (layer, net, x0, y0, T.snap(p["width"] - T.ACTIV_SIDE + 0.005), y1)
    with pytest.raises(ValueError, match="Activ side"):
        dffrq.check(p)
