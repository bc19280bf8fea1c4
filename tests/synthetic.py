"""Synthetic tables, linear in slew and load, in the shape of welts.char.run.tables()."""
from welts import cells
from welts.char import grid as G
from welts.char import logic as L


# Each table's value = k x (c + a x slew in ns + b x load in pF), so bilinear interpolation
# is exact and a test knows every figure by hand.

# A flip-flop's constraints (ns) = c + a x constrained slew + b x related slew, each
# kind and edge apart; a pulse width = c + a x slew.
FLOP_CONSTRAINTS = {("setup", "D", "CLK", "rise"): (0.10, 0.30, -0.10),
                    ("setup", "D", "CLK", "fall"): (0.12, 0.25, -0.15),
                    ("hold", "D", "CLK", "rise"): (-0.03, -0.20, 0.05),
                    ("hold", "D", "CLK", "fall"): (-0.01, -0.15, 0.10),
                    ("recovery", "RESET_B", "CLK", "rise"): (0.05, 0.20, -0.05),
                    ("removal", "RESET_B", "CLK", "rise"): (0.15, 0.10, 0.05)}
FLOP_PULSES = {("CLK", "rise"): (0.09, 1.50), ("CLK", "fall"): (0.16, 1.40),
               ("RESET_B", "fall"): (0.15, 1.45)}


def flop(name, linear, cap, leak, k=1.0):
    """A flip-flop's entry in the shape of welts.char.seq.tables(): the clock-to-Q arc with
    both edges, the clear with Q's fall only, each input's own energy (linear's energy
    figures at the lightest load), and the constraints above. leak: one figure for each of
    the 12 states of seq.plan's order (CLK, D, RESET_B slowest first, Q where it can be 1)."""
    cell = cells.cell(name)
    slews = list(G.SLEWS_NS)
    loads = list(G.loads(name))
    tab = {key: [[k * (c + a * s + b * l) for l in loads] for s in slews]
           for key, (c, a, b) in linear.items()}
    states = [dict(CLK=cv, D=dv, RESET_B=rv, Q=qv) for cv in (0, 1) for dv in (0, 1)
              for rv in (0, 1) for qv in ((0, 1) if rv else (0,))]
    if len(leak) != len(states):
        raise ValueError(f"{name}: {len(leak)} leakage figures for {len(states)} states")
    cs = list(G.CONSTRAINT_SLEWS_NS)
    return dict(
        name=name, cell=cell, slews=slews, loads=loads, constraint_slews=cs,
        arcs={("CLK", "Q"): tab,
              ("RESET_B", "Q"): {key: v for key, v in tab.items() if key[1] == "fall"}},
        caps={p: {e: k * v for e, v in cap.items()} for p in ("D", "CLK", "RESET_B")},
        energy={p: {e: [row[0] for row in tab[("energy", e)]] for e in ("rise", "fall")}
                for p in ("D", "CLK", "RESET_B")},
        leakage=[dict(state=s, leak=k * w, supply=k * w) for s, w in zip(states, leak)],
        constraints={key: [[k * (c + a * x + b * y) for y in cs] for x in cs]
                     for key, (c, a, b) in FLOP_CONSTRAINTS.items()},
        pulses={key: [k * (c + a * x) for x in cs] for key, (c, a) in FLOP_PULSES.items()})


def tables(name, linear, cap, leak, k=1.0):
    """One cell's entry: linear {(figure, edge): (c, a, b)} for every arc of its function,
    cap dict(rise, fall, mean) in pF for every input, leak in pW for each input state in
    binary order. A cell with no pins (the tap) has no arc and one state that draws nothing.
    A flip-flop's entry comes from flop(), with leak's first 12 figures.
    """
    cell = cells.cell(name)
    if cell.get("ff"):
        return flop(name, linear, cap, (list(leak) * 12)[:12], k)
    inputs = [p for p, d in cell["pins"] if d == "input"]
    states = L.states(inputs)
    if not cell["pins"]:
        leak = (0.0,)
    if len(leak) != len(states):
        raise ValueError(f"{name}: {len(leak)} leakage figures for {len(states)} states")
    slews = list(G.SLEWS_NS)
    loads = list(G.loads(name)) if L.arcs(cell) else []
    tab = {key: [[k * (c + a * s + b * l) for l in loads] for s in slews]
           for key, (c, a, b) in linear.items()}
    pairs = sorted({(x, y) for x, y, _, _, _ in L.arcs(cell)})
    return dict(name=name, cell=cell, slews=slews, loads=loads, arcs={p: tab for p in pairs},
                caps={p: {e: k * v for e, v in cap.items()} for p in inputs},
                leakage=[dict(state=s, leak=k * w, supply=k * w) for s, w in zip(states, leak)])


def value(linear, key, slew_ns, load_pf, k=1.0):
    """The figure that tables() writes at (slew, load)."""
    c, a, b = linear[key]
    return k * (c + a * slew_ns + b * load_pf)
