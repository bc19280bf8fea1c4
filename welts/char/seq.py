"""The flip-flop's characterisation: sequences, constraint searches and tables."""
from welts import cells
from welts.char import grid as G
from welts.char import logic as L
from welts.char import measure as M


class SequenceError(ValueError):
    pass


def ramp(slew_ns):
    return G.ramp_ns(slew_ns)


def roles(cell):
    """(clock, data, reset, output) pin names of a flip-flop from its ff entry."""
    ff = cell.get("ff")
    if not ff:
        raise SequenceError(f"{cell['name']} has no ff entry")
    reset = ff["clear"].lstrip("!")
    if not ff["clear"].startswith("!"):
        raise SequenceError(f"{cell['name']}: only an active-low clear is drawn here")
    out = [p for p, d in cell["pins"] if d == "output"]
    if len(out) != 1:
        raise SequenceError(f"{cell['name']}: one output, not {out}")
    return ff["clocked_on"], ff["next_state"], reset, out[0]


def waves(vdd, start, edges):
    """{pin: [(t_ns, v)]}: each edge a straight ramp centred on its 50 % time.

    An edge that starts before time 0, overlaps the pin's edge before it, or leaves the
    pin at the level it had is refused.
    """
    out = {p: [(0.0, vdd * v)] for p, v in start.items()}
    level = dict(start)
    for pin, t50, new, slew in sorted(edges, key=lambda e: e[1]):
        if pin not in level:
            raise SequenceError(f"{pin} has no start level")
        if new == level[pin]:
            raise SequenceError(f"{pin} is already at {new} at {t50} ns")
        r = ramp(slew)
        a, b = t50 - r / 2, t50 + r / 2
        if a <= out[pin][-1][0]:
            raise SequenceError(f"{pin}'s edge at {t50:.4g} ns starts before its last one ends")
        out[pin] += [(a, vdd * level[pin]), (b, vdd * new)]
        level[pin] = new
    return out


def levels_at(waves, t_ns, vdd):
    """Each pin's level (0 or 1) at t_ns, where no pin is mid-ramp."""
    return {p: round([v for t, v in w if t <= t_ns][-1] / vdd) for p, w in waves.items()}


def point(index, vdd, start, edges, out, load, stop_ns, measure, settles_at=None, then=None):
    """One run; settles_at, the output's final level, lets the run stop once it is there.

    then=dict(from_ns, measure, what): a second measure, of the edges after from_ns, where
    the first one's window ends; `what` names the table of an edge measure."""
    last = max((t50 + ramp(s) / 2 for _, t50, _, s in edges), default=0.0)
    if stop_ns <= last:
        raise SequenceError(f"point {index}: the run stops at {stop_ns} ns, before its last edge ends")
    pt = dict(index=index, waves=waves(vdd, start, edges), loads={out: load},
              stop_ns=stop_ns, measure=measure)
    if then is not None:
        pt["then"] = then
    if settles_at is not None:
        pt["stop"] = (out, settles_at, last + G.STOP_AFTER_NS, G.STOP_SETTLED)
        pt["final"] = {p: round(w[-1][1] / vdd) for p, w in pt["waves"].items()}
        pt["final"][out] = settles_at
        # the states about each measured edge, for their leakage
        if measure[0] == "edge":
            pt["before"] = {**levels_at(pt["waves"], measure[4], vdd), out: 1 - _level(measure)}
        if then is not None and then["measure"][0] == "edge":
            pt["middle"] = {**levels_at(pt["waves"], then["from_ns"], vdd), out: _level(measure)}
            pt["second"] = {**levels_at(pt["waves"], then["measure"][4], vdd),
                            out: 1 - _level(then["measure"])}
    return pt


def _level(measure):
    """The output's level after an edge measure's edge."""
    return int(measure[3] == "rise")


def cycle(roles, start, edges, stored_q, t_ns, settle_ns=0.0, high_ns=G.CYCLE_HIGH_NS):
    """Edges from t_ns on, at the fastest slew, that bring a sequence's end levels back to its
    start levels through a clock cycle that stores stored_q (with RESET_B low where the
    sequence starts with it low) and keeps the clock high for high_ns, or longer if Q needs
    settle_ns to settle, then low for CYCLE_LOW_NS; and the time at which the sequence may
    run again."""
    clk, d, rst, _ = roles
    level = dict(start)
    for pin, _, new, _ in sorted(edges, key=lambda e: e[1]):
        level[pin] = new
    fast = G.SLEWS_NS[0]
    rf = ramp(fast)
    out, t = [], t_ns
    for moves, wait in (({clk: 0, rst: start[rst], d: stored_q if start[rst] else start[d]},
                         rf + G.PREAMBLE_NS),
                        ({clk: 1}, max(high_ns, settle_ns)), ({clk: 0, d: start[d]}, G.CYCLE_LOW_NS)):
        moved = [(p, t + rf / 2, v, fast) for p, v in moves.items() if level[p] != v]
        if not moved and not out:
            continue
        out += moved
        level.update(moves)
        t += wait
    return out, t


def again(roles, start, edges, stored_q, from_ns, settle_ns=0.0, high_ns=G.CYCLE_HIGH_NS):
    """A sequence's edges, then a clock cycle that stores stored_q and the same edges once
    more: (every edge, how far the second time is moved)."""
    back, t = cycle(roles, start, edges, stored_q, from_ns, settle_ns, high_ns)
    shift = t - G.LEAD_NS
    return edges + back + [(p, t50 + shift, v, s) for p, t50, v, s in edges], shift


def inner(cell, slave, master):
    """Inner nodes of a stored state: the slave loop holding `slave`, the master `master`."""
    ff = cell["ff"]
    out = {f"xdut.{n}": (v if slave else 1 - v) for n, v in ff["nodes"].items()}
    out.update({f"xdut.{n}": (v if master else 1 - v) for n, v in ff["master"].items()})
    return out


def stored(cell, level):
    """The .nodeset of a run that starts with the output at `level` (0 or 1): the output
    and the slave loop's nets of the cell table (welts.cells, ff nodes)."""
    _, _, _, q = roles(cell)
    out = {q: level}
    out.update({f"xdut.{n}": (v if level else 1 - v) for n, v in cell["ff"]["nodes"].items()})
    return out


def _settle(load, drive):
    return G.SETTLE_NS + G.SETTLE_NS_PER_PF * load / drive


def _chunks(task, points, size):
    return [dict(task, points=points[k:k + size]) for k in range(0, len(points), size)]


def plan(name, corner, loads=None):
    """The tasks of the delay, energy and leakage tables of a flip-flop at one corner.

    A run is a sequence: the inputs' start levels, the stored level (a .nodeset on Q and the
    slave loop) and straight ramps placed by their 50 % times. loads: the delay tables'
    loads in pF, the cell's index unless given."""
    cell = cells.cell(name)
    clk, d, rst, q = roles(cell)
    vdd, drive, fast = corner["vdd"], cell["drive"], G.SLEWS_NS[0]
    loads, rf = loads or G.loads(name), ramp(G.SLEWS_NS[0])
    base = dict(kind="seq", cell=name, corner=corner)
    tasks = []
    # Clock to Q: Q holds the other level, D waits at the new one; CLK rises from DC. Then
    # CLK falls once Q has settled, as D moves back, and rises again CYCLE_LOW_NS later: the
    # other edge after a clock cycle that stored its old level. With D long settled the
    # clock's high phase leaves clock-to-Q alone (164.9 to 165.0 ps after 1 to 20 ns, typ),
    # so only the searches keep the clock high for CYCLE_HIGH_NS.
    for edge in ("rise", "fall"):
        new, other = int(edge == "rise"), ("fall" if edge == "rise" else "rise")
        for i, slew in enumerate(G.SLEWS_NS):
            r = ramp(slew)
            t = G.LEAD_NS + r / 2
            pts = []
            for j, load in enumerate(loads):
                u = t + r / 2 + _settle(load, drive)
                fall = u + rf / 2
                t2 = fall - rf / 2 + G.CYCLE_LOW_NS + r / 2
                edges = [(clk, t, 1, slew), (clk, fall, 0, fast), (d, fall, 1 - new, fast),
                         (clk, t2, 1, slew)]
                pts.append(point((i, j), vdd, {clk: 0, d: new, rst: 1}, edges, q, load,
                                 t2 + r / 2 + _settle(load, drive), ("edge", clk, "rise", edge, t - r / 2),
                                 1 - new, then=dict(from_ns=fall - rf / 2, what=("clk_q", other),
                                                    measure=("edge", clk, "rise", other, t2 - r / 2))))
            tasks.append(dict(base, what=("clk_q", edge), side={}, nodeset=stored(cell, 1 - new), points=pts))
    # Reset to Q: Q is 1, D at either level; the clock low, or high after a rise that kept
    # Q at 1 (D falls after it). A clear through the slave loop, as the kit's, is slower with D low.
    # Each run clears again after a clock cycle that stored 1.
    for c in (0, 1):
        for dv in (1, 0):
            if c:
                t_d = G.LEAD_NS + rf + G.PREAMBLE_NS + rf / 2
                pre = [(clk, G.LEAD_NS + rf / 2, 1, fast)] + ([(d, t_d, 0, fast)] if not dv else [])
                t0 = (t_d + rf / 2 if not dv else G.LEAD_NS + rf) + G.PREAMBLE_NS
                start = {clk: 0, d: 1, rst: 1}
            else:
                pre, t0, start = [], G.LEAD_NS, {clk: 0, d: dv, rst: 1}
            for i, slew in enumerate(G.SLEWS_NS):
                r = ramp(slew)
                t = t0 + r / 2
                pts = []
                for j, load in enumerate(loads):
                    u = t + r / 2 + _settle(load, drive)
                    edges, shift = again((clk, d, rst, q), start, pre + [(rst, t, 0, slew)], 1, u,
                                         _settle(load, drive), high_ns=0.0)
                    pts.append(point((i, j), vdd, start, edges, q, load, u + shift,
                                     ("edge", rst, "fall", "fall", t0), 0,
                                     then=dict(from_ns=u, what=("rst_q", "fall"),
                                               measure=("edge", rst, "fall", "fall", t0 + shift))))
                tasks.append(dict(base, what=("rst_q", "fall"), side={clk: c, d: dv},
                                  nodeset=stored(cell, 1), points=pts))
    # Each input's own energy and charge: two edges that move no output, in two side states.
    light = G.CONSTRAINT_LOAD_PF
    for pin, first, sides in ((clk, "rise", (0, 1)), (d, "rise", (0, 1)), (rst, "fall", (0, 1))):
        for s in sides:
            if pin == clk:        # D equals the stored Q, so the clock moves nothing
                start, pre, keep = {clk: 0, d: s, rst: 1}, [], s
            else:                 # Q and D are 0; the clock low or high
                start, keep = {clk: 0, d: 0, rst: 1}, 0
                pre = [(clk, G.LEAD_NS + rf / 2, 1, fast)] if s else []
            t_a = G.LEAD_NS + (rf + G.PREAMBLE_NS if pre else 0)
            pts = []
            for i, slew in enumerate(G.SLEWS_NS):
                r = ramp(slew)
                t_b = t_a + r + G.PREAMBLE_NS
                edges = pre + [(pin, t_a + r / 2, int(first == "rise"), slew),
                               (pin, t_b + r / 2, int(first != "rise"), slew)]
                pts.append(point((i,), vdd, start, edges, q, light, t_b + r + G.PREAMBLE_NS,
                                 ("passive", pin, first, t_a, t_b)))
            tasks.append(dict(base, what=("passive", pin), side={"side": s}, nodeset=stored(cell, keep),
                              points=pts))
    # Leakage: every state of (CLK, D, RESET_B) with each Q that it can hold, as operating
    # points (a transient's end is no steady state: inner stack nodes drain for ns).
    states, nodesets = [], []
    for cv in (0, 1):
        for dv in (0, 1):
            for rv in (0, 1):
                for qv in ((0, 1) if rv else (0,)):
                    states.append(({clk: cv, d: dv, rst: rv}, {q: qv}))
                    # The master holds Q's level while the clock is high, else it follows D.
                    nodesets.append(inner(cell, qv, qv if cv else dv))
    tasks.append(dict(kind="op", cell=name, corner=corner, states=states, nodesets=nodesets))
    for task in tasks:
        for p in task.get("points", []):
            p["stored"] = task["nodeset"][q]
    return _rows(tasks, G.ROWS_A_CHUNK * len(loads))


def _rows(tasks, size):
    """The delay tables' tasks, one a slew row, joined into chunks of `size` points."""
    out = []
    for t in tasks:
        last = out[-1] if out else None
        if (t.get("what", ("",))[0] in ("clk_q", "rst_q") and last is not None
                and all(last.get(k) == t.get(k) for k in ("kind", "what", "side", "nodeset"))
                and len(last["points"]) + len(t["points"]) <= size):
            out[-1] = dict(last, points=last["points"] + t["points"])
        else:
            out.append(t)
    return out


# --- constraints -----------------------------------------------------------------------

def bracket(slew_c, slew_r):
    """(lo, hi) of a setup, hold, recovery or removal search, in ns: BRACKET_NS widened by
    BRACKET_PER_RAMP of the mean ramp of the two edges, since a slow edge moves the limit."""
    both = (ramp(slew_c) + ramp(slew_r)) / 2
    return (G.BRACKET_NS[0] - G.BRACKET_PER_RAMP * both, G.BRACKET_NS[1] + G.BRACKET_PER_RAMP * both)


def near(index):
    """The grid points whose limits place the first window of a constraint table's point."""
    i, j = index
    a, b = G.SEARCH_ANCHOR
    di, dj = (a > i) - (a < i), (b > j) - (b < j)
    if di and dj:                                        # a square towards the anchor
        return ((i + di, j), (i, j + dj), (i + di, j + dj))
    if not (di or dj):
        return ()
    one, two = (i + di, j + dj), (i + 2 * di, j + 2 * dj)
    return (one,) if one == G.SEARCH_ANCHOR else (one, two)


def searches(name, corner):
    """Every constraint search of a flip-flop at one corner, with its bracket.

    gap: for setup and recovery, how long the constrained edge comes before the clock's
    rise; for hold and removal, how long after it; for a pulse, its width. Each is a
    dict(type, pin, related, edge, index, side, lo, hi, near, windows, ...) that
    search_point() runs. windows are the windows of grid points bisected in turn, the
    whole bracket last. A table point's are None until its near points have limits.
    """
    cell = cells.cell(name)
    clk, d, rst, q = roles(cell)
    cs = G.CONSTRAINT_SLEWS_NS
    whole = (0, 2 ** G.BISECT_STEPS)
    out = []
    for i, sc in enumerate(cs):
        for j, sr in enumerate(cs):
            lo, hi = bracket(sc, sr)
            points = near((i, j))
            base = dict(index=(i, j), side={}, lo=lo, hi=hi, near=points,
                        windows=None if points else (whole,))
            for edge in ("rise", "fall"):
                new = int(edge == "rise")
                out.append(dict(base, type="setup", pin=d, related=clk, edge=edge, want=new))
                out.append(dict(base, type="hold", pin=d, related=clk, edge=edge, want=1 - new))
            out.append(dict(base, type="recovery", pin=rst, related=clk, edge="rise", want=1))
            out.append(dict(base, type="removal", pin=rst, related=clk, edge="rise", want=0))
    # A pulse is first run one grid step above its own ramp.
    for i, s in enumerate(cs):
        r = ramp(s)
        base = dict(index=(i,), lo=r, hi=r + G.PULSE_SPAN_NS, near=(), windows=((0, 2), whole))
        for new in (0, 1):
            for edge in ("rise", "fall"):
                out.append(dict(base, type="pulse", pin=clk, related=clk, edge=edge,
                                side={q: new}, want=new))
        for c in (0, 1):
            out.append(dict(base, type="pulse", pin=rst, related=rst, edge="fall",
                            side={clk: c}, want=0))
    for s in out:
        s.update(cell=name, roles=(clk, d, rst, q))
    return out


def search_point(s, corner, gap, ref=None):
    """The run of search s at this gap (ns): (nodeset, point). Given the search's reference
    delays (ns, one a part), the run stops once a part has failed (`fail_when`)."""
    clk, d, rst, q = s["roles"]
    vdd, fast = corner["vdd"], G.SLEWS_NS[0]
    rf = ramp(fast)
    settle = _settle(G.CONSTRAINT_LOAD_PF, 1)
    typ, lo, hi = s["type"], s["lo"], s["hi"]
    if typ == "pulse":
        slew = G.CONSTRAINT_SLEWS_NS[s["index"][0]]
        r = ramp(slew)
        if s["pin"] == clk and s["edge"] == "rise":     # CLK high: Q takes D at the rise
            start, stored_q, pre = {clk: 0, d: s["want"], rst: 1}, 1 - s["want"], []
            t = G.LEAD_NS + r / 2
            edges = [(clk, t, 1, slew), (clk, t + gap, 0, slew)]
            trace = (clk, "rise", s["want"])
        elif s["pin"] == clk:                            # CLK low: the master takes the new D
            start, stored_q = {clk: 0, d: 1 - s["want"], rst: 1}, 1 - s["want"]
            t1 = G.LEAD_NS + rf / 2
            t2 = t1 + rf / 2 + G.PREAMBLE_NS + rf / 2
            pre = [(clk, t1, 1, fast), (d, t2, s["want"], fast)]
            t = t2 + rf / 2 + G.PREAMBLE_NS + r / 2
            edges = pre + [(clk, t, 0, slew), (clk, t + gap, 1, slew)]
            trace = (clk, "rise", s["want"])
        else:                                            # RESET_B low: Q clears and stays 0
            c = s["side"][clk]
            start, stored_q = {clk: 0, d: 1, rst: 1}, 1
            pre = [(clk, G.LEAD_NS + rf / 2, 1, fast)] if c else []
            t = G.LEAD_NS + (rf + G.PREAMBLE_NS if c else 0) + r / 2
            edges = pre + [(rst, t, 0, slew), (rst, t + gap, 1, slew)]
            trace = (rst, "fall", 0)
        stop = t + gap + r / 2 + settle
    else:
        i, j = s["index"]
        sc, sr = G.CONSTRAINT_SLEWS_NS[i], G.CONSTRAINT_SLEWS_NS[j]
        rc, rr = ramp(sc), ramp(sr)
        new = int(s["edge"] == "rise")
        # Each run starts its first ramp at LEAD_NS, so a run is no longer than its gap
        # needs, and stops SETTLE after its last ramp.
        if typ in ("setup", "recovery"):                 # the constrained edge comes first
            t = G.LEAD_NS + max(gap + rc / 2, rr / 2)
            con = t - gap
            stop = max(t + rr / 2, con + rc / 2) + settle
        else:                                            # hold, removal: it comes after
            t = G.LEAD_NS + max(rr / 2, rc / 2 - gap)
            con = t + gap
            stop = max(t + gap + rc / 2, t + rr / 2) + settle
        if s["pin"] == d:        # D moves to `new`; before, Q and D hold the other level (setup)
            old = 1 - new        # or Q holds `new` (hold: the clock must take the old D)
            start, stored_q = {clk: 0, d: old, rst: 1}, (old if typ == "setup" else new)
        else:                    # RESET_B rises from a cleared Q, with D = 1
            start, stored_q = {clk: 0, d: 1, rst: 0}, 0
        edges = [(clk, t, 1, sr), (s["pin"], con, new, sc)]
        trace = (clk, "rise", s["want"])
    # The same edges again after a clock cycle that stored Q's old level. A step passes
    # when both parts do, so a search finds the later of the two limits. Removal runs from
    # DC alone, since the cycle moved none of its limits.
    parts = [(edges, None)]
    if typ != "removal":
        first = edges
        edges, shift = again((clk, d, rst, q), start, edges, stored_q, stop, settle)
        parts = [(first, stop), (edges[len(first):], None)]
        stop += shift
        then = dict(from_ns=parts[0][1], measure=("trace",) + trace)
    else:
        then = None
    pt = point(("gap", round(gap, 6)), vdd, start, edges, q, G.CONSTRAINT_LOAD_PF, stop,
               ("trace",) + trace, then=then)
    pt["stored"] = stored_q
    if typ == "removal" or ref is not None:
        refs = [None] * len(parts) if typ == "removal" else list(ref)
        if len(refs) != len(parts):
            raise SequenceError(f"{typ} {s['index']}: {len(refs)} reference delays for {len(parts)} parts")
        when = [failed(trace, typ == "removal", vdd, part, before or stop, r, q)
                for (part, before), r in zip(parts, refs)]
        pt["fail_when"] = [(a, b if b < stop else None, *rest) for a, b, *rest in when if a < b]
    return stored(cells.cell(s["cell"]), stored_q), pt


def failed(trace, removal, vdd, edges, before_ns, ref_ns, out):
    """When one part of a search run, which ends at before_ns, has failed for certain:
    (after ns, before ns, output, comparison, volts). Once the related edge's 50 % time plus
    the reference delay and PUSH_OUT of it has passed, an output still short of 50 % towards
    its new level can only cross later; a removal fails once the output moves past STAND.
    The 1 fs keeps passes() on the failing side of its rounding."""
    related, rel_edge, want = trace
    t_rel = max(t50 for p, t50, v, _ in edges if p == related and v == int(rel_edge == "rise"))
    if removal:
        return (t_rel, before_ns, out, ">" if want == 0 else "<",
                vdd * (G.STAND if want == 0 else 1 - G.STAND))
    return (t_rel + (1 + G.PUSH_OUT) * ref_ns + 1e-6, before_ns, out, "<" if want else ">",
            vdd * G.DELAY_AT)


def gap(s, k):
    """The gap (ns) of grid point k of search s: 2 ** BISECT_STEPS steps span its bracket."""
    return s["lo"] + k * (s["hi"] - s["lo"]) / 2 ** G.BISECT_STEPS


def _parts(s, m, what):
    """The measures of a step's run: its run from DC and, where there is one, the run after
    a clock cycle; a run stopped once failed (`stopped`) holds the parts it ran."""
    parts = m.get("parts", [m]) if isinstance(m, dict) else None
    if not parts or not all(isinstance(x, dict) and {"end", "delay", "stand"} <= x.keys() for x in parts):
        raise M.MeasureError(f"{s['type']} {s['pin']} {s['index']}: no {what} in {m!r}")
    return parts


def passes(s, m, ref):
    """Whether one step's runs keep the criterion, each against its reference's delay (ns).
    A run stopped as failed must show a failing part."""
    parts = _parts(s, m, "measure")
    stopped = m.get("stopped", False)
    if s["type"] == "removal":
        ok = [x["end"] and x["stand"] <= G.STAND for x in parts]
    else:
        refs = ref if isinstance(ref, (list, tuple)) else [ref]
        if (len(refs) < len(parts) or (len(refs) > len(parts) and not stopped)
                or not all(r is not None and r > 0 for r in refs)):
            raise M.MeasureError(f"{s['type']} {s['pin']} {s['index']}: no reference delay")
        ok = [x["end"] and x["delay"] is not None and x["delay"] <= (1 + G.PUSH_OUT) * r
              for x, r in zip(parts, refs)]
    if stopped and all(ok):
        raise M.MeasureError(f"{s['type']} {s['pin']} {s['index']}: a run stopped as failed, "
                             f"and every part it ran passes")
    return all(ok) and not stopped


def reference(s, m):
    """The reference delays (ns) of a search from its run at hi, one a run; a run that
    fails there has a bracket too short, and fails."""
    parts = _parts(s, m, "reference measure")
    if m.get("stopped", False):
        raise M.MeasureError(f"{s['type']} {s['pin']} {s['index']}: the reference run stopped early")
    if s["type"] == "removal":
        if not all(x["end"] and x["stand"] <= G.STAND for x in parts):
            raise M.MeasureError(f"removal {s['index']}: Q does not stand at the far end {s['hi']} ns")
        return None
    if not all(x["end"] and x["delay"] is not None for x in parts):
        raise M.MeasureError(f"{s['type']} {s['pin']} {s['edge']} {s['index']} {s['side']}: "
                             f"Q does not reach {s['want']} at the far end {s['hi']} ns")
    return [x["delay"] for x in parts]


def walk(window, known):
    """Bisect a window (a, b] of grid points on the results known {k: passed}:
    (lo, hi, the next point to run or None when lo and hi meet)."""
    lo, hi = window
    while hi - lo > 1:
        k = (lo + hi) // 2
        if k not in known:
            return lo, hi, k
        lo, hi = (lo, k) if known[k] else (k, hi)
    return lo, hi, None


def held(s, lo, hi, known):
    """Whether a walk's end shows the limit: hi passed and lo failed, both run. A pulse's
    lo may be its own ramp, where the two edges meet."""
    low = known.get(lo) is False or (lo == 0 and s["type"] == "pulse")
    return known.get(hi) is True and low


def next_step(s, windows, known):
    """(window, grid point) of the next run of search s; the point is None when a window
    holds its limit or the last window is walked."""
    for n, w in enumerate(windows):
        lo, hi, k = walk(w, known)
        if k is not None or held(s, lo, hi, known):
            return n, k
    return n, None


def bisect(s, windows, known):
    """The limit (ns) of search s from its results known {grid point: passed}: the first
    window that holds it. A window whose walk ends on a point not run (every step passed,
    or none did) may not hold the limit, and the next one is walked."""
    for w in windows:
        lo, hi, k = walk(w, known)
        if k is not None:
            raise ValueError(f"{s['type']} {s['index']}: grid point {k} of {w} is not run")
        if held(s, lo, hi, known):
            return gap(s, hi)
    if known.get(hi) is not True:
        raise M.MeasureError(f"{s['type']} {s['pin']} {s['edge']} {s['index']} {s['side']}: no step "
                             f"passes, so the limit is above the bracket's {s['hi']} ns")
    raise M.MeasureError(f"{s['type']} {s['pin']} {s['edge']} {s['index']}: every step "
                         f"passes, so the limit is below the bracket's {s['lo']} ns")


def predict(s, limits):
    """A table point's limit (ns) from those of its near points, in their order: the
    anchor's own next to it, a straight line in slew through two in line, or a plane
    through three of a square."""
    if len(limits) == 1:
        return limits[0]
    if len(limits) == 2:
        axis = int(s["near"][0][0] == s["index"][0])
        x, x1, x2 = (G.CONSTRAINT_SLEWS_NS[p[axis]] for p in (s["index"], *s["near"]))
        return limits[0] + (limits[0] - limits[1]) * (x - x1) / (x1 - x2)
    return limits[0] + limits[1] - limits[2]


def windows(s, limits):
    """A table point's windows: SEARCH_WINDOW_STEPS about the predicted limit, within the
    bracket, then the whole bracket."""
    n, w = 2 ** G.BISECT_STEPS, G.SEARCH_WINDOW_STEPS[len(limits)]
    if w & (w - 1) or not 2 <= w <= n:
        raise ValueError(f"a window of {w} grid steps is no power of two within the bracket's {n}")
    k = round((predict(s, limits) - s["lo"]) / (s["hi"] - s["lo"]) * n)
    a = min(max(k - w // 2, 0), n - w)
    return ((a, a + w), (0, n))


def step_tasks(ss, corner, gaps, refs=None):
    """Tasks that run search ss[k] at gaps[k], against its reference delays refs[k] where
    given, in chunks of SEQ_CHUNK with one nodeset each."""
    by = {}
    for k, (s, gap_ns) in enumerate(zip(ss, gaps)):
        nodeset, pt = search_point(s, corner, gap_ns, refs[k] if refs else None)
        pt["index"] = k
        by.setdefault(tuple(sorted(nodeset.items())), []).append(pt)
    tasks = []
    for nodeset, pts in sorted(by.items()):
        base = dict(kind="seq", cell=ss[0]["cell"], corner=corner, what=("search",), side={},
                    nodeset=dict(nodeset), options=G.SEARCH_OPTIONS)
        # Runs of like length share a chunk, and the longest chunks go to the pool first.
        tasks += _chunks(base, sorted(pts, key=lambda p: (-p["stop_ns"], p["index"])), G.SEQ_CHUNK)
    return tasks


def search_runs(name, corner):
    """The most runs the constraint searches of one corner can take: a reference each
    (removal has none), the steps of each first window, and a whole bracket for each of
    SEARCH_MISSES windows that do not hold their limit."""
    total = G.SEARCH_MISSES * G.BISECT_STEPS
    for s in searches(name, corner):
        a, b = s["windows"][0] if s["windows"] else (0, G.SEARCH_WINDOW_STEPS[len(s["near"])])
        total += (s["type"] != "removal") + (b - a).bit_length() - 1
    return total


def constraints(name, corners, execute):
    """{corner name: [(search, limit ns, reference ns)]}: every search of every corner,
    stepped together, one step of each search a pass.

    execute(tasks) runs tasks on the pool and returns their results in order. Every
    reference runs in the first pass, so that each step's run can stop once it has failed;
    a table point waits for the limits of its near points. More than SEARCH_MISSES windows
    left at one corner fail before the next run, so the runs stay within search_runs().
    Each search gets `runs`, the runs it took.
    """
    ss = [(c, s) for c in corners for s in searches(name, c)]
    table = {(c["name"], s["type"], s["pin"], s["edge"], s["index"]): k
             for k, (c, s) in enumerate(ss) if s["type"] != "pulse"}
    wins, stage = [s["windows"] for _, s in ss], [0] * len(ss)
    known = [{} for _ in ss]
    refs, found, misses = {}, {}, {c["name"]: 0 for c in corners}
    for _, s in ss:
        s["runs"] = 0

    def run(jobs):
        """The measures of jobs [(search, grid point or "ref")], in order."""
        tasks = []
        for c in corners:
            idx = [n for n, (k, _) in enumerate(jobs) if ss[k][0] is c]
            sub = [ss[jobs[n][0]][1] for n in idx]
            gaps = [s["hi"] if jobs[n][1] == "ref" else gap(s, jobs[n][1]) for n, s in zip(idx, sub)]
            against = [None if jobs[n][1] == "ref" else refs.get(jobs[n][0]) for n in idx]
            part = step_tasks(sub, c, gaps, against) if idx else []
            for t in part:
                for p in t["points"]:
                    p["index"] = idx[p["index"]]
            tasks += part
        tasks.sort(key=lambda t: -sum(p["stop_ns"] for p in t["points"]))
        out = [None] * len(jobs)
        for rs in execute(tasks):
            for r in rs:
                n = r.get("index") if isinstance(r, dict) else None
                if not isinstance(n, int) or not 0 <= n < len(jobs) or out[n] is not None:
                    raise M.MeasureError(f"{name}: a search run came back as {r!r}")
                out[n] = r
        if None in out:
            k, what = jobs[out.index(None)]
            s = ss[k][1]
            raise M.MeasureError(f"{name}: no result of {s['type']} {s['pin']} {s['index']} at {what}")
        return out

    while True:
        # limits held, then the windows they place
        for k, (c, s) in enumerate(ss):
            if k not in found and wins[k] is not None and next_step(s, wins[k], known[k])[1] is None:
                found[k] = bisect(s, wins[k], known[k])
        for k, (c, s) in enumerate(ss):
            if wins[k] is None:
                ks = [table[(c["name"], s["type"], s["pin"], s["edge"], p)] for p in s["near"]]
                if all(n in found for n in ks):
                    wins[k] = windows(s, [found[n] for n in ks])

        jobs = []
        for k, (c, s) in enumerate(ss):
            if k not in refs and s["type"] != "removal":
                jobs.append((k, "ref"))
                continue
            if k in found or wins[k] is None:
                continue
            n, point = next_step(s, wins[k], known[k])
            if n > stage[k]:
                misses[c["name"]] += n - stage[k]
                stage[k] = n
                if misses[c["name"]] > G.SEARCH_MISSES:
                    raise M.MeasureError(
                        f"{name} at {c['name']}: more than {G.SEARCH_MISSES} search windows miss "
                        f"their limit, the last {s['type']} {s['pin']} {s['edge']} {s['index']}")
            jobs.append((k, point))
        if not jobs:
            break

        res = run(jobs)
        for (k, what), m in zip(jobs, res):
            ss[k][1]["runs"] += 1
            if what == "ref":
                refs[k] = reference(ss[k][1], m)
        for (k, what), m in zip(jobs, res):
            if what != "ref":
                known[k][what] = passes(ss[k][1], m, refs.get(k))
    out = {c["name"]: [] for c in corners}
    for k, (c, s) in enumerate(ss):
        out[c["name"]].append((s, found[k], refs.get(k)))
    return out


def tables(name, corner, tasks, results, found):
    """The Liberty content of a flip-flop at one corner.

    found: [(search, limit, reference)] of this corner. Delay tables keep the worst side
    state of each figure at each point (logic.worst); a pulse width, the longest of its sides.
    """
    cell = cells.cell(name)
    clk, d, rst, q = roles(cell)
    vdd = corner["vdd"]
    loads = list(G.loads(name))
    grid, passive, leakage = {}, {}, []
    for task, res in zip(tasks, results):
        what = task.get("what", ("op",))
        if what[0] in ("clk_q", "rst_q"):
            for r in res:
                kind, edge = r.get("what", what)
                rel = clk if kind == "clk_q" else rst
                grid.setdefault((rel, edge), {}).setdefault(r["index"], []).append(r)
        elif what[0] == "passive":
            for r in res:
                for edge in ("rise", "fall"):
                    passive.setdefault((what[1], edge, r["index"][0]), []).append(r[edge])
        elif task["kind"] == "op":
            leakage += [dict(r, state={**r["state"], **expect}) for r, (_, expect) in zip(res, task["states"])]
    arcs = {}
    for (rel, edge), g in sorted(grid.items()):
        if len(g) != len(G.SLEWS_NS) * len(loads):
            raise ValueError(f"{name} {rel}->{q} {edge}: {len(g)} points, "
                             f"not {len(G.SLEWS_NS)} x {len(loads)}")
        pick = {ij: L.worst(c) for ij, c in g.items()}
        t = arcs.setdefault((rel, q), {})
        for key in ("delay", "slew", "energy"):
            t[(key, edge)] = [[pick[(i, j)][key] for j in range(len(loads))]
                              for i in range(len(G.SLEWS_NS))]
    energy, caps = {}, {}
    for pin in (d, clk, rst):
        rows = {}
        for edge in ("rise", "fall"):
            rows[edge] = []
            for i in range(len(G.SLEWS_NS)):
                got = passive.get((pin, edge, i))
                if not got:
                    raise ValueError(f"{name} {pin}: no {edge} energy at slew {i}")
                rows[edge].append(sum(x["energy"] for x in got) / len(got))
        energy[pin] = rows
        charge = {e: [abs(x["charge"]) for i in range(len(G.SLEWS_NS)) for x in passive[(pin, e, i)]]
                  for e in ("rise", "fall")}
        r_, f_ = (sum(v) / len(v) / vdd for v in (charge["rise"], charge["fall"]))
        caps[pin] = dict(rise=r_, fall=f_, mean=(r_ + f_) / 2)
    cons, pulses = {}, {}
    for s, limit, _ in found:
        if s["type"] == "pulse":
            k = (s["pin"], s["edge"])
            row = pulses.setdefault(k, [None] * len(G.CONSTRAINT_SLEWS_NS))
            i = s["index"][0]
            row[i] = limit if row[i] is None else max(row[i], limit)
        else:
            k = (s["type"], s["pin"], s["related"], s["edge"])
            n = len(G.CONSTRAINT_SLEWS_NS)
            tab = cons.setdefault(k, [[None] * n for _ in range(n)])
            i, j = s["index"]
            tab[i][j] = limit
    for k, tab in list(cons.items()) + list(pulses.items()):
        if any(v is None for row in (tab if isinstance(tab[0], list) else [tab]) for v in row):
            raise ValueError(f"{name}: {k} is missing a point")
    if not leakage:
        raise ValueError(f"{name} at {corner['name']}: no leakage states")
    return dict(name=name, cell=cell, slews=list(G.SLEWS_NS), loads=loads, arcs=arcs,
                caps=caps, energy=energy, leakage=leakage, constraints=cons, pulses=pulses,
                constraint_slews=list(G.CONSTRAINT_SLEWS_NS))
