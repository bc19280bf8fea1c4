"""The characteriser's layers: welts.char sits below the view writers, and run and seq stand apart."""
import ast
import pathlib

import pytest

CHAR = pathlib.Path(__file__).resolve().parents[1] / "welts/char"


def imports(path):
    """Every module a file imports, as dotted names (from X import Y gives X.Y)."""
    tree = ast.parse(path.read_text())
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            out |= {f"{node.module}.{a.name}" for a in node.names}
    return out


def test_no_characteriser_module_imports_a_view_writer():
    files = sorted(CHAR.glob("*.py"))
    assert len(files) >= 10
    for f in files:
        assert not any(m.startswith("welts.views") for m in imports(f)), f.name


def test_run_and_seq_do_not_import_each_other():
    assert "welts.char.seq" not in imports(CHAR / "run.py")
    assert "welts.char.run" not in imports(CHAR / "seq.py")


def test_the_import_reader_sees_both_forms(tmp_path):
    f = tmp_path / "m.py"
    f.write_text("import welts.views.lef\ndef f():\n    from welts.char import run as R\n")
    assert imports(f) == {"welts.views.lef", "welts.char.run"}


def test_a_garbled_module_fails(tmp_path):
    f = tmp_path / "m.py"
    f.write_text("from welts.char import (\n")
    with pytest.raises(SyntaxError):
        imports(f)
