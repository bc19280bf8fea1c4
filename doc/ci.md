# CI budget

`.ci/run` installs what it needs, runs `make test`, then the targets of `make` one by one, and
prints each step's wall time. The whole run must stay under 60 minutes on 8 cores and on 2, and
release 0.1's rows are 19 and 35 minutes (WELTS architecture, section 10). A 2-core run goes
under `taskset -c 0,1`, so `nproc` gives 2, and the characteriser's pool, make's pool and
signoff's jobs all follow it. On 2 cores the characterisation kept both cores busy, so the cuts
below take work away from each run or take runs away; none drops a cell, a corner, a kit cell
or a check.

## Where the time went

Measured on this machine before the cuts, on the characteriser of commit 682b2a0 with the
lines that print each part's core-seconds (`welts.char` prints them now). The 8-core run had the
machine to itself. The 2-core run had the tolerance studies below on the other six cores.

| lib step part | runs (three corners) | 8 cores | 2 cores | core-s, 2 cores |
|---|---|---|---|---|
| our tables | 6,576 transient, 99 operating points | 307 s | 841 s | 1,680 |
| the flip-flop's searches | 2,563 | 255 s | 597 s | 1,156 |
| the kit reference's tables | 6,576 transient, 90 operating points | 304 s | 1,123 s | 2,226 |
| lib step | | 865 s (6,282 core-s) | 2,562 s | 5,062 |

One chunk of each kind, `python -m welts.char.profile` on the same characteriser at
typ_1p20V_25C, tables at 96.6 ps alone (a chunk was one slew row then), core-seconds, the least
of three runs on an idle machine. Start-up is ngspice reading the models and the netlist; an
operating point comes before each transient run:

| chunk | cell | runs | start-up | operating points | transient | whole | time steps | rejected |
|---|---|---|---|---|---|---|---|---|
| table | WE_XOR2_X2 | 11 | 0.20 | 0.05 | 1.61 | 1.96 | 5,996 | 485 |
| kit table | sg13g2_xor2_1 | 11 | 0.24 | 0.04 | 1.32 | 1.58 | 5,823 | 494 |
| flip-flop table | WE_DFFRQ_X2 | 8 | 0.23 | 0.16 | 3.20 | 3.62 | 5,170 | 499 |
| search | WE_DFFRQ_X2 | 3 | 0.23 | 0.03 | 0.97 | 1.24 | 1,177 | 254 |
| operating points | WE_DFFRQ_X2 | 12 | 0.93 | 0.20 | 0.00 | 1.11 | - | - |

The transient dominates, and within it the time steps: 10 ps apart wherever the waveforms are
quiet (tmax), and 1 to 3 ps apart through each edge, where trtol 0.5 and reltol 1e-4 hold the
step. At large loads most steps came after the output had settled, in a tail long enough for
WE_XOR2_X2 at slow. A model load costs 0.2 s, a tenth of a one-row chunk.

The test step, `pytest --durations` of commit 682b2a0 on 8 cores (245 s in all, 1,104 core-s):

| test | 8 cores |
|---|---|
| midpoints of every cell at typ, fast | 65.7 s, 62.3 s |
| the pool on one worker or three (WE_INV_X4's whole plan twice) | 21.4 s |
| make cells, make cells extract in a copy | 15.6 s, 10.5 s |
| the forms decks, MUX2 and XOR2 | 10.9 s, 10.5 s |
| the datasheets' kit Liberty (setup) | 7.7 s |
| the flip-flops' second simulation | 7.3 s, 5.7 s |
| tmax 10 ps against 1 ps, WE_INV_X4 rise and fall | 4.0 s, 3.6 s |
| the other 552 tests | 30 s |

## The simulator's settings

`python -m welts.char.tolerance` runs one arc of every family (WE_INV_X4 A, WE_MUX2_X2 S,
WE_XOR2_X2 B, WE_BUF_X8 A, WE_DFFRQ_X2 CLK) at a setting and at the reference, tmax 1 ps with
gear and the tight options, and prints the worst delay and slew against it (DR6's bar is
0.5 ps). The runs below took every side state of each arc, both edges and every load, at all
eight slew rows and all three corners, with runs that stop once settled (next section); the
cost is the Newton iterations of two chunks of each arc on three slew rows at typ, over those
of the setting before (gear at 10 ps with runs to the stop time), from ngspice's `rusage`.

| setting | worst delay (ps) | worst slew (ps) | worst energy (fJ) | Newton iterations | taken |
|---|---|---|---|---|---|
| gear, 10 ps | 0.23 | 0.44 | 0.20 | 0.74 | |
| gear, 15 ps | 0.29 | 0.72 | 0.20 | | no |
| gear, 20 ps | 0.32 | 0.82 | 0.22 | 0.64 | no |
| trapezoidal, 10 ps | 0.12 | 0.36 | 0.02 | 0.71 | yes |
| trapezoidal, 12 ps (WE_INV_X4 alone) | 0.15 | 0.44 | 0.02 | 0.68 | no, 0.06 ps of margin |
| trapezoidal, 13 ps (WE_INV_X4 alone) | 0.16 | 0.58 | 0.02 | | no |
| trapezoidal, 15 ps | 0.18 | 0.64 | 0.02 | 0.64 | no |
| trapezoidal, 20 ps | 0.25 | 0.74 | 0.02 | 0.61 | no |
| trapezoidal, 20 ps, trtol 0.25 (WE_INV_X4, WE_XOR2_X2, 19 of the 24 rows and corners) | 0.16 | 0.66 | 0.02 | 0.61 | no |
| trapezoidal, 30 ps, trtol 0.2 (WE_INV_X4, WE_XOR2_X2, 19 of the 24 rows and corners) | 0.21 | 0.85 | 0.03 | 0.58 | no |

A coarser step always failed first on WE_INV_X4's slew at large loads. reltol 1e-3 (gear,
10 ps, WE_XOR2_X2 at 96.6 ps, typ) put a slew 0.60 ps off; with the trapezoidal rule at 10 ps,
reltol 3e-4 or 1e-3, chgtol 1e-16 or 1e-15 and trtol 1 each saved 2 to 7 % of the iterations,
and vntol 1e-6 and abstol 1e-12 nothing seen within the noise, so none was taken. The
trapezoidal rule at 10 ps is taken: 4 % fewer iterations, and energies ten times closer to the
reference. `tests/test_char_sim.py` holds it to 0.5 ps on the 96.6 ps row of each family at
typ. The flip-flop's searches stay on gear: at 15 ps the trapezoidal rule took 19 % less time
at typ but moved 6 of 120 limits by one grid step, up to 3 ps, so its Liberty would have moved.

The rate bench's step is studied apart (`doc/prbs_ser.md`, step size): the trapezoidal rule at
15 ps places every edge closer to a 1 ps run than gear at 10 ps did, with every bit the same,
and takes 18 % less time at typ.

## Cuts

Each cut was measured before it was taken (the run named in its row).

| cut | change | saving | accuracy |
|---|---|---|---|
| runs that stop once settled | a delay table's run ends once its output is within 0.01 % of the rail, the last ramp has been over for 0.3 ns and the supply's current is within 0.3 uA of the final state's leakage (`doc/library.md`, run length) | 26 % of the Newton iterations (the cost column above) | energy within 0.23 fJ of runs 2.5 times as long; the runs to the old stop time read up to 12 fJ low (D5) |
| the trapezoidal rule | `grid.OPTIONS` | 4 % of the iterations | the table above |
| four slew rows a chunk | `grid.ROWS_A_CHUNK`: 228 table tasks of ours and 1,140 model loads fewer at three corners | start-up, 0.2 s a chunk | none: each run stands alone |
| six loads out | WE_MUX2_X2's 300 fF, WE_DFFRQ_X2's 150 and 300 fF, WE_BUF_X8's 15, 720 and 1440 fF, and the kit cells' with them (`doc/library.md`, fewer loads) | 720 table runs at three corners (6 % of ours and the kit's), and 384 midpoint runs a corner of the tests | every new midpoint within 0.78 of its limit at every corner, ours and the kit cell's |
| the kit reference beside the searches | on more than two cores, at a lower priority, where the searches' last passes leave workers idle | on 8 cores | none |
| the rate bench's step | trapezoidal at 15 ps (`doc/prbs_ser.md`) | 18 % of typ's time, the prbs step's long pole | closer to 1 ps than before |
| signoff side by side | `.ci/run` runs prbs, welts and kitref at once, the last two niced | the idle core while the rate bench's typ runs alone | none |
| tests | two pytest workers; the pool test on two slew rows; one copy for make cells extract; the step test over every family in one pool and one side state | see the runs | every check kept; DR6's test now covers every family |
| search runs that stop once failed | each part of a step's run ends as soon as it has failed for certain (`seq.failed`, `doc/library.md`); every reference in the first pass; removal from DC alone | the searches on 2 cores, 3,986 against 4,642 core-seconds (0e2cd40 against e375c0e) | 4 of the 360 limits at three corners moved by one grid step, where a step lay within the simulator's noise of its criterion |

Measured and left out: eight slew rows a chunk, whose bigger tasks left more of the 8-core
pool idle at its end (our tables took 290 s against 243 s with four, both runs beside the rate
bench's study on three cores); narrower search windows (half as wide, a replay of the committed
limits through `seq.constraints` missed more than the 24 windows a corner allows at typ and
slow); and a table run whose opposite edge follows once the first has settled. ngspice 45 can
pause a run there and `alter` the input's ramp, but it sets no breakpoint at a ramp moved that
way, and on an RC deck it stepped over the ramp's end.

The start state's share was measured on scratch runs of commit 93c815c: `seq.constraints` at
three corners on six workers, with one thing changed, and its limits set against the committed
Liberty. The committed searches took 1,785 core-seconds there.

| change | cost | limits moved | why it is left out |
|---|---|---|---|
| every search from DC alone | 669 core-s | 169 of 324, every type but removal (setup with D falling 47 of 48, setup with D rising 1, hold 92 of 96, recovery 23, pulse widths 6 of 36) | the cycle moves a limit of every type that still runs it, so none can drop it |
| the high phase replaced by a DC start with the clock high, in a second copy of the cell in the same deck | a step's run 0.65 s against 0.9 s (scratch decks, typ) | recovery at 18.6 ps on both pins, typ, -82 ps: clock-to-Q 161.0 ps against 163.6 ps after the 10 ns cycle | it reads recovery less than the cycle, so a figure would become optimistic |
| the searches' tmax 100 ps, trtol 7 | 1,163 core-s | 40 of 288, each by a grid step | at those points 12 limits fell a step below a 1 ps run's, where the committed ones equal it |
| tmax 100 ps, trtol 1 | 1,727 core-s | 16 of 288 and 2 of 36 pulse widths, each by a step | no saving (13 of the 16 equal the 1 ps run's, 1 falls a step below it) |

The 1 ps run is `grid.REFERENCE_OPTIONS` at 1 ps, stepped at the two grid points about each moved
limit and one below, against its own reference at the bracket's far end. At the 47 points that
one setting or the other moved, 10 committed limits lie a grid step below that run's (listed
miss, `tests/test_char_sim.py`). With trtol 7 the 10 ps tmax also holds the step through slow
edges, so a longer one coarsens them, and with trtol 1 the edges take the steps that the quiet
high phase gives back.

The wait before a table run's opposite edge was measured on every table run of the
combinational cells at three corners: the steps after the output has settled within 0.01 % of
its rail are 18 to 36 % of each cell's steps (WE_INV_X4, WE_MUX2_X2, WE_BUF_X8 and their kit
cells) and 7 to 22 % of WE_XOR2_X2's and sg13g2_xor2_1's. The flip-flops' CLK->Q and clear
runs spend 11 to 12 % there at typ. WE_XOR2_X2's output is not within 0.01 % even at the end of
the wait (0.03 % at typ, 0.2 % at slow), so a wait set per cell and corner would have no
settled state to stop at for it. It was not built.

## Runs

`.ci/run` on a clean clone with nothing else running, wall time per step. Commit 682b2a0 is
before the cuts above, f7e9e6d after them (with the unit tests still first), and e375c0e after
the start state (`doc/library.md`), where each run measures again after the edges that use puts
before it. The runs before da1d2b8 were made on earlier machines of this kind, and da1d2b8's on
the present one, which does the work of 0e2cd40's in about half the core-seconds: `make lib` on
8 cores took 600 s and 4,760 core-seconds here at 93c815c, against 1,247 s and 9,899
core-seconds at 0e2cd40 on the machine of the two runs before, and both gave the committed
Liberty to every digit. The characteriser is the same from 0e2cd40 on.

| step | 682b2a0, 8 cores | f7e9e6d, 8 cores | e375c0e, 8 cores | b7d1d7a, 8 cores, present machine |
|---|---|---|---|---|
| install | 23 s | 37 s | 35 s | 21 s, with cells and extract |
| test | 194 s | 131 s | 418 s, beside the sign-offs | 152 s, beside the sign-offs |
| lib | 522 s | 566 s | 1,956 s | 596 s (4,722 core-s) |
| views | 5 s | 11 s | 11 s | 4 s |
| block, timing | 40 s | 64 s | 76 s | 32 s |
| sign-offs (welts, prbs, kitref) | 363 s, one after another | 346 s, side by side | 417 s, side by side with the test | 69 s, 139 s, 49 s, side by side with the test |
| in all | 19 min 8 s | 19 min 17 s | 41 min 53 s | 13 min 25 s |

On 2 cores (`taskset -c 0,1`) the start state took the run past its 60 minute limit on the
earlier machine, and the searches were cut to stop once failed (`doc/library.md`, the
flip-flop). e375c0e's clone lay under /tmp, where signoff finds no lock to compare, and the
later ones under /work beside the lock.

| step | e375c0e, 2 cores | 0e2cd40, 2 cores | da1d2b8, 2 cores, present machine |
|---|---|---|---|
| install, cells, extract | 42 s | 41 s | 24 s |
| lib | 5,230 s | 5,171 s | 2,468 s (4,906 core-s) |
| our tables | 1,236 s, 2,470 core-s | 1,313 s, 2,621 core-s | 680 s, 1,358 core-s |
| the flip-flop's searches | 2,361 s, 4,642 core-s | 2,024 s, 3,986 core-s | 952 s, 1,880 core-s |
| the kit reference, after them | 1,630 s, 3,255 core-s | 1,832 s, 3,658 core-s | 835 s, 1,668 core-s |
| views, block, timing | 66 s | 79 s | 35 s |
| test, beside the sign-offs | 1,396 s | 1,711 s | 669 s (662 passed, 2 listed misses) |
| sign-offs: prbs, welts, kitref | 543 s, 726 s, 499 s | 616 s, 910 s, 616 s | 222 s, 340 s, 262 s |
| in all | 112 min 14 s | 116 min 43 s | 53 min 17 s |

On the present machine the 2-core run ends within 60 minutes, with every sign-off passing. The
margin is the machine's. The same work took 116 min 43 s on the earlier one, and no cut since
0e2cd40 has changed it (those measured since were left out, above). So a 2-core machine as fast
as the earlier one would still be past the limit, and every run is past release 0.1's 35 minute
row (`plan:budget:two_cores`). The lib step is 77 % of the run, and within it our tables and
the kit's take 61 % and the searches 39 %. On 8 cores the present machine also keeps the 19
minute row, while the lib step stays past its 4 minute row (`plan:budget:eight_cores`).
