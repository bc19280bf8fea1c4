"""OpenSTA on the routed block with one corner's SPEF: slacks at the SDC's period and sta_max_gbps."""
import argparse
import math
import os
import pathlib
import queue
import re
import subprocess
import sys
import threading
import time

from welts import block

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build/block"
TCL = ROOT / "flow/prbs_ser/sta.tcl"
MARK = "== end"
SECTIONS = ("units", "annotation", "period", "setup", "hold")
# bisection bracket, as multiples of the SDC's period
BRACKET = (0.125, 4.0)
STEPS = 20
TIMEOUT_S = 120

PIN_ROW = re.compile(r"^\s*(?:-?\d+\.\d+\s+)?-?\d+\.\d+\s+[\^v]\s+(\S+)\s+\((\S+)\)$")
ROW = re.compile(r"^\s*(?:-?\d+\.\d+\s+)?-?\d+\.\d+\s+("
                 r"clock \w+ \((rise|fall) edge\)|clock network delay \((propagated|ideal)\)"
                 r"|clock source latency|clock uncertainty|clock reconvergence pessimism"
                 r"|[\^v] input external delay|output external delay|data (arrival|required) time"
                 r"|library (setup|hold|recovery|removal) time)$")
SLACK_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
RULE = re.compile(r"^-+$")
HEADER = re.compile(r"^\s*Delay\s+Time\s+Description$")


class StaError(RuntimeError):
    pass


# the report

def sections(lines):
    """{name: [line]} of a report split at its `== name` lines."""
    out = {}
    name = None
    for line in lines:
        m = re.fullmatch(r"== (\w+)", line)
        if m:
            name = m.group(1)
            if name not in SECTIONS:
                raise StaError(f"unknown section {name!r}")
            if name in out:
                raise StaError(f"section {name} twice")
            out[name] = []
        elif name is None:
            if line.strip():
                raise StaError(f"before the report: {line.strip()[:80]!r}")
        else:
            out[name].append(line)
    missing = [s for s in SECTIONS if s not in out]
    if missing:
        raise StaError(f"no {', '.join(missing)} section in the report")
    return out


def check_units(lines):
    units = {}
    for line in filter(str.strip, lines):
        m = re.fullmatch(r"\s*(\w+) (\S+)", line)
        if not m:
            raise StaError(f"unreadable unit: {line.strip()[:80]!r}")
        units[m.group(1)] = m.group(2)
    if units.get("time") != "1ns":
        raise StaError(f"time unit {units.get('time')}, not 1ns")


def unannotated(lines):
    """Driver pins that the SPEF left out; a partly annotated net fails."""
    counts = {}
    pins = {"unannotated": [], "partially unannotated": []}
    kind = None
    for line in filter(str.strip, lines):
        m = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if m:
            kind = m.group(2)
            counts[kind] = int(m.group(1))
        elif kind and re.fullmatch(r" \S+", line):
            pins[kind].append(line.strip())
        else:
            raise StaError(f"unreadable annotation line: {line.strip()[:80]!r}")
    for kind, listed in pins.items():
        if counts.get(kind) != len(listed):
            raise StaError(f"{counts.get(kind)} {kind} drivers counted, {len(listed)} listed")
    if pins["partially unannotated"]:
        raise StaError(f"nets partly missing from the SPEF: {', '.join(pins['partially unannotated'])}")
    return pins["unannotated"]


def open_outputs(pins, final):
    """Problems: an unannotated driver that drives a net of the final netlist."""
    out = []
    for pin in pins:
        inst, _, name = pin.rpartition("/")
        if inst not in final:
            out.append(f"{pin}: no instance {inst} in the netlist")
        elif final[inst][1].get(name):
            out.append(f"{pin} drives {final[inst][1][name]}, which has no parasitics")
    return out


def paths(lines, kind):
    """[(slack_ns, start pin, end pin)] of report_checks' full paths, all of type kind."""
    out = []
    path = None
    for line in lines:
        text = line.strip()
        if not text or RULE.match(text) or HEADER.match(line):
            continue
        m = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", text)
        if m:
            if m.group(1) == "Startpoint":
                if path is not None:
                    raise StaError("a path without a slack")
                path = {"pins": [], "arrival": None, "type": None}
            elif path is None:
                raise StaError(f"{m.group(1)} before a Startpoint")
            elif m.group(1) == "Path Type":
                if m.group(2) != kind:
                    raise StaError(f"a {m.group(2)} path among the {kind} paths")
                path["type"] = kind
            continue
        if text == "No paths found.":
            raise StaError(f"no {kind} path")
        if path is None:
            raise StaError(f"outside a path: {text[:80]!r}")
        slack = SLACK_ROW.match(line)
        if slack:
            value, status = slack.groups()
            if value.startswith("-") != (status == "VIOLATED"):
                raise StaError(f"slack {value} marked {status}")
            if not path["arrival"] or not path["type"]:
                raise StaError("a path without its type or data arrival")
            out.append((float(value), path["arrival"][0], path["arrival"][-1]))
            path = None
            continue
        pin = PIN_ROW.match(line)
        if pin:
            path["pins"].append(pin.group(1))
        elif not ROW.match(line):
            raise StaError(f"unreadable path line: {text[:80]!r}")
        if text.endswith("data arrival time") and path["arrival"] is None:
            path["arrival"] = list(path["pins"])
    if path is not None:
        raise StaError("the last path has no slack")
    if not out:
        raise StaError(f"no {kind} path")
    return out


def worst(found):
    return min(found, key=lambda p: p[0])


def read_report(lines, final):
    """Slacks, paths and the SDC's period from welts_report's output."""
    parts = sections(lines)
    check_units(parts["units"])
    problems = open_outputs(unannotated(parts["annotation"]), final)
    if problems:
        raise StaError("; ".join(problems))
    period = [l for l in parts["period"] if l.strip()]
    if len(period) != 1 or not re.fullmatch(r"period_ns \d+\.\d+", period[0]):
        raise StaError(f"unreadable period: {period!r}")
    return dict(period_ns=float(period[0].split()[1]),
                setup=worst(paths(parts["setup"], "max")),
                hold=worst(paths(parts["hold"], "min")))


def read_slack(lines):
    lines = [l for l in lines if l.strip()]
    if len(lines) != 1 or not re.fullmatch(r"slack_ns -?\d+\.\d+", lines[0]):
        raise StaError(f"unreadable slack: {lines[:3]!r}")
    return float(lines[0].split()[1])


# the period sweep

def min_period(slack_at, lo, hi, steps=STEPS):
    """Shortest period (ns) with no negative slack: bisection between a failing lo and a
    passing hi, a fixed number of steps; returns the last passing period."""
    if slack_at(hi) < 0:
        raise StaError(f"negative slack even at {hi:.3f} ns")
    if slack_at(lo) >= 0:
        raise StaError(f"no negative slack even at {lo:.3f} ns")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if slack_at(mid) < 0:
            lo = mid
        else:
            hi = mid
    return hi


def figures(report, period_min_ns):
    """{name: text} of the figures file, in its order."""
    # the rate rounded down, so that a rate just short of a limit never reads as reaching it
    gbps = math.floor(round(1e3 / period_min_ns, 6)) / 1e3
    setup, hold = report["setup"], report["hold"]
    return {
        "sta_max_gbps": f"{gbps:.3f}",
        "period_min_ps": f"{period_min_ns * 1e3:.1f}",
        "setup_slack_ps": f"{setup[0] * 1e3:.1f}",
        "hold_slack_ps": f"{hold[0] * 1e3:.1f}",
        "worst_setup_path": f"{setup[1]} -> {setup[2]}",
        "worst_hold_path": f"{hold[1]} -> {hold[2]}",
    }


def text(figs):
    return "".join(f"{name} = {value}\n" for name, value in figs.items())


# the STA session

class Session:
    """One sta process fed commands on stdin; each answer ends at MARK."""

    def __init__(self, command, env, timeout=TIMEOUT_S):
        try:
            self.proc = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True, env=env)
        except OSError as e:
            raise StaError(f"cannot start {command[0]}: {e}") from e
        self.timeout = timeout
        self.transcript = []
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.proc.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def ask(self, command):
        self.transcript.append(f"% {command}")
        try:
            self.proc.stdin.write(f"{command}\nputs {{{MARK}}}\nflush stdout\n")
            self.proc.stdin.flush()
        except OSError as e:
            raise StaError(f"sta has ended: {e}") from e
        out = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise StaError(f"no answer from sta in {self.timeout} s to {command!r}") from None
            if line is None:
                raise StaError(f"sta ended during {command!r} (exit {self.proc.wait()})")
            self.transcript.append(line)
            if line == MARK:
                return out
            out.append(line)

    def close(self):
        if self.proc.poll() is None:
            self.proc.kill()
        self.proc.wait()


def inputs(corner, root=ROOT):
    build = root / "build"
    files = dict(LIBERTY=build / f"lib/welts_{corner}.lib",
                 NETLIST=build / "block/6_final.v",
                 SPEF=build / f"block/6_final_{corner}.spef")
    for path in files.values():
        if not path.is_file():
            raise StaError(f"no {path}")
    return files


def run(corner, sta="sta", root=ROOT, tcl=TCL, steps=STEPS, timeout=TIMEOUT_S, log=None):
    """(figures, report) at one corner; the session's transcript goes to log."""
    files = inputs(corner, root)
    final = block.netlist(files["NETLIST"].read_text())
    env = dict(os.environ, **{k: str(v) for k, v in files.items()})
    session = Session([sta, "-no_init", "-no_splash"], env, timeout)
    try:
        report = read_report(session.ask(f"source {{{tcl}}}"), final)
        period = report["period_ns"]
        period_min = min_period(lambda p: read_slack(session.ask(f"welts_slack {p!r}")),
                                BRACKET[0] * period, BRACKET[1] * period, steps)
        return figures(report, period_min), report
    finally:
        session.close()
        if log:
            log.write_text("\n".join(session.transcript) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m welts.sta")
    ap.add_argument("corner")
    ap.add_argument("--sta", default="sta")
    a = ap.parse_args(argv)
    out = BLOCK / f"sta_{a.corner}.txt"
    out.unlink(missing_ok=True)
    log = BLOCK / f"sta_{a.corner}.log"
    try:
        figs, report = run(a.corner, a.sta, log=log)
    except (OSError, StaError, block.BlockError) as e:
        print(f"welts.sta: {a.corner}: {e} (transcript in {log})", file=sys.stderr)
        return 2
    out.write_text(text(figs))
    print(f"{a.corner} ({out.relative_to(ROOT)})")
    print(text(figs), end="")
    # printed only: the spec rows of signoff/prbs.limits.toml judge the rate
    target = 1 / report["period_ns"]
    rate = float(figs["sta_max_gbps"])
    verdict = "reached" if rate >= target else f"short by {target - rate:.3f} Gb/s"
    print(f"target {target:.3f} Gb/s ({report['period_ns'] * 1e3:.1f} ps): {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
