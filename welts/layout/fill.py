"""The fill family: rails, NWell and pSD band across whole sites, no device."""
from welts import magic as M
from welts import template as T
from welts.layout import nwell, psd_band, rail_ports, rails


def plan(sites):
    """Every coordinate of a fill cell `sites` sites wide."""
    return dict(width=T.cell_width(sites), sites=sites)


def check(p):
    """The widths and areas the plan must keep; a failure names its rule."""
    s = T.snap
    w = p["width"]
    need = [
        ("NW.a", w + 2 * T.NWELL_OVERHANG, T.NW_A),
        ("pSD.a", w, T.PSD_A),
        ("M1.d", w * T.RAIL_WIDTH, T.M1_D),
    ]
    for rule, have, least in need:
        if s(have) < least - 1e-9:
            raise ValueError(f"{rule}: {have:.3f} under {least}")


def tcl(name, sites, header):
    p = plan(sites)
    check(p)
    w = p["width"]
    body = rails(w) + nwell(w) + psd_band(w) + rail_ports(name, w)
    return M.script(name, w, body, header)
