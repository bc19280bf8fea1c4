"""WE_MUX2_X2's layout, static form: X = S ? A1 : A0."""
from welts import magic as M
from welts import template as T
from welts.layout import contact_column, keep, nwell, paint, pin, psd_band, rail_ports, rails

PIN_TRACK_LOW = 2        # S and A0, under the NMOS
WIRE_TRACK = 5           # n's wire in the gap (y = NWELL_Y, as A of WE_INV_X4)
X_TRACKS = (2, 4, 6, 8, 10)  # every other pin track: the landings keep M1.b between them
# Highest P+Activ: NW.c inside the cell's own NWell, which ends at the cell top.
P_TOP = T.PDIFF_TOP_MAX


def _track_x(x):
    """The Metal2 track nearest x."""
    return T.snap(round(x / T.M2_PITCH) * T.M2_PITCH)


def _landing(x, y):
    """A whole Via1 landing on Metal2 track x, pin track y: short across, long along."""
    s = T.snap
    return (s(x - T.VIA1_LAND_SHORT / 2), s(y - T.VIA1_LAND_LONG / 2),
            s(x + T.VIA1_LAND_SHORT / 2), s(y + T.VIA1_LAND_LONG / 2))


def _pad(cont):
    """GatPoly pad around a Cont (Cnt.d)."""
    s = T.snap
    return (s(cont[0] - T.CNT_D), s(cont[1] - T.CNT_D), s(cont[2] + T.CNT_D), s(cont[3] + T.CNT_D))


def plan(wn_inv, wp_inv, wn, wp, wn_out, wp_out):
    """Every coordinate of the cell from the finger widths (um): select inverter, branch
    devices (each of the four per side), output inverter; one finger each."""
    s = T.snap
    L, C, F, c = T.GATE_L, T.CNT_A, T.CNT_F, T.CNT_C
    if not (wn_inv <= wn <= wn_out and wp_inv <= wp <= wp_out):
        raise ValueError("the plan steps Activ from the select inverter to the branches to "
                         "the output inverter: each finger at most the next one's")
    # Vertical: every NMOS finger hangs from NDIFF_TOP. The gap at g1 holds, from the NMOS
    # up, Cnt.e, g1's NMOS contact, Cnt.d, Gat.b, the S bar and Gat.d; the select inverter's
    # and the branches' PMOS stand on its top. The output PMOS stands there too, or lower
    # where it would pass P_TOP.
    n_top = T.NDIFF_TOP
    if s(n_top - wn_out) < T.NDIFF_BOTTOM_MIN:
        raise ValueError(f"output NMOS finger {wn_out} um is over the band's "
                         f"{T.NDIFF_TOP - T.NDIFF_BOTTOM_MIN:.2f} um")
    if s(P_TOP - wp_out) < T.PDIFF_BOTTOM:
        raise ValueError(f"output PMOS finger {wp_out} um is over the band's "
                         f"{P_TOP - T.PDIFF_BOTTOM:.2f} um (NW.c at the cell top)")
    p_bot = s(n_top + T.CNT_E + C + T.CNT_D + T.GAT_B + T.GAT_A + T.GAT_D)
    n_inv, n_core, n_out = ((s(n_top - w), n_top) for w in (wn_inv, wn, wn_out))
    p_inv, p_core = ((p_bot, s(p_bot + w)) for w in (wp_inv, wp))
    p_out = (s(min(p_bot, P_TOP - wp_out)), s(min(p_bot, P_TOP - wp_out) + wp_out))

    # Horizontal, from the left Activ edge.
    x0 = T.ACTIV_SIDE
    c0 = s(x0 + c)
    g0 = s(c0 + C + F)
    s_land_x = _track_x(g0 + L / 2)
    y_low = T.pin_track_y(PIN_TRACK_LOW)
    s_land = _landing(s_land_x, y_low)
    c1 = s(max(g0 + L + F, s_land[2] + T.M1_B))  # S's landing keeps M1.b from c1's VSS strap
    g1 = s(c1 + C + F)
    g2 = s(g1 + L + T.GAT_B)
    c3 = s(g2 + L + F)
    g3 = s(c3 + C + F)
    g4 = s(g3 + L + T.GAT_B)
    step1 = s(g0 + L + T.GAT_D)
    step2 = s(g4 + L + T.GAT_D)
    c5 = s(step2 + c)  # c5's Cont span the output fingers: Cnt.c from step2
    g5 = s(c5 + C + F)
    c6 = s(g5 + L + F)
    x1 = s(c6 + C + c)
    width = T.cell_width(T.sites_for(x1 + T.ACTIV_SIDE))

    # S and A0 under the NMOS: Cont on the track, or lower by Cnt.e from the branches.
    lc1 = s(min(y_low + C / 2, n_core[0] - T.CNT_E))
    s_cont = (s(g0 + L - T.CNT_D - C), s(lc1 - C), s(g0 + L - T.CNT_D), lc1)  # pad left of g0
    a0_cont = (s(g2 + T.CNT_D), s(lc1 - C), s(g2 + T.CNT_D + C), lc1)  # right of g2: g1 is Gat.b away
    a0_land = _landing(_track_x(g2 + L / 2), y_low)

    def low_metal(cont, land):
        return (min(cont[0], land[0]), T.INNER_M1_LOW, max(cont[2], land[2]),
                s(max(cont[3] + T.M1_C1, land[3])))
    s_metal, a0_metal = low_metal(s_cont, s_land), low_metal(a0_cont, a0_land)

    # A1 above the PMOS: Cont centred on the lowest pin track that keeps Cnt.e.
    k = next((k for k in range(T.PIN_TRACK_FIRST, T.PIN_TRACK_LAST + 1)
              if T.pin_track_y(k) - C / 2 >= p_core[1] + T.CNT_E - 1e-9), None)
    if k is None:
        raise ValueError(f"branch PMOS finger {wp} um leaves no pin track for A1 above it")
    y_a1 = T.pin_track_y(k)
    a1_cont = (s(g3 + L - T.CNT_D - C), s(y_a1 - C / 2), s(g3 + L - T.CNT_D), s(y_a1 + C / 2))  # left of g3
    a1_land = _landing(_track_x(g3 + L / 2), y_a1)
    a1_metal = (min(a1_cont[0], a1_land[0]), s(min(a1_cont[1] - T.M1_C1, a1_land[1])),
                max(a1_cont[2], a1_land[2]), T.INNER_M1_HIGH)

    # Gap, left: Sb onto g1's NMOS gate, under the S bar from g0 to g1's PMOS gate.
    gc0 = s(n_top + T.CNT_E)
    sb_cont = (s(g1 + L - T.CNT_D - C), gc0, s(g1 + L - T.CNT_D), s(gc0 + C))  # left of g1
    sb_line = (c0, gc0, s(sb_cont[2] + T.M1_C1), sb_cont[3])
    s_bar = (g0, s(p_bot - T.GAT_D - T.GAT_A), s(g1 + L), s(p_bot - T.GAT_D))
    # Gap, right: n on track 5 to a contact on g5, M1.b short of X's strip.
    y5 = T.track_y(WIRE_TRACK)
    n_cont = (s(c6 - T.M1_B - T.M1_C1 - C), s(y5 - C / 2), s(c6 - T.M1_B - T.M1_C1), s(y5 + C / 2))
    n_pad = _pad(n_cont)
    n_pad = (n_pad[0], n_pad[1], max(n_pad[2], s(g5 + L)), n_pad[3])
    n_line = (c3, n_cont[1], s(n_cont[2] + T.M1_C1), n_cont[3])

    # Corridors: S along the VSS edge (POLY_SIDE from it, as from a side), Sb over A1's pad.
    s_corr = (g0, T.POLY_SIDE, s(g4 + L), s(T.POLY_SIDE + T.GAT_A))
    t0 = s(_pad(a1_cont)[3] + T.GAT_B)
    sb_top_cont = (c0, s(t0 + T.CNT_D), s(c0 + C), s(t0 + T.CNT_D + C))
    sb_corr = (s(c0 - T.CNT_D), t0, s(g4 + L), s(t0 + T.GAT_A))

    # Diffusion Cont columns: (kind, x, y0, y1, Metal1 to a rail or not).
    sb_strap_top = s(sb_line[1] - T.M1_B - T.M1_C1)
    cols = [
        ("ndiffc", c0, s(n_inv[0] + c), s(n_top - c), False),
        ("pdiffc", c0, s(p_bot + c), s(p_inv[1] - c), False),
        ("ndiffc", c1, s(n_inv[0] + c), s(min(n_top - c, sb_strap_top)), True),
        ("pdiffc", c1, s(p_bot + c), s(p_inv[1] - c), True),
        ("ndiffc", c3, s(max(n_core[0] + c, a0_metal[3] + T.M1_B + T.M1_C1)), s(n_top - c), False),
        ("pdiffc", c3, s(p_bot + c), s(min(p_core[1] - c, a1_metal[1] - T.M1_B - T.M1_C1)), False),
        ("ndiffc", c5, s(n_out[0] + c), s(n_top - c), True),
        ("pdiffc", c5, s(p_out[0] + c), s(p_out[1] - c), True),
        ("ndiffc", c6, s(max(n_out[0] + c, T.INNER_M1_LOW + T.M1_C1)), s(n_top - c), False),
        ("pdiffc", c6, s(p_out[0] + c), s(min(p_out[1] - c, T.INNER_M1_HIGH - T.M1_C1)), False),
    ]
    sb_strip = (c0, s(cols[0][2] - T.M1_C1), s(c0 + C), s(sb_top_cont[3] + T.M1_C1))
    n_strip = (c3, s(cols[4][2] - T.M1_C1), s(c3 + C), s(cols[5][3] + T.M1_C1))
    x_strip = (c6, T.INNER_M1_LOW, s(c6 + C), T.INNER_M1_HIGH)
    x_land_x = _track_x(c6)
    x_lands = [_landing(x_land_x, T.pin_track_y(k)) for k in X_TRACKS]
    x_bumps = [(l[0], l[1], x_strip[2], l[3]) for l in x_lands]

    gates = dict(g0=g0, g1=g1, g2=g2, g3=g3, g4=g4, g5=g5)
    poly = [
        (g0, s_corr[1], s(g0 + L), s(p_inv[1] + T.GAT_C)),            # S
        (g1, s(n_core[0] - T.GAT_C), s(g1 + L), _pad(sb_cont)[1]),    # Sb, NMOS
        (g1, s_bar[1], s(g1 + L), s(p_core[1] + T.GAT_C)),            # S, PMOS
        (g2, _pad(a0_cont)[1], s(g2 + L), s(p_core[1] + T.GAT_C)),    # A0
        (g3, s(n_core[0] - T.GAT_C), s(g3 + L), _pad(a1_cont)[1]),    # A1
        (g4, s_corr[1], s(g4 + L), s(n_top + T.GAT_C)),               # S, NMOS
        (g4, s(p_bot - T.GAT_C), s(g4 + L), sb_corr[3]),              # Sb, PMOS
        (g5, s(n_out[0] - T.GAT_C), s(g5 + L), s(p_out[1] + T.GAT_C)),  # n
        s_corr, sb_corr, s_bar,
        _pad(s_cont), _pad(a0_cont), _pad(a1_cont), _pad(sb_cont), n_pad, _pad(sb_top_cont),
    ]
    return dict(
        width=width, x0=x0, x1=x1, step1=step1, step2=step2, n_top=n_top, p_bot=p_bot,
        c0=c0, c1=c1, c3=c3, c5=c5, c6=c6, gates=gates,
        ndiff=[(x0, n_inv[0], step1, n_top), (step1, n_core[0], step2, n_top),
               (step2, n_out[0], x1, n_top)],
        pdiff=[(x0, p_bot, step1, p_inv[1]), (step1, p_bot, step2, p_core[1]),
               (step2, p_out[0], x1, p_out[1])],
        n_inv=n_inv, n_core=n_core, n_out=n_out, p_inv=p_inv, p_core=p_core, p_out=p_out,
        cols=cols, poly=poly, s_corr=s_corr, sb_corr=sb_corr, s_bar=s_bar,
        polycont=dict(S=s_cont, A0=a0_cont, A1=a1_cont, Sb=sb_cont, n=n_cont, Sb_top=sb_top_cont),
        n_pad=n_pad,
        metal=dict(S=[s_metal], A0=[a0_metal], A1=[a1_metal], X=[x_strip] + x_bumps,
                   Sb=[sb_strip, sb_line], n=[n_strip, n_line]),
        lands=dict(S=[s_land], A0=[a0_land], A1=[a1_land], X=x_lands),
    )


def check(p):
    """The spacings the plan must keep; a failure names its rule."""
    s = T.snap
    L, C = T.GATE_L, T.CNT_A
    g = p["gates"]
    pc, m = p["polycont"], p["metal"]
    pad = {k: _pad(v) for k, v in pc.items()}
    cols = p["cols"]
    c1_n_top = s(cols[2][3] + T.M1_C1)     # c1's VSS strap, top
    c1_p_bot = s(cols[3][2] - T.M1_C1)     # c1's VDD strap, bottom
    c5_n_top = s(cols[6][3] + T.M1_C1)
    c5_p_bot = s(cols[7][2] - T.M1_C1)
    sb_strip, sb_line = m["Sb"]
    n_strip, n_line = m["n"]
    x_lands = p["lands"]["X"]
    cap_top = s(p["p_core"][1] + T.GAT_C)
    cap_bot = s(p["n_core"][0] - T.GAT_C)
    need = [
        ("Activ side", p["x0"], T.ACTIV_SIDE),
        ("Activ side", p["width"] - p["x1"], T.ACTIV_SIDE),
        ("GatPoly side", p["sb_corr"][0], T.POLY_SIDE),
        ("GatPoly side", pad["S"][0], T.POLY_SIDE),
        ("GatPoly edge", T.ROW_HEIGHT - p["poly"][7][3], T.POLY_SIDE),
        ("NW.c", T.ROW_HEIGHT - p["p_out"][1], T.NW_C),
        ("GatPoly edge", T.ROW_HEIGHT - pad["Sb_top"][3], T.POLY_SIDE),
        ("Metal1 side", m["S"][0][0], T.M1_SIDE),
        ("Metal1 side", p["c0"], T.M1_SIDE),
        ("Metal1 side", p["width"] - m["X"][0][2], T.M1_SIDE),
        # Activ steps: Gat.d from the gates beside them, Cnt.c around c5's Cont.
        ("Gat.d", p["step1"] - (g["g0"] + L), T.GAT_D),
        ("Gat.d", p["step2"] - (g["g4"] + L), T.GAT_D),
        ("Cnt.c", p["c5"] - p["step2"], T.CNT_C),
        ("Cnt.f", p["c1"] - (g["g0"] + L), T.CNT_F),
        # Gap, left: g1's NMOS contact, the S bar, the Sb wire.
        ("Cnt.e", pc["Sb"][1] - p["n_top"], T.CNT_E),
        ("Gat.b", p["s_bar"][1] - pad["Sb"][3], T.GAT_B),
        ("Gat.d", p["p_bot"] - p["s_bar"][3], T.GAT_D),
        ("Gat.b", pad["Sb"][0] - (g["g0"] + L), T.GAT_B),
        ("Gat.b", g["g2"] - p["s_bar"][2], T.GAT_B),
        ("M1.b", sb_line[1] - c1_n_top, T.M1_B),
        ("M1.b", c1_p_bot - sb_line[3], T.M1_B),
        ("M1.b", n_strip[0] - sb_line[2], T.M1_B),
        # Gap, right: n's wire and g5's contact.
        ("Cnt.e", pc["n"][1] - p["n_top"], T.CNT_E),
        ("Cnt.e", p["p_out"][0] - pc["n"][3], T.CNT_E),
        ("Gat.b", p["n_pad"][0] - (g["g4"] + L), T.GAT_B),
        ("Gat.b", (p["p_bot"] - T.GAT_C) - (p["n_top"] + T.GAT_C), T.GAT_B),
        ("M1.b", n_line[1] - c5_n_top, T.M1_B),
        ("M1.b", c5_p_bot - n_line[3], T.M1_B),
        ("M1.b", p["c6"] - n_line[2], T.M1_B),
        ("M1.b", n_line[1] - x_lands[1][3], T.M1_B),
        ("M1.b", x_lands[2][1] - n_line[3], T.M1_B),
        # Under the NMOS: S and A0, the S corridor.
        ("Cnt.e", p["n_inv"][0] - pc["S"][3], T.CNT_E),
        ("Cnt.e", p["n_core"][0] - pc["A0"][3], T.CNT_E),
        ("Gat.d", p["n_core"][0] - pad["A0"][3], T.GAT_D),
        ("Gat.b", pad["S"][1] - p["s_corr"][3], T.GAT_B),
        ("Gat.b", pad["A0"][1] - p["s_corr"][3], T.GAT_B),
        ("Gat.b", cap_bot - p["s_corr"][3], T.GAT_B),
        ("Gat.b", g["g3"] - pad["A0"][2], T.GAT_B),
        ("M1.b", p["c1"] - m["S"][0][2], T.M1_B),
        ("M1.b", sb_strip[1] - m["S"][0][3], T.M1_B),
        ("M1.b", n_strip[1] - m["A0"][0][3], T.M1_B),
        # The pads' Metal1 is no wider than its Cont on one side at least: end caps.
        ("M1.c1", pc["S"][1] - m["S"][0][1], T.M1_C1),
        ("M1.c1", pc["A0"][1] - m["A0"][0][1], T.M1_C1),
        ("M1.c1", m["S"][0][3] - pc["S"][3], T.M1_C1),
        ("M1.c1", m["A0"][0][3] - pc["A0"][3], T.M1_C1),
        ("M1.d", (m["S"][0][2] - m["S"][0][0]) * (m["S"][0][3] - m["S"][0][1]), T.M1_D),
        ("M1.d", (m["A0"][0][2] - m["A0"][0][0]) * (m["A0"][0][3] - m["A0"][0][1]), T.M1_D),
        # Above the PMOS: A1, the Sb corridor and its contact on c0's strip.
        ("Cnt.e", pc["A1"][1] - p["p_core"][1], T.CNT_E),
        ("Cnt.e", pc["Sb_top"][1] - p["p_inv"][1], T.CNT_E),
        ("Gat.b", pad["A1"][0] - (g["g2"] + L), T.GAT_B),
        ("Gat.b", g["g4"] - pad["A1"][2], T.GAT_B),
        ("Gat.b", p["sb_corr"][1] - pad["A1"][3], T.GAT_B),
        ("Gat.b", p["sb_corr"][1] - cap_top, T.GAT_B),
        ("M1.b", m["A1"][0][1] - n_strip[3], T.M1_B),
        ("M1.b", p["c5"] - m["A1"][0][2], T.M1_B),
        ("M1.c1", pc["A1"][1] - m["A1"][0][1], T.M1_C1),
        ("M1.c1", m["A1"][0][3] - pc["A1"][3], T.M1_C1),
        ("M1.d", (m["A1"][0][2] - m["A1"][0][0]) * (m["A1"][0][3] - m["A1"][0][1]), T.M1_D),
        ("M1.e", T.ROW_HEIGHT - T.RAIL_WIDTH / 2 - sb_strip[3], T.M1_E),
        # X's landings beside c5's straps; each is under 0.30 um high, so M1.b, not M1.e.
        ("M1.b", x_lands[0][0] - (p["c5"] + C), T.M1_B),
        ("M1.b", x_lands[1][1] - x_lands[0][3], T.M1_B),
    ]
    keep(need)


def tcl(name, wn_inv, wp_inv, wn, wp, wn_out, wp_out, header):
    p = plan(wn_inv, wp_inv, wn, wp, wn_out, wp_out)
    check(p)
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w)
    body += paint("ndiff", p["ndiff"])
    body += paint("pdiff", p["pdiff"])
    body += paint("poly", p["poly"])
    # Cont columns; sources' Metal1 runs on to their rail.
    for kind, x, y0, y1, to_rail in p["cols"]:
        if to_rail:
            ends = (0, y1) if kind == "ndiffc" else (y0, T.ROW_HEIGHT)
            body += M.paint("metal1", x, ends[0], x + T.CNT_A, ends[1])
        body += contact_column(kind, x, y0, y1)
    for net in ("Sb", "n", "S", "A0", "A1", "X"):
        body += paint("metal1", p["metal"][net])
    body += paint("polycont", p["polycont"].values())
    for port in ("A0", "A1", "S", "X"):
        body += pin(name, port, *p["metal"][port][0])
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
