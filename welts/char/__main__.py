"""python -m welts.char [OUT]: every built cell at every corner into OUT/welts_CORNER.lib.

Reads build/extracted/CELL.spice (signoff extract) and build/cells/CELL.lef (the area);
runs in build/char/. Prints the run count of each cell and corner (DR6) and the wall time.
"""
import os
import pathlib
import sys
import time

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.char import models
from welts.char import run as R
from welts.views.lef import parse as parse_lef


def area(name):
    w, h = parse_lef(pathlib.Path(f"build/cells/{name}.lef").read_text())["size"]
    return round(w * h, 4)


def main(out="build/lib"):
    t0 = time.monotonic()
    names = cells.built()
    netlists = {}
    for n in names:
        p = pathlib.Path(f"build/extracted/{n}.spice")
        if not p.is_file():
            raise SystemExit(f"welts.char: no {p}: run make extract first")
        netlists[n] = str(p)
    areas = {n: area(n) for n in names}
    corners = models.corners()
    tasks = [t for c in corners for n in names for t in R.plan(n, c)]
    workers = len(os.sched_getaffinity(0))   # nproc: the cores this process may use
    print(f"welts.char: {len(tasks)} tasks on {workers} workers")
    results = R.execute(tasks, netlists, "build/char", workers)
    for c in corners:
        tables = []
        for n in names:
            pairs = [(t, r) for t, r in zip(tasks, results)
                     if t["cell"] == n and t["corner"]["name"] == c["name"]]
            tran, ops = R.runs([t for t, _ in pairs])
            if tran + ops > G.RUN_BUDGET:
                raise SystemExit(f"welts.char: {n} at {c['name']}: {tran + ops} runs, "
                                 f"over the budget of {G.RUN_BUDGET} (DR6)")
            print(f"welts.char: {n} {c['name']}: {tran} transient runs, {ops} operating points, "
                  f"{len(pairs)} chunks")
            tables.append(R.tables(n, c, [t for t, _ in pairs], [r for _, r in pairs]))
        path = pathlib.Path(out) / f"welts_{c['name']}.lib"
        liberty.write(path, c, tables, areas)
        print(f"welts.char: wrote {path}")
    print(f"welts.char: wall time {time.monotonic() - t0:.1f} s")


if __name__ == "__main__":
    main(*sys.argv[1:])
