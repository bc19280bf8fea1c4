# CI budget

`.ci/run` installs what it needs, runs `make test`, then the targets of `make` one by one,
and prints each step's wall time. The whole run must stay under 60 minutes on 8 cores and on
2 (WELTS architecture, section 10, with its rows for the whole of release 0.1).

Each run below started from a clean clone under `env -i` with an empty HOME. The 2-core runs
ran under `taskset -c 0,1`, so `nproc` gave 2, and characterisation, the rate bench's corners
and make's pool all follow `nproc`. During every 2-core run other jobs were busy on the
remaining six cores. The first pair of runs had the cells at three corners. The second pair
adds the kit reference (`signoff/kitref.toml`, its tables in the lib step), the 50 ps slew row
and the clear over D, and the flip-flop's searches in windows (2,563 runs at three corners
against 3,912, `doc/library.md`).

| step | what runs | 8 cores | 2 cores | 8 cores, kit reference | 2 cores, kit reference | row, 8 cores | row, 2 cores |
|---|---|---|---|---|---|---|---|
| commit | | 50797a2 | e276f18 | 85ba75a | 3ffa64b | | |
| install | venv and pinned packages | 25 s | 24 s | 22 s | 24 s | 1 min | 1 min |
| test | `make test` (pytest, with the Icarus runs and the Liberty midpoints) | 176 s | 415 s | 186 s | 503 s | 2 min | 3 min |
| cells, extract | Magic, `signoff extract` (ours and the kit cells) | 1 s | 1 s | 2 s | 2 s | 1 min | 1 min |
| lib | `welts.char`: our tables, the flip-flop's searches, the kit cells' tables | 366 s (142 + 222) | 1,306 s (596 + 709) | 591 s (211 + 175 + 204) | 2,315 s (890 + 541 + 883) | 6 min | 20 min |
| views | Verilog and datasheets | 6 s | 6 s | 6 s | 5 s | 1 min | 1 min |
| block, timing | the flow, `welts.block`, OpenRCX, OpenSTA, the gate-level run | 48 s | 48 s | 47 s | 45 s | 5 min | 10 min |
| welts | `signoff run signoff/welts.toml` | 40 s | 92 s | 35 s | 96 s | 2 min | 5 min |
| prbs | `signoff run signoff/prbs.toml` (DRC, LVS, rate bench at 3 corners) | 375 s | 354 s | 301 s | 348 s | 8 min | 15 min |
| kitref | `signoff run signoff/kitref.toml` | | | 19 s | 49 s | 2 min | 4 min |
| total | | 17 min 18 s | 37 min 26 s | 20 min 9 s | 56 min 28 s | 28 min | 60 min |

A second 8-core run with the kit reference, of commit 132e33f, took 20 min 13 s: test 234 s,
lib 584 s (196 + 173 + 213), prbs 265 s, kitref 21 s, and the rest as above. Both runs with the
kit reference end under 60 minutes, the 2-core one by 3.5 minutes. Two rows
are outgrown on both machines, the test step (186 and 234 s against 2 min, 503 s against 3 min) and
characterisation (591 s against 6 min, 2,315 s against 20 min). The kit cells' tables take
6,474 runs at three corners, 204 s on 8 cores and 883 s on 2. The 2-core run is of the commit
before sg13g2_xor2_1 gained its 3.5 fF load, 192 transient runs more at three corners (1 % of
the lib step's runs). During its test step and the first part of its lib step, jobs of 6
workers ran on the other six cores.

The windowed searches take 35 % fewer runs, but on 8 cores their wall time hardly moved (175 s
against 222 s), because their last passes hold too few runs to fill the pool. On 2 cores they
took 541 s against 709 s. Further cuts, in the order of their gain on 2 cores: the kit cells'
tables run beside the searches, so that their runs fill the passes that the searches leave
idle; two slew rows to an ngspice process, which halves the 1,527 model loads of the tables
(about 0.3 s each); and `signoff run signoff/kitref.toml` beside the rate bench, whose
typical corner keeps one core busy for 5 minutes while the other is idle. On 2 cores the
Liberty midpoint tests at typ and fast take most of the test step.

## The prbs step on 2 cores

The prbs step alone, `taskset -c 0,1 signoff run signoff/prbs.toml` on a built clone of a11a5b9,
ran four times in turn: with the rate bench at gear and tmax 10 ps (the step of release 0.1, put
back in `welts/rate.py` for the run) and at trapezoidal and tmax 15 ps (`doc/prbs_ser.md`, "Step
size"). Other jobs' ngspice ran on core 0 or 1 in about half of the samples taken every 5 s. The
bench's times are each corner's wall time as `welts.rate` prints it.

| run | bench step | prbs step | typ | slow | fast | typ running alone |
|---|---|---|---|---|---|---|
| 1 | gear, 10 ps | 438 s | 424 s | 124 s | 124 s | 160 s |
| 2 | trap, 15 ps | 364 s | 349 s | 84 s | 113 s | 137 s |
| 3 | gear, 10 ps | 549 s | 535 s | 181 s | 170 s | 163 s |
| 4 | trap, 15 ps | 447 s | 425 s | 133 s | 127 s | 145 s |

signoff starts typ and slow at once, beside DRC and LVS, and fast once slow and the DRC have
ended. Typ runs from the start of the step almost to its end, and for its last 137 to 163 s it
runs alone, so one of the two cores is idle for about a third of the step. The trapezoidal step
made the prbs step 17 % shorter in run 2 against run 1 and 19 % in run 4 against run 3. All four
runs ended SIGNOFF PASS with 0 errors at every corner, and all are over the 7-minute row of the
2-core budget except run 2.