"""Runs of combinational cells, the pool of workers, and the tables of a cell."""
import multiprocessing
import os
import pathlib
import shutil

from welts import cells
from welts.char import grid as G
from welts.char import logic as L
from welts.char import measure as M
from welts.char import models
from welts.char import spice as S


def pins(cell, direction):
    return [p for p, d in cell["pins"] if d == direction]


def waves(cell, vdd, pin, edge, side, slew_ns, back_ns=None):
    """Input waveforms of one point: `pin` ramps at T0_NS, the others hold their side state;
    given back_ns, `pin` ramps back to its first level from back_ns on."""
    out = {}
    r = G.ramp_ns(slew_ns)
    for p in pins(cell, "input"):
        if p == pin:
            a, b = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            out[p] = [(0.0, a), (G.T0_NS, a), (G.T0_NS + r, b)]
            if back_ns is not None:
                if back_ns <= G.T0_NS + r:
                    raise ValueError(f"{pin} ramps back at {back_ns} ns, before its edge ends")
                out[p] += [(back_ns, b), (back_ns + r, a)]
        else:
            out[p] = [(0.0, vdd * side[p])]
    return out


def opposite(arcs, arc):
    """The arc of the same input and side state with the other input edge."""
    a, y, side, in_edge, _ = arc
    found = [x for x in arcs if x[:3] == (a, y, side) and x[3] != in_edge]
    if len(found) != 1:
        raise ValueError(f"{a}->{y} {side}: {len(found)} arcs ramp back, not one")
    return found[0]


def plan(name, corner, loads=None):
    """Tasks of one combinational cell at one corner: [dict(kind, cell, corner, arc, points|states)].

    A task is one chunk: ROWS_A_CHUNK slew rows of one arc in one side state, or every input
    state's operating point. Each run takes its arc's edge from the DC operating point, and
    at the time a run of that edge alone would end at the latest, the opposite edge of the
    same input (`back`), which starts from the state that use leaves. loads: the row's loads
    in pF, the cell's index unless given."""
    cell = cells.cell(name)
    if cell.get("ff"):
        raise ValueError(f"{name} is a flip-flop: welts.char.seq plans its runs")
    vdd = corner["vdd"]
    outputs, inputs = pins(cell, "output"), pins(cell, "input")
    tasks = []
    every = L.arcs(cell)
    for arc in every:
        a, y, side, in_edge, out_edge = arc
        back = opposite(every, arc)
        row = loads or G.loads(name)
        middle = {**side, a: int(in_edge == "rise")}
        final = {**side, a: int(in_edge != "rise")}
        points = []
        for i, slew in enumerate(G.SLEWS_NS):
            r = G.ramp_ns(slew)
            for j, load in enumerate(row):
                back_ns = G.stop_ns(slew, load, cell["drive"])
                points.append(dict(
                    index=(i, j), waves=waves(cell, vdd, a, in_edge, side, slew, back_ns),
                    loads={p: (load if p == y else G.MIN_LOAD_PF) for p in outputs},
                    stop_ns=back_ns + G.stop_ns(slew, load, cell["drive"]) - G.T0_NS,
                    stop=(y, int(back[4] == "rise"), back_ns + r + G.STOP_AFTER_NS, G.STOP_SETTLED),
                    back_ns=back_ns, back=back, middle=middle, final=final))
        size = G.ROWS_A_CHUNK * len(row)
        tasks += [dict(kind="tran", cell=name, corner=corner, arc=arc, points=points[k:k + size])
                  for k in range(0, len(points), size)]
    fs = {y: L.parse(text, inputs) for y, text in (cell["logic"] or {}).items()}
    states = [(s, {y: f(s) for y, f in fs.items()}) for s in L.states(inputs)]
    tasks.append(dict(kind="op", cell=name, corner=corner, states=states))
    return tasks


def runs(tasks):
    """(transient runs, operating points) of a list of tasks."""
    tran = sum(len(t["points"]) for t in tasks if t["kind"] in ("tran", "seq"))
    ops = sum(len(t["states"]) for t in tasks if t["kind"] == "op")
    return tran, ops


_folder = None


def _init(counter, base):
    global _folder
    with counter.get_lock():
        k = counter.value
        counter.value += 1
    _folder = pathlib.Path(base) / f"w{k}"
    shutil.rmtree(_folder, ignore_errors=True)
    _folder.mkdir(parents=True)
    models.spiceinit(_folder)


def work(job):
    """Run one task in this worker's folder; return its measured points or states."""
    n, task, netlist = job
    cell = cells.cell(task["cell"])
    c = task["corner"]
    ports = S.subckt_ports(netlist, task["cell"])
    ins, outs = pins(cell, "input"), pins(cell, "output")
    stem = f"t{n}"
    if task["kind"] == "op":
        deck = S.op_deck(c, task["cell"], ports, netlist, ins, outs, task["states"], stem,
                         task.get("nodesets"))
        log = S.run(_folder, stem, deck)
        names = [f"{k}{i}" for i in range(len(task["states"])) for k in ("leak", "supply")]
        names += [f"out{i}_{p.lower()}" for i in range(len(task["states"])) for p in outs]
        v = S.read_prints(log, names)
        out = []
        for i, (state, expect) in enumerate(task["states"]):
            for p, e in expect.items():
                M.settled(v[f"out{i}_{p.lower()}"], c["vdd"] * e, c["vdd"], f"{p} in {state}")
            out.append(dict(state=state, leak=v[f"leak{i}"] * 1e12, supply=v[f"supply{i}"] * 1e12))
        return out
    if task["kind"] == "seq":
        deck = S.tran_deck(c, task["cell"], ports, netlist, ins, outs, task["points"], stem,
                           task["nodeset"], task.get("options", G.OPTIONS))
        what = task["what"]

        def measure(w, pt):
            return M.sequence(w, pt, c["vdd"])
    else:
        a, y, side, in_edge, out_edge = task["arc"]
        deck = S.tran_deck(c, task["cell"], ports, netlist, ins, outs, task["points"], stem,
                           options=task.get("options", G.OPTIONS))
        what = task["arc"]

        def measure(w, pt):
            if "back_ns" not in pt:
                return M.edge(w, a, y, in_edge, out_edge, c["vdd"], pt["loads"][y],
                              leak_after=pt.get("leak_after"))
            b, t1 = pt["back"], pt["back_ns"]
            first = M.edge(M.until(w, t1), a, y, in_edge, out_edge, c["vdd"], pt["loads"][y],
                           leak_after=pt.get("leak_middle"))
            second = M.edge(w, a, y, b[3], b[4], c["vdd"], pt["loads"][y], t1,
                            leak_after=pt.get("leak_after"), leak_before=pt.get("leak_middle"))
            return [dict(first, arc=task["arc"], start="dc"), dict(second, arc=b, start="use")]
    S.run(_folder, stem, deck)
    vecs = S.tran_vectors(ins, outs)
    out = []
    for k, pt in enumerate(task["points"]):
        path = _folder / f"{stem}.{k}.txt"
        w = S.read_wrdata(path, vecs)
        ended(pt, w["time"][-1], path)
        try:
            m = measure(w, pt)
        except M.MeasureError as e:
            raise M.MeasureError(f"{task['cell']} {c['name']} {what} point {pt['index']}: {e}")
        path.unlink()
        out += [dict(index=pt["index"], **x) for x in (m if isinstance(m, list) else [m])]
    return out


def measures(point):
    """How many results a point's run gives: two where it measures again after its first edge."""
    two = "back_ns" in point or (point.get("then") and point["measure"][0] == "edge")
    return 2 if two else 1


def ended(point, end, what):
    """A run must end within its stop window (after its `stop` time, or the first of its
    `fail_when` times, by its stop_ns), or at stop_ns when it has neither."""
    after = [point["stop"][2]] if point.get("stop") else []
    after += [f[0] for f in point.get("fail_when") or []]
    if after:
        # ngspice may take `time > after` at a breakpoint that lies on `after` itself
        if not min(after) * 1e-9 - 1e-15 < end <= point["stop_ns"] * 1e-9 + 1e-15:
            raise S.SpiceError(f"{what}: ends at {end:.4g} s, outside its stop window")
    elif abs(end - point["stop_ns"] * 1e-9) > 1e-15:
        raise S.SpiceError(f"{what}: ends at {end:.4g} s, not at the stop time")


def leakage(task, result):
    """[(state with its outputs, supplies' power in W)] of an operating-point task."""
    if len(result) != len(task["states"]):
        raise S.SpiceError(f"{task['cell']}: {len(result)} operating points for "
                           f"{len(task['states'])} states")
    return [({**state, **expect}, r["supply"] * 1e-12)
            for (state, expect), r in zip(task["states"], result)]


def leak_after(point, states, what, key="final"):
    """The supplies' power (W) in the state that a point ends in (its `final` levels), or in
    another state of its run: before its first edge, after it (`middle`), before its second."""
    found = [w for state, w in states if all(state.get(p) == v for p, v in point[key].items())]
    if len(found) != 1:
        raise S.SpiceError(f"{what}: {len(found)} operating points match the {key} state "
                           f"{point[key]}, not one")
    return found[0]


def with_leakage(point, states, what):
    """A point with the leakage of the states it settles in, from its cell's operating points."""
    out = dict(point)
    for key, field in (("final", "leak_after"), ("middle", "leak_middle"), ("before", "leak_before"),
                       ("second", "leak_second")):
        if point.get(key):
            out[field] = leak_after(point, states, what, key)
    return out


def cost(task, netlists):
    """A task's rough cost, to hand the pool its longest tasks first: simulated time
    times the netlist's size."""
    size = pathlib.Path(netlists[task["cell"]]).stat().st_size
    return size * sum(p["stop_ns"] for p in task.get("points", []))


def execute(tasks, netlists, base, workers=None):
    """Run every task on a pool of `workers` (default: nproc) processes; results in task order.

    The operating points come first: a run that stops once its output settles (a point
    with `final` levels) takes the leakage after its edge from its cell's operating points,
    which must be among the tasks."""
    workers = workers or len(os.sched_getaffinity(0))
    base = pathlib.Path(base)
    first = [t for t in tasks if t["kind"] == "op"]
    have = {(t["cell"], t["corner"]["name"]) for t in first}
    for t in tasks:
        key = (t["cell"], t["corner"]["name"])
        if key not in have and any(p.get("final") or p.get("middle") for p in t.get("points", [])):
            raise S.SpiceError(f"{key[0]} at {key[1]}: runs that stop once settled, and no "
                               f"operating points to take their leakage from")
    rest = sorted((t for t in tasks if t["kind"] != "op"), key=lambda t: -cost(t, netlists))
    counter = multiprocessing.Value("i", 0)
    with multiprocessing.get_context("fork").Pool(workers, _init, (counter, base)) as pool:
        done = pool.map(work, [(n, t, netlists[t["cell"]]) for n, t in enumerate(first)], chunksize=1)
        states = {(t["cell"], t["corner"]["name"]): leakage(t, r) for t, r in zip(first, done)}
        ready = []
        for t in rest:
            if any(p.get("final") or p.get("middle") for p in t.get("points", [])):
                key = (t["cell"], t["corner"]["name"])
                t = dict(t, points=[with_leakage(p, states[key], f"{key[0]} {key[1]}")
                                    for p in t["points"]])
            ready.append(t)
        later = pool.map(work, [(len(first) + n, t, netlists[t["cell"]]) for n, t in enumerate(ready)],
                         chunksize=1)
    by_id = {id(t): r for t, r in zip(first, done)}
    by_id.update({id(t): r for t, r in zip(rest, later)})
    return [by_id[id(t)] for t in tasks]


def tables(name, corner, tasks, results):
    """The Liberty content of one cell at one corner, from its tasks' results."""
    cell = cells.cell(name)
    vdd = corner["vdd"]
    points = {}      # (input, output, output edge) -> {(i, j): [candidates]}
    charge = {}      # (input, input edge) -> [pC]
    leakage = None
    for task, res in zip(tasks, results):
        if task["kind"] == "op":
            leakage = res
            continue
        for r in res:
            a, y, side, in_edge, out_edge = r.get("arc", task["arc"])
            points.setdefault((a, y, out_edge), {}).setdefault(r["index"], []).append(r)
            charge.setdefault((a, in_edge), []).append(abs(r["charge"]))
    if leakage is None:
        raise ValueError(f"{name} at {corner['name']}: no operating points")
    slews = list(G.SLEWS_NS)
    loads = list(G.loads(name)) if points else []   # a tap, fill or tie has no arc
    arcs = {}
    for (a, y, out_edge), grid in sorted(points.items()):
        if len(grid) != len(slews) * len(loads):
            raise ValueError(f"{name} {a}->{y} {out_edge}: {len(grid)} points, "
                             f"not {len(slews)} x {len(loads)}")
        pick = {ij: L.worst(c) for ij, c in grid.items()}
        t = arcs.setdefault((a, y), {})
        for key in ("delay", "slew", "energy"):
            t[(key, out_edge)] = [[pick[(i, j)][key] for j in range(len(loads))]
                                  for i in range(len(slews))]
    caps = {}
    for a in pins(cell, "input"):
        r = [sum(charge[(a, e)]) / len(charge[(a, e)]) / vdd for e in ("rise", "fall")]
        caps[a] = dict(rise=r[0], fall=r[1], mean=(r[0] + r[1]) / 2)
    return dict(name=name, cell=cell, slews=slews, loads=loads, arcs=arcs, caps=caps,
                leakage=leakage)
