"""Where a pin's Metal1 holds a whole Via1 landing on the routing grid (architecture section 2).

Shared by the layout tests: a pin must cross a Metal2 track (x = 0.48 k) on a pin track
(y = 0.42 k, k = 2 to 10) with a Via1 landing VIA1_LAND_SHORT across and VIA1_LAND_LONG
along, in either direction.
"""
from welts import template as T


def landings(rect, width):
    """(x, y) of every Metal2 track inside the cell and pin track where rect holds a landing."""
    out = []
    for i in range(1, round(width / T.M2_PITCH)):
        x = T.snap(i * T.M2_PITCH)
        for k in range(T.PIN_TRACK_FIRST, T.PIN_TRACK_LAST + 1):
            y = T.pin_track_y(k)
            for a, b in ((T.VIA1_LAND_SHORT, T.VIA1_LAND_LONG), (T.VIA1_LAND_LONG, T.VIA1_LAND_SHORT)):
                if (rect[0] <= x - a / 2 + 1e-9 and x + a / 2 <= rect[2] + 1e-9
                        and rect[1] <= y - b / 2 + 1e-9 and y + b / 2 <= rect[3] + 1e-9):
                    out.append((x, y))
    return out
