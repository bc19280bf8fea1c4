"""WE_DFFRQ_X2's layout: Q takes D on CLK rise, RESET_B low clears Q."""
from welts import magic as M
from welts import template as T
from welts.layout import nwell, paint, pin, psd_band, rail_ports, rails

L, C, F, E = T.GATE_L, T.CNT_A, T.CNT_F, T.CNT_C
s = T.snap

# (gate net N, gate net P, N left, N right, P left, P right, N finger, P finger): index = column.
COLUMNS = [
    ("CLK", "CLK", "cn", "VSS", "cn", "VDD", "clk_n", "clk_p"),
    ("cn", "cn", "VSS", "cp", "VDD", "cp", "clk_n", "clk_p"),
    ("D", "D", "VSS", "n2", "VDD", "p2", "mi_n", "mi_p"),
    ("cn", "cp", "n2", "m", "p2", "m", "mi_n", "mi_p"),
    ("cp", "cn", "m", "n5", "m", "p5", "k_n", "k_p"),
    ("ma", "ma", "n5", "n6", "p5", "VDD", "k_n", "k_p"),
    ("RESET_B", "RESET_B", "n6", "VSS", "VDD", "p5", "k_n", "k_p"),
    ("m", "m", "VSS", "ma", "VDD", "ma", "ma_n", "ma_p"),
    ("cp", "cn", "ma", "s", "ma", "s", "tg_n", "tg_p"),
    ("cn", "cp", "s", "n11", "s", "p11", "sk_n", "sk_p"),
    ("sb", "sb", "n11", "VSS", "p11", "VDD", "sk_n", "sk_p"),
    ("RESET_B", "RESET_B", "VSS", "n9", "VDD", "sb", "nd_n", "nd_p"),
    ("s", "s", "n9", "sb", "sb", "VDD", "nd_n", "nd_p"),
    ("sb", "sb", "VSS", "Q", "VDD", "Q", "out_n", "out_p"),
]
# The CDL's widths (um), by finger kind: clock inverters, master input, master keeper,
# ma inverter, transmission gate, slave keeper, sb NAND, output inverter.
SIZES = dict(clk_n=0.74, clk_p=1.12, mi_n=0.42, mi_p=0.55, k_n=0.42, k_p=0.42,
             ma_n=0.74, ma_p=1.00, tg_n=0.74, tg_p=1.00, sk_n=0.42, sk_p=0.42,
             nd_n=1.48, nd_p=1.48, out_n=1.48, out_p=2.24)

INTERNAL = {"n2", "n5", "n6", "n9", "n11", "p2", "p11"}
RAIL = {"VSS", "VDD"}

CAP = T.M1_C1
TRACK_PITCH = s(T.M1_A + T.M1_B)            # 0.34: a Metal1 line and M1.b
CORRIDOR_LOW = (T.POLY_SIDE, s(T.POLY_SIDE + T.GAT_A))                        # cn, under VSS
CORRIDOR_HIGH = (s(T.ROW_HEIGHT - T.POLY_SIDE - T.GAT_A), s(T.ROW_HEIGHT - T.POLY_SIDE))  # cp, under VDD
# The corridors under VSS (cn from c1 to c3, RESET_B from c6 to c11) and the cp one under VDD
# (from the cp drains to c9): every other gate over them ends Gat.b away, so the NMOS fingers
# over the low ones keep Gat.c + Gat.b clear of them, the PMOS fingers under the high one too.
N_SPAN = SIZES["clk_n"]  # widest NMOS finger over a low corridor (clock, ma inverter, gate: 0.74)
N_FLOOR = s(CORRIDOR_LOW[1] + T.GAT_B + T.GAT_C)       # 0.58
N_TOP = s(N_FLOOR + N_SPAN)                             # 1.32: those fingers hang from here
P_CEIL = s(CORRIDOR_HIGH[0] - T.GAT_B - T.GAT_C)        # 4.46

# Channel tracks: bottom y of each Metal1 line (0.16 um high), from the NMOS up.
TA = s(N_TOP + T.CNT_E)           # 1.46: poly contacts keep Cnt.e from the NMOS
TB = s(TA + TRACK_PITCH)          # 1.80
L1 = s(TB + TRACK_PITCH)          # 2.14
L2 = s(L1 + C + 2 * T.CNT_D + T.GAT_B)  # 2.62: c4's and c8's two pads keep Gat.b
TM = s(L2 + TRACK_PITCH)          # 2.96: m's PMOS drain to c7, ma's bridge
# PMOS floors: M1.b from TM, the highest line under the master and the slave, to their
# contacts' Metal1. The clock's: M1.b from CLK's Metal1, and at least PDIFF_BOTTOM; its cp
# drain then has room above for a poly contact that feeds the cp corridor.
P_FLOOR = dict(master=s(TM + C + T.M1_B - (E - CAP)))      # 3.28
# Near the NAND and the output inverter (their fingers use the template's bands).
NAND_S = s(T.NDIFF_TOP - E + CAP + T.M1_B)  # 1.95: s on c12, M1.b over the NAND's NMOS contacts
SB_OUT = s(T.NDIFF_TOP - E + CAP + T.M1_B + CAP)  # 2.00: sb's contact on c13, M1.b over VSS's Metal1
P_FLOOR_NAND = s(T.PDIFF_TOP_MAX - SIZES["nd_p"])  # 3.25: the NAND's PMOS reaches NW.c's limit
RB_NAND = s(P_FLOOR_NAND - T.CNT_E - C)    # 2.95: RESET_B's contact on c11 (its pin), Cnt.e under it
SB_MID = s(RB_NAND - 2 * T.CNT_D - T.GAT_B - C)  # 2.47: sb's contact on c10, Gat.b under c11's pad
# The slave's PMOS: M1.b over c11's contact Metal1 (the VDD contact after c10 is beside it).
P_FLOOR["slave"] = s(RB_NAND + C + CAP + T.M1_B - (E - CAP))  # 3.32
CN_Y = s(TA + CAP)                         # 1.51: c1's contact, M1.b over the VSS contact's Metal1
CLK_Y = s(CN_Y + C + 2 * T.CNT_D + T.GAT_B + T.CNT_D)  # 2.06: CLK's contact on c0, Gat.b over c1's pad
P_FLOOR["clk"] = max(T.PDIFF_BOTTOM, s(CLK_Y + C + CAP + T.M1_B - (E - CAP)))  # 2.43
# p5's two PMOS contacts (after c4 and after c6) are joined by GatPoly over the master's PMOS:
# a poly contact over each keeps Cnt.e from its Activ and Gat.b over the caps beside it.
# ma's drains, between c7 and c8 under the lines L1 and L2, are joined by a GatPoly bridge
# in a slot widened for it: Gat.b from c7, a 0.30 um pad, Gat.b to c8's pads (0.17 um left of c8).
CN_BAR = (s(L2), s(L2 + T.GAT_A))          # the cn bar from c8 to c9, at L2's contacts
# cp's poly contact over the clock's PMOS: Cnt.e over it, Gat.b over c1's cap beside it.
CP_UP = s(P_FLOOR["clk"] + SIZES["clk_p"] + T.GAT_C + T.GAT_B + T.CNT_D)  # 3.98
# p5's poly contacts over the keeper's PMOS (0.42 um on the master floor): Gat.b over the caps.
P5_Y = s(P_FLOOR["master"] + SIZES["k_p"] + T.GAT_C + T.GAT_B + T.CNT_D)  # 4.13
BRIDGE_SLOT = s(T.GAT_B + C + 2 * T.CNT_D + T.GAT_B + (C + T.CNT_D - L + T.CNT_D))  # 0.83

OVER_CORRIDOR = ("clk_n", "mi_n", "k_n", "ma_n", "tg_n", "sk_n")
FLOORS = dict(clk_p="clk", mi_p="master", k_p="master", ma_p="slave", tg_p="slave", sk_p="slave")


def _fingers(w):
    """(bottom, top) of every finger kind from the widths dict w (um); a finger over its
    band raises, naming the rule that bounds it."""
    f = {}
    for k in OVER_CORRIDOR:
        if w[k] > N_TOP - N_FLOOR + 1e-9:
            raise ValueError(f"Gat.b: NMOS finger {k} {w[k]} um leaves its caps under "
                             f"{T.GAT_B} um from the cn corridor (band {N_TOP - N_FLOOR:.2f} um)")
        f[k] = (s(N_TOP - w[k]), N_TOP)
    for k, floor in FLOORS.items():
        lo = P_FLOOR[floor]
        if lo + w[k] > P_CEIL + 1e-9:
            raise ValueError(f"Gat.b: PMOS finger {k} {w[k]} um leaves its caps under "
                             f"{T.GAT_B} um from the cp corridor (band {P_CEIL - lo:.2f} um)")
        f[k] = (lo, s(lo + w[k]))
    for k in ("nd_n", "out_n"):
        if T.NDIFF_TOP - w[k] < T.NDIFF_BOTTOM_MIN - 1e-9:
            raise ValueError(f"NMOS finger {k} {w[k]} um is over the band's "
                             f"{T.NDIFF_TOP - T.NDIFF_BOTTOM_MIN:.2f} um")
        f[k] = (s(T.NDIFF_TOP - w[k]), T.NDIFF_TOP)
    if P_FLOOR_NAND + w["nd_p"] > T.PDIFF_TOP_MAX + 1e-9:
        raise ValueError(f"NW.c: NAND PMOS finger {w['nd_p']} um over its band "
                         f"{T.PDIFF_TOP_MAX - P_FLOOR_NAND:.2f} um (Cnt.e to RESET_B's contact)")
    f["nd_p"] = (P_FLOOR_NAND, s(P_FLOOR_NAND + w["nd_p"]))
    if T.PDIFF_TOP_MAX - w["out_p"] < T.PDIFF_BOTTOM - 1e-9:
        raise ValueError(f"PMOS finger out_p {w['out_p']} um is over the band's "
                         f"{T.PDIFF_TOP_MAX - T.PDIFF_BOTTOM:.2f} um")
    f["out_p"] = (s(T.PDIFF_TOP_MAX - w["out_p"]), T.PDIFF_TOP_MAX)
    return f


SLOT_W = dict(unc=T.GAT_B, cont=s(2 * F + C), brk=s(2 * F + 2 * C + 2 * E + T.ACT_B))


def _slot_kind(left, right):
    if left != right:
        return "brk"
    return "unc" if left in INTERNAL else "cont"


def _track_x(x):
    return s(round(x / T.M2_PITCH) * T.M2_PITCH)


def plan(widths):
    """Every shape of the cell from the finger widths (um): a dict of lists of
    (layer, net, x0, y0, x1, y1), and the columns' x."""
    f = _fingers(widths)
    n = len(COLUMNS)
    # Slots 1..n-1 between columns; slot 0 and slot n are the ends.
    kinds = {}
    for k in range(1, n):
        a, b = COLUMNS[k - 1], COLUMNS[k]
        kinds[k] = (_slot_kind(a[3], b[2]), _slot_kind(a[5], b[4]))
    g = [s(T.ACTIV_SIDE + E + C + F)]
    for k in range(1, n):
        w = max(SLOT_W[kinds[k][0]], SLOT_W[kinds[k][1]])
        if k == 8:
            w = max(w, BRIDGE_SLOT)
        g.append(s(g[-1] + L + w))
    x_end = s(g[-1] + L + F + C + E)
    width = T.cell_width(T.sites_for(x_end + T.ACTIV_SIDE))
    shapes = []

    def add(layer, net, x0, y0, x1, y1):
        shapes.append((layer, net, s(x0), s(y0), s(x1), s(y1)))

    def fing(k, side):
        return _finger(f, k, side)

    # Diffusion contacts: (side, net, x, y0, y1) per slot.
    conts = []
    for side, li, ri in (("N", 2, 3), ("P", 4, 5)):
        dk = "ndiffc" if side == "N" else "pdiffc"
        # left end and right end
        ends = [(T.ACTIV_SIDE + E, COLUMNS[0][li], fing(0, side)),
                (g[-1] + L + F, COLUMNS[-1][ri], fing(n - 1, side))]
        for k in range(1, n):
            kind = kinds[k][0 if side == "N" else 1]
            a, b = fing(k - 1, side), fing(k, side)
            w = g[k] - g[k - 1] - L
            if kind == "cont":
                lo, hi = max(a[0], b[0]), min(a[1], b[1])
                ends.append((g[k - 1] + L + (w - C) / 2, COLUMNS[k][li], (lo, hi)))
            elif kind == "brk":
                ends.append((g[k - 1] + L + F, COLUMNS[k - 1][ri], a))
                ends.append((g[k] - F - C, COLUMNS[k][li], b))
        for x, net, (lo, hi) in ends:
            y0, y1 = s(lo + E), s(hi - E)
            if side == "N":
                if hi <= N_TOP + 1e-9:
                    y1 = min(y1, s(TA - T.M1_B - CAP))
                if net != "VSS":
                    y0 = max(y0, s(T.INNER_M1_LOW + CAP))
            else:
                if net != "VDD":
                    y1 = min(y1, s(T.INNER_M1_HIGH - CAP))
            conts.append((side, dk, net, s(x), y0, y1))
    # Activ: one rectangle a column a band, steps at slots between unequal fingers.
    for side in ("N", "P"):
        layer = "ndiff" if side == "N" else "pdiff"
        for k in range(n):
            y0, y1 = fing(k, side)
            # left boundary
            if k == 0:
                x0 = T.ACTIV_SIDE
            else:
                kind = kinds[k][0 if side == "N" else 1]
                a = fing(k - 1, side)
                if kind == "brk":
                    x0 = g[k] - F - C - E
                elif a == (y0, y1):
                    x0 = (g[k - 1] + L + g[k]) / 2
                elif a[0] <= y0 and a[1] >= y1:      # left finger wider: this one reaches its gate
                    x0 = g[k - 1] + L
                else:
                    x0 = g[k - 1] + L + T.GAT_D
            if k == n - 1:
                x1 = x_end
            else:
                kind = kinds[k + 1][0 if side == "N" else 1]
                b = fing(k + 1, side)
                if kind == "brk":
                    x1 = g[k] + L + F + C + E
                elif b == (y0, y1):
                    x1 = (g[k] + L + g[k + 1]) / 2
                elif b[0] <= y0 and b[1] >= y1:
                    x1 = g[k + 1]
                else:
                    x1 = g[k + 1] - T.GAT_D
            add(layer, "-", x0, y0, x1, y1)
    _wire(add, g, f, conts)
    return dict(width=width, g=g, kinds=kinds, f=f, conts=conts, shapes=shapes, x_end=x_end)


# Poly contacts in the channel: (column, net, contact bottom y, where the cut sits on the
# column: "c" centred, "l" left, "r" right, and whether its Metal1 caps are vertical).
PADS = [
    (0, "CLK", CLK_Y, "r", True), (1, "cn", CN_Y, "l", True), (2, "D", TA, "l", False),
    (3, "cn", L2, "r", False), (4, "cp", L1, "c", False), (4, "cn", L2, "c", False),
    (5, "ma", TB, "c", False), (7, "m", TA, "L", False), (7, "m", TM, "L", False),
    (8, "cp", L1, "l", True), (8, "cn", L2, "l", True),
    (10, "sb", SB_MID, "r", False), (11, "RESET_B", RB_NAND, "l", True),
    (12, "s", NAND_S, "l", True), (13, "sb", SB_OUT, "l", True),
]
# Columns whose NMOS GatPoly runs down to a corridor under VSS (cn from c1 to c3, RESET_B
# from c6 to c11), and whose PMOS GatPoly runs up to the cp corridor under VDD (c3 to c9).
DOWN = {1: "cn", 3: "cn", 6: "RESET_B", 11: "RESET_B"}
UP = {3: "cp", 9: "cp"}


def _pad(gx, y, where):
    """(contact, GatPoly pad) of a poly contact on the column at gx, cut bottom at y."""
    if where == "c":
        cx = s(gx + L / 2 - C / 2)
    elif where == "l":
        cx = s(gx + L - T.CNT_D - C)
    elif where == "L":      # far left: the pad overlaps the column by 0.02 um
        cx = s(gx + 0.02 - T.CNT_D - C)
    else:
        cx = s(gx + T.CNT_D)
    cut = (cx, y, s(cx + C), s(y + C))
    pad = (s(cx - T.CNT_D), s(y - T.CNT_D), s(cx + C + T.CNT_D), s(y + C + T.CNT_D))
    return cut, pad


def _finger(f, k, side):
    """(bottom, top) of column k's finger on side "N" or "P"."""
    return f[COLUMNS[k][6 if side == "N" else 7]]


def _wire(add, g, f, conts):
    def fin(k, side):
        return _finger(f, k, side)
    pads = {}
    for k, net, y, where, vcap in PADS:
        cut, pad = _pad(g[k], y, where)
        pads[(k, net)] = (cut, pad, vcap)
        add("polycont", net, *cut)
        add("poly", net, *pad)
        if vcap:
            add("metal1", net, cut[0], s(cut[1] - CAP), cut[2], s(cut[3] + CAP))
        else:
            add("metal1", net, s(cut[0] - CAP), cut[1], s(cut[2] + CAP), cut[3])
    # GatPoly columns: down to a corridor under VSS (DOWN), up to the cp corridor (UP).
    for k, (gn, gp, *_rest) in enumerate(COLUMNS):
        nb, nt = fin(k, "N")
        pb, pt = fin(k, "P")
        lo = CORRIDOR_LOW[0] if k in DOWN else s(nb - T.GAT_C)
        hi = CORRIDOR_HIGH[1] if k in UP else s(pt + T.GAT_C)
        x0, x1 = g[k], s(g[k] + L)
        if gn == gp:
            add("poly", gn, x0, lo, x1, hi)
            continue
        # Clocked column: NMOS GatPoly up to its contact (or the cn bar for c9), PMOS down
        # to its contact (or its cap when it takes cp from the corridor).
        if (k, gn) in pads:
            n_hi = pads[(k, gn)][1][3]
        elif k == 9:
            n_hi = CN_BAR[1]
        else:
            n_hi = s(nt + T.GAT_C)
        p_lo = pads[(k, gp)][1][1] if (k, gp) in pads else s(pb - T.GAT_C)
        add("poly", gn, x0, lo, x1, n_hi)
        add("poly", gp, x0, p_lo, x1, hi)
    add("poly", "cn", g[1], CORRIDOR_LOW[0], s(g[3] + L), CORRIDOR_LOW[1])
    add("poly", "RESET_B", g[6], CORRIDOR_LOW[0], s(g[11] + L), CORRIDOR_LOW[1])
    # The cn bar: c8's PMOS contact (on L2) to c9's NMOS GatPoly, under s's strip.
    add("poly", "cn", pads[(8, "cn")][1][0], CN_BAR[0], s(g[9] + L), CN_BAR[1])
    # c3 and c4 share L2's cn: their pads are joined by GatPoly (no notch under Gat.b).
    pa, pb_ = pads[(3, "cn")][1], pads[(4, "cn")][1]
    add("poly", "cn", s(pa[2] - 0.01), pa[1], s(pb_[0] + 0.01), pa[3])
    # Diffusion contacts with their Metal1; rails' straps.
    cx = {}
    for side, kind, net, x, y0, y1 in conts:
        add(kind, net, x, y0, s(x + C), y1)
        add("metal1", net, x, s(y0 - CAP), s(x + C), s(y1 + CAP))
        cx.setdefault((side, net), []).append((x, y0, y1))
        if net == "VSS":
            add("metal1", net, x, 0, s(x + C), y1)
        if net == "VDD":
            add("metal1", net, x, y0, s(x + C), T.ROW_HEIGHT)

    def one(side, net, i=0):
        return sorted(cx[(side, net)])[i]

    def col(k, net):
        cut = pads[(k, net)][0]
        return cut

    def hline(net, xa, xb, y, h=C):
        add("metal1", net, min(xa, xb), y, max(xa, xb), s(y + h))

    def vline(net, x, ya, yb):
        add("metal1", net, x, min(ya, yb), s(x + C), max(ya, yb))

    # cn: the drains' strip at the left end, a stub on CN_Y to c1 (c1 feeds the cn corridor).
    xn, _, _ = one("N", "cn")
    vline("cn", xn, one("N", "cn")[1], one("P", "cn")[2])
    hline("cn", xn, col(1, "cn")[2], CN_Y)
    # cp: the drains' strip after c1, with a poly contact over the clock's PMOS that feeds
    # the cp corridor; L1 from the strip to c4 and c8.
    xp = one("N", "cp")[0]
    cp_cut = (xp, CP_UP, s(xp + C), s(CP_UP + C))
    add("polycont", "cp", *cp_cut)
    add("poly", "cp", s(xp - T.CNT_D), s(CP_UP - T.CNT_D), s(xp + C + T.CNT_D), CORRIDOR_HIGH[1])
    vline("cp", xp, one("N", "cp")[1], s(cp_cut[3] + CAP))
    hline("cp", xp, col(8, "cp")[2], L1)
    add("poly", "cp", s(xp - T.CNT_D), CORRIDOR_HIGH[0], s(g[9] + L), CORRIDOR_HIGH[1])
    # L2 (cn) from c3 to c4 and c8.
    hline("cn", col(3, "cn")[0] - CAP, col(8, "cn")[2], L2)
    # m: NMOS drain up to TA and along it to c7; PMOS drain down to TM and along it to c7.
    xm = one("N", "m")[0]
    vline("m", xm, one("N", "m")[2], s(TA + C))
    hline("m", xm, col(7, "m")[2], TA)
    tm7 = _pad(g[7], TM, "L")[0]
    vline("m", xm, TM, one("P", "m")[1])
    hline("m", xm, s(tm7[2] + CAP), TM)
    # ma: NMOS drain up to TB and along it to c5; a GatPoly bridge from TB to TM joins the
    # PMOS drain.
    xa, a0, a1 = one("N", "ma")
    vline("ma", xa, a1, s(TB + C))
    hline("ma", col(5, "ma")[0] - CAP, s(xa + C), TB)
    xb0 = s(g[7] + L + T.GAT_B)                  # bridge pads' left edge
    bcut = s(xb0 + T.CNT_D)
    for y in (TB, TM):
        add("polycont", "ma", bcut, y, s(bcut + C), s(y + C))
        add("poly", "ma", xb0, s(y - T.CNT_D), s(xb0 + C + 2 * T.CNT_D), s(y + C + T.CNT_D))
        add("metal1", "ma", s(bcut - CAP), y, max(s(xa + C), s(bcut + C + CAP)), s(y + C))
    xbl = s(xb0 + C + 2 * T.CNT_D - L)          # the bridge: the pads' right part
    add("poly", "ma", xbl, TB, s(xbl + L), s(TM + C))
    vline("ma", xa, TM, one("P", "ma")[1])
    # s: one strip from the NMOS to the PMOS drain, over the cn bar; TB to c12.
    xs = one("N", "s")[0]
    vline("s", xs, one("N", "s")[1], one("P", "s")[2])
    c12 = col(12, "s")
    hline("s", xs, c12[2], TB)
    add("metal1", "s", c12[0], TB, c12[2], s(c12[3] + CAP))
    # p5: a poly contact over each of its PMOS contacts, joined by GatPoly over the keeper.
    p5a, p5b = sorted(cx[("P", "p5")])
    for x, y0, y1 in (p5a, p5b):
        add("polycont", "p5", x, P5_Y, s(x + C), s(P5_Y + C))
        add("metal1", "p5", x, y1, s(x + C), s(P5_Y + C + CAP))
        add("poly", "p5", s(x - T.CNT_D), s(P5_Y - T.CNT_D), s(x + C + T.CNT_D), s(P5_Y + C + T.CNT_D))
    add("poly", "p5", p5a[0], s(P5_Y - T.CNT_D), s(p5b[0] + C), s(P5_Y + C + T.CNT_D))
    # sb: c10's contact, along SB_MID to the NMOS drain after c12, down to NAND_S and on to c13.
    xb = one("N", "sb")[0]
    xbp = one("P", "sb")[0]
    hline("sb", col(10, "sb")[0] - CAP, s(xb + C), SB_MID)
    vline("sb", xbp, SB_MID, one("P", "sb")[1])
    vline("sb", xb, one("N", "sb")[2], s(SB_MID + C))
    hline("sb", xb, col(13, "sb")[2], NAND_S)
    # Q: one strip from the NMOS to the PMOS drain.
    xq = one("N", "Q")[0]
    vline("Q", xq, one("N", "Q")[1], one("P", "Q")[2])


# Pins: (name, landing centre x on a Metal2 track, pin track k, "h" or "v" landing).
def _landings(g, conts, width):
    lx = lambda x: _track_x(x)
    qx = [c for c in conts if c[2] == "Q" and c[0] == "N"][0][3]
    return dict(
        CLK=(lx(g[0] + 0.45), 5, "v"),
        D=(lx(g[2]), 4, "h"),
        RESET_B=(lx(g[10]), 7, "h"),
        Q=(lx(qx + C), None, "v"),
    )


def landing_rect(x, k, how):
    y = T.pin_track_y(k)
    a, b = (T.VIA1_LAND_SHORT, T.VIA1_LAND_LONG) if how == "v" else (T.VIA1_LAND_LONG, T.VIA1_LAND_SHORT)
    return (s(x - a / 2), s(y - b / 2), s(x + a / 2), s(y + b / 2))


def _pins(p):
    g, conts, width = p["g"], p["conts"], p["width"]
    land = _landings(g, conts, width)
    pins = {}
    # CLK: from c0's contact right to its track, up to pin track 5.
    x, k, how = land["CLK"]
    r = landing_rect(x, k, how)
    cut = _pad(g[0], CLK_Y, "r")[0]
    # One rectangle over the contact's Metal1 and the landing: no notch under M1.b.
    pins["CLK"] = [r, (cut[0], min(r[1], s(cut[1] - CAP)), r[2], max(r[3], s(cut[3] + CAP)))]
    # D: c2's contact on TA, up to pin track 4 on its track.
    x, k, how = land["D"]
    r = landing_rect(x, k, how)
    cut = _pad(g[2], TA, "l")[0]
    pins["D"] = [r, (min(r[0], s(cut[0] - CAP)), TA, max(r[2], s(cut[2] + CAP)), r[3])]
    # RESET_B: c11's contact, left to a landing on pin track 7.
    x, k, how = land["RESET_B"]
    r = landing_rect(x, k, how)
    cut = _pad(g[11], RB_NAND, "l")[0]
    pins["RESET_B"] = [r, (r[0], r[1], cut[2], r[3]), (cut[0], s(cut[1] - CAP), cut[2], s(cut[3] + CAP))]
    # Q: the strip widened onto its track from INNER_M1_LOW to INNER_M1_HIGH.
    x, _, _ = land["Q"]
    qx = [c for c in conts if c[2] == "Q" and c[0] == "N"][0][3]
    r = (qx, T.INNER_M1_LOW, s(x + T.VIA1_LAND_SHORT / 2), T.INNER_M1_HIGH)
    pins["Q"] = [r]
    return pins


def _gap(a, b):
    """(dx, dy) between two rectangles; both 0 when they overlap or touch."""
    return max(b[0] - a[2], a[0] - b[2], 0), max(b[1] - a[3], a[1] - b[3], 0)


def check(p):
    """The spacings the plan relies on; a failure names its rule. Rectangles of one net
    that no chain of touching rectangles joins count as apart (KLayout's deck also finds
    notches inside one merged shape; signoff's drc judges those)."""
    sh = p["shapes"] + [("metal1", n, *r) for n, rs in p["pins"].items() for r in rs]
    by = {}
    for layer, net, *r in sh:
        by.setdefault(layer, []).append((net, r))
    bad = []

    def need(rule, have, least, what):
        if have < least - 1e-6:
            bad.append(f"{rule}: {have:.3f} um under {least} um, {what}")

    for layer, (rule, least) in dict(metal1=("M1.b", T.M1_B), poly=("Gat.b", T.GAT_B)).items():
        items = by.get(layer, [])
        part = list(range(len(items)))

        def root(i):
            while part[i] != i:
                part[i] = part[part[i]]
                i = part[i]
            return i
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                if items[i][0] == items[j][0] and _gap(items[i][1], items[j][1]) == (0, 0):
                    part[root(i)] = root(j)
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                (na, a), (nb, b) = items[i], items[j]
                if root(i) == root(j):
                    continue
                dx, dy = _gap(a, b)
                need(rule, (dx * dx + dy * dy) ** 0.5, least, f"{na} {a} / {nb} {b}")
    diff = [r for layer in ("ndiff", "pdiff") for _, r in by.get(layer, [])]
    for net, cut in by.get("polycont", []):
        for d in diff:
            dx, dy = _gap(cut, d)
            need("Cnt.e", (dx * dx + dy * dy) ** 0.5, T.CNT_E, f"{net} contact {cut}")
    # GatPoly off the gates (pads, bars, corridors) keeps Gat.d from Activ.
    gates = {(s(x), s(x + L)) for x in p["g"]}
    for net, r in by.get("poly", []):
        if (r[0], r[2]) in gates:
            continue
        for d in diff:
            dx, dy = _gap(r, d)
            need("Gat.d", (dx * dx + dy * dy) ** 0.5, T.GAT_D, f"{net} GatPoly {r}")
    w = p["width"]
    need("Activ side", min(r[0] for r in diff), T.ACTIV_SIDE, "left")
    need("Activ side", s(w - max(r[2] for r in diff)), T.ACTIV_SIDE, "right")
    for net, r in by.get("poly", []):
        need("GatPoly side", min(r[0], s(w - r[2])), T.POLY_SIDE, f"{net} {r}")
    for net, r in by.get("metal1", []):
        if net not in RAIL:
            need("Metal1 side", min(r[0], s(w - r[2])), T.M1_SIDE, f"{net} {r}")
            need("M1.e", min(s(r[1] - T.INNER_M1_LOW), s(T.INNER_M1_HIGH - r[3])), 0, f"{net} {r}")
    if bad:
        raise ValueError("; ".join(bad[:8]) + (f" (+{len(bad) - 8})" if len(bad) > 8 else ""))


def tcl(name, widths, header):
    p = plan(widths)
    p["pins"] = _pins(p)
    check(p)
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w)
    order = ("ndiff", "pdiff", "poly", "metal1", "ndiffc", "pdiffc", "polycont")
    for layer in order:
        for lay, net, *r in p["shapes"]:
            if lay == layer:
                body += M.paint(layer, *r)
        if layer == "metal1":
            for rs in p["pins"].values():
                body += paint("metal1", rs)
    for name_ in ("D", "CLK", "RESET_B", "Q"):
        body += pin(name, name_, *p["pins"][name_][0])
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
