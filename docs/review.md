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
| DR6 | characterisation does not fit 2 cores | | `welts.char`: 4 x 4 constraint tables, 10 bisection steps, tmax 10 ps against 1 ps within 0.5 ps on one arc, chunked arcs, a test bounding the run count per cell and corner |
| DR7 | the gate-level run never applies the SDF | | `welts.views.verilog` with edge-sensitive specify paths; the gate-level bench with `write_sdf -include_typ`, failing on SDF warnings but TIMINGCHECK; a 4 x target run that must miscompare |
| DR8 | `[[rebuilt]]` compares each view with itself | `tests/test_make_writes_only_build.py` (make cells and extract in a copy change nothing outside build/; `make -n all` copies nothing to cells/ or lef/); signoff rebuilt on the Tcl, LEF and site LEF; `make views` is not in `.ci/run` | the same pairs for Liberty and Verilog when they exist |
| DR9 | Magic exits 0 when its script fails | `welts/magic.py` (catch and exit 1, stdin /dev/null, outputs deleted first and required after); `tests/test_magic_runner.py` with `tests/cases/magic_garbled.tcl` and `tests/cases/magic_no_gds.tcl`, both must raise, and a stale GDS that must not pass | |
| DR10 | the slow shortfall clashes with the pending rule | the locked `prbs.limits.toml`: rate rows bind at typ, the slow shortfall is a stretch row; `signoff validate signoff/prbs.limits.toml` read it in this session ("The keys, types and limits are valid") | the rate bench, whose slow row prints and gates nothing |
| DR11 | no single HBT can be the driver's output device | | the study (`docs/study/`): Q3 as parallel npn13G2 under an sg13_hv_nmos cascode; spec rows for each npn13G2's largest VCE and its collector current per emitter |
| DR12 | 3.3 V receiver output reaches thin-oxide gates | | the receiver's thick-oxide down-shifter and its spec row: output high level at most VDD + 0.1 V at every corner |
