"""Layout generators, one module a family, and the shapes every row cell shares."""
from welts import cells
from welts import magic as M
from welts import template as T


def rails(width):
    """Metal1 VSS centred on y = 0 and VDD centred on the row height, full width."""
    h = T.RAIL_WIDTH / 2
    top = T.ROW_HEIGHT
    out = M.paint("metal1", 0, -h, width, h)
    out += M.paint("metal1", 0, top - h, width, top + h)
    return out


def pin(cell, name, x0, y0, x1, y1):
    """A Metal1 port of `cell`: its index, direction and use come from welts.cells.ports()."""
    ports = cells.ports(cell)
    for index, (p, direction, use) in enumerate(ports, 1):
        if p == name:
            return M.port(index, p, "metal1", direction, use, x0, y0, x1, y1)
    raise KeyError(f"{cell} has no pin {name} in welts.cells")


def rail_ports(cell, width):
    h = T.RAIL_WIDTH / 2
    top = T.ROW_HEIGHT
    return pin(cell, "VDD", 0, top - h, width, top + h) + pin(cell, "VSS", 0, -h, width, h)


def nwell(width):
    """NWell from NWELL_Y to the cell top, past both sides by NWELL_OVERHANG."""
    o = T.NWELL_OVERHANG
    return M.paint("nwell", -o, T.NWELL_Y, width + o, T.ROW_HEIGHT)


def psd_band(width):
    """A full-width pSD band over the PMOS region, as a Magic mask hint.

    Magic grows pSD around each pdiff by pSD.c; where that growth meets the cell's
    side, a cell abutted to itself keeps a notch under pSD.b. The hint gives one
    rectangle across the cell instead, with the template's fixed edges.
    """
    return [M.box(0, T.PSD_Y0, width, T.PSD_Y1), "property MASKHINTS_PSD [box values]"]


def contact_column(kind, x0, y0, y1):
    """A column of contacts CNT_A wide from y0 to y1, with its Metal1 and end caps.

    kind is the Magic contact type (ndiffc, pdiffc, nsubdiffcont, psubdiffcont, polycont); the
    diffusion or poly under it is drawn by the caller.
    """
    x1 = x0 + T.CNT_A
    out = M.paint("metal1", x0, y0 - T.M1_C1, x1, y1 + T.M1_C1)
    out += M.paint(kind, x0, y0, x1, y1)
    return out


def paint(layer, rects):
    """Paint calls for every rectangle of a list."""
    out = []
    for r in rects:
        out += M.paint(layer, *r)
    return out


def keep(need):
    """Raise on the first (rule, have, least) whose length, snapped, falls under least."""
    for rule, have, least in need:
        if T.snap(have) < least - 1e-9:
            raise ValueError(f"{rule}: {have:.3f} um under {least} um")
