"""welts.prbs: the PRBS7 sequence, the block's timing and the capture comparator (DR16)."""
import pathlib

import pytest

from welts import prbs

CASES = pathlib.Path(__file__).parent / "cases"
# cases are 20 cycles: 4 before the first load, then s[0] .. s[15]
CASE_BITS = 16


def rows(name):
    return prbs.read(CASES / f"{name}.txt")


# sequence

def test_period_127_with_64_ones():
    bits = prbs.sequence(3 * prbs.PERIOD)
    assert bits[:prbs.PERIOD] == bits[prbs.PERIOD:2 * prbs.PERIOD] == bits[2 * prbs.PERIOD:]
    assert sum(bits[:prbs.PERIOD]) == 64
    # no shorter period, 127 being prime
    assert bits[1:prbs.PERIOD + 1] != bits[:prbs.PERIOD]


def test_the_sequence_is_the_recurrence_from_the_seed():
    s = {-1: 0, -2: 0, -3: 0, -4: 0, -5: 0, -6: 0, -7: 1}
    for n in range(300):
        s[n] = s[n - 6] ^ s[n - 7]
    assert prbs.sequence(300) == [s[n] for n in range(300)]
    assert prbs.sequence(16) == [1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0]


def test_a_short_seed_is_refused():
    with pytest.raises(ValueError):
        prbs.sequence(4, seed=(0, 0, 0, 0, 0, 1))


# timing

def test_nothing_before_the_first_load():
    assert prbs.expected(prbs.LATENCY) == [(0, 0)] * 4


def test_frame_marks_each_word_s_first_bit():
    cycles = prbs.LATENCY + 2 * prbs.PERIOD + 8
    want = prbs.expected(cycles)
    assert [t for t, (_, frame) in enumerate(want) if frame] == list(range(4, cycles, 4))
    assert [sout for sout, _ in want[4:]] == prbs.sequence(cycles - 4)


# comparator

def test_the_good_case_passes():
    r = prbs.compare(rows("prbs_good"), CASE_BITS)
    assert r == dict(bits=16, cycles=20, sout_errors=0, frame_errors=0, errors=0)


@pytest.mark.parametrize("name, sout_errors, frame_errors", [
    ("prbs_frame_early", 0, 9),
    ("prbs_frame_stuck0", 0, 4),
    ("prbs_sout_flip", 1, 0),
    ("prbs_sout_x", 1, 0),
])
def test_each_fault_is_counted(name, sout_errors, frame_errors):
    r = prbs.compare(rows(name), CASE_BITS)
    assert (r["sout_errors"], r["frame_errors"]) == (sout_errors, frame_errors)
    assert r["errors"] == sout_errors + frame_errors


def test_a_frame_one_bit_early_fails_over_two_periods():
    bits = 2 * prbs.PERIOD + 8
    want = prbs.expected(prbs.LATENCY + bits)
    early = [(sout, want[t + 1][1] if t + 1 < len(want) else 0) for t, (sout, _) in enumerate(want)]
    stuck = [(sout, 0) for sout, _ in want]
    words = len(range(0, bits, 4))
    assert prbs.compare(early, bits)["frame_errors"] == 2 * words
    assert prbs.compare(stuck, bits)["frame_errors"] == words


def test_z_counts_and_the_capture_is_never_shifted():
    want = prbs.expected(prbs.LATENCY + 8)
    z = [("z", "z")] + want[1:]
    assert prbs.compare(z, 8)["errors"] == 2
    # the same words one cycle late
    late = [(0, 0)] + want[:-1]
    assert prbs.compare(late, 8)["errors"] > 0


@pytest.mark.parametrize("name", ["prbs_garbled", "prbs_skipped"])
def test_an_unreadable_capture_fails(name):
    with pytest.raises(prbs.CaptureError):
        rows(name)


def test_cycles_must_start_at_0():
    with pytest.raises(prbs.CaptureError):
        prbs.parse("bit 1 0 0\nbit 2 0 0\n")


def test_a_capture_one_cycle_short_fails():
    assert prbs.compare(rows("prbs_good"), CASE_BITS)["errors"] == 0
    with pytest.raises(prbs.CaptureError):
        prbs.compare(rows("prbs_good"), CASE_BITS + 1)
    with pytest.raises(prbs.CaptureError):
        prbs.compare(rows("prbs_short"), CASE_BITS)


def test_an_empty_capture_and_no_bits_fail():
    with pytest.raises(prbs.CaptureError):
        prbs.compare(prbs.parse(""), 1)
    with pytest.raises(ValueError):
        prbs.compare(rows("prbs_good"), 0)


def test_a_missing_capture_fails(tmp_path):
    with pytest.raises(prbs.CaptureError):
        prbs.read(tmp_path / "capture.txt")


# command line

def test_cli_passes_the_good_case(capsys):
    assert prbs.main(["compare", str(CASES / "prbs_good.txt"), "--bits", "16"]) == 0
    assert capsys.readouterr().out.split() == [
        "bits", "16", "cycles", "20", "sout_errors", "0", "frame_errors", "0", "errors", "0"]


@pytest.mark.parametrize("name, bits, code", [
    ("prbs_frame_early", 16, 1),
    ("prbs_sout_flip", 16, 1),
    ("prbs_garbled", 16, 2),
    ("prbs_good", 17, 2),
    ("prbs_none", 16, 2),
])
def test_cli_fails(name, bits, code):
    assert prbs.main(["compare", str(CASES / f"{name}.txt"), "--bits", str(bits)]) == code
