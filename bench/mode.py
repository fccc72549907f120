# ---------------------------------------------------------------------------
# mode.py: reset time after a MODE change, from the mode bench
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

from wrdata import TableError, read_table

# ---------------------------------------------------------------------------
# Limits of a valid record
# ---------------------------------------------------------------------------
BAND_MV     = 1.0     # a lane is settled within 1 mV of the reference lane
FLOOR_MV    = 1e-3    # errors below 1 uV count as 1 uV in the interpolation
EDGE_LEAD   = 10e-9   # the first held level is read 10 ns before the input edge
LEVEL_TOL   = 0.01    # the input rests within 1% of its step of a level
STEP_TOL    = 0.02    # the reference makes its step within 2%
REST_TOL    = 0.050   # and holds within 50 mV of the reset level before it, in V
MODE_TOL    = 0.10    # the reference's MODE stays within 10% of the supply of its level
SETTLE_S    = {1: 400e-9, 0: 1.6e-6}   # the specification's settling limits, new mode

FIXED = ("time", "v(vsrc)", "v(rstref)", "v(moderef)", "v(voutref)", "v(modemid)", "v(voutmid)")


class RecordError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_record(path):
    """Columns of a wrdata file by name; raise RecordError if missing, garbled or cut."""
    try:
        with open(path, encoding="ascii") as handle:
            names = [name.lower() for name in handle.readline().split()]
    except (OSError, UnicodeDecodeError):
        names = []
    if names and names[: len(FIXED)] != list(FIXED):
        raise RecordError(f"{path}: header {' '.join(names)!r} does not begin with {' '.join(FIXED)}")
    try:
        data = read_table(path, names or FIXED)
    except TableError as error:
        raise RecordError(str(error)) from None
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise from line to line")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(t, y, level):
    """Interpolated times where y crosses level, with +1 rising or -1 falling."""
    above = y > level
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        frac = (level - y[i]) / (y[i + 1] - y[i])
        found.append((float(t[i] + frac * (t[i + 1] - t[i])), 1 if above[i + 1] else -1))
    return found


def one_crossing(t, y, level, what):
    found = crossings(t, y, level)
    if len(found) != 1:
        raise RecordError(f"{what} crosses half the supply {len(found)} times, not once")
    return found[0]


# ---------------------------------------------------------------------------
# Interpolation of the 1 mV crossing
# ---------------------------------------------------------------------------
def reset_needed(lanes):
    """Shortest reset (s) after which every lane is within BAND_MV, with a note or None.

    lanes: (reset length in s, error in mV), any order. The error is taken to fall exponentially between
    the last lane outside the band and the next one, so the crossing is interpolated on its logarithm.
    """
    lanes = sorted(lanes)
    outside = [k for k, (_, error) in enumerate(lanes) if error > BAND_MV]
    if not outside:
        return lanes[0][0], "every lane is within 1 mV: the shortest reset on the grid is printed, an upper bound"
    last = outside[-1]
    if last == len(lanes) - 1:
        return lanes[-1][0], "the longest reset on the grid is still outside 1 mV: its length is printed"
    (t_out, e_out), (t_in, e_in) = lanes[last], lanes[last + 1]
    frac = math.log(e_out / BAND_MV) / math.log(e_out / max(e_in, FLOOR_MV))
    return t_out + frac * (t_in - t_out), None


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def measure(columns, fast, rest, step):
    """(t_mode in s, dv_mode in mV, message lines); raise RecordError on a record it cannot read."""
    t = columns["time"]
    rst, vsrc = columns["v(rstref)"], columns["v(vsrc)"]
    supply = float(rst.max())
    if supply - float(rst.min()) < 1.0:
        raise RecordError("RST never switches")
    half = supply / 2

    # the reference lane stays in the new mode
    new = supply if fast else 0.0
    if np.any(np.abs(columns["v(moderef)"] - new) > MODE_TOL * supply):
        raise RecordError(f"the reference lane's MODE leaves its level {new:.2f} V: not a fast={fast} record")

    # RST falls once
    t_fall, sense = one_crossing(t, rst, half, "RST")
    if sense > 0:
        raise RecordError("RST rises: the reset must end, not start, in the record")

    # input edge and the two read times
    start, final = float(vsrc[0]), float(vsrc[-1])
    if start - final <= 0:
        raise RecordError("the input never steps down")
    t_mid, _ = one_crossing(t, vsrc, (start + final) / 2, "the input")
    resting = np.flatnonzero((np.abs(vsrc - start) <= LEVEL_TOL * (start - final)) & (t < t_mid))
    t_edge = float(t[resting[-1]])
    t_early = t_edge - EDGE_LEAD
    t_late = t_mid + SETTLE_S[fast]
    if t_early <= t_fall:
        raise RecordError("the input steps before RST falls")
    if t[-1] < t_late:
        raise RecordError(
            f"truncated: the record ends at {t[-1] * 1e6:.3f} us, before the late read at {t_late * 1e6:.3f} us"
        )

    def held(name):
        return np.interp([t_early, t_late], t, columns[name])

    messages = []
    reference = held("v(voutref)")
    expected = step if final < start else -step
    why = []
    if abs(reference[0] - rest) > REST_TOL:
        why.append(f"it holds {reference[0]:.4f} V before the input edge, not within 50 mV of {rest:.4f} V")
    if abs((reference[1] - reference[0]) - expected) > STEP_TOL * step:
        why.append(f"its step is {reference[1] - reference[0]:+.4f} V, expected {expected:+.4f} V within 2%")

    # lanes: a MODE change before RST falls, then the same conversion as the reference
    lanes = []
    for name in columns:
        match = re.fullmatch(r"v\(mode(\w+)\)", name)
        if not match or match.group(1) in ("ref", "mid"):
            continue
        output = f"v(vout{match.group(1)})"
        if output not in columns:
            raise RecordError(f"{name} has no {output} beside it")
        t_change, sense = one_crossing(t, columns[name], half, name)
        if sense != (1 if fast else -1) or t_change >= t_fall:
            raise RecordError(f"{name} does not change into the new mode before RST falls")
        error = 1e3 * np.max(np.abs(held(output) - reference))
        lanes.append((t_fall - t_change, float(error)))
        messages.append(
            f"mode: reset {(t_fall - t_change) * 1e6:.3f} us after the change: "
            f"{error:.3f} mV from the reference lane"
        )
    if len(lanes) < 2:
        raise RecordError(f"the record holds {len(lanes)} lanes with a MODE change in reset, fewer than two")
    if len({round(length, 12) for length, _ in lanes}) != len(lanes):
        raise RecordError("two lanes have the same reset length")

    # MODE changed mid-conversion
    t_change, sense = one_crossing(t, columns["v(modemid)"], half, "v(modemid)")
    if sense != (1 if fast else -1) or not t_fall < t_change < t_late:
        raise RecordError("v(modemid) does not change into the new mode between RST falling and the late read")
    dv_mode = 1e3 * float(held("v(voutmid)")[1] - reference[1])

    if why:
        messages.append(f"mode: the reference lane fails ({'; '.join(why)}): the run's length is printed")
        return float(t[-1]), dv_mode, messages
    t_mode, note = reset_needed(lanes)
    if note:
        messages.append(f"mode: {note}")
    return t_mode, dv_mode, messages


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset time needed after a MODE change (mode bench).")
    parser.add_argument("file", help="wrdata record of bench/mode.sp")
    parser.add_argument("--fast", type=float, choices=(0.0, 1.0), required=True, help="1: into fast mode")
    parser.add_argument("--rest", type=float, default=1.0, help="output reset level, V")
    parser.add_argument("--step", type=float, default=1.0, help="output step of the conversion, V")
    args = parser.parse_args(argv)
    try:
        columns = read_record(args.file)
        t_mode, dv_mode, messages = measure(columns, int(args.fast), args.rest, args.step)
    except RecordError as error:
        print(f"mode.py: error: {error}", file=sys.stderr)
        return 1
    for line in messages:
        print(line)
    print(f"t_mode_us = {t_mode * 1e6:.4f}")
    print(f"dv_mode_mv = {dv_mode:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
