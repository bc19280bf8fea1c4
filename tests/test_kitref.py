"""The kit cells of the like-for-like reference: their table, index, corners and areas."""
import pathlib
import re

import pytest

from welts import cells
from welts.char import grid as G
from welts.char import library
from welts.char import liberty
from welts.char import logic as L
from welts.char import models

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/kitref.toml"


def kit_subckt(name):
    """(ports, nets) of a kit cell's schematic."""
    text = models.stdcell("cdl").read_text()
    m = re.search(rf"^\.SUBCKT {name} (.*?)$(.*?)^\.ENDS", text, re.S | re.M | re.I)
    if not m:
        raise KeyError(f"no {name} in the kit's CDL")
    nets = set()
    for line in m.group(2).splitlines():
        t = line.split()
        if t and t[0][0] in "MmXx":
            nets.update(t[1:5])
    return m.group(1).split(), {n.lower() for n in nets}


def test_the_configuration_lists_the_table_s_kit_cells():
    import tomllib
    lib = tomllib.loads(CONFIG.read_text())["library"]
    assert lib["cells"] == cells.kit_cells()
    assert lib["parasitics"] == "c"


def test_the_reference_has_the_library_s_corners():
    assert models.corners(CONFIG) == models.corners()


def test_a_corner_that_differs_fails(tmp_path):
    text = CONFIG.read_text().replace("vdd = 1.08", "vdd = 1.10")
    path = tmp_path / "kitref.toml"
    path.write_text(text)
    assert models.corners(path) != models.corners()


def test_each_kit_cell_stands_beside_a_built_cell_that_names_it():
    for name in cells.kit_cells():
        c = cells.cell(name)
        ours = cells.cell(c["ours"])
        assert ours["built"] and name in ours["kit"], name
        assert cells.is_kit(name) and not cells.is_kit(c["ours"])


def test_kit_cells_take_their_counterpart_s_index_and_point():
    for name in cells.kit_cells():
        c = cells.cell(name)
        if not L.arcs(c) and not c.get("ff"):
            assert name not in G.LOADS_PF
            continue
        assert G.POINT_LOAD_PF[name] == G.POINT_LOAD_PF[c["ours"]]
        assert G.POINT_LOAD_PF[name] in G.loads(name)
        if name != "sg13g2_xor2_1":
            assert G.loads(name) == G.loads(c["ours"])
    # drive 1: the kit's own range ends at 300 fF, and 3.5 fF is its own
    assert G.loads("sg13g2_xor2_1")[-1] == 0.30
    assert set(G.loads("sg13g2_xor2_1")) - set(G.loads("WE_XOR2_X2")) == {0.0035, 0.30}


def test_pins_and_storage_nets_are_the_kit_schematic_s():
    for name in cells.kit_cells():
        c = cells.cell(name)
        ports, nets = kit_subckt(name)
        assert sorted(ports) == sorted([p for p, _ in c["pins"]] + ["VDD", "VSS"]), name
        ff = c.get("ff")
        if ff:
            for n in list(ff["nodes"]) + list(ff["master"]):
                assert n in nets, (name, n)


def test_functions_read_over_the_kit_cell_s_pins():
    for name in cells.kit_cells():
        c = cells.cell(name)
        inputs = [p for p, d in c["pins"] if d == "input"]
        for text in (c["logic"] or {}).values():
            L.parse(text, inputs)


def test_kit_area_is_its_lef_size():
    # sg13g2_stdcell.lef: sg13g2_inv_4 SIZE 2.88 BY 3.78, read by hand from the file
    assert library.area("sg13g2_inv_4") == pytest.approx(10.8864)
    assert library.area("sg13g2_tielo") == pytest.approx(1.92 * 3.78)
    with pytest.raises(OSError):
        library.area("nokit")


def test_a_missing_netlist_stops_the_characteriser(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="make extract"):
        library.netlists(["sg13g2_inv_4"])


def test_a_library_name_other_than_ours_or_the_kit_s_fails():
    c = models.corners()[0]
    assert "library (kitref_typ_1p20V_25C)" in "\n".join(liberty.library_header(c, (), "kitref"))
    with pytest.raises(liberty.LibertyError):
        liberty.library_header(c, (), "nokit")


def test_midpoints_read_their_cells_from_the_liberty_file(tmp_path):
    from welts.char import midpoints as MP
    path = ROOT / "lib/kitref_typ_1p20V_25C.lib"
    names = liberty.cell_names(liberty.read_file(path))
    assert names == cells.kit_cells()
    assert MP.timed_cells(names) == [n for n in names if n not in ("sg13g2_tiehi", "sg13g2_tielo")]
    # a library with no timed cell stops the run
    tie_only = tmp_path / "kitref_typ_1p20V_25C.lib"
    text = path.read_text()
    tie_only.write_text(text[:text.index("  cell (")] + text[text.index("  cell (sg13g2_tiehi)"):])
    with pytest.raises(SystemExit, match="no cell with arcs"):
        MP.main([str(tie_only)])
    with pytest.raises(KeyError):
        MP.timed_cells(["nokit"])
