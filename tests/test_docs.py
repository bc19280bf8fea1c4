"""doc/template.md states each number of welts/template.py; the two must agree."""
import pathlib
import re

import pytest

from welts import template as T

DOC = pathlib.Path(__file__).resolve().parents[1] / "doc/template.md"
ROW = re.compile(r"^\| ([A-Z][A-Z0-9_]+) \| ([-0-9.]+)( um)? \|")


def doc_values(text):
    """{NAME: value} from the tables' rows; a row that names a number but can't be read fails."""
    out = {}
    for line in text.splitlines():
        if line.startswith("| ") and re.match(r"^\| [A-Z][A-Z0-9_]+ \|", line):
            m = ROW.match(line)
            if not m:
                raise ValueError(f"unreadable row: {line}")
            out[m.group(1)] = float(m.group(2))
    return out


def test_every_documented_number_is_the_template_s():
    values = doc_values(DOC.read_text())
    assert len(values) >= 30
    for name, v in values.items():
        assert getattr(T, name) == pytest.approx(v, abs=1e-9), name


def test_an_unreadable_row_fails():
    with pytest.raises(ValueError):
        doc_values("| ROW_HEIGHT | five um | x |")


def test_a_wrong_value_is_caught():
    values = doc_values("| ROW_HEIGHT | 5.00 um | x |")
    assert values["ROW_HEIGHT"] != pytest.approx(T.ROW_HEIGHT)
