"""Corners and the model lines of a deck.

The corners are the locked signoff/welts.limits.toml (architecture section 1): the
characteriser reads them there, so the Liberty and signoff name the same conditions.
Each deck loads the kit's corner sections with the lines that signoff's own decks
use (tests/test_char_models.py compares them with a deck that `signoff run` wrote),
and runs in a folder that holds the kit's .spiceinit (OSDI psp103) with PDK=ihp-sg13g2.
"""
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/welts.limits.toml"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff")
SPREADS = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    pass


def corners(path=LIMITS):
    """[dict(name, process, vdd, temp, res, cap, hbt)] of the limits file, in its order."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    if data.get("kit") != KIT:
        raise CornerError(f"{path}: kit {data.get('kit')!r}, not {KIT}")
    out = []
    for c in data.get("corner", []):
        k = dict(name=c["name"], process=c["process"], vdd=float(c["vdd"]),
                 temp=float(c["temp"]), res=c.get("res", "typ"), cap=c.get("cap", "typ"),
                 hbt=c.get("hbt", "typ"))
        if k["process"] not in PROCESSES:
            raise CornerError(f"{k['name']}: process {k['process']!r}")
        for s in ("res", "cap", "hbt"):
            if k[s] not in SPREADS:
                raise CornerError(f"{k['name']}: {s} {k[s]!r}")
        out.append(k)
    if not out:
        raise CornerError(f"{path}: no [[corner]]")
    return out


def corner(name, path=LIMITS):
    for c in corners(path):
        if c["name"] == name:
            return c
    raise CornerError(f"no corner {name} in {path}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / KIT).is_dir():
        raise CornerError(f"PDK_ROOT ({root}) holds no {KIT}")
    return pathlib.Path(root)


def model_lines(c, root=None):
    """The .lib and .include lines of corner c, as signoff's decks load them."""
    m = (root or pdk_root()) / KIT / "libs.tech/ngspice/models"
    p = c["process"]
    return [
        f".lib {m}/cornerMOSlv.lib mos_{p}",
        f".lib {m}/cornerMOShv.lib mos_{p}",
        f".lib {m}/cornerRES.lib res_{c['res']}",
        f".lib {m}/cornerCAP.lib cap_{c['cap']}",
        f".lib {m}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {m}/cornerDIO.lib dio_{p}",
        f".include {m}/sg13g2_bondpad.lib",
    ]


def header(c, title, root=None):
    """Title, model lines, temperature and the vdd parameter of a deck at corner c."""
    return "\n".join([f"* {title}", *model_lines(c, root), f".temp {c['temp']:g}",
                      f".param vdd={c['vdd']:g}"]) + "\n"


def spiceinit(folder, root=None):
    """Copy the kit's .spiceinit into a run folder, with one ngspice thread (DR6)."""
    src = (root or pdk_root()) / KIT / "libs.tech/ngspice/.spiceinit"
    text = src.read_text()
    if "psp103.osdi" not in text:
        raise CornerError(f"{src} loads no psp103.osdi")
    pathlib.Path(folder, ".spiceinit").write_text(
        text + "\n* welts.char: one thread a run (architecture section 5)\nset num_threads=1\n")


def environment():
    """The environment of an ngspice run: the kit's .spiceinit reads PDK_ROOT and PDK."""
    return dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")


if __name__ == "__main__":
    # For the Makefile: the corner names, in the limits file's order.
    print(" ".join(c["name"] for c in corners()))
