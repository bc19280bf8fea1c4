"""Shared fixtures: a few tests read the extracted netlists that `make extract` builds."""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def extracted():
    """build/extracted/, made by make (which writes only under build/)."""
    subprocess.run(["make", "extract"], cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build/extracted"
