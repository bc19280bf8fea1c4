"""welts.rate_study: settings, agreement with the reference, and its runs' inputs."""
import json
import math

import pytest

from welts import rate
from welts import rate_study as study

TOL = study.TOLERANCE_PS * 1e-12


def result(bits=((0, 0), (1, 1), (0, 0)), sout=((), (1.0e-9,), (2.0e-9,)), frame=((), (1.0e-9,), (2.0e-9,))):
    return dict(bits=[tuple(b) for b in bits],
                moves={"v(sout)": [list(x) for x in sout], "v(frame)": [list(x) for x in frame]})


# settings

def test_a_setting_reads_and_takes_the_rest_from_rate():
    s = study.parse_setting("tmax_ps=25,method=trap")
    assert s == dict(tmax_ps=25.0, method="trap", reltol=rate.RELTOL)
    assert study.name(s) == f"tmax25_trap_reltol{rate.RELTOL:g}"


@pytest.mark.parametrize("text", ["tmax=25", "method", "reltol=", "tmax_ps=25;method=trap", "tmax_ps=fast"])
def test_a_garbled_setting_fails(text):
    with pytest.raises(ValueError):
        study.parse_setting(text)


# agreement

def test_the_reference_agrees_with_itself():
    assert study.agreement(result(), result()) == (0, 0.0)


def test_a_late_crossing_is_measured():
    late = result(frame=((), (1.0e-9,), (2.0e-9 + 0.7 * TOL,)))
    assert study.agreement(result(), late) == (0, pytest.approx(0.7 * TOL))


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_the_largest_shift_is_taken_either_way(first, second):
    other = result(sout=((), (1.0e-9 - first * TOL,), (2.0e-9,)), frame=((), (1.0e-9,), (2.0e-9 + second * TOL,)))
    assert study.agreement(result(), other)[1] == pytest.approx(max(first, second) * TOL)


def test_an_extra_crossing_is_infinitely_off():
    glitch = result(sout=((), (1.0e-9,), (1.5e-9, 1.6e-9, 2.0e-9)))
    assert math.isinf(study.agreement(result(), glitch)[1])


def test_differing_bits_are_counted_in_both_outputs():
    other = result(bits=((0, 1), (0, 1), (0, 0)))
    assert study.agreement(result(), other)[0] == 2


def test_another_number_of_cycles_fails():
    with pytest.raises(study.StudyError, match="2 cycles against the reference's 3"):
        study.agreement(result(), result(bits=((0, 0), (1, 1))))


# runs

def test_a_run_without_capture_fails(tmp_path):
    with pytest.raises(ValueError, match="no capture"):
        study.measure(tmp_path, 1.2)


def test_a_failed_bench_fails_and_records_nothing(tmp_path):
    # no header or netlist in the source folder, so welts.rate stops before ngspice
    folder = tmp_path / "run"
    with pytest.raises(study.StudyError, match="welts.rate exit 1"):
        study.run(study.REFERENCE, "typ_1p20V_25C", tmp_path / "none", folder, 4)
    assert not (folder / study.USAGE).exists()
    assert "welts.rate: " in (folder / study.LOG).read_text()


def test_a_recorded_run_is_not_run_again(tmp_path):
    (tmp_path / study.USAGE).write_text(json.dumps(dict(wall_s=1.0, core_s=0.9)))
    assert study.run(study.REFERENCE, "typ_1p20V_25C", tmp_path / "none", tmp_path, 4) == dict(wall_s=1.0, core_s=0.9)


# verdict

RELEASE = study.name(study.RELEASE_STEP)


def rows(shifts, release=(4.0, 4.0), differ=0):
    out = [dict(corner=c, setting=RELEASE, bits_differ=0, shift_ps=x) for c, x in zip("ab", release)]
    return out + [dict(corner=c, setting="x", bits_differ=differ, shift_ps=x) for c, x in zip("ab", shifts)]


@pytest.mark.parametrize("shifts, says", [
    ((0.99, 1.0), "1 ps"),
    ((1.01, 1.0), "release"),
    ((1.0, 4.0), "release"),
    ((1.0, 4.01), "no"),
    ((4.01, 1.0), "no"),
    ((math.inf, 1.0), "no"),
])
def test_each_corner_is_judged_against_1_ps_then_the_release_step(shifts, says):
    assert study.verdict(rows(shifts))["x"] == says


def test_a_differing_bit_fails_whatever_the_shift():
    assert study.verdict(rows((0.0, 0.0), differ=1))["x"] == "no"


def test_without_the_release_step_only_1_ps_passes():
    only = [r for r in rows((1.5, 0.5)) if r["setting"] == "x"]
    assert study.verdict(only)["x"] == "no"
