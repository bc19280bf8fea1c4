"""Liberty between its load points: each table half way between neighbouring loads against ngspice."""
import os
import pathlib
import sys

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.char import logic as L
from welts.char import models
from welts.char import run as R
from welts.char import seq

# Liberty table -> (figure, output edge)
TABLES = {"cell_rise": ("delay", "rise"), "rise_transition": ("slew", "rise"),
          "cell_fall": ("delay", "fall"), "fall_transition": ("slew", "fall")}


class MidpointError(ValueError):
    pass


def between(index):
    """The loads half way between neighbouring points of a load index."""
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def load_index(lib_cell, name):
    """The load index that every delay and slew table of the cell shares."""
    found = {tuple(t[k].index_2) for t in lib_cell["timing"].values() for k in TABLES if k in t}
    if len(found) != 1:
        raise MidpointError(f"{name}: {len(found)} load indices in its tables, not one")
    (index,) = found
    return list(index)


def plan(name, corner, lib_cell):
    """Runs of every arc and side state at every slew row and every midpoint load.

    Only delay and slew are compared, so a run stops once its output has settled as far as
    the measure asks (half of SETTLED), with no energy to account for after it."""
    mids = between(load_index(lib_cell, name))
    if cells.cell(name).get("ff"):
        tasks = [t for t in seq.plan(name, corner, loads=mids)
                 if t.get("what", ("op",))[0] in ("clk_q", "rst_q")]
    else:
        tasks = [t for t in R.plan(name, corner, loads=mids) if t["kind"] == "tran"]
    for t in tasks:
        for p in t["points"]:
            out, level, _, _ = p["stop"]
            ramps = max(w[-1][0] for w in p["waves"].values() if len(w) > 1)
            p["stop"] = (out, level, ramps, G.SETTLED / 2)
            for key in ("final", "middle", "before", "second"):
                p.pop(key, None)
    return tasks


def simulated(name, tasks, results):
    """{(related, output, output edge): {(i, j): worst figures}} of the midpoint runs."""
    if len(tasks) != len(results):
        raise MidpointError(f"{name}: {len(results)} results for {len(tasks)} tasks")
    cell = cells.cell(name)
    found = {}
    for task, res in zip(tasks, results):
        want = sum(R.measures(p) for p in task["points"])
        if len(res) != want:
            raise MidpointError(f"{name}: {len(res)} results for {len(task['points'])} points, not {want}")
        for r in res:
            if task["kind"] == "seq":
                clk, _, rst, q = seq.roles(cell)
                kind, edge = r.get("what", task["what"])
                key = (clk if kind == "clk_q" else rst, q, edge)
            else:
                a, y, _, _, edge = r.get("arc", task["arc"])
                key = (a, y, edge)
            found.setdefault(key, {}).setdefault(r["index"], []).append(r)
    return {k: {ij: L.worst(c) for ij, c in pts.items()} for k, pts in found.items()}


def limit_ps(ngspice_ps):
    return max(G.MIDPOINT_PCT / 100 * abs(ngspice_ps), G.MIDPOINT_PS)


def compare(name, lib_cell, sims):
    """A row for every table, slew row and midpoint: the Liberty read there as a tool reads it
    (welts.char.liberty.at) beside ngspice at the same point."""
    index = load_index(lib_cell, name)
    mids = between(index)
    rows = []
    for (rel, out), t in sorted(lib_cell["timing"].items()):
        for table, (figure, edge) in TABLES.items():
            if table not in t:
                continue
            sim = sims.get((rel, out, edge))
            if sim is None:
                raise MidpointError(f"{name} {rel}->{out} {edge}: no midpoint runs")
            for i, slew in enumerate(t[table].index_1):
                for j, load in enumerate(mids):
                    if (i, j) not in sim:
                        raise MidpointError(f"{name} {rel}->{out} {edge}: no run at slew {slew} ns, "
                                            f"load {load:.6g} pF")
                    got = 1e3 * liberty.at(t[table], slew, load)
                    want = 1e3 * sim[(i, j)][figure]
                    rows.append(dict(cell=name, arc=f"{rel}->{out}", table=table, slew_ns=slew,
                                     load_pf=load, between=(index[j], index[j + 1]),
                                     table_ps=got, ngspice_ps=want, error_ps=got - want,
                                     limit_ps=limit_ps(want), ok=abs(got - want) <= limit_ps(want)))
    if not rows:
        raise MidpointError(f"{name}: no delay or slew table to compare")
    return rows


def worst(rows):
    """The row furthest past (or nearest to) its limit."""
    if not rows:
        raise MidpointError("no midpoint rows")
    return max(rows, key=lambda r: abs(r["error_ps"]) / r["limit_ps"])


def timed_cells(names=None):
    names = cells.built() if names is None else names
    return [n for n in names if cells.cell(n).get("ff") or L.arcs(cells.cell(n))]


def run(lib_path, corner_name, names, folder, workers=None, extracted="build/extracted"):
    """{cell: rows} for the cells `names`, on EXTRACTED/CELL.spice."""
    lib = liberty.read_file(lib_path)
    corner = models.corner(corner_name)
    lib_cells = {n: liberty.cell(lib, n) for n in names}
    tasks = {n: plan(n, corner, lib_cells[n]) for n in names}
    netlists = {n: str(pathlib.Path(extracted, f"{n}.spice").resolve()) for n in names}
    flat = [t for n in names for t in tasks[n]]
    results = R.execute(flat, netlists, folder, workers)
    out, k = {}, 0
    for n in names:
        res = results[k:k + len(tasks[n])]
        k += len(tasks[n])
        out[n] = compare(n, lib_cells[n], simulated(n, tasks[n], res))
    return out


def line(row):
    a, b = row["between"]
    return (f"{row['cell']} {row['arc']} {row['table']} at {1e3 * row['slew_ns']:g} ps, "
            f"{1e3 * row['load_pf']:.4g} fF (between {1e3 * a:.4g} and {1e3 * b:.4g} fF): "
            f"table {row['table_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps, "
            f"{100 * row['error_ps'] / row['ngspice_ps']:+.1f} % (limit {row['limit_ps']:.2f} ps)")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python -m welts.char.midpoints build/lib/welts_typ_1p20V_25C.lib")
    lib_path = pathlib.Path(argv[0])
    corner_name = lib_path.stem.partition("_")[2]
    names = timed_cells(liberty.cell_names(liberty.read_file(lib_path)))
    if not names:
        raise SystemExit(f"welts.char.midpoints: {lib_path} holds no cell with arcs")
    found = run(lib_path, corner_name, names, "build/midpoints", len(os.sched_getaffinity(0)))
    misses = 0
    for n, rows in found.items():
        bad = [r for r in rows if not r["ok"]]
        misses += len(bad)
        print(f"welts.char.midpoints: {n}: {len(rows)} midpoints, {len(bad)} past the limit; "
              f"worst {line(worst(rows))}")
    if misses:
        raise SystemExit(f"welts.char.midpoints: {misses} midpoints past {G.MIDPOINT_PCT:g} % "
                         f"or {G.MIDPOINT_PS:g} ps")


if __name__ == "__main__":
    main(sys.argv[1:])
