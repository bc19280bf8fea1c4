"""welts.char.measure on waveforms written by hand, where every answer is known."""
import pytest

from welts.char import grid as G
from welts.char import measure as M

VDD = 1.2
PS = 1e-12


def ramp(t, t0, dt, a, b):
    if t <= t0:
        return a
    if t >= t0 + dt:
        return b
    return a + (b - a) * (t - t0) / dt


def inverter_fall(end_ps=1000, out_end=0.0, supply_ua=100.0, gate_ua=100.0):
    """A rises from 50 ps over 100 ps; Y falls from 120 ps over 200 ps.

    The supply gives supply_ua from 200 to 300 ps, the input source gate_ua into A
    during its ramp; both otherwise nothing.
    """
    t = [k * PS for k in range(end_ps + 1)]
    y_end = VDD - out_end
    w = {"time": t,
         "v(a)": [ramp(x, 50 * PS, 100 * PS, 0.0, VDD) for x in t],
         "v(y)": [ramp(x, 120 * PS, 200 * PS, VDD, VDD - y_end) for x in t],
         "i(va)": [-gate_ua * 1e-6 if 50 * PS < x < 150 * PS else 0.0 for x in t],
         "i(vvdd)": [-supply_ua * 1e-6 if 200 * PS < x < 300 * PS else 0.0 for x in t]}
    return w


def test_delay_slew_energy_charge_by_hand():
    m = M.edge(inverter_fall(), "A", "Y", "rise", "fall", VDD, 0.001)
    # 50 % of A at 100 ps, of Y at 120 + 100 = 220 ps.
    assert m["delay"] == pytest.approx(0.120, abs=1e-6)
    # Y from 80 % (160 ps) to 20 % (280 ps).
    assert m["slew"] == pytest.approx(0.120, abs=1e-6)
    # 1.2 V x 100 uA x 100 ps = 12 fJ = 0.012 pJ; the output falls, so no load CV^2.
    assert m["energy"] == pytest.approx(0.012, rel=2e-2)
    # 100 uA x 100 ps = 10 fC into A.
    assert m["charge"] == pytest.approx(0.010, rel=2e-2)


def test_a_rising_output_pays_its_load():
    w = inverter_fall()
    # Mirror: A falls, Y rises; the same supply pulse now also charged a 5 fF load.
    w["v(a)"] = [VDD - v for v in w["v(a)"]]
    w["v(y)"] = [VDD - v for v in w["v(y)"]]
    w["i(va)"] = [-i for i in w["i(va)"]]
    m = M.edge(w, "A", "Y", "fall", "rise", VDD, 0.005)
    assert m["delay"] == pytest.approx(0.120, abs=1e-6)
    # 12 fJ less 5 fF x 1.44 V^2 = 7.2 fJ.
    assert m["energy"] == pytest.approx(0.012 - 0.0072, abs=3e-4)
    assert m["charge"] == pytest.approx(-0.010, rel=2e-2)


def test_an_output_that_has_not_settled_fails():
    with pytest.raises(M.MeasureError):
        M.edge(inverter_fall(out_end=0.05), "A", "Y", "rise", "fall", VDD, 0.001)


def test_an_output_just_inside_the_settling_limit_passes():
    M.edge(inverter_fall(out_end=0.9 * G.SETTLED * VDD), "A", "Y", "rise", "fall", VDD, 0.001)


def test_a_wrong_edge_fails():
    # The table says Y rises; the waveform has it fall from the start.
    with pytest.raises(M.MeasureError):
        M.edge(inverter_fall(), "A", "Y", "rise", "rise", VDD, 0.001)


def test_crossing_takes_the_last_one_after_a_glitch():
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 1, 0, 0, 1, 1]
    assert M.crossing(t, v, 0.5, True) == pytest.approx(3.5)
    assert M.crossing(t, v, 0.5, True, last=False) == pytest.approx(0.5)


def test_no_crossing_fails():
    with pytest.raises(M.MeasureError):
        M.crossing([0, 1, 2], [0, 0.2, 0.4], 0.5, True)


def test_an_integral_outside_the_run_fails():
    with pytest.raises(M.MeasureError):
        M.integral([0, 1, 2], [1, 1, 1], 0.5, 2.5)
    assert M.integral([0, 1, 2], [1, 1, 1], 0.5, 2.0) == pytest.approx(1.5)


def clocked(q_at_ps, q_end=VDD, end_ps=1000):
    """CLK rises from 100 to 200 ps (50 % at 150 ps); Q rises over 20 ps with its 50 %
    at q_at_ps, to q_end."""
    t = [k * PS for k in range(end_ps + 1)]
    return {"time": t,
            "v(clk)": [ramp(x, 100 * PS, 100 * PS, 0.0, VDD) for x in t],
            "v(q)": [ramp(x, (q_at_ps - 10) * PS, 20 * PS, 0.0, q_end) for x in t]}


def test_trace_gives_the_delay_from_the_related_edge():
    m = M.trace(clocked(350), "CLK", "rise", "Q", 1, VDD)
    assert m["delay"] == pytest.approx(0.200, abs=1e-6)
    assert m["end"] and m["stand"] == pytest.approx(1.0)


def test_trace_takes_no_crossing_before_the_related_edge():
    m = M.trace(clocked(60), "CLK", "rise", "Q", 1, VDD)
    assert m["delay"] is None and m["end"]


def test_trace_of_an_output_that_stops_short_is_not_settled():
    m = M.trace(clocked(350, q_end=0.98 * VDD), "CLK", "rise", "Q", 1, VDD)
    assert not m["end"]
    # Q standing at 0 moves by 98 % of the swing.
    assert M.trace(clocked(350, q_end=0.98 * VDD), "CLK", "rise", "Q", 0, VDD)["stand"] == pytest.approx(0.98)


def test_passive_energy_and_charge_of_each_edge_by_hand():
    t = [k * PS for k in range(1001)]
    w = {"time": t,
         "v(clk)": [ramp(x, 100 * PS, 100 * PS, 0.0, VDD) if x < 500 * PS
                    else ramp(x, 600 * PS, 100 * PS, VDD, 0.0) for x in t],
         "i(vclk)": [-30e-6 if 100 * PS < x < 200 * PS else (30e-6 if 600 * PS < x < 700 * PS else 0.0)
                     for x in t],
         "i(vvdd)": [-100e-6 if 150 * PS < x < 250 * PS else (-50e-6 if 650 * PS < x < 750 * PS else 0.0)
                     for x in t]}
    m = M.passive(w, "CLK", "rise", 0.1, 0.6, VDD)
    # 1.2 V x 100 uA x 100 ps = 12 fJ on the rise, 6 fJ on the fall; 3 fC each way.
    assert m["rise"]["energy"] == pytest.approx(0.012, rel=2e-2)
    assert m["fall"]["energy"] == pytest.approx(0.006, rel=2e-2)
    assert m["rise"]["charge"] == pytest.approx(0.003, rel=2e-2)
    assert m["fall"]["charge"] == pytest.approx(-0.003, rel=2e-2)
    with pytest.raises(M.MeasureError):       # the pin is not low where the rise should start
        M.passive(w, "CLK", "rise", 0.15, 0.6, VDD)


def test_an_edge_after_its_input_window_fails():
    w = inverter_fall()
    with pytest.raises(M.MeasureError):
        M.edge(w, "A", "Y", "rise", "fall", VDD, 0.001, t0_ns=2.0)


def test_a_stopped_run_takes_its_leakage_and_owes_a_rising_load_its_last_step():
    # The supply leaks 1 uA before and after; Y stops 1 mV short of the rail.
    w = inverter_fall(end_ps=400)
    w["v(a)"] = [VDD - v for v in w["v(a)"]]
    w["v(y)"] = [VDD - v - (0.001 if x > 320 * PS else 0.0) for v, x in zip(w["v(y)"], w["time"])]
    w["i(va)"] = [-i for i in w["i(va)"]]
    w["i(vvdd)"] = [i - 1e-6 for i in w["i(vvdd)"]]
    leak = VDD * 1e-6
    m = M.edge(w, "A", "Y", "fall", "rise", VDD, 0.005, leak_after=leak)
    # 12 fJ less 7.2 fJ of the load, and 5 fF x 1 mV x 1.2 V = 0.006 fJ still owed
    assert m["energy"] == pytest.approx(0.012 - 0.0072 + 0.000006, abs=2e-4)
    # A leakage twice the true one takes 1.2 uW x 300 ps = 0.36 fJ more.
    twice = M.edge(w, "A", "Y", "fall", "rise", VDD, 0.005, leak_after=2 * leak)
    assert m["energy"] - twice["energy"] == pytest.approx(0.00036, rel=2e-2)


def test_a_falling_output_owes_nothing():
    w = inverter_fall()
    assert (M.edge(w, "A", "Y", "rise", "fall", VDD, 0.001, leak_after=0.0)["energy"]
            == pytest.approx(M.edge(w, "A", "Y", "rise", "fall", VDD, 0.001)["energy"], abs=1e-12))


def test_until_cuts_at_a_sample_and_fails_off_one():
    w = inverter_fall()
    cut = M.until(w, 0.3)
    assert cut["time"][-1] == pytest.approx(300 * PS) and len(cut["v(y)"]) == 301
    with pytest.raises(M.MeasureError):
        M.until(w, 0.3005)
    with pytest.raises(M.MeasureError):
        M.until(w, 2.0)


def test_the_leakage_before_an_edge_stands_for_the_power_at_its_start():
    # 1 uA at the start; a leakage of 0 before the 50 % crossing (100 ps) adds 0.12 fJ
    w = inverter_fall()
    w["i(vvdd)"] = [i - (1e-6 if x <= 50 * PS else 0.0) for i, x in zip(w["i(vvdd)"], w["time"])]
    own = M.edge(w, "A", "Y", "rise", "fall", VDD, 0.001, leak_after=0.0)
    none = M.edge(w, "A", "Y", "rise", "fall", VDD, 0.001, leak_after=0.0, leak_before=0.0)
    assert none["energy"] - own["energy"] == pytest.approx(VDD * 1e-6 * 50 * PS * 1e12, rel=1e-6)


def stepped(end_ps):
    """A search run's two parts, the second from 400 ps: CLK rises with its 50 % at 150 ps,
    falls at 410 ps and rises again with its 50 % at 550 ps; Q rises 200 ps after each rise
    and falls back at 420 ps. The run ends at end_ps."""
    t = [k * PS for k in range(end_ps + 1)]
    clk = [ramp(x, 100 * PS, 100 * PS, 0.0, VDD) - ramp(x, 410 * PS, 10 * PS, 0.0, VDD)
           + ramp(x, 500 * PS, 100 * PS, 0.0, VDD) for x in t]
    q = [ramp(x, 340 * PS, 20 * PS, 0.0, VDD) - ramp(x, 420 * PS, 10 * PS, 0.0, VDD)
         + ramp(x, 740 * PS, 20 * PS, 0.0, VDD) for x in t]
    return {"time": t, "v(clk)": clk, "v(q)": q}


def test_a_search_run_stopped_in_either_part_keeps_the_parts_it_ran():
    pt = dict(loads={"Q": 0.001}, stored=0, stop_ns=1.2, measure=("trace", "CLK", "rise", 1),
              then=dict(from_ns=0.4, measure=("trace", "CLK", "rise", 1)),
              fail_when=[(0.3, 0.4, "Q", "<", 0.6), (0.7, None, "Q", "<", 0.6)])
    full = M.sequence(stepped(1200), pt, VDD)
    assert "stopped" not in full and [x["delay"] for x in full["parts"]] == pytest.approx([0.2, 0.2])
    assert all(x["end"] for x in full["parts"])
    first = M.sequence(stepped(330), pt, VDD)
    assert first["stopped"] and len(first["parts"]) == 1 and not first["parts"][0]["end"]
    second = M.sequence(stepped(720), pt, VDD)
    assert second["stopped"] and len(second["parts"]) == 2 and not second["parts"][1]["end"]
    # without fail_when a short run is no stopped run
    with pytest.raises(M.MeasureError):
        M.sequence(stepped(330), {k: v for k, v in pt.items() if k != "fail_when"}, VDD)
