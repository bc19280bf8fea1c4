"""One chunk of each kind timed in ngspice: start-up, operating points and transients."""
import argparse
import pathlib
import re
import resource
import sys

from welts import cells
from welts.char import grid as G
from welts.char import models
from welts.char import run as R
from welts.char import seq
from welts.char import spice as S

# ngspice's `rusage all` lines that a profile reads; the counts are totals since start-up
FIELDS = {"Total analysis time (seconds)": "analysis", "Transient analysis time": "transient",
          "Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
          "Transient iterations": "iterations"}
LINE = re.compile(r"\s*(.+?)\s*=\s*(" + S.NUMBER + r")\s*$")


class ProfileError(RuntimeError):
    pass


def chunks(corner, row=None):
    """{kind: (cell, task)}: one chunk of each kind the lib step runs; given a slew row, the
    table chunks hold that row's points alone."""

    def one_row(tasks):
        if row is None:
            return tasks[0]
        for t in tasks:
            points = [p for p in t["points"] if p["index"][0] == row]
            if points:
                return dict(t, points=points)
        raise ProfileError(f"no table chunk holds slew row {row}")

    def table(name):
        return one_row([t for t in R.plan(name, corner) if t["kind"] == "tran" and t["arc"][4] == "rise"])

    ff = "WE_DFFRQ_X2"
    ff_tasks = seq.plan(ff, corner)
    clk_q = one_row([t for t in ff_tasks if t.get("what") == ("clk_q", "rise")])
    ops = [t for t in ff_tasks if t["kind"] == "op"][0]
    # a search pass: the first setup searches' reference runs, one chunk of SEQ_CHUNK
    ss = [s for s in seq.searches(ff, corner) if s["type"] == "setup"][:G.SEQ_CHUNK]
    search = seq.step_tasks(ss, corner, [s["hi"] for s in ss])[0]
    return {"table": ("WE_XOR2_X2", table("WE_XOR2_X2")),
            "kit table": ("sg13g2_xor2_1", table("sg13g2_xor2_1")),
            "flip-flop table": (ff, clk_q), "search": (ff, search),
            "operating points": (ff, ops)}


def deck(name, task, netlist, stem):
    """The characteriser's deck of a task."""
    cell = cells.cell(name)
    c = task["corner"]
    ports = S.subckt_ports(netlist, name)
    ins, outs = R.pins(cell, "input"), R.pins(cell, "output")
    if task["kind"] == "op":
        return S.op_deck(c, name, ports, netlist, ins, outs, task["states"], stem,
                         task.get("nodesets"))
    if task["kind"] == "seq":
        return S.tran_deck(c, name, ports, netlist, ins, outs, task["points"], stem,
                           task["nodeset"], task.get("options", G.OPTIONS))
    return S.tran_deck(c, name, ports, netlist, ins, outs, task["points"], stem)


def timed(text):
    """The deck with `rusage all` after each analysis, and a copy that stops before the first."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise ProfileError("a deck without .control")
    out, bare, done = [], [], False
    for line in lines:
        out.append(line)
        word = line.split()[0] if line.split() else ""
        if word in ("tran", "op"):
            out.append("rusage all")
            if not done:
                bare += ["quit", ".endc", ".end", ""]
                done = True
        if not done:
            bare.append(line)
    if not done:
        raise ProfileError("a deck without an analysis")
    return "\n".join(out), "\n".join(bare)


def blocks(log):
    """[{field: value}] of each `rusage all` in ngspice's output, in order."""
    out, block = [], None
    for line in log.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        key, value = m.group(1), float(m.group(2))
        if key == "Total elapsed time (seconds)":
            block = {}
            out.append(block)
        elif key in FIELDS and block is not None:
            block[FIELDS[key]] = value
    for n, b in enumerate(out):
        if set(b) != set(FIELDS.values()):
            raise ProfileError(f"rusage block {n + 1} lacks {sorted(set(FIELDS.values()) - set(b))}")
    if not out:
        raise ProfileError("ngspice printed no rusage")
    return out


def split(startup_s, total_s, rusage, analyses):
    """Start-up, operating point and transient core-seconds of one chunk, and its steps.

    rusage: the blocks of a timed deck, one per analysis, with totals since start-up.
    ngspice's transient time starts after each run's operating point."""
    if len(rusage) != analyses:
        raise ProfileError(f"{len(rusage)} rusage blocks for {analyses} analyses")
    last = rusage[-1]
    if any(b["analysis"] < a["analysis"] or b["accepted"] < a["accepted"]
           for a, b in zip(rusage, rusage[1:])):
        raise ProfileError("rusage totals that fall")
    if not 0 <= last["transient"] <= last["analysis"] <= total_s or not 0 < startup_s < total_s:
        raise ProfileError(f"times out of order: start-up {startup_s} s, analysis "
                           f"{last['analysis']} s, transient {last['transient']} s, "
                           f"whole run {total_s} s")
    return dict(total=total_s, startup=startup_s,
                op=last["analysis"] - last["transient"], transient=last["transient"],
                accepted=int(last["accepted"]), rejected=int(last["rejected"]),
                iterations=int(last["iterations"]))


def _cpu(folder, stem, text):
    """Core-seconds of ngspice on one deck, and its output."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = S.run(folder, stem, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), log


def profile(name, task, netlist, folder, repeat=3):
    """The split of one chunk: each deck run `repeat` times, the least of each time kept."""
    text, bare = timed(deck(name, task, netlist, "p"))
    analyses = text.splitlines().count("rusage all")
    startups, runs = [], []
    for _ in range(repeat):
        startups.append(_cpu(folder, "p0", bare)[0])
        total, log = _cpu(folder, "p", text)
        runs.append((total, blocks(log)))
    total, log = min(runs, key=lambda r: r[0])
    best = split(min(startups), total, log, analyses)
    best["runs"] = len(task.get("points") or task.get("states"))
    return best


def with_leakage(name, task, netlist, folder):
    """A table chunk whose runs stop once settled, with the leakage after each edge from
    the cell's operating points, as the characteriser runs it."""
    if not any(p.get("final") for p in task.get("points", [])):
        return task
    plan = seq.plan if cells.cell(name).get("ff") else R.plan
    (op,) = [t for t in plan(name, task["corner"]) if t["kind"] == "op"]
    states = R.leakage(op, R.execute([op], {name: netlist}, folder / "op", 1)[0])
    return dict(task, points=[dict(p, leak_after=R.leak_after(p, states, name)) if p.get("final")
                              else p for p in task["points"]])


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m welts.char.profile")
    ap.add_argument("corner", nargs="?", default="typ_1p20V_25C")
    ap.add_argument("--row", type=int, help="the table chunks' points of one slew row alone")
    args = ap.parse_args(argv)
    corner = models.corner(args.corner)
    folder = pathlib.Path("build/profile")
    folder.mkdir(parents=True, exist_ok=True)
    models.spiceinit(folder)
    rows = "" if args.row is None else f", tables at {1e3 * G.SLEWS_NS[args.row]:g} ps alone"
    print(f"welts.char.profile at {corner['name']}, one chunk of each kind{rows}, core-seconds "
          f"(the least of 3 runs)")
    print("| chunk | cell | runs | start-up | operating points | transient | whole | "
          "time steps | rejected |")
    print("|---|---|---|---|---|---|---|---|---|")
    for kind, (name, task) in chunks(corner, args.row).items():
        netlist = str(pathlib.Path(f"build/extracted/{name}.spice").resolve())
        r = profile(name, with_leakage(name, task, netlist, folder), netlist, folder)
        steps = f"{r['accepted']:,}" if task["kind"] != "op" else "-"
        rejected = f"{r['rejected']:,}" if task["kind"] != "op" else "-"
        print(f"| {kind} | {name} | {r['runs']} | {r['startup']:.2f} | {r['op']:.2f} | "
              f"{r['transient']:.2f} | {r['total']:.2f} | {steps} | {rejected} |")


if __name__ == "__main__":
    main(sys.argv[1:])
