"""Step study of the rate bench: each setting against a fine reference, at each corner."""
import argparse
import concurrent.futures
import csv
import json
import math
import os
import pathlib
import subprocess
import sys
import time

from welts import prbs
from welts import rate
from welts.char import models
from welts.char import spice

ROOT = rate.ROOT
# signoff's run folders of the bench, with header.spice and cells.spice of each corner
RUNS = "build/signoff/prbs/spec/rate"
OUT = "build/rate_study"
REFERENCE = dict(tmax_ps=1, method="gear", reltol=1e-4)
SETTINGS = ([dict(tmax_ps=2, method="gear", reltol=1e-4)]
            + [dict(tmax_ps=t, method=m, reltol=1e-3) for m in ("gear", "trap") for t in (10, 15, 20, 25)]
            + [dict(tmax_ps=10, method="gear", reltol=r) for r in (2e-3, 5e-3)])
# Every crossing of sout and frame within 1 ps of the reference's; or, where that is out of
# reach, no further off than with the step that release 0.1 was signed off with.
TOLERANCE_PS = 1.0
RELEASE_STEP = dict(tmax_ps=10, method="gear", reltol=1e-3)
LOG = "rate.log"
USAGE = "run.json"
COLUMNS = ("corner", "setting", "bits", "bits_differ", "shift_ps", "setup_ps", "hold_ps",
           "wall_s", "core_s")


class StudyError(ValueError):
    pass


def name(setting):
    return f"tmax{setting['tmax_ps']:g}_{setting['method']}_reltol{setting['reltol']:g}"


def parse_setting(text):
    """A setting from 'tmax_ps=25,method=trap,reltol=2e-3'; what it leaves out is rate's."""
    setting = dict(tmax_ps=rate.TMAX_PS, method=rate.METHOD, reltol=rate.RELTOL)
    for item in text.split(","):
        key, _, value = item.partition("=")
        if key not in setting or not value:
            raise StudyError(f"not a setting: {item!r} (tmax_ps, method, reltol)")
        setting[key] = value if key == "method" else float(value)
    return setting


# run

def run(setting, corner, source, folder, bits, again=False):
    """welts.rate at one setting into `folder`; {wall_s, core_s}, kept in run.json."""
    folder = pathlib.Path(folder)
    usage_file = folder / USAGE
    if usage_file.is_file() and not again:
        return json.loads(usage_file.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    usage_file.unlink(missing_ok=True)
    command = [sys.executable, "-m", "welts.rate", "--corner", corner,
               "--header", str(pathlib.Path(source, "header.spice").resolve()),
               "--netlist", str(pathlib.Path(source, "cells.spice").resolve()),
               "--dir", str(folder.resolve()), "--tmax-ps", f"{setting['tmax_ps']:g}",
               "--method", setting["method"], "--reltol", f"{setting['reltol']:g}"]
    if bits:
        command += ["--bits", str(bits)]
    start = time.monotonic()
    with open(folder / LOG, "w") as log:
        child = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL)
        # wait4 for the CPU time of welts.rate and its ngspice
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    if child.returncode:
        raise StudyError(f"{folder}: welts.rate exit {child.returncode} ({folder / LOG})")
    out = dict(wall_s=time.monotonic() - start, core_s=usage.ru_utime + usage.ru_stime)
    usage_file.write_text(json.dumps(out) + "\n")
    return out


# measure

def measure(folder, vdd):
    """Bits, sample instants, crossings and margins of a finished run."""
    folder = pathlib.Path(folder)
    cycles = len(prbs.read(folder / rate.CAPTURE))
    waves = spice.read_wrdata(folder / rate.WAVES, ["v(clk)", "v(rst_n)", *rate.OUTPUTS])
    bits, _ = rate.capture(waves, vdd, cycles)
    at, _ = rate.samples(waves, vdd, cycles)
    moves = rate.transitions(waves, vdd, at)
    return dict(bits=bits, at=at, moves=moves, margins=rate.margins(at, moves))


def agreement(reference, other):
    """(bits that differ, largest crossing shift in s) against the reference; the shift is
    infinite where a cycle holds another number of crossings."""
    if len(reference["bits"]) != len(other["bits"]):
        raise StudyError(f"{len(other['bits'])} cycles against the reference's {len(reference['bits'])}")
    differ = sum(a != b for r, o in zip(reference["bits"], other["bits"]) for a, b in zip(r, o))
    shift = 0.0
    for n in rate.OUTPUTS:
        for r, o in zip(reference["moves"][n], other["moves"][n]):
            if len(r) != len(o):
                return differ, math.inf
            shift = max([shift] + [abs(a - b) for a, b in zip(r, o)])
    return differ, shift


def row(corner, setting, usage, result, reference):
    differ, shift = agreement(reference, result)
    setup, hold = result["margins"]
    return dict(corner=corner, setting=name(setting), bits=len(result["bits"]) - prbs.LATENCY,
                bits_differ=differ, shift_ps=round(shift * 1e12, 2),
                setup_ps=round(setup[0] * 1e12, 1), hold_ps=round(hold[0] * 1e12, 1),
                wall_s=round(usage["wall_s"]), core_s=round(usage["core_s"]))


def verdict(rows, tolerance_ps=TOLERANCE_PS):
    """{setting: verdict} over the corners: every bit equal and every crossing within
    tolerance_ps ("1 ps"), or no further off than the release step at each corner ("release")."""
    release = {r["corner"]: r["shift_ps"] for r in rows if r["setting"] == name(RELEASE_STEP)}
    out = {}
    for r in rows:
        was = out.get(r["setting"], "1 ps")
        if r["bits_differ"]:
            was = "no"
        elif r["shift_ps"] > tolerance_ps and was != "no":
            was = "release" if r["corner"] in release and r["shift_ps"] <= release[r["corner"]] else "no"
        out[r["setting"]] = was
    return out


def short(corner):
    return corner.split("_")[0]


def table(rows, settings, corners):
    """One row a setting: bits differing, largest shift and core-s (wall) at each corner."""
    by = {(r["corner"], r["setting"]): r for r in rows}
    verdicts = verdict(rows)
    head = (["tmax (ps)", "method", "reltol", "bits differing"]
            + [f"shift at {short(c)} (ps)" for c in corners]
            + [f"core-s (wall) at {short(c)}" for c in corners] + ["agrees"])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for s in settings:
        got = [by[c, name(s)] for c in corners]
        cells = ([f"{s['tmax_ps']:g}", s["method"], f"{s['reltol']:g}", str(sum(r["bits_differ"] for r in got))]
                 + [f"{r['shift_ps']:.2f}" for r in got]
                 + [f"{r['core_s']} ({r['wall_s']})" for r in got] + [verdicts[name(s)]])
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def margin_table(rows, corners):
    """The reference's sampling margins and the least over every setting, at each corner."""
    lines = ["| corner | setup (reference) | hold (reference) | least setup | least hold |",
             "|---|---|---|---|---|"]
    for c in corners:
        here = [r for r in rows if r["corner"] == c]
        ref = next(r for r in here if r["setting"] == name(REFERENCE))
        lines.append(f"| {c} | {ref['setup_ps']:.1f} ps | {ref['hold_ps']:.1f} ps | "
                     f"{min(r['setup_ps'] for r in here):.1f} ps | {min(r['hold_ps'] for r in here):.1f} ps |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m welts.rate_study")
    ap.add_argument("--runs", default=RUNS, help="signoff's folders of the rate bench")
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--corner", action="append", help="corners (the limits file's unless given)")
    ap.add_argument("--setting", action="append", type=parse_setting,
                    help="tmax_ps=P,method=M,reltol=R (the study's list unless given)")
    ap.add_argument("--bits", type=int, help="fewer bits than the limits file asks for")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--again", action="store_true", help="rerun what run.json says has run")
    a = ap.parse_args(argv)
    corners = a.corner or [c["name"] for c in models.corners(rate.LIMITS)]
    settings = a.setting or SETTINGS
    out = pathlib.Path(a.out) / (f"bits{a.bits}" if a.bits else "full")

    # reference first, then the finest steps
    jobs = [(c, s) for s in [REFERENCE] + sorted(settings, key=lambda s: s["tmax_ps"]) for c in corners]
    usage = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
            futures = {pool.submit(run, s, c, pathlib.Path(a.runs, c), out / c / name(s), a.bits, a.again):
                       (c, name(s)) for c, s in jobs}
            for f in concurrent.futures.as_completed(futures):
                usage[futures[f]] = f.result()
                print(f"rate_study: {' '.join(futures[f])} ran, {usage[futures[f]]['wall_s']:.0f} s",
                      flush=True)
        rows = []
        for c in corners:
            vdd = models.corner(c, rate.LIMITS)["vdd"]
            reference = measure(out / c / name(REFERENCE), vdd)
            for s in [REFERENCE] + settings:
                rows.append(row(c, s, usage[c, name(s)], measure(out / c / name(s), vdd), reference))
    except (OSError, ValueError, spice.SpiceError, rate.RateError, StudyError) as e:
        print(f"welts.rate_study: {e}", file=sys.stderr)
        return 1

    with open(out / "study.csv", "w", newline="") as f:
        w = csv.DictWriter(f, COLUMNS)
        w.writeheader()
        w.writerows(rows)
    text = table(rows, [REFERENCE] + settings, corners) + "\n" + margin_table(rows, corners)
    (out / "study.md").write_text(text)
    print(text, end="")
    print(f"rate_study: reference {name(REFERENCE)}, tolerance {TOLERANCE_PS:g} ps; {out / 'study.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
