Design review
=============

The plan (WELTS architecture) was read for faults before its parts were built. One round had
three reviewers, each hunting one kind of failure (ordinary operation, limits and mode changes,
budgets), and single findings followed as the plan grew. Findings DR1 to DR24 and DR37 are
written up in "Design review of the WELTS plan", with the short tool runs that decided them. D1
and D2 are two faults of the template that signoff's runs found while WE_MUX2_X2 and WE_XOR2_X2
were drawn, D3 and D4 two of the characteriser that its arcs check on the kit reference found,
D5 one that the CI budget's repair found, D6 one of the runs' start state, and D7 that start
state's cost.
The first round left out the layout rules inside single cells, which signoff's drc judges, and
release 0.3's top beyond its level shifting.

Each row gives the failing case as it was found, the fix now in the plan, the template or the
cells, and what covers it. A test is named as ``file::case``. A part not built yet is named with
its ``signoff/pending`` row, which stands until the part is built and its rows are met. For DR13
to DR16 the fix is the rule that binds the part, worded as when it was found, and its
``plan:case:`` row stays pending until that part's configuration carries the rule. Severity
takes three grades: ``release`` where the fault would stop a release or a working chip,
``figure`` where a figure or a check's verdict would be wrong while every check passes, and
``cost`` where it would break the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 4 12 24 6 22 22 14

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered now by
     - to come (pending row)
   * - DR1
     - the cell set cannot be synthesised
     - with a Liberty of only INV, BUF, MUX2, XOR2, DFF and tie cells, Yosys 0.69 on a 2-bit
       counter and a PRBS7 stops where ABC's ``&nf`` asserts (giaNf.c:1330) and ``map`` finds no
       AND2, NAND2, OR2 or NOR2, so there is no netlist and no block
     - release
     - WE_PRBS_SER is the structural netlist ``rtl/prbs_ser_cells.v``, flattened by Yosys and
       taken into the flow by ``SYNTH_NETLIST_FILES``. WE_TIEHL drives real inputs. WE_NAND2_X2
       and WE_NOR2_X2 come before any synthesised logic.
     - ``tests/test_cells.py::test_the_table_holds_the_architecture_s_cells``,
       ``tests/test_yosys.py::test_the_block_holds_every_row_cell`` (Yosys flattens
       ``rtl/prbs_ser_cells.v`` and finds every row cell), ``make block``, whose last step
       (``welts/block.py``, ``tests/test_block.py``) fails when the routed netlist lost or changed
       a cell of the structural one, and signoff's ``routed`` on ``build/block/6_final.odb`` and
       ``6_final.gds`` (every row cell used as now drawn, DRC and LVS)
     - WE_NAND2_X2 and WE_NOR2_X2 (``plan:cell:WE_NAND2_X2``, ``plan:cell:WE_NOR2_X2``)
   * - DR2
     - tapcell's checkerboard breaks LU.a / LU.b
     - ``tapcell -distance 36`` (OpenROAD 26Q2) placed taps 36 um in from the row start and none
       in alternate rows, so a device at a row end sits 34 to 36 um from a tie, over the 20 um of
       LU.a / LU.b
     - release
     - ``welts/template.py`` holds the 20 um tie limit (``LU_TIE_UM``) and the 18 um placement
       limit (``TAP_DISTANCE_UM``), and blocks use ``tapcell -distance 18 -endcap_master
       WE_TAP``
     - ``tests/test_template.py::test_tap_and_tie_distances`` (18 um passes, 18.005 um fails,
       20 um tie limit), signoff's drc with each row cell placed between taps,
       ``flow/platform/tapcell.tcl`` with the distance from ``welts/template.py``
       (``tests/test_platform.py::test_numbers_come_from_the_template`` and
       ``::test_tcl_hooks_hold_no_number_of_the_template``), and ``routed`` DRC on WE_PRBS_SER
     - nothing left
   * - DR3
     - 2.0 Gb/s cannot be met at typ
     - with the kit's cells in place of ours, an ideal clock and no wires, OpenSTA gives 754 ps
       from a decoded load enable to the MUX2 select, 529 ps from state through XOR2 and MUX2
       and 407 ps for a bare shift stage at typ (647 ps at slow), against a 500 ps bit
     - release
     - Target 1.25 Gb/s at typ, stretch 2.5 Gb/s with a half-rate last stage. Every mux select
       of ``rtl/prbs_ser_cells.v`` comes straight from a flop, and the PRBS advance is a
       four-period multicycle path in the block's SDC.
     - ``signoff validate signoff/prbs.limits.toml`` reads the locked rate rows (1.25 Gb/s at
       typ) as valid. ``flow/prbs_ser/constraint.sdc`` holds the 800 ps clock and the
       multicycle path (4 for setup, 3 for hold) through the muxes' A1 pins. ``make sta``
       (``welts/sta.py``, ``tests/test_sta.py``) finds 1.705 Gb/s at typ on the extracted block,
       and ``signoff run signoff/prbs.toml`` holds ``target_rate`` and ``runs_at_target`` (the
       rate bench at 1.25 Gb/s, 135 bits, no error) at typ.
     - nothing left
   * - DR4
     - the rate bench cannot fit in CI
     - 16 DFFs (512 MOSFETs) took 248 s for 20 ns at 1 ps steps, and 135 bits with a five-rate
       search is 26 to 155 min a corner
     - cost
     - One ngspice run a corner, now with the trapezoidal rule at tmax 15 ps, whose edges lie
       closer to a 1 ps run than gear's at 10 ps did (typ at the target over 135 bits, slow at
       0.95 x its STA rate and fast at the target over 32 bits each). The highest rate comes
       from OpenSTA on the routed parasitics.
     - the rate bench (``welts/rate.py``, ``benches/rate.sp``) prints its simulated ns, wall
       time and sampling margins, ``python -m welts.rate_study`` compares its step with the
       1 ps run (``doc/prbs_ser.md``, ``tests/test_rate.py``), and ``.ci/run`` prints the
       ``prbs`` step's time (``doc/ci.md``)
     - nothing left
   * - DR5
     - the XOR fault re-runs the flow and the bench
     - signoff plants a fault in a copy and re-runs its build and check, which for the spec row
       is the block flow, extraction and the three-corner bench again
     - cost
     - The fault is a ``command`` fault on an Icarus comparison (seconds). No rate-bench form
       is planned: with the cut, the flow removes the dead cone behind it (fb0 and the four
       cells that feed only it), so the block that the bench would simulate no longer holds
       the fault, and ``welts.block`` stops ``make block`` on the lost cells.
     - ``faults`` in ``signoff run signoff/prbs.toml``: ``xor_feedback_cut`` caught by
       ``make prbs-cells``
     - nothing left
   * - DR6
     - characterisation does not fit 2 cores
     - 7 x 7 constraint grids and 12 bisection steps need about 3,900 runs a corner for the DFF
       (0.45 s each at 10 ps), and one arc's points in one process serialise 588 runs on one
       core
     - cost
     - 4 x 4 constraint tables, 10 bisection steps (``grid.BISECT_STEPS``), tmax 10 ps, each
       arc cut into chunks of four slew rows on a pool of nproc workers with one ngspice thread
       each (``welts/char/``)
     - ``tests/test_char_sim.py::test_the_time_step_and_options_agree_with_1_ps`` (within 0.5 ps
       in delay and slew over the 96.6 ps row of one arc of every family in one side state,
       both edges and every load),
       ``tests/test_char_run.py::test_every_built_cell_keeps_the_run_budget`` (1,000 runs a
       cell and corner) and ``::test_every_worker_of_eight_has_four_tasks``,
       ``tests/test_char_seq.py::test_the_flip_flop_keeps_its_run_budget`` (348 table runs and
       at most 974 search runs a corner, within 1,600), and the search tests of that file, with
       ``make lib`` printing runs per cell and corner and ``.ci/run`` each step's time
     - the budget rows of DR37
   * - DR7
     - the gate-level run never applies the SDF
     - OpenSTA 3.1 ``write_sdf`` writes ``(0.350::0.350)`` and Icarus 13 drops the empty
       typical value without a warning, so the netlist runs on the specify defaults and passes
       at any rate
     - figure
     - ``write_sdf -include_typ`` and Icarus with ``-ginterconnect``. Specify paths are
       edge-sensitive as OpenSTA's IOPATHs (``welts/views/verilog.py``). The bench fails on SDF
       messages other than TIMINGCHECK and the VOLTAGE and TEMPERATURE header lines, which
       OpenSTA writes without a typical value even with ``-include_typ``, and it says that
       Icarus checks no setup or hold.
     - ``tests/test_verilog.py::test_sdf_from_opensta_applies`` (two inverters, every edge moves
       to the SDF's delay, no SDF warning) and ``::test_flop_specify_is_the_liberty_at_its_points``;
       ``make prbs-gate`` in every build (WE_PRBS_SER's final netlist with its SDF: no mismatch at
       800 ps, a miscompare at 200 ps, ``sh0_reg``'s CLK->Q within 1 ps of the SDF);
       ``tests/test_prbs_gate.py::test_every_other_sdf_message_fails``,
       ``::test_a_run_that_passes_at_4_x_fails`` and ``::test_the_probe_limit_is_1_ps_either_side``
     - nothing left
   * - DR8
     - ``[[rebuilt]]`` compares each view with itself
     - the generators wrote straight into the committed paths, so CI's ``make`` overwrote them
       before ``signoff run`` and a stale committed view always passed
     - figure
     - Generators write only under ``build/``. ``make views`` copies to the committed paths and
       CI never calls it. ``[[rebuilt]]`` pairs committed and built paths.
     - ``tests/test_make_writes_only_build.py::test_make_writes_only_build``,
       ``::test_make_all_copies_nothing_to_cells_lef_or_lib`` and
       ``::test_tree_clean_fails_on_a_file_outside_build``,
       ``tests/test_config.py::test_every_committed_view_has_a_rebuilt_pair``, ``.ci/tree-clean``
       after the whole build, and signoff's ``rebuilt``
     - nothing left
   * - DR9
     - Magic exits 0 when its script fails
     - ``magic -dnull -noconsole bad.tcl </dev/null`` prints ``invalid command name``, skips the
       rest with its ``quit`` and returns 0, and the old outputs stay
     - figure
     - ``welts/magic.py`` wraps the body in ``catch`` with ``exit 1``, runs Magic with stdin from
       /dev/null, deletes the outputs first and fails on any missing or empty one
     - ``tests/test_magic_runner.py::test_a_failed_script_raises`` (``tests/cases/magic_garbled.tcl``,
       ``tests/cases/magic_no_gds.tcl``) and ``::test_a_stale_gds_is_deleted``
     - nothing left
   * - DR10
     - the slow shortfall clashes with the pending rule
     - a binding slow-corner rate row stays pending for ever, so no release, and a stretch row
       on the list has nothing failing under it, which signoff rejects
     - release
     - The rate rows bind at typ only (``corners``, with the reason). The slow shortfall is a
       stretch row, printed and never pending.
     - ``signoff validate signoff/prbs.limits.toml`` ("The keys, types and limits are valid"), and
       ``signoff run signoff/prbs.toml``, which prints ``slow_rate`` and ``stretch_rate`` as
       stretch rows
     - nothing left. The rate bench's slow row prints and gates nothing.
   * - DR11
     - no single HBT can be the driver's output device
     - 0.8 V into 25 ohm needs 32 mA, npn13G2 carries 3.5 mA an emitter and npn13G2V 0.5 mA, and
       with Q3 off its collector sits near VT (3.3 to 3.6 V), over BVCEO (1.4 / 2.2 V min)
     - release
     - Q3 is parallel npn13G2 under an sg13_hv_nmos cascode, each at most 0.5 x ICmax at slow
       and the highest VT, with metal sized for the current. Spec rows hold every npn13G2's
       largest VCE in any state and its collector current per emitter.
     - nothing yet
     - the study and the drivers' spec rows at every corner over the VT range
       (``plan:study:transceiver``, ``plan:block:UOD1``, ``plan:block:UOD2``,
       ``plan:config:uod1.toml``, ``plan:config:uod2.toml``)
   * - DR12
     - 3.3 V receiver output reaches thin-oxide gates
     - the UIB's source follower swings at VDDH levels, and fed straight to the 1.2 V
       deserialiser it overstresses sg13_lv gates
     - release
     - A thick-oxide down-shifter to 1.2 V logic is part of the receiver block.
     - nothing yet
     - the receiver's row on its output high level, at most VDD + 0.1 V at every corner
       (``plan:block:UIB``, ``plan:config:rx.toml``)
   * - DR13
     - the deserialiser samples on the transmit clock
     - loop delay 1.0 ns at typ with the sample centred and about 1.6 ns at slow, so data moves
       600 ps against a 400 ps margin of an 800 ps bit, and the counter counts errors on a
       working link
     - release
     - Rule for the loopback. The deserialiser's sampling phase is selectable over one full bit
       (or the clock is forwarded through a matched UOD and receiver), and the loopback has a
       bit-error row at all three corners. The plan forwards the clock, launched on the opposite
       edge, with a selectable sampling edge and a self-synchronising checker in that clock's
       domain.
     - nothing yet
     - the loopback's bit-error row at typ, slow and fast (``plan:case:loopback_sampling_phase``,
       ``plan:top:loopback``)
   * - DR14
     - the drivers had no stated input level
     - a UOD bench driven 0 to VDDH passes every row, while in the top a 1.2 V high leaves a
       thick-oxide PMOS with 2.1 V of gate drive, so it stays on and draws static current
     - release
     - Rule for UOD1 and UOD2. The input is core logic, 0 to VDD (1.08 to 1.32 V over the
       corners). Each UOD holds its own up-shifter rated for VDDH. Every UOD bench drives the
       input from a WE_BUF_X8 on core VDD.
     - nothing yet
     - every UOD bench driven by WE_BUF_X8 on core VDD, and a static-current row at either input
       level (``plan:case:uod_input_level``, ``plan:block:UOD1``, ``plan:block:UOD2``)
   * - DR15
     - the N-well switch followed the 1.2 V core
     - with VT = 1.5 V, VDD = 1.2 V and VDDH = 3.3 V the well sits at 1.5 V under a PMOS whose
       source is on VDDH, forward-biased by 1.8 V, and a row written from the same words passes
       that circuit
     - release
     - Rule for the load-control pair. Its output, which biases the N-wells, is the higher of VT
       and VDDH. The well-tracking row and the N-well switch fault use that wording, and the row
       is run with VT below, equal to and above VDDH.
     - nothing yet
     - the well-tracking row and the N-well switch fault (``plan:case:loadctl_well_vddh``,
       ``plan:block:LOADCTL``, ``plan:fault:nwell_switch_cut``)
   * - DR16
     - ``frame`` had no timing
     - ``frame`` one bit early, or stuck at 0, meets every row, since ``rate.errors`` counts only
       ``sout`` bits against the PRBS7 model
     - figure
     - Rule for WE_PRBS_SER. ``frame`` is high exactly while a word's first bit is on ``sout``.
       ``welts/prbs.py`` defines it beside the start state and the bit order, and
       ``rate.errors`` and both Icarus comparisons count its mismatches with those of ``sout``.
     - ``tests/test_prbs.py::test_each_fault_is_counted`` (``frame`` one bit early and stuck at
       0 count as errors), ``tests/test_prbs_icarus.py::test_no_mismatch_over_two_periods`` (the
       RTL and the structural netlist in Icarus against ``welts/prbs.py``) and
       ``::test_a_frame_one_bit_early_in_the_netlist_is_caught``, ``make prbs-gate`` (``sout``
       and ``frame`` of the final netlist with its SDF), and ``rate.errors`` of the rate bench
       (``welts/rate.py`` counts both outputs with ``welts.prbs.compare``)
     - nothing left
   * - DR17
     - a one-site gap breaks NW.b, and clock tree synthesis has no buffer
     - the NWell reaches 0.13 um past each cell side, so cells one 0.48 um site apart leave
       0.22 um of NWell space against NW.b's 0.62 um. A routed probe without fill also failed
       LU.a, NW.a, NW.b1, pSD.a and pSD.b.
     - release
     - WE_FILL1, WE_FILL2 and WE_FILL4 (rails, the NWell band with its overhang, the full pSD
       band, LEF CLASS CORE SPACER) and WE_BUF_X8 come with the first routed block
     - ``tests/test_layout_fill.py::test_fill_spans_exactly_its_sites`` and
       ``::test_fill_holds_no_activ``, signoff's drc and abutment on the fill cells in every
       pair and flip and every check of WE_BUF_X8 (``signoff run signoff/welts.toml``), and
       ``routed`` DRC on WE_PRBS_SER with its gaps filled
     - nothing left
   * - DR18
     - Liberty reads 13 % low between its first two load points
     - WE_INV_X4's load index stepped from 1 fF to 93.6 fF, and at 96.6 ps and 50 fF the table
       gave a fall delay of 64.7 ps against 74.5 ps in ngspice, while ``arcs`` compares only at
       grid points
     - figure
     - Each cell's load index (``welts/char/grid.py``) keeps a table read half way between two
       loads within 3 % or 2 ps of ngspice. WE_XOR2_X2's 14 fF point, placed on a sweep at
       every corner, mends its fast miss at 1263 ps and 13.25 fF (+4.3 % before).
     - ``tests/test_char_midpoints.py::test_every_midpoint_of_every_cell_at_typ`` (every arc,
       edge, slew row and midpoint at typ_1p20V_25C), also run by ``make midpoints``, and
       ``::test_every_midpoint_of_every_cell_at_fast``. The block's slow rate run at 0.95 x its
       STA rate is the second check.
     - nothing left
   * - DR19
     - the datasheets compare with a characterisation that is not ours
     - sg13g2_dfrbpq_2's Liberty gives CLK->Q 276.8 / 266.7 ps at 96.6 ps and 46.8 fF, and its
       extracted layout in ngspice 246.8 / 249.2 ps, so WE_DFFRQ_X2 reads 0.92 / 0.96 of the kit
       where like for like it is 1.03 / 1.02
     - figure
     - The kit's nearest cells are characterised by ``welts.char`` on their extracted layouts
       (``lib/kitref_CORNER.lib``) and held to the kit's tables by ``reference`` in
       ``signoff/kitref.toml``. The datasheets' ratio is like for like.
     - ``signoff run signoff/kitref.toml`` (``reference`` medians of 3.1, 2.4 and 3.4 % at typ,
       slow and fast, bound 10 %),
       ``tests/test_dff_second_simulation.py::test_clock_to_q_equals_the_liberty_at_the_datasheet_point[sg13g2_dfrbpq_2]``
       (the like-for-like CLK->Q within 2 % of a deck apart from ``welts.char``), and
       ``tests/test_datasheet.py`` (the ratio is ours over the like-for-like figure)
     - sg13g2_dfrbpq_2's constraints are not characterised like for like (their searches are
       left out to hold the CI budget), so its datasheet sets them beside the kit's Liberty
       alone
   * - DR20
     - the XOR fault could not fail
     - the patch cuts the feedback XOR in ``rtl/prbs_ser_cells.v``, but the check was the
       gate-level run of the final netlist under ``build/``, which the copy does not remake, so
       the run passes on both copies and ``faults`` fails on a working block
     - release
     - The fault's check is the structural netlist's Icarus run, which reads the patched source.
     - ``tests/faults/xor_feedback_cut.patch`` in ``signoff/prbs.toml``, whose check is
       ``make prbs-cells`` (257 ``sout`` mismatches with the patch), and
       ``tests/test_prbs_icarus.py::test_the_xor_feedback_fault_fails_the_cells_run``
     - nothing left
   * - DR21
     - the 2-core CI budget cannot close by cutting characterisation alone
     - the plan's 2-core rows summed to 91 min, 71 min without characterisation, against
       60 min, while measured runs were far under their rows (signoff welts 35 s against
       12 min, the whole CI 7 min 40 s on 8 cores)
     - cost
     - The budget table holds measured rows (WELTS architecture, section 10). The 2-core run is
       measured once the block's runs exist, and the kit reference leaves out the kit
       flip-flop's constraints if they would break the budget.
     - ``.ci/run`` prints each step's wall time, and ``doc/ci.md`` holds runs on 8 and on 2
       cores: 13 min 15 s and 31 min 4 s with the cells at two corners, 17 min 18 s and
       37 min 26 s at three, 20 min 9 s and 56 min 28 s with the kit reference
     - the test and lib steps, over their rows (``plan:budget:eight_cores``,
       ``plan:budget:two_cores``); the 2-core run ends 3.5 min under 60 min
   * - DR22
     - constants before a tie cell
     - without WE_TIEHL the structural netlist's constant inputs are ``1'b0`` and ``1'b1``, ORFS
       has no tie cell to name, and OpenROAD makes them POWER and GROUND nets that the detailed
       router refuses (DRT-0305)
     - release
     - WE_TIEHL comes with the second group, and the platform names it for both constants.
     - every check of WE_TIEHL at every corner (``signoff run signoff/welts.toml``),
       ``tests/test_liberty.py::test_tie_cell_outputs_are_constants_with_no_arc_or_state``,
       ``flow/platform/config.mk`` naming WE_TIEHL as ``TIEHI_CELL_AND_PORT`` and
       ``TIELO_CELL_AND_PORT`` (``tests/test_platform.py::test_cells_are_the_table_s``), and
       ``make block`` with ``routed``
     - nothing left
   * - DR23
     - a second simulation of the kit reference would test a signoff check
     - the kit cells' like-for-like Liberty is judged by ``arcs`` in ``signoff/kitref.toml``, so
       a project deck comparing one of its delays with ngspice repeats that check
     - cost
     - None. The second simulation was dropped from the kit reference.
     - nothing yet
     - ``arcs`` in ``signoff/kitref.toml`` (``plan:config:kitref.toml``)
   * - DR24
     - a reference miss could stand for ever
     - if ``reference`` missed its 10 % median at a corner, signoff lets no such miss be pending
       in kind models, so the corner would leave the configuration and block every release
     - release
     - None needed now. ``welts.char`` on sg13g2_inv_4, mux2_2 and xor2_1 in a scratch copy gave
       medians of 3.1 % (typ) and 2.2 % (slow). The cause of any miss is found before anything
       else.
     - nothing yet
     - ``reference`` in ``signoff/kitref.toml`` at every corner of the library (``plan:config:kitref.toml``)
   * - D1
     - the PMOS band reached 4.77 um
     - a PMOS finger of 2.36 um from 2.41 um ends 0.27 um below the cell top, where a cell alone
       ends its NWell, and NW.c asks 0.31 um
     - release
     - ``PDIFF_TOP_MAX`` is the tighter of the end-cap rule and NW.c, 4.73 um, a band of
       2.32 um (``welts/template.py``, ``doc/template.md``)
     - ``tests/test_template.py::test_pmos_band_keeps_nwc_at_the_cell_top``,
       ``tests/test_cells.py::test_inverter_fingers_fit_their_bands`` and
       ``tests/test_layout_xor2.py::test_xor2_fingers_fit_their_bands`` (2.32 um fits,
       2.325 um raises)
     - nothing left
   * - D2
     - pSD met at a corner point
     - with WE_TAP at the lower right and upper left of a junction across the VDD rail, the
       other two cells' pSD bands touch at one corner (pSD.a, pSD.b), drawn by signoff's
       abutment sample once WE_MUX2_X2 (7 sites) was in the library
     - release
     - WE_TAP carries a pSD strip 0.31 um high (pSD.a) under its VDD rail, and its ntap ends
       0.03 um (pSD.d1) below it (``TAP_PSD_Y0``, ``NTAP_TOP``)
     - ``tests/test_template.py::test_tap_psd_strip_under_vdd`` and signoff's ``abutment`` on
       every pair and flip
     - nothing left
   * - D3
     - Liberty reads up to 15.6 % high between the kit's first two slews
     - signoff's ``arcs`` on the kit reference read sg13g2_inv_4's A->Y rise slew at 57.6 ps and
       13.75 fF, slow_1p08V_125C, as 36.5 ps against 33.5 ps in ngspice (+9.1 %); our cells
       share the slew index, and ``arcs`` reads a library of kind cells only at grid points
     - figure
     - A slew point at 50 ps (``welts/char/grid.py``), placed on a sweep of 11 slews from 18.6
       to 96.6 ps at every corner (``doc/library.md``, between slew points)
     - ``signoff run signoff/kitref.toml`` (``arcs`` with one point between grid points a table)
       and ``tests/test_char_grid.py::test_the_slews_are_the_kit_s_with_one_added_below_its_second``
     - the tests read between loads only; between slews the sweep was run once, by hand
   * - D4
     - the clear arc missed its slowest side state
     - the clear was run with D high only, and signoff's ``arcs`` found sg13g2_dfrbpq_2's
       RESET_B->Q fall 6 to 8 % slower with the clock high and D low (604 ps against 563 ps at
       typ, 952 ps and 61.9 fF); a cell that clears through its slave loop depends on D
     - figure
     - ``welts.char.seq`` runs the clear with D at either level in both clock states, and the
       table takes the worst at each point
     - ``signoff run signoff/kitref.toml`` and signoff/welts.toml (``arcs``, the slowest side
       state) and ``tests/test_char_seq.py::test_the_clear_arc_runs_every_clock_state_with_d_at_either_level``
     - nothing left
   * - DR37
     - the CI budget could not close by scheduling
     - on 2 cores the characterisation used 4,630 of 4,630 core-seconds, so sharing the pool
       recovers almost nothing; release 0.1 needed a 1.6-fold cut there, and on 8 cores the
       test and lib steps had outgrown their rows
     - cost
     - A profile of the lib and test steps first, then cuts that each were measured before they
       were taken: the simulator's settings against the 1 ps reference, runs that stop once
       settled, four slew rows a chunk, six loads that the midpoint rule holds without, the kit
       reference beside the searches, and the signoff configurations side by side
       (``doc/ci.md``)
     - ``welts.char.profile`` and ``welts.char.tolerance`` (``tests/test_char_profile.py``,
       ``tests/test_char_tolerance.py``), the DR6 and D5 tests, ``make lib`` printing each
       part's wall time and core-seconds, and ``.ci/run`` each step's
     - ``plan:budget:eight_cores``, ``plan:budget:two_cores``
   * - D5
     - energy read low where a run ended before the cell settled
     - a run lasted to a fixed time and took its last sample for the leakage after the edge;
       WE_XOR2_X2's A->X rise energy at 18.6 ps and 600 fF read 0.795 fJ at slow_1p08V_125C
       against 13.0 fJ from a run that had settled, and WE_DFFRQ_X2's clear with the clock high,
       which draws current for 0.3 ns after Q has settled, 25.0 against 26.2 fJ; found while
       the runs were shortened
     - figure
     - A delay table's run stops once its output has settled within 0.01 %, the last ramp has
       been over for 0.3 ns and the supply's current lies within 0.3 uA of the final state's
       leakage, which the cell's operating points give (``welts/char/run.py``, ``grid.STOP_*``)
     - ``tests/test_char_sim.py::test_a_stopped_run_keeps_the_energy_of_a_run_two_and_a_half_times_as_long``
       (within 0.25 fJ), ``tests/test_char_measure.py`` (the leakage and the charge a rising
       load is owed, by hand), ``tests/test_char_spice.py`` (the stop's condition)
     - nothing left
   * - D6
     - DC-start Liberty optimistic in use
     - undriven stack nodes keep the last edge's level; setup pushed CLK->Q out 19 %
     - figure
     - runs measure again after the preceding edges, keeping the worse (``doc/library.md``)
     - ``tests/test_char_in_use.py``
     - nothing left
   * - D7
     - CI past 60 min on 2 cores
     - the start state doubled every run; ``.ci/run`` took 116 min on 2 cores
     - cost
     - search runs stop once failed; 53 min on a machine twice as fast (``doc/ci.md``)
     - ``tests/test_char_sim.py``, ``.ci/run``
     - ``plan:budget:two_cores``

Listed misses
-------------

A test case that fails and stays in is marked ``xfail(strict=True)``, so CI passes while it
fails and fails once it passes. There are two.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - what is missed
   * - ``tests/test_liberty.py::test_a_garbled_liberty_fails[semicolon_lost]``, a simple attribute
       without its ``;``
     - The reader takes ``area : 9.6768`` with no ``;``, as liberty-parser 0.0.29 does. OpenSTA
       3.1 and Yosys 0.69 read such a line too (run on a copy of the typical Liberty), so the
       tools that use the file see no fault either.
   * - ``tests/test_char_sim.py::test_a_search_step_decides_as_at_1_ps``, WE_DFFRQ_X2's hold
       with D falling at 516 ps on both pins, typ
     - The typical Liberty's limit (3.89 ps) passes at the searches' setting and fails in a 1 ps
       run with the reference options, which passes one grid step up (5.57 ps). Other limits
       lie a step below the 1 ps run's too (``doc/ci.md``, cuts).
