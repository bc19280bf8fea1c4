"""Delay, slew, energy and charge of one run, from its waveforms."""
from welts.char import grid as G


# Raised rather than a guess, for a missing edge, an output not settled by the end of
# the run, or a run that starts off its rail.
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


def _index(t, t0):
    """The last sample at or before t0 (where a ramp that starts at t0 has not moved yet)."""
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"{t0:.4g} s is outside the run")
    k = 0
    while k + 1 < len(t) and t[k + 1] <= t0:
        k += 1
    return k


def until(w, t_ns):
    """The waveforms up to t_ns, which must be a sample (a ramp's corner is one)."""
    t = w["time"]
    k = _index(t, t_ns * 1e-9 + 1e-15)
    if abs(t[k] - t_ns * 1e-9) > 1e-15:
        raise MeasureError(f"no sample at {t_ns:.6g} ns (the nearest before is {t[k]:.6g} s)")
    return {name: v[:k + 1] for name, v in w.items()}


def edge(w, pin, out, in_edge, out_edge, vdd, load_pf, t0_ns=G.T0_NS, leak_after=None,
         leak_before=None):
    """Delay, slew (ns), internal energy (pJ) and input charge (pC) of one run.

    w is a read_wrdata result; the measured edge of `pin` is its last one, and its ramp
    starts at t0_ns (a sequence's earlier edges come before). Energy: the supplies'
    energy from t0 to the end of the run, less their leakage before and after the edge,
    less the load's C vdd^2 when the output rises (the supply charges it). leak_after (W):
    the supplies' power in the final state, for a run that stopped once the output settled;
    a rising output is then owed the charge of its last step to the rail. Without it the
    run's last sample stands for the leakage after the edge. leak_before (W), the leakage
    of the state at t0, stands in for the power there after earlier edges.
    """
    t, vin, vout = w["time"], w[f"v({pin.lower()})"], w[f"v({out.lower()})"]
    up_in, up_out = in_edge == "rise", out_edge == "rise"
    t0 = t0_ns * 1e-9  # seconds here, ns in the results
    k0 = _index(t, t0)
    settled(vin[k0], 0.0 if up_in else vdd, vdd, f"{pin} at the start")
    settled(vout[k0], 0.0 if up_out else vdd, vdd, f"{out} at the start")
    settled(vin[-1], vdd if up_in else 0.0, vdd, f"{pin} at the end")
    settled(vout[-1], vdd if up_out else 0.0, vdd, f"{out} at the end")
    t_in = crossing(t, vin, G.DELAY_AT * vdd, up_in)
    t_out = crossing(t, vout, G.DELAY_AT * vdd, up_out)
    lo = crossing(t, vout, G.SLEW_LOW * vdd, up_out)
    hi = crossing(t, vout, G.SLEW_HIGH * vdd, up_out)
    slew = hi - lo if up_out else lo - hi
    p = [-vdd * i for i in w["i(vvdd)"]]
    supply = integral(t, p, t0, t[-1])
    after = p[-1] if leak_after is None else leak_after
    before = p[k0] if leak_before is None else leak_before
    leak = before * (t_in - t0) + after * (t[-1] - t_in)
    owed = vdd * load_pf * 1e-12 * (vdd - vout[-1]) if up_out and leak_after is not None else 0.0
    energy = supply + owed - leak - (load_pf * 1e-12 * vdd ** 2 if up_out else 0.0)
    charge = -integral(t, w[f"i(v{pin.lower()})"], t0, t[-1])
    return dict(delay=(t_out - t_in) * 1e9, slew=slew * 1e9, energy=energy * 1e12,
                charge=charge * 1e12)


def passive(w, pin, first, t_a_ns, t_b_ns, vdd):
    """Internal energy (pJ) and charge (pC) of two edges of `pin` that move no output.

    The first edge (`first`: "rise" or "fall") has its ramp start at t_a, the second at
    t_b; each window runs to the next one's start (the second to the run's end). As in
    edge(), the leakage of the state before and after each 50 % crossing is taken out.
    """
    t, vin = w["time"], w[f"v({pin.lower()})"]
    p = [-vdd * i for i in w["i(vvdd)"]]
    q = w[f"i(v{pin.lower()})"]
    ta, tb = t_a_ns * 1e-9, t_b_ns * 1e-9
    ka, kb = _index(t, ta), _index(t, tb)
    out = {}
    for edge_, (s, e, ks, ke) in zip((first, "fall" if first == "rise" else "rise"),
                                     ((ta, tb, ka, kb), (tb, t[-1], kb, len(t) - 1))):
        up = edge_ == "rise"
        settled(vin[ks], 0.0 if up else vdd, vdd, f"{pin} before its {edge_}")
        settled(vin[ke], vdd if up else 0.0, vdd, f"{pin} after its {edge_}")
        t_in = crossing(t[ks:ke + 1], vin[ks:ke + 1], G.DELAY_AT * vdd, up)
        leak = p[ks] * (t_in - s) + p[ke] * (e - t_in)
        out[edge_] = dict(energy=(integral(t, p, s, e) - leak) * 1e12,
                          charge=-integral(t, q, s, e) * 1e12)
    return out


def trace(w, related, rel_edge, out, want, vdd):
    """What `out` does after the last `rel_edge` of `related` (the constraint's reference).

    delay: ns from that edge's 50 % crossing to out's last 50 % crossing towards `want`
    (None if it has none after it); end: whether out ends within SETTLED of want's rail;
    stand: the largest distance from want's rail after the edge, as a share of vdd.
    """
    t, vr, vo = w["time"], w[f"v({related.lower()})"], w[f"v({out.lower()})"]
    t_rel = crossing(t, vr, G.DELAY_AT * vdd, rel_edge == "rise")
    k = _index(t, t_rel)
    level = want * vdd
    try:
        t_out = crossing(t[k:], vo[k:], G.DELAY_AT * vdd, want == 1)
        delay = (t_out - t_rel) * 1e9 if t_out >= t_rel else None
    except MeasureError:
        delay = None
    end = abs(vo[-1] - level) <= G.SETTLED * vdd
    stand = max(abs(v - level) for v in vo[k:]) / vdd
    return dict(delay=delay, end=end, stand=stand)


def sequence(w, pt, vdd):
    """The figures of one run of a flip-flop's sequence, by the point's `measure` entry, and
    its `then` entry's after it: a list of two edges' figures, or a search step's two traces
    as `parts`."""
    (out, load), = pt["loads"].items()
    if abs(w[f"v({out.lower()})"][0] - vdd * pt["stored"]) > G.SETTLED * vdd:
        raise MeasureError(f"{out} starts at {w[f'v({out.lower()})'][0]:.4g} V: the operating "
                           f"point lost the stored {pt['stored']}")
    then = pt.get("then")
    # a run that stops once a part has failed (fail_when) holds the parts it ran; a whole
    # run may end a few attoseconds short, on the stop's own `time <` bound
    end = w["time"][-1]
    stopped = bool(pt.get("fail_when")) and end < pt["stop_ns"] * 1e-9 - 1e-15
    if then is None or (stopped and end < then["from_ns"] * 1e-9):
        one = _figures(w, pt["measure"], out, load, vdd, pt.get("leak_before"), pt.get("leak_after"))
        return dict(parts=[one], stopped=True) if stopped else one
    first = _figures(until(w, then["from_ns"]), pt["measure"], out, load, vdd,
                     pt.get("leak_before"), pt.get("leak_middle"))
    second = _figures(w, then["measure"], out, load, vdd, pt.get("leak_second"), pt.get("leak_after"))
    if pt["measure"][0] == "trace":
        return dict(parts=[first, second], **({"stopped": True} if stopped else {}))
    return [dict(first, start="dc"), dict(second, what=then["what"], start="use")]


def _figures(w, measure, out, load, vdd, leak_before, leak_after):
    kind, *args = measure
    if kind == "edge":
        pin, in_edge, out_edge, t0 = args
        return edge(w, pin, out, in_edge, out_edge, vdd, load, t0, leak_after, leak_before)
    if kind == "passive":
        pin, first, ta, tb = args
        return passive(w, pin, first, ta, tb, vdd)
    if kind == "trace":
        related, rel_edge, want = args
        return trace(w, related, rel_edge, out, want, vdd)
    raise MeasureError(f"no measure {kind}")
