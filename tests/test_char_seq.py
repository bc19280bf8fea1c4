"""The flip-flop's sequences, searches and tables (welts.char.seq), without ngspice."""
import pytest

from welts.char import grid as G
from welts.char import measure as M
from welts.char import models
from welts.char import run as R
from welts.char import seq as Q

TYP = models.corner("typ_1p20V_25C")
NAME = "WE_DFFRQ_X2"


def test_waves_centre_each_ramp_on_its_50_percent_time():
    w = Q.waves(1.2, {"CLK": 0, "D": 1}, [("CLK", 1.0, 1, 0.06)])
    # 20-80 % in 60 ps is a full ramp of 100 ps: from 0.95 to 1.05 ns.
    assert w["CLK"] == [(0.0, 0.0), pytest.approx((0.95, 0.0)), pytest.approx((1.05, 1.2))]
    assert w["D"] == [(0.0, 1.2)]


@pytest.mark.parametrize("edges", [
    [("CLK", 1.0, 1, 0.06), ("CLK", 1.099, 0, 0.06)],    # starts 1 ps before the last one ends
    [("CLK", 1.0, 0, 0.06)],                              # to the level it already has
    [("CLK", 0.04, 1, 0.06)],                             # would start before time 0
    [("RESET_B", 1.0, 1, 0.06)],                          # a pin with no start level
])
def test_a_sequence_that_cannot_be_drawn_fails(edges):
    with pytest.raises(Q.SequenceError):
        Q.waves(1.2, {"CLK": 0}, edges)


def test_edges_one_step_apart_are_drawn():
    w = Q.waves(1.2, {"CLK": 0}, [("CLK", 1.0, 1, 0.06), ("CLK", 1.101, 0, 0.06)])
    assert len(w["CLK"]) == 5


def test_a_point_that_stops_before_its_last_edge_ends_fails():
    with pytest.raises(Q.SequenceError):
        Q.point(0, 1.2, {"CLK": 0}, [("CLK", 1.0, 1, 0.06)], "Q", 0.001, 1.04, ("edge",))


def test_bracket_widens_with_the_ramps():
    fast, slow = Q.bracket(0.0186, 0.0186), Q.bracket(2.5074, 2.5074)
    assert fast[0] < 0 < fast[1] and slow[0] < fast[0] and slow[1] > fast[1]
    # The widest bracket is resolved to under 4 ps by the ten steps.
    assert (slow[1] - slow[0]) / 2 ** G.BISECT_STEPS < 0.004


def test_searches_and_run_count():
    ss = Q.searches(NAME, TYP)
    kinds = [s["type"] for s in ss]
    # 16 points of setup and hold for each D edge, of recovery and removal; pulses: CLK
    # high and low for either new Q, RESET_B low with the clock low and high, 4 slews each.
    assert (kinds.count("setup"), kinds.count("hold"), kinds.count("recovery"),
            kinds.count("removal"), kinds.count("pulse")) == (32, 32, 16, 16, 24)
    # Each of the six tables: the anchor, four points next to it, two in line beyond them
    # and nine in squares.
    near = [len(s["near"]) for s in ss if s["type"] != "pulse"]
    assert [near.count(n) for n in (0, 1, 2, 3)] == [6, 24, 12, 54]
    # 104 references; whole brackets of 10 steps, windows of 256, 128 and 32 steps, a
    # pulse's one step at its ramp; and 10 steps for each window allowed to miss.
    assert Q.search_runs(NAME, TYP) == (104 + 6 * 10 + 24 * 8 + 12 * 7 + 54 * 5 + 24 * 1
                                        + G.SEARCH_MISSES * G.BISECT_STEPS) == 974


def test_the_flip_flop_keeps_its_run_budget():
    # DR6: the characteriser prints these counts, and each corner stays in budget.
    for c in models.corners():
        tran, ops = R.runs(Q.plan(NAME, c))
        # CLK->Q, two edges, and RESET_B->Q, two clock states x two D levels, 8 slews x 6
        # loads each; the own energy of three pins in two side states, 8 slews each; 12
        # leakage states; the searches' bound.
        assert (tran, ops) == (2 * 48 + 4 * 48 + 48, 12)
        assert tran + ops + Q.search_runs(NAME, c) == 1322 <= G.SEQ_RUN_BUDGET


def test_every_search_point_can_be_drawn_from_its_first_step_to_its_far_end():
    # Steps fall strictly inside the bracket; the nearest to lo is one step above it
    # (at lo itself a pulse's two ramps would meet).
    for s in Q.searches(NAME, TYP):
        for gap in (Q.gap(s, 1), s["hi"]):
            nodeset, pt = Q.search_point(s, TYP, gap)
            assert pt["stop_ns"] > 0 and nodeset["Q"] == pt["stored"]


def one(kind="setup", index=(0, 0)):
    return dict(type=kind, pin="D", related="CLK", edge="rise", index=index, side={},
                want=1, lo=-0.4, hi=0.8)


def test_passes_just_inside_and_just_past_the_push_out():
    s, ref = one(), 0.200
    limit = (1 + G.PUSH_OUT) * ref
    assert Q.passes(s, dict(delay=limit - 1e-6, end=True, stand=0), ref)
    assert not Q.passes(s, dict(delay=limit + 1e-6, end=True, stand=0), ref)
    # In time but not settled, or never crossing, fails.
    assert not Q.passes(s, dict(delay=0.1, end=False, stand=0), ref)
    assert not Q.passes(s, dict(delay=None, end=True, stand=0), ref)


def test_removal_passes_while_q_stands():
    s = one("removal")
    assert Q.passes(s, dict(delay=None, end=True, stand=G.STAND - 1e-6), None)
    assert not Q.passes(s, dict(delay=None, end=True, stand=G.STAND + 1e-6), None)


def test_a_search_with_no_reference_or_a_garbled_measure_fails():
    with pytest.raises(M.MeasureError):
        Q.passes(one(), dict(delay=0.1, end=True, stand=0), None)
    with pytest.raises(M.MeasureError):
        Q.passes(one(), dict(delay=0.1), 0.2)
    with pytest.raises(M.MeasureError):
        Q.reference(one(), None)


N = 2 ** G.BISECT_STEPS
WHOLE = ((0, N),)


def step(s, k):
    """A limit half a grid step below grid point k, so that k is the first to pass."""
    return Q.gap(s, k) - (s["hi"] - s["lo"]) / N / 2


def search(s, windows, limit):
    """(limit found, the last window walked, runs) of a cell whose gaps from `limit` up pass."""
    known, last = {}, 0
    while (got := Q.next_step(s, windows, known))[1] is not None:
        last, k = got
        known[k] = Q.gap(s, k) >= limit
    return Q.bisect(s, windows, known), last, len(known)


@pytest.mark.parametrize("k", [2, 37, 512, 1000, N - 1])
def test_the_whole_bracket_finds_the_first_passing_point_in_ten_steps(k):
    s = one()
    found, last, runs = search(s, WHOLE, step(s, k))
    assert found == pytest.approx(Q.gap(s, k)) and runs == G.BISECT_STEPS


def test_a_limit_outside_the_bracket_fails():
    s = one()
    with pytest.raises(M.MeasureError, match="every step passes"):
        search(s, WHOLE, step(s, 0))
    with pytest.raises(M.MeasureError, match="no step passes"):
        search(s, WHOLE, step(s, N))


# A window of 32 steps, (300, 332]: its first step is at 316. A walk of the whole bracket
# stops where it meets the window's steps: 301 and 331 need only 300 and 332 from it.
@pytest.mark.parametrize("k, last, runs", [
    (302, 0, 5),           # just inside: 301 fails and 302 passes, both run
    (331, 0, 5),           # just inside at the top: 330 fails, 331 passes
    (316, 0, 5),
    (301, 1, 5 + 7),       # every step passes, but 300 was not run: 512 256 384 320 288 296 300
    (332, 1, 5 + 7),       # none passes, and 332 was not run: 512 256 384 320 352 336 332
    (299, 1, 5 + 9),       # just below: 304 of the whole bracket's ten was run in the window
    (700, 1, 5 + 10),
])
def test_a_window_holds_its_limit_or_falls_back_to_the_whole_bracket(k, last, runs):
    s = one()
    limit = step(s, k)
    found, n, count = search(s, ((300, 332),) + WHOLE, limit)
    assert found == pytest.approx(Q.gap(s, k)) == pytest.approx(search(s, WHOLE, limit)[0])
    assert (n, count) == (last, runs)


def test_a_pulse_that_passes_at_its_ramp_takes_one_step():
    s = dict(one("pulse", (1,)), lo=0.8606, hi=1.4606)
    found, last, runs = search(s, ((0, 2),) + WHOLE, s["lo"])
    assert found == pytest.approx(s["lo"] + 0.6 / N) and (last, runs) == (0, 1)


def test_a_pulse_that_fails_at_its_ramp_bisects_its_whole_bracket():
    s = dict(one("pulse", (0,)), lo=0.031, hi=0.631)
    # Just past the ramp: the whole bracket's last step would be the ramp's, already run.
    found, last, runs = search(s, ((0, 2),) + WHOLE, step(s, 2))
    assert found == pytest.approx(Q.gap(s, 2)) and (last, runs) == (1, 1 + 9)
    found, last, runs = search(s, ((0, 2),) + WHOLE, step(s, 84))
    assert found == pytest.approx(Q.gap(s, 84)) and (last, runs) == (1, 1 + 10)


def test_bisection_takes_every_step_it_needs():
    s = one()
    known = {512: True, 256: False, 384: True}
    with pytest.raises(ValueError):
        Q.bisect(s, WHOLE, known)


def test_near_points_lead_back_to_the_anchor():
    assert G.SEARCH_ANCHOR == (1, 1) and Q.near((1, 1)) == ()
    assert Q.near((0, 1)) == Q.near((1, 2)) == ((1, 1),)
    assert Q.near((3, 1)) == ((2, 1), (1, 1))
    assert Q.near((1, 3)) == ((1, 2), (1, 1))
    assert Q.near((0, 0)) == ((1, 0), (0, 1), (1, 1))
    assert Q.near((3, 3)) == ((2, 3), (3, 2), (2, 2))


def test_a_table_that_is_a_plane_in_slew_is_predicted_exactly():
    cs = G.CONSTRAINT_SLEWS_NS

    def limit(i, j):
        return 0.05 + 0.3 * cs[i] - 0.1 * cs[j]
    for index in ((0, 1), (3, 1), (1, 3), (0, 0), (3, 3), (2, 3)):
        s = one(index=index)
        s["near"] = Q.near(index)
        assert Q.predict(s, [limit(*p) for p in s["near"]]) == pytest.approx(
            limit(*index) if len(s["near"]) > 1 else limit(1, 1))


def test_a_window_stays_inside_its_bracket():
    s = dict(one(index=(2, 2)), near=Q.near((2, 2)))
    w = G.SEARCH_WINDOW_STEPS[3]
    k = round(0.5 / 1.2 * N)                  # 0.1 ns in (-0.4, 0.8)
    assert Q.windows(s, [0.1, 0.1, 0.1]) == ((k - w // 2, k + w // 2),) + WHOLE
    assert Q.windows(s, [-5.0, 0.0, 0.0]) == ((0, w),) + WHOLE
    assert Q.windows(s, [5.0, 0.0, 0.0]) == ((N - w, N),) + WHOLE


def truth(s):
    """A limit for each search: tables smooth in slew, the pulses at 18.6 ps slew 49 steps
    above their ramp, the others passing at it."""
    if s["type"] == "pulse":
        return step(s, 50) if s["index"] == (0,) else s["lo"]
    i, j = s["index"]
    cs = G.CONSTRAINT_SLEWS_NS
    return 0.02 + 0.1 * cs[i] - 0.05 * cs[j] + 0.01 * cs[i] * cs[j] + 0.003 * (s["type"] == "hold")


def runner(limit_of, drop=None, garble=None):
    """An execute() that measures each search run against limit_of(search); a run of `drop`
    comes back missing, of `garble` without its figures."""
    probe = {}
    original = Q.search_point

    def point(s, corner, gap, ref=None):
        nodeset, pt = original(s, corner, gap, ref)
        probe[id(pt)] = (s, gap)
        return nodeset, pt

    def execute(tasks):
        out = []
        for t in tasks:
            rs = []
            for p in t["points"]:
                s, gap = probe[id(p)]
                if (s["type"], s["index"]) == drop:
                    continue
                ok = gap >= limit_of(s)
                one = dict(end=True, stand=0.0 if ok else 0.5, delay=0.2 if ok else 0.5)
                r = dict(index=p["index"], **(dict(parts=[one, one]) if p.get("then") else one))
                if not ok and p.get("fail_when"):
                    # a failing run stops in its first part
                    r = dict(index=p["index"], parts=[dict(one, end=False)], stopped=True)
                rs.append({"index": p["index"]} if (s["type"], s["index"]) == garble else r)
            out.append(rs)
        return out
    return point, execute


def test_the_searches_of_a_corner_find_the_whole_brackets_limits_in_fewer_runs(monkeypatch):
    point, execute = runner(truth)
    monkeypatch.setattr(Q, "search_point", point)
    found = Q.constraints(NAME, [TYP], execute)[TYP["name"]]
    assert len(found) == 120
    for s, limit, ref in found:
        whole = search(s, WHOLE, truth(s))[0] if s["type"] != "pulse" else (
            Q.gap(s, 50) if s["index"] == (0,) else Q.gap(s, 1))
        assert limit == pytest.approx(whole, abs=1e-12)
        assert (ref is None) == (s["type"] == "removal")
    # No window misses but the six pulses at 18.6 ps: references, whole brackets of the
    # anchors and those pulses, windows, and one step of every other pulse.
    runs = sum(s["runs"] for s, _, _ in found)
    assert runs == 104 + 6 * 10 + 24 * 8 + 12 * 7 + 54 * 5 + 6 * (1 + 10) + 18 * 1 == 794
    assert runs <= Q.search_runs(NAME, TYP)


def test_more_windows_missing_than_allowed_fail(monkeypatch):
    point, execute = runner(truth)
    monkeypatch.setattr(Q, "search_point", point)
    monkeypatch.setattr(G, "SEARCH_MISSES", 5)       # the six pulses at 18.6 ps miss
    with pytest.raises(M.MeasureError, match="more than 5"):
        Q.constraints(NAME, [TYP], execute)


@pytest.mark.parametrize("bad", ["drop", "garble"])
def test_a_missing_or_garbled_search_result_fails(monkeypatch, bad):
    point, execute = runner(truth, **{bad: ("hold", (2, 3))})
    monkeypatch.setattr(Q, "search_point", point)
    with pytest.raises(M.MeasureError):
        Q.constraints(NAME, [TYP], execute)


def fake(tasks, delay_of, pulse_of=None):
    """Results for tables(): delay_of(task, index) for each delay point."""
    out = []
    for t in tasks:
        if t["kind"] == "op":
            out.append([dict(state=s, leak=500.0, supply=480.0) for s, _ in t["states"]])
        elif t["what"][0] == "passive":
            out.append([dict(index=p["index"], rise=dict(energy=0.003, charge=0.0024),
                             fall=dict(energy=0.001, charge=-0.0024)) for p in t["points"]])
        else:
            out.append([dict(index=p["index"], delay=delay_of(t, p["index"]), slew=0.05,
                             energy=0.02, charge=0.001) for p in t["points"]])
    return out


def found(pulse_clk_low):
    """Every search's (search, limit, ref): 0.1 ns, and the CLK high pulse by its side."""
    out = []
    for s in Q.searches(NAME, TYP):
        limit = 0.1
        if s["type"] == "pulse" and s["pin"] == "CLK" and s["edge"] == "rise":
            limit = pulse_clk_low if s["side"]["Q"] == 0 else 0.2
        out.append((s, limit, 0.2))
    return out


@pytest.mark.parametrize("low", [0.15, 0.25])
def test_a_pulse_width_is_the_longest_of_its_sides_in_either_order(low):
    tasks = Q.plan(NAME, TYP)
    t = Q.tables(NAME, TYP, tasks, fake(tasks, lambda task, ij: 0.1), found(low))
    assert t["pulses"][("CLK", "rise")] == [max(low, 0.2)] * 4


@pytest.mark.parametrize("slow", [0, 1])
def test_the_clear_arc_takes_its_slowest_clock_state_in_either_order(slow):
    tasks = Q.plan(NAME, TYP)

    def delay(task, ij):
        if task["what"][0] == "rst_q" and ij == (2, 3):
            return 0.3 if task["side"]["CLK"] == slow else 0.2
        return 0.1
    t = Q.tables(NAME, TYP, tasks, fake(tasks, delay), found(0.1))
    assert t["arcs"][("RESET_B", "Q")][("delay", "fall")][2][3] == 0.3
    assert ("delay", "rise") not in t["arcs"][("RESET_B", "Q")]


def test_tables_give_charge_over_swing_and_leakage_states():
    tasks = Q.plan(NAME, TYP)
    t = Q.tables(NAME, TYP, tasks, fake(tasks, lambda task, ij: 0.1), found(0.1))
    # 2.4 fC over 1.2 V is 2 fF, on either edge.
    assert t["caps"]["D"]["mean"] == pytest.approx(0.002)
    assert len(t["leakage"]) == 12
    assert all("Q" in s["state"] for s in t["leakage"])


def test_tables_with_a_search_missing_fail():
    tasks = Q.plan(NAME, TYP)
    with pytest.raises(ValueError):
        Q.tables(NAME, TYP, tasks, fake(tasks, lambda task, ij: 0.1), found(0.1)[1:])


def test_the_clear_arc_runs_every_clock_state_with_d_at_either_level():
    runs = [t for t in Q.plan(NAME, TYP) if t.get("what") == ("rst_q", "fall")]
    sides = [tuple(sorted(t["side"].items())) for t in runs]
    assert sorted(set(sides)) == [(("CLK", c), ("D", d)) for c in (0, 1) for d in (0, 1)]
    for side in set(sides):
        points = [p["index"] for t in runs if tuple(sorted(t["side"].items())) == side for p in t["points"]]
        assert sorted(points) == [(i, j) for i in range(len(G.SLEWS_NS)) for j in range(len(G.loads(NAME)))]
    vdd = TYP["vdd"]

    def level(wave, t):
        return [v for x, v in wave if x <= t][-1]

    for t in runs:
        assert len(t["points"]) <= G.ROWS_A_CHUNK * len(G.loads(NAME))
        for p in t["points"]:
            w = p["waves"]
            # RESET_B falls, rises, and falls again after a clock cycle
            assert [v for _, v in w["RESET_B"]] == [vdd, vdd, 0, 0, vdd, vdd, 0]
            first, back, second = w["RESET_B"][1][0], w["RESET_B"][3][0], w["RESET_B"][5][0]
            assert p["then"]["from_ns"] == back and p["then"]["measure"][-1] == pytest.approx(second)
            assert t["nodeset"]["Q"] == 1 and p["stored"] == 1
            for start, end in ((first, back), (second, p["stop_ns"])):
                # the clock at its side level, D at its own, neither moving while Q clears
                assert level(w["CLK"], start) == vdd * t["side"]["CLK"]
                assert level(w["D"], start) == vdd * t["side"]["D"]
                assert not [x for x, _ in w["CLK"] + w["D"] if start < x < end]
            # between the clears the clock rises with D high: the second clear starts from a stored 1
            rises = [x for (x, v), (y, u) in zip(w["CLK"], w["CLK"][1:]) if u > v and back < x < second]
            assert rises and all(level(w["D"], x) == vdd for x in rises)
            # Q, which rises there, settles before anything moves again
            load = G.loads(NAME)[p["index"][1]]
            after = [x for x, _ in w["CLK"] + w["D"] + w["RESET_B"] if x > rises[0] + 0.1]
            assert min(after) - rises[0] >= G.SETTLE_NS + G.SETTLE_NS_PER_PF * load / 2 - 1e-9
            if not t["side"]["CLK"]:
                assert level(w["CLK"], first) == 0 and not [x for x, _ in w["CLK"][1:] if x < back]
            # the run may stop once Q has cleared, in the state that the leakage is read at
            assert p["stop"][:2] == ("Q", 0) and p["stop"][2] > w["RESET_B"][-1][0]
            assert p["final"] == {"CLK": t["side"]["CLK"], "D": t["side"]["D"], "RESET_B": 0, "Q": 0}


def level_at(wave, t):
    return round([v for x, v in wave if x <= t][-1] / TYP["vdd"])


def rises(wave, after, before):
    return [x for (x, v), (y, u) in zip(wave, wave[1:]) if u > v and after <= x < before]


def test_every_search_step_runs_again_after_a_clock_cycle_that_stores_q_s_old_level():
    for s in Q.searches(NAME, TYP):
        nodeset, pt = Q.search_point(s, TYP, Q.gap(s, 512))
        if s["type"] == "removal":
            # from DC alone: the cycle moved none of its limits
            assert "then" not in pt and not [x for x, _ in pt["waves"]["CLK"][3:]]
            continue
        w, then = pt["waves"], pt["then"]
        first = {p: [e for e in v if e[0] < then["from_ns"]] for p, v in w.items()}
        again = {p: [e for e in v if e[0] >= then["from_ns"]] for p, v in w.items()}
        assert then["measure"] == pt["measure"] and pt["stop_ns"] > then["from_ns"]
        # the cycle: one clock rise before the second sequence starts, D at the stored
        # level there (RESET_B low through it where the sequence starts low)
        assert any(again.values())
        shift = None
        for p, v in first.items():
            edges = [(x, u) for x, u in v[1:]]
            if edges:
                # the sequence's own edges, once more and moved by one shift
                later = [(x, u) for x, u in w[p] if x > then["from_ns"]][-len(edges):]
                moved = {round(b[0] - a[0], 9) for a, b in zip(edges, later)}
                assert len(moved) == 1 and [u for _, u in later] == [u for _, u in edges], (s, p)
                shift = moved.pop() if shift is None else shift
        t2 = G.LEAD_NS + shift
        cycle = rises(w["CLK"], then["from_ns"], t2)
        assert cycle, s
        x = cycle[0]
        # the cycle's clock stays high and low for their times before the sequence runs again
        falls = [a for (a, v), (b, u) in zip(w["CLK"], w["CLK"][1:]) if u < v and x < a < t2]
        assert falls and falls[0] - x >= G.CYCLE_HIGH_NS - 1e-9
        assert min(a for v in again.values() for a, _ in v[1:] if a >= t2 - 1e-9) - falls[0] >= G.CYCLE_LOW_NS - 1e-9
        if level_at(w["RESET_B"], x):
            assert level_at(w["D"], x) == pt["stored"], (s["type"], s["pin"], s["side"])
        else:
            assert s["type"] in ("recovery", "removal")
        # the second sequence starts from the first one's start levels
        for p, v in w.items():
            assert level_at(v, t2 - 1e-6) == round(v[0][1] / TYP["vdd"]), (s["type"], p)


@pytest.mark.parametrize("late", [0, 1])
def test_a_step_passes_only_when_both_its_runs_do_in_either_order(late):
    s, refs = one(), [0.200, 0.250]
    ok = [dict(delay=0.21, end=True, stand=0), dict(delay=0.26, end=True, stand=0)]
    assert Q.passes(s, dict(parts=ok), refs)
    parts = [dict(p) for p in ok]
    parts[late]["delay"] = (1 + G.PUSH_OUT) * refs[late] + 1e-6
    assert not Q.passes(s, dict(parts=parts), refs)
    # each run is held to its own reference
    assert not Q.passes(s, dict(parts=ok), list(reversed([0.190, 0.250])) if late else [0.250, 0.190])
    assert Q.reference(s, dict(parts=ok)) == [0.21, 0.26]


def test_a_step_with_one_reference_for_two_runs_or_a_garbled_part_fails():
    s = one()
    ok = dict(delay=0.21, end=True, stand=0)
    with pytest.raises(M.MeasureError):
        Q.passes(s, dict(parts=[ok, ok]), [0.2])
    with pytest.raises(M.MeasureError):
        Q.passes(s, dict(parts=[ok, dict(delay=0.2)]), [0.2, 0.2])
    with pytest.raises(M.MeasureError):
        Q.reference(s, dict(parts=[]))


@pytest.mark.parametrize("slow", ["dc", "use"])
def test_clock_to_q_takes_the_worse_of_the_dc_start_and_use_in_either_order(slow):
    tasks = Q.plan(NAME, TYP)
    out = fake(tasks, lambda task, ij: 0.1)
    for t, rs in zip(tasks, out):
        if t.get("what", ("",))[0] in ("clk_q", "rst_q"):
            # each run's two edges: from DC, and after a clock cycle (the other CLK->Q edge)
            rs[:] = [dict(r, start=start, delay=0.3 if start == slow and r["index"] == (2, 3) else 0.1,
                          **({"what": p["then"]["what"]} if start == "use" else {}))
                     for r, p in zip(list(rs), t["points"]) for start in ("dc", "use")]
    t = Q.tables(NAME, TYP, tasks, out, found(0.1))
    for edge in ("rise", "fall"):
        assert t["arcs"][("CLK", "Q")][("delay", edge)][2][3] == 0.3
        assert t["arcs"][("CLK", "Q")][("delay", edge)][2][2] == 0.1
    assert t["arcs"][("RESET_B", "Q")][("delay", "fall")][2][3] == 0.3


def test_clock_to_q_runs_again_a_clock_cycle_after_its_edge():
    for t in Q.plan(NAME, TYP):
        if t.get("what", ("",))[0] != "clk_q":
            continue
        for p in t["points"]:
            w = p["waves"]
            edges = [x for (x, v), (y, u) in zip(w["CLK"], w["CLK"][1:]) if u > v]
            falls = [x for (x, v), (y, u) in zip(w["CLK"], w["CLK"][1:]) if u < v]
            assert len(edges) == 2 and len(falls) == 1
            # the clock falls once Q has settled, and stays low for CYCLE_LOW_NS
            load = G.loads(NAME)[p["index"][1]]
            assert falls[0] - edges[0] >= G.SETTLE_NS + G.SETTLE_NS_PER_PF * load / 2
            assert edges[1] - falls[0] >= G.CYCLE_LOW_NS - 1e-9
            # D moves back to Q's level as the clock falls, and has settled before it rises
            assert level_at(w["D"], edges[1]) == 1 - round(w["D"][0][1] / TYP["vdd"])
            assert p["then"]["what"][1] != t["what"][1] and p["then"]["from_ns"] < edges[1]


@pytest.mark.parametrize("failing", [0, 1])
def test_a_run_stopped_as_failed_fails_its_step_and_one_that_passes_is_refused(failing):
    s, refs = one(), [0.200, 0.250]
    ok = [dict(delay=0.21, end=True, stand=0), dict(delay=0.26, end=True, stand=0)]
    bad = dict(delay=None, end=False, stand=1.0)
    ran = ok[:failing] + [bad]
    assert not Q.passes(s, dict(parts=ran, stopped=True), refs)
    with pytest.raises(M.MeasureError, match="stopped"):
        Q.passes(s, dict(parts=ok[:failing + 1], stopped=True), refs)
    with pytest.raises(M.MeasureError, match="stopped"):
        Q.reference(s, dict(parts=ran, stopped=True))
    # a removal that moved past STAND
    r = one("removal")
    assert not Q.passes(r, dict(parts=[dict(delay=None, end=True, stand=G.STAND + 1e-6)], stopped=True), None)


def test_a_search_step_stops_just_past_each_part_s_deadline_and_a_reference_never_does():
    vdd = TYP["vdd"]
    for s in Q.searches(NAME, TYP):
        if s["type"] == "removal":
            _, pt = Q.search_point(s, TYP, Q.gap(s, 512))
            (after, before, out, cmp, volts), = pt["fail_when"]
            clk = [x for x, v in pt["waves"]["CLK"]]
            assert before is None and out == "Q" and cmp == ">" and volts == pytest.approx(G.STAND * vdd)
            assert after == pytest.approx((clk[1] + clk[2]) / 2)
            continue
        assert "fail_when" not in Q.search_point(s, TYP, s["hi"])[1]
        refs = [0.150, 0.170]
        _, pt = Q.search_point(s, TYP, Q.gap(s, 512), refs)
        related, rel_edge, want = pt["measure"][1:]
        level = int(rel_edge == "rise")
        w = pt["waves"][related]
        # 50 % times of the related pin's edges towards `level`, in each part
        t50 = [(a + b) / 2 for (a, u), (b, v) in zip(w, w[1:]) if round(v / vdd) == level and u != v]
        first = max(t for t in t50 if t < pt["then"]["from_ns"])
        when = {f[1] is not None: f for f in pt["fail_when"]}
        for part, t_rel, r in ((True, first, refs[0]), (False, max(t50), refs[1])):
            if part not in when:
                # a deadline past its part's end is left out
                end = pt["then"]["from_ns"] if part else pt["stop_ns"]
                assert t_rel + (1 + G.PUSH_OUT) * r >= end
                continue
            after, before, out, cmp, volts = when[part]
            assert after == pytest.approx(t_rel + (1 + G.PUSH_OUT) * r + 1e-6, abs=1e-9)
            assert after > t_rel + (1 + G.PUSH_OUT) * r
            assert (before == pt["then"]["from_ns"]) if part else before is None
            assert cmp == ("<" if want else ">") and volts == pytest.approx(G.DELAY_AT * vdd)
    with pytest.raises(Q.SequenceError):
        Q.search_point(one() | dict(cell=NAME, roles=("CLK", "D", "RESET_B", "Q")), TYP, 0.1, [0.2])
