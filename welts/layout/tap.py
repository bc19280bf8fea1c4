"""WE_TAP's layout: an NWell tie to VDD and a substrate tie to VSS."""
from welts import magic as M
from welts import template as T
from welts.layout import contact_column, nwell, rail_ports, rails


def plan():
    s = T.snap
    w = T.cell_width(T.TAP_SITES)
    ntap = (T.ACTIV_SIDE, T.NTAP_BOTTOM, s(w - T.ACTIV_SIDE), T.NTAP_TOP)
    ptap = (T.PTAP_SIDE, T.PTAP_SIDE, s(w - T.PTAP_SIDE), T.PTAP_TOP)
    col = s(w / 2 - T.CNT_A / 2)
    return dict(width=w, ntap=ntap, ptap=ptap, col=col)


def tcl(name, header):
    p = plan()
    s = T.snap
    w, col, c = p["width"], p["col"], T.CNT_C
    nt, pt = p["ntap"], p["ptap"]
    body = rails(w) + nwell(w)
    # pSD under the VDD rail (a Magic mask hint, as the cells' band): continuous with the
    # bands of the cells beside and across the rail.
    body += [M.box(0, T.TAP_PSD_Y0, w, T.ROW_HEIGHT), "property MASKHINTS_PSD [box values]"]
    body += M.paint("nsubdiff", *nt)
    body += M.paint("psubdiff", *pt)
    # ntap contacts up to the VDD rail, ptap contacts down to the VSS rail.
    body += M.paint("metal1", col, s(nt[1] + c), col + T.CNT_A, T.ROW_HEIGHT)
    body += contact_column("nsubdiffcont", col, s(nt[1] + c), s(min(nt[3] - c, T.ROW_HEIGHT - T.RAIL_WIDTH / 2)))
    body += M.paint("metal1", col, 0, col + T.CNT_A, s(pt[3] - c))
    body += contact_column("psubdiffcont", col, s(max(pt[1] + c, T.RAIL_WIDTH / 2)), s(pt[3] - c))
    body += rail_ports(name, w)
    return M.script(name, w, body, header)
