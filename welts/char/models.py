"""The corners that signoff judges the library at, and the kit's model lines of a deck."""
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/welts.toml"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff")
SPREADS = ("typ", "bcs", "wcs")
# What a second entry of an included file's corner may add (signoff help block, Corners).
FILES = ("lib", "extra_lib", "rcx")


class CornerError(ValueError):
    pass


def _read(path, seen=()):
    """(kit, [corner entry]) of a configuration and the files it includes, merged by name.

    Included files come first, so a locked corner binds; a later entry of the same name may
    add only its files, and a value it restates must be equal.
    """
    path = pathlib.Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path.resolve() in seen:
        raise CornerError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise CornerError(f"{path}: {e}") from None
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    kits, entries = [], []
    # limits files first, as signoff reads them: the specification's entry binds
    for other in sorted(included, key=lambda p: not str(p).endswith(".limits.toml")):
        kit, more = _read(other, (*seen, path.resolve()))
        kits.append(kit)
        entries = _merge(entries, more, other)
    kits.append(data.get("kit"))
    own = data.get("corner", [])
    if not isinstance(own, list) or not all(isinstance(e, dict) for e in own):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")
    kits = {k for k in kits if k is not None}
    if len(kits) > 1:
        raise CornerError(f"{path}: kits {sorted(kits)}")
    return (kits.pop() if kits else None), _merge(entries, own, path)


def _merge(entries, others, source):
    out = [dict(e) for e in entries]
    named = {e.get("name"): e for e in out}
    for entry in others:
        earlier = named.get(entry.get("name"))
        if earlier is None:
            out.append(dict(entry))
            named[entry.get("name")] = out[-1]
            continue
        for key, value in entry.items():
            if key in FILES:
                continue
            if key not in earlier:
                raise CornerError(f"{source}: corner {entry['name']} is an included file's: "
                                  f"it may add {', '.join(FILES)}, not {key}")
            if value != earlier[key]:
                raise CornerError(f"{source}: corner {entry['name']}: {key} = {value!r}, "
                                  f"where an included file has {earlier[key]!r}")
    return out


def _corner(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"{path}: a [[corner]] without a name")
    # signoff would take the process from the name; ours is always written out.
    if entry.get("process") not in PROCESSES:
        raise CornerError(f"{name}: process {entry.get('process')!r}, not one of {', '.join(PROCESSES)}")
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"{name}: {key} {value!r} is not a number")
    k = dict(name=name, process=entry["process"], vdd=float(entry["vdd"]),
             temp=float(entry["temp"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
             hbt=entry.get("hbt", "typ"))
    for s in ("res", "cap", "hbt"):
        if k[s] not in SPREADS:
            raise CornerError(f"{name}: {s} {k[s]!r}")
    return k


def corners(path=CONFIG):
    """[dict(name, process, vdd, temp, res, cap, hbt)] of a configuration, in signoff's order."""
    kit, entries = _read(path)
    if kit != KIT:
        raise CornerError(f"{path}: kit {kit!r}, not {KIT}")
    out = [_corner(e, path) for e in entries]
    if not out:
        raise CornerError(f"{path}: no [[corner]]")
    return out


def corner(name, path=CONFIG):
    for c in corners(path):
        if c["name"] == name:
            return c
    raise CornerError(f"no corner {name} in {path}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / KIT).is_dir():
        raise CornerError(f"PDK_ROOT ({root}) holds no {KIT}")
    return pathlib.Path(root)


def stdcell(view, root=None):
    """A file of the kit's standard cells: "lef", "cdl" or "lib/sg13g2_stdcell_CORNER.lib"."""
    base = (root or pdk_root()) / KIT / "libs.ref/sg13g2_stdcell"
    files = {"lef": "lef/sg13g2_stdcell.lef", "cdl": "cdl/sg13g2_stdcell.cdl"}
    return base / files.get(view, view)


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
    # For the Makefile: the corner names, in signoff's order.
    print(" ".join(c["name"] for c in corners()))
