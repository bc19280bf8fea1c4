"""The shapes and the spacing check that every generator shares (welts.layout)."""
import pytest

from welts import layout


def test_keep_passes_at_the_limit_and_fails_one_grid_step_under():
    layout.keep([("M1.b", 0.18, 0.18), ("Gat.b", 0.31 - 0.12999999999, 0.18)])
    with pytest.raises(ValueError, match="M1.b: 0.175 um under 0.18 um"):
        layout.keep([("Gat.b", 0.20, 0.18), ("M1.b", 0.175, 0.18)])


def test_keep_names_the_first_rule_broken_in_either_order():
    a, b = ("Act.b", 0.20, 0.21), ("Cnt.e", 0.10, 0.14)
    for need, first in (([a, b], "Act.b"), ([b, a], "Cnt.e")):
        with pytest.raises(ValueError, match=first):
            layout.keep(need)


def test_paint_paints_every_rectangle():
    assert layout.paint("poly", [(0, 0, 0.13, 1.0), (0.5, 0, 0.63, 1.0)]) == [
        "box 0.000um 0.000um 0.130um 1.000um", "paint poly",
        "box 0.500um 0.000um 0.630um 1.000um", "paint poly"]
    assert layout.paint("poly", []) == []
    with pytest.raises(ValueError):
        layout.paint("nolayer", [(0, 0, 1, 1)])
