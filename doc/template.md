# The WELTS row template

Every number of the row grid, with the rule that sets it. `welts/template.py` is the single
source: the generators, the LEF finisher, the P&R platform and the tests read it, and
`tests/test_docs.py` holds each value in the tables below to it. Rules are those of
"SG13G2 Layout Rules" (the kit's KLayout deck carries the same values); the row grid itself is
architecture section 2.

## Row and site

| name | value | set by |
|---|---|---|
| M1_PITCH | 0.42 um | Metal1 horizontal track pitch of the kit's technology LEF |
| M2_PITCH | 0.48 um | Metal2 vertical track pitch of the kit's technology LEF |
| TRACKS | 12 | Metal1 tracks a row: track 0 on the VSS rail, track 12 on the VDD rail |
| ROW_HEIGHT | 5.04 um | 12 x 0.42 um; SITE WeSite in `lef/welts_site.lef` |
| SITE_WIDTH | 0.48 um | one Metal2 pitch, so every cell side lies on a Metal2 track |

The site is CLASS CORE, SYMMETRY Y, SIZE 0.48 BY 5.04. Rows flipped about a rail share it.

## Rails and pin tracks

| name | value | set by |
|---|---|---|
| RAIL_WIDTH | 0.48 um | Metal1 VSS centred on y = 0, VDD centred on y = 5.04, full width; LEF SHAPE ABUTMENT |
| INNER_M1_LOW | 0.46 um | 0.24 um half rail + M1.e 0.22 um (a rail is wider than 0.30 um) |
| INNER_M1_HIGH | 4.58 um | 5.04 - 0.46 um, the same rule at VDD |
| PIN_TRACK_FIRST | 2 | track 1 wire edge at 0.42 - 0.08 = 0.34 um is 0.10 um from the rail's 0.24 um, under M1.b 0.18 um |
| PIN_TRACK_LAST | 10 | the same at VDD (track 11) |
| VIA1_LAND_SHORT | 0.21 um | Via1 0.19 um (V1.a) + 2 x 0.01 um Metal1 enclosure (V1.c) |
| VIA1_LAND_LONG | 0.29 um | Via1 0.19 um + 2 x 0.05 um end enclosure (technology LEF ENCLOSURE BELOW 0.010 0.05) |

A signal pin is Metal1 only, and crosses at least one Metal2 track (x = 0.48 k) on a pin track
(y = 0.42 k, k = 2 to 10) with a whole Via1 landing there, so the router reaches it on grid.

## Wells, implant and device bands

| name | value | set by |
|---|---|---|
| NWELL_Y | 2.10 um | NWell lower edge, on track 5; the NWell runs to the cell top and is shared with the row flipped about VDD |
| NDIFF_TOP | 1.79 um | NWELL_Y - NW.d 0.31 um (NWell space to N+Activ) |
| PDIFF_BOTTOM | 2.41 um | NWELL_Y + NW.c 0.31 um (NWell enclosure of P+Activ) |
| NDIFF_BOTTOM_MIN | 0.27 um | Gat.c 0.18 um end cap + Gat.b / 2 = 0.09 um: the end caps of a row and of its flipped neighbour keep Gat.b 0.18 um |
| PDIFF_TOP_MAX | 4.73 um | the tighter of 5.04 - 0.27 um (the end-cap rule at VDD, 4.77 um) and 5.04 - NW.c 0.31 um (4.73 um): a cell alone ends its NWell at the cell top |
| PSD_Y0 | 2.10 um | pSD band lower edge = NWELL_Y: 0.31 um from every NFET gate (pSD.j 0.30 um, pSD.d 0.18 um) and around every PFET gate (pSD.i 0.30 um) |
| PSD_Y1 | 5.04 um | pSD band upper edge, the cell top, where the flipped row's band meets it |
| NWELL_OVERHANG | 0.13 um | NW.c 0.31 um - ACTIV_SIDE 0.18 um: the NWell reaches past the cell sides |

The NMOS band holds a finger of up to 1.79 - 0.27 = 1.52 um, the PMOS band one of up to
4.73 - 2.41 = 2.32 um. The 0.62 um gap between them holds a poly contact on track 5: Cnt.e asks
0.14 um from Cont on GatPoly to Activ, and the contact's edges are 0.23 um from each band.

The pSD band is drawn as a Magic mask hint (`property MASKHINTS_PSD`) across the full width,
so abutted cells give one pSD rectangle and no notch under pSD.b 0.31 um. Magic's `.mag` keeps
the property empty; the GDS that the Tcl run writes is the one judged. The PWell side carries
no implant band and nSD is not drawn.

## Cell sides

| name | value | set by |
|---|---|---|
| ACTIV_SIDE | 0.18 um | pSD.c 0.18 um: a neighbour (the tap) may carry no pSD band, so a cell's pSD must enclose its own P+Activ; more than Act.b / 2 = 0.105 um |
| POLY_SIDE | 0.09 um | Gat.b / 2 |
| M1_SIDE | 0.09 um | M1.b / 2, for Metal1 other than the rails |

## The tap and the latch-up limit

| name | value | set by |
|---|---|---|
| TAP_SITES | 2 | 0.96 um: a contact column (0.16 + 2 x 0.07 um, Cnt.a and Cnt.c) between the ties' side insets |
| NTAP_BOTTOM | 2.34 um | NWELL_Y + NW.e 0.24 um (NWell enclosure of the NWell tie) |
| NTAP_TOP | 4.70 um | the tighter of 5.04 - NW.e 0.24 um (4.80 um) and TAP_PSD_Y0 - pSD.d1 0.03 um (4.70 um) |
| TAP_PSD_Y0 | 4.73 um | 5.04 - pSD.a 0.31 um: the tap's pSD strip under the VDD rail, so that the pSD of cells diagonal across the rail from two taps never meets at a single corner point (pSD.a, pSD.b) |
| PTAP_TOP | 1.76 um | the tighter of NWELL_Y - NW.f 0.24 um (1.86 um) and PSD_Y0 - pSD.b 0.31 - pSD.c1 0.03 um (1.76 um): the pSD Magic grows around the ptap keeps pSD.b from a neighbour's band |
| PTAP_SIDE | 0.19 um | 2 x (0.19 - 0.03) = 0.32 um >= pSD.b 0.31 um between the ptaps' pSD of two abutted or flipped taps |
| LU_TIE_UM | 20 um | LU.a / LU.b: every P+Activ in NWell (N+Activ in PWell) within 20 um of an nSD-NWell (pSD-PWell) tie |
| TAP_DISTANCE_UM | 18 um | placement limit, 2 um inside LU_TIE_UM: `tapcell -distance 18 -endcap_master WE_TAP` |

Cells are tapless; WE_TAP carries both ties. OpenROAD's `tapcell -distance D` places a
checkerboard, not columns, so blocks use `-distance 18` with WE_TAP as end cap: a tap at both
ends of every row and none further than 18 um from any site of its row (design-review finding DR2).

## Devices

| name | value | set by |
|---|---|---|
| GATE_L | 0.13 um | sg13_lv_nmos and sg13_lv_pmos at their least length (Gat.a1, Gat.a2) |
| GATE_PITCH | 0.51 um | contacted gate pitch: Cont 0.16 um (Cnt.a) + 2 x Cnt.f 0.11 um + gate 0.13 um |
| GAT_A | 0.13 um | Gat.a: least GatPoly width, that of a GatPoly wire joining gates outside Activ (WE_MUX2_X2's corridors and bar) |
