"""WE_INV_X4's layout: two fingers a side on one drain column."""
from welts import magic as M
from welts import template as T
from welts.layout import contact_column, keep, nwell, pin, psd_band, rail_ports, rails


def plan(wn, wp):
    """Every coordinate of the cell, from the finger widths wn and wp (um)."""
    s = T.snap
    ndiff = (s(T.NDIFF_TOP - wn), T.NDIFF_TOP)
    pdiff = (T.PDIFF_BOTTOM, s(T.PDIFF_BOTTOM + wp))
    if ndiff[0] < T.NDIFF_BOTTOM_MIN:
        raise ValueError(f"NMOS finger {wn} um is over the band's {T.NDIFF_TOP - T.NDIFF_BOTTOM_MIN:.2f} um")
    if pdiff[1] > T.PDIFF_TOP_MAX:
        raise ValueError(f"PMOS finger {wp} um is over the band's {T.PDIFF_TOP_MAX - T.PDIFF_BOTTOM:.2f} um")
    diff_w = 2 * T.CNT_C + 3 * T.CNT_A + 2 * T.GATE_L + 4 * T.CNT_F
    width = T.cell_width(T.sites_for(diff_w + 2 * T.ACTIV_SIDE))
    x0 = s((width - diff_w) / 2)
    cols = [s(x0 + T.CNT_C + i * T.GATE_PITCH) for i in range(3)]
    gates = [s(c + T.CNT_A + T.CNT_F) for c in cols[:2]]
    # Y's strip holds a Via1 landing on the Metal2 track nearest its contact column.
    y_track = round((cols[1] + T.CNT_A / 2) / T.M2_PITCH) * T.M2_PITCH
    y_strip = (s(min(cols[1], y_track - T.VIA1_LAND_SHORT / 2)),
               s(max(cols[1] + T.CNT_A, y_track + T.VIA1_LAND_SHORT / 2)))
    # A: a poly contact over the left source column, in the gap, on track 5.
    a_y = T.pin_track_y(5)
    pc = (cols[0], s(a_y - T.CNT_A / 2), cols[0] + T.CNT_A, s(a_y + T.CNT_A / 2))
    pad = (s(pc[0] - T.CNT_D), s(pc[1] - T.CNT_D), s(pc[2] + T.CNT_D), s(pc[3] + T.CNT_D))
    a_track = round((cols[0] + T.CNT_A / 2) / T.M2_PITCH) * T.M2_PITCH
    a_metal = (s(min(pad[0], a_track - T.VIA1_LAND_LONG / 2)), pad[1],
               s(y_strip[0] - T.M1_B), pad[3])
    return dict(width=width, ndiff=ndiff, pdiff=pdiff, x0=x0, x1=s(x0 + diff_w), cols=cols,
                gates=gates, y_strip=y_strip, pc=pc, pad=pad, a_metal=a_metal)


def check(p):
    """The spacings the plan must keep; a failure names its rule."""
    width = p["width"]
    need = [
        ("Cnt.e", p["pc"][1] - p["ndiff"][1], T.CNT_E),
        ("Cnt.e", p["pdiff"][0] - p["pc"][3], T.CNT_E),
        ("Gat.d", p["pad"][1] - p["ndiff"][1], T.GAT_D),
        ("Gat.d", p["pdiff"][0] - p["pad"][3], T.GAT_D),
        ("Activ side", p["x0"], T.ACTIV_SIDE),
        ("Activ side", width - p["x1"], T.ACTIV_SIDE),
        ("GatPoly side", p["pad"][0], T.POLY_SIDE),
        ("Metal1 side", p["a_metal"][0], T.M1_SIDE),
        ("Metal1 side", width - (p["cols"][2] + T.CNT_A), T.M1_SIDE),
        ("M1.b", p["y_strip"][0] - p["a_metal"][2], T.M1_B),
        ("M1.b", p["y_strip"][0] - (p["cols"][0] + T.CNT_A), T.M1_B),
        ("M1.b", p["cols"][2] - p["y_strip"][1], T.M1_B),
        ("M1.d", (p["a_metal"][2] - p["a_metal"][0]) * (p["a_metal"][3] - p["a_metal"][1]), T.M1_D),
    ]
    keep(need)


def tcl(name, wn, wp, header):
    p = plan(wn, wp)
    check(p)
    s = T.snap
    w, cols, gates = p["width"], p["cols"], p["gates"]
    (n0, n1), (p0, p1) = p["ndiff"], p["pdiff"]
    c = T.CNT_C
    body = rails(w) + nwell(w) + psd_band(w)
    body += M.paint("ndiff", p["x0"], n0, p["x1"], n1)
    body += M.paint("pdiff", p["x0"], p0, p["x1"], p1)
    # Gates from end cap to end cap, joined by a bar in the gap, and A's pad.
    for g in gates:
        body += M.paint("poly", g, s(n0 - T.GAT_C), g + T.GATE_L, s(p1 + T.GAT_C))
    body += M.paint("poly", p["pad"][0], p["pad"][1], gates[1] + T.GATE_L, p["pad"][3])
    # Sources: contacts over the whole finger, Metal1 on to the rail.
    for x in (cols[0], cols[2]):
        body += M.paint("metal1", x, 0, x + T.CNT_A, s(n1 - c))
        body += contact_column("ndiffc", x, s(n0 + c), s(n1 - c))
        body += M.paint("metal1", x, s(p0 + c), x + T.CNT_A, T.ROW_HEIGHT)
        body += contact_column("pdiffc", x, s(p0 + c), s(p1 - c))
    # Drain: Y's strip, its contacts kept M1.e from the rails.
    ys = p["y_strip"]
    body += M.paint("metal1", ys[0], T.INNER_M1_LOW, ys[1], T.INNER_M1_HIGH)
    body += contact_column("ndiffc", cols[1], s(max(n0 + c, T.INNER_M1_LOW + T.M1_C1)), s(n1 - c))
    body += contact_column("pdiffc", cols[1], s(p0 + c), s(min(p1 - c, T.INNER_M1_HIGH - T.M1_C1)))
    # A: poly contact and its Metal1 pad on track 5.
    am = p["a_metal"]
    body += M.paint("metal1", *am)
    body += M.paint("polycont", *p["pc"])
    body += pin(name, "A", *am)
    body += pin(name, "Y", ys[0], T.INNER_M1_LOW, ys[1], T.INNER_M1_HIGH)
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
