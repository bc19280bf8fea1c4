"""The plan of runs (DR6), the worst side state, and the tables of a cell."""
import pytest

from welts import cells
from welts.char import grid as G
from welts.char import library
from welts.char import logic as L
from welts.char import models
from welts.char import run as R
from welts.char import spice as S

TYP = models.corner("typ_1p20V_25C")


def test_worst_takes_each_figure_s_largest_in_either_order():
    # The slower state has the smaller slew and energy: each figure comes from its own worst.
    a = dict(delay=0.10, slew=0.30, energy=0.004)
    b = dict(delay=0.12, slew=0.20, energy=0.003)
    want = dict(delay=0.12, slew=0.30, energy=0.004)
    assert L.worst([a, b]) == want
    assert L.worst([b, a]) == want


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        L.worst([])


def test_inverter_runs():
    tran, ops = R.runs(R.plan("WE_INV_X4", TYP))
    # One arc, two edges, 8 slews x 9 loads; two input states.
    assert len(G.SLEWS_NS) == 8 and len(G.loads("WE_INV_X4")) == 9
    assert (tran, ops) == (2 * 8 * 9, 2)


def test_xor2_runs():
    tran, ops = R.runs(R.plan("WE_XOR2_X2", TYP))
    # Two pins, two side states, two edges; 8 slews x 11 loads; four input states.
    assert len(G.loads("WE_XOR2_X2")) == 11
    assert (tran, ops) == (8 * 8 * 11, 4)
    assert tran + ops == 708 <= G.RUN_BUDGET


def test_every_built_cell_keeps_the_run_budget():
    # DR6: the characteriser prints these counts; each cell and corner stays in budget.
    for c in models.corners():
        for name in cells.built():
            tran, ops = R.runs(library.plan(name, c))
            assert tran + ops <= G.RUN_BUDGET, (name, c["name"])


def test_every_worker_of_eight_has_four_tasks():
    # Architecture section 5: arcs are cut into chunks so that every worker has at
    # least four tasks on the 8-core machine of the CI budget.
    tasks = [t for c in models.corners() for n in cells.built() for t in library.plan(n, c)]
    assert len(tasks) >= 4 * 8
    assert all(len(t["points"]) <= G.CHUNK for t in tasks if t["kind"] == "tran")


def fake_results(tasks, delay_of):
    """Results for every point of every task; delay_of(arc, (i, j)) gives the delay."""
    out = []
    for t in tasks:
        if t["kind"] == "op":
            out.append([dict(state=s, leak=100.0 + 10 * k, supply=90.0)
                        for k, (s, _) in enumerate(t["states"])])
            continue
        rs = []
        for p in t["points"]:
            d = delay_of(t["arc"], p["index"])
            rs.append(dict(index=p["index"], delay=d, slew=2 * d, energy=0.001, charge=-0.012))
        out.append(rs)
    return out


def test_tables_take_the_worst_side_state_at_each_point():
    tasks = R.plan("WE_MUX2_X2", TYP)
    # At (0, 0) the side state A1=0 is slower; everywhere else A1=1 is.
    def delay(arc, ij):
        a, _, side, _, _ = arc
        if a != "A0":
            return 0.05
        slow = side["A1"] == 0 if ij == (0, 0) else side["A1"] == 1
        return 0.2 if slow else 0.1
    t = R.tables("WE_MUX2_X2", TYP, tasks, fake_results(tasks, delay))
    rise = t["arcs"][("A0", "X")][("delay", "rise")]
    assert rise[0][0] == 0.2 and rise[3][4] == 0.2
    # fake_results gives each state a slew of twice its delay: the largest is the slower's.
    assert t["arcs"][("A0", "X")][("slew", "rise")][3][4] == 0.4


def test_tables_give_charge_over_swing():
    tasks = R.plan("WE_INV_X4", TYP)
    t = R.tables("WE_INV_X4", TYP, tasks, fake_results(tasks, lambda a, ij: 0.1))
    # 12 fC over 1.2 V is 10 fF.
    assert t["caps"]["A"]["mean"] == pytest.approx(0.010)


def test_tables_with_a_point_missing_fail():
    tasks = R.plan("WE_INV_X4", TYP)
    res = fake_results(tasks, lambda a, ij: 0.1)
    res[0] = res[0][:-1]
    with pytest.raises(ValueError):
        R.tables("WE_INV_X4", TYP, tasks, res)


def test_tables_without_operating_points_fail():
    tasks = R.plan("WE_INV_X4", TYP)
    res = fake_results(tasks, lambda a, ij: 0.1)
    with pytest.raises(ValueError):
        R.tables("WE_INV_X4", TYP, tasks[:-1], res[:-1])


def test_runs_that_stop_once_settled_need_their_cell_s_operating_points(tmp_path):
    tasks = [t for t in R.plan("WE_INV_X4", TYP) if t["kind"] == "tran"]
    with pytest.raises(S.SpiceError, match="no operating points"):
        R.execute(tasks, {"WE_INV_X4": "nokit.spice"}, tmp_path, workers=1)


def test_leakage_after_is_the_one_operating_point_of_the_final_state():
    (op,) = [t for t in R.plan("WE_MUX2_X2", TYP) if t["kind"] == "op"]
    states = R.leakage(op, [dict(state=s, leak=0.0, supply=float(k)) for k, (s, _) in enumerate(op["states"])])
    point = dict(final={"A0": 1, "A1": 0, "S": 1})
    k = [n for n, (s, _) in enumerate(op["states"]) if s == point["final"]][0]
    assert R.leak_after(point, states, "x") == pytest.approx(k * 1e-12)
    with pytest.raises(S.SpiceError):
        R.leak_after(dict(final={"A0": 1}), states, "x")
    with pytest.raises(S.SpiceError):
        R.leakage(op, [])


def test_a_point_takes_the_leakage_of_each_state_it_names():
    (op,) = [t for t in R.plan("WE_MUX2_X2", TYP) if t["kind"] == "op"]
    states = R.leakage(op, [dict(state=s, leak=0.0, supply=float(k)) for k, (s, _) in enumerate(op["states"])])
    names = {"final": "leak_after", "middle": "leak_middle", "before": "leak_before", "second": "leak_second"}
    levels = [s for s, _ in op["states"]][:4]
    point = dict(zip(names, levels))
    got = R.with_leakage(point, states, "x")
    for (key, field), state in zip(names.items(), levels):
        k = [n for n, (s, _) in enumerate(op["states"]) if s == state][0]
        assert got[field] == pytest.approx(k * 1e-12), key
    assert "leak_second" not in R.with_leakage(dict(final=levels[0]), states, "x")


def test_each_run_ramps_back_where_a_run_of_its_edge_alone_ends():
    tasks = [t for t in R.plan("WE_XOR2_X2", TYP) if t["kind"] == "tran"]
    arcs = [t["arc"][:4] for t in tasks]
    for t in tasks:
        a, y, side, in_edge, out_edge = t["arc"]
        for p in t["points"]:
            i, j = p["index"]
            slew, load = G.SLEWS_NS[i], G.loads("WE_XOR2_X2")[j]
            back = G.stop_ns(slew, load, 2)
            w = p["waves"][a]
            assert [x for x, _ in w] == pytest.approx([0.0, G.T0_NS, G.T0_NS + G.ramp_ns(slew),
                                                        back, back + G.ramp_ns(slew)])
            assert w[0][1] == w[-1][1] and p["back_ns"] == back
            assert p["back"][:4] == (a, y, side, "fall" if in_edge == "rise" else "rise")
            assert p["back"][:4] in arcs and p["back"][4] != out_edge
            assert p["stop"][:2] == (y, int(p["back"][4] == "rise"))
            assert p["stop"][2] > back + G.ramp_ns(slew) and p["stop_ns"] > p["stop"][2]
            assert p["middle"] == {**side, a: int(in_edge == "rise")}
            assert p["final"] == {**side, a: int(in_edge != "rise")}


@pytest.mark.parametrize("slow", ["dc", "use"])
def test_tables_take_the_worse_of_the_dc_start_and_use_in_either_order(slow):
    tasks = R.plan("WE_INV_X4", TYP)
    results = []
    for t in tasks:
        if t["kind"] == "op":
            results.append([dict(state=s, leak=100.0, supply=90.0) for s, _ in t["states"]])
            continue
        rs = []
        for p in t["points"]:
            for arc, start in ((t["arc"], "dc"), (p["back"], "use")):
                d = 0.2 if start == slow and p["index"] == (1, 2) else 0.1
                rs.append(dict(index=p["index"], arc=arc, start=start, delay=d, slew=2 * d,
                               energy=0.001, charge=-0.012))
        results.append(rs)
    t = R.tables("WE_INV_X4", TYP, tasks, results)
    for edge in ("rise", "fall"):
        delay = t["arcs"][("A", "Y")][("delay", edge)]
        assert delay[1][2] == 0.2 and delay[1][1] == 0.1
        assert t["arcs"][("A", "Y")][("slew", edge)][1][2] == 0.4


def test_a_run_that_ramps_back_before_its_edge_ends_is_refused():
    cell = cells.cell("WE_INV_X4")
    with pytest.raises(ValueError):
        R.waves(cell, 1.2, "A", "rise", {}, 0.3294, back_ns=G.T0_NS + 0.5)


@pytest.mark.parametrize("end_ns, ok", [(5.0, True), (2.0, True), (2.0 - 1e-7, True), (2.0 - 1e-5, False),
                                        (5.0 + 1e-5, False), (1.0, False)])
def test_a_stopped_run_ends_within_its_window(end_ns, ok):
    point = dict(stop=("Y", 1, 2.0, 1e-4), stop_ns=5.0)
    if ok:
        R.ended(point, end_ns * 1e-9, "x")
    else:
        with pytest.raises(S.SpiceError):
            R.ended(point, end_ns * 1e-9, "x")


def test_a_run_without_a_stop_ends_at_its_stop_time():
    R.ended(dict(stop_ns=5.0), 5.0e-9, "x")
    with pytest.raises(S.SpiceError):
        R.ended(dict(stop_ns=5.0), 4.9e-9, "x")


@pytest.mark.parametrize("end_ns, ok", [(5.0, True), (1.0, True), (1.0 - 1e-7, True), (1.0 - 1e-5, False),
                                        (3.0, True), (0.5, False)])
def test_a_search_run_ends_after_its_first_failure_time_or_at_its_stop_time(end_ns, ok):
    point = dict(fail_when=[(3.0, None, "Q", "<", 0.6), (1.0, 2.0, "Q", "<", 0.6)], stop_ns=5.0)
    if ok:
        R.ended(point, end_ns * 1e-9, "x")
    else:
        with pytest.raises(S.SpiceError):
            R.ended(point, end_ns * 1e-9, "x")
