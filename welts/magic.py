"""Magic Tcl writer and runner.

The writer turns a list of drawing steps into a Magic Tcl script. The runner runs
that script with `magic -dnull -noconsole` and fails where Magic would not: Magic
prints a Tcl error, skips the rest of the script (`quit` too) and still exits 0, so
the body is wrapped in `catch` with `exit 1`, stdin is /dev/null, the outputs are
deleted before the run and each must exist and be non-empty after it.
"""
import os
import pathlib
import subprocess

from welts import template as T

# Magic paint layers of the kit's technology file that WELTS cells draw.
LAYERS = (
    "nwell", "ndiff", "pdiff", "poly", "ndiffc", "pdiffc", "polycont",
    "nsubdiff", "psubdiff", "nsubdiffcont", "psubdiffcont", "metal1",
)
PORT_CLASS = {"input": "input", "output": "output", "inout": "bidirectional"}
PORT_USE = {"signal", "power", "ground"}


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    rc = pathlib.Path(root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise RuntimeError(f"no Magic set-up for ihp-sg13g2 at {rc}")
    return rc


def um(x):
    """A length on the grid, as Magic reads it under `units microns`."""
    if abs(x / T.GRID - round(x / T.GRID)) > 1e-6:
        raise ValueError(f"{x} um is off the {T.GRID} um grid")
    return f"{T.snap(x):.3f}um"


def box(x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {x0} {y0} {x1} {y1}")
    return f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def paint(layer, x0, y0, x1, y1):
    if layer not in LAYERS:
        raise ValueError(f"unknown layer {layer!r}")
    return [box(x0, y0, x1, y1), f"paint {layer}"]


def label(text, layer, x0, y0, x1, y1):
    if layer not in LAYERS:
        raise ValueError(f"unknown layer {layer!r}")
    return [box(x0, y0, x1, y1), f"label {text} FreeSans 0.1um 0 0 0 c {layer}"]


def port(index, text, layer, direction, use, x0, y0, x1, y1):
    """A labelled port: index is the LEF and netlist order."""
    if direction not in PORT_CLASS:
        raise ValueError(f"unknown port direction {direction!r}")
    if use not in PORT_USE:
        raise ValueError(f"unknown port use {use!r}")
    return label(text, layer, x0, y0, x1, y1) + [
        f"port make {index}",
        f"port {text} class {PORT_CLASS[direction]}",
        f"port {text} use {use}",
    ]


def script(cell, width, body, header):
    """The whole Tcl script for one cell: body is a list of lines from the functions above.

    The script writes CELL.mag, CELL.gds and CELL.raw.lef (for welts.views.lef to
    finish) into Magic's working folder.
    """
    lines = [f"# {header}"]
    lines += [
        "if {[catch {",
        "drc off",
        "random seed 1",  # the kit's magicrc seeds from the clock; fixed for repeatable GDS
        f"cellname rename (UNNAMED) {cell}",
        f"load {cell}",
        box(0, 0, width, T.ROW_HEIGHT),
        "property FIXED_BBOX [box values]",
    ]
    lines += body
    lines += [
        f"save {cell}.mag",
        f"gds write {cell}.gds",
        f"lef write {cell}.raw.lef -nomaster",
        "} msg]} {",
        '    puts stderr "welts.magic: $msg"',
        "    exit 1",
        "}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


class MagicError(RuntimeError):
    pass


def outputs(tcl):
    tcl = pathlib.Path(tcl)
    return [tcl.with_suffix(s) for s in (".mag", ".gds", ".raw.lef")]


def run(tcl, timeout=300):
    """Run one cell's script in its own folder; return the outputs, or raise."""
    tcl = pathlib.Path(tcl).resolve()
    if not tcl.is_file():
        raise MagicError(f"no script {tcl}")
    outs = outputs(tcl)
    for f in outs:
        f.unlink(missing_ok=True)
    log = tcl.with_suffix(".magic.log")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), tcl.name]
    with open(log, "w") as fh:
        try:
            proc = subprocess.run(cmd, cwd=tcl.parent, stdin=subprocess.DEVNULL,
                                  stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MagicError(f"{tcl.name}: Magic ran past {timeout} s; see {log}")
    if proc.returncode != 0:
        raise MagicError(f"{tcl.name}: Magic exited {proc.returncode}; see {log}")
    bad = [f.name for f in outs if not f.is_file() or f.stat().st_size == 0]
    if bad:
        raise MagicError(f"{tcl.name}: Magic wrote no {', '.join(bad)}; see {log}")
    return outs


def main(argv):
    if not argv:
        raise SystemExit("usage: python -m welts.magic build/cells/CELL.tcl ...")
    for path in argv:
        try:
            run(path)
        except MagicError as e:
            raise SystemExit(f"welts.magic: {e}")
        print(f"welts.magic: {path}: .mag, .gds, .raw.lef written")


if __name__ == "__main__":
    import sys
    main(sys.argv[1:])
