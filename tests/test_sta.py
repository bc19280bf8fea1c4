"""welts.sta: OpenSTA's report read strictly, the worst paths, and the period bisection."""
import pathlib

import pytest

from welts import sta

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sta"
REPORT = (CASES / "report_typ.txt").read_text().splitlines()
# the CTS dummy load, its X left open
FINAL = {"clkload0": ("WE_BUF_X8", {"A": "clknet_1_0__leaf_clk"}),
         "cnt0_reg": ("WE_DFFRQ_X2", {"D": "cnt0_n", "CLK": "clknet_1_1__leaf_clk", "Q": "cnt0"})}


def edited(old, new, lines=REPORT):
    text = "\n".join(lines)
    assert text.count(old) == 1
    return text.replace(old, new).splitlines()


def section_paths(name):
    """The report's two paths of a section, as line lists."""
    body = sta.sections(REPORT)[name]
    cut = [i for i, l in enumerate(body) if l.startswith("Startpoint:")]
    assert len(cut) == 2
    return body[:cut[1]], body[cut[1]:]


# the saved report

def test_the_saved_report_reads():
    r = sta.read_report(REPORT, FINAL)
    assert r["period_ns"] == 0.8
    assert r["setup"] == (0.2129, "cnt0_reg/CLK", "le_sh0_reg/D")
    assert r["hold"] == (0.2357, "le_state_reg/CLK", "frame_reg/D")


def test_every_path_of_a_section_is_read():
    setup = sta.paths(sta.sections(REPORT)["setup"], "max")
    hold = sta.paths(sta.sections(REPORT)["hold"], "min")
    assert setup == [(0.3230, "rst_n", "st5_reg/RESET_B"), (0.2129, "cnt0_reg/CLK", "le_sh0_reg/D")]
    assert hold == [(0.3020, "rst_n", "st3_reg/RESET_B"), (0.2357, "le_state_reg/CLK", "frame_reg/D")]


@pytest.mark.parametrize("name,kind", [("setup", "max"), ("hold", "min")])
def test_the_worst_path_in_either_order(name, kind):
    first, second = section_paths(name)
    forward, backward = sta.paths(first + second, kind), sta.paths(second + first, kind)
    assert forward[0] != forward[1]
    assert sta.worst(forward) == sta.worst(backward) == forward[1]
    a, b = (0.1, "a/CLK", "b/D"), (0.2, "c/CLK", "d/D")
    assert sta.worst([a, b]) == sta.worst([b, a]) == a


def test_a_slack_just_past_zero_on_each_side():
    late = edited("0.2129   slack (MET)", "-0.0010   slack (VIOLATED)")
    early = edited("0.2129   slack (MET)", "0.0010   slack (MET)")
    assert sta.read_report(late, FINAL)["setup"][0] == -0.001
    assert sta.read_report(early, FINAL)["setup"][0] == 0.001
    with pytest.raises(sta.StaError):
        sta.read_report(edited("0.2129   slack (MET)", "-0.0010   slack (MET)"), FINAL)


# missing and garbled reports

@pytest.mark.parametrize("old,new", [
    ("== hold", "== nokit"),
    ("== period\nperiod_ns 0.800000", ""),
    ("== units", "Warning: nokit.spef line 1, unknown net\n== units"),
    (" time 1ns", " time 1ps"),
    ("period_ns 0.800000", "period_ns 0.8 ns"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n sout_buf/X"),
    ("Found 1 unannotated drivers.\n clkload0/X", "Found 2 unannotated drivers.\n clkload0/X\n cnt0_reg/Q"),
    ("Found 1 unannotated drivers.", "Found 2 unannotated drivers."),
    ("   0.1828    0.3155 ^ cnt0_reg/Q (WE_DFFRQ_X2)", "   0.1828    0.3155 ^ cnt0_reg/Q (WE_DFFRQ_X2"),
    ("Path Group: clk\nPath Type: max", "Path Group: clk\nPath Type: min"),
    ("             0.2357   slack (MET)", ""),
])
def test_a_garbled_report_fails(old, new):
    with pytest.raises(sta.StaError):
        sta.read_report(edited(old, new), FINAL)


def test_a_section_without_paths_fails():
    body = "\n".join(sta.sections(REPORT)["hold"])
    with pytest.raises(sta.StaError):
        sta.read_report(edited(body, "No paths found."), FINAL)


def test_an_empty_or_cut_report_fails():
    with pytest.raises(sta.StaError):
        sta.read_report([], FINAL)
    with pytest.raises(sta.StaError):
        sta.read_report(REPORT[:len(REPORT) // 2], FINAL)


def test_the_slack_answer_is_one_number():
    assert sta.read_slack(["slack_ns -0.001000000"]) == -0.001
    for bad in ([], ["slack_ns"], ["slack_ns 0.1", "slack_ns 0.2"], ["Error: 1570 No network has been linked."]):
        with pytest.raises(sta.StaError):
            sta.read_slack(bad)


# the period bisection

def fake_sta(paths):
    """Worst slack (ns) at a period of paths (cycles, delay ns)."""
    return lambda period: min(n * period - d for n, d in paths)


@pytest.mark.parametrize("paths,exact", [
    # a one-bit path of 587 ps, the word path over four bits and rst_n's recovery at 0.25 x
    # the period: the four-bit path needs 2.6 / 4 = 650 ps
    ([(1, 0.587), (4, 2.6), (0.25, 0.1)], 0.650),
    # the same with a faster word path: the one-bit path sets 587 ps
    ([(4, 2.0), (1, 0.587), (0.25, 0.1)], 0.587),
])
def test_the_bisection_against_a_hand_calculation(paths, exact):
    lo, hi = 0.1, 3.2
    found = sta.min_period(fake_sta(paths), lo, hi, steps=20)
    assert exact <= found <= exact + (hi - lo) / 2 ** 20
    report = {"setup": (0.213, "a/CLK", "b/D"), "hold": (0.236, "c/CLK", "d/D")}
    figs = sta.figures(report, found)
    assert figs["period_min_ps"] == f"{exact * 1e3:.1f}"
    assert float(figs["sta_max_gbps"]) == pytest.approx(1 / exact, abs=1e-3)
    assert float(figs["sta_max_gbps"]) <= 1 / exact


def test_a_slack_just_past_zero_fails_the_period():
    # one step tries 700 ps: a slack of -1 ps there keeps 1300 ps, 0 or +1 ps takes 700 ps
    assert sta.min_period(fake_sta([(1, 0.701)]), 0.1, 1.3, steps=1) == 1.3
    assert sta.min_period(fake_sta([(1, 0.700)]), 0.1, 1.3, steps=1) == pytest.approx(0.7)
    assert sta.min_period(fake_sta([(1, 0.699)]), 0.1, 1.3, steps=1) == pytest.approx(0.7)


def test_a_bracket_that_does_not_hold_the_answer_fails():
    with pytest.raises(sta.StaError):
        sta.min_period(fake_sta([(1, 4.0)]), 0.1, 3.2)
    with pytest.raises(sta.StaError):
        sta.min_period(fake_sta([(1, 0.05)]), 0.1, 3.2)


def test_the_rate_is_rounded_down():
    report = {"setup": (0.0, "a", "b"), "hold": (0.0, "c", "d")}
    assert sta.figures(report, 1 / 1.2499)["sta_max_gbps"] == "1.249"
    assert sta.figures(report, 0.8)["sta_max_gbps"] == "1.250"
    assert list(sta.figures(report, 0.8)) == ["sta_max_gbps", "period_min_ps", "setup_slack_ps",
                                              "hold_slack_ps", "worst_setup_path", "worst_hold_path"]


# the sta process

@pytest.fixture
def built(tmp_path):
    """A build tree with the corner's three inputs."""
    (tmp_path / "build/lib").mkdir(parents=True)
    (tmp_path / "build/block").mkdir()
    (tmp_path / "build/lib/welts_typ_1p20V_25C.lib").write_text("library (welts) {}\n")
    (tmp_path / "build/block/6_final.v").write_text(
        (ROOT / "tests/cases/block/final_good.v").read_text())
    (tmp_path / "build/block/6_final_typ_1p20V_25C.spef").write_text("*SPEF\n")
    return tmp_path


def script(folder, body):
    path = folder / "fake_sta"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def test_a_missing_input_fails(built):
    (built / "build/block/6_final_typ_1p20V_25C.spef").unlink()
    with pytest.raises(sta.StaError, match="6_final_typ_1p20V_25C.spef"):
        sta.run("typ_1p20V_25C", root=built)


def test_a_missing_sta_fails(built):
    with pytest.raises(sta.StaError, match="cannot start"):
        sta.run("typ_1p20V_25C", sta="nokit", root=built)


def test_an_sta_that_crashes_fails(built):
    log = built / "sta.log"
    with pytest.raises(sta.StaError, match="ended"):
        sta.run("typ_1p20V_25C", sta=script(built, "exit 3"), root=built, log=log)
    assert log.read_text().startswith("% source")


def test_an_sta_that_hangs_times_out(built):
    with pytest.raises(sta.StaError, match="no answer"):
        sta.run("typ_1p20V_25C", sta=script(built, "exec sleep 30"), root=built, timeout=0.5)


def test_an_sta_that_answers_garbage_fails(built):
    answer = 'while read line; do case "$line" in puts*) echo "Error: nokit"; echo "== end";; esac; done'
    with pytest.raises(sta.StaError, match="before the report"):
        sta.run("typ_1p20V_25C", sta=script(built, answer), root=built)
