"""Every number of the characterisation; times in ns, capacitances in pF, as the kit's Liberty."""

# Input slews (20-80 %, ns): the kit's index_1 with 50 ps added for every cell. Between 18.6
# and 96.6 ps a light load's output slew bends, and the kit's index read up to 15.6 % high half
# way (WE_XOR2_X2's B->X fall slew at 1 fF, typ); 50 ps was placed on a sweep at every corner.
SLEWS_NS = (0.0186, 0.050, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Output loads (pF) of each cell's tables, from 1 fF to drive x 300 fF, the kit's range. The
# points between were placed on a dense sweep of each cell at typ_1p20V_25C (37 loads a slew
# row) so that linear interpolation half way between neighbours, on each slew row, stays within
# MIDPOINT_PCT or MIDPOINT_PS of ngspice; the kit's own spacing (1 fF, then drive x 23.4 fF)
# read 13 % low half way along its first step (DR18). Each index holds its kit cell's second
# load, the point of the datasheet and of the Verilog specify block (POINT_LOAD_PF).
# WE_XOR2_X2's 14 fF was placed later on a sweep at every corner, near the load where the
# slower side state of B's falling output changes at fast_1p32V_m40C. Points that the rule
# held without were taken out later, each checked at every corner on ours and the kit cell
# (doc/library.md): WE_MUX2_X2's 300 fF, WE_DFFRQ_X2's 150 and 300 fF, WE_BUF_X8's 15, 720
# and 1440 fF.
LOADS_PF = {
    "WE_INV_X4": (0.001, 0.0075, 0.020, 0.045, 0.0936, 0.19, 0.36, 0.72, 1.2),
    "WE_MUX2_X2": (0.001, 0.010, 0.020, 0.0468, 0.077, 0.15, 0.60),
    "WE_XOR2_X2": (0.001, 0.0065, 0.014, 0.020, 0.0234, 0.033, 0.045, 0.083, 0.167, 0.33, 0.60),
    "WE_DFFRQ_X2": (0.001, 0.010, 0.020, 0.0468, 0.077, 0.60),
    "WE_BUF_X8": (0.001, 0.040, 0.090, 0.1872, 0.38, 2.4),
}
# The kit cells (welts.cells.KIT_CELLS) take the index of the cell they stand beside, so that
# both tables hold the same points. sg13g2_xor2_1 has drive 1: its index stops at the kit's
# last load, 300 fF, and gains 3.5 fF, where its slower side state changes at half the load
# of ours (B->X fall read 4.5 % high at 3.75 fF without it, 1263 ps row, fast).
LOADS_PF.update({
    "sg13g2_inv_4": LOADS_PF["WE_INV_X4"],
    "sg13g2_mux2_2": LOADS_PF["WE_MUX2_X2"],
    "sg13g2_xor2_1": (0.001, 0.0035, 0.0065, 0.014, 0.020, 0.0234, 0.033, 0.045, 0.083, 0.167, 0.30),
    "sg13g2_dfrbpq_2": LOADS_PF["WE_DFFRQ_X2"],
    "sg13g2_buf_8": LOADS_PF["WE_BUF_X8"],
})
MIN_LOAD_PF = 0.001
MIDPOINT_PCT = 3.0
MIDPOINT_PS = 2.0

# The forms decks' point (benches/forms/, .param slew and cl), before layout.
FORMS_SLEW_NS = 0.100
FORMS_LOAD_PF = 0.050

# Datasheet and specify point: the kit's second slew, and the kit cell's second load, which
# every Liberty file holds, so that no side is interpolated.
POINT_SLEW_NS = 0.0966
POINT_LOAD_PF = {"WE_INV_X4": 0.0936, "WE_MUX2_X2": 0.0468, "WE_XOR2_X2": 0.0234,
                 "WE_DFFRQ_X2": 0.0468, "WE_BUF_X8": 0.1872,
                 "sg13g2_inv_4": 0.0936, "sg13g2_mux2_2": 0.0468, "sg13g2_xor2_1": 0.0234,
                 "sg13g2_dfrbpq_2": 0.0468, "sg13g2_buf_8": 0.1872}

# Thresholds as the kit's: delay at 50 %, slew from 20 % to 80 % of the swing, and an
# input ramp whose 20-80 % time is the slew (a straight ramp: full swing = slew / 0.6).
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Transient set-up. TMAX_NS and OPTIONS are shown by tests/test_char_sim.py to agree with
# 1 ps within 0.5 ps on one arc of every family (DR6). The edge starts after T0_NS; the run
# stops when the output has had SETTLE_NS plus SETTLE_NS_PER_PF for each pF per unit of
# drive, and the measure fails if the output is then not within SETTLED of its rail.
TMAX_NS = 0.010
T0_NS = 0.05
SETTLE_NS = 0.5
# 40 ns per pF and unit of drive: WE_XOR2_X2 (drive 2) raises X through two sg13_lv_pmos
# in series and needs about 16.5 ns/pF to settle at slow_1p08V_125C, 33 ns per pF and unit
# of drive; 25 was too short (10.0 ns needed at 600 fF against 8.08 ns given).
SETTLE_NS_PER_PF = 40.0
SETTLED = 0.01
# A delay table's run stops early, once its output lies within STOP_SETTLED of the rail and
# the last input ramp has been over for STOP_AFTER_NS; stop_ns stays its limit. Its energy
# then takes the leakage after the edge from the operating point of the final state, and
# the charge that a rising output still owes its load.
STOP_SETTLED = 1e-4
STOP_AFTER_NS = 0.3
# ... and once the supply's current lies within STOP_CURRENT_A of its leakage: the output
# may settle while inner nodes still switch (WE_DFFRQ_X2's clear with the clock high drew
# 20 to 45 uA for 0.3 ns after Q had settled, 6.5 fJ at slow_1p08V_125C).
STOP_CURRENT_A = 0.3e-6
# Fixed options, so that two runs give the same Liberty (rebuilt: 1 % or 0.5 ps). trtol 0.5
# (ngspice's default is 7) keeps the truncation error of a 10 ps step under 0.5 ps in
# slew as well as in delay; with the default, slews were up to 0.8 ps off a 1 ps run.
# The trapezoidal rule takes 4 % fewer Newton steps than gear with stopped runs, and its
# energies lie within 0.02 fJ of the 1 ps reference, where gear's were up to 0.2 fJ off;
# with a 12 to 15 ps step it passed 0.5 ps in slew on WE_INV_X4 (doc/ci.md).
# itl1 500 (default 100): the operating point of twelve sg13g2_dfrbpq_2 states in one deck
# needs more Newton steps, and after 100 ngspice fell back to gmin stepping, which drops the
# .nodeset and lost every stored 1. A point that converged within 100 steps is unchanged.
OPTIONS = ("noinit klu method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=0.5"
           " itl1=500")

# The reference that a setting of the simulator is held to (welts.char.tolerance): a 1 ps
# step with the tight options, against which delay and slew agree within STEP_AGREE_PS.
REFERENCE_TMAX_NS = 0.001
REFERENCE_OPTIONS = ("noinit klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"
                     " trtol=0.5 itl1=500")
STEP_AGREE_PS = 0.5

# Points of an arc run in chunks of ROWS_A_CHUNK slew rows: each chunk is one ngspice process
# that loads the models once and runs its points in a .control loop.
ROWS_A_CHUNK = 4
CHUNK = ROWS_A_CHUNK * max(len(v) for v in LOADS_PF.values())

# Run budget per cell and corner (DR6): the architecture's CI budget holds about 1,000
# runs a corner for the cells other than the flip-flop.
RUN_BUDGET = 1000

# --- the flip-flop (architecture section 5) ------------------------------------------
# Constraint tables are 4 x 4 (constrained pin's slew x related pin's slew), pulse widths
# 4 x 1, on the kit's index (lu_table_template CONSTRAINT_4x4 of the kit's Liberty).
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
# Constraints are taken at the lightest load, the first of the delay tables' loads.
CONSTRAINT_LOAD_PF = MIN_LOAD_PF
# A search bisects a grid of 2 ** BISECT_STEPS steps over its bracket (DR6), by count and
# never by time. A step passes when Q crosses 50 % towards its new level no later than the
# reference clock-to-Q (the same run with the edges far apart) plus PUSH_OUT of it, and
# has settled there at the end of the run. An output that must stand (removal) may move
# by at most STAND of the swing.
BISECT_STEPS = 10
PUSH_OUT = 0.10
STAND = 0.10
# Brackets (ns). A setup, hold, recovery or removal gap runs from BRACKET_NS[0] to [1],
# each end moved out by BRACKET_PER_RAMP of the mean ramp of the two edges, and a pulse
# from its own ramp to PULSE_SPAN_NS more. The widest bracket (4.18 ns ramps) is 3.7 ns,
# in steps of 3.6 ps. A limit outside its bracket fails the search.
BRACKET_NS = (-0.4, 0.8)
BRACKET_PER_RAMP = 0.3
PULSE_SPAN_NS = 0.6
# Search windows (doc/library.md, the flip-flop): grid steps by the count of near points
# that predict the limit; a corner may have SEARCH_MISSES windows that miss (11 to 13 seen).
SEARCH_ANCHOR = (1, 1)
SEARCH_WINDOW_STEPS = {1: 256, 2: 128, 3: 32}
SEARCH_MISSES = 24
# A sequence's first ramp starts at LEAD_NS; edges of a preamble (a clock edge that sets a
# state before the measured events) use the fastest slew and PREAMBLE_NS to settle;
# after the last ramp a run settles for SETTLE_NS (plus the load's share, as above).
LEAD_NS = 0.05
PREAMBLE_NS = 0.5
# Each flip-flop run measures again after a clock cycle that stored Q's old level: the clock
# stays high for CYCLE_HIGH_NS in a search (in a table run until Q has settled), then low
# for CYCLE_LOW_NS before the measured edges, while D moves back. Stack nodes that no device
# drives keep the levels that cycle leaves (the master keeper's p5 0.58 V at the capturing
# edge against 1.17 V at DC, typ): WE_DFFRQ_X2's setup with D falling at 18.6 ps then pushes
# clock-to-Q out by 19 % at the DC start's limit. A longer high phase reads setup worse, up
# to at least 10 ns (at 110.7 ps of setup, typ, 9.6 % after 1.5 ns, 10.1 % after 10 ns), and
# a shorter low phase hold (D falling, 516 ps, slow: 10.1 % at 8.9 ps after 1.5 ns, 10.0 %
# after 3 ns).
CYCLE_HIGH_NS = 10.0
CYCLE_LOW_NS = 1.5
# Points of a sequential search run in chunks of this many, whatever the worker count,
# so that the Liberty does not depend on the machine.
SEQ_CHUNK = 2
# A search step decides pass or fail against a reference run made with the same options,
# so it keeps ngspice's default truncation tolerance (trtol 7): half the iterations of
# trtol 0.5 on a flip-flop run (1,100 against 1,934), and still fixed. It stays on gear:
# the trapezoidal rule with a 15 ps step took 19 % less time and moved 6 of 120 limits at
# typ_1p20V_25C by one grid step, up to 3 ps.
SEARCH_OPTIONS = ("noinit klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=7"
                  " itl1=500")
# The flip-flop's run budget per corner (DR6): delay and energy tables, leakage states,
# and the most runs of the 120 constraint searches (seq.search_runs).
SEQ_RUN_BUDGET = 1600

# A flip-flop's timing checks: the typical Liberty's constraint point (1-based) at the
# first constrained and related slews (18.6 ps each), the slews nearest POINT_SLEW_NS.
SPECIFY_CONSTRAINT_POINT = (1, 1)


def loads(name):
    """The output loads (pF) of a cell's tables."""
    if name not in LOADS_PF:
        raise ValueError(f"{name} has no load index in welts.char.grid")
    out = LOADS_PF[name]
    if out[0] != MIN_LOAD_PF or list(out) != sorted(set(out)):
        raise ValueError(f"{name}: loads {out} do not rise from {MIN_LOAD_PF} pF")
    if POINT_LOAD_PF[name] not in out:
        raise ValueError(f"{name}: loads {out} do not hold the point {POINT_LOAD_PF[name]} pF")
    return out


def point(name):
    """(slew index, load index) of a cell's datasheet and specify point."""
    return SLEWS_NS.index(POINT_SLEW_NS), loads(name).index(POINT_LOAD_PF[name])


def ramp_ns(slew_ns):
    """Full-swing time of a straight ramp whose 20-80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def stop_ns(slew_ns, load_pf, drive):
    """End of a run: the edge, its ramp, and the settling time of this load."""
    return T0_NS + ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_PF * load_pf / drive
