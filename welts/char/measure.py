"""Delay, slew, energy and charge of one run, from its waveforms.

Times are in seconds here and in ns in the results; levels are shares of vdd. Every
measure fails (MeasureError) rather than guess: an edge that is missing, an output
that has not settled by the end of the run, or a run that starts off its rail.
"""
from welts.char import grid as G


class MeasureError(ValueError):
    pass


def crossing(t, v, level, rising, last=True):
    """Time at which v passes `level` going up (rising) or down, linearly between samples.

    With last=True the last such passing, so a glitch before the real edge is not taken.
    """
    hits = []
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            hits.append(t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a))
    if not hits:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    return hits[-1] if last else hits[0]


def integral(t, y, t0, t1):
    """Trapezoid integral of y from t0 to t1 (both within the run)."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s is outside the run")
    total = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / (t[k] - t[k - 1])
        yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / (t[k] - t[k - 1])
        total += 0.5 * (ya + yb) * (b - a)
    return total


def settled(v, target, vdd, what):
    if abs(v - target) > G.SETTLED * vdd:
        raise MeasureError(f"{what} is {v:.4g} V, not within {G.SETTLED:.0%} of {target:.4g} V")


def edge(w, pin, out, in_edge, out_edge, vdd, load_pf):
    """Delay, slew (ns), internal energy (pJ) and input charge (pC) of one run.

    w is a read_wrdata result. Energy: the supplies' energy from the edge's start to the
    end of the run, less their leakage before and after the edge, less the load's
    C vdd^2 when the output rises (the supply charges it).
    """
    t, vin, vout = w["time"], w[f"v({pin.lower()})"], w[f"v({out.lower()})"]
    up_in, up_out = in_edge == "rise", out_edge == "rise"
    settled(vin[0], 0.0 if up_in else vdd, vdd, f"{pin} at the start")
    settled(vout[0], 0.0 if up_out else vdd, vdd, f"{out} at the start")
    settled(vin[-1], vdd if up_in else 0.0, vdd, f"{pin} at the end")
    settled(vout[-1], vdd if up_out else 0.0, vdd, f"{out} at the end")
    t_in = crossing(t, vin, G.DELAY_AT * vdd, up_in)
    t_out = crossing(t, vout, G.DELAY_AT * vdd, up_out)
    lo = crossing(t, vout, G.SLEW_LOW * vdd, up_out)
    hi = crossing(t, vout, G.SLEW_HIGH * vdd, up_out)
    slew = hi - lo if up_out else lo - hi
    p = [-vdd * i for i in w["i(vvdd)"]]
    t0 = G.T0_NS * 1e-9
    supply = integral(t, p, t0, t[-1])
    leak = p[0] * (t_in - t0) + p[-1] * (t[-1] - t_in)
    energy = supply - leak - (load_pf * 1e-12 * vdd ** 2 if up_out else 0.0)
    charge = -integral(t, w[f"i(v{pin.lower()})"], t0, t[-1])
    return dict(delay=(t_out - t_in) * 1e9, slew=slew * 1e9, energy=energy * 1e12,
                charge=charge * 1e12)
