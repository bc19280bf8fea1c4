"""The tie family: HI and LO from a cross-coupled pair with diode-connected starters."""
from welts import magic as M
from welts import template as T
from welts.layout import contact_column, keep, nwell, paint, pin, psd_band, rail_ports, rails

# Gap lines: HI on the template's contact track, LO one track below
HI_TRACK = 5
LO_TRACK = 4


def plan(wn, wp):
    """Every coordinate of the cell, from the NMOS and PMOS finger widths (um)."""
    s = T.snap
    C, E, L = T.CNT_A, T.CNT_C, T.GATE_L
    half = T.VIA1_LAND_SHORT / 2

    # Lines in the gap, each a pin track high enough for a Via1 landing.
    hi_y, lo_y = T.pin_track_y(HI_TRACK), T.pin_track_y(LO_TRACK)
    hi_line_y = (s(hi_y - half), s(hi_y + half))
    lo_line_y = (s(lo_y - half), s(lo_y + half))
    hi_cy, lo_cy = s(hi_y - C / 2), s(lo_y - C / 2)

    # Bands: the NMOS top keeps Cnt.e from LO's poly contact and its source metal M1.b
    # from LO's line; the PMOS bottom likewise from HI's.
    n1 = s(min(T.NDIFF_TOP, lo_cy - T.CNT_E, lo_line_y[0] - T.M1_B + E - T.M1_C1))
    p0 = s(max(T.PDIFF_BOTTOM, hi_cy + C + T.CNT_E, hi_line_y[1] + T.M1_B - E + T.M1_C1))
    ndiff = (s(n1 - wn), n1)
    pdiff = (p0, s(p0 + wp))
    if ndiff[0] < T.NDIFF_BOTTOM_MIN - 1e-9:
        raise ValueError(f"NMOS finger {wn} um is over the {n1 - T.NDIFF_BOTTOM_MIN:.3f} um under LO's line")
    if pdiff[1] > T.PDIFF_TOP_MAX + 1e-9:
        raise ValueError(f"PMOS finger {wp} um is over the {T.PDIFF_TOP_MAX - p0:.3f} um above HI's line")

    # Columns, as WE_INV_X4: source, g1 (HI), drain, g2 (LO), source.
    diff_w = 2 * E + 3 * C + 2 * L + 4 * T.CNT_F
    width = T.cell_width(T.sites_for(diff_w + 2 * T.ACTIV_SIDE))
    x0 = s((width - diff_w) / 2)
    cols = [s(x0 + E + i * T.GATE_PITCH) for i in range(3)]
    gates = [s(c + C + T.CNT_F) for c in cols[:2]]

    # Poly contacts centred on their gates, HI's on g1 and LO's on g2.
    pcs = dict(HI=(s(gates[0] + L / 2 - C / 2), hi_cy), LO=(s(gates[1] + L / 2 - C / 2), lo_cy))
    pads = {k: (s(x - T.CNT_D), s(y - T.CNT_D), s(x + C + T.CNT_D), s(y + C + T.CNT_D))
            for k, (x, y) in pcs.items()}
    poly = [(g, s(ndiff[0] - T.GAT_C), s(g + L), s(pdiff[1] + T.GAT_C)) for g in gates]

    # Lines: HI from its landing on the left Metal2 track to the drain column, LO from the
    # drain column to its landing on the right one.
    hi_x = s(round(x0 / T.M2_PITCH) * T.M2_PITCH)
    lo_x = s(width - hi_x)
    hi_line = (s(hi_x - T.VIA1_LAND_LONG / 2), hi_line_y[0], s(cols[1] + C), hi_line_y[1])
    lo_line = (cols[1], lo_line_y[0], s(lo_x + T.VIA1_LAND_LONG / 2), lo_line_y[1])

    # Contact columns (kind, x, y0, y1); drains keep M1.e from the rails.
    n_rows = (s(ndiff[0] + E), s(ndiff[1] - E))
    p_rows = (s(pdiff[0] + E), s(pdiff[1] - E))
    contacts = dict(
        vss0=("ndiffc", cols[0]) + n_rows,
        lo=("ndiffc", cols[1], s(max(n_rows[0], T.INNER_M1_LOW + T.M1_C1)), n_rows[1]),
        vss2=("ndiffc", cols[2]) + n_rows,
        vdd0=("pdiffc", cols[0]) + p_rows,
        hi=("pdiffc", cols[1], p_rows[0], s(min(p_rows[1], T.INNER_M1_HIGH - T.M1_C1))),
        vdd2=("pdiffc", cols[2]) + p_rows,
    )
    ends = {k: (s(y0 - T.M1_C1), s(y1 + T.M1_C1)) for k, (_, _, y0, y1) in contacts.items()}
    metal = dict(
        hi_line=hi_line,
        lo_line=lo_line,
        hi_drop=(cols[1], hi_line[1], s(cols[1] + C), ends["hi"][1]),
        lo_rise=(cols[1], ends["lo"][0], s(cols[1] + C), lo_line[3]),
        vss0=(cols[0], 0, s(cols[0] + C), ends["vss0"][1]),
        vss2=(cols[2], 0, s(cols[2] + C), ends["vss2"][1]),
        vdd0=(cols[0], ends["vdd0"][0], s(cols[0] + C), T.ROW_HEIGHT),
        vdd2=(cols[2], ends["vdd2"][0], s(cols[2] + C), T.ROW_HEIGHT),
    )
    return dict(width=width, x0=x0, x1=s(x0 + diff_w), ndiff=ndiff, pdiff=pdiff, cols=cols,
                gates=gates, pcs=pcs, pads=pads, poly=poly, contacts=contacts, metal=metal,
                pins=dict(HI=hi_line, LO=lo_line))


def check(p):
    """The spacings the plan must keep; a failure names its rule."""
    C, L = T.CNT_A, T.GATE_L
    width = p["width"]
    (n0, n1), (p0, p1) = p["ndiff"], p["pdiff"]
    g1, g2 = p["gates"]
    pc, pad, m, con = p["pcs"], p["pads"], p["metal"], p["contacts"]
    need = [
        # Poly contacts keep Cnt.e to Activ, their pads Gat.d.
        ("Cnt.e", pc["LO"][1] - n1, T.CNT_E),
        ("Cnt.e", p0 - (pc["HI"][1] + C), T.CNT_E),
        ("Gat.d", pad["LO"][1] - n1, T.GAT_D),
        ("Gat.d", p0 - pad["HI"][3], T.GAT_D),
        # Each pad keeps Gat.b from the other gate.
        ("Gat.b", g2 - pad["HI"][2], T.GAT_B),
        ("Gat.b", pad["LO"][0] - (g1 + L), T.GAT_B),
        # Each line holds its poly contact.
        ("M1.c1", pc["HI"][0] - m["hi_line"][0], T.M1_C1),
        ("M1.c1", m["lo_line"][2] - (pc["LO"][0] + C), T.M1_C1),
        ("M1.c", pc["HI"][1] - m["hi_line"][1], 0),
        ("M1.c", m["lo_line"][3] - (pc["LO"][1] + C), 0),
        # Metal1: the two lines, and each line from the source columns it crosses.
        ("M1.b", m["hi_line"][1] - m["lo_line"][3], T.M1_B),
        ("M1.b", m["vdd0"][1] - m["hi_line"][3], T.M1_B),
        ("M1.b", m["lo_line"][1] - m["vss2"][3], T.M1_B),
        ("M1.b", m["lo_line"][0] - m["vss0"][2], T.M1_B),
        ("M1.b", m["vdd2"][0] - m["hi_line"][2], T.M1_B),
        ("M1.b", m["hi_drop"][0] - m["vdd0"][2], T.M1_B),
        ("M1.b", m["vdd2"][0] - m["hi_drop"][2], T.M1_B),
        ("M1.d", (m["hi_line"][2] - m["hi_line"][0]) * (m["hi_line"][3] - m["hi_line"][1]), T.M1_D),
        ("M1.d", (m["lo_line"][2] - m["lo_line"][0]) * (m["lo_line"][3] - m["lo_line"][1]), T.M1_D),
        # Drains keep M1.e from the rails; each contact row holds a cut.
        ("M1.e", m["lo_rise"][1] - T.INNER_M1_LOW, 0),
        ("M1.e", T.INNER_M1_HIGH - m["hi_drop"][3], 0),
        ("Cnt.a", con["lo"][3] - con["lo"][2], C),
        ("Cnt.a", con["hi"][3] - con["hi"][2], C),
        # Cell sides.
        ("Activ side", p["x0"], T.ACTIV_SIDE),
        ("Activ side", width - p["x1"], T.ACTIV_SIDE),
        ("GatPoly side", pad["HI"][0], T.POLY_SIDE),
        ("GatPoly side", width - pad["LO"][2], T.POLY_SIDE),
        ("Metal1 side", m["hi_line"][0], T.M1_SIDE),
        ("Metal1 side", width - m["lo_line"][2], T.M1_SIDE),
    ]
    keep(need)


def tcl(name, wn, wp, header):
    p = plan(wn, wp)
    check(p)
    s = T.snap
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w)
    body += M.paint("ndiff", p["x0"], p["ndiff"][0], p["x1"], p["ndiff"][1])
    body += M.paint("pdiff", p["x0"], p["pdiff"][0], p["x1"], p["pdiff"][1])
    body += paint("poly", p["poly"] + list(p["pads"].values()))
    body += paint("metal1", p["metal"].values())
    for kind, x, y0, y1 in p["contacts"].values():
        body += contact_column(kind, x, y0, y1)
    for x, y in p["pcs"].values():
        body += M.paint("polycont", x, y, s(x + T.CNT_A), s(y + T.CNT_A))
    for pin_name, r in p["pins"].items():
        body += pin(name, pin_name, *r)
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
