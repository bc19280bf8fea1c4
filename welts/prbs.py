"""PRBS7 model of WE_PRBS_SER: start state, bit order and frame, against which every bench compares."""
import argparse
import pathlib
import re
import sys

# s[n] = s[n-6] ^ s[n-7], x^7 + x^6 + 1
TAPS = (6, 7)
PERIOD = 127
# s[-1] .. s[-7] after reset: every flop clears, the seventh is stored inverted
SEED = (0, 0, 0, 0, 0, 0, 1)
WORD = 4
# rising clk edges after rst_n rises before s[0] is on sout (the first load)
LATENCY = 4

LINE = re.compile(r"^bit (\d+) ([01xzXZ]) ([01xzXZ])$")


class CaptureError(ValueError):
    pass


def sequence(count, seed=SEED):
    """s[0] .. s[count-1] from the state s[-1] .. s[-len(seed)]."""
    if len(seed) < max(TAPS):
        raise ValueError(f"seed of {len(seed)} bits, the recurrence needs {max(TAPS)}")
    history = list(reversed(seed))
    out = []
    for _ in range(count):
        bit = history[-TAPS[0]] ^ history[-TAPS[1]]
        history.append(bit)
        out.append(bit)
    return out


def expected(cycles):
    """(sout, frame) of cycles 0 .. cycles-1, cycle t lying between rising edges t and t+1."""
    out = [(0, 0)] * min(cycles, LATENCY)
    for j, bit in enumerate(sequence(max(0, cycles - LATENCY))):
        out.append((bit, int(j % WORD == 0)))
    return out


def parse(text):
    """[(sout, frame)] of cycles 0, 1, ... from a capture; x and z stay as letters."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        m = LINE.match(line.strip())
        if not m:
            raise CaptureError(f"line {number}: not 'bit T SOUT FRAME': {line!r}")
        t = int(m.group(1))
        if t != len(rows):
            raise CaptureError(f"line {number}: cycle {t} where {len(rows)} was due")
        rows.append(tuple(int(v) if v in "01" else v.lower() for v in m.group(2, 3)))
    return rows


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CaptureError(f"no capture at {path}")
    return parse(path.read_text())


def compare(rows, bits):
    """Mismatches of the first `bits` PRBS bits and the LATENCY cycles before them.

    Cycle t of the capture is compared with cycle t of the model, never shifted to a best fit,
    so a frame one bit early counts.
    """
    if bits < 1:
        raise ValueError(f"{bits} bits asked for, at least 1 is needed")
    cycles = LATENCY + bits
    if len(rows) < cycles:
        raise CaptureError(f"{len(rows)} cycles captured, {cycles} needed for {bits} bits")
    sout_errors = frame_errors = 0
    for (sout, frame), (want_sout, want_frame) in zip(rows[:cycles], expected(cycles)):
        sout_errors += sout != want_sout
        frame_errors += frame != want_frame
    return dict(bits=bits, cycles=cycles, sout_errors=sout_errors, frame_errors=frame_errors,
                errors=sout_errors + frame_errors)


def report(result):
    return " ".join(f"{k} {result[k]}" for k in ("bits", "cycles", "sout_errors", "frame_errors", "errors"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m welts.prbs")
    sub = parser.add_subparsers(dest="command", required=True)
    cmp = sub.add_parser("compare", help="a capture against the model")
    cmp.add_argument("capture")
    cmp.add_argument("--bits", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        result = compare(read(args.capture), args.bits)
    except ValueError as e:
        print(f"prbs: {e}", file=sys.stderr)
        return 2
    print(report(result))
    return 1 if result["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
