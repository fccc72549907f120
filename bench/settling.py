#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settling.py: 0.1% settling time from the settle bench
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from wrdata import TableError, read_table

COLUMNS = ("time", "v(vsrc)", "v(vout)")    # the output column's name can be given (--output)

# levels, windows and validity
LEVEL_TOL   = 0.01   # a sample within 1% of the input's swing is at a level
LEVEL_DWELL = 0.01   # a level holds at least 1% of the record
WINDOW      = 0.10   # final value and start level: mean over the last 10% of an interval
STEP_TOL    = 0.02   # step size within 2% (design review DR5)
REST_TOL    = 0.050  # first edge starts within 50 mV of the rest level, V (design review DR5)
BAND        = 1e-3   # 0.1% of the step
HOLD_TOL    = 0.01   # the deck makes the holds equal: a last hold over 1% short is a cut record


def read_record(path, output=COLUMNS[2]):
    data = read_table(path, COLUMNS[:2] + (output.lower(),))
    return data[:, 0], data[:, 1], data[:, 2]


def input_levels(t, v):
    """The values that v rests at, and the tolerance of a sample at one."""
    swing = float(v.max() - v.min())
    if swing <= 0.0:
        return [], 0.0
    tol = LEVEL_TOL * swing

    # trapezoid weights
    dwell = np.empty_like(t)
    dwell[1:-1] = (t[2:] - t[:-2]) / 2
    dwell[0] = (t[1] - t[0]) / 2
    dwell[-1] = (t[-1] - t[-2]) / 2

    # clusters one tolerance wide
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
    # v(vsrc) is the ideal source ahead of the 5 kOhm pixel impedance, so its edges are the stimulus's own.
    levels, tol = input_levels(t, v)
    if len(levels) < 2:
        return []
    levels = np.array(levels)
    nearest = np.argmin(np.abs(v[:, None] - levels[None, :]), axis=1)
    at_level = np.abs(v - levels[nearest]) <= tol
    index = np.flatnonzero(at_level)  # samples at a level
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
        return float("inf")
    edge = band if err[i] > 0 else -band
    frac = (err[i] - edge) / (err[i] - err[i + 1])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]) - t_mid)


def measure(t, vsrc, vout, rest, step, n_edges):
    """Per edge (output direction, figure in s, message or None)."""
    edges = input_edges(t, vsrc)
    if not edges:
        raise TableError("v(vsrc) never steps: not a record of the settle deck")
    if len(edges) < n_edges:
        raise TableError(f"truncated: input edges found: {len(edges)}, made by the deck: {n_edges}")
    if len(edges) > n_edges:
        raise TableError(f"input edges found: {len(edges)}, made by the deck: {n_edges}: not its record")

    # holds run midpoint to midpoint
    mids = [edge[0] for edge in edges]
    holds = [end - mid for mid, end in zip(mids, mids[1:] + [float(t[-1])])]

    # The output answers the next input edge during that edge's first half, so it is read, and its final
    # value taken, only up to where the input leaves its level for the next edge.
    reads = [edge[1] for edge in edges[1:]] + [float(t[-1])]
    if holds[-1] < (1 - HOLD_TOL) * holds[0]:
        raise TableError(
            f"truncated: the last hold lasts {holds[-1] * 1e9:.1f} ns, "
            f"the first {holds[0] * 1e9:.1f} ns (the deck makes them equal)"
        )

    results = []
    previous = float(t[0])
    for k, ((t_mid, t_leave, before, after), t_end, hold) in enumerate(zip(edges, reads, holds), start=1):
        rising = after < before  # the stage inverts: a falling input makes a rising output
        expected = step if rising else -step

        # an edge's start level is the previous edge's final value
        final = window_mean(t, vout, t_end - WINDOW * hold, t_end)
        start = window_mean(t, vout, t_leave - WINDOW * (t_mid - previous), t_leave)
        previous = t_mid

        # validity (design review DR5)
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

        # An invalid edge, or one still outside the band at the end, scores its hold, which fails the row.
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
    parser.add_argument("file", help="wrdata record: time, v(vsrc) and the output")
    parser.add_argument("--output", default=COLUMNS[2], help="the output column's name (default v(vout))")
    parser.add_argument("--rest", type=float, default=1.0, help="output rest (reset) level, V")
    parser.add_argument("--step", type=float, default=1.0, help="expected output step size, V")
    parser.add_argument("--edges", type=int, default=2, help="input edges the deck makes (>= 2)")
    args = parser.parse_args(argv)
    if args.step <= 0 or args.edges < 2:
        parser.error("--step must be positive and --edges at least 2")

    try:
        t, vsrc, vout = read_record(args.file, args.output)
        results = measure(t, vsrc, vout, args.rest, args.step, args.edges)
        worst = {}
        for direction, figure, _ in results:
            worst[direction] = max(figure, worst.get(direction, 0.0))
        if len(worst) < 2:
            raise TableError("the input's edges all go one way: no rising and falling output pair")
    except TableError as err:
        print(f"settling.py: error: {err}", file=sys.stderr)
        return 1

    # message lines never hold " = ", which the sign-off would judge as a figure
    for _, _, message in results:
        if message:
            print(message)
    print(f"t_rise_ns = {worst['rise'] * 1e9:.3f}")
    print(f"t_fall_ns = {worst['fall'] * 1e9:.3f}")
    print(f"t_settle_ns = {max(worst.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
