"""Simulator settings against the 1 ps reference, on one arc of every cell family."""
import argparse
import copy
import pathlib
import resource

from welts import cells
from welts.char import grid as G
from welts.char import models
from welts.char import run as R
from welts.char import seq

# one arc a family, each cell's slowest input, in one side state
ARCS = {"inv": ("WE_INV_X4", "A", {}), "mux2": ("WE_MUX2_X2", "S", {"A0": 0, "A1": 1}),
        "xor2": ("WE_XOR2_X2", "B", {"A": 0}), "buf": ("WE_BUF_X8", "A", {}),
        "dffrq": ("WE_DFFRQ_X2", "CLK", {})}


class ToleranceError(ValueError):
    pass


def tasks(family, corner, row, options=G.OPTIONS, tmax_ns=G.TMAX_NS, loads=None, stop=True):
    """The table chunks of a family's arc in its side state at slew row `row`, both edges;
    stop=False runs each point to its stop time, as before runs stopped once settled."""
    name, pin, side = ARCS[family]
    if cells.cell(name).get("ff"):
        picked = [t for t in seq.plan(name, corner, loads) if t.get("what", ("",))[0] == "clk_q"]
    else:
        picked = [t for t in R.plan(name, corner, loads)
                  if t["kind"] == "tran" and t["arc"][0] == pin and t["arc"][2] == side]
    picked = [dict(t, points=[p for p in t["points"] if p["index"][0] == row]) for t in picked]
    picked = [t for t in picked if t["points"]]
    if not picked:
        raise ToleranceError(f"{name} {pin}: no chunk at slew row {row}")
    out = []
    for t in picked:
        t = copy.deepcopy(t)
        t["options"] = options
        for p in t["points"]:
            p["tmax_ns"] = tmax_ns
            if not stop:
                for key in ("stop", "final", "middle", "before", "second"):
                    p.pop(key, None)
        out.append(t)
    return out


def with_leakage(name, corner, found):
    """The tasks and, for runs that stop once settled, their cell's operating points last."""
    if not any(p.get("final") for t in found for p in t["points"]):
        return found
    plan = seq.plan if cells.cell(name).get("ff") else R.plan
    return found + [t for t in plan(name, corner) if t["kind"] == "op"]


def rows(family, reference, candidate):
    """A row for every point: the candidate's delay, slew and energy less the reference's."""
    if len(reference) != len(candidate) or not reference:
        raise ToleranceError(f"{family}: {len(candidate)} chunks against {len(reference)}")
    out = []
    for a, b in zip(reference, candidate):
        if len(a) != len(b) or not a:
            raise ToleranceError(f"{family}: {len(b)} points against {len(a)}")
        for x, y in zip(a, b):
            if x.get("index") != y.get("index"):
                raise ToleranceError(f"{family}: point {y.get('index')} against {x.get('index')}")
            try:
                out.append(dict(family=family, index=x["index"],
                                delay_ps=1e3 * (y["delay"] - x["delay"]),
                                slew_ps=1e3 * (y["slew"] - x["slew"]),
                                energy_fj=1e3 * (y["energy"] - x["energy"])))
            except (KeyError, TypeError) as e:
                raise ToleranceError(f"{family} point {x.get('index')}: no figure ({e})") from None
    return out


def worst(found, key):
    """The row whose `key` lies furthest from the reference."""
    if not found:
        raise ToleranceError("no rows")
    return max(found, key=lambda r: abs(r[key]))


def agrees(found):
    return all(abs(r[k]) <= G.STEP_AGREE_PS for r in found for k in ("delay_ps", "slew_ps"))


def core_seconds():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def setting(text):
    """(options, tmax ns) of a setting such as "reltol=1e-3 tmax=20p" over OPTIONS and TMAX_NS."""
    options, tmax_ns = G.OPTIONS.split(), G.TMAX_NS
    for word in text.split():
        key, _, value = word.partition("=")
        if key == "tmax":
            if not value.endswith("p"):
                raise ToleranceError(f"{word}: tmax is given in ps, as tmax=20p")
            try:
                tmax_ns = float(value[:-1]) / 1e3
            except ValueError:
                raise ToleranceError(f"{word}: not a time") from None
        elif key in ("method", "reltol", "abstol", "vntol", "chgtol", "trtol"):
            options = [x for x in options if x.split("=")[0] != key] + [word]
        else:
            raise ToleranceError(f"{word}: not a setting of welts.char.tolerance")
    return " ".join(options), tmax_ns


def run(families, corner, row, settings, folder, workers=None, extracted="build/extracted",
        full_reference=False):
    """{setting: ({family: rows}, core-s)} of each setting against the reference, and the
    reference's core-seconds. full_reference: the reference runs to each stop time."""
    nets = {ARCS[f][0]: str(pathlib.Path(extracted, f"{ARCS[f][0]}.spice").resolve()) for f in families}
    folder = pathlib.Path(folder)

    def execute(options, tmax_ns, where, stop=True):
        ts, ops = [], []
        for f in families:
            found = tasks(f, corner, row, options, tmax_ns, stop=stop)
            ts += found
            ops += with_leakage(ARCS[f][0], corner, found)[len(found):]
        c0 = core_seconds()
        res = R.execute(ts + ops, nets, folder / where, workers)[:len(ts)]
        return res, core_seconds() - c0

    ref, ref_cost = execute(G.REFERENCE_OPTIONS, G.REFERENCE_TMAX_NS, "reference", not full_reference)
    out = {}
    for n, text in enumerate(settings):
        got, cost = execute(*setting(text), f"s{n}")
        found, k = {}, 0
        for f in families:
            m = len(tasks(f, corner, row))
            found[f] = rows(f, ref[k:k + m], got[k:k + m])
            k += m
        out[text] = (found, cost)
    return out, ref_cost


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m welts.char.tolerance")
    ap.add_argument("--corner", default="typ_1p20V_25C")
    ap.add_argument("--row", type=int, action="append", help="slew rows (default: all)")
    ap.add_argument("--family", action="append", choices=sorted(ARCS))
    ap.add_argument("--full-reference", action="store_true",
                    help="the reference runs to each stop time, for the energy of a stopped run")
    ap.add_argument("settings", nargs="+",
                    help='settings over OPTIONS and TMAX_NS, such as "reltol=1e-3 tmax=20p"; "" is OPTIONS')
    args = ap.parse_args(argv)
    for text in args.settings:
        setting(text)
    corner = models.corner(args.corner)
    families = args.family or list(ARCS)
    print(f"welts.char.tolerance at {corner['name']} against tmax {1e3 * G.REFERENCE_TMAX_NS:g} ps "
          f"and {G.REFERENCE_OPTIONS}"
          f"{', each run to its stop time' if args.full_reference else ''}; the characteriser's: "
          f"tmax {1e3 * G.TMAX_NS:g} ps, {G.OPTIONS}")
    print("| setting | slew (ps) | family | worst delay (ps) | worst slew (ps) | worst energy (fJ) "
          "| core-s | reference core-s |")
    print("|---|---|---|---|---|---|---|---|")
    bad = 0
    for row in args.row or range(len(G.SLEWS_NS)):
        for f in families:
            found, ref = run([f], corner, row, args.settings, f"build/tolerance/{corner['name']}/{row}_{f}",
                             full_reference=args.full_reference)
            for text, (by, cost) in found.items():
                r = by[f]
                bad += not agrees(r)
                print(f"| {text or 'OPTIONS'} | {1e3 * G.SLEWS_NS[row]:g} | {f} | "
                      f"{worst(r, 'delay_ps')['delay_ps']:+.3f} | {worst(r, 'slew_ps')['slew_ps']:+.3f} | "
                      f"{worst(r, 'energy_fj')['energy_fj']:+.3f} | {cost:.1f} | {ref:.1f} |", flush=True)
    print(f"welts.char.tolerance: {bad} arcs and settings past {G.STEP_AGREE_PS} ps")


if __name__ == "__main__":
    main()
