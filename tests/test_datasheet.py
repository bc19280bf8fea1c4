"""The datasheet writer on the kit's Liberty and LEF and synthetic Liberty of ours and kitref."""
import pathlib
import re

import pytest

from welts import cells
from welts.char import grid as G
from welts.char import liberty
from welts.char import library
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
# The kit cells' synthetic kitref: other constants, so that every ratio is another number.
# Against LINEAR at the inverter's point, delay rise is ours 0.92 and fall 1.03.
REF_LINEAR = {("delay", "rise"): (0.020, 0.2, 1.0), ("delay", "fall"): (0.002, 0.2, 0.8),
              ("slew", "rise"): (0.010, 0.1, 1.2), ("slew", "fall"): (0.007, 0.1, 0.9),
              ("energy", "rise"): (0.005, 0.01, 0.02), ("energy", "fall"): (0.004, 0.01, 0.02)}
# the same with the delay ratios the other way round: rise 1.07, fall 0.91
REF_SWAPPED = {**REF_LINEAR, ("delay", "rise"): (0.002, 0.2, 1.0),
               ("delay", "fall"): (0.015, 0.2, 0.8)}
REF_CAP = dict(rise=0.013, fall=0.012, mean=0.0125)
# each corner's tables scaled apart: slow larger, fast smaller
SCALE = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.4, "fast_1p32V_m40C": 0.75}


def synthetic(name, k):
    """welts.char.run.tables()' shape for one cell, every figure scaled by k."""
    n = len([p for p, d in cells.cell(name)["pins"] if d == "input"])
    leak = tuple((170.0, 310.0)[i % 2] for i in range(2 ** n))
    return tables(name, LINEAR, dict(rise=0.012, fall=0.011, mean=0.0115), leak, k)


def kit_synthetic(name, k, linear=REF_LINEAR):
    """A kit cell's kitref entry. The flip-flop has no constraints, as make lib writes it; a
    tie cell leaks 40 pW (sg13g2_tiehi) or 45 pW, others 200 and 300 pW by turns."""
    cell = cells.cell(name)
    n = len([p for p, d in cell["pins"] if d == "input"])
    if not cell["logic"] and not cell.get("ff"):
        raise ValueError(name)
    if cell["family"] == "tie":
        leak = (40.0,) if name == "sg13g2_tiehi" else (45.0,)
    else:
        leak = tuple((200.0, 300.0)[i % 2] for i in range(2 ** n))
    t = tables(name, linear, REF_CAP, leak, k)
    if cell.get("ff"):
        t = dict(t, constraints={}, pulses={})
    return t


def write_ref(path, corner, names, kit_lef, k=1.0, linear=REF_LINEAR, entries=None):
    """A kitref Liberty of names, with their kit LEF areas, as make lib writes it."""
    got = entries or [kit_synthetic(n, k, linear) for n in names]
    liberty.write(path, corner, got, {t["name"]: library.area(t["name"], kit_lef) for t in got},
                  library="kitref")
    return liberty.read_file(path)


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


def refs(d, kit_lef, linear):
    return {c["name"]: write_ref(d / f"kitref_{c['name']}.lib", c, cells.kit_cells(), kit_lef,
                                 SCALE[c["name"]], linear) for c in CORNERS}


@pytest.fixture(scope="module")
def ref(tmp_path_factory, kit_lef):
    """Synthetic kitref Liberty files, one a corner, with every kit cell."""
    return refs(tmp_path_factory.mktemp("kitref"), kit_lef, REF_LINEAR)


def sizes():
    """Our LEF SIZE of each built cell, from the committed LEF (make views copies it)."""
    return {n: parse_lef((ROOT / f"cells/{n}/{n}.lef").read_text())["size"] for n in cells.built()}


def section(text, corner):
    """{figure: [unit, ours, welts.char kit, Liberty kit, ratio]} of one corner's table."""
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


def test_rows_read_each_of_the_three_liberty_files_at_the_point(ours, ref, kit, kit_lef):
    inv = cells.cell("WE_INV_X4")
    size = sizes()["WE_INV_X4"]
    kw, kh = macro_size(kit_lef, "sg13g2_inv_4")
    slew, load = G.POINT_SLEW_NS, G.POINT_LOAD_PF["WE_INV_X4"]
    for c in CORNERS:
        n, k = c["name"], SCALE[c["name"]]
        rows = {r.figure: r for r in D.rows(inv, ["sg13g2_inv_4"], ours[n], ref[n], kit[n],
                                            size, kit_lef)}
        assert list(rows) == ["area", "input capacitance A", "delay A->Y, Y rise",
                              "delay A->Y, Y fall", "output slew A->Y, Y rise",
                              "output slew A->Y, Y fall", "internal energy A->Y, rise + fall",
                              "leakage"]
        # Ours from LINEAR and kitref's from REF_LINEAR, by hand at 0.0966 ns and 0.0936 pF,
        # in ps, fF, fJ and pW: delay rise 0.010 + 0.2 x 0.0966 + 1.0 x 0.0936 = 0.12292 ns.
        want = {"delay A->Y, Y rise": (122.92, 132.92), "delay A->Y, Y fall": (99.20, 96.20),
                "output slew A->Y, Y rise": (129.98, 131.98),
                "output slew A->Y, Y fall": (99.90, 100.90),
                "internal energy A->Y, rise + fall": (12.676, 14.676),
                "input capacitance A": (11.5, 12.5), "leakage": (240.0, 250.0)}
        for fig, (a, r) in want.items():
            assert rows[fig].ours == pytest.approx(k * a, rel=1e-5), (n, fig)
            assert rows[fig].ref == pytest.approx(k * r, rel=1e-5), (n, fig)
        kc = liberty.cell(kit[n], "sg13g2_inv_4")
        kt = kc["timing"][("A", "Y")]
        assert rows["delay A->Y, Y rise"].kit == 1e3 * liberty.entry(kt["cell_rise"], slew, load)
        assert rows["leakage"].kit == kc["leakage"]
        # area: our LEF, kitref's (the kit LEF's SIZE), the kit's Liberty
        assert rows["area"][2:] == (size[0] * size[1], pytest.approx(kw * kh), kc["area"])
    # The kit's cell_rise at typ, as in the first test (ps).
    typ = {r.figure: r for r in D.figures(inv, ["sg13g2_inv_4"], ours["typ_1p20V_25C"],
                                          ref["typ_1p20V_25C"], kit["typ_1p20V_25C"])}
    assert typ["delay A->Y, Y rise"].kit == pytest.approx(126.824)


def test_page_ratio_is_ours_over_the_welts_char_kit_figure(ours, ref, kit, kit_lef):
    text = D.page(cells.cell("WE_INV_X4"), CORNERS, ours, ref, kit, sizes()["WE_INV_X4"], kit_lef)
    assert text.splitlines()[0] == D.HEADER
    assert "at 96.6 ps input slew and 93.6 fF load (sg13g2_inv_4's second load)" in text
    assert ("| figure | unit | WE_INV_X4 | sg13g2_inv_4 (welts.char) | sg13g2_inv_4 (Liberty) "
            "| ratio |") in text
    assert "build/lib/kitref_CORNER.lib" in text and "signoff extract signoff/kitref.toml" in text
    row = section(text, "typ_1p20V_25C")["delay A->Y, Y rise"]
    assert row[:4] == ["ps", "123", "133", "127"]
    assert float(row[4]) == pytest.approx(122.92 / 132.92, abs=0.01)
    # A swapped ratio (kitref / ours), or one over the kit's Liberty, would fail.
    assert abs(float(row[4]) - 132.92 / 122.92) > 0.01
    assert abs(float(row[4]) - 122.92 / 126.824) > 0.01
    # doc/library.md gives the area ratio 0.89 from the LEF sizes; swapped it would be 1.12.
    assert section(text, "slow_1p08V_125C")["area"][1:] == ["9.68", "10.9", "10.9", "0.89"]


def test_writer_writes_every_built_cell(tmp_path, ours, ref, kit, kit_lef):
    paths = D.write(tmp_path, cells.built(), CORNERS, ours, ref, kit, sizes(), kit_lef)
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
    assert "so it compares like with like" in xor
    assert "groups with `when` from A, B, and its column is the group without `when`" in xor
    assert "`when`" not in inv
    # Both two-stage cells give their form's reason and the forms deck's table.
    for n in ("WE_MUX2_X2", "WE_XOR2_X2"):
        page = (tmp_path / f"{n}.md").read_text()
        assert "### Form" in page and "| devices |" in page and D.FORMS[n]["deck"] in page


def test_a_liberty_without_the_cell_fails(tmp_path, ref, kit, kit_lef):
    c = CORNERS[0]
    path = tmp_path / "welts_tap_only.lib"
    liberty.write(path, c, [synthetic("WE_TAP", 1.0)], {"WE_TAP": 1.0})
    only_tap = {c["name"]: liberty.read_file(path)}
    with pytest.raises(liberty.LibertyError):
        D.page(cells.cell("WE_INV_X4"), [c], only_tap, ref, kit, sizes()["WE_INV_X4"], kit_lef)


def test_a_kitref_liberty_without_the_kit_cell_fails(tmp_path, ours, kit, kit_lef):
    c = CORNERS[0]
    n = c["name"]
    buf_only = write_ref(tmp_path / "kitref_buf.lib", c, ["sg13g2_buf_8"], kit_lef)
    inv = cells.cell("WE_INV_X4")
    with pytest.raises(liberty.LibertyError, match="sg13g2_inv_4"):
        D.figures(inv, ["sg13g2_inv_4"], ours[n], buf_only, kit[n])
    with pytest.raises(liberty.LibertyError, match="sg13g2_inv_4"):
        D.page(inv, [c], ours, {n: buf_only}, kit, sizes()["WE_INV_X4"], kit_lef)
    # a tie pair with one of its cells, in area or in leakage
    hi_only = write_ref(tmp_path / "kitref_hi.lib", c, ["sg13g2_tiehi"], kit_lef)
    tie = cells.cell("WE_TIEHL")
    with pytest.raises(liberty.LibertyError, match="sg13g2_tielo"):
        D.figures(tie, D.kit_names(tie), ours[n], hi_only, kit[n])
    with pytest.raises(liberty.LibertyError, match="sg13g2_tielo"):
        D.area_row(tie, D.kit_names(tie), hi_only, kit[n], (1.92, 5.04), kit_lef)


def test_a_kitref_arc_missing_or_off_the_grid_fails(tmp_path, ours, kit, kit_lef):
    c = CORNERS[0]
    n = c["name"]
    inv = cells.cell("WE_INV_X4")
    # the point's load taken out of sg13g2_inv_4's index and tables
    t = kit_synthetic("sg13g2_inv_4", 1.0)
    j = t["loads"].index(G.POINT_LOAD_PF["sg13g2_inv_4"])
    off = dict(t, loads=t["loads"][:j] + t["loads"][j + 1:],
               arcs={arc: {key: [row[:j] + row[j + 1:] for row in v] for key, v in tab.items()}
                     for arc, tab in t["arcs"].items()})
    lib = write_ref(tmp_path / "kitref_off.lib", c, None, kit_lef, entries=[off])
    with pytest.raises(liberty.LibertyError, match="not a grid point"):
        D.figures(inv, ["sg13g2_inv_4"], ours[n], lib, kit[n])
    # sg13g2_buf_8's tables under sg13g2_inv_4's name: output X, so no arc A->Y
    buf = dict(kit_synthetic("sg13g2_buf_8", 1.0), name="sg13g2_inv_4")
    lib = write_ref(tmp_path / "kitref_wrong.lib", c, None, kit_lef, entries=[buf])
    with pytest.raises(liberty.LibertyError, match="kitref sg13g2_inv_4: no"):
        D.figures(inv, ["sg13g2_inv_4"], ours[n], lib, kit[n])


def test_a_kitref_area_that_is_not_the_kit_lef_s_fails(tmp_path, ours, kit, kit_lef):
    c = CORNERS[0]
    path = tmp_path / "kitref_area.lib"
    liberty.write(path, c, [kit_synthetic("sg13g2_inv_4", 1.0)], {"sg13g2_inv_4": 9.6768},
                  library="kitref")
    with pytest.raises(liberty.LibertyError, match="not its LEF's"):
        D.area_row(cells.cell("WE_INV_X4"), ["sg13g2_inv_4"], liberty.read_file(path),
                   kit[c["name"]], (1.92, 5.04), kit_lef)


def test_a_kit_name_not_in_the_kit_s_files_fails(ours, ref, kit, kit_lef):
    c = CORNERS[0]
    n = c["name"]
    inv = cells.cell("WE_INV_X4")
    with pytest.raises(liberty.LibertyError):
        D.figures(inv, ["nokit"], ours[n], ref[n], kit[n])
    with pytest.raises(LefError):
        D.rows(inv, ["nokit"], ours[n], ref[n], kit[n], (1.0, 1.0), kit_lef)
    with pytest.raises((LefError, liberty.LibertyError), match="nokit"):
        D.page(dict(inv, kit="nokit"), [c], ours, ref, kit, sizes()["WE_INV_X4"], kit_lef)


def test_a_liberty_of_another_corner_fails(ours, ref, kit, kit_lef):
    typ, slow = CORNERS[0], CORNERS[1]
    D.check_corner(kit[typ["name"]], typ, "kit typ")
    with pytest.raises(liberty.LibertyError):
        D.check_corner(ours[typ["name"]], slow, "ours typ")
    # slow kitref under typ's name
    swapped = {**ref, typ["name"]: ref[slow["name"]]}
    with pytest.raises(liberty.LibertyError, match="kitref_typ_1p20V_25C"):
        D.page(cells.cell("WE_INV_X4"), [typ], ours, swapped, kit, sizes()["WE_INV_X4"], kit_lef)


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


def flop_libs(tmp_path, c, ref_entry, kit_lef):
    """Our synthetic flip-flop's Liberty and a kitref of ref_entry alone."""
    path = tmp_path / f"welts_{c['name']}.lib"
    liberty.write(path, c, [synthetic("WE_DFFRQ_X2", 1.0)], {"WE_DFFRQ_X2": 1.0})
    return liberty.read_file(path), write_ref(tmp_path / "kitref_ff.lib", c, None, kit_lef,
                                              entries=[ref_entry])


def test_flop_rows_read_each_constraint_and_the_clock_energy_at_the_point(tmp_path, kit, kit_lef):
    from tests.synthetic import FLOP_CONSTRAINTS, FLOP_PULSES
    c = CORNERS[0]
    dff = cells.cell("WE_DFFRQ_X2")
    ours, ref = flop_libs(tmp_path, c, kit_synthetic("sg13g2_dfrbpq_2", 1.0), kit_lef)
    got = {r.figure: r for r in D.figures(dff, ["sg13g2_dfrbpq_2"], ours, ref, kit[c["name"]])}
    s = 0.0186          # constraint point: the first constraint slew on both pins
    a, b, k = FLOP_CONSTRAINTS[("setup", "D", "CLK", "fall")]
    assert got["setup, D fall"].ours == pytest.approx(1e3 * (a + b * s + k * s), rel=1e-6)
    a, b, k = FLOP_CONSTRAINTS[("removal", "RESET_B", "CLK", "rise")]
    assert got["removal, RESET_B rise"].ours == pytest.approx(1e3 * (a + b * s + k * s), rel=1e-6)
    a, b = FLOP_PULSES[("CLK", "fall")]
    assert got["minimum pulse width, CLK low"].ours == pytest.approx(1e3 * (a + b * s), rel=1e-6)
    # kitref's flip-flop has no constraints: its column is empty there, the kit's Liberty's is not
    cons = [r for r in got.values() if r.figure.split(",")[0] in
            ("setup", "hold", "recovery", "removal", "minimum pulse width")]
    assert len(cons) == 9
    assert all(r.ref is None and r.kit is not None for r in cons)
    # The clock's own energy at 96.6 ps: the synthetic energy planes at the lightest load,
    # rise + fall. Ours 0.007 + 0.02 x 0.0966 + 0.04 x 0.001 pJ, kitref's 0.009 + the same.
    e = "energy per clock: CLK rise + fall, Q standing"
    assert got[e].ours == pytest.approx(8.972, rel=1e-6)
    assert got[e].ref == pytest.approx(10.972, rel=1e-6)
    # The clear arc has only Q's fall.
    assert "delay RESET_B->Q, Q fall" in got and "delay RESET_B->Q, Q rise" not in got
    assert got["internal energy RESET_B->Q, Q fall"].ref > 0


def test_flop_page_shows_no_welts_char_constraint(tmp_path, kit, kit_lef):
    c = CORNERS[0]
    ours, ref = flop_libs(tmp_path, c, kit_synthetic("sg13g2_dfrbpq_2", 1.0), kit_lef)
    text = D.page(cells.cell("WE_DFFRQ_X2"), [c], {c["name"]: ours}, {c["name"]: ref}, kit,
                  (9.6, 5.04), kit_lef)
    rows = section(text, c["name"])
    for fig in ("setup, D rise", "hold, D fall", "removal, RESET_B rise",
                "minimum pulse width, CLK high"):
        assert rows[fig][2] == "-" and rows[fig][4] == "-", fig
        assert rows[fig][3] != "-"
    assert rows["delay CLK->Q, Q rise"][2] != "-" and rows["delay CLK->Q, Q rise"][4] != "-"
    assert ("sg13g2_dfrbpq_2's constraints and pulse widths are not characterised by "
            "welts.char (left out to hold the CI budget)") in text


def test_a_kitref_flop_with_constraints_is_read_and_one_missing_fails(tmp_path, kit, kit_lef):
    c = CORNERS[0]
    dff = cells.cell("WE_DFFRQ_X2")
    full = tables("sg13g2_dfrbpq_2", REF_LINEAR, REF_CAP, (200.0, 300.0))
    ours, ref = flop_libs(tmp_path, c, full, kit_lef)
    got = {r.figure: r for r in D.figures(dff, ["sg13g2_dfrbpq_2"], ours, ref, kit[c["name"]])}
    assert got["setup, D fall"].ref == got["setup, D fall"].ours
    less = dict(full, pulses={k: v for k, v in full["pulses"].items() if k != ("RESET_B", "fall")})
    ours, ref = flop_libs(tmp_path, c, less, kit_lef)
    with pytest.raises(liberty.LibertyError, match="kitref sg13g2_dfrbpq_2: no min_pulse_width"):
        D.figures(dff, ["sg13g2_dfrbpq_2"], ours, ref, kit[c["name"]])


def test_ratio_text_only_where_both_are_above_zero():
    assert D.ratio_text(0.2, 0.1) == "2.00" and D.ratio_text(0.1, 0.2) == "0.50"
    assert D.ratio_text(-0.05, 0.1) == D.ratio_text(0.05, -0.1) == "-"
    assert D.ratio_text(0.05, None) == D.ratio_text(None, 0.05) == "-"


def inverter_lib(tmp_path):
    path = tmp_path / "welts_inv.lib"
    liberty.write(path, CORNERS[0], [synthetic("WE_INV_X4", 1.0)], {"WE_INV_X4": 9.6768})
    return path


def test_a_tie_cell_stands_beside_the_kit_pair_s_sums(tmp_path, ref, kit, kit_lef):
    c = CORNERS[0]
    n = c["name"]
    path = tmp_path / f"welts_{n}.lib"
    tie = tables("WE_TIEHL", LINEAR, {}, (50.0,))
    liberty.write(path, c, [tie], {"WE_TIEHL": 9.6768})
    ours = liberty.read_file(path)
    names = D.kit_names(cells.cell("WE_TIEHL"))
    assert names == ["sg13g2_tiehi", "sg13g2_tielo"]
    got = {r.figure: r for r in D.rows(cells.cell("WE_TIEHL"), names, ours, ref[n], kit[n],
                                       (1.92, 5.04), kit_lef)}
    assert list(got) == ["area", "leakage"]
    # kitref 40 + 45 pW; sg13g2_tiehi 58.0661 pW + sg13g2_tielo 57.848 pW at typ, read by
    # hand from the kit's file
    assert got["leakage"][2:] == (50.0, 85.0, pytest.approx(58.0661 + 57.848))
    # 1.92 x 3.78 um each, in kitref as in the kit's Liberty
    assert got["area"][2:] == pytest.approx((9.6768, 14.5152, 14.5152))
    # A cell with arcs is never set beside a pair.
    with pytest.raises(liberty.LibertyError, match="one kit cell"):
        D.figures(cells.cell("WE_INV_X4"), ["sg13g2_inv_4", "sg13g2_inv_2"],
                  liberty.read_file(inverter_lib(tmp_path)), ref[n], kit[n])


def test_a_fill_cell_has_area_and_leakage_only_and_no_ratio_against_zero(tmp_path, ref, kit,
                                                                           kit_lef):
    c = CORNERS[0]
    path = tmp_path / f"welts_{c['name']}.lib"
    liberty.write(path, c, [tables("WE_FILL1", LINEAR, {}, ())], {"WE_FILL1": 2.4192})
    page = D.page(cells.cell("WE_FILL1"), [c], {c["name"]: liberty.read_file(path)}, ref, kit,
                  (0.48, 5.04), kit_lef)
    rows = section(page, c["name"])
    assert list(rows) == ["area", "leakage"]
    # kit LEF 0.48 x 3.78 um, the kit Liberty's 1.8144 um2
    assert rows["area"][1:] == ["2.42", "1.81", "1.81", "1.33"]
    assert rows["leakage"][1:] == ["0", "-", "0", "-"]
    assert "not characterised (no devices)" in page


def test_ratio_range_picks_the_least_and_greatest_in_either_order():
    pairs = [(1.0, 2.0), (3.0, 2.0), (2.0, 2.0)]
    assert D.ratio_range(pairs) == (0.5, 1.5)
    assert D.ratio_range(reversed(pairs)) == (0.5, 1.5)
    # pairs without a ratio are left out; none at all is no range
    assert D.ratio_range([(1.0, 2.0), (-1.0, 2.0), (1.0, None)]) == (0.5, 0.5)
    assert D.ratio_range([(0.0, 1.0)]) is None
    assert D.range_text((0.5, 1.5)) == "0.50 to 1.50"
    assert D.range_text((0.501, 0.499)) == "0.50" and D.range_text(None) == "-"


def test_summary_gives_each_cell_s_ratio_ranges(tmp_path, ours, ref, kit, kit_lef):
    text = D.summary(CORNERS, ours, ref, kit)
    lines = text.splitlines()
    assert lines[0] == ("| cell | kit cell | corner | delay | internal energy | leakage "
                        "| delay against the kit's Liberty |")
    with_arcs = [n for n in cells.built() if cells.cell(n)["kit"] and D.timed(cells.cell(n))]
    assert [line.split(" | ")[0].lstrip("| ") for line in lines[2:]] == \
        [n for n in with_arcs for _ in CORNERS]
    typ = CORNERS[0]["name"]
    inv = next(line for line in lines if line.startswith(f"| WE_INV_X4 | sg13g2_inv_4 | {typ} |"))
    cols = [x.strip() for x in inv.strip("|").split("|")]
    # rise 122.92 / 132.92, least first; fall 99.20 / 96.20; energy 12.676 / 14.676;
    # leakage 240 / 250
    assert cols[3:6] == ["0.92 to 1.03", "0.86", "0.96"]
    kt = liberty.cell(kit[typ], "sg13g2_inv_4")["timing"][("A", "Y")]
    point = (G.POINT_SLEW_NS, G.POINT_LOAD_PF["WE_INV_X4"])
    r = sorted([0.12292 / liberty.entry(kt["cell_rise"], *point),
                0.09920 / liberty.entry(kt["cell_fall"], *point)])
    assert cols[6] == f"{r[0]:.2f} to {r[1]:.2f}"
    # the same with the least last: rise 122.92 / 114.92, fall 99.20 / 109.20
    other = refs(tmp_path, kit_lef, REF_SWAPPED)
    inv = next(line for line in D.summary(CORNERS, ours, other, kit).splitlines()
               if line.startswith(f"| WE_INV_X4 | sg13g2_inv_4 | {typ} |"))
    assert inv.split(" | ")[3] == "0.91 to 1.07"


def test_garbled_or_missing_input_fails(tmp_path, monkeypatch, ours, ref, kit, kit_lef):
    c = CORNERS[0]
    n = c["name"]
    good = tmp_path / "kitref_good.lib"
    write_ref(good, c, cells.kit_cells(), kit_lef)
    text = good.read_text()
    # a truncated file, and a table row cut short
    cut = tmp_path / "kitref_cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(liberty.LibertyError, match="does not parse"):
        liberty.read_file(cut)
    short = tmp_path / "kitref_short.lib"
    short.write_text(re.sub(r'(values \( \\\n\s+"[^"]*?), [^,"]+"', r'\1"', text, count=1))
    with pytest.raises(liberty.LibertyError):
        D.figures(cells.cell("WE_INV_X4"), ["sg13g2_inv_4"], ours[n], liberty.read_file(short),
                  kit[n])
    # a missing kitref file
    monkeypatch.setattr(D, "OUR_LIB", str(tmp_path / "welts_CORNER.lib"))
    monkeypatch.setattr(D, "REF_LIB", str(tmp_path / "nokit_CORNER.lib"))
    liberty.write(tmp_path / f"welts_{n}.lib", c, [synthetic("WE_TAP", 1.0)], {"WE_TAP": 1.0})
    with pytest.raises(liberty.LibertyError, match="no Liberty file"):
        D.libraries([c])
    # a summary whose kitref lacks a kit cell
    part = {**ref, n: write_ref(tmp_path / "kitref_part.lib", c,
                                [x for x in cells.kit_cells() if x != "sg13g2_xor2_1"], kit_lef)}
    with pytest.raises(liberty.LibertyError, match="sg13g2_xor2_1"):
        D.summary(CORNERS, ours, part, kit)
