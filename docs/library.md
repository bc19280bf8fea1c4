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
