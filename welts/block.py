"""The routed block against its structural netlist: every cell kept, and its counts and floorplan."""
import argparse
import pathlib
import re
import sys

from welts import lef

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the clock tree's master (flow/platform/config.mk, CTS_BUF_LIST)
CLOCK_BUFFER = "WE_BUF_X8"
PHYSICAL = ("WE_TAP", "WE_FILL1", "WE_FILL2", "WE_FILL4")
KEYWORDS = ("module", "input", "output", "inout", "wire", "endmodule")
INSTANCE = re.compile(r"^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", re.S)


class BlockError(ValueError):
    pass


def instances(text):
    """{instance: master} of a flat gate-level Verilog module."""
    return {name: master for name, (master, _) in netlist(text).items()}


def netlist(text):
    """{instance: (master, {pin: net})} of a flat gate-level Verilog module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    if "module" not in text:
        raise BlockError("no module in the netlist")
    out = {}
    for stmt in text.split(";"):
        stmt = stmt.strip()
        if not stmt or stmt.split()[0] in KEYWORDS:
            continue
        m = INSTANCE.match(stmt)
        if not m:
            raise BlockError(f"not an instance: {stmt[:60]!r}")
        master, name = m.group(1), m.group(2).lstrip("\\")
        if name in out:
            raise BlockError(f"instance {name} twice")
        pins = {}
        for conn in m.group(3).split(","):
            c = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]*)\s*\)\s*", conn)
            if not c:
                raise BlockError(f"{name}: unreadable connection {conn.strip()!r}")
            pins[c.group(1)] = c.group(2).lstrip("\\")
        out[name] = (master, pins)
    if not out:
        raise BlockError("no instance in the netlist")
    return out


def clock_tree(final, added, clock="clk"):
    """Problems: an added buffer that is not in the tree from the clock port to the flops'
    CLK pins."""
    tree = {clock}
    todo = [clock]
    while todo:
        net = todo.pop()
        for name in added:
            pins = final[name][1]
            if pins.get("A") == net and pins.get("X") and pins["X"] not in tree:
                tree.add(pins["X"])
                todo.append(pins["X"])
    out = []
    for name in sorted(added):
        pins = final[name][1]
        if pins.get("A") not in tree:
            out.append(f"{name} (WE_BUF_X8) is not fed from {clock}")
            continue
        # clock tree synthesis balances a branch with a dummy load, its X left open
        if not pins.get("X"):
            continue
        loads = [(n, p) for n, (_, ps) in final.items() for p, net in ps.items()
                 if net == pins.get("X") and n != name]
        if not loads or any(p != "CLK" and not (n in added and p == "A") for n, p in loads):
            out.append(f"{name} (WE_BUF_X8) drives more than clock pins")
    return out


def kept(structural, final, final_netlist=None):
    """Problems: an instance of the structural netlist lost or changed, or an added cell
    that is not a clock buffer (in the clock tree, when the final netlist's pins are given)."""
    out = []
    for name, master in sorted(structural.items()):
        if name not in final:
            out.append(f"{name} ({master}) is missing")
        elif final[name] != master:
            out.append(f"{name} is {final[name]}, not {master}")
    for name, master in sorted(final.items()):
        if name not in structural and master != CLOCK_BUFFER:
            out.append(f"{name} ({master}) was added")
    if final_netlist is not None:
        added = [n for n, m in final.items() if n not in structural and m == CLOCK_BUFFER]
        out += clock_tree(final_netlist, added)
    return out


def components(text):
    """({master: count}, core rows as (x, y, sites), site width, DEF units per um) of a DEF."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    head = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not units or not head:
        raise BlockError("no UNITS or COMPONENTS section in the DEF")
    counts = {}
    n = 0
    for line in head.group(2).splitlines():
        line = line.strip()
        if not line:
            continue
        m = re.match(r"^- (\S+) (\S+) .*;$", line)
        if not m:
            raise BlockError(f"unreadable component: {line[:60]!r}")
        counts[m.group(2)] = counts.get(m.group(2), 0) + 1
        n += 1
    if n != int(head.group(1)):
        raise BlockError(f"COMPONENTS says {head.group(1)}, {n} read")
    rows = [(int(x), int(y), int(k), int(step)) for x, y, k, step in re.findall(
        r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    if not rows or len({r[3] for r in rows}) != 1:
        raise BlockError("no rows, or rows of unequal sites, in the DEF")
    return counts, rows, rows[0][3], int(units.group(1))


def missing_physical(counts):
    return [f"no {name} placed" for name in PHYSICAL if counts.get(name, 0) < 1]


def floorplan(counts, rows, site, dbu, sizes):
    """Core width, height and area (um, um2), and the cells' area and utilisation, fill
    left out, with sizes {master: (w, h)} from the cells' LEF."""
    unknown = sorted(set(counts) - set(sizes))
    if unknown:
        raise BlockError(f"no LEF size of {', '.join(unknown)}")
    xs = {r[0] for r in rows}
    ys = sorted(r[1] for r in rows)
    if len(xs) != 1 or len({r[2] for r in rows}) != 1:
        raise BlockError("rows do not line up")
    heights = {b - a for a, b in zip(ys, ys[1:])}
    if len(heights) > 1:
        raise BlockError("rows are not evenly spaced")
    row_h = heights.pop() / dbu if heights else sizes[PHYSICAL[0]][1]
    width = rows[0][2] * site / dbu
    height = len(rows) * row_h
    cells_area = sum(n * sizes[m][0] * sizes[m][1] for m, n in counts.items()
                     if not m.startswith("WE_FILL"))
    return dict(core_w=width, core_h=height, core_um2=width * height,
                cells_um2=cells_area, utilisation=cells_area / (width * height))


def sizes(masters, pattern):
    out = {}
    for m in masters:
        path = pathlib.Path(pattern.format(cell=m))
        if not path.exists():
            raise BlockError(f"no LEF {path}")
        out[m] = lef.macro_size(path.read_text(), m)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m welts.block")
    ap.add_argument("structural")
    ap.add_argument("final_verilog")
    ap.add_argument("final_def")
    ap.add_argument("--lef", default=str(ROOT / "build/cells/{cell}.lef"))
    a = ap.parse_args(argv)
    try:
        final = netlist(pathlib.Path(a.final_verilog).read_text())
        problems = kept(instances(pathlib.Path(a.structural).read_text()),
                        {n: m for n, (m, _) in final.items()}, final)
        counts, rows, site, dbu = components(pathlib.Path(a.final_def).read_text())
        problems += missing_physical(counts)
        plan = floorplan(counts, rows, site, dbu, sizes(counts, a.lef))
    except (OSError, BlockError, lef.LefError) as e:
        print(f"welts.block: {e}", file=sys.stderr)
        return 2
    for m in sorted(counts):
        print(f"{m:12s} {counts[m]:4d}")
    print(f"{'total':12s} {sum(counts.values()):4d}")
    print(f"core {plan['core_w']:.2f} x {plan['core_h']:.2f} um ({plan['core_um2']:.1f} um2), "
          f"cells {plan['cells_um2']:.1f} um2 without fill, utilisation {100 * plan['utilisation']:.1f} %")
    for p in problems:
        print(f"welts.block: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
