"""Decks of welts.char, and what it reads back from ngspice; bad output must fail."""
import pytest

from welts.char import grid as G
from welts.char import models
from welts.char import spice as S

NAMES = ["v(a)", "v(y)"]


def wrdata(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


GOOD = (" time v(a) v(y)\n 0.0e+00 0.0e+00 1.2e+00\n 1.0e-12 0.6e+00 1.1e+00\n"
        " 2.0e-12 1.2e+00 0.0e+00\n")


def test_wrdata_reads_columns(tmp_path):
    w = S.read_wrdata(wrdata(tmp_path, GOOD), NAMES)
    assert w["time"] == [0.0, 1e-12, 2e-12] and w["v(y)"] == [1.2, 1.1, 0.0]


@pytest.mark.parametrize("text", [
    "",                                                     # empty
    GOOD.replace("v(y)", "v(x)"),                           # other vectors
    GOOD.replace("1.1e+00", "1.1e+0x"),                     # garbled number
    GOOD.rsplit("\n", 2)[0] + "\n 2.0e-12 1.2e+00\n",       # truncated line
    " time v(a) v(y)\n 0.0e+00 0.0e+00 1.2e+00\n",          # one point
])
def test_bad_wrdata_fails(tmp_path, text):
    with pytest.raises(S.SpiceError):
        S.read_wrdata(wrdata(tmp_path, text), NAMES)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(S.SpiceError):
        S.read_wrdata(tmp_path / "none.txt", NAMES)


def test_prints():
    log = "leak0 = 1.5e-10\nsupply0 = 1.4e-10\nnoise = 3\n"
    assert S.read_prints(log, ["leak0", "supply0"]) == {"leak0": 1.5e-10, "supply0": 1.4e-10}
    with pytest.raises(S.SpiceError):
        S.read_prints(log, ["leak0", "leak1"])
    with pytest.raises(S.SpiceError):
        S.read_prints(log + "leak0 = 2\n", ["leak0"])


def point(slew, load):
    return dict(waves={"A": [(0, 0), (G.T0_NS, 0), (G.T0_NS + G.ramp_ns(slew), 1.2)]},
                loads={"Y": load}, stop_ns=G.stop_ns(slew, load, 4))


def test_a_chunk_deck_runs_each_point_at_tmax(tmp_path):
    deck = S.tran_deck(models.corner("typ_1p20V_25C"), "WE_INV_X4", ["A", "Y", "VDD", "VSS"],
                       tmp_path / "x.spice", ["A"], ["Y"], [point(0.0186, 0.001), point(2.5074, 1.2)], "t0")
    assert deck.count("\ntran 1e-11 ") == 2
    assert "wrdata t0.0.txt" in deck and "wrdata t0.1.txt" in deck
    assert "alter cload_y = 1.2e-12" in deck
    assert "xdut a y vdd vss WE_INV_X4" in deck
    # The ramp of the slowest slew: 2.5074 ns / 0.6 from 50 ps.
    assert "4.229e-09 1.2" in deck


def test_ngspice_that_fails_raises(tmp_path):
    models.spiceinit(tmp_path)
    deck = "* bad\nx1 a b nokit_cell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(S.SpiceError):
        S.run(tmp_path, "bad", deck)


def test_subckt_ports(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text("* x\n.subckt WE_INV_X4 A Y VDD VSS\n.ends\n")
    assert S.subckt_ports(p, "WE_INV_X4") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(S.SpiceError):
        S.subckt_ports(p, "WE_TAP")


def test_a_stop_line_waits_for_the_settled_output_and_never_tests_the_last_point():
    line = S.stop_line(1.2, "Y", 1, 0.5, 1e-4, 2.0)
    assert line.startswith("stop when v(y) > 1.19988 when time > 5e-10 when time < 1.999999998e-09")
    assert "v(y) < 0.00012 " in S.stop_line(1.2, "Y", 0, 0.5, 1e-4, 2.0)
    for bad in ((2, 0.5, 1e-4, 2.0), (1, 2.0, 1e-4, 2.0), (1, 0.5, 0.02, 2.0), (1, 0.5, 0.0, 2.0)):
        with pytest.raises(S.SpiceError):
            S.stop_line(1.2, "Y", *bad)


def test_given_the_leakage_a_stop_also_waits_for_the_supply_s_current_to_fall_back():
    # 12 nW at 1.2 V: the source delivers 10 nA, which i(vvdd) reads as -10 nA
    line = S.stop_line(1.2, "Y", 0, 0.5, 1e-4, 2.0, 12e-9)
    lo, hi = -10e-9 - G.STOP_CURRENT_A, -10e-9 + G.STOP_CURRENT_A
    assert line.endswith(f" when i(vvdd) > {lo:.9g} when i(vvdd) < {hi:.9g}")


@pytest.mark.parametrize("stop", [dict(stop=("Y", 0, 0.3, 1e-4)), dict(fail_when=[(0.3, None, "Y", "<", 0.6)])])
def test_a_chunk_deck_clears_each_stop_after_its_run(tmp_path, stop):
    pts = [dict(point(0.0186, 0.001), **stop), point(2.5074, 1.2)]
    deck = S.tran_deck(models.corner("typ_1p20V_25C"), "WE_INV_X4", ["A", "Y", "VDD", "VSS"],
                       tmp_path / "x.spice", ["A"], ["Y"], pts, "t0")
    lines = deck.splitlines()
    assert lines.count("delete all") == 1
    k = next(n for n, l in enumerate(lines) if l.startswith("stop when"))
    assert lines[k + 1].startswith("tran ") and lines[k + 4] == "delete all"


def test_a_fail_line_stops_a_search_run_past_its_deadline_and_never_tests_the_last_point():
    line = S.fail_line(0.4, 1.5, "Q", "<", 0.6, 3.0)
    assert line == ("stop when time > 4e-10 when time < 1.5e-09 when v(q) < 0.6"
                    " when time < 2.999999997e-09")
    assert S.fail_line(2.0, None, "Q", ">", 0.12, 3.0).startswith("stop when time > 2e-09 when v(q) > 0.12")
    for bad in ((0.4, 1.5, "Q", "=", 0.6, 3.0), (1.5, 1.5, "Q", "<", 0.6, 3.0), (3.0, None, "Q", "<", 0.6, 3.0),
                (0.4, 3.5, "Q", "<", 0.6, 3.0)):
        with pytest.raises(S.SpiceError):
            S.fail_line(*bad)

