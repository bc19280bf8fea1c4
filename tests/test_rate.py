"""welts.rate: the STA summary, the rate and bits of each corner, the deck and the capture."""
import pathlib

import pytest

from welts import prbs
from welts import rate
from welts import rate_study
from welts.char import models
from welts.char import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/rate"
NAMES = ["v(clk)", "v(rst_n)", "v(sout)", "v(frame)"]
# waves_good.txt: 1 ns bits at 1.2 V, 12 cycles as welts.prbs expects them; sout of
# cycle 4 (a 1) sits at 0.601 V and of cycle 5 (a 0) at 0.599 V
VDD = 1.2
CYCLES = 12
GOOD = (CASES / "waves_good.txt").read_text()


def waves(tmp_path, text=GOOD):
    path = tmp_path / "rate.txt"
    path.write_text(text)
    return spice.read_wrdata(path, NAMES)


def corner(name):
    return models.corner(name, rate.LIMITS)


# STA summary

def test_sta_summary_reads():
    sta = rate.read_sta(CASES / "sta_good.txt")
    assert sta["sta_max_gbps"] == 1.234
    assert sta["setup_slack_ps"] == -10.4
    assert sta["worst_setup_path"] == "cnt0_reg/CLK -> le_sh0_reg/D"


@pytest.mark.parametrize("name, says", [
    ("sta_missing.txt", "no STA summary"),
    ("sta_garbled.txt", "not 'key = value'"),
    ("sta_no_rate.txt", "no sta_max_gbps"),
    ("sta_word.txt", "not a number"),
])
def test_a_missing_or_garbled_sta_summary_fails(name, says):
    with pytest.raises(rate.RateError, match=says):
        rate.read_sta(CASES / name)


@pytest.mark.parametrize("value, ok", [("0.001", True), ("0", False), ("-1.2", False), ("nan", False)])
def test_sta_rate_must_be_positive(tmp_path, value, ok):
    path = tmp_path / "sta.txt"
    path.write_text(f"sta_max_gbps = {value}\n")
    if ok:
        assert rate.read_sta(path)["sta_max_gbps"] == float(value)
    else:
        with pytest.raises(rate.RateError):
            rate.read_sta(path)


# rate and bits of each corner

def test_slow_runs_at_095_of_its_sta_rate():
    gbps, bits = rate.plan(corner("slow_1p08V_125C"), 1.1)
    assert gbps == pytest.approx(1.045)
    assert bits == 32


def test_slow_without_an_sta_rate_fails():
    with pytest.raises(rate.RateError):
        rate.plan(corner("slow_1p08V_125C"), None)
    assert rate.plan(corner("fast_1p32V_m40C"), None) == (1.25, 32)


def test_the_sta_summary_is_read_only_where_the_cells_have_liberty(tmp_path):
    cells = ["typ_1p20V_25C", "slow_1p08V_125C"]
    good = str(CASES / "sta_good.txt")
    assert rate.sta_summary("fast_1p32V_m40C", str(tmp_path / "none_{corner}.txt"), cells) is None
    assert rate.sta_summary("typ_1p20V_25C", good, cells)["sta_max_gbps"] > 0
    with pytest.raises(rate.RateError):
        rate.sta_summary("slow_1p08V_125C", str(tmp_path / "none_{corner}.txt"), cells)


def test_every_cell_corner_needs_its_sta_summary(tmp_path):
    # the cells have Liberty at typ, slow and fast, so a missing fast summary fails
    for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        with pytest.raises(rate.RateError, match="no STA summary"):
            rate.sta_summary(name, str(tmp_path / "none_{corner}.txt"))


@pytest.mark.parametrize("name, bits", [("typ_1p20V_25C", 135), ("fast_1p32V_m40C", 32)])
def test_typ_and_fast_run_at_the_target(name, bits):
    # the STA rate does not move them
    assert rate.plan(corner(name), 1.1) == (1.25, bits)
    assert rate.plan(corner(name), 3.0) == (1.25, bits)


LIMITS = """kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
"""
ROW = """[[spec]]
name = "{name}"
figure = "{figure}"
min = {value}
"""


@pytest.mark.parametrize("first, second", [(135, 32), (32, 135)])
def test_the_most_bits_asked_for_are_run(tmp_path, first, second):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS + ROW.format(name="a", figure="rate.bits", value=first)
                    + ROW.format(name="b", figure="rate.bits", value=second)
                    + ROW.format(name="c", figure="rate.gbps", value=1.25))
    assert rate.plan(models.corner("typ_1p20V_25C", path), 1.0, path) == (1.25, 135)


def test_limits_without_bits_or_with_two_targets_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS + ROW.format(name="c", figure="rate.gbps", value=1.25))
    with pytest.raises(rate.RateError, match="no rate.bits"):
        rate.plan(models.corner("typ_1p20V_25C", path), 1.0, path)
    path.write_text(LIMITS + ROW.format(name="a", figure="rate.bits", value=32)
                    + ROW.format(name="c", figure="rate.gbps", value=1.25)
                    + ROW.format(name="d", figure="rate.gbps", value=2.5))
    with pytest.raises(rate.RateError, match="2 target rates"):
        rate.plan(models.corner("typ_1p20V_25C", path), 1.0, path)


# deck

def test_the_load_is_the_sdc_s():
    assert rate.set_load_ff(rate.SDC.read_text(), "sout") == pytest.approx(50)
    assert rate.set_load_ff(rate.SDC.read_text(), "frame") == pytest.approx(50)
    with pytest.raises(rate.RateError):
        rate.set_load_ff(rate.SDC.read_text(), "clk")


def test_clock_and_reset_are_the_icarus_bench_s():
    t = rate.times(1.25, 139)
    assert t["period_ps"] == pytest.approx(800)
    # vdd/2 at 400 ps, 1,200 ps, ...; reset released at 2,600 ps, a quarter bit before edge 1
    assert t["clk_delay_ps"] + t["edge_ps"] / 2 == pytest.approx(400)
    assert (t["rst_start_ps"] + t["rst_end_ps"]) / 2 == pytest.approx(2600)
    # edge 139 at 2,800 + 138 x 800 ps closes the last cycle; the run goes half a bit on
    assert t["stop_ps"] == pytest.approx(2800 + 138 * 800 + 400)


def test_the_deck_is_filled_in():
    text = rate.deck(rate.DECK.read_text(), "typ_1p20V_25C", 1.2, 1.25, 139, "/h.spice", "/n.spice",
                     ["clk", "frame", "rst_n", "sout", "VDD", "VSS"], 50)
    assert "{" not in text and "}" not in text
    assert "xdut clk frame rst_n sout vdd vss WE_PRBS_SER" in text
    assert "vclk clk 0 pulse(0 1.2 375p 50p 50p 350p 800p)" in text
    assert f"tran {rate.TMAX_PS}p 113600p 0 {rate.TMAX_PS}p" in text
    assert f".option klu method={rate.METHOD} reltol={rate.RELTOL:g}" in text
    assert "csout sout 0 50f" in text


def test_a_study_s_step_reaches_the_deck():
    text = rate.deck(rate.DECK.read_text(), "typ_1p20V_25C", 1.2, 1.25, 139, "/h.spice", "/n.spice",
                     ["clk", "frame", "rst_n", "sout", "VDD", "VSS"], 50, 2.5, "trap", 2e-4)
    assert "tran 2.5p 113600p 0 2.5p" in text
    assert ".option klu method=trap reltol=0.0002" in text


# capture

def test_good_waves_give_the_model_s_bits(tmp_path):
    bits, period = rate.capture(waves(tmp_path), VDD, CYCLES)
    assert period == pytest.approx(1e-9)
    assert bits == prbs.expected(CYCLES)
    capture = tmp_path / "capture.txt"
    rate.write_capture(capture, bits)
    assert prbs.compare(prbs.read(capture), CYCLES - prbs.LATENCY)["errors"] == 0


def test_just_over_and_just_under_half_vdd():
    bits, _ = rate.capture(spice.read_wrdata(CASES / "waves_good.txt", NAMES), VDD, CYCLES)
    assert bits[4][0] == 1 and bits[5][0] == 0
    # the same waves at 1.204 V put 0.601 V under the threshold
    bits, _ = rate.capture(spice.read_wrdata(CASES / "waves_good.txt", NAMES), 1.204, CYCLES)
    assert bits[4][0] == 0


def test_a_level_past_the_threshold_is_an_error(tmp_path):
    text = GOOD.replace("6.010000000e-01", "5.990000000e-01")
    bits, _ = rate.capture(waves(tmp_path, text), VDD, CYCLES)
    assert prbs.compare(bits, CYCLES - prbs.LATENCY)["sout_errors"] == 1


def test_crossings_fall_in_the_cycle_sampled_after_them(tmp_path):
    w = waves(tmp_path)
    at, _ = rate.samples(w, VDD, CYCLES)
    assert at[4] == pytest.approx(7.4375e-9)
    moves = rate.transitions(w, VDD, at)
    assert [t for t, xs in enumerate(moves["v(sout)"]) if xs] == [4, 5, 10]
    assert [t for t, xs in enumerate(moves["v(frame)"]) if xs] == [4, 5, 8, 9]
    assert moves["v(frame)"][4] == [pytest.approx(6.82e-9)]
    setup, hold = rate.margins(at, moves)
    # sout rises at 6.840 ns, 597.6 ps before its sample; both fall at 7.82 ns, 382.5 ps after one
    assert setup[0] == pytest.approx(597.6e-12, abs=0.1e-12) and setup[1:] == ("v(sout)", 4)
    assert hold[0] == pytest.approx(382.5e-12) and hold[2] == 5


def test_a_crossing_at_a_sample_is_that_cycle_s(tmp_path):
    # frame crosses vdd/2 on sample 4 (7.4375 ns), then 1 fs after it
    at = rate.samples(waves(tmp_path), VDD, CYCLES)[0]
    for x, cycle, setup in ((at[4], 4, 0.0), (at[4] + 1e-15, 5, 1e-9 - 1e-15)):
        w = {"time": [0, x, 20e-9], "v(sout)": [0.1] * 3, "v(frame)": [0.1, 0.6, 1.1]}
        moves = rate.transitions(w, VDD, at)
        assert [t for t, xs in enumerate(moves["v(frame)"]) if xs] == [cycle]
        assert rate.margins(at, moves)[0][0] == pytest.approx(setup, abs=1e-18)


@pytest.mark.parametrize("sout, frame, worst", [(0.30, 0.31, "v(sout)"), (0.31, 0.30, "v(frame)")])
def test_the_least_margin_is_picked_either_way(sout, frame, worst):
    at = [0.0, 1e-9, 2e-9]
    moves = {"v(sout)": [[], [1e-9 - sout * 1e-9], []], "v(frame)": [[], [], [2e-9 - frame * 1e-9]]}
    setup, hold = rate.margins(at, moves)
    assert setup[1] == worst and setup[0] == pytest.approx(min(sout, frame) * 1e-9)
    assert hold[1] != worst and hold[0] == pytest.approx((1 - max(sout, frame)) * 1e-9)


def test_outputs_that_never_move_have_no_margin():
    margins = rate.margins([0.0, 1e-9], {"v(sout)": [[], []], "v(frame)": [[], []]})
    assert margins == (None, None)
    assert rate.say_margin(None) == "no crossing"


def test_a_missing_sample_fails(tmp_path):
    # the run stopped before the edge that closes the last cycle
    lines = GOOD.splitlines(keepends=True)
    cut = [l for l in lines if l.split()[0] == "time" or float(l.split()[0]) < 14.4e-9]
    with pytest.raises(rate.RateError, match="11 rising clk edges after reset, 12 needed"):
        rate.capture(waves(tmp_path, "".join(cut)), VDD, CYCLES)


def test_a_sample_outside_the_waves_fails():
    with pytest.raises(rate.RateError, match="no sample"):
        rate.value_at([0.0, 1e-9], [0.0, 1.0], 1.5e-9)


def test_reset_that_never_rises_fails(tmp_path):
    lines = GOOD.splitlines()
    flat = [lines[0]] + [" ".join(f[:2] + ["0.000000000e+00"] + f[3:]) for f in (l.split() for l in lines[1:])]
    with pytest.raises(rate.RateError, match="rst_n rises 0 times"):
        rate.capture(waves(tmp_path, "\n".join(flat) + "\n"), VDD, CYCLES)


@pytest.mark.parametrize("edit", [
    ("6.010000000e-01", "6.01O000000e-01"),
    (" 7.475000000e-09  0.000000000e+00", " 7.475000000e-09"),
    ("v(frame)", "v(fram)"),
])
def test_garbled_waves_fail(tmp_path, edit):
    assert GOOD.count(edit[0]) >= 1
    with pytest.raises(spice.SpiceError):
        waves(tmp_path, GOOD.replace(edit[0], edit[1], 1))


# the command

def run_main(tmp_path, monkeypatch, sta, ran):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt WE_PRBS_SER clk frame rst_n sout VDD VSS\n.ends\n")
    monkeypatch.setattr(rate.models, "spiceinit", lambda folder: None)

    def fail(folder, stem, deck):
        ran.append(deck)
        raise spice.SpiceError("ngspice on rate.sp: exit 1")
    monkeypatch.setattr(rate.spice, "run", fail)
    return rate.main(["--corner", "typ_1p20V_25C", "--header", str(tmp_path / "h.spice"),
                      "--netlist", str(netlist), "--dir", str(tmp_path / "run"), "--sta", str(sta)])


@pytest.mark.parametrize("name", ["sta_missing.txt", "sta_garbled.txt"])
def test_no_sta_summary_fails_before_simulating(tmp_path, monkeypatch, capsys, name):
    ran = []
    assert run_main(tmp_path, monkeypatch, CASES / name, ran) == 1
    assert ran == []
    assert "errors =" not in capsys.readouterr().out


def test_a_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    ran = []
    assert run_main(tmp_path, monkeypatch, CASES / "sta_good.txt", ran) == 1
    assert len(ran) == 1 and "WE_PRBS_SER" in ran[0]
    out = capsys.readouterr()
    assert "errors =" not in out.out and "ngspice on rate.sp" in out.err


def test_without_signoff_s_variables_it_fails(monkeypatch):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert rate.main([]) == 2


# step

def study_tables(text):
    """Rows of each table of welts.rate_study in a document, as {column: cell}."""
    tables, head, rows = [], None, None
    for line in text.splitlines():
        if not line.startswith("|"):
            rows = None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[:4] == ["tmax (ps)", "method", "reltol", "bits differing"]:
            head, rows = cells, []
            tables.append(rows)
        elif rows is not None and not set(line.strip()) <= set("|-"):
            rows.append(dict(zip(head, cells)))
    return tables


def study_row(rows, tmax_ps, method, reltol):
    found = [r for r in rows
             if (float(r["tmax (ps)"]), r["method"], float(r["reltol"])) == (tmax_ps, method, reltol)]
    assert len(found) == 1, f"{len(found)} rows of tmax {tmax_ps} ps, {method}, reltol {reltol:g}"
    return found[0]


def test_the_bench_s_step_is_the_study_s_and_agrees_at_every_corner():
    # doc/prbs_ser.md, "Step size": every bit as the reference's, and every crossing no further
    # from it than with the step of release 0.1
    tables = study_tables((ROOT / "doc/prbs_ser.md").read_text())
    assert len(tables) == 2
    judged = set()
    for rows in tables:
        step = study_row(rows, rate.TMAX_PS, rate.METHOD, rate.RELTOL)
        release = study_row(rows, **rate_study.RELEASE_STEP)
        assert step["bits differing"] == "0" and step["agrees"] in ("1 ps", "release")
        for key in (k for k in step if k.startswith("shift at")):
            assert float(step[key]) <= float(release[key])
            judged.add(key)
    assert judged == {"shift at typ (ps)", "shift at slow (ps)", "shift at fast (ps)"}


def test_a_study_table_is_read():
    text = ("| tmax (ps) | method | reltol | bits differing | shift at typ (ps) | agrees |\n"
            "|---|---|---|---|---|---|\n| 10 | gear | 0.001 | 0 | 4.19 | release |\n\nafter\n| a |\n")
    assert study_tables(text) == [[{"tmax (ps)": "10", "method": "gear", "reltol": "0.001",
                                    "bits differing": "0", "shift at typ (ps)": "4.19", "agrees": "release"}]]
