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
    assert Q.search_runs(NAME, TYP) == 120 * G.BISECT_STEPS + 104


def test_the_flip_flop_keeps_its_run_budget():
    # DR6: the characteriser prints these counts, and each corner stays in budget.
    for c in models.corners():
        tran, ops = R.runs(Q.plan(NAME, c))
        # CLK->Q, two edges, and RESET_B->Q, two clock states x two D levels, 7 slews x 8
        # loads each; the own energy of three pins in two side states, 7 slews each; 12
        # leakage states.
        assert (tran, ops) == (2 * 56 + 4 * 56 + 42, 12)
        assert tran + ops + Q.search_runs(NAME, c) == 1582 <= G.SEQ_RUN_BUDGET


def test_every_search_point_can_be_drawn_from_its_first_step_to_its_far_end():
    # Steps fall strictly inside the bracket; the nearest to lo is one step above it
    # (at lo itself a pulse's two ramps would meet).
    for s in Q.searches(NAME, TYP):
        for gap in (s["lo"] + (s["hi"] - s["lo"]) / 2 ** G.BISECT_STEPS, s["hi"]):
            nodeset, pt = Q.search_point(s, TYP, gap)
            assert pt["stop_ns"] > 0 and nodeset["Q"] == pt["stored"]


def one(kind="setup"):
    return dict(type=kind, pin="D", related="CLK", edge="rise", index=(0, 0), side={},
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


def test_a_search_with_no_reference_fails():
    with pytest.raises(M.MeasureError):
        Q.passes(one(), dict(delay=0.1, end=True, stand=0), None)


def steps(s, limit, ref=0.2):
    """The step results of a cell whose limit is `limit`: a larger gap passes."""
    done = []
    for _ in range(G.BISECT_STEPS):
        gap = Q.next_gap(s, done, ref)
        done.append(dict(delay=ref if gap >= limit else 2 * ref, end=True, stand=0))
    return done


@pytest.mark.parametrize("limit", [-0.3, 0.0123, 0.79])
def test_bisection_finds_the_limit_within_one_step(limit):
    s = one()
    found = Q.bisect(s, steps(s, limit), 0.2)
    assert limit <= found <= limit + (s["hi"] - s["lo"]) / 2 ** G.BISECT_STEPS


def test_a_limit_outside_the_bracket_fails():
    s = one()
    with pytest.raises(M.MeasureError):       # every step passes: below the bracket
        Q.bisect(s, steps(s, -0.5), 0.2)
    with pytest.raises(M.MeasureError):       # none passes: above it
        Q.bisect(s, steps(s, 0.9), 0.2)


def test_a_pulse_no_shorter_than_its_edges_passes_at_its_ramp():
    s = dict(one("pulse"), lo=0.031, hi=0.631)
    found = Q.bisect(s, steps(s, 0.0), 0.2)
    assert s["lo"] < found <= s["lo"] + 0.6 / 2 ** G.BISECT_STEPS


def test_bisection_takes_exactly_its_steps():
    s = one()
    with pytest.raises(ValueError):
        Q.bisect(s, steps(s, 0.1)[:-1], 0.2)


def test_a_reference_that_fails_at_the_far_end_fails():
    with pytest.raises(M.MeasureError):
        Q.reference(one(), dict(delay=None, end=True, stand=0))
    with pytest.raises(M.MeasureError):
        Q.reference(one("removal"), dict(delay=None, end=True, stand=0.5))
    assert Q.reference(one(), dict(delay=0.21, end=True, stand=0)) == 0.21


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
    assert sorted(tuple(sorted(t["side"].items())) for t in runs[::len(G.SLEWS_NS)]) == [
        (("CLK", c), ("D", d)) for c in (0, 1) for d in (0, 1)]
    for t in runs:
        w = t["points"][0]["waves"]
        reset_start = w["RESET_B"][1][0]
        assert t["nodeset"]["Q"] == 1 and w["RESET_B"][-1][1] == 0
        if t["side"]["CLK"]:
            assert w["CLK"][-1][1] == TYP["vdd"] and w["CLK"][2][0] < reset_start
        else:
            assert len(w["CLK"]) == 1 and w["CLK"][0][1] == 0
        # D reaches its level before RESET_B starts to fall, and never moves after it
        assert w["D"][-1][1] == TYP["vdd"] * t["side"]["D"]
        assert w["D"][-1][0] < reset_start
