"""Every number of the characterisation (architecture section 5); one place for each.

Indices follow the kit's Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, lu_table_template
TIMING_DELAY_7x7ds1), so WELTS tables cover the kit's range and the datasheet can set a
cell beside its kit cell at one point. Times are in ns, capacitances in pF, as in the
kit's Liberty units.
"""

# Input slews (20-80 %, ns): the kit's index_1 for every cell.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Output loads (pF): the kit's index_2 is 0.001 pF, then six loads that scale with drive
# (sg13g2_inv_1: 0.0234 ... 0.3; sg13g2_inv_4: 0.0936 ... 1.2).
MIN_LOAD_PF = 0.001
LOADS_PF_PER_DRIVE = (0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Thresholds as the kit's: delay at 50 %, slew from 20 % to 80 % of the swing, and an
# input ramp whose 20-80 % time is the slew (a straight ramp: full swing = slew / 0.6).
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Transient set-up. TMAX_NS is shown by tests/test_char_sim.py to agree with 1 ps within
# 0.5 ps on one arc (DR6). The edge starts after T0_NS; the run stops when the output has
# had SETTLE_NS plus SETTLE_NS_PER_PF for each pF per unit of drive, and the measure fails
# if the output is then not within SETTLED of its rail.
TMAX_NS = 0.010
T0_NS = 0.05
SETTLE_NS = 0.5
# 40 ns per pF and unit of drive: WE_XOR2_X2 (drive 2) raises X through two sg13_lv_pmos
# in series and needs about 16.5 ns/pF to settle at slow_1p08V_125C, 33 ns per pF and unit
# of drive; 25 was too short (10.0 ns needed at 600 fF against 8.08 ns given).
SETTLE_NS_PER_PF = 40.0
SETTLED = 0.01
# Fixed options, so that two runs give the same Liberty (rebuilt: 1 % or 0.5 ps). trtol 0.5
# (ngspice's default is 7) keeps the truncation error of a 10 ps step under 0.5 ps in
# slew as well as in delay; with the default, slews were up to 0.8 ps off a 1 ps run.
OPTIONS = "noinit klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=0.5"

# Points of an arc run in chunks of one slew row: each chunk is one ngspice process that
# loads the models once and runs seven loads in a .control loop.
CHUNK = len(LOADS_PF_PER_DRIVE) + 1

# Run budget per cell and corner (DR6): the architecture's CI budget holds about 1,000
# runs a corner for the cells other than the flip-flop.
RUN_BUDGET = 1000

# --- the flip-flop (architecture section 5) ------------------------------------------
# Constraint tables are 4 x 4 (constrained pin's slew x related pin's slew), pulse widths
# 4 x 1, on the kit's index (lu_table_template CONSTRAINT_4x4 of the kit's Liberty).
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
# Constraints are taken at the lightest load, the first of the delay tables' loads.
CONSTRAINT_LOAD_PF = MIN_LOAD_PF
# Bisection: a fixed count of steps (DR6), never a time. The criterion: Q crosses 50 %
# towards its new level no later than the reference clock-to-Q (the same run with the
# edges far apart) plus PUSH_OUT of it, and has settled there at the end of the run.
# An output that must stand (removal) may move by at most STAND of the swing.
BISECT_STEPS = 10
PUSH_OUT = 0.10
STAND = 0.10
# Brackets (ns): a setup, hold, recovery or removal gap from BRACKET_NS[0] to [1], each
# end moved out by BRACKET_PER_RAMP of the mean ramp of the two edges; a pulse from its
# own ramp to PULSE_SPAN_NS more. With 10 steps the largest bracket (4.18 ns ramps,
# 3.3 ns wide) resolves 3.2 ps. A limit outside its bracket fails the search.
BRACKET_NS = (-0.4, 0.8)
BRACKET_PER_RAMP = 0.3
PULSE_SPAN_NS = 0.6
# A sequence's first ramp starts at LEAD_NS; edges of a preamble (a clock edge that sets a
# state before the measured events) use the fastest slew and PREAMBLE_NS to settle;
# after the last ramp a run settles for SETTLE_NS (plus the load's share, as above).
LEAD_NS = 0.05
PREAMBLE_NS = 0.5
# Points of a sequential search run in chunks of this many, whatever the worker count,
# so that the Liberty does not depend on the machine.
SEQ_CHUNK = 6
# A search step decides pass or fail against a reference run made with the same options,
# so it keeps ngspice's default truncation tolerance (trtol 7): half the iterations of
# OPTIONS' trtol 0.5 on a flip-flop run (1,100 against 1,934), and still fixed.
SEARCH_OPTIONS = OPTIONS.replace("trtol=0.5", "trtol=7")
# The flip-flop's run budget per corner (DR6): delay and energy tables, leakage states,
# and for each of the 120 constraint searches one reference run and BISECT_STEPS steps.
SEQ_RUN_BUDGET = 1600

# The datasheet's common point: between grid points of WELTS and of the kit, so that
# both sides are interpolated. 100 ps of input slew, 50 fF of load.
DATASHEET_SLEW_NS = 0.100
DATASHEET_LOAD_PF = 0.050

# The Verilog specify delays: the typical Liberty's grid point (1-based) at the second
# slew (96.6 ps) and the second load (drive x 23.4 fF).
SPECIFY_POINT = (2, 2)
# A flip-flop's timing checks: the typical Liberty's constraint point (1-based) at the
# first constrained and related slews (18.6 ps each), the slews nearest SPECIFY_POINT's.
SPECIFY_CONSTRAINT_POINT = (1, 1)


def loads(drive):
    """The seven output loads (pF) of a cell of this drive."""
    if drive < 1:
        raise ValueError(f"a cell with an output has a drive of 1 or more, not {drive}")
    return (MIN_LOAD_PF,) + tuple(round(drive * c, 6) for c in LOADS_PF_PER_DRIVE)


def ramp_ns(slew_ns):
    """Full-swing time of a straight ramp whose 20-80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def stop_ns(slew_ns, load_pf, drive):
    """End of a run: the edge, its ramp, and the settling time of this load."""
    return T0_NS + ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_PF * load_pf / drive
