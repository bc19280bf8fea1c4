"""Liberty functions of the cell table, and the arcs that follow from them."""
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        name, const, op = m.groups()
        if op is not None and op not in "!&^|()":
            raise FunctionError(f"{text!r}: {op!r} is not Liberty logic")
        out.append(name or const or op)
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    if not out:
        raise FunctionError("an empty function")
    return out


def parse(text, pins):
    """A function of a dict {pin: 0 or 1}, from Liberty text over `pins`.

    The syntax is ! (not), & (and), ^ (xor), | (or), parentheses, 0 and 1, with & binding
    tighter than ^ and ^ tighter than |. Anything else is refused, so a garbled function
    fails here and not in a table.
    """
    toks = _tokens(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take(want=None):
        t = peek()
        if t is None or (want is not None and t != want):
            raise FunctionError(f"{text!r}: expected {want or 'more'}, found {t or 'the end'}")
        pos[0] += 1
        return t

    def binary(op, lower, combine):
        def rule():
            f = lower()
            while peek() == op:
                take()
                g = lower()
                f = (lambda a, b: lambda v: combine(a(v), b(v)))(f, g)
            return f
        return rule

    def unary():
        t = take()
        if t == "!":
            f = unary()
            return lambda v: 1 - f(v)
        if t == "(":
            f = either()
            take(")")
            return f
        if t in ("0", "1"):
            return lambda v, k=int(t): k
        if t in pins:
            return lambda v, p=t: v[p]
        raise FunctionError(f"{text!r}: {t!r} is not a pin of {', '.join(pins)}")

    both = binary("&", unary, lambda a, b: a & b)
    exclusive = binary("^", both, lambda a, b: a ^ b)
    either = binary("|", exclusive, lambda a, b: a | b)
    f = either()
    if peek() is not None:
        raise FunctionError(f"{text!r}: {peek()!r} after the end of the expression")
    return f


def states(pins):
    """Every assignment of 0 and 1 to `pins`, in binary order (the first pin slowest)."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    """Liberty's `when` text of a state: "A&!B"."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def arcs(cell):
    """Every (input, output, side, input_edge, output_edge) that switches the output.

    side is the state of the other inputs; edges are "rise" or "fall". An input that
    moves the output under a side state is an arc for that state; the Liberty keeps, at
    each point, the slowest side state (architecture section 5).
    """
    inputs = [p for p, d in cell["pins"] if d == "input"]
    out = []
    for y, text in (cell["logic"] or {}).items():
        f = parse(text, inputs)
        for a in inputs:
            others = [p for p in inputs if p != a]
            for side in states(others):
                lo, hi = f({**side, a: 0}), f({**side, a: 1})
                if lo == hi:
                    continue
                for edge, after in (("rise", hi), ("fall", lo)):
                    out.append((a, y, side, edge, "rise" if after else "fall"))
    return out


def sense(cell, a, y):
    """Liberty's timing_sense of input a to output y."""
    ups = {(e, o) for i, z, _, e, o in arcs(cell) if (i, z) == (a, y)}
    if not ups:
        raise FunctionError(f"{cell['name']}: {a} does not move {y}")
    if all(e == o for e, o in ups):
        return "positive_unate"
    if all(e != o for e, o in ups):
        return "negative_unate"
    return "non_unate"


def worst(candidates):
    """At one grid point, the largest delay, slew and energy over the candidates.

    Candidates are the side states and input edges that give one output edge. Each figure is
    taken apart: the slew of the slowest state would jump where two states' delays cross, and
    a table cannot be interpolated across a jump.
    """
    if not candidates:
        raise ValueError("no side state to choose from")
    return {k: max(c[k] for c in candidates) for k in ("delay", "slew", "energy")}
