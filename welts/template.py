"""The WELTS row template: every number of the cell grid, in um; doc/template.md gives each rule."""

GRID = 0.005          # manufacturing grid (SG13G2 Layout Rules, section 3)


def snap(x):
    """Round a length to the manufacturing grid."""
    return round(round(x / GRID) * GRID, 3)


# --- rules of "SG13G2 Layout Rules" that the template is built on -----------------
ACT_B = 0.21          # Act.b  Activ space
GAT_A = 0.13          # Gat.a  GatPoly width (of GatPoly wires that join gates)
GAT_B = 0.18          # Gat.b  GatPoly space
GAT_C = 0.18          # Gat.c  GatPoly extension over Activ (end cap)
GAT_D = 0.07          # Gat.d  GatPoly space to Activ
CNT_A = 0.16          # Cnt.a  Cont size
CNT_B = 0.18          # Cnt.b  Cont space
CNT_C = 0.07          # Cnt.c  Activ enclosure of Cont
CNT_D = 0.07          # Cnt.d  GatPoly enclosure of Cont
CNT_E = 0.14          # Cnt.e  Cont on GatPoly space to Activ
CNT_F = 0.11          # Cnt.f  Cont on Activ space to GatPoly
M1_A = 0.16           # M1.a   Metal1 width
M1_B = 0.18           # M1.b   Metal1 space
M1_C1 = 0.05          # M1.c1  Metal1 end-cap enclosure of Cont
M1_D = 0.09           # M1.d   Metal1 area (um2)
M1_E = 0.22           # M1.e   Metal1 space beside a line wider than 0.30 um
NW_A = 0.62           # NW.a   NWell width
NW_C = 0.31           # NW.c   NWell enclosure of P+Activ
NW_D = 0.31           # NW.d   NWell space to N+Activ
NW_E = 0.24           # NW.e   NWell enclosure of an NWell tie (N+Activ)
NW_F = 0.24           # NW.f   NWell space to a substrate tie (P+Activ)
PSD_B = 0.31          # pSD.b  pSD space or notch
PSD_C = 0.18          # pSD.c  pSD enclosure of P+Activ in NWell
PSD_A = 0.31          # pSD.a  pSD width
PSD_C1 = 0.03         # pSD.c1 pSD enclosure of P+Activ in PWell (Magic grows a ptap by this)
PSD_D1 = 0.03         # pSD.d1 pSD space to N+Activ in NWell
PSD_I = 0.30          # pSD.i  pSD enclosure of a thin-oxide PFET gate
PSD_J = 0.30          # pSD.j  pSD space to a thin-oxide NFET gate
V1_ENC = 0.01         # V1.c   Metal1 enclosure of Via1 (0.05 at the ends, tech LEF)
V1_ENC_END = 0.05
V1_A = 0.19           # V1.a   Via1 size
LU_TIE_UM = 20.0      # LU.a / LU.b  farthest P+ (N+) Activ from an NWell (substrate) tie

# --- the grid ----------------------------------------------------------------------
M1_PITCH = 0.42       # Metal1 horizontal track pitch (architecture section 1)
M2_PITCH = 0.48       # Metal2 vertical track pitch (architecture section 1)
TRACKS = 12           # Metal1 tracks per row: track 0 on VSS, track 12 on VDD
ROW_HEIGHT = snap(TRACKS * M1_PITCH)  # 5.04
SITE_NAME = "WeSite"
SITE_WIDTH = M2_PITCH                   # 0.48: every cell is a whole number of sites

# --- rails -------------------------------------------------------------------------
RAIL_WIDTH = 0.48     # Metal1 VSS centred on y = 0 and VDD on y = ROW_HEIGHT
# Inner Metal1 keeps M1.e from a rail, which is wider than 0.30 um.
INNER_M1_LOW = snap(RAIL_WIDTH / 2 + M1_E)  # 0.46
INNER_M1_HIGH = snap(ROW_HEIGHT - INNER_M1_LOW)  # 4.58

# --- pin tracks --------------------------------------------------------------------
# Track 1 lies 0.42 - 0.08 - 0.24 = 0.10 um from the VSS rail, under M1.b, and
# track 11 likewise from VDD, so signal pins use tracks 2 to 10.
PIN_TRACK_FIRST = 2
PIN_TRACK_LAST = TRACKS - 2
# A Via1 landing on Metal1: 0.19 + 2 x 0.01 across, 0.19 + 2 x 0.05 along.
VIA1_LAND_SHORT = snap(V1_A + 2 * V1_ENC)  # 0.21
VIA1_LAND_LONG = snap(V1_A + 2 * V1_ENC_END)  # 0.29

# --- wells and implant -------------------------------------------------------------
# NWell from y = 2.10 (track 5) to the cell top. The PMOS band above it takes a
# finger of up to PDIFF_TOP_MAX - PDIFF_BOTTOM = 2.32 um, the NMOS band below it one of
# NDIFF_TOP - NDIFF_BOTTOM_MIN = 1.52 um; the input contact sits between them on track 5.
NWELL_Y = snap(5 * M1_PITCH)  # 2.10
NDIFF_TOP = snap(NWELL_Y - NW_D)  # 1.79
PDIFF_BOTTOM = snap(NWELL_Y + NW_C)  # 2.41
# GatPoly end caps of this row and of the row flipped about the shared rail keep Gat.b.
NDIFF_BOTTOM_MIN = snap(GAT_B / 2 + GAT_C)  # 0.27
# At VDD the same end-cap rule gives 4.77, but a cell alone ends its NWell at the cell top,
# and its P+Activ keeps NW.c from that edge: the tighter of the two.
PDIFF_TOP_MAX = snap(min(ROW_HEIGHT - NDIFF_BOTTOM_MIN, ROW_HEIGHT - NW_C))  # 4.73
# pSD band: full width, from the NWell edge to the cell top (MASKHINTS_PSD), so that
# abutted cells leave no pSD notch (pSD.b). Its lower edge keeps pSD.j from every NFET
# gate (NW_D = 0.31 >= 0.30) and pSD.i around every PFET gate (NW_C = 0.31 >= 0.30).
PSD_Y0 = NWELL_Y
PSD_Y1 = ROW_HEIGHT

# --- cell sides --------------------------------------------------------------------
# Activ keeps pSD.c inside its own cell, since a neighbour (the tap) may carry no pSD
# band; that is more than Act.b / 2 = 0.105.
ACTIV_SIDE = PSD_C  # 0.18
POLY_SIDE = snap(GAT_B / 2)  # 0.09
M1_SIDE = snap(M1_B / 2)  # 0.09
# NWell reaches past the cell's sides so that Activ at ACTIV_SIDE keeps NW.c.
NWELL_OVERHANG = snap(NW_C - ACTIV_SIDE)  # 0.13

# --- the tap (WE_TAP) --------------------------------------------------------------
# The ptap's pSD (grown by pSD.c1) keeps pSD.b from the next tap's: 2 x (0.19 - 0.03) >= 0.31.
PTAP_SIDE = 0.19
# The tap's pSD strip under the VDD rail, pSD.a high: where taps sit diagonally across the
# rail (lower right and upper left of a junction), the cells' pSD bands would otherwise
# meet at one corner point (pSD.a, pSD.b).
TAP_PSD_Y0 = snap(ROW_HEIGHT - PSD_A)  # 4.73
# The ntap keeps NW.e inside the cell's own NWell, and pSD.d1 from the pSD strip.
NTAP_BOTTOM = snap(NWELL_Y + NW_E)  # 2.34
NTAP_TOP = snap(min(ROW_HEIGHT - NW_E, TAP_PSD_Y0 - PSD_D1))  # 4.70
# The ptap keeps NW.f from the NWell, and its pSD (grown by pSD.c1) keeps pSD.b
# from a neighbour's pSD band, which starts at PSD_Y0: the tighter of the two.
PTAP_TOP = snap(min(NWELL_Y - NW_F, PSD_Y0 - PSD_B - PSD_C1))  # 1.76
TAP_SITES = 2
TAP_DISTANCE_UM = 18.0    # placement limit: 2 um inside LU_TIE_UM (tapcell -distance 18)

# --- devices -----------------------------------------------------------------------
GATE_L = 0.13         # sg13_lv_nmos / sg13_lv_pmos at L = 0.13 um (Gat.a1, Gat.a2)
# Contacted gate pitch: Cont, two Cnt.f, gate.
GATE_PITCH = snap(CNT_A + 2 * CNT_F + GATE_L)  # 0.51



def track_y(k):
    """y of Metal1 track k, counted from the VSS rail."""
    if not 0 <= k <= TRACKS:
        raise ValueError(f"track {k} is outside the row (0 to {TRACKS})")
    return snap(k * M1_PITCH)


def pin_track_y(k):
    """y of a track that a signal pin may use."""
    if not PIN_TRACK_FIRST <= k <= PIN_TRACK_LAST:
        raise ValueError(f"track {k} is not a pin track ({PIN_TRACK_FIRST} to {PIN_TRACK_LAST})")
    return track_y(k)


def cell_width(sites):
    """Width of a cell of `sites` sites."""
    if sites < 1 or int(sites) != sites:
        raise ValueError(f"a cell is a whole, positive number of sites, not {sites}")
    return snap(sites * SITE_WIDTH)


def sites_for(width):
    """Fewest whole sites that hold `width` um."""
    if width <= 0:
        raise ValueError(f"width {width} is not positive")
    n = int(width / SITE_WIDTH - 1e-9) + 1
    return n


def tap_ok(distance_um):
    """True when a device at `distance_um` from its tie keeps the placement limit."""
    if distance_um < 0:
        raise ValueError("a distance is not negative")
    return distance_um <= TAP_DISTANCE_UM


def tie_ok(distance_um):
    """True when a device at `distance_um` from its tie keeps LU.a / LU.b."""
    if distance_um < 0:
        raise ValueError("a distance is not negative")
    return distance_um <= LU_TIE_UM


def value(name):
    """A number of the template by its name, for the flow's Tcl and make."""
    v = globals().get(name)
    if not name.isupper() or not isinstance(v, (int, float)) or isinstance(v, bool):
        raise LookupError(f"welts.template has no number {name}")
    return v


if __name__ == "__main__":
    import sys
    if len(sys.argv) < 2:
        sys.exit("usage: python -m welts.template NAME ...")
    try:
        print(*(value(n) for n in sys.argv[1:]))
    except LookupError as e:
        sys.exit(str(e))
