"""welts.char on the extracted netlists: time step and options (DR6), the pool, stopped runs."""
import pathlib

import pytest

from welts.char import grid as G
from welts.char import liberty
from welts.char import models
from welts.char import run as R
from welts.char import seq as Q
from welts.char import tolerance as T

TYP = models.corner("typ_1p20V_25C")


# the datasheet's slew row, 96.6 ps
ROW = G.SLEWS_NS.index(G.POINT_SLEW_NS)


@pytest.fixture(scope="module")
def step_rows(extracted, tmp_path_factory):
    """{family: rows} of the characteriser's setting against the reference, every family in
    one pool."""
    found, _ = T.run(sorted(T.ARCS), TYP, ROW, [""], tmp_path_factory.mktemp("step"),
                     extracted=extracted)
    (rows, _), = found.values()
    return rows


@pytest.mark.parametrize("family", sorted(T.ARCS))
def test_the_time_step_and_options_agree_with_1_ps(step_rows, family):
    # DR6: the characteriser's step and options give each delay and slew of one arc a
    # family (one side state, both edges, every load of one slew row) within 0.5 ps of a
    # 1 ps run with the tight options of REFERENCE_OPTIONS.
    rows = step_rows[family]
    # each run measures its edge from DC and the opposite edge after it
    assert len(rows) == 2 * sum(len(t["points"]) for t in T.tasks(family, TYP, ROW))
    print(f"\n{family}: worst delay {T.worst(rows, 'delay_ps')['delay_ps']:+.3f} ps, "
          f"slew {T.worst(rows, 'slew_ps')['slew_ps']:+.3f} ps over {len(rows)} points")
    assert T.agrees(rows), [r for r in rows if abs(r["delay_ps"]) > 0.5 or abs(r["slew_ps"]) > 0.5]


def test_the_pool_gives_the_same_tables_on_one_worker_or_three(extracted, tmp_path):
    # both arcs at the first and last slew rows, and the operating points
    tasks = [dict(t, points=[p for p in t["points"] if p["index"][0] in (0, len(G.SLEWS_NS) - 1)])
             if t["kind"] == "tran" else t for t in R.plan("WE_INV_X4", TYP)]
    tasks = [t for t in tasks if t.get("points", True)]
    assert len(tasks) >= 3
    nets = {"WE_INV_X4": str(extracted / "WE_INV_X4.spice")}
    one = R.execute(tasks, nets, tmp_path / "one", workers=1)
    three = R.execute(tasks, nets, tmp_path / "three", workers=3)
    assert one == three
    assert sorted(p.name for p in (tmp_path / "three").iterdir()) == ["w0", "w1", "w2"]


def test_a_stopped_run_keeps_the_energy_of_a_run_two_and_a_half_times_as_long(extracted, tmp_path):
    # A run stops once its output and the supply's current have settled: WE_XOR2_X2's B
    # rising X at 18.6 ps, 1 and 600 fF, typ, against the same points run to 2.5 x their
    # stop time, both with the leakage after the edge from the operating point. An inner
    # node that settles below 0.1 uA for nanoseconds leaves up to 0.23 fJ (doc/library.md);
    # the runs to the old stop time read 0.55 fJ low at 600 fF.
    (task,) = [t for t in [dict(t, points=[p for p in t["points"] if p["index"] in ((0, 0), (0, 10))])
                           for t in R.plan("WE_XOR2_X2", TYP)
                           if t["kind"] == "tran" and t["arc"][0] == "B" and t["arc"][2] == {"A": 0}
                           and t["arc"][3] == "rise"] if t["points"]]
    long_ = dict(task, points=[dict(p, stop_ns=2.5 * p["stop_ns"]) for p in task["points"]])
    for p in long_["points"]:
        del p["stop"]
    nets = {"WE_XOR2_X2": str(extracted / "WE_XOR2_X2.spice")}
    ops = [t for t in R.plan("WE_XOR2_X2", TYP) if t["kind"] == "op"]
    stopped, full, _ = R.execute([task, long_] + ops, nets, tmp_path, workers=2)
    for a, b in zip(stopped, full):
        assert abs(a["energy"] - b["energy"]) * 1e3 <= 0.25, (a["index"], a["energy"], b["energy"])
        assert abs(a["delay"] - b["delay"]) * 1e3 <= 0.01


FF = "WE_DFFRQ_X2"


def liberty_point(kind, edge, index):
    """A search of WE_DFFRQ_X2 at typ, and the grid point of the typical Liberty's limit."""
    s = next(x for x in Q.searches(FF, TYP) if (x["type"], x["edge"], x["index"]) == (kind, edge, index))
    lib = liberty.read_file(pathlib.Path(__file__).parents[1] / "lib/welts_typ_1p20V_25C.lib")
    table = liberty.cell(lib, FF)["constraints"][(liberty.TIMING_TYPE[kind], "CLK", "D")][f"{edge}_constraint"]
    limit = liberty.entry(table, *(G.CONSTRAINT_SLEWS_NS[i] for i in index))
    k = round((limit - s["lo"]) / (s["hi"] - s["lo"]) * 2 ** G.BISECT_STEPS)
    assert Q.gap(s, k) == pytest.approx(limit, abs=1e-6)
    return s, k


def step(s, gap, extracted, folder, ref=None, setting=None):
    """One search run; setting (options, tmax ns) in place of the searches' own."""
    tasks = Q.step_tasks([s], TYP, [gap], [ref])
    for t in tasks if setting else []:
        t["options"] = setting[0]
        for p in t["points"]:
            p["tmax_ns"] = setting[1]
    (r,), = R.execute(tasks, {FF: str(extracted / f"{FF}.spice")}, folder / f"{gap:.6f}_{ref is None}", 1)
    return r


def test_a_search_step_that_stops_once_failed_decides_as_its_whole_run(extracted, tmp_path):
    # setup with D falling at 18.6 ps: the limit passes, one grid step below fails (after the
    # clock cycle) and far below fails (from DC)
    s, k = liberty_point("setup", "fall", (0, 0))
    ref = Q.reference(s, step(s, s["hi"], extracted, tmp_path))
    for k_, passing in ((k, True), (k - 1, False), (k - 200, False)):
        whole, stopped = step(s, Q.gap(s, k_), extracted, tmp_path), step(s, Q.gap(s, k_), extracted, tmp_path, ref)
        assert Q.passes(s, whole, ref) is passing and Q.passes(s, stopped, ref) is passing
        assert "stopped" not in whole and stopped.get("stopped", False) is not passing
    assert len(stopped["parts"]) == 1


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss (doc/design_review.rst): at 1 ps the typical "
                   "Liberty's hold limit, D falling at 516 ps on both pins, fails; the next grid "
                   "step up passes")
def test_a_search_step_decides_as_at_1_ps(extracted, tmp_path):
    # hold with D falling at 516 ps on both pins: the limit passes and one grid step below
    # fails, at the searches' setting and at 1 ps
    s, k = liberty_point("hold", "fall", (1, 1))
    for tag, setting in (("search", None), ("1ps", (G.REFERENCE_OPTIONS, G.REFERENCE_TMAX_NS))):
        ref = Q.reference(s, step(s, s["hi"], extracted, tmp_path / tag, setting=setting))
        assert [Q.passes(s, step(s, Q.gap(s, k_), extracted, tmp_path / tag, ref, setting), ref)
                for k_ in (k, k - 1)] == [True, False]
