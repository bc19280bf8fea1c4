# Design review: where each finding is covered

The plan's design review (`design-review.md` beside `architecture.md`) has twelve findings,
DR1 to DR12. This table names, for each, the test or run that covers it now, or the part of
the plan that will. A part not built yet stands in `signoff/pending` as a `plan:` row.

| id | finding | covered now by | still to come |
|---|---|---|---|
| DR1 | the cell set cannot be synthesised | `tests/test_cells.py`: the cell table holds WE_NAND2_X2 and WE_NOR2_X2 in the third group and WE_TIEHL in the second | WE_PRBS_SER from the structural netlist `rtl/prbs_ser_cells.v` with `SYNTH_NETLIST_FILES`; a unit test that every row cell is in the flattened netlist; `make block` in CI |
| DR2 | tapcell's checkerboard breaks LU.a / LU.b | `tests/test_template.py` (18 um passes, 18.005 um fails; 20 um tie limit); signoff drc places each row cell between WE_TAP cells | `flow/platform/tapcell.tcl` with `tapcell -distance 18 -endcap_master WE_TAP` from the template; `routed` DRC on WE_PRBS_SER |
| DR3 | 2.0 Gb/s cannot be met at typ | | target 1.25 Gb/s at typ in the locked `prbs.limits.toml`; registered one-hot load enable and a four-period multicycle path in the block's SDC; OpenSTA on the routed block, then the rate bench |
| DR4 | the rate bench cannot fit in CI | | the rate bench: one ngspice run a corner, tmax 10 ps, printing its run count and simulated ns |
| DR5 | the XOR fault re-runs the flow and the bench | | the XOR-feedback fault as a `command` fault on the gate-level Icarus comparison; its spec-row form with `release = true` |
| DR6 | characterisation does not fit 2 cores | `welts/char/`: tables of 7 slews and 8 to 10 loads, tmax 10 ps with trtol 0.5 (`welts/char/grid.py`), each arc cut into chunks of one slew row (one ngspice process, a row's loads in a `.control` loop), a pool of nproc workers with one folder each and one ngspice thread; `tests/test_char_sim.py`: 10 ps against 1 ps within 0.5 ps in delay and in slew over the second slew row of WE_INV_X4, both edges; `tests/test_char_run.py`: 126 transient runs and 2 operating points a corner for WE_INV_X4, every built cell within 1,000 runs a corner (WE_MUX2_X2 672 and 8, WE_XOR2_X2 560 and 4, WE_BUF_X8 126 and 2, as `make lib` prints them), at least four tasks a worker on 8 workers; the characteriser prints its runs per cell and corner, and `.ci/run` the `lib` step's time. WE_DFFRQ_X2 (`welts/char/seq.py`): constraints in 4 x 4 tables on the kit's index, each by a search of one reference run and exactly 10 bisection steps (`grid.BISECT_STEPS`), all searches of both corners stepped together on the pool in chunks of six; `tests/test_char_seq.py`: 278 table runs and 1,304 search runs a corner, within its budget of 1,600; a limit found within one step from either side; a bracket that never fails or never passes fails | the budget measured again on 2 cores; the 8-core rows, which the lib and test steps outgrew with ten cells and the midpoint test (`plan:budget:eight_cores`) |
| DR7 | the gate-level run never applies the SDF | `welts/views/verilog.py`: a combinational arc is `(A => Y) = (rise, fall)`, the form of OpenSTA's `(IOPATH A Y ...)`; `tests/test_verilog.py`: OpenSTA 3.1 `write_sdf -include_typ` on a chain of two inverters, Icarus `$sdf_annotate` moves every edge to the SDF's delay, and Icarus prints no SDF warning. Seen there: OpenSTA writes `(VOLTAGE 1.200::1.200)` and `(TEMPERATURE 25.000::25.000)` without a typical value even with `-include_typ`, and Icarus prints `SDF ERROR: ... Chosen value not defined` for those two header lines (they carry no delay); Icarus needs `-ginterconnect` for OpenSTA's INTERCONNECT entries. WE_DFFRQ_X2's paths are edge-sensitive, `(posedge CLK => (Q +: D))` and `(negedge RESET_B => (Q +: 1'b0))`, with `$setuphold`, `$recrem` and `$width` from the typical Liberty (`tests/test_verilog.py`: each value is the Liberty's at its grid point, and the flip-flop's function in Icarus); signoff's liberty check reads the specify delays and limits against the tables | the gate-level bench failing on SDF messages but TIMINGCHECK and those two header lines; the 4 x target run that must miscompare; one probed CLK->Q against its SDF value within 1 ps |
| DR8 | `[[rebuilt]]` compares each view with itself | `tests/test_make_writes_only_build.py` (make cells, and cells with extract, in a copy change nothing outside build/; `make -n all` copies nothing to cells/, lef/ or lib/); `.ci/tree-clean`, the `tree` step of `.ci/run` after the whole build (lib, verilog, datasheets and signoff included), fails on any file that git sees changed, added or ignored outside build/, with its own tests in the same file (the lib case left the unit tests when WE_DFFRQ_X2's searches made it a second characterisation of several minutes); signoff rebuilt on the Tcl, LEF, Verilog and datasheet of every built cell (WE_INV_X4, WE_MUX2_X2, WE_XOR2_X2, WE_DFFRQ_X2, WE_TAP, WE_BUF_X8, WE_TIEHL, WE_FILL1, WE_FILL2, WE_FILL4), the site LEF and both Liberty files; `make views` is not in `.ci/run` | |
| DR9 | Magic exits 0 when its script fails | `welts/magic.py` (catch and exit 1, stdin /dev/null, outputs deleted first and required after); `tests/test_magic_runner.py` with `tests/cases/magic_garbled.tcl` and `tests/cases/magic_no_gds.tcl`, both must raise, and a stale GDS that must not pass | |
| DR10 | the slow shortfall clashes with the pending rule | the locked `prbs.limits.toml`: rate rows bind at typ, the slow shortfall is a stretch row; `signoff validate signoff/prbs.limits.toml` read it in this session ("The keys, types and limits are valid") | the rate bench, whose slow row prints and gates nothing |
| DR11 | no single HBT can be the driver's output device | | the study (`doc/study/`): Q3 as parallel npn13G2 under an sg13_hv_nmos cascode; spec rows for each npn13G2's largest VCE and its collector current per emitter |
| DR12 | 3.3 V receiver output reaches thin-oxide gates | | the receiver's thick-oxide down-shifter and its spec row: output high level at most VDD + 0.1 V at every corner |

## Later findings that the second group of cells answers

| id | finding | covered now by | still to come |
|---|---|---|---|
| DR17 | a one-site gap breaks NW.b, and clock tree synthesis has no buffer | WE_FILL1, WE_FILL2 and WE_FILL4 (rails, the NWell band with its overhang, the full pSD band, LEF CLASS CORE SPACER) pass signoff's drc and abutment in every pair and flip with every cell; `tests/test_layout_fill.py`; WE_BUF_X8 passes every check at both corners | `routed` DRC on WE_PRBS_SER with every gap filled and its clock tree on WE_BUF_X8 |
| DR18 | Liberty reads 13 % low between its first two load points | each cell's load index in `welts/char/grid.py`; `tests/test_char_midpoints.py` runs ngspice at every midpoint of every slew row of every cell at typ_1p20V_25C and holds the committed Liberty, read there, within 3 % or 2 ps; each figure is the worst side state's, so no table jumps where two states' delays cross | the block's slow rate run at 0.95 x its STA rate |
| DR22 | a constant pin without a tie cell becomes a net the router refuses | WE_TIEHL (HI and LO from one cell, each through a device) passes every check at both corners | the platform names it as `TIEHI_CELL_AND_PORT` and `TIELO_CELL_AND_PORT`; `routed` holds it |

## Found while drawing WE_MUX2_X2 and WE_XOR2_X2

Two faults of the template, found by signoff's runs on the new cells and mended in
`welts/template.py` and `doc/template.md`:

| finding | failing case | fix | covered by |
|---|---|---|---|
| the PMOS band reached 4.77 um | a PMOS finger of 2.36 um from 2.41 um ends 0.27 um below the cell top, where a cell alone ends its NWell: NW.c asks 0.31 um | PDIFF_TOP_MAX is the tighter of the end-cap rule and NW.c: 4.73 um, a band of 2.32 um | `tests/test_template.py` (4.73 um and NW.c); `tests/test_cells.py` and `tests/test_layout_xor2.py` (2.32 um fits, 2.325 um raises) |
| pSD met at a corner point | with WE_TAP at the lower right and upper left of a junction across the VDD rail, the pSD bands of the two other cells touch only at a corner (pSD.a, pSD.b); signoff's abutment sample drew it once WE_MUX2_X2 (7 sites) was in the library | WE_TAP carries a pSD strip 0.31 um high (pSD.a) under its VDD rail, and its ntap ends 0.03 um (pSD.d1) below it | signoff abutment on every pair and flip; `tests/test_template.py` (TAP_PSD_Y0, NTAP_TOP) |

## Listed misses

Test cases that fail and stay in, marked `xfail(strict=True)`, so that CI passes while they fail
and fails when one starts to pass.

| test | what is missed |
|---|---|
| `tests/test_liberty.py::test_a_garbled_liberty_fails` (a simple attribute without its `;`) | the reader takes `area : 9.6768` with no `;`, as liberty-parser 0.0.29 does; OpenSTA 3.1 and Yosys 0.69 read such a line too (run here on a copy of the typical Liberty), so the tools that use the file see no fault either |
