"""welts.char.tolerance: a setting's rows against the reference, and its worst."""
import pytest

from welts.char import grid as G
from welts.char import models
from welts.char import tolerance as T

TYP = models.corner("typ_1p20V_25C")


def point(index, delay, slew, energy=0.01):
    return dict(index=index, delay=delay, slew=slew, energy=energy, charge=0.0)


def test_rows_are_the_setting_less_the_reference_in_ps_and_fj():
    (r,) = T.rows("inv", [[point((0, 0), 0.100, 0.050, 0.010)]],
                  [[point((0, 0), 0.1003, 0.0496, 0.0101)]])
    assert r["delay_ps"] == pytest.approx(0.3) and r["slew_ps"] == pytest.approx(-0.4)
    assert r["energy_fj"] == pytest.approx(0.1)


@pytest.mark.parametrize("key", ["delay", "slew"])
def test_a_point_just_past_half_a_ps_fails(key):
    inside = dict(point((0, 0), 0.1, 0.05), **{key: 0.1 + 0.00049 if key == "delay" else 0.05 + 0.00049})
    past = dict(point((0, 0), 0.1, 0.05), **{key: 0.1 - 0.00051 if key == "delay" else 0.05 - 0.00051})
    ref = [[point((0, 0), 0.1, 0.05)]]
    assert T.agrees(T.rows("inv", ref, [[inside]]))
    assert not T.agrees(T.rows("inv", ref, [[past]]))
    assert G.STEP_AGREE_PS == 0.5


def test_worst_is_the_largest_either_way_in_either_order():
    ref = [[point((0, 0), 0.1, 0.05), point((0, 1), 0.2, 0.1)]]
    a = [[point((0, 0), 0.1002, 0.05), point((0, 1), 0.1997, 0.1)]]
    rows = T.rows("inv", ref, a)
    assert T.worst(rows, "delay_ps")["index"] == (0, 1)
    assert T.worst(list(reversed(rows)), "delay_ps")["index"] == (0, 1)


def test_a_missing_or_garbled_result_fails():
    ref = [[point((0, 0), 0.1, 0.05), point((0, 1), 0.2, 0.1)]]
    with pytest.raises(T.ToleranceError):
        T.rows("inv", ref, [[point((0, 0), 0.1, 0.05)]])
    with pytest.raises(T.ToleranceError):
        T.rows("inv", ref, [[point((0, 1), 0.1, 0.05), point((0, 0), 0.2, 0.1)]])
    with pytest.raises(T.ToleranceError):
        T.rows("inv", ref, [[point((0, 0), 0.1, 0.05), {"index": (0, 1)}]])
    with pytest.raises(T.ToleranceError):
        T.rows("inv", ref, [])
    with pytest.raises(T.ToleranceError):
        T.worst([], "delay_ps")


def test_settings_read_over_the_characteriser_s():
    assert T.setting("") == (G.OPTIONS, G.TMAX_NS)
    options, tmax = T.setting("method=gear reltol=1e-3 tmax=5p")
    assert "reltol=1e-3" in options.split() and "reltol=1e-4" not in options.split()
    assert tmax == pytest.approx(0.005)
    for bad in ("tmax=5", "tmax=xp", "nokit=1", "gmin=1e-12"):
        with pytest.raises(T.ToleranceError):
            T.setting(bad)


def test_one_arc_of_every_family_at_one_row():
    for family, (name, pin, side) in T.ARCS.items():
        tasks = T.tasks(family, TYP, 2, "method=gear", 0.005)
        assert tasks and all(p["index"][0] == 2 for t in tasks for p in t["points"])
        assert all(t["options"] == "method=gear" and p["tmax_ns"] == 0.005
                   for t in tasks for p in t["points"])
        assert {p["index"][1] for t in tasks for p in t["points"]} == set(range(len(G.loads(name))))
        assert all(t.get("arc", ("", "", {}))[2] == side for t in tasks)
        assert sorted(p["index"] for t in tasks for p in t["points"]) == sorted(
            (2, j) for j in range(len(G.loads(name))) for _ in range(2))
        full = T.tasks(family, TYP, 2, stop=False)
        assert not any("stop" in p for t in full for p in t["points"])
