"""The LEF finisher (welts.views.lef) on Magic's raw LEF of the built cells.

The broken inputs are edits of the one case text, so each differs from a good file in one way.
"""
import pathlib

import pytest

from welts.views.lef import LefError, finish

CASES = pathlib.Path(__file__).parent / "cases"
INV = (CASES / "WE_INV_X4.raw.lef").read_text()
TAP = (CASES / "WE_TAP.raw.lef").read_text()


def pin_block(text, pin):
    return text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]


def drop_pin(text, pin):
    return text.replace(pin_block(text, pin) + f"  END {pin}\n", "")


def test_inverter():
    lef = finish(INV, "WE_INV_X4")
    for line in ("CLASS CORE ;", "FOREIGN WE_INV_X4 0 0 ;", "SIZE 1.920 BY 5.040 ;",
                 "SITE WeSite ;", "SYMMETRY X Y ;"):
        assert f"  {line}\n" in lef
    # Pins in the order of welts.cells.ports(): signals, then VDD, VSS.
    pins = [l.split()[1] for l in lef.splitlines() if l.startswith("  PIN ")]
    assert pins == ["A", "Y", "VDD", "VSS"]
    want = {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"),
            "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    for pin, (direction, use) in want.items():
        block = pin_block(lef, pin)
        assert f"DIRECTION {direction} ;" in block
        assert f"USE {use} ;" in block
        # The rails abut cell to cell; a signal pin does not.
        assert ("SHAPE ABUTMENT ;" in block) == (pin in ("VDD", "VSS"))


def test_tap_is_a_welltap():
    lef = finish(TAP, "WE_TAP")
    assert "  CLASS CORE WELLTAP ;\n" in lef
    assert "  SIZE 0.960 BY 5.040 ;\n" in lef


BROKEN = {
    "no END LIBRARY": lambda t: t.replace("END LIBRARY", ""),
    "cut inside a PIN": lambda t: t[:t.index("    USE SIGNAL ;", t.index("  PIN Y"))],
    "statement without ';'": lambda t: t.replace("USE SIGNAL ;", "USE SIGNAL", 1),
    "RECT with three numbers": lambda t: t.replace("RECT 0.300 1.950 0.675 2.250 ;",
                                                   "RECT 0.300 1.950 0.675 ;"),
    "word for a number": lambda t: t.replace("RECT 0.300 1.950 0.675 2.250 ;",
                                             "RECT 0.300 1.950 0.675 top ;"),
    "width not whole sites": lambda t: t.replace("SIZE 1.920 BY 5.040", "SIZE 1.900 BY 5.040"),
    "height not the row": lambda t: t.replace("SIZE 1.920 BY 5.040", "SIZE 1.920 BY 5.000"),
    "pin missing": lambda t: drop_pin(t, "A"),
    "extra pin": lambda t: t.replace("END WE_INV_X4", pin_block(t, "A").replace(" A\n", " B\n")
                                     + "  END B\nEND WE_INV_X4"),
    "second MACRO": lambda t: t.replace("END LIBRARY",
                                        "MACRO WE_TAP\n  SIZE 0.960 BY 5.040 ;\nEND WE_TAP\nEND LIBRARY"),
    "not the cell's name": lambda t: t.replace("WE_INV_X4", "nokit"),
}


@pytest.mark.parametrize("what", BROKEN)
def test_broken_lef_raises(what):
    text = BROKEN[what](INV)
    assert text != INV      # the edit took
    with pytest.raises(LefError):
        finish(text, "WE_INV_X4")
