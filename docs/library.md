# The WELTS library

Row cells on the template of `docs/template.md`. The cell table is `welts/cells.py`; the cells
not drawn yet stand in `signoff/pending` as `plan:cell:` rows. Areas are the `CELL.area_um2`
figures of `signoff run signoff/welts.toml`; the kit's are its LEF SIZE.

| cell | size (um) | area (um2) | kit cell | kit size (um) | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| WE_INV_X4 | 1.92 x 5.04 | 9.68 | sg13g2_inv_4 | 2.88 x 3.78 | 10.89 | 0.89 |
| WE_TAP | 0.96 x 5.04 | 4.84 | none | | | |

## WE_INV_X4

Y = !A. Two fingers on each side share one drain column:

| device | fingers x width | total W | L | sg13g2_inv_4 (its CDL) |
|---|---|---|---|---|
| sg13_lv_nmos | 2 x 1.50 um | 3.00 um | 0.13 um | 2.96 um, 4 fingers |
| sg13_lv_pmos | 2 x 2.30 um | 4.60 um | 0.13 um | 4.48 um, 4 fingers |

Why these sizes:
- Drive at least that of sg13g2_inv_4: each total width is at least the kit cell's at the same
  length, with the same P/N ratio (1.53 here, 1.51 there).
- The 5.04 um row holds an NMOS finger of up to 1.52 um and a PMOS finger of up to 2.36 um
  (`docs/template.md`), so two fingers reach the kit's totals. With two fingers the one drain
  column is Y's whole Metal1 strip from NMOS to PMOS drain, with no jog round a source; the
  diffusion is 1.32 um wide and the cell 4 sites (1.92 um), against 6 sites for the kit's
  4-finger plan on its 3.78 um row.
- The drain column's Metal1 is 0.21 um wide, a whole Via1 landing on the Metal2 track at
  x = 0.96 um, and spans tracks 2 to 10. A's poly contact sits over the left source column in the
  gap between the bands, with a Metal1 pad that holds a Via1 landing at x = 0.48 um on track 5.
- Drain contacts keep M1.e (0.22 um) from the rails; source contacts run the whole finger and
  their Metal1 joins the rail.

## WE_TAP

Two sites (0.96 um). An NWell tie (N+Activ in the NWell, 2.34 to 4.80 um) with a contact
column to VDD, and a substrate tie (pSD over P+Activ, 0.19 to 1.76 um) with a contact column
to VSS. No devices: its CDL is an empty `.SUBCKT WE_TAP VDD VSS`, since LVS takes the ties as
wires. Its LEF class is CORE WELLTAP. Blocks place it with
`tapcell -distance 18 -endcap_master WE_TAP` (`docs/template.md`, the tap and the latch-up limit).

## Characterisation

`make lib` runs `python -m welts.char` on `build/extracted/CELL.spice`, the netlist that
signoff's arcs check simulates again, at each corner of the locked `signoff/welts.limits.toml`.
Its numbers live in `welts/char/grid.py`; the method, in short:

| item | WELTS | why |
|---|---|---|
| models | the kit's `.spiceinit` (OSDI psp103) in each run folder, `PDK=ihp-sg13g2`; the corner sections of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT, cornerDIO | the same lines as signoff's decks (`tests/test_char_models.py`) |
| input | a straight ramp; its 20-80 % time is the table's slew | signoff's driver waveform, the kit's slew thresholds |
| delay, slew | 50 % to 50 %; output 20 % to 80 % | as the kit's Liberty |
| grid | slews 18.6 ps to 2.51 ns; loads 1 fF, then drive x 23.4 fF to drive x 300 fF | the kit's index_1 and index_2, so WE_INV_X4's grid is sg13g2_inv_4's |
| side states | every state of the other inputs that lets the input move the output; at each point the slowest | architecture section 5 |
| pin capacitance | charge drawn from the input's source over its whole edge, over vdd; mean of all runs of that edge | signoff's "charge over swing" |
| leakage | one operating point per input state, power of all sources; the cell's figure is the mean | |
| internal energy | the supplies' energy from the edge to the end of the run, less leakage, less C vdd^2 of the load when the output rises | signoff's definition |
| time step | tmax 10 ps, trtol 0.5, gear | within 0.5 ps of a 1 ps run (`tests/test_char_sim.py`) |

WE_INV_X4's `fall_power` is negative at small loads (about -3 fJ): as A rises it pushes charge
through the sg13_lv_pmos gate capacitance into VDD, which the supply takes back. The kit's
table is positive there; the sum of rise and fall, which signoff's arcs check compares, is
within 1 % of its ngspice run (signoff run in `.ci/run` of the characteriser's first commit:
9.339 against 9.323 fJ at typ_1p20V_25C, 7.974 against 7.960 fJ at slow_1p08V_125C, at 18.6 ps
and 1 fF). Each cell's datasheet (`cells/CELL/CELL.md`, made by
`make datasheets`) sets its figures beside the nearest kit cell's at 100 ps and 50 fF.

WE_TAP has no logic. In its Liberty it has area, no pins and `dont_use`; signoff judges it with
the bench `benches/tap.sp` in place of logic and arcs: two rows of `signoff/welts.toml`, static
current at vdd (at most 1 pA: the rails stay apart) and rail capacitance (at least 0.1 fF: both
rails are in its netlist). Its ties to the wells are judged only in a routed block.
