"""WE_XOR2_X2's layout: X = A ^ B as a NOR2 into an AOI21."""
from welts import magic as M
from welts import template as T
from welts.layout import contact_column, keep, nwell, paint, pin, psd_band, rail_ports, rails

# The PMOS break at s2: drain contact, Cnt.c, Act.b, Cnt.c, drain contact.
BREAK = T.snap(2 * T.CNT_A + 2 * T.CNT_C + T.ACT_B)


def plan(wn_nor, wp_nor, wn_aoi, wp_aoi):
    """Every coordinate of the cell, from the NOR and AOI finger widths (um)."""
    s = T.snap
    C, F, E, L, P = T.CNT_A, T.CNT_F, T.CNT_C, T.GATE_L, T.GATE_PITCH
    top_n, bot_p = T.NDIFF_TOP, T.PDIFF_BOTTOM
    for what, w, band in (("NMOS", wn_aoi, top_n - T.NDIFF_BOTTOM_MIN),
                          ("PMOS", wp_aoi, T.PDIFF_TOP_MAX - bot_p)):
        if w > band + 1e-9:
            raise ValueError(f"{what} finger {w} um is over the band's {band:.2f} um")
    for what, nor, aoi in (("NMOS", wn_nor, wn_aoi), ("PMOS", wp_nor, wp_aoi)):
        if nor >= aoi:
            raise ValueError(f"{what} NOR finger {nor} um is not narrower than the AOI's {aoi} um")

    # Columns. g2 to g3 spans the PMOS break; every other pitch is the contacted one.
    diff_w = s(E + C + F + P + (L + F + BREAK + F) + 2 * P + L + F + C + E)
    width = T.cell_width(T.sites_for(diff_w + 2 * T.ACTIV_SIDE))
    x0 = s((width - diff_w) / 2)
    c0 = s(x0 + E)
    g1 = s(c0 + C + F)
    c1 = s(g1 + L + F)
    g2 = s(c1 + C + F)
    c2n = s(g2 + L + F)                     # PMOS n, end of the NOR finger
    c2p = s(c2n + C + E + T.ACT_B + E)      # PMOS p, start of the AOI finger
    g3 = s(c2p + C + F)
    c3 = s(g3 + L + F)
    g4 = s(c3 + C + F)
    c4 = s(g4 + L + F)
    g5 = s(c4 + C + F)
    c5 = s(g5 + L + F)
    x1 = s(c5 + C + E)

    # Diffusion. The NMOS NOR finger sits at the top of the band and steps down to the AOI
    # finger past g2's end cap (Gat.d); the PMOS NOR finger sits at the foot of the band.
    n_nor_bot, n_aoi_bot = s(top_n - wn_nor), s(top_n - wn_aoi)
    p_nor_top, p_aoi_top = s(bot_p + wp_nor), s(bot_p + wp_aoi)
    x_step = s(g2 + L + T.GAT_D)
    ndiff = [(x0, n_nor_bot, x_step, top_n), (x_step, n_aoi_bot, x1, top_n)]
    pdiff = [(x0, bot_p, s(c2n + C + E), p_nor_top), (s(c2p - E), bot_p, x1, p_aoi_top)]

    # Levels in the gap, from the NMOS up: B's contact as low as Cnt.e allows, n's as high;
    # n's line keeps M1.b from B's contact metal, X's jog keeps M1.b below n's contact metal.
    b_cy = s(top_n + T.CNT_E)                              # B's poly contact on g4, bottom
    n_cy = s(bot_p - T.CNT_E - C)                          # n's poly contact on g5, bottom
    n_line = (s(b_cy + C + T.M1_C1 + T.M1_B), s(b_cy + C + T.M1_C1 + T.M1_B + C))
    jog = (s(n_cy - T.M1_C1 - T.M1_B - C), s(n_cy - T.M1_C1 - T.M1_B))
    p_line = (s(n_line[1] + T.M1_B), s(n_line[1] + T.M1_B + C))

    # B: its line on the highest pin track whose contact keeps Cnt.e below the NOR NMOS.
    b_track = int((n_nor_bot - T.CNT_E - C / 2) / T.M1_PITCH + 1e-9)
    b_y = T.pin_track_y(b_track)
    b_line_y = (s(b_y - T.VIA1_LAND_SHORT / 2), s(b_y + T.VIA1_LAND_SHORT / 2))
    b1_c = (s(c0 + C + T.M1_B), s(b_y - C / 2))            # contact on g1, M1.b from VSS at s0
    b4_c = s((g3 + L + T.GAT_B + T.CNT_D + c4 - T.M1_B - C) / 2)  # on g4, between g3 and X
    n5_c = s((g4 + L + T.GAT_B + T.CNT_D + c5 - T.M1_B - C) / 2)  # on g5, between g4 and X
    b_line = (b1_c[0], b_line_y[0], s(b4_c + C), b_line_y[1])
    b_rise = (b4_c, b_line_y[0], s(b4_c + C), s(b_cy + C + T.M1_C1))

    # A: its line on the lowest pin track whose contact keeps Cnt.e above the NOR PMOS,
    # from M1.b past VDD at s0 to M1.b before p at s2.
    a_track = int((p_nor_top + T.CNT_E + C / 2) / T.M1_PITCH - 1e-9) + 1
    a_y = T.pin_track_y(a_track)
    a_c = (s(g2 + L / 2 - C / 2), s(a_y - C / 2))
    a_line = (s(c0 + C + T.M1_B), s(a_y - T.VIA1_LAND_SHORT / 2),
              s(c2p - T.M1_B), s(a_y + T.VIA1_LAND_SHORT / 2))

    # Contacts on Activ: (kind, x, y0, y1) columns CNT_A wide.
    hi = s(min(p_aoi_top - E, T.INNER_M1_HIGH - T.M1_C1))
    nor_n = (s(n_nor_bot + E), s(top_n - E))
    nor_p = (s(bot_p + E), s(p_nor_top - E))
    vss2_y = s(n_aoi_bot + E)
    cols = dict(
        vss0=("ndiffc", c0) + nor_n,
        n1=("ndiffc", c1) + nor_n,
        x4=("ndiffc", c4, s(max(n_aoi_bot + E, T.INNER_M1_LOW + T.M1_C1)), s(top_n - E)),
        vss5=("ndiffc", c5, s(n_aoi_bot + E), s(jog[0] - T.M1_B - T.M1_C1)),
        vdd0=("pdiffc", c0) + nor_p,
        n2=("pdiffc", c2n) + nor_p,
        p2=("pdiffc", c2p, s(p_line[0] + T.M1_C1), hi),
        vdd3=("pdiffc", c3, s(p_line[1] + T.M1_B + T.M1_C1), s(p_aoi_top - E)),
        p4=("pdiffc", c4, s(p_line[0] + T.M1_C1), hi),
        x5=("pdiffc", c5, s(bot_p + E), hi),
    )
    # VSS at s2: one row of two contacts under B's line, end caps left and right.
    vss2_x = s((x_step + E + g3 - F) / 2 - (2 * C + T.CNT_B) / 2)
    vss2 = (vss2_x, vss2_y, s(vss2_x + 2 * C + T.CNT_B), s(vss2_y + C))

    # Poly contacts (x, y of the cut's lower left) and their pads.
    pcs = dict(b1=b1_c, a2=a_c, b4=(b4_c, b_cy), n5=(n5_c, n_cy))
    pads = {k: (s(x - T.CNT_D), s(y - T.CNT_D), s(x + C + T.CNT_D), s(y + C + T.CNT_D))
            for k, (x, y) in pcs.items()}
    # GatPoly: columns from end cap to end cap (or to their pads), and A's bar in the gap.
    gates = [g1, g2, g3, g4, g5]
    poly = [
        (g1, pads["b1"][1], s(g1 + L), s(p_nor_top + T.GAT_C)),
        (g2, s(n_nor_bot - T.GAT_C), s(g2 + L), pads["a2"][3]),
    ] + [(g, s(n_aoi_bot - T.GAT_C), s(g + L), s(p_aoi_top + T.GAT_C)) for g in (g3, g4, g5)]
    a_bar = (g2, s(top_n + T.GAT_D), s(g3 + L), s(top_n + T.GAT_D + L))

    # X: drain at s4, jog over g5, strip at s5; the strip widens onto its Metal2 track above
    # n's line (M1.b), where it takes the Via1 landing.
    x_track = s(round((c5 + C / 2) / T.M2_PITCH) * T.M2_PITCH)
    x_strip = (s(min(c5, x_track - T.VIA1_LAND_SHORT / 2)), s(p_line[0]),
               s(max(c5 + C, x_track + T.VIA1_LAND_SHORT / 2)), T.INNER_M1_HIGH)

    metal = dict(
        b_line=b_line,
        b_rise=b_rise,
        b1=(b1_c[0], s(b1_c[1] - T.M1_C1), s(b1_c[0] + C), s(b1_c[1] + C + T.M1_C1)),
        b4=(b4_c, s(b_cy - T.M1_C1), s(b4_c + C), s(b_cy + C + T.M1_C1)),
        vss2=(s(vss2[0] - T.M1_C1), 0, s(vss2[2] + T.M1_C1), vss2[3]),
        n1_rise=(c1, s(nor_n[0] - T.M1_C1), s(c1 + C), n_line[1]),
        n_line=(c1, n_line[0], s(n5_c + C), n_line[1]),
        n2_rise=(c2n, n_line[0], s(c2n + C), s(nor_p[1] + T.M1_C1)),
        n5=(n5_c, s(n_cy - T.M1_C1), s(n5_c + C), s(n_cy + C + T.M1_C1)),
        a_line=a_line,
        x4_col=(c4, T.INNER_M1_LOW, s(c4 + C), jog[1]),
        x_jog=(c4, jog[0], s(c5 + C), jog[1]),
        x5_col=(c5, jog[0], s(c5 + C), T.INNER_M1_HIGH),
        x_strip=x_strip,
        p_line=(c2p, p_line[0], s(c4 + C), p_line[1]),
    )
    pins = dict(A=a_line, B=b_line, X=x_strip)
    return dict(width=width, x0=x0, x1=x1, gates=gates, ndiff=ndiff, pdiff=pdiff,
                cols=cols, vss2=vss2, pcs=pcs, pads=pads, poly=poly, a_bar=a_bar,
                metal=metal, pins=pins, x_step=x_step, b_track=b_track, a_track=a_track)


def check(p):
    """The spacings the plan must keep; a failure names its rule."""
    C = T.CNT_A
    (nx0, n_nor_bot, _, top_n), (x_step, n_aoi_bot, x1, _) = p["ndiff"]
    (_, bot_p, nor_end, p_nor_top), (aoi_start, _, _, p_aoi_top) = p["pdiff"]
    g1, g2, g3, g4, g5 = p["gates"]
    L = T.GATE_L
    pc, pad, m, cols = p["pcs"], p["pads"], p["metal"], p["cols"]
    width = p["width"]
    need = [
        # Poly contacts keep Cnt.e to Activ and their pads Gat.d (SG13G2 Layout Rules).
        ("Cnt.e", n_nor_bot - (pc["b1"][1] + C), T.CNT_E),
        ("Cnt.e", pc["a2"][1] - p_nor_top, T.CNT_E),
        ("Cnt.e", pc["b4"][1] - top_n, T.CNT_E),
        ("Cnt.e", bot_p - (pc["n5"][1] + C), T.CNT_E),
        ("Cnt.e", x_step - (pc["b1"][0] + C), T.CNT_E),
        ("Cnt.e", aoi_start - (pc["a2"][0] + C), T.CNT_E),
        ("Gat.d", n_nor_bot - pad["b1"][3], T.GAT_D),
        ("Gat.d", pad["a2"][1] - p_nor_top, T.GAT_D),
        ("Gat.d", pad["b4"][1] - top_n, T.GAT_D),
        ("Gat.d", bot_p - pad["n5"][3], T.GAT_D),
        ("Gat.d", p["a_bar"][1] - top_n, T.GAT_D),
        ("Gat.d", x_step - (g2 + L), T.GAT_D),
        # Pads and the bar keep Gat.b from the next column.
        ("Gat.b", g2 - pad["b1"][2], T.GAT_B),
        ("Gat.b", pad["a2"][0] - (g1 + L), T.GAT_B),
        ("Gat.b", pad["b4"][0] - (g3 + L), T.GAT_B),
        ("Gat.b", g5 - pad["b4"][2], T.GAT_B),
        ("Gat.b", pad["n5"][0] - (g4 + L), T.GAT_B),
        ("Gat.b", pad["b4"][0] - p["a_bar"][2], T.GAT_B),
        # Each pad reaches its column.
        ("pad on g1", min(pad["b1"][2], g1 + L) - max(pad["b1"][0], g1), 0),
        ("pad on g4", min(pad["b4"][2], g4 + L) - max(pad["b4"][0], g4), 0),
        ("pad on g5", min(pad["n5"][2], g5 + L) - max(pad["n5"][0], g5), 0),
        # NOR fingers leave room for their own contacts (Cnt.c around CNT_A).
        ("Cnt.c", top_n - n_nor_bot, C + 2 * T.CNT_C),
        ("Cnt.c", p_nor_top - bot_p, C + 2 * T.CNT_C),
        ("Cnt.c", n_nor_bot - n_aoi_bot, 0),
        # Metal1 spacings the plan relies on.
        ("M1.b", m["b1"][0] - (cols["vss0"][1] + C), T.M1_B),
        ("M1.b", m["b_line"][1] - m["vss2"][3], T.M1_B),
        ("M1.b", m["n1_rise"][1] - m["b_line"][3], T.M1_B),
        ("M1.b", m["n_line"][1] - m["b4"][3], T.M1_B),
        ("M1.b", m["n5"][1] - m["x_jog"][3], T.M1_B),
        ("M1.b", cols["x4"][1] - m["b4"][2], T.M1_B),
        ("M1.b", cols["x4"][1] - m["b_line"][2], T.M1_B),
        ("M1.b", cols["x5"][1] - m["n5"][2], T.M1_B),
        ("M1.b", m["x_jog"][1] - (cols["vss5"][3] + T.M1_C1), T.M1_B),
        ("M1.b", m["p_line"][1] - m["n_line"][3], T.M1_B),
        ("M1.b", cols["vdd3"][2] - T.M1_C1 - m["p_line"][3], T.M1_B),
        ("M1.b", m["a_line"][1] - m["n2_rise"][3], T.M1_B),
        ("M1.b", m["a_line"][0] - (cols["vdd0"][1] + C), T.M1_B),
        ("M1.b", cols["p2"][1] - m["a_line"][2], T.M1_B),
        ("M1.b", m["x_strip"][0] - (cols["p4"][1] + C), T.M1_B),
        ("M1.b", m["x_strip"][1] - m["n_line"][3], T.M1_B),
        ("M1.b", cols["p2"][1] - (cols["n2"][1] + C), T.M1_B),
        # Contact rows hold at least one cut.
        ("Cnt.a", cols["vss5"][3] - cols["vss5"][2], C),
        ("Cnt.a", cols["vdd3"][3] - cols["vdd3"][2], C),
        ("Cnt.a", cols["p2"][3] - cols["p2"][2], C),
        # Inner Metal1 keeps M1.e from the rails; pins sit on pin tracks.
        ("M1.e", m["b_line"][1] - T.INNER_M1_LOW, 0),
        ("M1.e", T.INNER_M1_HIGH - m["a_line"][3], 0),
        # Cell sides.
        ("Activ side", nx0, T.ACTIV_SIDE),
        ("Activ side", width - x1, T.ACTIV_SIDE),
        ("GatPoly side", pad["b1"][0], T.POLY_SIDE),
        ("Metal1 side", cols["vss0"][1], T.M1_SIDE),
        ("Metal1 side", width - m["x_strip"][2], T.M1_SIDE),
    ]
    keep(need)


def tcl(name, wn_nor, wp_nor, wn_aoi, wp_aoi, header):
    p = plan(wn_nor, wp_nor, wn_aoi, wp_aoi)
    check(p)
    s = T.snap
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w)
    body += paint("ndiff", p["ndiff"])
    body += paint("pdiff", p["pdiff"])
    body += paint("poly", p["poly"] + [p["a_bar"]] + list(p["pads"].values()))
    # Metal1 first, then the contacts over it; rail-side columns run on to their rails.
    body += paint("metal1", p["metal"].values())
    for key, (kind, x, y0, y1) in p["cols"].items():
        body += contact_column(kind, x, y0, y1)
        if key in ("vss0", "vss5"):
            body += M.paint("metal1", x, 0, s(x + T.CNT_A), y1)
        if key in ("vdd0", "vdd3"):
            body += M.paint("metal1", x, y0, s(x + T.CNT_A), T.ROW_HEIGHT)
    body += M.paint("ndiffc", *p["vss2"])
    for x, y in p["pcs"].values():
        body += M.paint("polycont", x, y, s(x + T.CNT_A), s(y + T.CNT_A))
    for pin_name, r in p["pins"].items():
        body += pin(name, pin_name, *r)
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
