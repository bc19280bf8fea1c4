"""The Magic Tcl writer: welts.magic's text, exact, and what it refuses."""
import pytest

from welts import magic as M

BOX = "box 0.000um 0.000um 1.920um 5.040um"


def test_box():
    assert M.box(0, 0, 1.92, 5.04) == BOX


def test_paint():
    assert M.paint("metal1", 0, 0, 1.92, 5.04) == [BOX, "paint metal1"]


def test_label():
    assert M.label("A", "metal1", 0, 0, 1.92, 5.04) == [
        BOX, "label A FreeSans 0.1um 0 0 0 c metal1"]


def test_port():
    # Magic's port class for a LEF INOUT is 'bidirectional'; index is the LEF order.
    assert M.port(1, "A", "metal1", "input", "signal", 0, 0, 1.92, 5.04) == [
        BOX, "label A FreeSans 0.1um 0 0 0 c metal1",
        "port make 1", "port A class input", "port A use signal"]
    assert M.port(3, "VDD", "metal1", "inout", "power", 0, 0, 1.92, 5.04)[-2:] == [
        "port VDD class bidirectional", "port VDD use power"]


@pytest.mark.parametrize("layer", ["metal9", "ntap"])
def test_unknown_layer(layer):
    # Neither is a paint layer of the kit's Magic technology file.
    with pytest.raises(ValueError):
        M.paint(layer, 0, 0, 1.92, 5.04)
    with pytest.raises(ValueError):
        M.label("A", layer, 0, 0, 1.92, 5.04)


def test_off_grid():
    # 0.0025 um is half the 0.005 um grid.
    with pytest.raises(ValueError):
        M.box(0.0025, 0, 1.92, 5.04)


@pytest.mark.parametrize("xy", [(0, 0, 0, 5.04), (0, 5.04, 1.92, 5.04), (1.92, 0, 0, 5.04)])
def test_empty_box(xy):
    with pytest.raises(ValueError):
        M.box(*xy)


def test_unknown_port_direction_or_use():
    with pytest.raises(ValueError):
        M.port(1, "A", "metal1", "in", "signal", 0, 0, 1.92, 5.04)
    with pytest.raises(ValueError):
        M.port(1, "A", "metal1", "input", "clock", 0, 0, 1.92, 5.04)


def test_script():
    # DR9: the body runs inside catch, a failure exits 1, and quit ends the script.
    body = M.paint("metal1", 0, 0, 1.92, 5.04)
    lines = M.script("WE_INV_X4", 1.92, body, "made by the test").splitlines()
    assert lines[0] == "# made by the test"
    assert lines[1] == "if {[catch {"
    assert lines[-1] == "quit -noprompt"
    assert lines[-4:-1] == ['    puts stderr "welts.magic: $msg"', "    exit 1", "}"]
    close = lines.index("} msg]} {")
    i = lines.index("paint metal1")
    assert 1 < i < close
    for out in ("save WE_INV_X4.mag", "gds write WE_INV_X4.gds", "lef write WE_INV_X4.raw.lef -nomaster"):
        assert i < lines.index(out) < close
