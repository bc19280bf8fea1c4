"""The fill family: rails, NWell and pSD band across whole sites, no device."""
from welts import magic as M
from welts import template as T
from welts.layout import keep, nwell, psd_band, rail_ports, rails


def plan(sites):
    """Every coordinate of a fill cell `sites` sites wide."""
    return dict(width=T.cell_width(sites), sites=sites)


def check(p):
    """The widths and areas the plan must keep; a failure names its rule."""
    w = p["width"]
    need = [
        ("NW.a", w + 2 * T.NWELL_OVERHANG, T.NW_A),
        ("pSD.a", w, T.PSD_A),
        ("M1.d", w * T.RAIL_WIDTH, T.M1_D),
    ]
    keep(need)


def tcl(name, sites, header):
    p = plan(sites)
    check(p)
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w) + rail_ports(name, w)
    return M.script(name, w, body, header)
