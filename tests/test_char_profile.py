"""welts.char.profile: ngspice's rusage read back, and a chunk's time split."""
import pytest

from welts.char import profile as P


def block(analysis, transient, accepted, rejected=3, iterations=40):
    return "\n".join([
        "Total elapsed time (seconds) = 0.5 ",
        "Netlist loading time = 0.2",
        f"Total analysis time (seconds) = {analysis}",
        f"Transient analysis time = {transient}",
        f"Accepted timepoints = {accepted}",
        f"Rejected timepoints = {rejected}",
        f"Transient iterations = {iterations}",
        "Transient iterations for the last time point = 0",
        ""])


def test_timed_adds_rusage_after_each_analysis_and_cuts_a_bare_copy():
    deck = "* t\n.control\nsave v(a)\ntran 1p 1n\nwrdata a.txt v(a)\ntran 1p 2n\nquit\n.endc\n.end\n"
    text, bare = P.timed(deck)
    assert text.splitlines().count("rusage all") == 2
    assert "tran" not in bare and bare.rstrip().endswith(".end") and "quit" in bare


def test_a_deck_without_control_or_analysis_fails():
    with pytest.raises(P.ProfileError):
        P.timed("* t\ntran 1p 1n\n.end\n")
    with pytest.raises(P.ProfileError):
        P.timed("* t\n.control\nquit\n.endc\n.end\n")


def test_blocks_and_split_by_hand():
    log = block(0.10, 0.08, 200, 10, 600) + block(0.25, 0.20, 450, 25, 1300)
    b = P.blocks(log)
    assert [x["accepted"] for x in b] == [200, 450]
    r = P.split(0.2, 0.5, b, 2)
    # the last totals: 0.25 s of analysis, 0.20 s of it transient
    assert r["op"] == pytest.approx(0.05) and r["transient"] == pytest.approx(0.20)
    assert (r["accepted"], r["rejected"], r["iterations"]) == (450, 25, 1300)


def test_a_missing_field_a_falling_total_or_a_short_log_fails():
    with pytest.raises(P.ProfileError):
        P.blocks(block(0.1, 0.08, 200).replace("Rejected timepoints = 3\n", ""))
    with pytest.raises(P.ProfileError):
        P.blocks("ngspice-45 done\n")
    falling = P.blocks(block(0.25, 0.2, 450) + block(0.10, 0.08, 200))
    with pytest.raises(P.ProfileError):
        P.split(0.2, 0.5, falling, 2)
    with pytest.raises(P.ProfileError):
        P.split(0.2, 0.5, P.blocks(block(0.1, 0.08, 200)), 2)
    # more time in analysis than in the whole run
    with pytest.raises(P.ProfileError):
        P.split(0.2, 0.05, P.blocks(block(0.1, 0.08, 200)), 1)
