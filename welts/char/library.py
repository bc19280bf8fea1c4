"""Every built cell and every kit cell of the reference, at every corner, into Liberty."""
import multiprocessing
import os
import pathlib
import resource
import time

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.char import models
from welts.char import run as R
from welts.char import seq
from welts.lef import macro_size, parse as parse_lef


def area(name, kit_lef=None):
    """A cell's area in um2: ours from its built LEF, a kit cell's from the kit's LEF."""
    if cells.is_kit(name):
        text = kit_lef if kit_lef is not None else models.stdcell("lef").read_text()
        w, h = macro_size(text, name)
    else:
        w, h = parse_lef(pathlib.Path(f"build/cells/{name}.lef").read_text())["size"]
    return round(w * h, 4)


def plan(name, corner):
    """The table tasks of one cell at one corner; a flip-flop's searches come after them."""
    if cells.cell(name).get("ff"):
        return seq.plan(name, corner)
    return R.plan(name, corner)


def netlists(names):
    out = {}
    for n in names:
        p = pathlib.Path(f"build/extracted/{n}.spice")
        if not p.is_file():
            raise SystemExit(f"welts.char: no {p}: run make extract first")
        out[n] = str(p)
    return out


def write(out, library, names, corners, tasks, results, found, areas):
    """One Liberty file a corner; returns [transient runs, operating points, search runs]."""
    total = [0, 0, 0]
    for c in corners:
        tables = []
        for n in names:
            pairs = [(t, r) for t, r in zip(tasks, results)
                     if t["cell"] == n and t["corner"]["name"] == c["name"]]
            tran, ops = R.runs([t for t, _ in pairs])
            # budget on the searches' bound
            bound = seq.search_runs(n, c) if n in found else 0
            search = sum(s["runs"] for s, _, _ in found[n][c["name"]]) if n in found else 0
            budget = G.SEQ_RUN_BUDGET if cells.cell(n).get("ff") else G.RUN_BUDGET
            if tran + ops + bound > budget:
                raise SystemExit(f"welts.char: {n} at {c['name']}: up to {tran + ops + bound} runs, "
                                 f"over the budget of {budget} (DR6)")
            print(f"welts.char: {n} {c['name']}: {tran} transient runs, {ops} operating points, "
                  f"{search} search runs (at most {bound}), {len(pairs)} chunks of tables")
            total = [total[0] + tran, total[1] + ops, total[2] + search]
            ts, rs = [t for t, _ in pairs], [r for _, r in pairs]
            if cells.cell(n).get("ff"):
                tables.append(seq.tables(n, c, ts, rs, found.get(n, {}).get(c["name"], [])))
            else:
                tables.append(R.tables(n, c, ts, rs))
        path = pathlib.Path(out) / f"{library}_{c['name']}.lib"
        liberty.write(path, c, tables, areas, library)
        print(f"welts.char: wrote {path}")
    return total


def core_seconds():
    """CPU time of the ended workers and their ngspice runs; each pool ends with its call."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def kit_reference(out, kit, corners, paths, areas, workers, spent=None):
    """The kit cells' tables into OUT/kitref_CORNER.lib; the flip-flop's constraints are
    left out to hold the CI budget. spent: a shared value that takes its core-seconds."""
    t1, c1 = time.monotonic(), core_seconds()
    kit_tasks = [t for c in corners for n in kit for t in plan(n, c)]
    kit_results = R.execute(kit_tasks, paths, "build/char/kit", workers)
    kt = write(out, "kitref", kit, corners, kit_tasks, kit_results, {}, areas)
    cost = core_seconds() - c1
    if spent is not None:
        spent.value = cost + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])
    print(f"welts.char: kit reference: {sum(kt)} runs ({kt[0]} transient runs, {kt[1]} operating "
          f"points) in {time.monotonic() - t1:.1f} s, {cost:.0f} core-s", flush=True)


def beside(*args):
    """The kit reference at a lower priority, so that the searches' passes keep their cores
    and the kit cells' runs take those that the passes leave idle."""
    os.nice(10)
    kit_reference(*args)


def main(out="build/lib"):
    t0, c0 = time.monotonic(), core_seconds()
    ours, kit = cells.built(), cells.kit_cells()
    paths = netlists(ours + kit)
    areas = {n: area(n) for n in ours + kit}
    corners = models.corners()
    workers = len(os.sched_getaffinity(0))   # nproc: the cores this process may use

    def execute(ts):
        return R.execute(ts, paths, "build/char/ours", workers)

    # our tables first
    tasks = [t for c in corners for n in ours for t in plan(n, c)]
    print(f"welts.char: {len(tasks)} tasks on {workers} workers")
    results = execute(tasks)
    print(f"welts.char: tables in {time.monotonic() - t0:.1f} s, {core_seconds() - c0:.0f} core-s",
          flush=True)

    # On more than two cores the kit reference runs in a process of its own beside the
    # flip-flop's searches, whose last passes hold too few runs to keep every worker busy.
    # On two it slowed the searches by a third and ended later, so it runs after them.
    fork = multiprocessing.get_context("fork")
    spent = fork.Value("d", 0.0)
    kit_run = fork.Process(target=beside, args=(out, kit, corners, paths, areas, workers, spent))
    if workers > 2:
        kit_run.start()
    found = {}
    try:
        for n in ours:
            if cells.cell(n).get("ff"):
                t1, c1 = time.monotonic(), core_seconds()
                found[n] = seq.constraints(n, corners, execute)
                # a pool's start reaps the kit reference's process once it has ended
                ended = kit_run.pid is not None and kit_run.exitcode is not None
                cost = core_seconds() - c1 - (spent.value if ended else 0)
                print(f"welts.char: {n} constraint searches in {time.monotonic() - t1:.1f} s, "
                      f"{cost:.0f} core-s", flush=True)
        total = write(out, "welts", ours, corners, tasks, results, found, areas)
        print(f"welts.char: {sum(total)} runs in all: {total[0]} transient runs, {total[1]} "
              f"operating points, {total[2]} search runs", flush=True)
    except BaseException:
        if kit_run.pid is not None:
            kit_run.terminate()
            kit_run.join()
        raise
    if kit_run.pid is None:
        kit_run.start()
    kit_run.join()
    if kit_run.exitcode != 0:
        raise SystemExit(f"welts.char: the kit reference failed (exit {kit_run.exitcode})")
    print(f"welts.char: wall time {time.monotonic() - t0:.1f} s, {core_seconds() - c0:.0f} core-s")
