# WELTS

WELTS (Wafer-level Eye and Link Test Structures) is a shuttle test chip for IHP SG13G2
that proves a BiCMOS serial link on silicon. Release 0.1 is a 1.2 V row-cell library on
the project's own 5.04 um template and a PRBS7 + 4:1 serialiser block routed from it;
release 0.2 adds the receiver, Vref generator and drivers of "A Universal 3.3V 1 GHz BiCMOS
Transceiver"; release 0.3 is the shuttle top. The plan is `architecture.md` of the project's
shared folder. `doc/design_review.rst` is the table of its design review's findings, each
with its failing case, severity, fix and the test or run that covers it.

## What is built now

| cell | function | size (um) | area (um2) | nearest kit cell (area, um2) |
|---|---|---|---|---|
| WE_INV_X4 | Y = !A | 1.92 x 5.04 | 9.68 | sg13g2_inv_4 (10.89) |
| WE_MUX2_X2 | X = S ? A1 : A0 | 3.36 x 5.04 | 16.93 | sg13g2_mux2_2 (19.96) |
| WE_XOR2_X2 | X = A ^ B | 3.84 x 5.04 | 19.35 | sg13g2_xor2_1 (14.52) |
| WE_DFFRQ_X2 | Q <= D on CLK rise; RESET_B low clears Q | 9.60 x 5.04 | 48.38 | sg13g2_dfrbpq_2 (50.80) |
| WE_TAP | NWell and substrate ties | 0.96 x 5.04 | 4.84 | none |
| WE_BUF_X8 | X = A | 3.84 x 5.04 | 19.35 | sg13g2_buf_8 (23.59) |
| WE_TIEHL | HI = 1, LO = 0 | 1.92 x 5.04 | 9.68 | sg13g2_tiehi + sg13g2_tielo (14.52) |
| WE_FILL1, WE_FILL2, WE_FILL4 | fill, 1, 2 and 4 sites | 0.48, 0.96, 1.92 x 5.04 | 2.42, 4.84, 9.68 | sg13g2_fill_1, _2, _4 (1.81, 3.63, 7.26) |

All are drawn by the project's generators (`welts/layout/`) and pass the kit's DRC, abutment,
LVS, extraction, LEF and `original` in `signoff run`. The project's characteriser
(`welts/char/`) runs ngspice on their extracted netlists and writes Liberty at
typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (`lib/`), on load indices chosen for each
cell so that a table read half way between two loads stays within 3 % or 2 ps of ngspice
(`tests/test_char_midpoints.py` at typ and fast, `doc/library.md`). Each figure is the worse of
a run from DC and one after the edges that use puts before it (`tests/test_char_in_use.py`). The same characteriser
runs on the kit cells nearest to ours, on their extracted layouts (`lib/kitref_CORNER.lib`),
and `signoff/kitref.toml` holds those tables to the kit's own with signoff's `reference`.
`welts/views/` writes each cell's Verilog with specify delays from the typical Liberty, and its
datasheet beside the nearest kit cell, characterised like for like and as the kit's Liberty
gives it (`cells/CELL/CELL.v`, `CELL.md`). WE_DFFRQ_X2's Liberty adds setup, hold, recovery, removal
and minimum pulse widths, each by bisection on a grid of 1,024 steps (`welts/char/seq.py`), and its Verilog
edge-sensitive paths and timing checks. signoff's logic, liberty and arcs pass for the logic
cells and the tie cell; WE_TAP and the fill cells, which have no logic, have benches
(`benches/tap.sp`, `benches/fill.sp`) with binding rows in place of logic and arcs. The MUX2
and XOR2 datasheets give the reason for their static form from `make forms` (`benches/forms/`,
both forms before layout). signoff's `faults` plants the MUX select and
data swap (`tests/faults/`) and sees lvs of WE_MUX2_X2 fail.
WE_PRBS_SER, a PRBS7 generator and 4:1 serialiser of 46 WELTS cells (`rtl/prbs_ser_cells.v`),
is placed and routed by OpenROAD-flow-scripts on the project's own platform (`flow/platform/`,
`flow/prbs_ser/`) with WE_TAP as tap and end cap, a WE_BUF_X8 clock tree and WE_FILL1/2/4
fill; signoff's `routed` passes DRC and LVS on it with every row cell. Its RTL and its
structural netlist match the PRBS7 model `welts/prbs.py` in Icarus, and so does the routed
netlist with its SDF. `signoff/prbs.toml` judges the block on its extracted netlist: DRC, LVS
against the final netlist written over the cells' CDL, and the rate bench (`welts/rate.py`,
ngspice at every corner against `welts/prbs.py`), with the XOR-feedback fault planted.
OpenSTA on the extracted block gives 1.705 Gb/s at typ against the 1.25 Gb/s target.
`doc/prbs_ser.md` describes it.
Every item not met yet, and every cell, block, bench, fault and release of the plan not built
yet, is a row of `signoff/pending`.

## Set-up

The machine needs: `signoff` (the project's sign-off command), Magic, KLayout, ngspice 45,
netgen, OpenROAD (OpenSTA as `sta`), Yosys and Icarus Verilog on PATH; the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`;
OpenROAD-flow-scripts in `$FLOW_HOME`;
Python 3.11 (`python3.11`); GNU make. `make` builds its own venv in `.venv/` with the
pinned dependencies of `pyproject.toml`.

## Commands

    make          # builds every cell, view and the block (build/), then signoff run on
                  # signoff/welts.toml, signoff/prbs.toml and signoff/kitref.toml
    make test     # the unit tests (pytest, two workers), after make cells and make extract

The steps of `make`, each one reading only what the one before wrote: `make cells` (Magic:
GDS and LEF), `make extract` (`signoff extract`, ours and the kit cells of
`signoff/kitref.toml`), `make lib` (`python -m welts.char`: every built cell and every kit cell
of the reference at every corner into `build/lib/`, on a pool of nproc workers, the kit
reference beside the flip-flop's searches; it prints its runs per cell and corner, and the wall
time and core-seconds of our tables, the searches and the kit reference), `make verilog` and `make datasheets` (into `build/cells/`), and
`make block` (the platform assembled in `build/platform/` with links to the kit's technology
LEF and KLayout files, then the flow into `build/block/`, then `python -m welts.block`, which
fails when the routed netlist lost or changed a cell of the structural one).
`make prbs-rtl` and `make prbs-cells` run the RTL and the structural netlist in Icarus against
`welts/prbs.py`, and `make netlist-cells` counts the netlist's cells in Yosys; the unit tests
run all three.
`make spef` extracts the routed block with OpenRCX at each corner, `make sta` times it in
OpenSTA (`python -m welts.sta`, `build/block/sta_CORNER.txt` with `sta_max_gbps`), and
`make schematic` writes its final netlist as SPICE over the cells' CDL for LVS
(`python -m welts.schematic`).
`make prbs-gate`, part of `make`, runs the routed netlist in Icarus with OpenSTA's SDF at typ
(into `build/prbs/gate/`). It fails on a mismatch at the SDC's clock, on no mismatch at 4 x that
rate, on a probed CLK->Q more than 1 ps from its SDF value, and on any SDF message but
TIMINGCHECK and the VOLTAGE and TEMPERATURE header lines.
`make forms` runs the forms decks of `benches/forms/` into `build/forms/`, and `make midpoints`
reads the built typical Liberty half way between its loads against ngspice (`python -m
welts.char.midpoints` takes any built Liberty, the kit reference's too); neither is part of
`make`, and `tests/test_forms.py` and `tests/test_char_midpoints.py` run them again.

`python -m welts.char.profile [CORNER]` times one chunk of each kind in ngspice (start-up,
operating points, transient, time steps), and `python -m welts.char.tolerance SETTING...` runs
one arc of every cell family at a setting of the simulator against the 1 ps reference
(`doc/ci.md`); neither is part of `make`, and `tests/test_char_sim.py` runs the second at the
characteriser's own setting.

`make views` copies the built views (Tcl, LEF, site LEF, Verilog, datasheets, Liberty) to
their committed paths; it is run by hand after a change, never in CI, so that `[[rebuilt]]`
catches a stale view.
`.ci/run` is what CI runs: install, the targets of `make` one by one, then the three `signoff
run`s and `make test` side by side, each step's wall time, and `signoff/pending` (`doc/ci.md`).

## Sign-off

`signoff` is a tool this project needs and does not write: it judges what the project builds.
Its last line is the verdict, and only a last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the one list of open
items; no release is cut while it holds a row.

## Layout of the repository

    welts/            template.py (every number of the grid), cells.py (the cell table),
                      magic.py (Tcl writer and runner), lef.py (LEF reader),
                      layout/ (one generator a family),
                      char/ (the characteriser; grid.py holds its numbers; profile.py and
                      tolerance.py measure its runs),
                      views/ (LEF finisher and site LEF, Verilog, datasheets),
                      prbs.py (PRBS7 model), prbs_sim.py (Icarus runs), sdf.py, yosys.py, block.py,
                      sta.py, schematic.py, rate.py (the block's STA, LVS netlist and rate bench)
    cells/CELL/       CELL.cdl (by hand); CELL.tcl, CELL.lef, CELL.v, CELL.md (generated, committed)
    lef/              welts_site.lef (generated from the template, committed)
    lib/              welts_CORNER.lib, and kitref_CORNER.lib (the kit cells like for like), at
                      typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (generated, committed)
    rtl/              prbs_ser_cells.v (WE_PRBS_SER, placed), prbs_ser.v (behavioural reference)
    flow/             platform/ (the project's OpenROAD-flow-scripts platform), prbs_ser/ (config.mk,
                      SDC, OpenRCX, STA and SDF scripts)
    benches/          ngspice decks of signoff's [[bench]] entries (tap.sp, fill.sp, rate.sp); forms/
                      (MUX2 and XOR2, static against transmission gate, before layout); prbs_ser_tb.v (Icarus)
    signoff/          welts.toml, prbs.toml, kitref.toml, the locked *.limits.toml, pending
    doc/              template.md (the template's rules), library.md (the cells' design),
                      prbs_ser.md (the block), ci.md (CI step times), design_review.rst (the review table)
    tests/            test_*.py, cases/ (own inputs), fixtures/, faults/
    .ci/              run (what CI runs), tree-clean (nothing changed outside build/)
