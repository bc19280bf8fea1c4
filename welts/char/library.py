"""Every built cell at every corner: the plan, the pool, the searches and the Liberty files."""
import os
import pathlib
import time

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.char import models
from welts.char import run as R
from welts.char import seq
from welts.lef import parse as parse_lef


def area(name):
    w, h = parse_lef(pathlib.Path(f"build/cells/{name}.lef").read_text())["size"]
    return round(w * h, 4)


def plan(name, corner):
    """The table tasks of one cell at one corner; a flip-flop's searches come after them."""
    if cells.cell(name).get("ff"):
        return seq.plan(name, corner)
    return R.plan(name, corner)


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
    tasks = [t for c in corners for n in names for t in plan(n, c)]
    workers = len(os.sched_getaffinity(0))   # nproc: the cores this process may use
    print(f"welts.char: {len(tasks)} tasks on {workers} workers")
    results = R.execute(tasks, netlists, "build/char", workers)
    print(f"welts.char: tables in {time.monotonic() - t0:.1f} s")

    # constraint searches, every corner stepped together
    found = {}
    for n in names:
        if cells.cell(n).get("ff"):
            t1 = time.monotonic()
            found[n] = seq.constraints(n, corners, lambda ts: R.execute(ts, netlists, "build/char", workers))
            print(f"welts.char: {n} constraint searches in {time.monotonic() - t1:.1f} s")

    total = [0, 0, 0]
    for c in corners:
        tables = []
        for n in names:
            pairs = [(t, r) for t, r in zip(tasks, results)
                     if t["cell"] == n and t["corner"]["name"] == c["name"]]
            tran, ops = R.runs([t for t, _ in pairs])
            search = seq.search_runs(n, c) if n in found else 0
            budget = G.SEQ_RUN_BUDGET if n in found else G.RUN_BUDGET
            if tran + ops + search > budget:
                raise SystemExit(f"welts.char: {n} at {c['name']}: {tran + ops + search} runs, "
                                 f"over the budget of {budget} (DR6)")
            print(f"welts.char: {n} {c['name']}: {tran} transient runs, {ops} operating points, "
                  f"{search} search runs, {len(pairs)} chunks of tables")
            total = [total[0] + tran, total[1] + ops, total[2] + search]
            ts, rs = [t for t, _ in pairs], [r for _, r in pairs]
            tables.append(seq.tables(n, c, ts, rs, found[n][c["name"]]) if n in found
                          else R.tables(n, c, ts, rs))
        path = pathlib.Path(out) / f"welts_{c['name']}.lib"
        liberty.write(path, c, tables, areas)
        print(f"welts.char: wrote {path}")
    print(f"welts.char: {sum(total)} runs in all: {total[0]} transient runs, {total[1]} operating "
          f"points, {total[2]} search runs")
    print(f"welts.char: wall time {time.monotonic() - t0:.1f} s")
