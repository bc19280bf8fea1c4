"""Yosys's cell count of a structural netlist of WELTS cells, and the row cells it leaves out."""
import argparse
import json
import pathlib
import shutil
import subprocess
import sys

from welts import cells

ROOT = pathlib.Path(__file__).resolve().parents[1]
TIMEOUT = 60


class StatError(ValueError):
    pass


def row_cells():
    """Built cells with logic pins, which a netlist instantiates; tap and fill come from the flow."""
    return [c["name"] for c in cells.CELLS if c["built"] and c["pins"]]


def parse_stat(text, top):
    """{cell type: count} of module top in the JSON of `stat -json`."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as e:
        raise StatError(f"not JSON: {e}")
    if not isinstance(report, dict) or not isinstance(report.get("modules"), dict):
        raise StatError("no modules in the report")
    module = report["modules"].get(f"\\{top}", report["modules"].get(top))
    if not isinstance(module, dict):
        raise StatError(f"no module {top} in the report")
    by_type = module.get("num_cells_by_type")
    total = module.get("num_cells")
    if not isinstance(by_type, dict) or not isinstance(total, int):
        raise StatError(f"no cell count of {top}")
    if not all(isinstance(n, int) and n > 0 for n in by_type.values()):
        raise StatError(f"a cell count of {top} is not a positive integer")
    if sum(by_type.values()) != total:
        raise StatError(f"{top}: cells by type add up to {sum(by_type.values())}, not {total}")
    return {name.lstrip("\\"): n for name, n in by_type.items()}


def problems(counts, needed):
    """Row cells absent from counts, and cells that are not WELTS cells (Yosys's own, $ names)."""
    known = set(cells.built())
    out = [f"{name} absent" for name in needed if name not in counts]
    out += [f"{name} is not a WELTS cell" for name in sorted(counts) if name not in known]
    return out


def stat(netlist, top, folder, libs=None):
    """Yosys reads the netlist with the cells' Verilog as -lib, flattens it and counts its cells."""
    if not shutil.which("yosys"):
        raise RuntimeError("yosys is not on PATH")
    netlist = pathlib.Path(netlist).resolve()
    if libs is None:
        libs = [ROOT / f"cells/{name}/{name}.v" for name in row_cells()]
    for f in [netlist, *libs]:
        if not pathlib.Path(f).is_file():
            raise RuntimeError(f"no {f}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "stat.json"
    out.unlink(missing_ok=True)

    script = "; ".join([
        "read_verilog -lib " + " ".join(str(pathlib.Path(f).resolve()) for f in libs),
        f"read_verilog {netlist}",
        f"hierarchy -check -top {top}",
        "flatten",
        "tee -q -o stat.json stat -json",
    ])
    try:
        r = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True,
                           text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"yosys ran over {TIMEOUT} s")
    if r.returncode != 0:
        raise RuntimeError(f"yosys exited {r.returncode}:\n{r.stdout}{r.stderr}")
    if not out.is_file():
        raise StatError(f"yosys wrote no {out}")
    return parse_stat(out.read_text(), top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m welts.yosys")
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", default=str(ROOT / "build/yosys"))
    args = parser.parse_args(argv)

    try:
        counts = stat(args.netlist, args.top, args.out)
    except (RuntimeError, ValueError) as e:
        print(f"yosys: {e}", file=sys.stderr)
        return 2
    for name in sorted(counts):
        print(f"{name} {counts[name]}")
    found = problems(counts, row_cells())
    for p in found:
        print(f"{args.top}: {p}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
