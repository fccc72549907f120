#!/usr/bin/env python3
"""Settling time of AALCA's output: the post step of the settle bench.

The settle deck writes, in its run folder, `wrdata settle.dat v(vsrc) v(vout)` with `set wr_singlescale`
and `set wr_vecnames`: one header line of names (`time v(vsrc) v(vout)`), then one line a time point, each
value written as `% .8e ` (so every line ends with a space and a line end). vsrc is the ideal input
source node, before the 5 kOhm source impedance; vout is the amplifier's output. The input steps down
0.25 V and, one hold later, back up (10 ns edges); the output (gain -4) rises 1 V, then falls 1 V.

What is measured, per input edge:
- The input's levels are the values v(vsrc) rests at (where it spends at least 1% of the record, within
  1% of its full swing); an edge is a change from one level to another, and its time is the linearly
  interpolated crossing of the midpoint of those two levels.
- An edge's hold runs from its midpoint to the next edge's midpoint (the last: to the end of the record).
  The output is read only up to where the next edge starts (the input's last sample at its level): the
  output answers the next edge during its first half, before its midpoint (a one-pole record written by
  ngspice moved 47 mV by then), which would count as not settled and bias the final value.
- final value: the time-weighted mean of v(vout) over a window of 10% of the hold that ends where the
  next edge starts (the last edge: at the end of the record); start level: the same mean over 10% of the
  interval before the edge (from the previous edge's midpoint, or from the start of the record), ending
  where this edge starts. So an edge's start level is the previous edge's final value.
- Valid only if (design review DR5) the step final - start is the expected one within 2% (sign opposite
  to the input's step, size --step), the first edge starts within 50 mV of --rest (the reset level), and
  the output is outside the band at some time in the hold.
- Settling time: the last time |v(vout) - final| exceeds 0.1% of --step (1 mV for 1 V), linearly
  interpolated between samples, counted from the input edge's midpoint. An invalid edge, or one still
  outside the band at the end of its hold, scores its hold length (which fails the limit, on purpose),
  with a message line saying why.

Printed, in ns (the output's rising edge is "rise"; with more than one edge a direction, the worst):
    t_rise_ns = X
    t_fall_ns = Y
    t_settle_ns = max(X, Y)
Message lines never contain " = "; only figure lines do.

A missing, empty, unparsable or truncated record is an error: a message on stderr, exit status 1 and no
figure. Truncated means a partial last line (no line end, or a short line), fewer input edges than
--edges, or a last hold shorter than the first (the deck makes the holds equal; 1% is allowed).

Usage: python3 bench/settling.py FILE [--rest 1.0] [--step 1.0] [--edges 2]
"""

import argparse
import re
import sys

import numpy as np

COLUMNS = ("time", "v(vsrc)", "v(vout)")
NUMBER = re.compile(r"^-?\d\.\d+e[+-]\d+$")  # wrdata writes every value as "% .Ne"

LEVEL_TOL = 0.01  # a sample is at a level when within 1% of the input's full swing of it
LEVEL_DWELL = 0.01  # a level is a value the input rests at for at least 1% of the record
WINDOW = 0.10  # final value and start level: mean over the last 10% of an interval
STEP_TOL = 0.02  # valid step: expected size within 2% (DR5)
REST_TOL = 0.050  # valid first edge: starts within 50 mV of the reset level, in V (DR5)
BAND = 1e-3  # settling band: 0.1% of the step
HOLD_TOL = 0.01  # the last hold may be 1% shorter than the first before the record counts as cut


class RecordError(Exception):
    """The waveform file cannot be measured: missing, empty, unparsable or truncated."""


def read_record(path):
    """Return time, v(vsrc), v(vout) as arrays from a wrdata file, or raise RecordError."""
    try:
        with open(path, encoding="ascii") as f:
            text = f.read()
    except OSError as err:
        raise RecordError(f"cannot read {path}: {err.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path} is not a text file") from None
    if not text.strip():
        raise RecordError(f"{path} is empty")
    if not text.endswith("\n"):
        raise RecordError(f"{path} is truncated: its last line is partial (no line end)")
    lines = text[:-1].split("\n")
    names = tuple(name.lower() for name in lines[0].split())
    if names != COLUMNS:
        raise RecordError(f"{path}: header {lines[0].strip()!r} is not wrdata's {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS) or not all(NUMBER.match(field) for field in fields):
            raise RecordError(
                f"{path} is truncated or corrupt: line {number} is not three wrdata numbers "
                f"(partial or unparsable): {line.strip()!r}"
            )
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    t = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise RecordError(f"{path}: time runs backwards (not one transient record)")
    return t, data[:, 1], data[:, 2]


def input_levels(t, v):
    """The values that v rests at: clusters (width LEVEL_TOL of the swing) holding LEVEL_DWELL of time."""
    swing = float(v.max() - v.min())
    if swing <= 0.0:
        return [], 0.0
    tol = LEVEL_TOL * swing
    dwell = np.empty_like(t)  # the time each sample stands for (trapezoid weights)
    dwell[1:-1] = (t[2:] - t[:-2]) / 2
    dwell[0] = (t[1] - t[0]) / 2
    dwell[-1] = (t[-1] - t[-2]) / 2
    order = np.argsort(v, kind="stable")
    values, weights = v[order], dwell[order]
    levels = []
    first = 0
    while first < len(values):
        last = int(np.searchsorted(values, values[first] + tol, side="right"))
        weight = weights[first:last].sum()
        if weight >= LEVEL_DWELL * (t[-1] - t[0]):
            levels.append(float(np.average(values[first:last], weights=weights[first:last])))
        first = last
    return levels, tol


def input_edges(t, v):
    """Per input edge, in time order: (midpoint time, time it leaves its level, level before, after)."""
    levels, tol = input_levels(t, v)
    if len(levels) < 2:
        return []
    levels = np.array(levels)
    nearest = np.argmin(np.abs(v[:, None] - levels[None, :]), axis=1)
    at_level = np.abs(v - levels[nearest]) <= tol
    index = np.flatnonzero(at_level)  # samples resting at a level; the rest are on an edge
    label = nearest[index]
    edges = []
    for k in np.flatnonzero(np.diff(label) != 0):
        i, j = int(index[k]), int(index[k + 1])  # last sample at the old level, first at the new one
        before, after = float(levels[label[k]]), float(levels[label[k + 1]])
        mid = (before + after) / 2
        side = np.sign(v[i : j + 1] - mid)
        c = i + int(np.flatnonzero(side[1:] != side[0])[0])  # last sample short of the midpoint
        frac = (mid - v[c]) / (v[c + 1] - v[c])
        edges.append((float(t[c] + frac * (t[c + 1] - t[c])), float(t[i]), before, after))
    return edges


def sample_at(t, y, when):
    """y linearly interpolated at time when."""
    return float(np.interp(when, t, y))


def window_mean(t, y, start, stop):
    """Time-weighted (trapezoid) mean of y over [start, stop], with interpolated ends."""
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    yw = np.concatenate(([sample_at(t, y, start)], y[inside], [sample_at(t, y, stop)]))
    if stop <= start:
        return float(yw[0])
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2 / (stop - start))


def settle_edge(t, vout, t_mid, t_end, final, band):
    """Last time after t_mid that |vout - final| > band, counted from t_mid; None if never outside."""
    inside = (t > t_mid) & (t <= t_end)
    tw = np.concatenate(([t_mid], t[inside]))
    err = np.concatenate(([sample_at(t, vout, t_mid)], vout[inside])) - final
    out = np.flatnonzero(np.abs(err) > band)
    if out.size == 0:
        return None
    i = int(out[-1])
    if i == len(err) - 1:
        return float("inf")  # still outside the band at the end of the hold
    edge = band if err[i] > 0 else -band
    frac = (err[i] - edge) / (err[i] - err[i + 1])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]) - t_mid)


def measure(t, vsrc, vout, rest, step, n_edges):
    """Per edge (output direction, figure in s, message or None); raise RecordError if cut."""
    edges = input_edges(t, vsrc)
    if not edges:
        raise RecordError("v(vsrc) never steps: not a record of the settle deck")
    if len(edges) < n_edges:
        raise RecordError(f"truncated: input edges found: {len(edges)}, made by the deck: {n_edges}")
    if len(edges) > n_edges:
        raise RecordError(f"input edges found: {len(edges)}, made by the deck: {n_edges}: not its record")
    mids = [edge[0] for edge in edges]
    holds = [end - mid for mid, end in zip(mids, mids[1:] + [float(t[-1])])]
    reads = [edge[1] for edge in edges[1:]] + [float(t[-1])]  # the output is read up to here
    if holds[-1] < (1 - HOLD_TOL) * holds[0]:
        raise RecordError(
            f"truncated: the last hold lasts {holds[-1] * 1e9:.1f} ns, "
            f"the first {holds[0] * 1e9:.1f} ns (the deck makes them equal)"
        )
    results = []
    previous = float(t[0])
    for k, ((t_mid, t_leave, before, after), t_end, hold) in enumerate(zip(edges, reads, holds), start=1):
        rising = after < before  # the stage inverts: a falling input makes a rising output
        expected = step if rising else -step
        final = window_mean(t, vout, t_end - WINDOW * hold, t_end)
        start = window_mean(t, vout, t_leave - WINDOW * (t_mid - previous), t_leave)
        previous = t_mid
        why = []
        if abs((final - start) - expected) > STEP_TOL * step:
            why.append(f"its step is {final - start:+.4f} V, expected {expected:+.4f} V within 2%")
        if k == 1 and abs(start - rest) > REST_TOL:
            why.append(f"it starts at {start:.4f} V, not within 50 mV of the rest level {rest:.4f} V")
        settle = settle_edge(t, vout, t_mid, t_end, final, BAND * step)
        if settle is None:
            why.append("the output never leaves the 0.1% band")
        elif settle == float("inf") and not why:
            why.append("it is still outside the 0.1% band at the end of its hold")
        direction = "rise" if rising else "fall"
        if why:
            message = (
                f"settling: edge {k} (output {direction}s) scores its hold, "
                f"{hold * 1e9:.3f} ns: {'; '.join(why)}"
            )
            results.append((direction, hold, message))
        else:
            results.append((direction, settle, None))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="0.1% settling time of the settle bench's record.")
    parser.add_argument("file", help="wrdata record: time, v(vsrc), v(vout)")
    parser.add_argument("--rest", type=float, default=1.0, help="output rest (reset) level, V")
    parser.add_argument("--step", type=float, default=1.0, help="expected output step size, V")
    parser.add_argument("--edges", type=int, default=2, help="input edges the deck makes (>= 2)")
    args = parser.parse_args(argv)
    if args.step <= 0 or args.edges < 2:
        parser.error("--step must be positive and --edges at least 2")
    try:
        t, vsrc, vout = read_record(args.file)
        results = measure(t, vsrc, vout, args.rest, args.step, args.edges)
        worst = {}
        for direction, figure, _ in results:
            worst[direction] = max(figure, worst.get(direction, 0.0))
        if len(worst) < 2:
            raise RecordError("the input's edges all go one way: no rising and falling output pair")
    except RecordError as err:
        print(f"settling.py: error: {err}", file=sys.stderr)
        return 1
    for _, _, message in results:
        if message:
            print(message)
    print(f"t_rise_ns = {worst['rise'] * 1e9:.3f}")
    print(f"t_fall_ns = {worst['fall'] * 1e9:.3f}")
    print(f"t_settle_ns = {max(worst.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
