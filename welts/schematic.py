"""The routed block's schematic for LVS: its final Verilog netlist written as SPICE over the cells' CDL."""
import argparse
import pathlib
import re
import sys

from welts import block
from welts import cells

ROOT = pathlib.Path(__file__).resolve().parents[1]
CDL = "cells/{cell}/{cell}.cdl"
SUPPLIES = [name for name, _, _ in cells.SUPPLIES]
HEADER = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;")


class SchematicError(ValueError):
    pass


def subckt(text, cell):
    """(ports, {port: direction letter}, the .SUBCKT ... .ENDS lines) of one CDL subcircuit."""
    lines = text.splitlines()
    start = [n for n, l in enumerate(lines)
             if l.split()[:2] and l.split()[0].upper() == ".SUBCKT" and l.split()[1] == cell]
    if len(start) != 1:
        raise SchematicError(f"{len(start)} .SUBCKT {cell} in its CDL, not 1")
    end = next((n for n in range(start[0], len(lines)) if lines[n].split()[:1] == [".ENDS"]), None)
    if end is None:
        raise SchematicError(f".SUBCKT {cell} has no .ENDS")
    body = lines[start[0]:end + 1]
    ports = body[0].split()[2:]
    info = {}
    for line in body:
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                pin, _, way = item.partition(":")
                info[pin] = way
    if set(info) != set(ports):
        raise SchematicError(f"{cell}: .PININFO names {sorted(info)}, the ports are {ports}")
    return ports, info, body


def module(text):
    """(name, ports) of the netlist's module header."""
    m = HEADER.search(re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S))
    if not m:
        raise SchematicError("no module header in the netlist")
    ports = [p.strip() for p in m.group(2).split(",")]
    if not all(re.fullmatch(r"\w+", p) for p in ports):
        raise SchematicError(f"unreadable ports {m.group(2).strip()!r}")
    return m.group(1), ports


def write(verilog, cdl=CDL, root=ROOT):
    """SPICE text of the Verilog netlist: one subcircuit a cell used, then the block with
    its ports and VDD, VSS. An output pin left out or empty gets a net of its own."""
    top, ports = module(verilog)
    try:
        insts = block.netlist(verilog)
    except block.BlockError as e:
        raise SchematicError(str(e))
    for s in SUPPLIES:
        if s in ports:
            raise SchematicError(f"{s} is a signal port of {top}")

    masters = {}
    for master in sorted({m for m, _ in insts.values()}):
        try:
            cells.cell(master)
        except KeyError:
            raise SchematicError(f"{master} is not a WELTS cell")
        path = pathlib.Path(root, cdl.format(cell=master))
        if not path.is_file():
            raise SchematicError(f"no CDL {path} for {master}")
        masters[master] = subckt(path.read_text(), master)

    nets = {n for _, pins in insts.values() for n in pins.values() if n}
    lines = [f"* {top}: written by welts.schematic from its final Verilog netlist", ""]
    for master, (_, _, body) in masters.items():
        lines += [f"* {cdl.format(cell=master)}", *body, ""]
    lines.append(f".SUBCKT {top} {' '.join(ports + SUPPLIES)}")
    for name, (master, pins) in insts.items():
        order, info, _ = masters[master]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise SchematicError(f"{name}: {master} has no pin {', '.join(unknown)}")
        row = []
        for pin in order:
            if pin in SUPPLIES:
                row.append(pin)
            elif pins.get(pin):
                row.append(pins[pin])
            elif info[pin] == "O":
                open_net = f"{name}_{pin}_open"
                if open_net in nets or open_net in ports:
                    raise SchematicError(f"{name}: net {open_net} is taken")
                row.append(open_net)
            else:
                raise SchematicError(f"{name}: input {pin} of {master} is not connected")
        lines.append(f"X{name} {' '.join(row)} {master}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m welts.schematic")
    ap.add_argument("verilog")
    ap.add_argument("spice")
    ap.add_argument("--cdl", default=CDL, help="CDL path of a cell, from the project's root")
    a = ap.parse_args(argv)
    try:
        text = write(pathlib.Path(a.verilog).read_text(), a.cdl)
    except (OSError, SchematicError) as e:
        print(f"welts.schematic: {e}", file=sys.stderr)
        return 2
    pathlib.Path(a.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
