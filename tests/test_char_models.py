"""Corners and model lines of welts.char (architecture section 5).

The model lines of each corner are compared with the header of a deck that signoff run
wrote for WE_INV_X4 at that corner (tests/fixtures/), so the Liberty and signoff's own
simulations load the same corner sections.
"""
import os
import pathlib

import pytest

from welts.char import models

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures"


def signoff_model_lines(corner):
    text = (FIXTURES / f"signoff_arcs_deck_{corner}.sp").read_text()
    lines = [l for l in text.splitlines() if l.startswith((".lib ", ".include /"))]
    assert lines, "the fixture has no model lines"
    return lines


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_model_lines_are_signoff_s(name):
    # signoff's decks name the kit by its installed path; ours by PDK_ROOT. Same files.
    root = pathlib.Path(os.environ["PDK_ROOT"])
    ours = models.model_lines(models.corner(name), root)
    theirs = [l.replace("/opt/pdk", str(root)) for l in signoff_model_lines(name)]
    assert ours == theirs


def test_header_gives_temperature_and_vdd():
    h = models.header(models.corner("slow_1p08V_125C"), "t").splitlines()
    assert ".temp 125" in h and ".param vdd=1.08" in h


def test_corners_come_from_the_locked_limits():
    got = [(c["name"], c["process"], c["vdd"], c["temp"], c["res"]) for c in models.corners()]
    assert got == [("typ_1p20V_25C", "tt", 1.2, 25.0, "typ"),
                   ("slow_1p08V_125C", "ss", 1.08, 125.0, "wcs")]


def write(tmp_path, text):
    p = tmp_path / "limits.toml"
    p.write_text(text)
    return p


@pytest.mark.parametrize("text", [
    'kind = "cells"\nkit = "nokit"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n',
    'kind = "cells"\nkit = "ihp-sg13g2"\n',
    'kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "x"\nprocess = "st"\nvdd = 1.2\ntemp = 25\n',
    'kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nres = "high"\n',
])
def test_a_wrong_limits_file_fails(tmp_path, text):
    with pytest.raises(models.CornerError):
        models.corners(write(tmp_path, text))


def test_a_corner_missing_from_the_limits_fails(tmp_path):
    with pytest.raises(models.CornerError):
        models.corner("fast_1p32V_m40C")


def test_spiceinit_is_the_kit_s_with_one_thread(tmp_path):
    models.spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    kit = (pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    assert text.startswith(kit)
    assert "psp103.osdi" in text and text.rstrip().endswith("set num_threads=1")


def test_a_kit_without_psp103_fails(tmp_path):
    fake = tmp_path / "root/ihp-sg13g2/libs.tech/ngspice"
    fake.mkdir(parents=True)
    (fake / ".spiceinit").write_text("* no OSDI here\n")
    with pytest.raises(models.CornerError):
        models.spiceinit(tmp_path, tmp_path / "root")
