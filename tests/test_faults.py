"""Every planted fault of the signoff configurations still applies to the tree it was written against."""
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def applies(patch, cwd=ROOT):
    r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-s", "-i", str(patch)], cwd=cwd,
                       capture_output=True, text=True)
    return r.returncode == 0


CONFIGS = ("signoff/welts.toml", "signoff/prbs.toml")


def faults(config=CONFIGS[0]):
    return tomllib.loads((ROOT / config).read_text())["fault"]


@pytest.mark.parametrize("config", CONFIGS)
def test_each_fault_patch_applies_and_says_it_is_a_test_bug(config):
    assert faults(config)
    for f in faults(config):
        patch = ROOT / f["patch"]
        assert patch.read_text().startswith("Deliberate test bug"), f["name"]
        assert applies(patch), f"{f['name']}: {f['patch']} no longer applies"


@pytest.mark.parametrize("edit", [lambda s: s.replace("-        body += pin(", "-        body  += pin("),
                                  lambda s: s[:s.index("@@")]])
def test_a_stale_or_garbled_patch_does_not_apply(tmp_path, edit):
    patch = tmp_path / "bad.patch"
    patch.write_text(edit((ROOT / faults()[0]["patch"]).read_text()))
    assert not applies(patch)
