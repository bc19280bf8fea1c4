"""The buffer family: two inverter stages on one Activ strip a band."""
from welts import magic as M
from welts import template as T
from welts.layout import contact_column, keep, nwell, paint, pin, psd_band, rail_ports, rails


def track_strip(x, y0, y1):
    """A drain column's Metal1, widened to a Via1 landing on its nearest Metal2 track."""
    s = T.snap
    track = round((x + T.CNT_A / 2) / T.M2_PITCH) * T.M2_PITCH
    return (s(min(x, track - T.VIA1_LAND_SHORT / 2)), y0,
            s(max(x + T.CNT_A, track + T.VIA1_LAND_SHORT / 2)), y1)


def plan(wn_first, wp_first, wn_out, wp_out):
    """Every coordinate of the cell, from the first and output stages' finger widths (um)."""
    s = T.snap
    C, E, F, L, P = T.CNT_A, T.CNT_C, T.CNT_F, T.GATE_L, T.GATE_PITCH
    top_n, bot_p = T.NDIFF_TOP, T.PDIFF_BOTTOM
    for what, w, band in (("NMOS", wn_out, top_n - T.NDIFF_BOTTOM_MIN),
                          ("PMOS", wp_out, T.PDIFF_TOP_MAX - bot_p)):
        if w > band + 1e-9:
            raise ValueError(f"{what} finger {w} um is over the band's {band:.2f} um")
    for what, first, out in (("NMOS", wn_first, wn_out), ("PMOS", wp_first, wp_out)):
        if first > out + 1e-9:
            raise ValueError(f"{what} first-stage finger {first} um is wider than the output's {out} um")

    # columns c0 to c6 at the contacted pitch, gates g1 to g6 between them
    diff_w = s(2 * E + C + 6 * P)
    width = T.cell_width(T.sites_for(diff_w + 2 * T.ACTIV_SIDE))
    x0 = s((width - diff_w) / 2)
    x1 = s(x0 + diff_w)
    cols = [s(x0 + E + i * P) for i in range(7)]
    gates = [s(c + C + F) for c in cols[:6]]

    # Diffusion: the first stage's fingers keep to the gap side of each band, and the
    # strip steps out to the output's past g2's end caps (Gat.d).
    n_first, n_out = s(top_n - wn_first), s(top_n - wn_out)
    p_first, p_out = s(bot_p + wp_first), s(bot_p + wp_out)
    x_step = s(gates[1] + L + T.GAT_D)
    ndiff = [(x0, n_first, x_step, top_n), (x_step, n_out, x1, top_n)]
    pdiff = [(x0, bot_p, x_step, p_first), (x_step, bot_p, x1, p_out)]
    poly = [(g, s(n_first - T.GAT_C), s(g + L), s(p_first + T.GAT_C)) for g in gates[:2]]
    poly += [(g, s(n_out - T.GAT_C), s(g + L), s(p_out + T.GAT_C)) for g in gates[2:]]

    # Poly contacts in the gap on track 5: A's over c0, net1's Gat.b right of g2.
    gap_y = T.pin_track_y(5)
    cy0, cy1 = s(gap_y - C / 2), s(gap_y + C / 2)
    pcs = dict(a=(cols[0], cy0, s(cols[0] + C), cy1))
    net1_x = s(gates[1] + L + T.GAT_B + T.CNT_D)
    pcs["net1"] = (net1_x, cy0, s(net1_x + C), cy1)
    pads = {k: (s(r[0] - T.CNT_D), s(r[1] - T.CNT_D), s(r[2] + T.CNT_D), s(r[3] + T.CNT_D))
            for k, r in pcs.items()}
    a_bar = (pads["a"][0], pads["a"][1], s(gates[1] + L), pads["a"][3])
    out_bar = (pads["net1"][0], pads["net1"][1], s(gates[5] + L), pads["net1"][3])

    # Contacts on Activ: sources over the whole finger, drains kept M1.e from the rails.
    lo, hi = s(T.INNER_M1_LOW + T.M1_C1), s(T.INNER_M1_HIGH - T.M1_C1)
    n_src = [(s(n + E), s(top_n - E)) for n in (n_first, n_out)]
    p_src = [(s(bot_p + E), s(p - E)) for p in (p_first, p_out)]
    n_drain = [(max(y0, lo), y1) for y0, y1 in n_src]
    p_drain = [(y0, min(y1, hi)) for y0, y1 in p_src]
    sources = [(cols[0], 0), (cols[2], 0), (cols[4], 1), (cols[6], 1)]
    drains = [(cols[1], 0), (cols[3], 1), (cols[5], 1)]
    contacts = [("ndiffc", x) + n_src[k] for x, k in sources]
    contacts += [("pdiffc", x) + p_src[k] for x, k in sources]
    contacts += [("ndiffc", x) + n_drain[k] for x, k in drains]
    contacts += [("pdiffc", x) + p_drain[k] for x, k in drains]
    # Source Metal1 ends at the diffusion on the gap side, leaving the gap free.
    source_ends = (s(top_n - E + T.M1_C1), s(bot_p + E - T.M1_C1))

    # A: Metal1 over its contact, out to a Via1 landing on the nearest Metal2 track.
    a_track = round((cols[0] + C / 2) / T.M2_PITCH) * T.M2_PITCH
    a_metal = (s(min(pads["a"][0], a_track - T.VIA1_LAND_LONG / 2)), pads["a"][1],
               s(cols[1] - T.M1_B), pads["a"][3])

    # net1: the c1 strip, and a bar in the gap over g2 to its contact. The contact's end caps
    # are above and below, since one on its right would come within M1.b of X's strip at c3.
    net1_strip = (cols[1], s(n_drain[0][0] - T.M1_C1), s(cols[1] + C), s(p_drain[0][1] + T.M1_C1))
    net1_bar = (cols[1], cy0, pcs["net1"][2], cy1)
    net1_cap = (net1_x, s(cy0 - T.M1_C1), pcs["net1"][2], s(cy1 + T.M1_C1))

    # X: strips on c3 and c5, joined by a bar in the gap over c4
    x_strips = [track_strip(cols[i], T.INNER_M1_LOW, T.INNER_M1_HIGH) for i in (3, 5)]
    x_bar = (cols[3], cy0, s(cols[5] + C), cy1)

    metal = dict(a=a_metal, net1_strip=net1_strip, net1_bar=net1_bar, net1_cap=net1_cap,
                 x3=x_strips[0], x5=x_strips[1], x_bar=x_bar)
    pins = dict(A=a_metal, X=x_strips[1])
    return dict(width=width, x0=x0, x1=x1, cols=cols, gates=gates, x_step=x_step,
                ndiff=ndiff, pdiff=pdiff, poly=poly, pcs=pcs, pads=pads, a_bar=a_bar,
                out_bar=out_bar, contacts=contacts, sources=[x for x, _ in sources],
                source_ends=source_ends, metal=metal, pins=pins)


def check(p):
    """The spacings the plan must keep; a failure names its rule."""
    s = T.snap
    C, L = T.CNT_A, T.GATE_L
    (_, n_first, _, top_n), _ = p["ndiff"]
    (_, bot_p, _, p_first), _ = p["pdiff"]
    cols, gates, pc, pad, m = p["cols"], p["gates"], p["pcs"], p["pads"], p["metal"]
    n_end, p_end = p["source_ends"]
    width = p["width"]
    need = [
        # poly contacts and pads in the gap
        ("Cnt.e", pc["a"][1] - top_n, T.CNT_E),
        ("Cnt.e", bot_p - pc["a"][3], T.CNT_E),
        ("Cnt.e", pc["net1"][1] - top_n, T.CNT_E),
        ("Cnt.e", bot_p - pc["net1"][3], T.CNT_E),
        ("Gat.d", pad["a"][1] - top_n, T.GAT_D),
        ("Gat.d", bot_p - pad["a"][3], T.GAT_D),
        ("Gat.d", pad["net1"][1] - top_n, T.GAT_D),
        ("Gat.d", bot_p - pad["net1"][3], T.GAT_D),
        ("Gat.b", p["out_bar"][0] - p["a_bar"][2], T.GAT_B),
        # the step past g2
        ("Gat.d", p["x_step"] - (gates[1] + L), T.GAT_D),
        ("Cnt.c", top_n - n_first, s(C + 2 * T.CNT_C)),
        ("Cnt.c", p_first - bot_p, s(C + 2 * T.CNT_C)),
        # Metal1 in the gap against the source ends
        ("M1.b", m["a"][1] - n_end, T.M1_B),
        ("M1.b", p_end - m["a"][3], T.M1_B),
        ("M1.b", m["net1_cap"][1] - n_end, T.M1_B),
        ("M1.b", p_end - m["net1_cap"][3], T.M1_B),
        ("M1.b", m["x_bar"][1] - n_end, T.M1_B),
        ("M1.b", p_end - m["x_bar"][3], T.M1_B),
        # Metal1 side by side
        ("M1.b", cols[1] - m["a"][2], T.M1_B),
        ("M1.b", cols[1] - (cols[0] + C), T.M1_B),
        ("M1.b", cols[2] - m["net1_strip"][2], T.M1_B),
        ("M1.b", m["x3"][0] - m["net1_cap"][2], T.M1_B),
        ("M1.b", m["x3"][0] - (cols[2] + C), T.M1_B),
        ("M1.b", cols[4] - m["x3"][2], T.M1_B),
        ("M1.b", m["x5"][0] - (cols[4] + C), T.M1_B),
        ("M1.b", cols[6] - m["x5"][2], T.M1_B),
        ("M1.d", (m["a"][2] - m["a"][0]) * (m["a"][3] - m["a"][1]), T.M1_D),
        # inner Metal1 keeps M1.e from the rails
        ("M1.e", m["net1_strip"][1] - T.INNER_M1_LOW, 0),
        ("M1.e", T.INNER_M1_HIGH - m["net1_strip"][3], 0),
        # cell sides
        ("Activ side", p["x0"], T.ACTIV_SIDE),
        ("Activ side", width - p["x1"], T.ACTIV_SIDE),
        ("GatPoly side", pad["a"][0], T.POLY_SIDE),
        ("GatPoly side", width - p["out_bar"][2], T.POLY_SIDE),
        ("Metal1 side", m["a"][0], T.M1_SIDE),
        ("Metal1 side", width - (cols[6] + C), T.M1_SIDE),
    ]
    keep(need)


def tcl(name, wn_first, wp_first, wn_out, wp_out, header):
    p = plan(wn_first, wp_first, wn_out, wp_out)
    check(p)
    s = T.snap
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w)
    body += paint("ndiff", p["ndiff"])
    body += paint("pdiff", p["pdiff"])
    body += paint("poly", p["poly"] + [p["a_bar"], p["out_bar"]])

    # Metal1 first, then the contacts over it; sources run on to their rails.
    body += paint("metal1", p["metal"].values())
    for kind, x, y0, y1 in p["contacts"]:
        if x in p["sources"]:
            if kind == "ndiffc":
                body += M.paint("metal1", x, 0, s(x + T.CNT_A), y1)
            else:
                body += M.paint("metal1", x, y0, s(x + T.CNT_A), T.ROW_HEIGHT)
        body += contact_column(kind, x, y0, y1)
    body += paint("polycont", p["pcs"].values())

    for pin_name, r in p["pins"].items():
        body += pin(name, pin_name, *r)
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
