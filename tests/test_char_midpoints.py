"""Liberty between load points (DR18): every midpoint of every cell at typ and fast, and the judge's own cases."""
import pathlib

import pytest

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.char import midpoints as MP
from welts.char import models

ROOT = pathlib.Path(__file__).resolve().parents[1]
TYP_LIB = ROOT / "lib/welts_typ_1p20V_25C.lib"
TYP = models.corner("typ_1p20V_25C")
# A midpoint past its limit stays a case: (corner, cell) -> (the midpoint, the reason). Its test
# is an expected failure, and any other midpoint past its limit fails it outright.
MISSES = {}


def row(table_ps, ngspice_ps):
    return dict(error_ps=table_ps - ngspice_ps, limit_ps=MP.limit_ps(ngspice_ps),
                ok=abs(table_ps - ngspice_ps) <= MP.limit_ps(ngspice_ps))


def test_the_limit_is_3_percent_or_2_ps_whichever_is_larger():
    # 3 % of 200 ps is 6 ps; under 66.7 ps the 2 ps floor holds.
    assert MP.limit_ps(200.0) == pytest.approx(6.0)
    assert MP.limit_ps(50.0) == pytest.approx(2.0)
    assert MP.limit_ps(-200.0) == pytest.approx(6.0)


@pytest.mark.parametrize("ngspice, inside, past", [(200.0, 5.99, 6.01), (50.0, 1.99, 2.01)])
def test_a_case_just_past_each_limit_fails(ngspice, inside, past):
    for sign in (1, -1):
        assert row(ngspice + sign * inside, ngspice)["ok"]
        assert not row(ngspice + sign * past, ngspice)["ok"]


def test_worst_is_the_furthest_past_its_limit_in_either_order():
    # b's error is smaller in ps but larger against its own limit.
    a, b = row(206.0, 200.0), row(53.0, 50.0)
    assert MP.worst([a, b]) is b and MP.worst([b, a]) is b


def test_worst_of_nothing_fails():
    with pytest.raises(MP.MidpointError):
        MP.worst([])


def test_midpoints_lie_half_way():
    assert MP.between([0.001, 0.010, 0.030]) == pytest.approx([0.0055, 0.020])


@pytest.fixture(scope="module")
def committed():
    return liberty.read_file(TYP_LIB)


def fake_sims(name, lib_cell, value):
    """A simulated figure for every arc, edge, slew row and midpoint."""
    n_mid = len(MP.load_index(lib_cell, name)) - 1
    out = {}
    for (rel, y) in lib_cell["timing"]:
        for edge in ("rise", "fall"):
            out[(rel, y, edge)] = {(i, j): dict(delay=value, slew=value, energy=0.0)
                                   for i in range(len(G.SLEWS_NS)) for j in range(n_mid)}
    return out


def test_a_missing_run_fails(committed):
    c = liberty.cell(committed, "WE_INV_X4")
    sims = fake_sims("WE_INV_X4", c, 0.1)
    del sims[("A", "Y", "fall")][(3, 2)]
    with pytest.raises(MP.MidpointError, match="no run"):
        MP.compare("WE_INV_X4", c, sims)
    del sims[("A", "Y", "rise")]
    with pytest.raises(MP.MidpointError, match="no midpoint runs"):
        MP.compare("WE_INV_X4", c, sims)


def test_short_results_fail(committed):
    c = liberty.cell(committed, "WE_INV_X4")
    tasks = MP.plan("WE_INV_X4", TYP, c)
    with pytest.raises(MP.MidpointError):
        MP.simulated("WE_INV_X4", tasks, [[]] * (len(tasks) - 1))
    with pytest.raises(MP.MidpointError):
        MP.simulated("WE_INV_X4", tasks, [[]] * len(tasks))


def test_a_garbled_liberty_fails(tmp_path):
    bad = tmp_path / "welts_typ_1p20V_25C.lib"
    bad.write_text(TYP_LIB.read_text()[:5000])
    with pytest.raises(liberty.LibertyError):
        MP.run(bad, "typ_1p20V_25C", ["WE_INV_X4"], tmp_path / "runs", 1)


def test_the_plan_runs_each_arc_at_every_slew_row_and_midpoint(committed):
    c = liberty.cell(committed, "WE_INV_X4")
    tasks = MP.plan("WE_INV_X4", TYP, c)
    mids = MP.between(G.loads("WE_INV_X4"))
    for edge in ("rise", "fall"):
        points = [p for t in tasks if t["arc"][3] == edge for p in t["points"]]
        assert sorted(p["index"] for p in points) == [
            (i, j) for i in range(len(G.SLEWS_NS)) for j in range(len(mids))]
        for p in points:
            assert p["loads"]["Y"] == pytest.approx(mids[p["index"][1]])
            # delay and slew only: the run stops once Y is within half the measure's 1 %
            assert p["stop"][3] == G.SETTLED / 2 and "final" not in p


@pytest.fixture(scope="module")
def midpoints(extracted, tmp_path_factory):
    """{cell: rows} of a corner, every cell run once a corner."""
    found = {}

    def at(corner):
        if corner not in found:
            found[corner] = MP.run(ROOT / f"lib/welts_{corner}.lib", corner, MP.timed_cells(),
                                   tmp_path_factory.mktemp(corner), extracted=extracted)
        return found[corner]
    return at


def cases(corner):
    for name in MP.timed_cells():
        miss = MISSES.get((corner, name))
        marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=miss[1])] if miss else []
        yield pytest.param(name, marks=marks, id=name)


def check(rows, corner, name):
    """Every midpoint of a cell within its limit, but for its listed miss."""
    print(f"\n{corner} {name}: {len(rows)} midpoints; worst {MP.line(MP.worst(rows))}")
    misses = [MP.line(r) for r in rows if not r["ok"]]
    listed = MISSES.get((corner, name), ("",))[0]
    others = [m for m in misses if not listed or m.split(" (between")[0] != listed]
    if others:
        pytest.fail("\n".join(others))
    assert not misses, "\n".join(misses)


def test_every_timed_cell_has_a_load_index():
    assert MP.timed_cells() == [n for n in cells.built() if n in G.LOADS_PF]


def midpoint(slew_ns, load_pf, table_ps, ngspice_ps):
    r = row(table_ps, ngspice_ps)
    return dict(r, cell="WE_XOR2_X2", arc="B->X", table="cell_fall", slew_ns=slew_ns,
                load_pf=load_pf, between=(0.0065, 0.020), table_ps=table_ps, ngspice_ps=ngspice_ps)


def test_only_the_listed_miss_is_expected(monkeypatch, capsys):
    # the fast miss that WE_XOR2_X2's index had before its 14 fF point
    monkeypatch.setitem(MISSES, ("fast_1p32V_m40C", "WE_XOR2_X2"),
                        ("WE_XOR2_X2 B->X cell_fall at 1263 ps, 13.25 fF", "listed"))
    good = midpoint(1.263, 0.01325, 205.5, 205.4)
    listed = midpoint(1.263, 0.01325, 214.3, 205.4)
    other = midpoint(0.0966, 0.01325, 214.3, 205.4)
    check([good], "fast_1p32V_m40C", "WE_XOR2_X2")
    with pytest.raises(AssertionError):
        check([good, listed], "fast_1p32V_m40C", "WE_XOR2_X2")
    for rows, corner in (([listed, other], "fast_1p32V_m40C"), ([listed], "typ_1p20V_25C")):
        with pytest.raises(pytest.fail.Exception):
            check(rows, corner, "WE_XOR2_X2")


# ngspice on the extracted netlists against the committed Liberty, which signoff's rebuilt
# holds to the one just built; every arc, edge, slew row and midpoint.
@pytest.mark.parametrize("name", cases("typ_1p20V_25C"))
def test_every_midpoint_of_every_cell_at_typ(midpoints, name, capsys):
    with capsys.disabled():
        check(midpoints("typ_1p20V_25C")[name], "typ_1p20V_25C", name)


@pytest.mark.parametrize("name", cases("fast_1p32V_m40C"))
def test_every_midpoint_of_every_cell_at_fast(midpoints, name, capsys):
    with capsys.disabled():
        check(midpoints("fast_1p32V_m40C")[name], "fast_1p32V_m40C", name)


def test_each_run_gives_two_results_and_one_short_fails(committed):
    c = liberty.cell(committed, "WE_INV_X4")
    tasks = MP.plan("WE_INV_X4", TYP, c)
    full = [[dict(index=p["index"], arc=arc, delay=0.1, slew=0.1, energy=0.0, charge=0.0)
             for p in t["points"] for arc in (t["arc"], p["back"])] for t in tasks]
    got = MP.simulated("WE_INV_X4", tasks, full)
    assert sorted(got) == [("A", "Y", "fall"), ("A", "Y", "rise")]
    with pytest.raises(MP.MidpointError):
        MP.simulated("WE_INV_X4", tasks, [r[:-1] for r in full])
