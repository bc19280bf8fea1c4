"""welts.char.models: the corners, and model lines equal to a signoff deck's (tests/fixtures/)."""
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


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_model_lines_are_signoff_s(name):
    # signoff's decks name the kit by its installed path; ours by PDK_ROOT. Same files.
    root = pathlib.Path(os.environ["PDK_ROOT"])
    ours = models.model_lines(models.corner(name), root)
    theirs = [l.replace("/opt/pdk", str(root)) for l in signoff_model_lines(name)]
    assert ours == theirs


def test_header_gives_temperature_and_vdd():
    h = models.header(models.corner("slow_1p08V_125C"), "t").splitlines()
    assert ".temp 125" in h and ".param vdd=1.08" in h


def test_corners_are_the_locked_two_and_the_project_s_fast():
    got = [(c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"], c["hbt"])
           for c in models.corners()]
    assert got == [("typ_1p20V_25C", "tt", 1.2, 25.0, "typ", "typ", "typ"),
                   ("slow_1p08V_125C", "ss", 1.08, 125.0, "wcs", "wcs", "wcs"),
                   ("fast_1p32V_m40C", "ff", 1.32, -40.0, "bcs", "bcs", "bcs")]


LOCKED = """kind = "cells"
kit = "ihp-sg13g2"
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
"""
FAST = """[[corner]]
name = "fast_1p32V_m40C"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
"""


def project(tmp_path, own, locked=LOCKED):
    """A project file that includes a limits file, both under tmp_path."""
    (tmp_path / "x.limits.toml").write_text(locked)
    p = tmp_path / "x.toml"
    p.write_text(f'include = "{tmp_path / "x.limits.toml"}"\n' + own)
    return p


def test_the_project_file_adds_a_corner_after_the_locked_ones(tmp_path):
    got = models.corners(project(tmp_path, FAST))
    assert [(c["name"], c["res"], c["cap"]) for c in got] == [
        ("typ_1p20V_25C", "typ", "typ"), ("fast_1p32V_m40C", "bcs", "typ")]


def test_a_corner_in_both_files_is_the_locked_one_with_its_lib(tmp_path):
    own = '[[corner]]\nname = "typ_1p20V_25C"\nlib = ["a.lib"]\n'
    assert models.corners(project(tmp_path, own)) == models.corners(project(tmp_path, ""))
    # restating a locked value unchanged is allowed, as signoff allows it
    same = '[[corner]]\nname = "typ_1p20V_25C"\nvdd = 1.2\n'
    assert models.corners(project(tmp_path, same))[0]["vdd"] == 1.2


@pytest.mark.parametrize("own", [
    '[[corner]]\nname = "typ_1p20V_25C"\nvdd = 1.32\n',
    '[[corner]]\nname = "typ_1p20V_25C"\nres = "bcs"\n',
    '[[corner]]\nname = "typ_1p20V_25C"\nres = "typ"\n',
])
def test_a_corner_in_both_files_that_changes_or_adds_a_value_fails(tmp_path, own):
    with pytest.raises(models.CornerError, match="typ_1p20V_25C"):
        models.corners(project(tmp_path, own))


@pytest.mark.parametrize("own", [
    FAST.replace('"ff"', '"nokit"'),
    FAST.replace('process = "ff"\n', ""),
    FAST.replace("vdd = 1.32", 'vdd = "1.32"'),
    FAST.replace("temp = -40\n", ""),
    FAST.replace('name = "fast_1p32V_m40C"\n', ""),
    FAST.replace('res = "bcs"', 'res = "nokit"'),
    FAST.replace('[[corner]]', '[corner]'),
    FAST.replace("temp = -40", "temp = -40 C"),
])
def test_an_unknown_process_or_a_garbled_corner_fails(tmp_path, own):
    with pytest.raises(models.CornerError):
        models.corners(project(tmp_path, own))


@pytest.mark.parametrize("text", [
    'kind = "cells"\nkit = "nokit"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n',
    'kind = "cells"\nkit = "ihp-sg13g2"\n',
    'kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "x"\nprocess = "st"\nvdd = 1.2\ntemp = 25\n',
    'kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nres = "high"\n',
])
def test_a_wrong_limits_file_fails(tmp_path, text):
    with pytest.raises(models.CornerError):
        models.corners(project(tmp_path, "", text))


def test_a_missing_include_or_another_kit_fails(tmp_path):
    p = tmp_path / "x.toml"
    p.write_text(f'include = "{tmp_path / "none.limits.toml"}"\n')
    with pytest.raises(models.CornerError):
        models.corners(p)
    with pytest.raises(models.CornerError):
        models.corners(project(tmp_path, 'kit = "nokit"\n'))


def test_a_corner_missing_from_the_configuration_fails():
    with pytest.raises(models.CornerError):
        models.corner("nokit_1p20V_25C")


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
