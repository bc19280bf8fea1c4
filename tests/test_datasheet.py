"""The datasheet writer on the kit's Liberty and LEF, beside synthetic Liberty of ours."""
import pathlib
import re

import pytest

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.char import models
from welts.views import datasheet as D
from welts.lef import LefError, macro_size, parse as parse_lef
from tests.synthetic import tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = models.corners()
TOL = 0.005          # 0.5 %

# Linear tables of the synthetic WE_INV_X4: (constant, per ns of slew, per pF of load), in
# ns for delay and slew and pJ for energy. At 0.100 ns and 0.050 pF, delay rise is
# 0.010 + 0.2 x 0.100 + 1.0 x 0.050 = 0.080 ns.
LINEAR = {("delay", "rise"): (0.010, 0.2, 1.0), ("delay", "fall"): (0.005, 0.2, 0.8),
          ("slew", "rise"): (0.008, 0.1, 1.2), ("slew", "fall"): (0.006, 0.1, 0.9),
          ("energy", "rise"): (0.004, 0.01, 0.02), ("energy", "fall"): (0.003, 0.01, 0.02)}
# each corner's tables scaled apart: slow larger, fast smaller
SCALE = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.4, "fast_1p32V_m40C": 0.75}


def synthetic(name, k):
    """welts.char.run.tables()' shape for one cell, every figure scaled by k."""
    n = len([p for p, d in cells.cell(name)["pins"] if d == "input"])
    leak = tuple((170.0, 310.0)[i % 2] for i in range(2 ** n))
    return tables(name, LINEAR, dict(rise=0.012, fall=0.011, mean=0.0115), leak, k)


@pytest.fixture(scope="module")
def kit():
    """The kit's Liberty of every corner, read once (about 3 s each)."""
    return {c["name"]: liberty.read_file(D.kit_lib_path(c["name"])) for c in CORNERS}


@pytest.fixture(scope="module")
def kit_lef():
    return D.kit_lef_path().read_text()


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    """Synthetic WELTS Liberty files, one a corner, with every built cell."""
    d = tmp_path_factory.mktemp("lib")
    out = {}
    for c in CORNERS:
        path = d / f"welts_{c['name']}.lib"
        liberty.write(path, c, [synthetic(n, SCALE[c["name"]]) for n in cells.built()],
                      {n: 1.0 for n in cells.built()})
        out[c["name"]] = liberty.read_file(path)
    return out


def sizes():
    """Our LEF SIZE of each built cell, from the committed LEF (make views copies it)."""
    return {n: parse_lef((ROOT / f"cells/{n}/{n}.lef").read_text())["size"] for n in cells.built()}


def section(text, corner):
    """{figure: [unit, ours, kit, ratio, source]} of one corner's table in a datasheet."""
    part = text.split(f"## {corner}:", 1)[1].split("\n## ", 1)[0]
    out = {}
    for line in part.splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(f) == 6 and f[0] != "figure":
            out[f[0]] = f[1:]
    return out


def test_the_point_is_a_grid_point_of_the_kit_s_table(kit):
    t = liberty.cell(kit["typ_1p20V_25C"], "sg13g2_inv_4")["timing"][("A", "Y")]
    # sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_inv_4, cell_rise at index_1[1] = 0.0966 ns and
    # index_2[1] = 0.0936 pF, read by hand from the file.
    rise = t["cell_rise"]
    assert (G.POINT_SLEW_NS, G.POINT_LOAD_PF["WE_INV_X4"]) == (0.0966, 0.0936)
    assert liberty.entry(rise, 0.0966, 0.0936) == 0.126824
    # A swapped edge is caught: cell_fall there is another number.
    assert liberty.entry(t["cell_fall"], 0.0966, 0.0936) != 0.126824
    # Between grid points, on either axis, nothing is read.
    for slew, load in ((0.100, 0.0936), (0.0966, 0.050)):
        with pytest.raises(liberty.LibertyError, match="not a grid point"):
            liberty.entry(rise, slew, load)
    with pytest.raises(liberty.LibertyError):
        liberty.entry1(rise, 0.0966)


def test_outside_the_table_fails(kit):
    rise = liberty.cell(kit["typ_1p20V_25C"], "sg13g2_inv_4")["timing"][("A", "Y")]["cell_rise"]
    i1, i2 = rise.index_1, rise.index_2
    liberty.at(rise, i1[-1], i2[0])            # the table's own corner is inside
    with pytest.raises(liberty.LibertyError):
        liberty.at(rise, i1[-1] + (i1[-1] - i1[-2]), 0.050)
    with pytest.raises(liberty.LibertyError):
        liberty.at(rise, 0.100, i2[0] * 0.99)


def test_rows_are_ours_over_the_kit_s(ours, kit, kit_lef):
    inv = cells.cell("WE_INV_X4")
    size = sizes()["WE_INV_X4"]
    kw, kh = macro_size(kit_lef, "sg13g2_inv_4")
    slew, load = G.POINT_SLEW_NS, G.POINT_LOAD_PF["WE_INV_X4"]
    for c in CORNERS:
        k = SCALE[c["name"]]
        rows = {r[0]: r for r in D.rows(inv, ["sg13g2_inv_4"], c, ours[c["name"]], kit[c["name"]],
                                         size, kw * kh)}
        assert list(rows) == ["area", "input capacitance A", "delay A->Y, Y rise",
                              "delay A->Y, Y fall", "output slew A->Y, Y rise",
                              "output slew A->Y, Y fall", "internal energy A->Y, rise + fall",
                              "leakage"]
        # Ours by hand from LINEAR at 0.0966 ns and 0.0936 pF, in ps, fF, fJ and pW.
        want = {"delay A->Y, Y rise": 122.92, "delay A->Y, Y fall": 99.20,
                "output slew A->Y, Y rise": 129.98, "output slew A->Y, Y fall": 99.90,
                "internal energy A->Y, rise + fall": 12.676, "input capacitance A": 11.5,
                "leakage": 240.0}
        for fig, v in want.items():
            assert rows[fig][2] == pytest.approx(k * v, rel=1e-5), (c["name"], fig)
        kc = liberty.cell(kit[c["name"]], "sg13g2_inv_4")
        kt = kc["timing"][("A", "Y")]
        assert rows["delay A->Y, Y rise"][3] == 1e3 * liberty.entry(kt["cell_rise"], slew, load)
        assert rows["leakage"][3] == kc["leakage"]
        assert rows["area"][2:4] == (size[0] * size[1], kw * kh)
        assert rows["delay A->Y, Y rise"][4].endswith(f"sg13g2_stdcell_{c['name']}.lib")


def test_page_ratio_is_ours_over_the_kit_s(ours, kit, kit_lef):
    text = D.page(cells.cell("WE_INV_X4"), CORNERS, ours, kit, sizes()["WE_INV_X4"], kit_lef)
    assert text.splitlines()[0] == D.HEADER
    assert "at 96.6 ps input slew and 93.6 fF load (sg13g2_inv_4's second load)" in text
    # The kit's cell_rise at the point, as in the first test (ps).
    kit_rise = 126.824
    row = section(text, "typ_1p20V_25C")["delay A->Y, Y rise"]
    assert row[0] == "ps" and row[1] == "123"
    assert float(row[2]) == pytest.approx(kit_rise, rel=TOL)
    assert float(row[3]) == pytest.approx(122.92 / kit_rise, abs=0.01)
    # A swapped ratio (kit / ours) would fail.
    assert abs(float(row[3]) - kit_rise / 122.92) > 0.01
    # doc/library.md gives the area ratio 0.89 from the LEF sizes; swapped it would be 1.12.
    assert section(text, "slow_1p08V_125C")["area"][3] == "0.89"


def test_writer_writes_every_built_cell(tmp_path, ours, kit, kit_lef):
    paths = D.write(tmp_path, cells.built(), CORNERS, ours, kit, sizes(), kit_lef)
    assert [p.name for p in paths] == [f"{n}.md" for n in cells.built()]
    inv = (tmp_path / "WE_INV_X4.md").read_text()
    for c in CORNERS:
        assert set(section(inv, c["name"])) >= {"area", "leakage", "input capacitance A"}
    tap = (tmp_path / "WE_TAP.md").read_text()
    assert tap.splitlines()[0] == D.HEADER
    assert "no logic and no kit counterpart" in tap and "signoff/welts.toml" in tap
    assert "| leakage | pW | 0 | 0 |" in tap
    assert "## Design" in inv and "## Design" in tap
    # The kit's XOR2 and MUX2 have groups with `when`; the page says which kit group it reads.
    xor = (tmp_path / "WE_XOR2_X2.md").read_text()
    assert "`when` from A, B; its figures here are those of its group without `when`" in xor
    assert "`when`" not in inv
    # Both two-stage cells give their form's reason and the forms deck's table.
    for n in ("WE_MUX2_X2", "WE_XOR2_X2"):
        page = (tmp_path / f"{n}.md").read_text()
        assert "### Form" in page and "| devices |" in page and D.FORMS[n]["deck"] in page


def test_a_liberty_without_the_cell_fails(tmp_path, kit, kit_lef):
    c = CORNERS[0]
    path = tmp_path / "welts_tap_only.lib"
    liberty.write(path, c, [synthetic("WE_TAP", 1.0)], {"WE_TAP": 1.0})
    only_tap = {c["name"]: liberty.read_file(path)}
    with pytest.raises(liberty.LibertyError):
        D.page(cells.cell("WE_INV_X4"), [c], only_tap, kit, sizes()["WE_INV_X4"], kit_lef)


def test_a_kit_name_not_in_the_kit_s_files_fails(ours, kit, kit_lef):
    c = CORNERS[0]
    inv = cells.cell("WE_INV_X4")
    with pytest.raises(liberty.LibertyError):
        D.rows(inv, ["nokit"], c, ours[c["name"]], kit[c["name"]], (1.0, 1.0), 1.0)
    with pytest.raises(LefError):
        D.page(dict(inv, kit="nokit"), [c], ours, kit, sizes()["WE_INV_X4"], kit_lef)


def test_a_liberty_of_another_corner_fails(ours, kit):
    typ, slow = CORNERS[0], CORNERS[1]
    D.check_corner(kit[typ["name"]], typ, "kit typ")
    with pytest.raises(liberty.LibertyError):
        D.check_corner(ours[typ["name"]], slow, "ours typ")


def test_lef_size_stays_in_its_macro():
    text = "MACRO nokit\nEND nokit\nMACRO other\n  SIZE 1.0 BY 2.0 ;\nEND other\n"
    assert macro_size(text, "other") == (1.0, 2.0)
    with pytest.raises(ValueError):
        macro_size(text, "nokit")


def test_three_significant_digits():
    assert [D.sig(x) for x in (1289.6, 241.9, 82.66, 9.996, 0.0115, 0)] == \
        ["1290", "242", "82.7", "10.0", "0.0115", "0"]


def test_design_notes_state_docs_numbers():
    doc = (ROOT / "doc/library.md").read_text()
    assert set(D.DESIGN) == set(cells.built())
    for name, text in D.DESIGN.items():
        for num in re.findall(r"\d+\.\d+", text):
            assert num in doc, (name, num)


def test_flop_rows_read_each_constraint_and_the_clock_energy_at_the_common_point(tmp_path, kit):
    from tests.synthetic import FLOP_CONSTRAINTS, FLOP_PULSES
    c = CORNERS[0]
    path = tmp_path / f"welts_{c['name']}.lib"
    liberty.write(path, c, [synthetic("WE_DFFRQ_X2", 1.0)], {"WE_DFFRQ_X2": 1.0})
    got = {r[0]: r for r in D.rows(cells.cell("WE_DFFRQ_X2"), ["sg13g2_dfrbpq_2"], c,
                                   liberty.read_file(path), kit[c["name"]], (10.0, 5.04), 50.8)}
    s = 0.0186          # constraint point: the first constraint slew on both pins
    a, b, k = FLOP_CONSTRAINTS[("setup", "D", "CLK", "fall")]
    assert got["setup, D fall"][2] == pytest.approx(1e3 * (a + b * s + k * s), rel=1e-6)
    a, b, k = FLOP_CONSTRAINTS[("removal", "RESET_B", "CLK", "rise")]
    assert got["removal, RESET_B rise"][2] == pytest.approx(1e3 * (a + b * s + k * s), rel=1e-6)
    a, b = FLOP_PULSES[("CLK", "fall")]
    assert got["minimum pulse width, CLK low"][2] == pytest.approx(1e3 * (a + b * s), rel=1e-6)
    # The clock's own energy at 96.6 ps: the synthetic energy planes at the lightest load, rise + fall.
    s = 0.0966
    e = sum(LINEAR[("energy", x)][0] + LINEAR[("energy", x)][1] * s + LINEAR[("energy", x)][2] * 0.001
            for x in ("rise", "fall"))
    assert got["energy per clock: CLK rise + fall, Q standing"][2] == pytest.approx(1e3 * e, rel=1e-6)
    # The clear arc has only Q's fall.
    assert "delay RESET_B->Q, Q fall" in got and "delay RESET_B->Q, Q rise" not in got
    assert got["internal energy RESET_B->Q, Q fall"][2] > 0


def test_ratio_text_only_where_both_are_above_zero():
    assert D.ratio_text(0.2, 0.1) == "2.00" and D.ratio_text(0.1, 0.2) == "0.50"
    assert D.ratio_text(-0.05, 0.1) == D.ratio_text(0.05, -0.1) == "-"


def inverter_lib(tmp_path):
    path = tmp_path / "welts_inv.lib"
    liberty.write(path, CORNERS[0], [synthetic("WE_INV_X4", 1.0)], {"WE_INV_X4": 9.6768})
    return path


def test_a_tie_cell_stands_beside_the_kit_pair_s_sums(tmp_path, kit, kit_lef):
    c = CORNERS[0]
    path = tmp_path / f"welts_{c['name']}.lib"
    tie = tables("WE_TIEHL", LINEAR, {}, (50.0,))
    liberty.write(path, c, [tie], {"WE_TIEHL": 9.6768})
    ours = liberty.read_file(path)
    names = D.kit_names(cells.cell("WE_TIEHL"))
    assert names == ["sg13g2_tiehi", "sg13g2_tielo"]
    got = {r[0]: r for r in D.rows(cells.cell("WE_TIEHL"), names, c, ours, kit[c["name"]],
                                   (1.92, 5.04), 14.5152)}
    assert list(got) == ["area", "leakage"]
    # sg13g2_tiehi 58.0661 pW + sg13g2_tielo 57.848 pW at typ, read by hand from the file.
    assert got["leakage"][2:4] == (50.0, pytest.approx(58.0661 + 57.848))
    assert got["area"][3] == 14.5152
    # A cell with arcs is never set beside a pair.
    with pytest.raises(liberty.LibertyError, match="one kit cell"):
        D.rows(cells.cell("WE_INV_X4"), ["sg13g2_inv_4", "sg13g2_inv_2"], c,
               liberty.read_file(inverter_lib(tmp_path)), kit[c["name"]], (1.0, 1.0), 1.0)


def test_a_fill_cell_has_area_and_leakage_only_and_no_ratio_against_zero(tmp_path, kit, kit_lef):
    c = CORNERS[0]
    path = tmp_path / f"welts_{c['name']}.lib"
    liberty.write(path, c, [tables("WE_FILL1", LINEAR, {}, ())], {"WE_FILL1": 2.4192})
    page = D.page(cells.cell("WE_FILL1"), [c], {c["name"]: liberty.read_file(path)}, kit,
                  (0.48, 5.04), kit_lef)
    rows = section(page, c["name"])
    assert list(rows) == ["area", "leakage"]
    assert rows["area"][1:4] == ["2.42", "1.81", "1.33"]
    assert rows["leakage"][1:4] == ["0", "0", "-"]
