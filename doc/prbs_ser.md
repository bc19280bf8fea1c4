# WE_PRBS_SER

WE_PRBS_SER sends a PRBS7 sequence (x^7 + x^6 + 1) on `sout`, one bit per `clk` period, and
marks each 4-bit word on `frame`. It is the routed block of release 0.1, and it is built only
from WELTS cells. The target is 1.25 Gb/s (800 ps a bit) at typ_1p20V_25C.

The sequence is s[n] = s[n-6] XOR s[n-7]. It repeats every 127 bits and holds 64 ones in a
period. `welts/prbs.py` is the model that every bench compares against, cycle for cycle.

## Ports

| port | direction | function |
|---|---|---|
| `clk` | input | bit clock, rising edge active |
| `rst_n` | input | asynchronous reset, active low |
| `sout` | output | serial data, first bit of each word first (through WE_BUF_X8) |
| `frame` | output | high while a word's first bit is on `sout` (through WE_BUF_X8) |

## Bit order and frame

Edge t is the t-th rising edge of `clk` after `rst_n` rises, and cycle t runs from edge t to
edge t + 1. Reset leaves the state s[-1..-6] = 0 and s[-7] = 1. The first word is loaded at
edge 4, so `sout` and `frame` are low in cycles 0 to 3. From then on `sout` carries s[j] in
cycle 4 + j, and `frame` is high in cycles 4, 8, 12 and so on.

| cycle | 0-3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `sout` | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| `frame` | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |

A receiver that takes the word from `frame` therefore sees 1000, 0011, 0000, 1010, ...

## Structure

`rtl/prbs_ser_cells.v` is the netlist that is placed; `rtl/prbs_ser.v` is the behavioural
reference with the same ports and timing. ABC cannot map onto the WELTS cell set (no NAND2 or
NOR2 yet), so the flow takes the structural netlist as it is.

- A 2-bit counter (two flops, two XOR2) counts the word's bits. A MUX2 decodes count 2, and
  five flops register it as the load enable: one for the state muxes and one for each shift
  stage. Every mux select therefore comes straight from a flop, and no decoded enable sits in
  a one-bit path.
- The state holds s[n-1] to s[n-7] in seven flops, each behind a MUX2 that holds it or loads
  it. On a load the state moves four bits on. Each new bit is one XOR2 of two state bits,
  because s[n+3] needs s[n-3] and s[n-4] at most.
- Every WE_DFFRQ_X2 resets to 0, and the all-zero state locks the sequence up. The seventh
  state bit is therefore stored inverted (one WE_INV_X4 reads it, one writes it), and reset
  leaves the legal state 0000001.
- A 4-bit shift register (MUX2 and flop per stage) loads the new word and shifts it out
  towards `sout`, with 0 shifted in from WE_TIEHL's LO. A flop on the state's load enable
  gives `frame`, in step with the word's first bit.
- WE_TIEHL gives both constants: HI toggles the counter's low bit through its XOR2, and LO
  feeds the decode mux and the last shift stage.

| cell | in `rtl/prbs_ser_cells.v` | added by the flow | in the routed block |
|---|---|---|---|
| WE_DFFRQ_X2 | 19 | | 19 |
| WE_MUX2_X2 | 12 | | 12 |
| WE_XOR2_X2 | 6 | | 6 |
| WE_INV_X4 | 2 | | 2 |
| WE_BUF_X8 | 2 | 4 (clock tree) | 6 |
| WE_TIEHL | 1 | | 1 |
| WE_TAP | | 40 (tap and end cap) | 40 |
| WE_FILL1 | | 24 | 24 |
| WE_FILL2 | | 30 | 30 |
| WE_FILL4 | | 152 | 152 |
| total | 42 | 250 | 292 |

## Timing constraints

`flow/prbs_ser/constraint.sdc` holds one clock of 800 ps with 25 ps of uncertainty. A mux's
A1 input is only taken on a load edge, every fourth clock, and the enable that selects it is
registered. So the paths from the state through the XOR2s into the muxes' A1 pins have four
bit periods, set as a multicycle path (4 for setup, 3 for hold) through those pins. `rst_n` is
released a quarter bit before a rising edge, as the benches do it (input delay 600 ps).

## Static timing

`make spef` extracts the routed block with OpenRCX, one SPEF a corner, with the kit's rule
sets `ihp-sg13g2.nom.magic.rules` at typ, `ihp-sg13g2.max.magic.rules` at slow and
`ihp-sg13g2.min.magic.rules` at fast. The kit's
other set, `IHP_rcx_patterns.rules`, gives 35 to 58 % less capacitance on this block's nets.
`make sta` then runs OpenSTA at each corner (`flow/prbs_ser/sta.tcl`, driven by
`python -m welts.sta`) with the corner's Liberty, the final netlist, the SDC with propagated
clocks and the SPEF. It reports the worst setup and hold slack at 800 ps with their paths, and
finds the shortest period with no negative setup or recovery slack by bisection in the same
session (20 steps between 100 and 3,200 ps). Because of the four-bit multicycle paths, the
shortest period is not the target period less the slack. The SDC takes the period from
`clk_period` (0.800 ns unless set), and `rst_n`'s input delay stays at 0.75 of it. The figures
go to `build/block/sta_CORNER.txt`, where the rate bench reads `sta_max_gbps`. Hold does not
scale with the period, so it is given at 800 ps only.

| corner | sta_max_gbps | shortest period | setup slack at 800 ps | hold slack at 800 ps |
|---|---|---|---|---|
| typ_1p20V_25C | 1.705 | 586.4 ps | 213.6 ps | 235.7 ps (`le_state_reg` to `frame_reg`) |
| slow_1p08V_125C | 1.082 | 924.2 ps | -124.2 ps | 119.2 ps (`rst_n` removal at `st3_reg`) |
| fast_1p32V_m40C | 2.615 | 382.3 ps | 272.7 ps | 145.3 ps (`le_state_reg` to `frame_reg`) |

These are the figures of `make sta` in `.ci/run` of commit 132e33f. The Liberty's 50 ps slew
row (`doc/library.md`) moved them by at most 0.7 ps from the runs before it (1.703, 1.082 and
2.616 Gb/s), and the path details and the hand sum below are from those runs.

At every corner the limiting path is the one-bit path from the word counter through one XOR2
and the decode MUX2 into the load-enable flops (`cnt0_reg` to `le_sh0_reg`). The slow corner
falls 0.168 Gb/s short of the target. That is a stretch row, printed and never pending. Hold is
met at every corner, with the least margin at slow. At fast the worst hold path has 145.1 ps (clock 87.8 ps at launch and 88.7 ps at capture,
CLK->Q 156.7 ps, 25 ps of uncertainty), and the worst setup-side check at 800 ps is `rst_n`'s
recovery at `st5_reg`. A sum
of the typical path by hand, each delay read from the typical Liberty at the slews and net loads
that STA reports, gives 588.2 ps against STA's 587.1 ps (the hand sum takes each net's whole
capacitance, where STA takes an effective one behind the wire resistance).

## Gate-level run

`make prbs-gate` simulates the final netlist `build/block/6_final.v` in Icarus with the cells'
Verilog and an SDF at typ_1p20V_25C. OpenSTA writes the SDF (`flow/prbs_ser/sdf.tcl`) from the
typical Liberty, the SDC with propagated clocks and the typical SPEF, with `write_sdf
-include_typ`, because Icarus silently drops an empty typical value. The bench is the one of the
RTL run, built with `-gspecify -ginterconnect`, and both outputs are compared cycle for cycle
with `welts/prbs.py`. At 800 ps `sout` follows `clk` by about 0.38 ns (clock tree 0.13 ns,
CLK->Q 0.175 ns, WE_BUF_X8 0.07 ns). The same netlist at 200 ps must miscompare, since a pass
there would mean the delays were not applied. The bench also measures `sh0_reg`'s CLK->Q at the
flop's own pins, which must equal the SDF's IOPATH within 1 ps. Icarus does not check setup and
hold, and the only SDF messages allowed are TIMINGCHECK and "Chosen value not defined" on the
VOLTAGE and TEMPERATURE header lines (`welts/sdf.py`). OpenSTA writes RESET_B->Q as 0 unless
`sta_preset_clear_arcs_enabled` is set, so `sdf.tcl` sets it.

## Rate bench

`signoff/prbs.toml` judges the block on the netlist that signoff extracts from its GDS, with LVS
against the final netlist written as SPICE over the cells' CDL (`make schematic`,
`welts/schematic.py`). Taps and fill hold no device, so that netlist leaves them out. The rate
bench (`welts/rate.py` with `benches/rate.sp`) runs the extracted block in ngspice once at each
corner, with one thread and the step chosen below. The clock is a straight 50 ps ramp at the
corner's VDD. `rst_n` is released a quarter bit before a rising edge, as in the Icarus bench,
and `sout` and `frame` each drive 50 fF, the SDC's `set_load`. Both outputs are sampled at
VDD/2, 1/16 of a bit before each rising edge, and the capture is compared with `welts.prbs`.
Mismatches of either output count in `rate.errors`. Typ runs at the 1.25 Gb/s target over 135
bits (one period and 8 bits), fast at the target over 32 bits, and slow at 0.95 x its STA rate
over 32 bits, which makes it a second check of that figure.

### Step size

Between clock edges the block is quiet, and ngspice takes nearly every step at tmax. So tmax
sets the work per simulated ns, and it also sets how exactly the edges are placed.
`python -m welts.rate_study` runs the bench at a list of steps on signoff's decks and netlists
and compares each run with a reference at tmax 1 ps, gear and reltol 1e-4. For every bit it
compares the captured `sout` and `frame`, and the time at which each crosses VDD/2. It also
reports the sampling margin, the least time from a crossing to the sample after it (setup) and
from the sample before it (hold).

We aimed for every crossing within 1 ps of the reference, under 0.4 % of the reference's least
sampling margin at any corner (298 ps, hold at fast). The step that release 0.1 was signed off
with, gear at 10 ps, does not reach that. Its crossings lie 1.9 to 6.3 ps late, so a setting is
also taken if every bit equals the reference's and no crossing lies further off than with gear
at 10 ps, at every corner. Such a step makes the bench more exact than it was, never less.

All runs below captured every bit as the reference did, and every crossing came late, never
early. The reference at 2 ps lies within 0.27 ps of the one at 1 ps. At 10 and 15 ps the
trapezoidal rule places the edges two to four times closer than gear at the same tmax. Raising
reltol to 2e-3 or 5e-3 with gear at 10 ps changes the largest shift by 0.02 ps at most (single
crossings by up to 0.55 ps, at fast) and saves no time, because tmax holds the step. Slow and
fast run 32 bits in sign-off, so their columns are whole runs. Core-s is the CPU time of
`welts.rate` and its ngspice, wall time in parentheses.

| tmax (ps) | method | reltol | bits differing | shift at typ (ps) | shift at slow (ps) | shift at fast (ps) | core-s (wall) at typ | core-s (wall) at slow | core-s (wall) at fast | agrees |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | gear | 0.0001 | 0 | 0.00 | 0.00 | 0.00 | 881 (1244) | 1075 (1487) | 814 (865) | 1 ps |
| 2 | gear | 0.0001 | 0 | 0.14 | 0.06 | 0.27 | 490 (544) | 555 (667) | 468 (537) | 1 ps |
| 10 | gear | 0.001 | 0 | 4.19 | 1.92 | 6.27 | 138 (184) | 139 (143) | 121 (121) | release |
| 15 | gear | 0.001 | 0 | 8.35 | 4.34 | 9.83 | 105 (105) | 121 (121) | 110 (110) | no |
| 20 | gear | 0.001 | 0 | 12.42 | 7.74 | 11.55 | 90 (90) | 86 (86) | 98 (99) | no |
| 25 | gear | 0.001 | 0 | 15.50 | 14.42 | 10.17 | 77 (77) | 86 (87) | 99 (99) | no |
| 10 | trap | 0.001 | 0 | 1.14 | 0.54 | 2.04 | 118 (118) | 131 (131) | 116 (116) | release |
| 15 | trap | 0.001 | 0 | 2.65 | 1.38 | 5.05 | 100 (101) | 124 (124) | 102 (103) | release |
| 20 | trap | 0.001 | 0 | 4.99 | 2.37 | 8.27 | 69 (70) | 79 (79) | 83 (84) | no |
| 25 | trap | 0.001 | 0 | 7.94 | 4.23 | 14.40 | 75 (75) | 75 (75) | 75 (75) | no |
| 10 | gear | 0.002 | 0 | 4.18 | 1.92 | 6.27 | 132 (133) | 139 (139) | 133 (134) | release |
| 10 | gear | 0.005 | 0 | 4.17 | 1.92 | 6.26 | 134 (134) | 146 (146) | 118 (118) | release |

| corner | setup (reference) | hold (reference) | least setup | least hold |
|---|---|---|---|---|
| typ_1p20V_25C | 365.4 ps | 420.0 ps | 350.1 ps | 420.0 ps |
| slow_1p08V_125C | 303.0 ps | 643.6 ps | 288.5 ps | 643.6 ps |
| fast_1p32V_m40C | 492.7 ps | 298.3 ps | 478.3 ps | 298.3 ps |

Typ over its whole 135 bits, at the steps that pass above, and trap at 20 ps:

| tmax (ps) | method | reltol | bits differing | shift at typ (ps) | core-s (wall) at typ | agrees |
|---|---|---|---|---|---|---|
| 1 | gear | 0.0001 | 0 | 0.00 | 2852 (2872) | 1 ps |
| 10 | gear | 0.001 | 0 | 4.20 | 388 (389) | release |
| 10 | trap | 0.001 | 0 | 1.14 | 395 (396) | release |
| 15 | trap | 0.001 | 0 | 2.68 | 318 (318) | release |
| 20 | trap | 0.001 | 0 | 4.99 | 274 (274) | no |

Over these 135 bits the reference's margins at typ are 364.8 ps (setup) and 419.9 ps (hold).

The bench runs the trapezoidal rule at tmax 15 ps. At every corner it lies closer to the
reference than gear at 10 ps, by 1.5 ps at typ, 0.5 ps at slow and 1.2 ps at fast. At typ it
takes 18 % less CPU time over the whole run. The same two steps once more, started together on
cores 5 and 6 through `welts.rate_study.run`, took 433 and 306 core-s (29 % less). Trap at 10 ps
is the most exact, but over typ's whole run it is no quicker than gear at 10 ps. Trap at 20 ps
would save another 14 %, but it lies further off than gear at 10 ps at typ and at fast. No step
above 2 ps reaches 1 ps at every corner.

The decks came from `signoff run signoff/prbs.toml --only spec --out build/signoff/prbs_spec10`,
and the tables from `python -m welts.rate_study --runs build/signoff/prbs_spec10/spec/rate
--bits 32 --jobs 3` and, for typ's whole run, the same without `--bits`, with `--corner
typ_1p20V_25C` and a `--setting` for each row. Each ran under `taskset -c 5,6,7` on the shared
8-core machine, with other jobs on the same cores at times, so the times vary by up to 20 % from
run to run.

## Floorplan and flow

The flow is OpenROAD-flow-scripts on the project's platform. `make block` assembles it in
`build/platform/` from `flow/platform/`, links to the kit's technology LEF, `sg13g2.lyt`,
`sg13g2.lyp` and `sg13g2.map`, and the cells, Liberty (typ_1p20V_25C) and site LEF just built.
The tap distance (18 um) and the track pitches (0.48 um across, 0.42 um up, Metal1 to Metal5)
come from `welts/template.py`.

| item | value |
|---|---|
| die | 63.36 x 70.56 um |
| core | 53.76 x 60.48 um, 12 rows of 112 sites (3,251 um2) |
| cells without fill | 1,577 um2, utilisation 48.5 % |
| power | Metal1 rails on every row, Metal4 and Metal5 stripes 1.84 um wide, pins on Metal5 (Metal2 stays free for the pins' vertical access) |
| signal routing | Metal2 to Metal5, pins on Metal2 and Metal3 |
| seed | `OR_SEED = 1` |

The flow was written for synthesised netlists, and several of its steps would remove or add
buffers around a netlist that is placed as written. `flow/prbs_ser/config.mk` turns them off:
timing-driven placement (it removes the output buffers first), port buffering, the tie-fanout
repair (it would give each constant load its own WE_TIEHL), and the timing repairs after
clock tree synthesis and global routing. Antenna repair is off as well, because the library
has no antenna diode. Sizing has nothing to swap, since each cell has one drive. After the
flow, `python -m welts.block` checks that every instance of the structural netlist is in the
final netlist with its own master, and that the only cells added are clock buffers and
physical cells. It prints the counts above and the utilisation. ORFS's `report_design_area`
gives the same area (1,577 um2, 49 %).

## Results

From `.ci/run` on a clean clone of commit 96b5f67 (8 cores), and `make prbs-rtl` and
`make prbs-cells` on commit ee35b7b (the same RTL and netlist).

| run | result |
|---|---|
| `make prbs-rtl` (Icarus, RTL) | 262 bits, 0 `sout` and 0 `frame` mismatches |
| `make prbs-cells` (Icarus, structural netlist on the cells' Verilog, zero delay) | 262 bits, 0 `sout` and 0 `frame` mismatches |
| `make block` (the whole flow and `welts.block`) | 44 s; every structural cell kept |
| detailed router | 0 violations |
| signoff `routed` | every row cell used as now drawn, KLayout DRC clean, LVS 768 devices match |
| `make prbs-gate`, 1 x (800 ps) | 262 bits, 0 `sout` and 0 `frame` mismatches |
| `make prbs-gate`, 4 x (200 ps) | 107 `sout` and 130 `frame` mismatches (must miscompare) |
| `sh0_reg` CLK->Q in the gate-level run | rise 0.175 ns, fall 0.188 ns, 66 of each, 0.000 ps from the SDF |

The rate bench and STA in `.ci/run` on a clean clone of commit 96b5f67 (8 cores), signoff's
`spec` in `signoff run signoff/prbs.toml` (SIGNOFF PASS):

| corner | rate | bits | errors | sta_max_gbps | simulated | wall time |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.25 Gb/s | 135 | 0 | 1.703 | 113.6 ns | 334 s |
| slow_1p08V_125C | 1.028 Gb/s (0.95 x 1.082) | 32 | 0 | 1.082 (stretch row, 0.168 short of 1.25) | 37.9 ns | 94 s |
| fast_1p32V_m40C | 1.25 Gb/s | 32 | 0 | none (no fast Liberty) | 31.2 ns | 89 s |

The three corners ran side by side, so the `prbs` step took 340 s. The XOR-feedback fault
(`tests/faults/xor_feedback_cut.patch`) was caught by `make prbs-cells` in signoff's `faults`.
