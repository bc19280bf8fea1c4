"""The flip-flop family: WE_DFFRQ_X2, a master-slave D flip-flop with an active-low reset.

Circuit (cells/WE_DFFRQ_X2/WE_DFFRQ_X2.cdl): cn = !CLK and cp = !cn; a clocked inverter D -> m
(clock device on m's side); ma = !m; a clocked NAND keeps m; a transmission gate from ma to s;
sb = !(s & RESET_B); a clocked inverter keeps s; Q = !sb. Every stack is in the CDL's order.
The NAND's and the output inverter's devices are drawn as two fingers each (0.74 um NMOS,
0.74 um and 1.12 um PMOS), so that GatPoly passes above and below them.

Plan, left to right: one NMOS and one PMOS Activ chain, 17 gate columns c0 to c16 and the nodes
between them (n0 left of c0, n17 right of c16). Clocked columns carry different nets on their
NMOS and PMOS gates; their GatPoly is cut in the gap.

| col | gate N / P | role | node right of it (N / P) |
|---|---|---|---|
| c0 | D | master input | n1: - (series) |
| c1 | cn / cp | master input clock | n2: m |
| c2 | cp / cn | master keeper clock | n3: - / p5 |
| c3 | ma | master keeper | n4: - / VDD |
| c4 | RESET_B | master keeper | n5: VSS / p5 , break, VDD |
| c5 | m | ma inverter | n6: ma |
| c6 | cp / cn | transmission gate | n7: s |
| c7 | cn / cp | slave keeper clock | n8: - (series) |
| c8 | sb | slave keeper | n9: VSS / VDD |
| c9 | RESET_B | NAND | n10: - / sb |
| c10 | s | NAND | n11: sb / VDD |
| c11 | s | NAND | n12: - / sb |
| c12 | RESET_B | NAND | n13: VSS / VDD |
| c13 | sb | output | n14: Q |
| c14 | sb | output | n15: VSS / VDD |
| c15 | CLK | clock inverter cn | n16: cn, break, VSS / VDD |
| c16 | cn | clock inverter cp | n17: cp |

NMOS fingers hang from NDIFF_TOP, PMOS fingers stand on PDIFF_BOTTOM; the PMOS of c2-c4 and
c7-c12 stand higher (P_RAISED), so the gap there holds two Metal1 lanes (LANE1, LANE2).

Gap (Metal1 lanes, GatPoly pads, diagonals and bars):
- D, CLK and cn's gate at c16: poly contacts on the gate's left, Metal1 on LANE1; D and CLK are
  the pins there (track 5).
- m: n2's strip to a poly contact on c5 (LANE1); p5: n3 to n5 (LANE2).
- s: n7's strip to a poly contact on c10 (LANE1); a GatPoly bar joins c10 and c11.
- sb: a poly contact on c8 (LANE2), the PMOS drains n10 and n12, the NMOS drain n11, down to a
  poly contact on c13 (LANE1); a GatPoly bar under Q's strip joins c13 and c14.
- Diagonals: cn from c1's NMOS gate to c2's PMOS gate under m's strip, cp from c6's NMOS gate
  to c7's PMOS gate under s's strip (low lane, step up, high lane; Gat.b each side).
Top (GatPoly corridors under VDD, innermost first):
- RESET_B: c4, c9 and c12; its pin is a poly contact on c4's riser at track 9.
- cn: c2's PMOS gate, c6's PMOS gate (a Metal1 drop over RESET_B between two poly contacts)
  and cn's drain at n16 (poly contact).
- cp: c1's PMOS gate and cp's drain at n17 (poly contact).
Bottom (GatPoly corridors under VSS):
- cp (outer, POLY_SIDE from the cell edge): c2's and c6's NMOS gates and cp's drain at n17.
- ma: c3 and ma's drain at n6 (a poly contact between c5 and c6).
- cn: c7's NMOS gate and cn's drain at n16.
Q: n14's strip, with Via1 landings on the Metal2 track nearest it on tracks 4, 6 and 8.

Why this order. Each stack keeps the CDL's order, and the NMOS and PMOS chains break only at
n5 (PMOS: p5 has three devices) and n16 (the clock inverters). The clocks are planar: cp's
drain is the rightmost node, every cp gate that a corridor reaches (c1 above; c2 and c6 below)
lies left of every cn gate on the same side (c2 and c6 above; c7 below), so cp's corridors
enclose cn's and each cn drop falls inside them; the diagonals carry cn to c1's NMOS gate and
cp to c7's PMOS gate. ma runs below between cp's drops at c2 and c6; RESET_B runs above under
cn, which reaches c6 by a Metal1 drop over it; m, p5, s and sb stay in the gap. The NAND's and the output's fingers are split so that the bottom corridors pass under
them and the top ones over them. Inner wiring is GatPoly and Metal1 only; no Metal2.
With the CDL's sizes the cell is 22 sites (10.56 um).
"""
import math

from welts import magic as M
from welts import template as T
from welts.layout import nwell, pin, psd_band, rail_ports, rails

s = T.snap
L, C, F, CC = T.GATE_L, T.CNT_A, T.CNT_F, T.CNT_C
PAD = s(C + 2 * T.CNT_D)                      # GatPoly around a poly contact (Cnt.a, Cnt.d)
# Metal1 lanes in the gap: LANE1 keeps M1.b from the NMOS contacts' end caps; LANE2 keeps M1.b
# from LANE1, and the raised PMOS keeps its contacts' end caps M1.b above LANE2.
LANE1 = s(T.NDIFF_TOP - CC + T.M1_C1 + T.M1_B)           # 1.95
LANE2 = s(LANE1 + C + T.M1_B)                             # 2.29
P_RAISED = s(LANE2 + C + T.M1_B - T.M1_C1 + CC)           # 2.61
# A pin on LANE1 holds track 5's landing either way round; the PMOS contacts' end caps stay
# M1.b above it.
PIN_TOP = s(T.track_y(5) + T.VIA1_LAND_LONG / 2)
# Gap GatPoly: a low lane Gat.d above the NMOS, a high lane Gat.d below the PMOS.
GAP_LOW = s(T.NDIFF_TOP + T.GAT_D)                        # 1.86
GAP_HIGH = s(T.PDIFF_BOTTOM - T.GAT_D - T.GAT_A)          # 2.21
# Bottom corridors: the outer one POLY_SIDE from the cell edge (the flipped row's keeps Gat.b),
# the inner one Gat.b above it; a poly contact there keeps its Metal1 at INNER_M1_LOW.
BOT_OUT = T.POLY_SIDE
BOT_IN = s(BOT_OUT + T.GAT_A + T.GAT_B)                   # 0.40
BOT_CONT = s(max(T.INNER_M1_LOW, BOT_IN + T.CNT_D))       # 0.47
Q_TRACKS = (4, 6, 8)                                      # Q's landings, every other pin track
RB_PIN_TRACK = 9
# The CDL's device widths (um): clock inverters, master input, ma inverter, keepers (master and
# slave), transmission gate, NAND, output.
KIT_SIZES = dict(wn_clk=0.74, wp_clk=1.12, wn_in=0.42, wp_in=0.55, wn_ma=0.74, wp_ma=1.00,
                 wn_keep=0.42, wp_keep=0.42, wn_tg=0.74, wp_tg=1.00, wn_nand=1.48, wp_nand=1.48,
                 wn_out=1.48, wp_out=2.24)

#        name  N gate     P gate     widths  raised PMOS
COLUMNS = [
    ("c0", "D", "D", "in", False),
    ("c1", "cn", "cp", "in", False),
    ("c2", "cp", "cn", "keep", True),
    ("c3", "ma", "ma", "keep", True),
    ("c4", "RESET_B", "RESET_B", "keep", True),
    ("c5", "m", "m", "ma", False),
    ("c6", "cp", "cn", "tg", False),
    ("c7", "cn", "cp", "keep", True),
    ("c8", "sb", "sb", "keep", True),
    ("c9", "RESET_B", "RESET_B", "nand", True),
    ("c10", "s", "s", "nand", True),
    ("c11", "s", "s", "nand", True),
    ("c12", "RESET_B", "RESET_B", "nand", True),
    ("c13", "sb", "sb", "out", False),
    ("c14", "sb", "sb", "out", False),
    ("c15", "CLK", "CLK", "clk", False),
    ("c16", "cn", "cn", "clk", False),
]
# Node k lies left of column k; node 17 right of c16. (kind, NMOS net, PMOS net)
NODES = [
    ("end", "VSS", "VDD"),
    ("series", None, None),
    ("x", "m", "m"),                 # m's strip between the master's clocked columns
    ("contact", None, "p5"),
    ("contact", None, "VDD"),
    ("pbreak", "VSS", ("p5", "VDD")),
    ("wide", "ma", "ma"),            # holds ma's poly contact under the NMOS
    ("x", "s", "s"),                 # s's strip between the slave's clocked columns
    ("series", None, None),
    ("contact", "VSS", "VDD"),
    ("contact", None, "sb"),
    ("contact", "sb", "VDD"),
    ("contact", None, "sb"),
    ("contact", "VSS", "VDD"),
    ("contact", "Q", "Q"),
    ("contact", "VSS", "VDD"),
    ("break", ("cn", "VSS"), ("cn", "VDD")),
    ("end", "cp", "cp"),
]
RAIL = {"VSS", "VDD"}
# n15's rail contacts sit at the right of their node, M1.b from Q's landings.
RIGHT_CONTACTS = (15,)
# Gap poly contacts left of a gate whose right node is a strip or a riser (s at c10 before sb's
# riser, sb at c13 before Q, CLK at c15 before cn, cn at c16 before cp): the cut ends M1.b and
# an end cap short of that Metal1, so the pad reaches SHIFT_PAD_LEFT left of the gate and the
# node left of it is GatPoly's Gat.b wider.
SHIFTED = (10, 13, 15, 16)
SHIFT_CONT_RIGHT = s(L + F - T.M1_B - T.M1_C1)            # cut's right edge, from the gate's left
SHIFT_PAD_LEFT = s(SHIFT_CONT_RIGHT - C - T.CNT_D)         # pad's left edge, from the gate's left


def _dist(a, b):
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def plan(wn_clk, wp_clk, wn_in, wp_in, wn_ma, wp_ma, wn_keep, wp_keep, wn_tg, wp_tg,
         wn_nand, wp_nand, wn_out, wp_out):
    """Every shape of the cell from the device widths (um). The NAND and output widths are the
    CDL's device widths; each is drawn as two fingers of half the width."""
    widths = {"clk": (wn_clk, wp_clk), "in": (wn_in, wp_in), "ma": (wn_ma, wp_ma),
              "keep": (wn_keep, wp_keep), "tg": (wn_tg, wp_tg),
              "nand": (s(wn_nand / 2), s(wp_nand / 2)), "out": (s(wn_out / 2), s(wp_out / 2))}
    NT, PB = T.NDIFF_TOP, T.PDIFF_BOTTOM
    cols = []
    for name, gn, gp, key, raised in COLUMNS:
        wn, wp = widths[key]
        pb = P_RAISED if raised else PB
        nb, pt = s(NT - wn), s(pb + wp)
        if nb < T.NDIFF_BOTTOM_MIN - 1e-9:
            raise ValueError(f"{name}: NMOS finger {wn} um is over the band's "
                             f"{NT - T.NDIFF_BOTTOM_MIN:.2f} um")
        if pt > T.PDIFF_TOP_MAX + 1e-9:
            raise ValueError(f"{name}: PMOS finger {wp} um ends at {pt} um, over PDIFF_TOP_MAX")
        cols.append(dict(name=name, gn=gn, gp=gp, nb=nb, nt=NT, pb=pb, pt=pt, wn=wn, wp=wp))

    # A poly contact under the NMOS sits below a 0.74 um finger's end cap, less than Gat.b lower:
    # it moves aside until the corners keep Gat.b (cap_dx; 0 where the cap is Gat.b above it).
    pad_top = s(BOT_CONT + C + T.CNT_D)
    cap_dy = min(c["nb"] for c in cols) - T.GAT_C - pad_top
    cap_dx = T.snap(math.ceil(max(0.0, T.GAT_B ** 2 - min(cap_dy, T.GAT_B) ** 2) ** 0.5 / T.GRID)
                    * T.GRID)
    # Horizontal: the gap between gates left and right of each node.
    brk = s(2 * F + 2 * C + 2 * CC + T.ACT_B)
    gap = {"series": T.GAT_B, "contact": s(2 * F + C), "x": s(2 * T.GAT_B + T.GAT_A),
           "wide": s(T.GAT_B + PAD + cap_dx), "pbreak": brk, "break": brk}
    x0 = T.ACTIV_SIDE
    xs = [s(x0 + CC + C + F)]
    for k in range(1, len(COLUMNS)):
        g = gap[NODES[k][0]]
        if k == 16:
            # cn's poly contact under the NMOS sits cap_dx right of c15's end cap; the VSS
            # strap right of the break keeps M1.b from its Metal1.
            g = max(g, s(cap_dx + PAD - T.CNT_D + T.M1_C1 + T.M1_B + C + F))
        if k in SHIFTED:
            # The poly contact left of gate k stops M1.b short of the strip right of the gate.
            g = max(g, s(T.GAT_B - SHIFT_PAD_LEFT))
        xs.append(s(xs[-1] + L + g))
    for c, x in zip(cols, xs):
        c["x"] = x
    xl = xs[-1]
    # Right end: cp's contact, and its poly contact under the NMOS cap_dx right of c16's cap.
    cp_pad_x = s(xl + L + cap_dx)
    x1 = s(xl + L + F + C + CC)
    width = T.cell_width(T.sites_for(max(x1 + T.ACTIV_SIDE, cp_pad_x + PAD + T.POLY_SIDE)))

    shapes = []          # (layer, rect, net, column or None)

    def add(layer, r, net, col=None):
        r = tuple(s(v) for v in r)
        if r[2] <= r[0] or r[3] <= r[1]:
            raise ValueError(f"empty {layer} {r} of {net}")
        shapes.append((layer, r, net, col))
        return r

    # --- Activ: each finger reaches into a shared node up to Gat.d short of the next gate, so
    # the node holds both fingers' heights between the gates; at a break or an end it reaches
    # just past its contact (Cnt.c), which leaves Act.b across the break.
    def reach(k, band, side):
        j = k if side == "l" else k + 1
        kind = NODES[j][0]
        if kind in ("end", "break") or (kind == "pbreak" and band == "p"):
            return s(F + C + CC)
        return s(xs[j] - xs[j - 1] - L - T.GAT_D)

    for k, c in enumerate(cols):
        for band, lo, hi in (("n", c["nb"], c["nt"]), ("p", c["pb"], c["pt"])):
            add("ndiff" if band == "n" else "pdiff",
                (c["x"] - reach(k, band, "l"), lo, c["x"] + L + reach(k, band, "r"), hi), None, k)

    # --- Node contacts: x of each contact column and its y range (common to both fingers).
    contacts = {}        # (node, band, which) -> (x, y0, y1, net)
    for k, (kind, nn, pn) in enumerate(NODES):
        lc = cols[k - 1] if k > 0 else None
        rc = cols[k] if k < len(cols) else None
        for band, net in (("n", nn), ("p", pn)):
            if net is None:
                continue
            nets = net if isinstance(net, tuple) else (net,)
            for i, nt in enumerate(nets):
                if kind == "end":
                    x = s(x0 + CC) if k == 0 else s(xl + L + F)
                    fins = [rc] if k == 0 else [lc]
                elif kind in ("x", "wide"):
                    x = s((lc["x"] + L + rc["x"]) / 2 - C / 2)
                    fins = [lc, rc]
                elif kind == "pbreak" and band == "n":
                    x = s(lc["x"] + L + F)
                    fins = [lc, rc]
                elif kind in ("pbreak", "break"):
                    if i == 0:
                        x, fins = s(lc["x"] + L + F), [lc]
                    else:
                        x, fins = s(rc["x"] - F - C), [rc]
                elif k in RIGHT_CONTACTS:
                    x = s(rc["x"] - F - C)
                    fins = [lc, rc]
                else:
                    x = s(lc["x"] + L + F)
                    fins = [lc, rc]
                lo = max(f["nb"] if band == "n" else f["pb"] for f in fins)
                hi = min(f["nt"] if band == "n" else f["pt"] for f in fins)
                contacts[(k, band, i)] = (x, s(lo + CC), s(hi - CC), nt)
    # --- GatPoly of the gate columns (extensions to corridors are added below).
    gates = {}
    for k, c in enumerate(cols):
        n_lo, n_hi = s(c["nb"] - T.GAT_C), s(c["nt"] + T.GAT_C)
        p_lo, p_hi = s(c["pb"] - T.GAT_C), s(c["pt"] + T.GAT_C)
        gates[k] = dict(n=[n_lo, n_hi], p=[p_lo, p_hi], full=c["gn"] == c["gp"])

    # Top corridors, innermost first: RESET_B Gat.b above the PMOS end caps it passes and above
    # cn's lower poly contact on c6 (Cnt.e over c6's PMOS); cn Gat.b above RESET_B; cp Gat.b
    # above cn's poly contacts.
    top_cap = s(max(c["pt"] for c in cols[5:12] if c["gp"] != "RESET_B") + T.GAT_C)
    c6 = cols[6]
    c6_cont = s(c6["pt"] + T.CNT_E)                            # cn's lower contact on c6
    y_rb = s(max(top_cap + T.GAT_B, c6_cont + C + T.CNT_D + T.GAT_B))
    y_cn = s(y_rb + T.GAT_A + T.GAT_B)
    y_cp = s(y_cn + PAD + T.GAT_B)
    if y_cp + T.GAT_A > T.ROW_HEIGHT - T.POLY_SIDE + 1e-9:
        raise ValueError("the top corridors do not fit under VDD")
    if y_cn + T.CNT_D + C > T.INNER_M1_HIGH + 1e-9:
        raise ValueError("cn's poly contacts would cross INNER_M1_HIGH")

    def pc(cx, cy, net, metal=None, col=None):
        """A poly contact with its cut's lower left at (cx, cy): GatPoly pad, cut, Metal1 with end
        caps across x (or `metal`)."""
        add("poly", (cx - T.CNT_D, cy - T.CNT_D, cx + C + T.CNT_D, cy + C + T.CNT_D), net, col)
        add("polycont", (cx, cy, cx + C, cy + C), net)
        add("metal1", metal or (cx - T.M1_C1, cy, cx + C + T.M1_C1, cy + C), net)

    X = [c["x"] for c in cols]
    # Gap poly contacts on a gate's left (D, m, s, sb, CLK, cn) and on c8's right (sb, LANE2).
    def left_pad(k):
        if k in SHIFTED:
            return s(X[k] + SHIFT_CONT_RIGHT - C)
        return s(X[k] + L - T.CNT_D - C)
    for k, net in ((0, "D"), (5, "m"), (10, "s"), (13, "sb"), (15, "CLK"), (16, "cn")):
        pc(left_pad(k), LANE1, net, col=k)
        if k in SHIFTED:   # GatPoly from the pad to the gate
            add("poly", (s(left_pad(k) - T.CNT_D), s(LANE1 - T.CNT_D), X[k] + L,
                         s(LANE1 + C + T.CNT_D)), net, k)
    pc(s(X[8] + T.CNT_D), LANE2, "sb", col=8)
    # Diagonals: cn from c1's NMOS gate to c2's PMOS gate, cp from c6's to c7's.
    for a, net in ((1, "cn"), (6, "cp")):
        b = a + 1
        xa = s(X[a] + L + T.GAT_B)
        add("poly", (X[a], GAP_LOW, xa + L, GAP_LOW + T.GAT_A), net, a)
        add("poly", (xa, GAP_LOW, xa + L, GAP_HIGH + T.GAT_A), net)
        add("poly", (xa, GAP_HIGH, X[b] + L, GAP_HIGH + T.GAT_A), net, b)
        gates[a]["n"][1] = max(gates[a]["n"][1], s(GAP_LOW + T.GAT_A))
        gates[b]["p"][0] = min(gates[b]["p"][0], GAP_HIGH)
    # Bars: s joins c10 and c11, sb joins c13 and c14 under Q's strip.
    for a, net in ((10, "s"), (13, "sb")):
        add("poly", (X[a], GAP_LOW, X[a + 1] + L, GAP_LOW + T.GAT_A), net)

    # Top corridors.
    add("poly", (X[4], y_rb, X[12] + L, y_rb + T.GAT_A), "RESET_B")
    for k in (4, 9, 12):
        gates[k]["p"][1] = max(gates[k]["p"][1], s(y_rb + T.GAT_A))
    cn_drain = contacts[(16, "p", 0)]
    cp_drain = contacts[(17, "p", 0)]
    cn_end = s(cn_drain[0] + C + T.CNT_D)
    add("poly", (X[2], y_cn, cn_end, y_cn + T.GAT_A), "cn")
    gates[2]["p"][1] = max(gates[2]["p"][1], s(y_cn + T.GAT_A))
    pc(s(X[6] + L / 2 - C / 2), s(y_cn + T.CNT_D), "cn", col=6)        # upper, on the corridor
    pc(s(X[6] + L / 2 - C / 2), c6_cont, "cn", col=6)                  # lower, on c6's riser
    gates[6]["p"][1] = max(gates[6]["p"][1], s(c6_cont + C + T.CNT_D))
    add("metal1", (X[6] + L / 2 - C / 2, c6_cont, X[6] + L / 2 + C / 2, y_cn + T.CNT_D + C), "cn")
    pc(cn_drain[0], s(y_cn + T.CNT_D), "cn")
    add("metal1", (cn_drain[0], cn_drain[2], cn_drain[0] + C, s(y_cn + T.CNT_D + C)), "cn")
    cp_end = s(cp_drain[0] + C + T.CNT_D)
    add("poly", (X[1], y_cp, cp_end, y_cp + T.GAT_A), "cp")
    gates[1]["p"][1] = max(gates[1]["p"][1], s(y_cp + T.GAT_A))
    cp_top = s(T.INNER_M1_HIGH - C)
    pc(cp_drain[0], cp_top, "cp")
    add("poly", (cp_drain[0] - T.CNT_D, cp_top, cp_end, y_cp + T.GAT_A), "cp")
    add("metal1", (cp_drain[0], cp_drain[2], cp_drain[0] + C, T.INNER_M1_HIGH), "cp")
    # RESET_B's pin: a poly contact on c4's riser, its Metal1 on track 9 up to the VDD straps.
    y9 = T.pin_track_y(RB_PIN_TRACK)
    rb_cy = s(y9 - C / 2)
    rb_cx = s(contacts[(4, "p", 0)][0] + C + T.M1_B + T.M1_C1)   # M1.b right of n4's VDD strap
    vdd5 = contacts[(5, "p", 1)][0]
    rb_metal = (s(rb_cx - T.M1_C1), s(y9 - T.VIA1_LAND_SHORT / 2), s(vdd5 - T.M1_B),
                s(y9 + T.VIA1_LAND_SHORT / 2))
    pc(rb_cx, rb_cy, "RESET_B", metal=rb_metal)
    # GatPoly from c4's riser over the pad up to the corridor: no notch between them (Gat.b).
    add("poly", (X[4], rb_cy - T.CNT_D, rb_cx + C + T.CNT_D, y_rb + T.GAT_A), "RESET_B", 4)

    # Bottom corridors.
    cp_n = contacts[(17, "n", 0)]
    add("poly", (X[2], BOT_OUT, cp_pad_x + PAD, BOT_OUT + T.GAT_A), "cp")
    for k in (2, 6):
        gates[k]["n"][0] = BOT_OUT
    pc(s(cp_pad_x + T.CNT_D), BOT_CONT, "cp")
    add("poly", (cp_pad_x, BOT_OUT, cp_pad_x + PAD, BOT_CONT + C + T.CNT_D), "cp")
    add("metal1", (cp_n[0], BOT_CONT, cp_n[0] + C, cp_n[1]), "cp")
    ma_n = contacts[(6, "n", 0)]
    ma_pad = s(X[5] + L + cap_dx)
    add("poly", (X[3], BOT_IN, ma_pad + PAD, BOT_IN + T.GAT_A), "ma")
    gates[3]["n"][0] = BOT_IN
    pc(s(ma_pad + T.CNT_D), BOT_CONT, "ma")
    add("metal1", (ma_n[0], BOT_CONT, ma_n[0] + C, ma_n[1]), "ma")
    cn_n = contacts[(16, "n", 0)]
    cn_pad = s(X[15] + L + cap_dx)
    add("poly", (X[7], BOT_IN, cn_pad + PAD, BOT_IN + T.GAT_A), "cn")
    gates[7]["n"][0] = BOT_IN
    pc(s(cn_pad + T.CNT_D), BOT_CONT, "cn")
    add("metal1", (cn_n[0], BOT_CONT, cn_n[0] + C, cn_n[1]), "cn")

    # Gate columns, now with their extensions.
    for k, c in enumerate(cols):
        g = gates[k]
        if g["full"]:
            add("poly", (c["x"], g["n"][0], c["x"] + L, g["p"][1]), c["gn"], k)
        else:
            add("poly", (c["x"], g["n"][0], c["x"] + L, g["n"][1]), c["gn"], k)
            add("poly", (c["x"], g["p"][0], c["x"] + L, g["p"][1]), c["gp"], k)

    # Node contacts with their Metal1: rails' straps, strips through the gap, lane risers.
    for (k, band, i), (x, y0, y1, net) in contacts.items():
        add("ndiffc" if band == "n" else "pdiffc", (x, y0, x + C, y1), net)
        add("metal1", (x, y0 - T.M1_C1, x + C, y1 + T.M1_C1), net)
        if net == "VSS":
            add("metal1", (x, 0, x + C, y1), net)
        elif net == "VDD":
            add("metal1", (x, y0, x + C, T.ROW_HEIGHT), net)
    for k, (kind, nn, pn) in enumerate(NODES):
        if nn is not None and nn == pn and nn not in RAIL:
            xn, yn0, _, _ = contacts[(k, "n", 0)]
            _, _, yp1, _ = contacts[(k, "p", 0)]
            add("metal1", (xn, yn0 - T.M1_C1, xn + C, yp1 + T.M1_C1), nn)
    add("metal1", (cn_n[0], cn_n[1] - T.M1_C1, cn_n[0] + C, cn_drain[2] + T.M1_C1), "cn")
    # LANE1 wires: m, s and cn; pins D and CLK.
    def lane1(xa, xb, net):
        add("metal1", (xa, LANE1, xb, s(LANE1 + C)), net)

    lane1(contacts[(2, "n", 0)][0], left_pad(5) + C + T.M1_C1, "m")
    lane1(contacts[(7, "n", 0)][0], left_pad(10) + C + T.M1_C1, "s")
    lane1(cn_n[0], left_pad(16) + C + T.M1_C1, "cn")
    # Q: n14's strip, with a landing on the nearest Metal2 track at every other pin track it
    # crosses (the landings keep M1.b between them; each is shorter than M1.e's 1.0 um run).
    qx, qy0, _, _ = contacts[(14, "n", 0)]
    qy1 = contacts[(14, "p", 0)][2]
    q_strip = (qx, s(qy0 - T.M1_C1), s(qx + C), s(qy1 + T.M1_C1))
    add("metal1", q_strip, "Q")
    q_track = s(round((qx + C / 2) / T.M2_PITCH) * T.M2_PITCH)
    q_lands = []
    for k in Q_TRACKS:
        y = T.pin_track_y(k)
        land = (s(q_track - T.VIA1_LAND_SHORT / 2), s(y - T.VIA1_LAND_LONG / 2),
                s(q_track + T.VIA1_LAND_SHORT / 2), s(y + T.VIA1_LAND_LONG / 2))
        if land[1] < q_strip[1] - 1e-9 or land[3] > q_strip[3] + 1e-9:
            raise ValueError(f"Q's strip does not reach track {k}")
        q_lands.append(land)
        add("metal1", (min(land[0], qx), land[1], max(land[2], s(qx + C)), land[3]), "Q")
    q_right = max(q_strip[2], max(l[2] for l in q_lands))
    d_metal = (T.M1_SIDE, LANE1, s(contacts[(2, "n", 0)][0] - T.M1_B), PIN_TOP)
    add("metal1", d_metal, "D")
    clk_metal = (s(q_right + T.M1_B), LANE1,
                 s(contacts[(16, "n", 0)][0] - T.M1_B), PIN_TOP)
    add("metal1", clk_metal, "CLK")
    # LANE2 wires: p5 (n3 to n5), sb (c8 to n12, then down to c13's contact on LANE1).
    def lane2(xa, xb, net):
        add("metal1", (xa, LANE2, xb, s(LANE2 + C)), net)

    for k, i in ((3, 0), (5, 0)):
        x, y0, _, _ = contacts[(k, "p", i)]
        add("metal1", (x, LANE2, x + C, y0), "p5")
    lane2(contacts[(3, "p", 0)][0], contacts[(5, "p", 0)][0] + C, "p5")
    sb_x0 = s(X[8] + T.CNT_D - T.M1_C1)
    lane2(sb_x0, left_pad(13) + C + T.M1_C1, "sb")
    add("metal1", (left_pad(13) - T.M1_C1, LANE1, left_pad(13) + C + T.M1_C1, s(LANE2 + C)), "sb")
    for k in (10, 12):
        x, y0, _, _ = contacts[(k, "p", 0)]
        add("metal1", (x, LANE2, x + C, y0), "sb")
    x, _, y1, _ = contacts[(11, "n", 0)]
    add("metal1", (x, y1, x + C, s(LANE2 + C)), "sb")


    rails_ = [(0, -T.RAIL_WIDTH / 2, width, T.RAIL_WIDTH / 2, "VSS"),
              (0, T.ROW_HEIGHT - T.RAIL_WIDTH / 2, width, T.ROW_HEIGHT + T.RAIL_WIDTH / 2, "VDD")]
    for x0_, y0_, x1_, y1_, net in rails_:
        add("metal1", (x0_, y0_, x1_, y1_), net)

    pins = dict(D=d_metal, CLK=clk_metal, RESET_B=rb_metal, Q=q_strip)
    metal = {}
    for layer, r, net, _ in shapes:
        if layer == "metal1":
            metal.setdefault(net, []).append(r)
    return dict(width=width, cols=cols, xs=xs, shapes=shapes, pins=pins, contacts=contacts,
                metal=metal, q_lands=q_lands,
                y=dict(rb=y_rb, cn=y_cn, cp=y_cp))


# Spacing rules between shapes of different nets on one layer ("SG13G2 Layout Rules").
SPACE = {"poly": ("Gat.b", T.GAT_B), "metal1": ("M1.b", T.M1_B),
         "ndiffc": ("Cnt.b", T.CNT_B), "pdiffc": ("Cnt.b", T.CNT_B), "polycont": ("Cnt.b", T.CNT_B)}


def check(p):
    """The rules the plan relies on; a failure names its rule and the shapes."""
    sh = p["shapes"]
    w = p["width"]
    errs = []

    def need(rule, have, least, what):
        if s(have) < least - 1e-9:
            errs.append(f"{rule}: {have:.3f} um under {least} um ({what})")

    by = {}
    for layer, r, net, col in sh:
        by.setdefault(layer, []).append((r, net, col))
    # Same-layer spacing between nets (the rails are nets too).
    for layer, (rule, least) in SPACE.items():
        items = by.get(layer, [])
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                a, b = items[i], items[j]
                if a[1] == b[1] or a[1] is None or b[1] is None:
                    continue
                need(rule, _dist(a[0], b[0]), least, f"{layer} {a[1]} {a[0]} / {b[1]} {b[0]}")
    diff = by["ndiff"] + by["pdiff"]
    # Gat.d: GatPoly keeps 0.07 um from Activ of other columns; wires keep it from all Activ.
    for r, net, col in by["poly"]:
        for d, _, dcol in diff:
            if col is not None and col == dcol:
                continue
            need("Gat.d", _dist(r, d), T.GAT_D, f"poly {net} {r} / Activ {d}")
    # Cnt.e: poly contacts to Activ; Cnt.f: Activ contacts to GatPoly.
    for r, net, _ in by["polycont"]:
        for d, _, _ in diff:
            need("Cnt.e", _dist(r, d), T.CNT_E, f"polycont {net} {r}")
    for layer in ("ndiffc", "pdiffc"):
        for r, net, _ in by[layer]:
            for g, gnet, _ in by["poly"]:
                need("Cnt.f", _dist(r, g), T.CNT_F, f"{layer} {net} {r} / poly {gnet} {g}")
    # Cnt.c: every Activ contact enclosed by its band's Activ (sampled on the grid).
    for layer, band in (("ndiffc", by["ndiff"]), ("pdiffc", by["pdiff"])):
        for r, net, _ in by[layer]:
            g = (r[0] - T.CNT_C, r[1] - T.CNT_C, r[2] + T.CNT_C, r[3] + T.CNT_C)
            n = 8
            for i in range(n + 1):
                for j in range(n + 1):
                    px, py = g[0] + (g[2] - g[0]) * i / n, g[1] + (g[3] - g[1]) * j / n
                    if not any(d[0] - 1e-9 <= px <= d[2] + 1e-9 and d[1] - 1e-9 <= py <= d[3] + 1e-9
                               for d, _, _ in band):
                        errs.append(f"Cnt.c: {layer} {net} {r} not inside Activ")
                        break
                else:
                    continue
                break
    # Act.b across the breaks: Activ of different columns that do not touch keep 0.21 um.
    for layer in ("ndiff", "pdiff"):
        items = by[layer]
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                a, b = items[i], items[j]
                dd = _dist(a[0], b[0])
                if dd > 1e-9:
                    need("Act.b", dd, T.ACT_B, f"{layer} {a[0]} / {b[0]}")
    # Widths: Gat.a, M1.a.
    for r, net, _ in by["poly"]:
        need("Gat.a", min(r[2] - r[0], r[3] - r[1]), T.GAT_A, f"poly {net} {r}")
    for r, net, _ in by["metal1"]:
        need("M1.a", min(r[2] - r[0], r[3] - r[1]), T.M1_A, f"metal1 {net} {r}")
    # Cell sides and edges: Activ ACTIV_SIDE, GatPoly POLY_SIDE, inner Metal1 M1_SIDE and M1.e.
    for r, _, _ in diff:
        need("Activ side", r[0], T.ACTIV_SIDE, f"{r}")
        need("Activ side", w - r[2], T.ACTIV_SIDE, f"{r}")
    for r, net, _ in by["poly"]:
        need("GatPoly side", r[0], T.POLY_SIDE, f"{net} {r}")
        need("GatPoly side", w - r[2], T.POLY_SIDE, f"{net} {r}")
        need("GatPoly edge", r[1], T.POLY_SIDE, f"{net} {r}")
        need("GatPoly edge", T.ROW_HEIGHT - r[3], T.POLY_SIDE, f"{net} {r}")
    for r, net, _ in by["metal1"]:
        if net in RAIL:
            continue
        need("Metal1 side", r[0], T.M1_SIDE, f"{net} {r}")
        need("Metal1 side", w - r[2], T.M1_SIDE, f"{net} {r}")
        need("M1.e", r[1] - T.INNER_M1_LOW, 0, f"{net} {r}")
        need("M1.e", T.INNER_M1_HIGH - r[3], 0, f"{net} {r}")
    if errs:
        raise ValueError("; ".join(errs[:8]) + (f" (+{len(errs) - 8} more)" if len(errs) > 8 else ""))


ORDER = ("ndiff", "pdiff", "poly", "metal1", "ndiffc", "pdiffc", "polycont")


def tcl(name, header, **sizes):
    p = plan(**sizes)
    check(p)
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w)
    for layer in ORDER:
        for lay, r, net, _ in p["shapes"]:
            if lay == layer and not (layer == "metal1" and net in RAIL and r[0] == 0 and r[2] == w):
                body += M.paint(layer, *r)
    for port in ("D", "CLK", "RESET_B", "Q"):
        body += pin(name, port, *p["pins"][port])
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
