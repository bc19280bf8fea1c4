"""welts.char on WE_INV_X4's extracted netlist: time step (DR6) and the pool."""
import copy

import pytest

from welts.char import grid as G
from welts.char import models
from welts.char import run as R

TYP = models.corner("typ_1p20V_25C")


def row(tasks, edge, slew_index):
    for t in tasks:
        if t["kind"] == "tran" and t["arc"][3] == edge and t["points"][0]["index"][0] == slew_index:
            return t
    raise KeyError((edge, slew_index))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tmax_10_ps_agrees_with_1_ps(extracted, tmp_path, edge):
    # DR6: the 10 ps time step gives each delay of one arc within 0.5 ps of a 1 ps run,
    # over the second slew row (96.6 ps) and all of its loads.
    coarse = row(R.plan("WE_INV_X4", TYP), edge, 1)
    fine = copy.deepcopy(coarse)
    for p in fine["points"]:
        p["tmax_ns"] = 0.001
    nets = {"WE_INV_X4": str(extracted / "WE_INV_X4.spice")}
    a, b = R.execute([coarse, fine], nets, tmp_path, workers=2)
    assert len(a) == len(b) == len(G.loads("WE_INV_X4"))
    for x, y in zip(a, b):
        assert abs(x["delay"] - y["delay"]) * 1000 <= 0.5, (x["index"], x["delay"], y["delay"])
        assert abs(x["slew"] - y["slew"]) * 1000 <= 0.5, (x["index"], x["slew"], y["slew"])


def test_the_pool_gives_the_same_tables_on_one_worker_or_three(extracted, tmp_path):
    tasks = R.plan("WE_INV_X4", TYP)
    nets = {"WE_INV_X4": str(extracted / "WE_INV_X4.spice")}
    one = R.execute(tasks, nets, tmp_path / "one", workers=1)
    three = R.execute(tasks, nets, tmp_path / "three", workers=3)
    assert one == three
    assert sorted(p.name for p in (tmp_path / "three").iterdir()) == ["w0", "w1", "w2"]
