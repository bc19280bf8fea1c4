"""ngspice decks for the characteriser, the runs, and what they write.

A chunk is a list of points of one cell at one corner. Its deck instantiates the
cell once, and a .control loop sets each point's input waveforms and loads with
`alter`, runs `tran` and writes the waveforms with `wrdata`; so the models load
once a chunk. A run that ngspice refuses, or a file it did not write in full, fails.
"""
import pathlib
import re
import subprocess

from welts.char import grid as G
from welts.char import models

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def subckt_ports(netlist, cell):
    """Port order of `cell` in an extracted netlist (signoff extract keeps the schematic's)."""
    for line in pathlib.Path(netlist).read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise SpiceError(f"{netlist}: no .subckt {cell}")


def pwl(wave, scale=1e-9):
    """ngspice's pwl list of [(t_ns, v)]; the last value holds to 1000 s."""
    pairs = list(wave) + [(1e12, wave[-1][1])]
    return " ".join(f"{t * scale:.9g} {v:.9g}" for t, v in pairs)


def _fixture(cell, ports, netlist, vdd, inputs, outputs):
    """The cell, its supplies, one source per input and one capacitor per output."""
    lines = [f'.include "{pathlib.Path(netlist).resolve()}"',
             f"xdut {' '.join(p.lower() for p in ports)} {cell}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in inputs]
    lines += [f"cload_{p.lower()} {p.lower()} 0 1f" for p in outputs]
    return lines


def tran_vectors(inputs, outputs):
    """The vectors that a transient deck saves and writes, in its wrdata order."""
    return ([f"v({p.lower()})" for p in inputs + outputs] + [f"i(v{p.lower()})" for p in inputs]
            + ["i(vvdd)", "i(vvss)"])


def tran_deck(corner, cell, ports, netlist, inputs, outputs, points, stem, nodeset=None,
              options=G.OPTIONS):
    """A deck that runs every point of a chunk and writes STEM.N.txt for point N.

    A point is dict(waves={pin: [(t_ns, v)]}, loads={pin: pF}, stop_ns), and may hold
    stop=(output, its final level, ns, share of vdd): the run then ends early, once that output
    lies within that share of its rail after that time. nodeset {output: share of vdd} starts a
    storing cell's operating point in its stored state.
    """
    vecs = tran_vectors(inputs, outputs)
    lines = [models.header(corner, f"welts.char {cell} at {corner['name']}: {stem}")]
    lines += _fixture(cell, ports, netlist, corner["vdd"], inputs, outputs)
    lines += [f".nodeset v({p.lower()})={corner['vdd'] * v:g}" for p, v in (nodeset or {}).items()]
    lines += [f".option {options}", ".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12", "save " + " ".join(vecs)]
    for n, pt in enumerate(points):
        for p in inputs:
            lines.append(f"alter @v{p.lower()}[pwl] = [ {pwl(pt['waves'][p])} ]")
        for p in outputs:
            lines.append(f"alter cload_{p.lower()} = {pt['loads'][p] * 1e-12:.9g}")
        tmax = G.TMAX_NS * 1e-9 if "tmax_ns" not in pt else pt["tmax_ns"] * 1e-9
        tstop = f"{pt['stop_ns'] * 1e-9:.9g}"
        if pt.get("stop"):
            lines.append(stop_line(corner["vdd"], *pt["stop"], float(tstop) * 1e9,
                                   pt.get("leak_after")))
        lines += [fail_line(*f, float(tstop) * 1e9) for f in pt.get("fail_when") or []]
        lines.append(f"tran {tmax:.9g} {tstop} 0 {tmax:.9g}")
        lines.append(f"wrdata {stem}.{n}.txt " + " ".join(vecs))
        lines.append("destroy all")
        if pt.get("stop") or pt.get("fail_when"):
            lines.append("delete all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stop_line(vdd, out, level, after_ns, share, stop_ns, leak=None):
    """ngspice's condition that ends a run once `out` lies within `share` of vdd of the rail
    of `level` after after_ns, and, given the final state's leakage (W), once the supply's
    current lies within STOP_CURRENT_A of it.

    A condition met at the run's last point leaves ngspice's pause pending, and the next
    run of the deck stops at its first point; so it is never tested there."""
    if level not in (0, 1):
        raise SpiceError(f"{out}: a stop at level {level!r}, not 0 or 1")
    if not 0 < after_ns < stop_ns:
        raise SpiceError(f"{out}: a stop after {after_ns} ns in a run of {stop_ns} ns")
    if not 0 < share <= G.SETTLED:
        raise SpiceError(f"{out}: a stop within {share} of vdd, not within the {G.SETTLED} settled")
    bound = vdd * (1 - share) if level else vdd * share
    line = (f"stop when v({out.lower()}) {'>' if level else '<'} {bound:.9g} "
            f"when time > {after_ns * 1e-9:.9g} when time < {stop_ns * (1 - 1e-9) * 1e-9:.12g}")
    if leak is not None:
        i = -leak / vdd      # the source's current: negative while it delivers
        line += (f" when i(vvdd) > {i - G.STOP_CURRENT_A:.9g}"
                 f" when i(vvdd) < {i + G.STOP_CURRENT_A:.9g}")
    return line


def fail_line(after_ns, before_ns, out, cmp, volts, stop_ns):
    """ngspice's condition that ends a run once `out` lies on the `cmp` side of `volts` after
    after_ns (and before before_ns, where given): a search step that has failed. Like a stop,
    it is never tested at the run's last point."""
    if cmp not in ("<", ">"):
        raise SpiceError(f"{out}: a stop on {cmp!r}, not < or >")
    last = before_ns if before_ns is not None else stop_ns
    if not 0 < after_ns < last <= stop_ns:
        raise SpiceError(f"{out}: a stop after {after_ns} ns, before {last} ns, in a run of {stop_ns} ns")
    line = f"stop when time > {after_ns * 1e-9:.12g}"
    if before_ns is not None:
        line += f" when time < {before_ns * 1e-9:.12g}"
    return line + (f" when v({out.lower()}) {cmp} {volts:.9g}"
                   f" when time < {stop_ns * (1 - 1e-9) * 1e-9:.12g}")


def op_deck(corner, cell, ports, netlist, inputs, outputs, states, stem, nodesets=None):
    """One operating point for each input state; prints each state's power and outputs.

    leakN is the power of all sources (supplies and inputs), supplyN the supplies' alone.
    nodesets: for each state, {inner node: share of vdd} that sets a stored state.
    """
    vdd = corner["vdd"]
    lines = [models.header(corner, f"welts.char {cell} at {corner['name']}: {stem}")]
    lines.append(f'.include "{pathlib.Path(netlist).resolve()}"')
    for n, (state, expect) in enumerate(states):
        lines.append(f".subckt s{n}")
        lines.append(f"xdut {' '.join(p.lower() for p in ports)} {cell}")
        lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        lines += [f"v{p.lower()} {p.lower()} 0 {vdd * state[p]:g}" for p in inputs]
        lines.append(".ends")
        lines.append(f"x{n} s{n}")
        lines += [f".nodeset v(x{n}.{p.lower()})={vdd * v:g}" for p, v in expect.items()]
        lines += [f".nodeset v(x{n}.{p})={vdd * v:g}" for p, v in (nodesets[n] if nodesets else {}).items()]
    lines += [f".option {G.OPTIONS}", ".control", "set numdgt=12", "op"]
    for n, (state, _) in enumerate(states):
        supply = f"-({vdd:g}) * i(v.x{n}.vvdd)"
        drive = "".join(f" - ({vdd * state[p]:g}) * i(v.x{n}.v{p.lower()})" for p in inputs)
        lines += [f"let supply{n} = {supply}", f"print supply{n}",
                  f"let leak{n} = {supply}{drive}", f"print leak{n}"]
        lines += [f"let out{n}_{p.lower()} = v(x{n}.{p.lower()})" for p in outputs]
        lines += [f"print out{n}_{p.lower()}" for p in outputs]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, stem, deck):
    """Run one deck in `folder` (which holds the .spiceinit); return ngspice's output."""
    folder = pathlib.Path(folder)
    (folder / f"{stem}.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=models.environment(),
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (folder / f"{stem}.out").write_text(log)
    bad = [l for l in log.splitlines() if re.match(r"\s*(error|fatal)", l, re.I)
           or "timestep too small" in l.lower() or "could not find" in l.lower()]
    if r.returncode != 0 or bad:
        raise SpiceError(f"ngspice on {folder / stem}.sp: exit {r.returncode}; "
                         + "; ".join(bad[:3]))
    return log


def read_wrdata(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames): {name: [floats]}, time first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty")
    head = lines[0].split()
    want = ["time"] + list(names)
    if head != want:
        raise SpiceError(f"{path}: columns {head}, not {want}")
    cols = [[] for _ in want]
    for n, line in enumerate(lines[1:], 2):
        f = line.split()
        if len(f) != len(want):
            raise SpiceError(f"{path}:{n}: {len(f)} values, not {len(want)}")
        try:
            for c, x in zip(cols, f):
                c.append(float(x))
        except ValueError:
            raise SpiceError(f"{path}:{n}: not a number in {line!r}")
    if len(cols[0]) < 3:
        raise SpiceError(f"{path}: {len(cols[0])} time points")
    return dict(zip(want, cols))


def read_prints(log, names):
    """Values of `print NAME` lines in ngspice's output; every name must be there once."""
    out = {}
    for line in log.splitlines():
        m = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if m and m.group(1) in names:
            if m.group(1) in out:
                raise SpiceError(f"{m.group(1)} printed twice")
            out[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in out]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return out
