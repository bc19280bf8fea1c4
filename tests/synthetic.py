"""Synthetic tables in the shape of welts.char.run.tables(), for tests that write Liberty.

Each table is linear in slew and load, value = k x (c + a x slew in ns + b x load in pF),
so bilinear interpolation gives it exactly and a test knows every figure by hand.
"""
from welts import cells
from welts.char import grid as G
from welts.char import logic as L


def tables(name, linear, cap, leak, k=1.0):
    """One cell's entry: linear {(figure, edge): (c, a, b)} for every arc of its function,
    cap dict(rise, fall, mean) in pF for every input, leak in pW for each input state in
    binary order. A cell with no pins (the tap) has no arc and one state that draws nothing.
    """
    cell = cells.cell(name)
    inputs = [p for p, d in cell["pins"] if d == "input"]
    states = L.states(inputs)
    if not cell["pins"]:
        leak = (0.0,)
    if len(leak) != len(states):
        raise ValueError(f"{name}: {len(leak)} leakage figures for {len(states)} states")
    slews = list(G.SLEWS_NS)
    loads = list(G.loads(cell["drive"])) if cell["logic"] else []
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
