"""The WELTS cell table: one row a cell, read by every generator and view writer."""

SUPPLIES = (("VDD", "inout", "power"), ("VSS", "inout", "ground"))

# logic: each output's Liberty function, None without a combinational output. ff: a flip-flop's
# storage in Liberty's terms, with the slave loop's (nodes) and master loop's (master) nets and
# their levels while each holds 1; the characteriser sets them by .nodeset, since Q lies outside
# the loops. sites: a fill cell's width. Cells not built yet are plan:cell: rows of signoff/pending.

CELLS = [
    dict(name="WE_INV_X4", family="inv", drive=4, function="Y = !A",
         pins=(("A", "input"), ("Y", "output")), kit="sg13g2_inv_4",
         group="central", logic={"Y": "!A"}, built=True),
    dict(name="WE_MUX2_X2", family="mux2", drive=2, function="X = S ? A1 : A0",
         pins=(("A0", "input"), ("A1", "input"), ("S", "input"), ("X", "output")),
         kit="sg13g2_mux2_2", group="central", logic={"X": "(S&A1) | (!S&A0)"}, built=True),
    dict(name="WE_XOR2_X2", family="xor2", drive=2, function="X = A ^ B",
         pins=(("A", "input"), ("B", "input"), ("X", "output")), kit="sg13g2_xor2_1",
         group="central", logic={"X": "A^B"}, built=True),
    dict(name="WE_DFFRQ_X2", family="dffrq", drive=2,
         function="Q <= D on CLK rise; RESET_B low clears Q",
         pins=(("D", "input"), ("CLK", "input"), ("RESET_B", "input"), ("Q", "output")),
         kit="sg13g2_dfrbpq_2", group="central", logic=None,
         ff=dict(clocked_on="CLK", next_state="D", clear="!RESET_B", nodes={"s": 1, "sb": 0},
                 master={"m": 0, "ma": 1}),
         built=True),
    dict(name="WE_TAP", family="tap", drive=0, function="well ties, no logic",
         pins=(), kit=None, group="central", logic=None, built=True),
    dict(name="WE_BUF_X8", family="buf", drive=8, function="X = A",
         pins=(("A", "input"), ("X", "output")), kit="sg13g2_buf_8",
         group="second", logic={"X": "A"}, built=True),
    dict(name="WE_TIEHL", family="tie", drive=1, function="HI = 1, LO = 0",
         pins=(("HI", "output"), ("LO", "output")), kit="sg13g2_tiehi + sg13g2_tielo",
         group="second", logic={"HI": "1", "LO": "0"}, built=True),
    dict(name="WE_FILL1", family="fill", drive=0, function="fill, no logic, 1 site",
         pins=(), kit="sg13g2_fill_1", group="second", logic=None, sites=1, built=True),
    dict(name="WE_FILL2", family="fill", drive=0, function="fill, no logic, 2 sites",
         pins=(), kit="sg13g2_fill_2", group="second", logic=None, sites=2, built=True),
    dict(name="WE_FILL4", family="fill", drive=0, function="fill, no logic, 4 sites",
         pins=(), kit="sg13g2_fill_4", group="second", logic=None, sites=4, built=True),
    dict(name="WE_NAND2_X2", family="nand2", drive=2, function="Y = !(A & B)",
         pins=(("A", "input"), ("B", "input"), ("Y", "output")), kit="sg13g2_nand2_2",
         group="third", logic={"Y": "!(A&B)"}, built=False),
    dict(name="WE_NOR2_X2", family="nor2", drive=2, function="Y = !(A | B)",
         pins=(("A", "input"), ("B", "input"), ("Y", "output")), kit="sg13g2_nor2_2",
         group="third", logic={"Y": "!(A|B)"}, built=False),
]


# The kit cells nearest to ours, characterised as ours are (signoff/kitref.toml); ours: the
# cell each stands beside. The flip-flop's nodes are nets of the kit's schematic.
KIT_CELLS = [
    dict(name="sg13g2_inv_4", family="inv", drive=4, pins=(("A", "input"), ("Y", "output")),
         logic={"Y": "!A"}, ours="WE_INV_X4"),
    dict(name="sg13g2_mux2_2", family="mux2", drive=2,
         pins=(("A0", "input"), ("A1", "input"), ("S", "input"), ("X", "output")),
         logic={"X": "(S&A1) | (!S&A0)"}, ours="WE_MUX2_X2"),
    dict(name="sg13g2_xor2_1", family="xor2", drive=1,
         pins=(("A", "input"), ("B", "input"), ("X", "output")), logic={"X": "A^B"},
         ours="WE_XOR2_X2"),
    dict(name="sg13g2_dfrbpq_2", family="dffrq", drive=2,
         pins=(("D", "input"), ("CLK", "input"), ("RESET_B", "input"), ("Q", "output")),
         logic=None,
         ff=dict(clocked_on="CLK", next_state="D", clear="!RESET_B",
                 nodes={"net5": 1, "net2": 0, "net1": 0}, master={"net6": 0, "net4": 1}),
         ours="WE_DFFRQ_X2"),
    dict(name="sg13g2_buf_8", family="buf", drive=8, pins=(("A", "input"), ("X", "output")),
         logic={"X": "A"}, ours="WE_BUF_X8"),
    dict(name="sg13g2_tiehi", family="tie", drive=1, pins=(("L_HI", "output"),),
         logic={"L_HI": "1"}, ours="WE_TIEHL"),
    dict(name="sg13g2_tielo", family="tie", drive=1, pins=(("L_LO", "output"),),
         logic={"L_LO": "0"}, ours="WE_TIEHL"),
]


def cell(name):
    for c in CELLS + KIT_CELLS:
        if c["name"] == name:
            return c
    raise KeyError(f"no cell {name} in the WELTS table or its kit cells")


def kit_cells():
    return [c["name"] for c in KIT_CELLS]


def is_kit(name):
    return any(c["name"] == name for c in KIT_CELLS)


def built():
    return [c["name"] for c in CELLS if c["built"]]


def not_built():
    return [c["name"] for c in CELLS if not c["built"]]


def ports(name):
    """(name, direction, use) of every port, signals first, in LEF and netlist order."""
    c = cell(name)
    return [(p, d, "signal") for p, d in c["pins"]] + list(SUPPLIES)


if __name__ == "__main__":
    import sys
    what = sys.argv[1] if len(sys.argv) > 1 else "built"
    if what == "built":
        print(" ".join(built()))
    elif what == "kit":
        print(" ".join(kit_cells()))
    elif what == "not-built":
        print(" ".join(not_built()))
    else:
        raise SystemExit(f"usage: python -m welts.cells [built|not-built|kit], not {what}")
