"""Icarus runs of WE_PRBS_SER (benches/prbs_ser_tb.v) compared with welts.prbs."""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

from welts import cells, prbs
from welts import sdf as S
from welts.char import models

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/prbs_ser_tb.v"
BUILD = ROOT / "build"
NETLIST = BUILD / "block/6_final.v"
SDC = ROOT / "flow/prbs_ser/constraint.sdc"
# two PRBS7 periods and two words
BITS = 2 * prbs.PERIOD + 8
TIMEOUT = 60

# gate-level run
FAST = 4
PROBE = "sh0_reg"
PROBE_LIMIT_PS = 1.0
PROBE_LINE = re.compile(r"^prbs_ser_tb: probe (\S+) (-?\d+\.\d+)$")


class ProbeError(ValueError):
    pass


def sources(kind):
    """(top module, Verilog files) of a run: the behavioural RTL, the structural netlist with
    its cells, or the routed netlist with the built cells."""
    if kind == "rtl":
        return "prbs_ser", [ROOT / "rtl/prbs_ser.v"]
    if kind == "cells":
        # no -gspecify: the cells' logic at zero delay
        views = [ROOT / f"cells/{name}/{name}.v" for name in cells.built()]
        return "WE_PRBS_SER", [ROOT / "rtl/prbs_ser_cells.v", *views]
    if kind == "gate":
        views = [BUILD / f"cells/{name}.v" for name in cells.built()]
        return "WE_PRBS_SER", [NETLIST, *views]
    raise ValueError(f"unknown run {kind!r}, not rtl, cells or gate")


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
    return r.stdout + r.stderr


def simulate(kind, folder, bits=BITS, period_ns=None, sdf=None, probe=None):
    """Build and run one bench in folder: its comparison with the model, and vvp's output."""
    if bits < 1:
        raise ValueError(f"{bits} bits asked for, at least 1 is needed")
    top, files = sources(kind)
    for f in [BENCH, *files] + ([sdf] if sdf else []):
        if not pathlib.Path(f).is_file():
            raise RuntimeError(f"no {f}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    capture = folder / "capture.txt"
    capture.unlink(missing_ok=True)

    cycles = prbs.LATENCY + bits
    flags = [f"-DDUT={top}", f"-Pprbs_ser_tb.CYCLES={cycles}"]
    if period_ns is not None:
        flags.append(f"-Pprbs_ser_tb.PERIOD={period_ns:.6g}")
    if sdf:
        # Icarus refuses OpenSTA's INTERCONNECT entries without -ginterconnect
        flags += ["-gspecify", "-ginterconnect", f'-DSDF="{pathlib.Path(sdf).resolve()}"']
    if probe:
        flags.append(f"-DPROBE={probe}")
    # The bench goes first: its `timescale carries over to the routed netlist, which has none.
    call([tool("iverilog"), "-g2012", *flags, "-o", "bench.vvp", "-s", "prbs_ser_tb",
          str(BENCH), *map(str, files)], folder)
    out = call([tool("vvp"), "-n", "bench.vvp", "+capture=capture.txt"], folder)
    return prbs.compare(prbs.read(capture), bits), out


def run(kind, folder, bits=BITS):
    """Build and run one bench in folder at the bench's period and compare its capture with the model."""
    return simulate(kind, folder, bits)[0]


def target_period_ns(sdc=SDC):
    """The clock period of the block's SDC."""
    sdc = pathlib.Path(sdc)
    if not sdc.is_file():
        raise RuntimeError(f"no {sdc}")
    text = sdc.read_text()
    clocks = re.findall(r"^\s*create_clock\b.*?-period\s+(\S+)", text, re.M)
    if len(clocks) != 1:
        raise ValueError(f"{sdc}: {len(clocks)} create_clock periods, 1 expected")
    # the period may come from the default of clk_period, which welts.sta overrides
    if clocks[0] == "$clk_period":
        clocks = re.findall(r"^\s*set clk_period\s+(\S+)\s*$", text, re.M)
        if len(clocks) != 1:
            raise ValueError(f"{sdc}: {len(clocks)} values of clk_period, 1 expected")
    try:
        return float(clocks[0])
    except ValueError:
        raise ValueError(f"{sdc}: period {clocks[0]!r} is not a number")


def probed(output):
    """{"rise": [ns], "fall": [ns]} of the probed flop's CLK->Q in a bench's output."""
    delays = dict(rise=[], fall=[])
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("prbs_ser_tb: probe"):
            continue
        m = PROBE_LINE.match(line)
        if not m or m[1] not in ("0", "1"):
            raise ProbeError(f"probe line not 'probe Q DELAY' with Q 0 or 1: {line!r}")
        delays["rise" if m[1] == "1" else "fall"].append(float(m[2]))
    for edge, values in delays.items():
        if not values:
            raise ProbeError(f"no {edge} of the probed Q")
    return delays


def probe_check(delays, sdf_delays, limit_ps=PROBE_LIMIT_PS):
    """The measured CLK->Q farthest from the SDF's (rise, fall), and whether it is within limit_ps."""
    worst = None
    for edge, want in zip(("rise", "fall"), sdf_delays):
        if not delays.get(edge):
            raise ProbeError(f"no {edge} of the probed Q")
        for got in delays[edge]:
            # rounded, so that a delay of exactly the limit is not lost to binary fractions
            diff_ps = round((got - want) * 1000, 6)
            if worst is None or abs(diff_ps) > abs(worst["diff_ps"]):
                worst = dict(edge=edge, ns=got, sdf_ns=want, diff_ps=diff_ps)
    return dict(worst, ok=abs(worst["diff_ps"]) <= limit_ps)


def verdict(target, fast, probe, messages):
    """The gate-level run's failures from its two comparisons, its probe and the SDF messages."""
    failures = []
    if target["errors"]:
        failures.append(f"{target['sout_errors']} sout and {target['frame_errors']} frame "
                        f"mismatches at the target rate")
    if not fast["errors"]:
        failures.append(f"no mismatch at {FAST} x the target rate: the SDF's delays were not applied")
    if not probe["ok"]:
        failures.append(f"probed CLK->Q {probe['edge']} {probe['ns']:.6f} ns is {probe['diff_ps']:+.3f} ps "
                        f"from the SDF's {probe['sdf_ns']:.3f} ns, over {PROBE_LIMIT_PS:g} ps")
    failures += [f"Icarus: {line}" for line in messages]
    return failures


def typ_corner():
    names = [c["name"] for c in models.corners() if c["name"].startswith("typ_")]
    if len(names) != 1:
        raise RuntimeError(f"{len(names)} typical corners in the limits file, 1 expected")
    return names[0]


def gate(folder, bits=BITS):
    """The routed netlist with OpenSTA's SDF at typ: at the target rate, at FAST x it, and a probe."""
    if bits < 2 * prbs.PERIOD:
        raise ValueError(f"{bits} bits asked for, the gate-level run needs two PRBS7 periods")
    folder = pathlib.Path(folder)
    corner = typ_corner()
    sdf = S.write(NETLIST, BUILD / f"lib/welts_{corner}.lib", SDC,
                  BUILD / f"block/6_final_{corner}.spef", folder / f"WE_PRBS_SER_{corner}.sdf")
    period = target_period_ns()
    sdf_delays = S.iopath(sdf.read_text(), PROBE, "CLK", "Q")

    target, out = simulate("gate", folder / "target", bits, period, sdf, PROBE)
    fast, fast_out = simulate("gate", folder / "fast", bits, period / FAST, sdf)
    delays = probed(out)
    probe = dict(probe_check(delays, sdf_delays), rises=len(delays["rise"]), falls=len(delays["fall"]))
    allowed, other = S.messages(out, sdf, shown=sdf.resolve())
    other += S.messages(fast_out, sdf, shown=sdf.resolve())[1]
    return dict(corner=corner, sdf=sdf, period=period, target=target, fast=fast,
                probe=probe, sdf_delays=sdf_delays, allowed=allowed,
                failures=verdict(target, fast, probe, other))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m welts.prbs_sim")
    parser.add_argument("kind", choices=("rtl", "cells", "gate"))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--out", default=None, help="run folder, build/prbs/KIND by default")
    args = parser.parse_args(argv)

    folder = args.out or BUILD / "prbs" / args.kind
    try:
        if args.kind == "gate":
            r = gate(folder, args.bits)
        else:
            result = run(args.kind, folder, args.bits)
    except (RuntimeError, ValueError) as e:
        print(f"prbs_sim {args.kind}: {e}", file=sys.stderr)
        return 2
    if args.kind != "gate":
        print(f"{args.kind}: {prbs.report(result)}")
        if result["errors"]:
            print(f"{args.kind} FAIL: {result['errors']} mismatches with welts.prbs", file=sys.stderr)
        return 1 if result["errors"] else 0

    p = r["probe"]
    print(f"gate: {r['sdf']} from OpenSTA at {r['corner']}")
    print(f"gate 1 x, {r['period'] * 1000:.0f} ps: {prbs.report(r['target'])}")
    print(f"gate {FAST} x, {r['period'] / FAST * 1000:.0f} ps: {prbs.report(r['fast'])} (must miscompare)")
    print(f"gate probe {PROBE} CLK->Q: SDF rise {r['sdf_delays'][0]:.3f} ns, fall {r['sdf_delays'][1]:.3f} ns;"
          f" {p['rises']} rises and {p['falls']} falls measured, the farthest {p['edge']} {p['ns']:.6f} ns,"
          f" {p['diff_ps']:+.3f} ps (limit {PROBE_LIMIT_PS:g} ps)")
    print(f"gate SDF messages allowed a run: {r['allowed']['header']} on the VOLTAGE and TEMPERATURE"
          f" lines, {r['allowed']['timingcheck']} TIMINGCHECK")
    print("gate: Icarus does not check setup and hold; the SDF's TIMINGCHECK entries are not applied")
    for failure in r["failures"]:
        print(f"gate FAIL: {failure}", file=sys.stderr)
    return 1 if r["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
