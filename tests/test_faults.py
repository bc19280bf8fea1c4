"""Every planted fault of signoff/welts.toml still applies to the tree it was written against."""
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def applies(patch, cwd=ROOT):
    r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-s", "-i", str(patch)], cwd=cwd,
                       capture_output=True, text=True)
    return r.returncode == 0


def faults():
    return tomllib.loads((ROOT / "signoff/welts.toml").read_text())["fault"]


def test_each_fault_patch_applies_and_says_it_is_a_test_bug():
    assert faults()
    for f in faults():
        patch = ROOT / f["patch"]
        assert patch.read_text().startswith("Deliberate test bug"), f["name"]
        assert applies(patch), f"{f['name']}: {f['patch']} no longer applies"


@pytest.mark.parametrize("edit", [lambda s: s.replace("-        body += pin(", "-        body  += pin("),
                                  lambda s: s[:s.index("@@")]])
def test_a_stale_or_garbled_patch_does_not_apply(tmp_path, edit):
    patch = tmp_path / "bad.patch"
    patch.write_text(edit((ROOT / faults()[0]["patch"]).read_text()))
    assert not applies(patch)
