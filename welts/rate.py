"""Rate bench of WE_PRBS_SER: the extracted block in ngspice at one corner, against welts.prbs."""
import argparse
import bisect
import math
import os
import pathlib
import re
import sys
import time
import tomllib

from welts import prbs
from welts.char import models
from welts.char import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/prbs.limits.toml"
DECK = ROOT / "benches/rate.sp"
SDC = ROOT / "flow/prbs_ser/constraint.sdc"
STA = "build/block/sta_{corner}.txt"
CELL = "WE_PRBS_SER"
WAVES = "rate.txt"
CAPTURE = "capture.txt"

# the slow corner runs a little under its own STA rate, as a second opinion on that figure
SLOW_SHARE = 0.95
# step (doc/prbs_ser.md, "Step size")
TMAX_PS = 15
METHOD = "trap"
RELTOL = 1e-3
# clock and reset ramps, 0 to 100 %
EDGE_PS = 50
# sample this share of a bit before each rising edge, as the Icarus bench (50 ps of 800 ps)
EARLY = 1 / 16
THRESHOLD = 0.5
OUTPUTS = ("v(sout)", "v(frame)")
STA_NUMBERS = ("sta_max_gbps", "period_min_ps", "setup_slack_ps", "hold_slack_ps")


class RateError(ValueError):
    pass


# inputs

def read_sta(path):
    """{key: value} of a block's STA summary; sta_max_gbps must be there and positive."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RateError(f"no STA summary {path} (make sta)")
    out = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S.*?)\s*", line)
        if not m:
            raise RateError(f"{path}:{number}: not 'key = value': {line!r}")
        key, value = m.groups()
        if key in out:
            raise RateError(f"{path}:{number}: {key} twice")
        if key in STA_NUMBERS:
            try:
                value = float(value)
            except ValueError:
                raise RateError(f"{path}:{number}: {key} is not a number: {value!r}")
            if not math.isfinite(value):
                raise RateError(f"{path}:{number}: {key} = {value}")
        out[key] = value
    if "sta_max_gbps" not in out:
        raise RateError(f"{path}: no sta_max_gbps")
    if out["sta_max_gbps"] <= 0:
        raise RateError(f"{path}: sta_max_gbps = {out['sta_max_gbps']}, not positive")
    return out


def rows(figure, corner=None, limits=LIMITS):
    """The `min` of every spec row of `figure` at `corner` (at any corner, for None)."""
    data = tomllib.loads(pathlib.Path(limits).read_text())
    return [r["min"] for r in data.get("spec", []) if r.get("figure") == figure and "min" in r
            and (corner is None or "corners" not in r or corner in r["corners"])]


def sta_summary(name, pattern=STA, cell_corners=None):
    """The block's STA summary at a corner where the cells have Liberty; None elsewhere, since
    there is nothing to time the block with."""
    if cell_corners is None:
        cell_corners = [c["name"] for c in models.corners()]
    if name not in cell_corners:
        return None
    return read_sta(ROOT / pattern.format(corner=name))


def plan(corner, sta_max_gbps, limits=LIMITS):
    """(Gb/s, bits) of a corner: the target rate, or SLOW_SHARE of the corner's STA rate at ss;
    the most bits that a rate.bits row asks for there."""
    if sta_max_gbps is None and corner["process"] == "ss":
        raise RateError(f"{corner['name']}: the slow rate needs the block's STA rate there")
    bits = rows("rate.bits", corner["name"], limits)
    target = rows("rate.gbps", None, limits)
    if not bits:
        raise RateError(f"no rate.bits row at {corner['name']} in {limits}")
    if len(set(target)) != 1:
        raise RateError(f"{len(set(target))} target rates (rate.gbps rows) in {limits}, not 1")
    gbps = SLOW_SHARE * sta_max_gbps if corner["process"] == "ss" else target[0]
    return gbps, int(max(bits))


def set_load_ff(text, port):
    """A port's set_load of an SDC, in fF (the SDC's unit is pF)."""
    for line in text.splitlines():
        m = re.match(r"\s*set_load\s+(\S+)\s+\[get_ports\s+\{?([^}\]]*)\}?\]", line)
        if m and port in m.group(2).split():
            return float(m.group(1)) * 1000
    raise RateError(f"no set_load on {port} in the SDC")


# deck

def options(method=METHOD, reltol=RELTOL):
    return f"klu method={method} reltol={reltol:g}"


def times(gbps, cycles, tmax_ps=TMAX_PS):
    """Sources' and run's times in ps: edge k crosses vdd/2 at (k + 1/2) T, reset is released
    at 3.25 T, a quarter bit before edge 1, and the run ends half a bit after edge `cycles`,
    which closes the last cycle."""
    period = 1000 / gbps
    return dict(period_ps=period, clk_delay_ps=period / 2 - EDGE_PS / 2, edge_ps=EDGE_PS,
                clk_high_ps=period / 2 - EDGE_PS, rst_start_ps=3.25 * period - EDGE_PS / 2,
                rst_end_ps=3.25 * period + EDGE_PS / 2, stop_ps=(3 + cycles) * period,
                tmax_ps=tmax_ps)


def deck(template, corner, vdd, gbps, cycles, header, netlist, ports, load_ff,
         tmax_ps=TMAX_PS, method=METHOD, reltol=RELTOL):
    values = dict(corner=corner, gbps=gbps, cycles=cycles, header=header, netlist=netlist,
                  ports=" ".join(p.lower() for p in ports), vdd=f"{vdd:g}", load_ff=f"{load_ff:g}",
                  options=options(method, reltol), waves=WAVES)
    values.update({k: f"{v:.6g}" for k, v in times(gbps, cycles, tmax_ps).items()})
    return template.format(**values)


# capture

def crossings(t, v, level, rising=True):
    """Times where v crosses level upwards (or downwards), linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (a < level <= b) if rising else (a > level >= b):
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def value_at(t, v, at):
    if not t[0] <= at <= t[-1]:
        raise RateError(f"no sample at {at * 1e9:.3f} ns: the waveform spans "
                        f"{t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def samples(waves, vdd, cycles):
    """Sample instants of cycles 0 .. cycles-1 and the mean clock period (s). Cycle t is
    sampled EARLY of a bit before the (t+1)-th rising clk edge after rst_n rises."""
    level = THRESHOLD * vdd
    release = crossings(waves["time"], waves["v(rst_n)"], level)
    if len(release) != 1:
        raise RateError(f"rst_n rises {len(release)} times, not once")
    edges = [e for e in crossings(waves["time"], waves["v(clk)"], level) if e > release[0]]
    if len(edges) < cycles:
        raise RateError(f"{len(edges)} rising clk edges after reset, {cycles} needed")
    edges = edges[:cycles]
    period = (edges[-1] - edges[0]) / (cycles - 1) if cycles > 1 else edges[0] - release[0]
    return [edge - EARLY * period for edge in edges], period


def capture(waves, vdd, cycles):
    """[(sout, frame)] of cycles 0 .. cycles-1 and the mean clock period (s)."""
    at, period = samples(waves, vdd, cycles)
    level = THRESHOLD * vdd
    return [tuple(int(value_at(waves["time"], waves[n], a) > level) for n in OUTPUTS)
            for a in at], period


def transitions(waves, vdd, at):
    """{output: [crossings of vdd/2, either way, in cycle t]}; cycle t holds those after
    sample t-1 up to sample t, and those after the last sample are left out."""
    level = THRESHOLD * vdd
    out = {}
    for n in OUTPUTS:
        per = [[] for _ in at]
        for x in sorted(crossings(waves["time"], waves[n], level)
                        + crossings(waves["time"], waves[n], level, rising=False)):
            k = bisect.bisect_left(at, x)
            if k < len(at):
                per[k].append(x)
        out[n] = per
    return out


def margins(at, moves):
    """The worst (s, output, cycle) from a crossing to the sample after it (setup) and from
    the sample before it (hold); None where nothing crosses."""
    setup = hold = None
    for n, per in moves.items():
        for t, xs in enumerate(per):
            for x in xs:
                if setup is None or at[t] - x < setup[0]:
                    setup = (at[t] - x, n, t)
                if t and (hold is None or x - at[t - 1] < hold[0]):
                    hold = (x - at[t - 1], n, t)
    return setup, hold


def say_margin(margin):
    if margin is None:
        return "no crossing"
    return f"{margin[0] * 1e12:.1f} ps ({margin[1][2:-1]}, cycle {margin[2]})"


def write_capture(path, bits):
    pathlib.Path(path).write_text("".join(f"bit {t} {s} {f}\n" for t, (s, f) in enumerate(bits)))


# run

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m welts.rate")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--sta", default=STA, help="STA summary, {corner} filled in")
    ap.add_argument("--bits", type=int, help="fewer bits, while developing")
    # step, for the study (welts.rate_study); signoff runs the defaults
    ap.add_argument("--tmax-ps", type=float, default=TMAX_PS)
    ap.add_argument("--method", choices=("gear", "trap"), default=METHOD)
    ap.add_argument("--reltol", type=float, default=RELTOL)
    a = ap.parse_args(argv)
    missing = [k for k in ("corner", "header", "netlist", "dir") if not getattr(a, k)]
    if missing:
        print(f"welts.rate: no {', '.join(missing)} (run by signoff, or give them)", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        corner = models.corner(a.corner, LIMITS)
        sta = sta_summary(a.corner, a.sta)
        gbps, bits = plan(corner, sta and sta["sta_max_gbps"])
        bits = a.bits or bits
        cycles = prbs.LATENCY + bits
        ports = spice.subckt_ports(a.netlist, CELL)
        load_ff = set_load_ff(SDC.read_text(), "sout")
        if set_load_ff(SDC.read_text(), "frame") != load_ff:
            raise RateError("sout and frame have unequal set_load")
        folder = pathlib.Path(a.dir)
        folder.mkdir(parents=True, exist_ok=True)
        models.spiceinit(folder)
        text = deck(DECK.read_text(), a.corner, corner["vdd"], gbps, cycles,
                    pathlib.Path(a.header).resolve(), pathlib.Path(a.netlist).resolve(), ports, load_ff,
                    a.tmax_ps, a.method, a.reltol)
        (folder / WAVES).unlink(missing_ok=True)
        spice.run(folder, "rate", text)
        waves = spice.read_wrdata(folder / WAVES, ["v(clk)", "v(rst_n)", *OUTPUTS])
        sampled, period = capture(waves, corner["vdd"], cycles)
        at, _ = samples(waves, corner["vdd"], cycles)
        setup, hold = margins(at, transitions(waves, corner["vdd"], at))
        write_capture(folder / CAPTURE, sampled)
        result = prbs.compare(prbs.read(folder / CAPTURE), bits)
    except (OSError, ValueError, spice.SpiceError, models.CornerError) as e:
        print(f"welts.rate: {e}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    print(f"gbps = {1e-9 / period:.4f}")
    print(f"bits = {result['bits']}")
    print(f"errors = {result['errors']}")
    if sta:
        print(f"sta_max_gbps = {sta['sta_max_gbps']:.4f}")
    else:
        print(f"rate: no sta_max_gbps at {a.corner}, where the cells have no Liberty yet")
    print(f"rate: {prbs.report(result)}")
    print(f"rate: sampling margin {say_margin(setup)} before the sample, {say_margin(hold)} after it")
    print(f"rate: {waves['time'][-1] * 1e9:.1f} ns simulated at tmax {a.tmax_ps:g} ps, "
          f"{options(a.method, a.reltol)}, in {wall:.0f} s of wall time, one ngspice run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
