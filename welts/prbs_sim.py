"""Icarus runs of WE_PRBS_SER (benches/prbs_ser_tb.v) compared with welts.prbs."""
import argparse
import pathlib
import shutil
import subprocess
import sys

from welts import cells, prbs

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/prbs_ser_tb.v"
# two PRBS7 periods and two words
BITS = 2 * prbs.PERIOD + 8
TIMEOUT = 60


def sources(kind):
    """(top module, Verilog files) of a run: the behavioural RTL, or the netlist with its cells."""
    if kind == "rtl":
        return "prbs_ser", [ROOT / "rtl/prbs_ser.v"]
    if kind == "cells":
        # no -gspecify: the cells' logic at zero delay
        views = [ROOT / f"cells/{name}/{name}.v" for name in cells.built()]
        return "WE_PRBS_SER", [ROOT / "rtl/prbs_ser_cells.v", *views]
    raise ValueError(f"unknown run {kind!r}, not rtl or cells")


def tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def call(args, cwd):
    try:
        r = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{pathlib.Path(args[0]).name} ran over {TIMEOUT} s")
    if r.returncode != 0:
        raise RuntimeError(f"{pathlib.Path(args[0]).name} exited {r.returncode}:\n{r.stdout}{r.stderr}")
    return r.stdout


def run(kind, folder, bits=BITS):
    """Build and run one bench in folder and compare its capture with the model."""
    if bits < 1:
        raise ValueError(f"{bits} bits asked for, at least 1 is needed")
    top, files = sources(kind)
    for f in [BENCH, *files]:
        if not f.is_file():
            raise RuntimeError(f"no {f}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    capture = folder / "capture.txt"
    capture.unlink(missing_ok=True)

    cycles = prbs.LATENCY + bits
    call([tool("iverilog"), "-g2012", "-o", "bench.vvp", "-s", "prbs_ser_tb",
          f"-DDUT={top}", f"-Pprbs_ser_tb.CYCLES={cycles}", str(BENCH), *map(str, files)], folder)
    call([tool("vvp"), "-n", "bench.vvp", "+capture=capture.txt"], folder)
    return prbs.compare(prbs.read(capture), bits)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m welts.prbs_sim")
    parser.add_argument("kind", choices=("rtl", "cells"))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--out", default=None, help="run folder, build/prbs/KIND by default")
    args = parser.parse_args(argv)

    folder = args.out or ROOT / "build/prbs" / args.kind
    try:
        result = run(args.kind, folder, args.bits)
    except (RuntimeError, ValueError) as e:
        print(f"prbs_sim {args.kind}: {e}", file=sys.stderr)
        return 2
    print(f"{args.kind}: {prbs.report(result)}")
    return 1 if result["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
