"""The forms decks (benches/forms/) run again give the figures the datasheets quote."""
import pathlib
import re

import pytest

from welts.char import models
from welts.char import spice as S
from welts.views import datasheet as D

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_deck(tmp_path, deck):
    models.spiceinit(tmp_path)
    return S.run(tmp_path, "forms", (ROOT / deck).read_text())


def devices(deck_text, subckt):
    """Devices of one subcircuit of a deck: its X lines between .subckt and .ends."""
    m = re.search(rf"^\.subckt {subckt} .*?^\.ends", deck_text, re.M | re.S)
    if not m:
        raise ValueError(f"no subcircuit {subckt}")
    return [l for l in m.group(0).splitlines() if l.lower().startswith("x")]


@pytest.mark.parametrize("cell", sorted(D.FORMS))
def test_quoted_figures_are_the_deck_s(tmp_path, cell):
    f = D.FORMS[cell]
    got = S.read_prints(run_deck(tmp_path, f["deck"]), list(f["figures"]))
    for k, v in f["figures"].items():
        assert got[k] == pytest.approx(v, rel=0.005), (cell, k, got[k])


@pytest.mark.parametrize("cell", sorted(D.FORMS))
def test_device_counts(cell):
    f = D.FORMS[cell]
    text = (ROOT / f["deck"]).read_text()
    for form in ("static", "tg"):
        assert len(devices(text, f["subckts"][form])) == f["devices"][form], (cell, form)


MAX_DECK = ("* max in both orders\nv1 a 0 1\n.control\nop\nlet x = 2\nlet y = 5\n"
            "let m1 = max(x, y)\nlet m2 = max(y, x)\nprint m1 m2\n.endc\n.end\n")


def test_ngspice_max_takes_the_larger_in_either_order(tmp_path):
    # The XOR2 deck takes B's slower state with ngspice's max().
    models.spiceinit(tmp_path)
    got = S.read_prints(S.run(tmp_path, "max", MAX_DECK), ["m1", "m2"])
    assert got == {"m1": 5.0, "m2": 5.0}
    # A figure the deck does not print is not read as zero.
    with pytest.raises(S.SpiceError):
        S.read_prints(S.run(tmp_path, "max", MAX_DECK), ["m1", "m2", "m3"])


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices((ROOT / D.FORMS["WE_MUX2_X2"]["deck"]).read_text(), "nokit_static")


def test_percent_by_hand():
    fig = dict(a=90.0, b=100.0)
    assert D.percent("{less:a:b}", fig) == "10 %"       # (100 - 90) / 100
    assert D.percent("{more:b:a}", fig) == "11 %"       # (100 - 90) / 90
    # Unequal values in the wrong order are refused, not printed as a negative share.
    for bad in ("{less:b:a}", "{more:a:b}"):
        with pytest.raises(ValueError):
            D.percent(bad, fig)


def test_percent_of_a_missing_figure_or_word_fails():
    with pytest.raises(KeyError):
        D.percent("{less:a:c}", dict(a=1.0, b=2.0))
    with pytest.raises(ValueError):
        D.percent("{fewer:a:b}", dict(a=1.0, b=2.0))


@pytest.mark.parametrize("cell", sorted(D.FORMS))
def test_every_reason_reads(cell):
    f = D.FORMS[cell]
    text = D.percent(f["reason"], f["figures"])
    assert "{" not in text and text.startswith(f["chosen"].capitalize())


def test_a_forms_delay_agrees_with_the_characteriser(tmp_path):
    # A second simulation of one quoted figure: the static MUX2 form of the deck, run by
    # welts.char at the same point (100 ps, 50 fF, typ_1p20V_25C) in both side states of A1,
    # gives the deck's A0 to X rise delay within 1 %. A swapped edge or threshold would be
    # off by more than 10 %.
    from welts import cells
    from welts.char import grid as G
    from welts.char import run as R
    f = D.FORMS["WE_MUX2_X2"]
    text = (ROOT / f["deck"]).read_text()
    body = re.search(r"^\.subckt mux_static .*?^\.ends", text, re.M | re.S).group(0)
    netlist = tmp_path / "mux_static.spice"
    netlist.write_text(body.replace(".subckt mux_static", ".subckt WE_MUX2_X2", 1) + "\n")
    typ = models.corner("typ_1p20V_25C")
    cell = cells.cell("WE_MUX2_X2")
    tasks = []
    for a1 in (0, 1):
        side = {"A1": a1, "S": 0}
        tasks.append(dict(kind="tran", cell="WE_MUX2_X2", corner=typ,
                          arc=("A0", "X", side, "rise", "rise"),
                          points=[dict(index=(0, 0), loads={"X": G.FORMS_LOAD_PF},
                                       waves=R.waves(cell, typ["vdd"], "A0", "rise", side,
                                                     G.FORMS_SLEW_NS),
                                       stop_ns=G.stop_ns(G.FORMS_SLEW_NS,
                                                         G.FORMS_LOAD_PF, cell["drive"]))]))
    res = R.execute(tasks, {"WE_MUX2_X2": netlist}, tmp_path / "char", workers=2)
    slowest = max(r[0]["delay"] for r in res) * 1e3
    assert slowest == pytest.approx(f["figures"]["static_a0_rise_ps"], rel=0.01)
