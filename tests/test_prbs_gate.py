"""The gate-level run's checks (DR7): Icarus's SDF messages, the probed CLK->Q, the 4 x rule."""
import pathlib
import re

import pytest

from welts import prbs, prbs_sim
from welts import sdf as S

CASES = pathlib.Path(__file__).parent / "cases"
SDF = CASES / "sdf_prbs.sdf"
CASE_BITS = 16
# sh0_reg's CLK -> Q in sdf_prbs.sdf
CLK_Q = (0.175, 0.188)


def result(name):
    return prbs.compare(prbs.read(CASES / f"{name}.txt"), CASE_BITS)


def good_probe():
    return prbs_sim.probe_check(dict(rise=[0.175], fall=[0.188]), CLK_Q)


# SDF delays

def test_iopath_is_the_typical_rise_and_fall():
    text = SDF.read_text()
    assert S.iopath(text, "sh0_reg", "CLK", "Q") == CLK_Q
    # min 0.071, typ 0.072, max 0.072
    assert S.iopath(text, "sout_buf", "A", "X") == (0.069, 0.072)


def test_iopath_without_a_typical_value_fails():
    with pytest.raises(S.SdfError, match="typical"):
        S.iopath((CASES / "sdf_prbs_no_typ.sdf").read_text(), "sh0_reg", "CLK", "Q")


@pytest.mark.parametrize("instance, source", [("nokit_reg", "CLK"), ("sh0_reg", "D")])
def test_iopath_of_an_unknown_instance_or_path_fails(instance, source):
    with pytest.raises(S.SdfError):
        S.iopath(SDF.read_text(), instance, source, "Q")


def test_iopath_of_a_garbled_sdf_fails():
    with pytest.raises(S.SdfError):
        S.iopath((CASES / "prbs_good.txt").read_text(), "sh0_reg", "CLK", "Q")
    with pytest.raises(S.SdfError):
        S.iopath(SDF.read_text().replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)"), "sh0_reg", "CLK", "Q")


# Icarus's SDF messages

def test_the_allowed_messages_pass():
    allowed, other = S.messages((CASES / "sdf_icarus_allowed.txt").read_text(), SDF)
    assert other == []
    assert allowed == dict(timingcheck=1, header=2)


@pytest.mark.parametrize("line", (CASES / "sdf_icarus_forbidden.txt").read_text().splitlines())
def test_every_other_sdf_message_fails(line):
    text = (CASES / "sdf_icarus_allowed.txt").read_text() + line + "\n"
    assert S.messages(text, SDF)[1] == [line]


def test_a_header_message_names_the_annotated_path():
    line = "SDF ERROR: /run/sdf_prbs.sdf:7: Chosen value not defined."
    assert S.messages(line, SDF, shown="/run/sdf_prbs.sdf") == (dict(timingcheck=0, header=1), [])
    assert S.messages(line, SDF)[1] == [line]


def test_messages_of_a_missing_sdf_fail(tmp_path):
    with pytest.raises(S.SdfError):
        S.messages("", tmp_path / "nokit.sdf")


# probed CLK->Q

def test_the_probe_lines_are_read():
    assert prbs_sim.probed((CASES / "prbs_gate_probe.txt").read_text()) == dict(
        rise=[0.175, 0.175], fall=[0.188, 0.188])


@pytest.mark.parametrize("name", ["prbs_gate_probe_x", "prbs_gate_probe_no_fall",
                                  "prbs_gate_probe_garbled", "sdf_icarus_forbidden"])
def test_an_unreadable_or_incomplete_probe_fails(name):
    with pytest.raises(prbs_sim.ProbeError):
        prbs_sim.probed((CASES / f"{name}.txt").read_text())


@pytest.mark.parametrize("rise, fall, ok", [
    (0.175, 0.188, True),
    (0.176, 0.188, True),         # +1.000 ps
    (0.174, 0.188, True),         # -1.000 ps
    (0.176001, 0.188, False),     # +1.001 ps
    (0.173999, 0.188, False),     # -1.001 ps
    (0.175, 0.189001, False),
    (0.175, 0.186999, False),
])
def test_the_probe_limit_is_1_ps_either_side(rise, fall, ok):
    assert prbs_sim.probe_check(dict(rise=[rise], fall=[fall]), CLK_Q)["ok"] is ok


@pytest.mark.parametrize("rises", [[0.1755, 0.1762], [0.1762, 0.1755]])
def test_the_probe_takes_the_farthest_value_in_either_order(rises):
    worst = prbs_sim.probe_check(dict(rise=rises, fall=[0.188]), CLK_Q)
    assert (worst["edge"], worst["ns"], worst["diff_ps"], worst["ok"]) == ("rise", 0.1762, 1.2, False)


@pytest.mark.parametrize("rise, fall, edge", [(0.1755, 0.1866, "fall"), (0.1745, 0.1889, "fall"),
                                              (0.1736, 0.1875, "rise")])
def test_the_probe_compares_rise_and_fall_each_with_its_own(rise, fall, edge):
    assert prbs_sim.probe_check(dict(rise=[rise], fall=[fall]), CLK_Q)["edge"] == edge


def test_a_probe_without_a_fall_fails():
    with pytest.raises(prbs_sim.ProbeError):
        prbs_sim.probe_check(dict(rise=[0.175], fall=[]), CLK_Q)


# verdict

def test_a_good_run_has_no_failure():
    assert prbs_sim.verdict(result("prbs_good"), result("prbs_sout_flip"), good_probe(), []) == []


def test_a_run_that_passes_at_4_x_fails():
    failures = prbs_sim.verdict(result("prbs_good"), result("prbs_good"), good_probe(), [])
    assert len(failures) == 1 and "4 x" in failures[0]


@pytest.mark.parametrize("name", ["prbs_sout_flip", "prbs_frame_early"])
def test_a_mismatch_at_the_target_fails(name):
    failures = prbs_sim.verdict(result(name), result("prbs_frame_early"), good_probe(), [])
    assert len(failures) == 1 and "target" in failures[0]


def test_a_far_probe_or_an_sdf_message_fails():
    far = prbs_sim.probe_check(dict(rise=[0.253], fall=[0.188]), CLK_Q)
    assert len(prbs_sim.verdict(result("prbs_good"), result("prbs_sout_flip"), far, [])) == 1
    line = "SDF ERROR: sdf_prbs.sdf:16: Could not find intermodpath!"
    assert prbs_sim.verdict(result("prbs_good"), result("prbs_sout_flip"), good_probe(), [line]) == [
        f"Icarus: {line}"]


# inputs

def test_the_target_period_is_the_sdc_s():
    assert prbs_sim.target_period_ns() == 0.8


def test_a_literal_period_and_a_variable_s_default_both_read(tmp_path):
    (tmp_path / "a.sdc").write_text("create_clock -name clk -period 0.650 [get_ports clk]\n")
    assert prbs_sim.target_period_ns(tmp_path / "a.sdc") == 0.65
    (tmp_path / "b.sdc").write_text("set clk_period 1.1\ncreate_clock -name clk -period $clk_period [get_ports clk]\n")
    assert prbs_sim.target_period_ns(tmp_path / "b.sdc") == 1.1


@pytest.mark.parametrize("text", ["create_clock -name clk -period $clk_period [get_ports clk]\n",
                                  "set clk_period 0.8\nset clk_period 0.9\ncreate_clock -period $clk_period\n",
                                  "set clk_period fast\ncreate_clock -period $clk_period\n"])
def test_a_variable_period_without_one_numeric_default_fails(tmp_path, text):
    (tmp_path / "c.sdc").write_text(text)
    with pytest.raises(ValueError):
        prbs_sim.target_period_ns(tmp_path / "c.sdc")


def test_an_sdc_without_a_period_or_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        prbs_sim.target_period_ns(CASES / "prbs_no_period.sdc")
    with pytest.raises(RuntimeError):
        prbs_sim.target_period_ns(tmp_path / "nokit.sdc")


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(prbs_sim, "NETLIST", tmp_path / "nokit.v")
    with pytest.raises(RuntimeError, match="nokit.v"):
        prbs_sim.gate(tmp_path / "run")
    assert prbs_sim.main(["gate", "--out", str(tmp_path / "run")]) == 2


def test_fewer_than_two_periods_fail(tmp_path):
    with pytest.raises(ValueError, match="two PRBS7 periods"):
        prbs_sim.gate(tmp_path, 2 * prbs.PERIOD - 1)


def sta_inputs(tmp_path):
    names = dict(netlist="n.v", lib="l.lib", sdc="c.sdc", spef="p.spef")
    for name in names.values():
        (tmp_path / name).write_text("")
    return {k: tmp_path / v for k, v in names.items()}


@pytest.mark.parametrize("tcl, match", [
    ('puts "Warning 1650: p.spef line 3, net nokit not found."\n'
     'set f [open $::env(SDF) w]; puts $f x; close $f', "Warning 1650"),
    ("read_liberty nokit.lib", "sta exited"),
    ('puts "no SDF"', "wrote no"),
])
def test_sta_s_warning_error_or_no_sdf_fails(tmp_path, tcl, match):
    script = tmp_path / "s.tcl"
    script.write_text(tcl + "\n")
    with pytest.raises(RuntimeError, match=match):
        S.write(**sta_inputs(tmp_path), out=tmp_path / "out.sdf", script=script)


def test_sta_writes_the_sdf(tmp_path):
    script = tmp_path / "s.tcl"
    script.write_text("set f [open $::env(SDF) w]; puts $f $::env(SPEF); close $f\n")
    out = S.write(**sta_inputs(tmp_path), out=tmp_path / "out.sdf", script=script)
    assert out.read_text() == f"{tmp_path / 'p.spef'}\n"


# command line

def test_main_reports_and_fails_on_a_failure(monkeypatch, capsys):
    def fake(folder, bits):
        return dict(corner="typ_1p20V_25C", sdf=SDF, period=0.8, target=result("prbs_good"),
                    fast=result("prbs_good"), probe=dict(good_probe(), rises=1, falls=1), sdf_delays=CLK_Q,
                    allowed=dict(timingcheck=19, header=2),
                    failures=prbs_sim.verdict(result("prbs_good"), result("prbs_good"), good_probe(), []))
    monkeypatch.setattr(prbs_sim, "gate", fake)
    assert prbs_sim.main(["gate"]) == 1
    out, err = capsys.readouterr()
    assert "Icarus does not check setup and hold" in out
    assert "gate 1 x, 800 ps: bits 16" in out and "gate 4 x, 200 ps: bits 16" in out
    assert "4 x" in err


# the bench with an SDF, on the structural netlist and the committed Liberty (no wires)

NO_WIRES = """read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design WE_PRBS_SER
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
write_sdf -include_typ -no_timestamp -no_version $::env(SDF)
"""


def test_the_bench_s_probe_is_the_sdf_s_clk_q(tmp_path):
    script = tmp_path / "sdf.tcl"
    script.write_text(NO_WIRES)
    (tmp_path / "none.spef").write_text("")
    sdf = S.write(prbs_sim.ROOT / "rtl/prbs_ser_cells.v", prbs_sim.ROOT / "lib/welts_typ_1p20V_25C.lib",
                  prbs_sim.SDC, tmp_path / "none.spef", tmp_path / "prbs.sdf", script=script)
    r, out = prbs_sim.simulate("cells", tmp_path / "run", 16, prbs_sim.target_period_ns(), sdf, prbs_sim.PROBE)
    assert r["errors"] == 0
    assert "Icarus does not check setup and hold" in out
    assert S.messages(out, sdf, shown=sdf.resolve())[1] == []
    want = S.iopath(sdf.read_text(), prbs_sim.PROBE, "CLK", "Q")
    # the specify path's own delays are far enough away that an SDF left out shows
    view = (prbs_sim.ROOT / "cells/WE_DFFRQ_X2/WE_DFFRQ_X2.v").read_text()
    spec = re.search(r"\(posedge CLK => \(Q \+: D\)\) = \(([^,]+), ([^)]+)\);", view).groups()
    assert min(abs(w - float(d)) for w, d in zip(want, spec)) > 0.010, (want, spec)
    assert prbs_sim.probe_check(prbs_sim.probed(out), want)["diff_ps"] == 0
