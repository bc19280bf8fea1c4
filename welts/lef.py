"""LEF reader: the one-macro LEF of a WELTS cell, and a macro's SIZE in a library LEF."""
import re


class LefError(ValueError):
    pass


def _statements(text):
    """Split LEF text into statements: lists of tokens ending at ';', or END lines."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        toks = line.split()
        if toks[0] == "END" or toks[0] in ("MACRO", "PIN", "PORT", "OBS"):
            if toks[-1] == ";":
                raise LefError(f"line {n}: {line!r} ends with ';'")
            out.append((n, toks))
            continue
        if toks[-1] != ";":
            raise LefError(f"line {n}: statement without ';': {line!r}")
        out.append((n, toks[:-1]))
    return out


def _rect(n, toks):
    if len(toks) != 5:
        raise LefError(f"line {n}: RECT needs four numbers: {' '.join(toks)}")
    try:
        return tuple(float(t) for t in toks[1:])
    except ValueError:
        raise LefError(f"line {n}: RECT with a word for a number: {' '.join(toks)}")


def _shapes(stmts, i, end):
    """Read LAYER / RECT statements up to `end`; return ([(layer, rects)], next index)."""
    layers = []
    while i < len(stmts):
        n, toks = stmts[i]
        if toks == end:
            return layers, i + 1
        if toks[0] == "LAYER" and len(toks) == 2:
            layers.append((toks[1], []))
        elif toks[0] == "RECT":
            if not layers:
                raise LefError(f"line {n}: RECT before any LAYER")
            layers[-1][1].append(_rect(n, toks))
        else:
            raise LefError(f"line {n}: unexpected {' '.join(toks)!r} in a port or OBS")
        i += 1
    raise LefError(f"file ends before {' '.join(end)}")


def parse(text):
    """The macro of Magic's LEF: dict(name, size, pins={name: [(layer, rects)]}, antenna, obs)."""
    stmts = _statements(text)
    macros = [k for k, (_, t) in enumerate(stmts) if t[0] == "MACRO"]
    if len(macros) != 1:
        raise LefError(f"{len(macros)} MACRO statements, not one")
    if not stmts or stmts[-1][1] != ["END", "LIBRARY"]:
        raise LefError("no END LIBRARY: the file is truncated")
    i = macros[0]
    n, toks = stmts[i]
    if len(toks) != 2:
        raise LefError(f"line {n}: MACRO needs one name")
    m = dict(name=toks[1], size=None, pins={}, antenna={}, obs=[])
    i += 1
    while i < len(stmts):
        n, toks = stmts[i]
        key = toks[0]
        if toks == ["END", m["name"]]:
            break
        if key == "SIZE":
            if len(toks) != 4 or toks[2] != "BY":
                raise LefError(f"line {n}: SIZE w BY h, not {' '.join(toks)}")
            try:
                m["size"] = (float(toks[1]), float(toks[3]))
            except ValueError:
                raise LefError(f"line {n}: SIZE with a word for a number")
            i += 1
        elif key in ("CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "SITE"):
            i += 1          # rewritten from the template
        elif key == "PIN":
            i = _pin(stmts, i, m)
        elif key == "OBS":
            m["obs"], i = _shapes(stmts, i + 1, ["END"])
        else:
            raise LefError(f"line {n}: unexpected {' '.join(toks)!r} in MACRO")
    else:
        raise LefError(f"MACRO {m['name']} has no END {m['name']}")
    if m["size"] is None:
        raise LefError(f"MACRO {m['name']} has no SIZE")
    return m


def _pin(stmts, i, m):
    n, toks = stmts[i]
    if len(toks) != 2:
        raise LefError(f"line {n}: PIN needs one name")
    name = toks[1]
    if name in m["pins"]:
        raise LefError(f"line {n}: pin {name} twice")
    ports = []
    i += 1
    while i < len(stmts):
        n, toks = stmts[i]
        if toks == ["END", name]:
            if not ports:
                raise LefError(f"pin {name} has no PORT")
            m["pins"][name] = ports
            return i + 1
        if toks[0] == "PORT":
            shapes, i = _shapes(stmts, i + 1, ["END"])
            if not any(r for _, r in shapes):
                raise LefError(f"line {n}: pin {name} has an empty PORT")
            ports.extend(shapes)
            continue
        if toks[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            m["antenna"].setdefault(name, []).append(" ".join(toks))
        elif toks[0] not in ("DIRECTION", "USE", "SHAPE"):
            raise LefError(f"line {n}: unexpected {' '.join(toks)!r} in PIN {name}")
        i += 1
    raise LefError(f"file ends inside PIN {name}")


def macro_size(text, macro):
    """SIZE (w, h) of one macro in a LEF of many (the kit's); parse() reads one-macro files.

    The search stays between MACRO and END of that macro, so a macro with no SIZE
    cannot borrow the next one's.
    """
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$",
                  text, re.S | re.M)
    s = m and re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", m.group(1), re.M)
    if not s:
        raise LefError(f"no SIZE for {macro}")
    return float(s.group(1)), float(s.group(2))
