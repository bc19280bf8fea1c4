# The WELTS library

Row cells on the template of `doc/template.md`. The cell table is `welts/cells.py`; the cells
not drawn yet stand in `signoff/pending` as `plan:cell:` rows. Areas are the `CELL.area_um2`
figures of `signoff run signoff/welts.toml`; the kit's are its LEF SIZE.

| cell | size (um) | area (um2) | kit cell | kit size (um) | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| WE_INV_X4 | 1.92 x 5.04 | 9.68 | sg13g2_inv_4 | 2.88 x 3.78 | 10.89 | 0.89 |
| WE_MUX2_X2 | 3.36 x 5.04 | 16.93 | sg13g2_mux2_2 | 5.28 x 3.78 | 19.96 | 0.85 |
| WE_XOR2_X2 | 3.84 x 5.04 | 19.35 | sg13g2_xor2_1 | 3.84 x 3.78 | 14.52 | 1.33 |
| WE_DFFRQ_X2 | 9.60 x 5.04 | 48.38 | sg13g2_dfrbpq_2 | 13.44 x 3.78 | 50.80 | 0.95 |
| WE_TAP | 0.96 x 5.04 | 4.84 | none | | | |
| WE_BUF_X8 | 3.84 x 5.04 | 19.35 | sg13g2_buf_8 | 6.24 x 3.78 | 23.59 | 0.82 |
| WE_TIEHL | 1.92 x 5.04 | 9.68 | sg13g2_tiehi + sg13g2_tielo | 1.92 x 3.78 + 1.92 x 3.78 | 14.52 | 0.67 |
| WE_FILL1 | 0.48 x 5.04 | 2.42 | sg13g2_fill_1 | 0.48 x 3.78 | 1.81 | 1.33 |
| WE_FILL2 | 0.96 x 5.04 | 4.84 | sg13g2_fill_2 | 0.96 x 3.78 | 3.63 | 1.33 |
| WE_FILL4 | 1.92 x 5.04 | 9.68 | sg13g2_fill_4 | 1.92 x 3.78 | 7.26 | 1.33 |

## WE_INV_X4

Y = !A. Two fingers on each side share one drain column:

| device | fingers x width | total W | L | sg13g2_inv_4 (its CDL) |
|---|---|---|---|---|
| sg13_lv_nmos | 2 x 1.50 um | 3.00 um | 0.13 um | 2.96 um, 4 fingers |
| sg13_lv_pmos | 2 x 2.30 um | 4.60 um | 0.13 um | 4.48 um, 4 fingers |

Why these sizes:
- Drive at least that of sg13g2_inv_4: each total width is at least the kit cell's at the same
  length, with the same P/N ratio (1.53 here, 1.51 there).
- The 5.04 um row holds an NMOS finger of up to 1.52 um and a PMOS finger of up to 2.32 um
  (`doc/template.md`), so two fingers reach the kit's totals. With two fingers the one drain
  column is Y's whole Metal1 strip from NMOS to PMOS drain, with no jog round a source; the
  diffusion is 1.32 um wide and the cell 4 sites (1.92 um), against 6 sites for the kit's
  4-finger plan on its 3.78 um row.
- The drain column's Metal1 is 0.21 um wide, a whole Via1 landing on the Metal2 track at
  x = 0.96 um, and spans tracks 2 to 10. Left to right each Activ strip is source, gate,
  drain (Y), gate, source. The two gates are joined in the gap between the bands by GatPoly
  that also holds A's poly contact, over the left source column, with a Metal1 pad that holds
  a Via1 landing at x = 0.48 um on track 5.
- Drain contacts keep M1.e (0.22 um) from the rails; source contacts run the whole finger and
  their Metal1 joins the rail.

## WE_MUX2_X2

X = S ? A1 : A0, static form: a select inverter Sb = !S; n = !(S ? A1 : A0) from NMOS branches
n-A0-(Sb)-VSS and n-A1-(S)-VSS and the mirror PMOS branches n-A0-(S)-VDD and n-A1-(Sb)-VDD; an
output inverter X = !n. One finger a device, L = 0.13 um:

| role | sg13_lv_nmos | sg13_lv_pmos | sg13g2_mux2_2 (its CDL) |
|---|---|---|---|
| select inverter | 0.55 um | 0.84 um | 0.55 um, 0.84 um |
| each of four branch devices a side | 0.74 um | 1.00 um | 0.74 um, 1.00 um |
| output inverter | 1.48 um | 2.24 um | 1.48 um, 2.24 um in 2 fingers |

The plan in Cont columns (c) and gates (g), left to right:

| | c0 | g0 | c1 | g1 | g2 | c3 | g3 | g4 | c5 | g5 | c6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| NMOS | Sb | S | VSS | Sb | A0 | n | A1 | S | VSS | n | X |
| PMOS | Sb | S | VDD | S | A0 | n | A1 | Sb | VDD | n | X |

Why this plan (`welts/layout/mux2.py` gives every coordinate):
- Sizes are the kit cell's for each role. The output inverter's fingers fit the bands in one
  finger each: the NMOS band holds 1.52 um, the PMOS band 2.32 um below the NW.c limit at the
  cell top (4.73 um).
- One Activ strip a side holds every device, in the columns above. The nodes inside each
  branch need no Cont (Gat.b between the gates), and the four branch drains share the one
  column c3, n's Metal1 strip from NMOS to PMOS drain. The cell is 7 sites (3.36 um)
  wide. The Activ steps at the two source columns (Gat.d past g0 and g4) from one stage's
  fingers to the next.
- Every NMOS finger hangs from the top of its band. The select inverter's and the branches'
  PMOS stand 0.75 um above it, which holds g1's NMOS contact and the S bar in the gap, and the
  output PMOS reaches down from the NW.c limit. The band height this frees below the NMOS and
  above the PMOS takes the pins and wires.
- The mirror PMOS crosses S and Sb over between the NMOS and PMOS gates of g1 and g4. GatPoly
  pays for it, and the cell is no wider for it. An S corridor runs under the VSS rail from g0
  to g4's NMOS gate, an Sb corridor above the PMOS from a contact on c0's strip to g4's PMOS
  gate, and an S bar in the gap from g0 to g1's PMOS gate, over the contact of g1's NMOS gate.
  The corridors pass under the source columns' Metal1 straps. The AOI22 form, whose PMOS is
  S parallel to A1 in series with Sb parallel to A0, would need no crossing. It puts the PMOS
  middle node on three Cont columns (or n on two NMOS ends and one PMOS column), joined by
  Metal1 across the VDD straps and n.
- Pins, each on its own Metal2 track: S (x = 0.48 um) and A0 (x = 1.44 um) on track 2 under
  the NMOS, A1 (x = 1.92 um) on track 9 (the lowest pin track that keeps Cnt.e above the
  branch PMOS), X on its drain column with Via1 landings out to x = 2.88 um on tracks 2, 4, 6,
  8 and 10. The Metal1 of S and A0 runs down to INNER_M1_LOW, A1's up to INNER_M1_HIGH. Each X
  landing is under 0.30 um high, so it keeps M1.b, not M1.e, from the source column beside it.
- Inside the cell, Sb reaches g1's NMOS gate by a Metal1 wire in the gap from c0's strip, and
  n reaches g5 by a wire on track 5 in the gap from c3's strip.
- Form: static, not transmission gate. `make forms` (benches/forms/mux2.sp, before layout,
  typ_1p20V_25C, 100 ps and 50 fF, both forms with this output inverter) gives the static
  form's data path as fast (A0 to X rise 7 % sooner, fall 1 % later) with 9 % less energy on
  its data edges and as many devices; the transmission-gate form is up to 15 % faster from S.
  In the serialiser's shift stages the data may move every bit, S only at the word rate. The
  datasheet has the table. The decks' devices carry the kit model's pre-layout defaults
  (`pre_layout=1`, no drain and source areas), so their delays run longer than the extracted
  cell's (A0 to X rise 202 ps in the deck, 181 ps in the Liberty); both forms share that.
- Fault: `tests/faults/mux2_select_data_swapped.patch` swaps the S and A0 labels in this
  generator (architecture section 7). signoff's `faults` plants it in a copy, runs
  `make cells`, and lvs of WE_MUX2_X2 fails: port A0 gains an sg13_lv_nmos and an sg13_lv_pmos
  gate, port S loses them.

## WE_XOR2_X2

X = A ^ B, static, in two stages: a NOR2 gives n = !(A | B), an AOI21 gives
X = !((A & B) | n). One finger each, L = 0.13 um:

| device | stage | gate | between | W | sg13g2_xor2_1 (its CDL) |
|---|---|---|---|---|---|
| sg13_lv_nmos x 2 | NOR2 | A, B | n and VSS, in parallel | 0.55 um | 0.55 um |
| sg13_lv_pmos x 2 | NOR2 | B, A | VDD, m, n, in series (B at VDD) | 1.00 um | 1.00 um |
| sg13_lv_nmos x 2 | AOI21 | A, B | VSS, y, X, in series (B at X) | 1.48 um | 0.74 um |
| sg13_lv_nmos | AOI21 | n | X and VSS | 1.48 um | 0.74 um |
| sg13_lv_pmos x 2 | AOI21 | A, B | VDD and p, in parallel | 2.24 um | 1.12 um |
| sg13_lv_pmos | AOI21 | n | p and X | 2.24 um | 1.12 um |

The plan in diffusion slots (s) and gates (g), left to right:

| | s0 | g1 | s1 | g2 | s2 | g3 | s3 | g4 | s4 | g5 | s5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| NMOS | VSS | B | n | A | VSS | A | y | B | X | n | VSS |
| PMOS | VDD | B | m | A | n, break, p | A | VDD | B | p | n | X |

Why this circuit and these sizes:
- Drive: X is the AOI21's output, and each of its devices is twice as wide as the kit
  cell's, so each pull-up and pull-down path has twice the kit's width at the same length.
  The NOR2 drives only the two n gates and keeps the kit's sizes.
- Form: static, not transmission gate. `make forms` (benches/forms/xor2.sp, before layout,
  typ_1p20V_25C, 100 ps and 50 fF, both forms at this output drive) gives a slowest edge
  within 3 % of the transmission-gate form's, 40 % less energy on A and 24 % less on B, and
  two devices fewer. The datasheet has the table.
- Plan, left to right: gates B, A (NOR2) and A, B, n (AOI21), as in the table above. The NMOS
  is one strip. Its NOR2 part is the narrow finger at the top of the band and steps down to
  the full AOI21 finger past the second gate's end cap (Gat.d). The PMOS breaks once (Act.b)
  at s2, since its graph has four nodes of odd degree (VDD, p, n, X), and the NOR2 finger sits
  at the foot of the band left of the break. y and m need no contact, but each keeps the
  contacted pitch because the other band has a contact across from it (VDD over y, n under
  m). Five gates, six contact columns and the break take 3.36 um, so the cell is 8 sites
  (3.84 um). Seven sites leave 3.00 um inside the ACTIV_SIDE insets, and even at the
  tightest pitch the PMOS would take 3.16 um.
- Wiring is GatPoly and Metal1 only. B is a Metal1 line on pin track 2 under the narrow
  NOR2 NMOS, from a poly contact on g1 to a rise over y into the gap, where a second poly
  contact takes g4. VSS at s2 is one row of contacts below B's line. A is a Metal1 line on
  track 9 above the NOR2 PMOS, from a poly contact on g2, with the two A gates joined by
  GatPoly at the foot of the gap.
  n runs from the NOR2 drains (s1, s2) along the top of the gap to a poly contact on g5.
  X's NMOS drain (s4) jogs over g5, below n's contact, to the strip at the PMOS drain (s5),
  and its pin spans tracks 7 to 10. A Metal1 line above n's joins p at s2 and s4, under the
  VDD contacts of s3. A, B and X each have a whole Via1 landing on a Metal2 track of their
  own (`tests/test_layout_xor2.py`).

## WE_DFFRQ_X2

Q takes D on CLK rise; RESET_B low clears Q. A master-slave flip-flop of 28 devices, one
finger each (`cells/WE_DFFRQ_X2/WE_DFFRQ_X2.cdl`):

| stage | devices | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|---|
| clock | cn = !CLK, cp = !cn | 0.74 um | 1.12 um |
| master input, open while CLK is low | clocked inverter m = !D: D in series with cn (NMOS) and cp (PMOS) | 0.42 um each | 0.55 um each |
| master | ma = !m | 0.74 um | 1.00 um |
| master keeper, while CLK is high | clocked NAND m = !(ma & RESET_B) | 0.42 um each | 0.42 um each |
| slave input, open while CLK is high | transmission gate ma to s, gates cp (NMOS) and cn (PMOS) | 0.74 um | 1.00 um |
| slave | static NAND sb = !(s & RESET_B) | 1.48 um each | 1.48 um each |
| slave keeper, while CLK is low | clocked inverter s = !sb | 0.42 um each | 0.42 um each |
| output | Q = !sb | 1.48 um | 2.24 um |

Why this circuit:
- Drive: the output inverter has sg13g2_dfrbpq_2's widths (its CDL: 1.48 um and 2.24 um).
- RESET_B reaches Q through two stages, sb and Q, whatever the clock: the slave's NAND is
  static. The kit cell clears through its slave loop. Its price is a removal time: with the
  clock high the master is cleared by its clocked NAND, and RESET_B must stay low until it is
  (the datasheet's recovery and removal).
- Sizes: the clock inverters are the kit cell's; the slave takes ma through a transmission
  gate, and its NAND has 1.48 um devices. A pre-layout draft with a clocked inverter there and
  1.00 um NAND devices was about 15 % slower from CLK to Q than sg13g2_dfrbpq_2's netlist at
  typ_1p20V_25C, 100 ps and 50 fF (a draft run, not kept). The extracted cell's figures are in
  its datasheet (`cells/WE_DFFRQ_X2/WE_DFFRQ_X2.md`, `make datasheets`).

Layout (`welts/layout/dffrq.py`): 14 gate columns that both bands share, left to right the
clock inverters, the master (input, keeper, ma inverter), the slave (transmission gate, keeper,
NAND) and the output inverter, with diffusion breaks after the clock inverters (both bands),
where the PMOS node p5 ends the master keeper, and before the output's NMOS; 20 sites
(9.60 um). Every stack keeps the CDL's order. The clocked devices' GatPoly is cut between the
bands. cp reaches its gates from a GatPoly corridor under the VDD rail, cn and RESET_B from two
under the VSS rail, and the master keeper's and the transmission gate's clocks from two Metal1
lines between the bands. m's NMOS and PMOS drains meet through the ma inverter's own gate,
ma's through a GatPoly bridge in one widened slot. Inner wiring is GatPoly and Metal1 only:
there is no Metal2 and no Metal2 obstruction. CLK, D, RESET_B and Q land on the Metal2 tracks
at x = 0.96, 1.92, 6.72 and 9.12 um; Q on every pin track.
Two plans were drawn apart, each passing drc, abutment, lvs, pex, lef and original: one Activ
chain with GatPoly diagonals for the clocks (22 sites, with the NAND's and the output's devices
split in two fingers) and this one; this one is kept for its width.

The gate columns, left to right:

| column | gate, NMOS / PMOS | NMOS, left and right | PMOS, left and right |
|---|---|---|---|
| c0 | CLK | cn, VSS | cn, VDD |
| c1 | cn | VSS, cp | VDD, cp |
| c2 | D | VSS, n2 | VDD, p2 |
| c3 | cn / cp (master input) | n2, m | p2, m |
| c4 | cp / cn (master keeper) | m, n5 | m, p5 |
| c5 | ma | n5, n6 | p5, VDD |
| c6 | RESET_B | n6, VSS | VDD, p5 |
| c7 | m (ma inverter) | VSS, ma | VDD, ma |
| c8 | cp / cn (transmission gate) | ma, s | ma, s |
| c9 | cn / cp (slave keeper) | s, n11 | s, p11 |
| c10 | sb | n11, VSS | p11, VDD |
| c11 | RESET_B | VSS, n9 | VDD, sb |
| c12 | s | n9, sb | sb, VDD |
| c13 | sb (output) | VSS, Q | VDD, Q |

The slot between two columns is the contacted pitch, Gat.b where its node needs no Cont, or a
break, and the one between c7 and c8 is widened for ma's bridge. The clocks and RESET_B
reach their gates as follows.
- cp reaches the PMOS of c3 and c9 through the corridor under VDD, fed by a poly contact on
  the cp drains' strip above the clock's PMOS. The clock's PMOS stands at the foot of its band
  to leave room for that contact.
- cn enters the GatPoly at a poly contact on c1, joined to the cn drains' strip by a short
  Metal1 stub, and reaches c3's NMOS through a corridor under VSS. The RESET_B corridor joins
  c6 and c11, and RESET_B's pin is its poly contact on c11.
- c4 and c8 take cp on their NMOS from L1 and cn on their PMOS from L2, the two Metal1 lines
  between the bands. Their NMOS GatPoly rises to a contact on L1 and their PMOS GatPoly falls
  to one on L2. L1 starts at the cp strip, L2 at a contact on c3's NMOS GatPoly, which rises
  past L1.
- c9's NMOS takes cn from a GatPoly bar at L2's height from c8's PMOS contact, under s's strip.

The channel carries five Metal1 lines, from the NMOS up.

| line | net |
|---|---|
| TA | m's NMOS drain to c7, and D's contact on c2 |
| TB | ma's NMOS drain to c5, and s to c12 |
| L1 | cp to c4 and c8 |
| L2 | cn to c4 and c8 |
| TM | m's PMOS drain to c7 |

c7 is m's own gate, so it joins m's two drains. ma's drains, between c7 and c8, are joined by a
GatPoly bridge from TB to TM, and s's drains, between c8 and c9, by one Metal1 strip where L1
and L2 have ended. p5's two PMOS contacts are joined by GatPoly over the keeper's PMOS. sb runs
from c10 to the NAND's NMOS drain and on, lower, to c13.

## WE_TAP

Two sites (0.96 um). An NWell tie (N+Activ in the NWell, 2.34 to 4.70 um) with a contact
column to VDD, and a substrate tie (pSD over P+Activ, 0.19 to 1.76 um) with a contact column
to VSS. The NWell tie keeps ACTIV_SIDE from the cell's sides, for pSD.d1 to a neighbour's pSD
band and Act.b to the next tap. The substrate tie keeps PTAP_SIDE from the sides and the VSS
edge, for pSD.b between the pSD that Magic grows around it and the next tap's, beside or
across the rail. A pSD strip 0.31 um high (pSD.a) runs along the VDD rail, so that the cells'
pSD bands stay joined across the rail where two taps sit diagonally (`doc/template.md`,
TAP_PSD_Y0).
No devices: its CDL is an empty `.SUBCKT WE_TAP VDD VSS`, since LVS takes the ties as
wires. Its LEF class is CORE WELLTAP. Blocks place it with
`tapcell -distance 18 -endcap_master WE_TAP` (`doc/template.md`, the tap and the latch-up limit).

## WE_BUF_X8

X = A from two inverter stages, net1 = !A and X = !net1, all at L = 0.13 um.

| stage | device | fingers x width | total W | sg13g2_buf_8 (its CDL) |
|---|---|---|---|---|
| first | sg13_lv_nmos | 2 x 1.12 um | 2.24 um | 2.22 um, 3 fingers |
| first | sg13_lv_pmos | 2 x 1.70 um | 3.40 um | 3.36 um, 3 fingers |
| output | sg13_lv_nmos | 4 x 1.50 um | 6.00 um | 5.92 um, 8 fingers |
| output | sg13_lv_pmos | 4 x 2.30 um | 9.20 um | 8.96 um, 8 fingers |

Each total is at least the kit cell's, so the drive is at least that of sg13g2_buf_8. The output
fingers are WE_INV_X4's, close to the limits of the bands (1.52 um and 2.32 um).

Each band is one Activ strip with seven contact columns c0 to c6 and six gates between them
(`welts/layout/buf.py` gives every coordinate). Left to right, columns and gates in turn, they
are source, A, net1, A, source, net1, X, net1, source, net1, X, net1, source. The two
first-stage fingers keep to the gap side of each band, and the strip steps out to the output's
fingers past the second gate's end caps (Gat.d), so c2's contacts cover only the narrow part.
The cell is 8 sites (3.84 um) wide, since the strip is 3.36 um long and 7 sites leave 3.00 um
inside the ACTIV_SIDE insets.

Everything between the stages lies in the gap between the bands, on track 5, where the source
columns' Metal1 stops at the diffusion. A's poly contact sits over c0 with the GatPoly bar of
the first two gates, as in WE_INV_X4. The output gates are joined by a GatPoly bar whose poly
contact sits just right of the second gate (Gat.b) over c2. net1 is c1's Metal1 strip from NMOS
to PMOS drain, with a Metal1 bar in the gap across the second gate to that contact. X is the
two drain strips on c3 and c5, joined by a Metal1 bar in the gap over c4. Inner wiring is
GatPoly and Metal1 only.

| pin | Metal1 | Via1 landings (Metal2 track, pin tracks) |
|---|---|---|
| A | pad over c0 in the gap | x = 0.48 um, track 5 |
| X | strips on c3 and c5, 0.46 to 4.58 um | x = 1.92 and 2.88 um, tracks 2 to 10 |

## WE_TIEHL

HI = 1 and LO = 0 from one cell, so that no input of a block is tied straight to a rail. Four
devices, one finger each, L = 0.13 um (`cells/WE_TIEHL/WE_TIEHL.cdl`):

| device | type | drain | gate | source | W | kit (its CDL) |
|---|---|---|---|---|---|---|
| MPO | sg13_lv_pmos | HI | LO | VDD | 1.155 um | sg13g2_tiehi's output PMOS, 1.155 um |
| MNO | sg13_lv_nmos | LO | HI | VSS | 0.88 um | sg13g2_tielo's output NMOS, 0.88 um |
| MPK | sg13_lv_pmos | HI | HI | VDD | 1.155 um | |
| MNK | sg13_lv_nmos | LO | LO | VSS | 0.88 um | |

MPO and MNO hold the outputs, each gated by the other output. HI meets only PMOS drains and LO
only NMOS drains, so the only DC state is HI = VDD and LO = 0. MPK and MNK are diode-connected
starters: a cell that powers up with HI low or LO high is pulled over by them, and in the
final state they sit at Vgs = 0. The starters take the strip width of their output device.
The kit gives the two levels in two cells, sg13g2_tiehi and sg13g2_tielo, of 7.26 um2 each
(14.52 um2 together), and WE_TIEHL gives both in 9.68 um2.

Layout (`welts/layout/tie.py`): WE_INV_X4's four sites (1.92 um), with two gate columns that
both bands share. The NMOS is VSS, g1, LO, g2, VSS and the PMOS VDD, g1, HI, g2, VDD, with
g1 = HI (MNO and MPK) and g2 = LO (MNK and MPO). The middle column is split, and the gap holds
two Metal1 lines on pin tracks: HI's on track 5 (y = 2.10 um) from the PMOS drain down to a
poly contact on g1, LO's on track 4 (1.68 um) from the NMOS drain up to a poly contact on g2.
To make room for LO's line the NMOS Activ ends at 1.415 um, below NDIFF_TOP (Cnt.e from LO's
contact, M1.b between the line and the VSS source metal), so the NMOS finger may be up to
1.145 um. The PMOS starts at PDIFF_BOTTOM. Inner wiring is GatPoly and Metal1 only.

| pin | Metal2 track | pin track |
|---|---|---|
| HI | x = 0.48 um | 5 (y = 2.10 um) |
| LO | x = 1.44 um | 4 (y = 1.68 um) |

Each line reaches out to its track with a whole Via1 landing (`tests/test_layout_tie.py`).

## WE_FILL1, WE_FILL2, WE_FILL4

Fill cells close the gaps that placement leaves in a row. A gap of one site leaves the NWell
of the cells beside it 0.48 - 2 x 0.13 = 0.22 um apart, under NW.b (0.62 um). A wider gap cuts
a cell's NWell off from the ntap of the nearest WE_TAP (LU.a). Each fill cell is 1, 2 or 4
sites (its `sites` in `welts/cells.py`) of rails, the NWell band with its overhang and the
full-width pSD band, drawn by `welts/layout/fill.py` with no device and no Activ. Their CDL is
an empty `.SUBCKT WE_FILLn VDD VSS` and their LEF class CORE SPACER.

Without logic, signoff judges them with `benches/fill.sp`, as it judges WE_TAP. A fill ties no
well, so its extracted netlist puts most of each rail's capacitance on an untied substrate
node that the netlist grounds. Ramping VDD alone would then miss an open VSS. The bench ramps
each rail in turn, and a cell's rail capacitance is the smaller of the two:

| cell | VDD (fF) | VSS (fF) | row `fillN_rail_capacitance`, min (fF) | static current at vdd (pA) |
|---|---|---|---|---|
| WE_FILL1 | 0.069 | 0.083 | 0.03 | 0.005 |
| WE_FILL2 | 0.100 | 0.127 | 0.05 | 0.011 |
| WE_FILL4 | 0.164 | 0.217 | 0.08 | 0.031 |

Each minimum is about half the extracted figure. The netlist with either rail cut off from its
port gives 0 fF (an ngspice run of the bench on edited copies). The static-current rows allow at
most 1 pA.

## Characterisation

`make lib` runs `python -m welts.char` on `build/extracted/CELL.spice`, the netlist that
signoff's arcs check simulates again, at each corner that signoff judges the library at. The
locked `signoff/welts.limits.toml` holds typ_1p20V_25C and slow_1p08V_125C, and
`signoff/welts.toml` adds fast_1p32V_m40C with its process and its res, cap and hbt written
out, because signoff takes a missing one as typ. `welts.char.models` merges the two files as
signoff does, and the Makefile takes its corner list from it.
Its numbers live in `welts/char/grid.py`; the method, in short:

| item | WELTS | why |
|---|---|---|
| models | the kit's `.spiceinit` (OSDI psp103) in each run folder, `PDK=ihp-sg13g2`; the corner sections of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT, cornerDIO | the same lines as signoff's decks (`tests/test_char_models.py`) |
| input | a straight ramp; its 20-80 % time is the table's slew | signoff's driver waveform, the kit's slew thresholds |
| delay, slew | 50 % to 50 %; output 20 % to 80 % | as the kit's Liberty |
| grid | 8 slews from 18.6 ps to 2.51 ns, the kit's index_1 and 50 ps; 8 to 11 loads a cell from 1 fF to drive x 300 fF (below) | the kit's range, and no more than 3 % or 2 ps off ngspice half way between loads, and between 18.6 and 96.6 ps |
| side states | every state of the other inputs that lets the input move the output; at each point the largest delay, the largest slew and the largest energy, each apart | a figure that switches with the slowest state jumps, and no table can be read across a jump |
| pin capacitance | charge drawn from the input's source over its whole edge, over vdd; mean of all runs of that edge | signoff's "charge over swing" |
| leakage | one operating point per input state, power of all sources; the cell's figure is the mean | |
| internal energy | the supplies' energy from the edge to the end of the run, less leakage, less C vdd^2 of the load when the output rises | signoff's definition |
| start | each run takes its edge from the DC operating point and, once the output has settled, the opposite edge of the same input (a flip-flop's, after a clock cycle that stored Q's old level); each table keeps the worse of the two at each point | a stack node that no device drives keeps the level that the edge before left for microseconds; from DC alone WE_XOR2_X2's B->X rise slew read 8 % fast 1 ns after B rose (D6) |
| run length | a delay table's run stops once its output lies within 0.01 % of the rail and the last input ramp has been over for 0.3 ns; the leakage after the edge is then the operating point of the final state, and a rising output's last step to the rail is added to the supply's energy | within 0.23 fJ of the same run taken 2.5 times as long (below) |
| time step | tmax 10 ps, trtol 0.5, the trapezoidal rule | within 0.5 ps of a 1 ps run with gear and the same tolerances, on one arc of every family (`tests/test_char_sim.py`) |
| operating points | up to 500 Newton steps (itl1) | with the default 100, twelve sg13g2_dfrbpq_2 states in one deck fell back to gmin stepping, which drops the `.nodeset`, and every stored 1 was lost |

The characteriser's modules (`welts/char/`), each below the view writers of `welts/views/`:

| module | holds |
|---|---|
| grid | every number: indices, thresholds, time step, run budgets |
| logic | Liberty functions, arcs, side states, timing senses, the worst side state |
| models | the corners that signoff judges (the locked limits file's and signoff/welts.toml's) and a deck's model lines |
| spice | decks, ngspice runs and their wrdata output |
| measure | delay, slew, energy and charge of one run |
| liberty | the writer, a strict reader, interpolation |
| run | combinational cells' runs, the pool of workers, their tables |
| seq | the flip-flop's sequences, constraint searches and tables |
| library | every built cell at every corner into Liberty (`python -m welts.char`) |
| midpoints | Liberty between its load points against ngspice (`make midpoints`) |

WE_INV_X4's `fall_power` is negative at small loads (about -3 fJ): as A rises it pushes charge
through the sg13_lv_pmos gate capacitance into VDD, which the supply takes back. The kit's
table is positive there; the sum of rise and fall, which signoff's arcs check compares, is
within 1 % of its ngspice run at 18.6 ps and 1 fF: 9.339 against 9.323 fJ at typ_1p20V_25C
and 7.974 against 7.960 fJ at slow_1p08V_125C (signoff run in `.ci/run` of the characteriser's
first commit), 11.33 against 11.33 fJ at fast_1p32V_m40C (`signoff run signoff/welts.toml` on
commit 9b30b2f). Each cell's datasheet (`cells/CELL/CELL.md`, made by
`make datasheets`) sets its figures beside the nearest kit cell's, characterised like for like
and as the kit's Liberty gives them (below, against the kit), at 96.6 ps and the kit cell's
second load (93.6 fF for sg13g2_inv_4), a grid point of all three Liberty files, so no side is
interpolated; a flip-flop's constraints at 18.6 ps on both pins, likewise a grid point of each.

### Run length

A run used to last to a fixed stop time, 0.5 ns plus 40 ns for each pF and unit of drive after
the input ramp, which WE_XOR2_X2 needs to settle within 1 % at slow_1p08V_125C, and its energy
took the supply's last sample as the leakage after the edge. Most runs settle far sooner: 47 %
of the time steps of one arc a family on four slew rows at typ came after the output had settled
within 1 %. Where a run ended before its inner nodes had, the last sample was no leakage figure
and the energy read low: WE_XOR2_X2's A->X rise energy at 18.6 ps and 600 fF was 0.795 fJ at slow against
13.0 fJ now (15.9 against 16.5 fJ at typ), and WE_DFFRQ_X2's clear with the clock high, which
draws 20 to 45 uA for about 0.3 ns after Q has settled at slow, read 25.0 against 26.2 fJ at
18.6 ps and 1 fF.

A delay table's run now stops (ngspice's `stop when`) once three things hold: its output lies
within 0.01 % of the rail, the last input ramp has been over for 0.3 ns, and the supply's
current lies within 0.3 uA of the final state's leakage. Each cell's operating points run
first, and the energy takes the leakage after the edge from the one of the final state; a
rising output is owed vdd x C x its last step to the rail. The fixed stop time stays as the
limit, and an output not settled there fails the run as before. Against the same points run
2.5 times as long with the same leakage (three slew rows of one arc a family, every side state
and load, at each corner; scratch runs), every energy lies within 0.23 fJ, the worst WE_XOR2_X2's
B rising X at 2507 ps, where an inner node settles for nanoseconds below 0.1 uA.
`tests/test_char_sim.py` holds WE_XOR2_X2's B rising X at 1 and 600 fF to 0.25 fJ. Delay and slew are taken before the run
stops, and the Liberty's moved by at most 0.32 ps.

Two hazards of ngspice 45 shape the stop. A condition met at a run's last point leaves the pause
pending, and the next run of the deck stops at its first point, so the condition is tested only
before the last point, and a run of one point fails. And with the trapezoidal rule the supply's
current rings by about 35 nA about its steady value (WE_BUF_X8 at 2.4 pF, typ), so a last
sample would be no leakage figure either. The midpoint runs (below) compare delay and slew
only; they stop once the output lies within half of the measure's 1 % after the last ramp.

### Start state

A cell in use meets each edge in the state that the edges before it left, and some stacks
hold a node that no device drives in that state. In WE_XOR2_X2 it is the AOI21's PMOS node p
between the A and B pair and the n-gated PMOS. With A and B high it holds more charge after B
has risen than at DC, and that charge reaches X at the start of its rise and draws out its
20-80 % time. In WE_DFFRQ_X2 it is p5, the master keeper's PMOS node between the ma and
RESET_B pair and the cn-gated PMOS: 1.17 V at DC with CLK low and D and Q high, and 0.58 V at
the capturing edge after a clock cycle that stored Q = 1 (typ, scratch runs), where it pulls m
down while m rises. Other stack nodes of the flip-flop (n2, n11) keep their history too.

So no figure comes from a DC start alone. A combinational run takes its arc's edge from the DC
operating point and then, at the time a run of that edge alone would end at the latest (the
ramp, 0.5 ns, and 40 ns for each pF and unit of drive), the opposite edge of the same input.
Each run so gives its arc from DC and the opposite arc in the state that use leaves, and the
table keeps the worse of the two at each point, each figure apart, as for side states.

A flip-flop's run measures its edges from DC and then once more after a clock cycle at the
fastest slew that stores Q's old level. In a search step the clock stays high for 10 ns, in a
table run until Q has settled, and then low for 1.5 ns (`grid.CYCLE_HIGH_NS`, `CYCLE_LOW_NS`),
while D and RESET_B return to the levels the sequence starts from. CLK->Q takes the other edge
this way, and the clear and every search step but removal's the same sequence. With D long
settled the high phase leaves clock-to-Q alone (164.9 to 165.0 ps after cycles of 1 to 20 ns, 18.6 ps, 1 fF,
typ), so the tables keep the shorter one. The phases were set on scratch runs of
`seq.search_point` and of the deck below. A longer
high phase reads setup worse: at 110.7 ps with D falling (18.6 ps on both pins, typ) the
push-out was 9.6 % after 1.5 ns and 10.1 % after 10 ns, against 10.35 % in the deck of
`tests/test_char_in_use.py`, where a 1.5 ns cycle follows a clear from DC. A shorter low phase
reads hold worse: at 8.9 ps with D falling (516 ps, slow) 10.1 % after 1.5 ns against 10.0 %
after 3 ns.

Both starts run in one transient, so the runs are as many as before and longer. The committed
Liberty against the one from DC alone (commit 20c1a59), where it moved most:

| figure | corner | from DC alone | now |
|---|---|---|---|
| WE_XOR2_X2 B->X rise slew, 329.4 ps, 1 fF | typ | 58.4 ps | 63.7 ps |
| WE_XOR2_X2 B->X rise slew, 640.8 ps, 1 fF | slow | 106.3 ps | 115.9 ps |
| sg13g2_xor2_1 B->X rise slew, 329.4 ps, 1 fF | typ | 64.0 ps | 69.4 ps |
| WE_DFFRQ_X2 setup, D falling, 18.6 ps on both pins | typ | 103.6 ps | 111.9 ps |
| WE_DFFRQ_X2 setup, D falling, 2.51 ns on both pins | slow | 210.9 ps | 239.8 ps |
| WE_DFFRQ_X2 hold, D falling, 516 ps on both pins | slow | 2.2 ps | 10.6 ps |
| WE_DFFRQ_X2 recovery, 18.6 ps on both pins | slow | -146.3 ps | -128.5 ps |

Every other delay and slew of both libraries moved by 1.1 % or less, the most sg13g2_dfrbpq_2's
CLK->Q fall at 18.6 ps and 1 fF (+2.66 ps, slow); WE_DFFRQ_X2's CLK->Q by 0.69 ps or less.
Setup with D rising and removal kept their limits. `make lib` on 8 cores took 1,878 s and
14,731 core-seconds, against 566 s from DC alone (`doc/ci.md`).

`tests/test_char_in_use.py` runs decks written apart from `welts.char` against the typical
Liberty: WE_DFFRQ_X2's setup with D falling at 18.6 ps on both pins and 1 fF on Q, after a clock
rise 3 ns before the measured one that stored Q = 1 and a fall 1.5 ns before it, held to the
search's 10 % push-out, and WE_XOR2_X2's B->X rise slew at 329.4 ps and 1 fF 1 ns after B rose,
within 5 % or 2 ps. On the Liberty from DC alone both failed: clock-to-Q 196.4 against 164.9 ps
(+19.1 %), and a slew of 58.4 ps against 63.7 ps.

### Between load points

A tool reads Liberty between grid points by linear interpolation, and signoff's arcs check
compares only at grid points. The kit's load index (1 fF, then drive x 23.4 fF up to drive x
300 fF) leaves a long first step over which delay bends. With it, WE_INV_X4's fall delay at
96.6 ps and 50 fF read 64.7 ps against 74.5 ps in ngspice (the design review's DR18). Each
cell now has its own index (`welts/char/grid.py`, LOADS_PF). The points were placed on a dense
sweep at typ_1p20V_25C (36 or 37 loads a slew row over every arc and side state, a run in a
scratch folder that was not kept), so that half way between neighbouring loads every delay
and slew table stays within 3 % or 2 ps of ngspice on every slew row. WE_XOR2_X2's 14 fF
point was placed later, on a sweep at every corner (below). Each index holds the kit cell's
second load, the datasheets' point. Six points the rule held without were taken out later
(below, fewer loads). The runs a corner are those that `make lib` prints.

| cell | loads (fF) | runs a corner | budget |
|---|---|---|---|
| WE_INV_X4 | 1, 7.5, 20, 45, 93.6, 190, 360, 720, 1200 | 146 | 1,000 |
| WE_MUX2_X2 | 1, 10, 20, 46.8, 77, 150, 600 | 680 | 1,000 |
| WE_XOR2_X2 | 1, 6.5, 14, 20, 23.4, 33, 45, 83, 167, 330, 600 | 708 | 1,000 |
| WE_DFFRQ_X2 | 1, 10, 20, 46.8, 77, 600 | at most 1,322 | 1,600 |
| WE_BUF_X8 | 1, 40, 90, 187.2, 380, 2400 | 98 | 1,000 |

WE_XOR2_X2 needs eleven: its worst side state changes with the load at different points on
each slew row and at each corner, and each change is a bend in the table. Its 704 transient
runs a corner are two pins, two side states and two edges on 8 x 11 points, and four
operating points make 708 (`tests/test_char_run.py`). The flip-flop keeps eight, which holds
its runs within the budget of 1,600 a corner (`tests/test_char_seq.py`).

`tests/test_char_midpoints.py` runs ngspice at every midpoint of every slew row of every cell
(`welts/char/midpoints.py`, also `make midpoints`) and compares the committed typical and fast
Liberty read there. The worst midpoint of each cell, before (the kit's index) and after:

| cell | delay before | slew before | delay after | slew after |
|---|---|---|---|---|
| WE_INV_X4 | -15.9 % (A->Y, Y fall, 329.4 ps, 47.3 fF) | -13.5 % (A->Y, Y rise, 329.4 ps, 47.3 fF) | -1.7 % (A->Y, Y rise, 2507.4 ps, 540 fF) | +1.5 % (A->Y, Y fall, 640.8 ps, 540 fF) |
| WE_MUX2_X2 | -4.2 % (A1->X, X fall, 18.6 ps, 23.9 fF) | -24.9 % (S->X, X fall, 2507.4 ps, 23.9 fF) | -1.1 % (A0->X, X fall, 18.6 ps, 5.5 fF) | +1.4 % (A0->X, X rise, 640.8 ps, 33.4 fF) |
| WE_XOR2_X2 | +8.8 % (B->X, X fall, 1263 ps, 23.9 fF) | -51.8 % (B->X, X fall, 329.4 ps, 23.9 fF) | +2.0 % (B->X, X fall, 18.6 ps, 125 fF) | +1.2 % (B->X, X fall, 1263 ps, 248.5 fF) |
| WE_DFFRQ_X2 | -3.6 % (RESET_B->Q, Q fall, 2507.4 ps, 23.9 fF) | -12.0 % (RESET_B->Q, Q fall, 2507.4 ps, 23.9 fF) | -1.3 % (RESET_B->Q, Q fall, 18.6 ps, 5.5 fF) | -1.6 % (RESET_B->Q, Q fall, 1263 ps, 5.5 fF) |
| WE_BUF_X8 | -4.6 % (A->X, X fall, 18.6 ps, 94.1 fF) | +6.5 % (A->X, X rise, 329.4 ps, 94.1 fF) | -0.6 % (A->X, X fall, 18.6 ps, 8 fF) | +1.4 % (A->X, X rise, 2507.4 ps, 283.6 fF) |

Each entry is the midpoint furthest past (or nearest to) its limit, as table less ngspice over
ngspice. Before: `welts.char.midpoints` on the typical Liberty of commit db2a51b (the kit's
indices), and for WE_BUF_X8, which that commit did not have, on a typical Liberty characterised
in a scratch folder on sg13g2_buf_8's index. After: the same run on the committed typical
Liberty of commit 4dec2fa, every midpoint within its limit (1,890 midpoints of delay and slew
tables). The slews before count against the worst slew of any side state, while that Liberty
took the slew of the slowest state, so they also show the jumps where two states' delays cross.

The same index at fast_1p32V_m40C (the same run on the committed fast Liberty of commit
4dec2fa, 1,890 midpoints, every one within its limit):

| cell | delay | slew |
|---|---|---|
| WE_INV_X4 | -1.7 % (A->Y, Y rise, 2507.4 ps, 13.75 fF) | -1.4 % (A->Y, Y rise, 174 ps, 69.3 fF) |
| WE_MUX2_X2 | -1.0 % (A0->X, X fall, 18.6 ps, 5.5 fF) | +1.0 % (A0->X, X rise, 2507.4 ps, 113.5 fF) |
| WE_XOR2_X2 | +2.9 % (B->X, X fall, 96.6 ps, 64 fF) | +1.1 % (B->X, X fall, 329.4 ps, 125 fF) |
| WE_DFFRQ_X2 | -0.9 % (RESET_B->Q, Q fall, 96.6 ps, 5.5 fF) | -1.1 % (RESET_B->Q, Q fall, 2507.4 ps, 15 fF) |
| WE_BUF_X8 | -0.5 % (A->X, X fall, 2507.4 ps, 283.6 fF) | +1.2 % (A->X, X rise, 1263 ps, 283.6 fF) |

WE_XOR2_X2's fast delay comes closest to its limit among the cells (4.08 ps against 4.18 ps,
at 64 fF between 45 and 83 fF). The tests do not run slow_1p08V_125C. The same run on its committed
Liberty passes every midpoint, and its closest is WE_XOR2_X2's A->X fall slew at 18.6 ps and
3.75 fF (1.86 ps against the 2 ps floor). With the 50 ps slew row added (below), each table has
one more row of midpoints, 2,160 a corner. The tests pass on the Liberty of commit 8683cf4 at
typ and fast, and the run by hand at slow found the same closest point, 1.86 ps.

WE_XOR2_X2's 14 fF point mends a miss at fast. There the slower side state of B's falling
output changes from A = 0 to A = 1 at lighter loads than at typ, and without the point the
1263 ps row read 214.3 ps against ngspice's 205.4 ps at 13.25 fF (+4.3 %), half way between
6.5 and 20 fF. The point was placed on a sweep of both pins, both edges and every side state
from 1 to 45 fF in 1 fF steps, on every slew row at all three corners (7,896 runs in a scratch
folder that was not kept). On the 1263 ps row the first load at which A = 1 is the slower is
15 fF at fast, 24 fF at typ and 31 fF at slow. On that sweep any single added load from 11 to
17 fF kept its two midpoints within 0.8 of their limit at every corner, while 10 or 19 fF left
one past it. 14 fF lies near the middle, and its two midpoints came closest at fast on the
2507.4 ps row (B->X fall, 10.25 fF, +1.4 %, under half its limit, in a second run at the exact
midpoints).

### Fewer loads

The CI budget's repair took out the points that the rule holds without. For each inner point
but the datasheets' point, ngspice ran every arc and side state at every slew row at the new
midpoint of its two neighbours, and the Liberty of the stopped runs was read there between
those neighbours alone (a scratch script over `welts.char.midpoints`, at all three corners, on
our cell and on the kit cell that shares its index). A point whose new midpoint stays within
its limit at every corner on both cells was taken out. Neighbouring points were then checked
together, over the gap they leave. The worst reading against its limit (3 % or 2 ps):

| cell | taken out (fF) | new gap (fF) | typ | slow | fast | kit cell, worst corner |
|---|---|---|---|---|---|---|
| WE_MUX2_X2 | 300 | 150 to 600 | 0.53 | 0.32 | 0.52 | 0.59 (fast) |
| WE_DFFRQ_X2 | 150, 300 | 77 to 600 | 0.52 | 0.24 | 0.78 | 0.03 (typ) |
| WE_BUF_X8 | 15 | 1 to 40 | 0.59 | 0.68 | 0.46 | 0.66 (slow) |
| WE_BUF_X8 | 720, 1440 | 380 to 2400 | 0.72 | 0.44 | 0.70 | 0.70 (fast) |

Every other inner point of WE_INV_X4 and WE_XOR2_X2 left a midpoint past its limit at some
corner (WE_INV_X4 between 1.5 and 2.1 of it at each point, its A->Y delay at the slowest
slews), and so did WE_MUX2_X2's 20, 77 and 150 fF, WE_DFFRQ_X2's 10, 20 and 77 fF and
WE_BUF_X8's 90 fF. WE_MUX2_X2's 10 fF (0.92 of its limit at typ) and WE_BUF_X8's 40 fF (0.94
at slow) held, and stay: with so little margin, a small change of the layout or the models
would put them past it. The six points are a tenth of the table runs of ours and the kit's
and, being heavy loads, more of their time.

### Between slew points

The slew index is the kit's, with one point added at 50 ps. signoff's arcs check on the kit
reference (below) also reads each table once between grid points, and at slow_1p08V_125C it
found sg13g2_inv_4's A->Y rise slew 9.1 % high at 57.6 ps and 13.75 fF, half way between the
kit's first two slews (36.5 ps against 33.5 ps in ngspice). The bend is that of a light load,
whose output slew follows the input's. Our cells share the index, and signoff reads our own
tables only at grid points, so they had the same fault unseen.

The point was placed on a sweep of 11 slews from 18.6 to 96.6 ps at the first three loads of
each index, every arc and side state of the five timed cells and their kit cells, at all
three corners (about 2,000 runs a corner in a scratch folder that was not kept). For each
candidate the table was read by linear interpolation at the other slews. The worst reading
against its limit (3 % or 2 ps, as between loads):

| corner | the kit's slews | with 50 ps added |
|---|---|---|
| typ_1p20V_25C | +15.6 %, 4.06 ps (WE_XOR2_X2 B->X fall slew, 1 fF, 58 ps) | +5.8 %, 1.51 ps (WE_XOR2_X2 A->X fall slew, 1 fF, 74 ps) |
| slow_1p08V_125C | +9.8 %, 2.94 ps (WE_INV_X4 A->Y fall slew, 20 fF, 50 ps) | +4.8 %, 1.03 ps (sg13g2_inv_4 A->Y rise slew, 7.5 fF, 34 ps) |
| fast_1p32V_m40C | +6.6 %, 2.66 ps (WE_XOR2_X2 B->X fall slew, 14 fF, 50 ps) | +6.8 %, 1.22 ps (WE_XOR2_X2 B->X fall slew, 1 fF, 34 ps) |

With 50 ps every reading is within 0.75 of its limit. 58 ps would have served as well (0.70),
66 ps came within 0.87, and 42 ps left one past its limit at typ (1.18 of it). Between the kit's other slews
the same sweep on sg13g2_inv_4 at slow read within 1.8 %. The tests read between loads only
(below); between slews the sweep above and signoff's one point a table of the kit reference
are the checks. The added row costs one eighth more table runs.

### The flip-flop

WE_DFFRQ_X2's runs are sequences (`welts/char/seq.py`): the inputs' start levels, the stored
state set by a `.nodeset` on the slave loop's nets and Q (`welts/cells.py`, the `ff` entry: Q
itself is outside the loop, so a nodeset on Q alone was seen to settle on the other state),
and straight ramps placed by their 50 % times. A state with the clock high is reached by a
preamble: a clock rise at the fastest slew that keeps Q, then 0.5 ns to settle.

| table | how | runs a corner |
|---|---|---|
| CLK->Q, rise and fall | Q holds the other level, D waits at the new one; CLK rises from DC, and after a clock cycle the other edge; the worse at each point | 96 |
| RESET_B->Q, fall (clear) | Q at 1 and D at either level; the clock low, and high after a rise that kept Q (D falling after it); from DC, and again after a clock cycle that stored 1; at each point the worst | 192 |
| each input's own energy | two edges of the pin that move no output (CLK with D = Q; D and RESET_B with Q = 0), in two side states, the mean | 48 |
| leakage | an operating point of each of the 12 states of (CLK, D, RESET_B, Q), with the stored state set by `.nodeset` on both loops | 12 |
| setup, hold (D rise and fall), recovery, removal (RESET_B rise) | bisection over the gap of the two edges' 50 % crossings, 4 x 4 (constrained slew x related slew) | 96 searches |
| minimum pulse width: CLK high, CLK low (Q rising and falling), RESET_B low (clock low and high) | bisection over the width, 4 slews; the longest of its sides | 24 searches |

The clear runs with D at either level since signoff's arcs check on the kit reference found
sg13g2_dfrbpq_2's RESET_B->Q fall 6 to 8 % slower than its table with the clock high and D
low (604 ps against 563 ps at typ, 952 ps and 61.9 fF). That cell clears through its slave
loop, where D's level matters. Ours clears through two static stages, and D low adds at most
0.07 ps to its slowest state.

A search runs once at the far end of its bracket (the reference, a pulse's or a gap's end that
is long enough by construction) and bisects a grid of 1,024 steps over the bracket (DR6: a
count, never a time). A step passes when Q crosses 50 % towards its new level no later than the
reference's clock-to-Q (or reset-to-Q) plus 10 %, and has settled within 1 % of its rail at the
end of the run. For removal, where Q must stand at 0, a step passes when Q moves by at most 10 %
of the swing. Every constraint and pulse width is taken with 1 fF on Q
(`grid.CONSTRAINT_LOAD_PF`). Each step's run holds the sequence twice, from DC and again after a
clock cycle that stored Q's old level (start state, above), and passes when both do, each
against its own reference. So the search finds the later of the two limits in the same count of
runs. Removal runs from DC alone, because the cycle moved none of its 48 limits at three
corners (commit e375c0e against 20c1a59, which ran from DC alone). The limit is the first
passing grid point, so the cell works at the stated value and the error is under one step,
0.6 ps for a pulse and from 1.2 ps at the fastest slews of a table to 3.6 ps at the slowest.
That holds at the searches' own step; in a 1 ps run with the reference options some limits lie
a step lower (a listed miss, `doc/ci.md`). A search that never fails, or never passes, fails
`make lib`.

A run stops as soon as one of its parts has failed for certain (`seq.failed`). Once the related
edge's 50 % time plus the reference's delay and 10 % has passed, a Q that is still short of
50 % towards its new level can only cross later, and a removal has failed once Q has moved by
10 % of the swing. Most failing steps fail from DC, so their runs end before the clock cycle
(262 of the 360 stopped runs at typ). A stopped run decides as its whole run would
(`tests/test_char_sim.py`).

Ten steps find that point anywhere in the bracket, but most searches can start close to it. A
pulse is first run one step above its own ramp, and one that passes there is stated so (a pulse
is no shorter than its edges). At every corner the pulses at the three slower slews pass there
in one step. In each 4 x 4 table only the anchor point, 516 ps on both pins
(`grid.SEARCH_ANCHOR`), bisects its whole bracket. Every other point waits for the limits of
its near points and bisects a window about the limit they predict:

| point | prediction | window (grid steps) | steps |
|---|---|---|---|
| next to the anchor on its row or column | the anchor's limit | 256 | 8 |
| beyond it on that row or column | a straight line in slew through the two before it | 128 | 7 |
| any other | a plane through the three points of its square towards the anchor | 32 | 5 |

A window holds the limit when its last failing and first passing points were both run. When
every step of a window passes, or every step fails, the limit may lie outside it, and the whole
bracket is bisected, reusing the points already run. Both walks are on the same grid, so a
window finds the limit that the whole bracket would. A corner may have 24 windows that miss
(`grid.SEARCH_MISSES`), and one more fails `make lib`. Each corner has 11 to 13: the six pulses
at 18.6 ps slew, which fail at their ramp, four to six recovery points, whose table bends most,
and one setup point.

All searches of every corner step together, one step of each search a pass, in chunks of two
runs (`grid.SEQ_CHUNK`). With the runs twice as long since the start state, chunks of six left
the late passes on one worker. Every reference runs in the first pass, so that each step knows
when it has failed, and a table point starts in the pass after its near points end. A step
decides pass or fail against a reference made with the same options, so it keeps ngspice's
default truncation tolerance (trtol 7), half the iterations of the tables' 0.5.

| searches a corner | ten steps each | now |
|---|---|---|
| references (none for removal) | 104 | 104 |
| pulse steps | 240 | 84 (18 pulses in one step, 6 in eleven) |
| table steps | 960 | 654 to 673 (the six anchors in ten) |
| in all | 1,304 | 842 to 861 |
| most (`seq.search_runs`) | 1,304 | 974 |

With the 348 runs of the tables and leakage a corner takes at most 1,322, within the budget of
1,600 (`tests/test_char_seq.py`), and `make lib` prints that bound beside the runs made. When
the windows came in (commit 35efeb3, runs from DC alone), both ways gave every limit alike at all
three corners, equal to that commit's Liberty to its six digits. The searches alone at three
corners then, two runs of each under `taskset` on a machine that other jobs shared:

| WE_DFFRQ_X2's searches, three corners | ten steps each | now |
|---|---|---|
| runs | 3,912 | 2,563 |
| passes of the pool | 11 | 60 |
| wall time, 8 cores | 179 s, 185 s | 141 s, 183 s |
| wall time, 2 cores | 548 s, 755 s | 423 s, 475 s |
| CPU time of the second run, 8 cores | 1,411 s | 1,073 s |
| CPU time of the second run, 2 cores | 1,502 s | 912 s |

On 8 cores the wall time falls less than the CPU time, because the later passes hold too few
runs to fill the pool (the last 25 run only windows that missed and their followers).

WE_TAP has no logic. In its Liberty it has area, no pins and `dont_use`; signoff judges it with
the bench `benches/tap.sp` in place of logic and arcs: two rows of `signoff/welts.toml`, static
current at vdd (at most 1 pA: the rails stay apart) and rail capacitance (at least 0.1 fF: both
rails are in its netlist). Its ties to the wells are judged only in a routed block.

## Against the kit

Each cell is compared with its nearest kit cell like for like. `signoff extract
signoff/kitref.toml` extracts the kit cell's own layout as ours are extracted (Magic,
capacitance only), and `make lib` characterises it with `welts.char`, by the same method, on the
same slews and at the same corners as ours, into `lib/kitref_CORNER.lib`. The kit cells are a
second small table in `welts/cells.py` (`KIT_CELLS`), each with the cell it stands beside, whose
load index it takes. sg13g2_xor2_1 has drive 1, so its index stops at the kit's last load,
300 fF. It also gains a load at 3.5 fF: `python -m welts.char.midpoints` on the kit
reference's Liberty, run by hand at each corner, read its B->X fall 4.5 % high at 3.75 fF
without it (1263 ps row, fast; +4.0 % at typ, +3.7 % on A->X at slow), where its slower side
state changes at half the load of ours. The point was placed on a sweep from 1 to 14 fF in
0.5 fF steps at every corner, and with it the 640 midpoints a corner lie within 3 % or 2 ps
(the closest +2.9 %, B->X fall at 18.6 ps and 28.2 fF, slow). The other kit cells' midpoints
were within that limit on their counterparts' indices. The flip-flop's storage nets for the `.nodeset` are those of the kit's schematic: net5,
net2 and net1 in the slave, net6 and net4 in the master.

| kit cell | stands beside | transient runs a corner | operating points |
|---|---|---|---|
| sg13g2_inv_4 | WE_INV_X4 | 144 | 2 |
| sg13g2_mux2_2 | WE_MUX2_X2 | 672 | 8 |
| sg13g2_xor2_1 | WE_XOR2_X2 | 704 | 4 |
| sg13g2_dfrbpq_2 | WE_DFFRQ_X2 | 336 | 12 |
| sg13g2_buf_8 | WE_BUF_X8 | 96 | 2 |
| sg13g2_tiehi, sg13g2_tielo | WE_TIEHL | none | 1 each |

sg13g2_dfrbpq_2's constraints are left out to hold the CI budget, since its searches would add
up to 974 runs a corner. signoff's liberty check notes them as missing, and WE_DFFRQ_X2's
datasheet sets its constraints beside the kit's Liberty alone. `make lib` runs the kit cells
beside our searches on more than two cores, at a lower priority, and prints their runs and time
apart: 5,946 runs at three corners in 1,422 s and 4,554 core-seconds on 8 cores (the run that
made the committed Liberty).

`signoff/kitref.toml` (kind models) judges these files at every corner with logic, liberty,
arcs and reference. For this kind, arcs also reads each table once between grid points.
reference takes the median error of every delay and slew table against the kit's own Liberty
of that corner, at our grid points, where signoff reads the kit's table by interpolation. Its
bound is 10 % for extracted layouts. `signoff run signoff/kitref.toml` on the committed Liberty
passed every check:

| corner | median, all cells | sg13g2_inv_4 | sg13g2_mux2_2 | sg13g2_xor2_1 | sg13g2_dfrbpq_2 | sg13g2_buf_8 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 3.22 % | 7.2 % | 2.7 % | 2.6 % | 2.7 % | 5.9 % |
| slow_1p08V_125C | 2.54 % | 5.3 % | 2.1 % | 2.1 % | 2.4 % | 4.9 % |
| fast_1p32V_m40C | 3.52 % | 7.3 % | 3.0 % | 3.0 % | 3.5 % | 5.7 % |

The first column is signoff's figure (`kit_median_error_CORNER_extracted_pct`). Each cell's
median is read from signoff's `models/reference.CORNER.csv` as the error over the kit's value.
sg13g2_inv_4 lies furthest. Its kit index steps from 1 fF to 93.6 fF, so at our loads between
(7.5 to 45 fF) the kit's table is interpolated across the bend of DR18 and lies 9 to 19 % below
ours (the median of each load at typ). At 93.6 fF and above, loads that both indices hold, our
tables of the kit cell read 3 to 5 % faster than its Liberty, and at 1 fF, the other load they
share, 5 % slower. sg13g2_buf_8's kit Liberty is
slower than its layout at every load, by 2.5 to 10 % (the same medians).

So the kit's Liberty is slower than the kit's layout simulated as ours is, and the datasheets'
point, 96.6 ps and the kit cell's second load, is a grid point of all three files, where only
that gap remains. sg13g2_dfrbpq_2's CLK->Q there is 246.8 and 249.2 ps like for like, against
276.8 and 266.7 ps in its Liberty. WE_DFFRQ_X2's 253.9 and 255.2 ps are therefore 1.03 and 1.02
of the kit cell like for like, where the kit's Liberty made them 0.92 and 0.96. A deck written apart from
`welts.char` (`tests/cases/dff_clk_q.sp`, `tests/test_dff_second_simulation.py`) gives either
cell's CLK->Q within 2 % of its Liberty.

Each cell's ratios at the datasheets' point, ours over the kit cell like for like, and the
delays over the kit's Liberty for comparison (`python -m welts.views.datasheet --summary` on the
committed Liberty). A range spans the cell's delay rows (each arc and output edge) or
its internal energy rows:

| cell | kit cell | corner | delay | internal energy | leakage | delay against the kit's Liberty |
|---|---|---|---|---|---|---|
| WE_INV_X4 | sg13g2_inv_4 | typ_1p20V_25C | 0.95 to 0.98 | 0.92 | 1.04 | 0.83 to 0.89 |
| WE_INV_X4 | sg13g2_inv_4 | slow_1p08V_125C | 0.93 to 0.99 | 0.92 | 1.07 | 0.82 to 0.91 |
| WE_INV_X4 | sg13g2_inv_4 | fast_1p32V_m40C | 0.96 to 0.99 | 0.94 | 1.10 | 0.87 to 0.90 |
| WE_MUX2_X2 | sg13g2_mux2_2 | typ_1p20V_25C | 0.87 to 0.94 | 0.87 to 0.93 | 1.01 | 0.81 to 1.02 |
| WE_MUX2_X2 | sg13g2_mux2_2 | slow_1p08V_125C | 0.85 to 0.93 | 0.87 to 0.92 | 1.02 | 0.81 to 1.04 |
| WE_MUX2_X2 | sg13g2_mux2_2 | fast_1p32V_m40C | 0.88 to 0.94 | 0.88 to 0.93 | 1.03 | 0.81 to 1.00 |
| WE_XOR2_X2 | sg13g2_xor2_1 | typ_1p20V_25C | 0.72 to 0.94 | 1.48 to 1.75 | 1.69 | 0.75 to 0.90 |
| WE_XOR2_X2 | sg13g2_xor2_1 | slow_1p08V_125C | 0.71 to 0.93 | 1.49 to 1.74 | 1.66 | 0.75 to 0.91 |
| WE_XOR2_X2 | sg13g2_xor2_1 | fast_1p32V_m40C | 0.75 to 0.94 | 1.49 to 1.75 | 1.75 | 0.78 to 0.86 |
| WE_DFFRQ_X2 | sg13g2_dfrbpq_2 | typ_1p20V_25C | 0.46 to 1.03 | 0.89 to 1.07 | 1.09 | 0.44 to 0.96 |
| WE_DFFRQ_X2 | sg13g2_dfrbpq_2 | slow_1p08V_125C | 0.43 to 1.03 | 0.88 to 1.08 | 1.05 | 0.43 to 0.96 |
| WE_DFFRQ_X2 | sg13g2_dfrbpq_2 | fast_1p32V_m40C | 0.49 to 1.04 | 0.90 to 1.07 | 1.19 | 0.46 to 0.96 |
| WE_BUF_X8 | sg13g2_buf_8 | typ_1p20V_25C | 0.94 to 0.96 | 0.94 | 1.04 | 0.83 to 0.86 |
| WE_BUF_X8 | sg13g2_buf_8 | slow_1p08V_125C | 0.93 to 0.96 | 0.94 | 1.06 | 0.83 to 0.86 |
| WE_BUF_X8 | sg13g2_buf_8 | fast_1p32V_m40C | 0.95 to 0.96 | 0.95 | 1.09 | 0.84 to 0.86 |

WE_XOR2_X2 has twice the drive of sg13g2_xor2_1, so it is faster and spends more energy and
leakage. WE_DFFRQ_X2's lowest delay ratio is its RESET_B->Q fall, through two static stages
where the kit cell clears through its slave loop (the flip-flop's section).
