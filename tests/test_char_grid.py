"""Each cell's load index (welts.char.grid): the kit cell's range, its second load, and the checks on it."""
import pytest

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.views import datasheet as D


@pytest.fixture(scope="module")
def kit_typ():
    return liberty.read_file(D.kit_lib_path("typ_1p20V_25C"))


def timed():
    return [n for n in cells.built() if n in G.LOADS_PF]


def test_every_cell_with_arcs_has_an_index():
    from welts.char import midpoints as MP
    assert MP.timed_cells() == timed()


def test_each_index_covers_its_kit_cell_s_range_and_holds_its_second_load(kit_typ):
    for name in timed():
        kit = liberty.cell(kit_typ, cells.cell(name)["kit"])
        rises = [t["cell_rise"] for t in kit["timing"].values() if "cell_rise" in t]
        index = {(tuple(t.index_1), tuple(t.index_2)) for t in rises}
        assert len(index) == 1, name
        ((slews, k),) = index
        ours = G.loads(name)
        assert ours[0] <= k[0] and ours[-1] >= k[-1], name
        assert G.POINT_LOAD_PF[name] == k[1], name
        # the point's slew: the kit's second slew, a slew of ours
        assert G.SLEWS_NS[G.point(name)[0]] == G.POINT_SLEW_NS == slews[1], name


def test_the_buffer_reaches_a_clock_tree_s_load(kit_typ):
    # sg13g2_buf_8's tables end at 2.4 pF; ours reach as far, and max_capacitance is the last load.
    assert G.loads("WE_BUF_X8")[-1] >= 2.4


def test_an_index_without_the_point_or_out_of_order_fails(monkeypatch):
    monkeypatch.setitem(G.LOADS_PF, "WE_INV_X4", (0.001, 0.02, 0.05, 1.2))
    with pytest.raises(ValueError, match="point"):
        G.loads("WE_INV_X4")
    monkeypatch.setitem(G.LOADS_PF, "WE_INV_X4", (0.001, 0.0936, 0.05, 1.2))
    with pytest.raises(ValueError, match="rise"):
        G.loads("WE_INV_X4")
    with pytest.raises(ValueError, match="no load index"):
        G.loads("nokit")


def test_the_slews_are_the_kit_s_with_one_added_below_its_second(kit_typ):
    rise = liberty.cell(kit_typ, "sg13g2_inv_4")["timing"][("A", "Y")]["cell_rise"]
    kit = tuple(rise.index_1)
    assert set(kit) < set(G.SLEWS_NS) and list(G.SLEWS_NS) == sorted(G.SLEWS_NS)
    (added,) = set(G.SLEWS_NS) - set(kit)
    assert kit[0] < added < kit[1] == G.POINT_SLEW_NS
