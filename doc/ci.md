# CI budget

`.ci/run` installs what it needs, runs `make test`, then the targets of `make` one by one,
and prints each step's wall time. The whole run must stay under 60 minutes on 8 cores and on
2 (WELTS architecture, section 10, with its rows for the whole of release 0.1).

Both runs below started from a clean clone under `env -i` with an empty HOME. The 8-core run
is of commit 96b5f67. The 2-core run is of commit ee35b7b (the same build, with a pending
row reworded), under `taskset -c 0,1`, so `nproc` gave 2. Characterisation, the rate bench's
corners and make's pool all follow `nproc`. During the 2-core run other jobs were busy on the
remaining six cores.

| step | what runs | 8 cores | 2 cores | row, 8 cores | row, 2 cores |
|---|---|---|---|---|---|
| install | venv and pinned packages | 19 s | 20 s | 1 min | 1 min |
| test | `make test` (pytest, with the Icarus runs and the Liberty midpoints) | 102 s | 233 s | 2 min | 3 min |
| cells, extract | Magic, `signoff extract` | 1 s | 1 s | 1 min | 1 min |
| lib | `welts.char`, 10 cells at 2 corners (tables, then the flip-flop's searches) | 251 s | 1,025 s (425 + 598) | 6 min | 20 min |
| views | Verilog and datasheets | 5 s | 6 s | 1 min | 1 min |
| block, timing | the flow, `welts.block`, OpenRCX, OpenSTA, the gate-level run | 46 s | 50 s | 5 min | 10 min |
| welts | `signoff run signoff/welts.toml` | 31 s | 90 s | 2 min | 5 min |
| prbs | `signoff run signoff/prbs.toml` (DRC, LVS, rate bench at 3 corners) | 340 s | 439 s | 8 min | 15 min |
| total | | 13 min 15 s | 31 min 4 s | 28 min | 60 min |

On 2 cores the test step is 53 s over its row, and every other row holds. The rate bench's
typical run is the longest single job (423 s on 2 cores, 334 s on 8), and the three corners
run side by side.
