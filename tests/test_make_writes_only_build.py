"""DR8: make writes only under build/, in a copy of the tracked files; make views alone copies out."""
import hashlib
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VENV = ROOT / ".venv"


def copy_tracked(dest):
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split("\0")
    for name in filter(None, names):
        (dest / name).parent.mkdir(parents=True, exist_ok=True)
        # copy2 keeps mtimes: the shared venv's ready stamp stays newer than pyproject.toml.
        shutil.copy2(ROOT / name, dest / name)


def digests(root):
    return {str(p.relative_to(root)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in root.rglob("*") if p.is_file() and p.parts[len(root.parts)] != "build"}


def make(folder, *args):
    # Python's bytecode cache is the interpreter's, not a view of the build.
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(["make", *args, f"VENV={VENV}"], cwd=folder, env=env, check=True,
                          capture_output=args[0] == "-n", text=True).stdout


def need_venv():
    # Otherwise make would rebuild the shared venv, outside the copy.
    assert (VENV / "ready").stat().st_mtime >= (ROOT / "pyproject.toml").stat().st_mtime


# make cells runs first within make cells extract, so one copy covers both steps; make lib
# takes minutes, so it is left to .ci/run's tree step after the whole build.
def test_make_writes_only_build(tmp_path):
    need_venv()
    copy_tracked(tmp_path)
    before = digests(tmp_path)
    make(tmp_path, "cells", "extract")
    assert (tmp_path / "build/cells/WE_INV_X4.gds").is_file()
    assert digests(tmp_path) == before


def writes_views(line):
    toks = line.replace(";", " ").split()
    return (any(t in ("cp", "mv", "rsync") for t in toks)
            or any(t.startswith(("cells/", "lef/", "lib/", "./cells/", "./lef/", "./lib/")) for t in toks)
            or "make views" in line)


def test_writes_views_sees_the_views_recipe():
    assert writes_views("for c in WE_TAP; do cp build/cells/$c.lef cells/$c/; done")
    assert writes_views("mkdir -p lib && cp build/lib/welts_typ_1p20V_25C.lib lib/")
    assert not writes_views(".venv/bin/python -m welts.views.lef site build/lef/welts_site.lef")


def test_make_all_copies_nothing_to_cells_lef_or_lib(tmp_path):
    need_venv()
    copy_tracked(tmp_path)
    lines = make(tmp_path, "-n", "all").splitlines()
    assert any("signoff run" in l for l in lines)
    assert [l for l in lines if writes_views(l)] == []


def git(folder, *args):
    subprocess.run(["git", *args], cwd=folder, check=True, capture_output=True)


def tree_clean(folder):
    return subprocess.run([str(ROOT / ".ci/tree-clean")], cwd=folder, capture_output=True, text=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / ".gitignore").write_text("build/\n*.log\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/A.lef").write_text("MACRO A\n")
    git(tmp_path, "add", "-A")
    git(tmp_path, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "t")
    (tmp_path / "build").mkdir()
    (tmp_path / "build/A.gds").write_text("x")
    (tmp_path / "build/A b.log").write_text("x")       # git quotes this path
    (tmp_path / "welts/__pycache__").mkdir(parents=True)
    (tmp_path / "welts/__pycache__/a.pyc").write_text("x")
    return tmp_path


def test_tree_clean_passes_with_only_build_and_caches(repo):
    r = tree_clean(repo)
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("damage", ["new file", "changed view", "ignored log", "quoted name"])
def test_tree_clean_fails_on_a_file_outside_build(repo, damage):
    if damage == "new file":
        (repo / "cells/B.lef").write_text("MACRO B\n")
    elif damage == "quoted name":
        (repo / "cells/B b.lef").write_text("MACRO B\n")
    elif damage == "changed view":
        (repo / "cells/A.lef").write_text("MACRO A2\n")
    else:
        (repo / "cells/A.log").write_text("x")
    r = tree_clean(repo)
    assert r.returncode == 1 and "cells/" in r.stderr, r.stdout + r.stderr


def test_the_prbs_runs_write_only_build(tmp_path):
    need_venv()
    copy_tracked(tmp_path)
    before = digests(tmp_path)
    make(tmp_path, "prbs-rtl", "prbs-cells", "netlist-cells")
    assert (tmp_path / "build/prbs/cells/capture.txt").is_file()
    assert (tmp_path / "build/yosys/stat.json").is_file()
    assert digests(tmp_path) == before
