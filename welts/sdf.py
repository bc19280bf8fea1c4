"""The routed block's SDF from OpenSTA, its IOPATH delays, and Icarus's messages on reading it."""
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/prbs_ser/sdf.tcl"
TIMEOUT = 60

# Icarus's messages on an SDF from OpenSTA that leave every delay applied
TIMINGCHECK = re.compile(r"SDF WARNING: (.+):(\d+): TIMINGCHECK not supported\.")
# OpenSTA writes these two header lines as min::max even with -include_typ
HEADER = re.compile(r"SDF ERROR: (.+):(\d+): Chosen value not defined\.")
HEADER_KEYWORDS = ("(VOLTAGE", "(TEMPERATURE")

TRIPLE = r"\(\s*(?:(-?[\d.]+)?:(-?[\d.]+)?:(-?[\d.]+)?)?\s*\)"


class SdfError(ValueError):
    pass


def write(netlist, lib, sdc, spef, out, script=SCRIPT):
    """OpenSTA on the netlist with its parasitics writes the SDF to out; any warning fails."""
    inputs = dict(NETLIST=netlist, LIB=lib, SDC=sdc, SPEF=spef)
    for f in [script, *inputs.values()]:
        if not pathlib.Path(f).is_file():
            raise RuntimeError(f"no {f}")
    if not shutil.which("sta"):
        raise RuntimeError("sta is not on PATH")
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    env = dict(os.environ, SDF=str(out.resolve()),
               **{k: str(pathlib.Path(v).resolve()) for k, v in inputs.items()})
    try:
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=env,
                           capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"sta ran over {TIMEOUT} s")
    log = r.stdout + r.stderr
    out.with_suffix(".sta.log").write_text(log)
    if r.returncode != 0:
        raise RuntimeError(f"sta exited {r.returncode}:\n{log}")
    # a SPEF net not in the netlist is only a warning, and its wire is then left out
    said = [line for line in log.splitlines() if line.startswith(("Warning", "Error"))]
    if said:
        raise RuntimeError("sta: " + "\n".join(said))
    if not out.is_file() or out.stat().st_size == 0:
        raise RuntimeError(f"sta wrote no {out}")
    return out


def iopath(text, instance, source, output):
    """(rise, fall) typical delays in ns of one instance's IOPATH source -> output."""
    cells = re.split(r"\(CELL\b", text)
    if len(cells) < 2 or "(DELAYFILE" not in cells[0]:
        raise SdfError("not an SDF file")
    if not re.search(r"\(TIMESCALE 1ns\)", cells[0]):
        raise SdfError("SDF timescale is not 1ns")
    found = [c for c in cells[1:] if re.search(rf"\(INSTANCE {re.escape(instance)}\)", c)]
    if len(found) != 1:
        raise SdfError(f"{len(found)} cells of instance {instance} in the SDF, 1 expected")
    src = rf"(?:{re.escape(source)}|\(posedge {re.escape(source)}\))"
    paths = re.findall(rf"\(IOPATH {src} {re.escape(output)} {TRIPLE} {TRIPLE}\)", found[0])
    if len(paths) != 1:
        raise SdfError(f"{len(paths)} IOPATHs {source} -> {output} of {instance}, 1 expected")
    rise, fall = paths[0][1], paths[0][4]
    if not rise or not fall:
        raise SdfError(f"IOPATH {source} -> {output} of {instance} has no typical rise and fall")
    return float(rise), float(fall)


def messages(output, sdf, shown=None):
    """(allowed counts, other lines) of Icarus's SDF messages in a run's output.

    Allowed are TIMINGCHECK on a TIMINGCHECK line and "Chosen value not defined" on the VOLTAGE
    or TEMPERATURE line of the file that Icarus names as shown (the path given to
    $sdf_annotate). Every other SDF message is returned.
    """
    sdf = pathlib.Path(sdf)
    if not sdf.is_file():
        raise SdfError(f"no SDF at {sdf}")
    lines = sdf.read_text().splitlines()
    shown = sdf.name if shown is None else str(shown)

    def line(number):
        n = int(number)
        return lines[n - 1].strip() if 1 <= n <= len(lines) else ""

    allowed = dict(timingcheck=0, header=0)
    other = []
    for text in output.splitlines():
        text = text.strip()
        if not (text.startswith("SDF") or "sdf_annotate" in text.lower()):
            continue
        m = TIMINGCHECK.fullmatch(text)
        if m and m[1] == shown and line(m[2]).startswith("(TIMINGCHECK"):
            allowed["timingcheck"] += 1
            continue
        m = HEADER.fullmatch(text)
        if m and m[1] == shown and line(m[2]).startswith(HEADER_KEYWORDS):
            allowed["header"] += 1
            continue
        other.append(text)
    return allowed, other
