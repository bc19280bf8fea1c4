# CI budget

`.ci/run` installs what it needs, runs `make test`, then the targets of `make` one by one,
and prints each step's wall time. The whole run must stay under 60 minutes on 8 cores and on
2 (WELTS architecture, section 10, with its rows for the whole of release 0.1).

Each run below started from a clean clone under `env -i` with an empty HOME. The 2-core runs
ran under `taskset -c 0,1`, so `nproc` gave 2, and characterisation, the rate bench's corners
and make's pool all follow `nproc`. During both 2-core runs other jobs were busy on the
remaining six cores. The first pair of runs had the cells at two corners (typ and slow); the
second pair adds fast_1p32V_m40C, which adds a third of the characterisation and the fast
Liberty midpoints to the tests.

| step | what runs | 8 cores, 2 corners | 2 cores, 2 corners | 8 cores, 3 corners | 2 cores, 3 corners | row, 8 cores | row, 2 cores |
|---|---|---|---|---|---|---|---|
| commit | | 96b5f67 | ee35b7b | 50797a2 | e276f18 | | |
| install | venv and pinned packages | 19 s | 20 s | 25 s | 24 s | 1 min | 1 min |
| test | `make test` (pytest, with the Icarus runs and the Liberty midpoints) | 102 s | 233 s | 176 s | 415 s | 2 min | 3 min |
| cells, extract | Magic, `signoff extract` | 1 s | 1 s | 1 s | 1 s | 1 min | 1 min |
| lib | `welts.char` (tables, then the flip-flop's searches) | 251 s | 1,025 s (425 + 598) | 366 s (142 + 222) | 1,306 s (596 + 709) | 6 min | 20 min |
| views | Verilog and datasheets | 5 s | 6 s | 6 s | 6 s | 1 min | 1 min |
| block, timing | the flow, `welts.block`, OpenRCX, OpenSTA, the gate-level run | 46 s | 50 s | 48 s | 48 s | 5 min | 10 min |
| welts | `signoff run signoff/welts.toml` | 31 s | 90 s | 40 s | 92 s | 2 min | 5 min |
| prbs | `signoff run signoff/prbs.toml` (DRC, LVS, rate bench at 3 corners) | 340 s | 439 s | 375 s | 354 s | 8 min | 15 min |
| total | | 13 min 15 s | 31 min 4 s | 17 min 18 s | 37 min 26 s | 28 min | 60 min |

A second 8-core run with three corners, of commit e033911 (WE_XOR2_X2 with one more load),
took 15 min 35 s: test 148 s, lib 326 s, prbs 348 s, and the rest as above. Every run stays
well under 60 minutes. With three corners two rows are outgrown on both
machines: the test step (176 s against 2 min, 415 s against 3 min) and the characterisation
(366 s against 6 min, 1,306 s against 20 min). The plan's first cut is fewer search runs for
the flip-flop, whose 1,304 searches a corner took 222 s of the 8-core lib step and 709 s of
the 2-core one. On 2 cores the Liberty midpoint test took 183 s of a 260 s test run at two
corners (`pytest --durations` under `taskset -c 0,1` on commit 41a5e25). The rate bench's
typical run is the longest single job (334 to 423 s), and the three corners run side by side.
Since e276f18, WE_XOR2_X2's index has one more load, 56 more transient runs a corner of the
9,261 that these runs made.
