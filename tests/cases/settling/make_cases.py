#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the settling.py test waveforms
# ---------------------------------------------------------------------------
# Every *.dat file in this folder is written by this script, in the format of the settle deck's
# `wrdata settle.dat v(vsrc) v(vout)` with wr_singlescale and wr_vecnames, as ngspice 45 writes it.
# Rerun it after any change here.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from case_tools import write_files  # noqa: E402
NAMES = ("time", "v(vsrc)", "v(vout)")

# the deck's timeline: holds of four times the 400 ns limit
NS         = 1e-9
EDGE       = 10 * NS
HOLD       = 1600 * NS
START1     = 200 * NS
START2     = START1 + HOLD
MID1, MID2 = START1 + EDGE / 2, START2 + EDGE / 2
STOP       = MID2 + HOLD
VSRC_REST, VSRC_LOW = 1.5, 1.25
REST, GAIN = 1.0, -4.0
LN1000     = math.log(1000.0)
HOLD_NS    = HOLD / NS


def time_grid():
    # uneven, as ngspice's: 20 ns at rest, 1 ns on the edges, then 0.5 ns growing 8% a step to 10 ns
    points = list(np.arange(0.0, START1, 20 * NS))
    for start, end in ((START1, START2), (START2, STOP)):
        points += list(start + np.arange(0, 11) * NS)
        t, dt = start + EDGE, 0.5 * NS
        while t + dt < end - 1e-15:
            t += dt
            points.append(t)
            dt = min(dt * 1.08, 10 * NS)
    points.append(STOP)
    return np.unique(np.round(np.array(points), 15))


def input_wave(t):
    """Ideal source: 1.5 V, down 0.25 V (10 ns edge) at START1, back up at START2."""
    down = np.clip((t - START1) / EDGE, 0.0, 1.0)
    up = np.clip((t - START2) / EDGE, 0.0, 1.0)
    return VSRC_REST + (VSRC_LOW - VSRC_REST) * (down - up)


def exponential(x, tau):
    """Unit step response of one pole, from the input edge's midpoint (x from the ramp's start)."""
    xs = np.maximum(x - EDGE / 2, 0.0)
    return np.where(x > EDGE / 2, 1.0 - np.exp(-xs / tau), 0.0)


def ramp_pole(x, tau):
    """Unit response of one pole to the input's ramp (EDGE long), x from the ramp's start."""
    xs = np.maximum(x, 0.0)
    during = (xs - tau * (1.0 - np.exp(-xs / tau))) / EDGE
    after = 1.0 - (tau / EDGE) * (math.exp(EDGE / tau) - 1.0) * np.exp(-xs / tau)
    return np.where(xs < EDGE, during, after)


def ramp_pole_ns(tau_ns):
    # One pole driven by the 10 ns ramp T answers from the ramp's start, with an error of
    # (tau / T)(exp(T / tau) - 1) exp(-x / tau) after it, so it settles from the midpoint as below.
    ramp = EDGE / NS
    return tau_ns * math.log(1000 * (tau_ns / ramp) * (math.exp(ramp / tau_ns) - 1)) - ramp / 2


def ringing(x, tau, period):
    """Unit step response of two complex poles (decay tau, ringing period), from x = 0."""
    w = 2 * math.pi / period
    xs = np.maximum(x, 0.0)
    g = 1.0 - np.exp(-xs / tau) * (np.cos(w * xs) + np.sin(w * xs) / (w * tau))
    return np.where(x > 0, g, 0.0)


def ringing_mid(x, tau, period):
    """ringing from the input edge's midpoint, x from the ramp's start."""
    return ringing(x - EDGE / 2, tau, period)


def output_wave(t, rise, fall, gain=GAIN, offset=0.0, clip=None):
    """Output: rests at REST, rises by gain x input step on the first edge, falls back on the second."""
    step = gain * (VSRC_LOW - VSRC_REST)
    v = REST + offset + step * rise(t - START1) - step * fall(t - START2)
    if clip is not None:
        v = np.minimum(v, clip)
    return v


def last_exit_ns(g, band=1e-3, span=HOLD):
    """Last time that |1 - g| > band, in ns: a 50 ps grid, then bisection."""
    x = np.arange(0.0, span, 50e-12)
    out = np.flatnonzero(np.abs(1.0 - g(x)) > band)
    lo, hi = x[out[-1]], x[out[-1] + 1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(1.0 - g(np.array([mid]))[0]) > band else (lo, mid)
    return lo / NS


def record_text(t, vsrc, vout):
    """wrdata's text: header of names, then '% .8e ' per value, each line ending with a line end."""
    lines = ["".join(f" {name:<15s}" for name in NAMES)]
    for row in zip(t, vsrc, vout):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def exp_case(tau_rise_ns, tau_fall_ns, shape=exponential, **kw):
    t = time_grid()
    rise = lambda x: shape(x, tau_rise_ns * NS)  # noqa: E731
    fall = lambda x: shape(x, tau_fall_ns * NS)  # noqa: E731
    return record_text(t, input_wave(t), output_wave(t, rise, fall, **kw))


RING_TAU_NS, RING_PERIOD_NS, FALL_TAU_NS = 40.0, 60.0, 25.0


def ring_case():
    t = time_grid()
    rise = lambda x: ringing_mid(x, RING_TAU_NS * NS, RING_PERIOD_NS * NS)  # noqa: E731
    fall = lambda x: exponential(x, FALL_TAU_NS * NS)  # noqa: E731
    return record_text(t, input_wave(t), output_wave(t, rise, fall))


def cut_lines(text, keep):
    """The first keep fraction of the record's lines, whole (a run stopped on a line boundary)."""
    lines = text.split("\n")[:-1]
    return "\n".join(lines[: int(len(lines) * keep)]) + "\n"


def cut_chars(text, keep):
    """The first keep fraction of the record's characters (a write cut mid-line)."""
    cut = int(len(text) * keep)
    assert text[cut - 1] not in " \n"
    return text[:cut]


def build():
    """Every case: name -> (file text or None for no file, expected (t_rise_ns, t_fall_ns) or None)."""
    tau = LN1000  # a figure of tau ns settles in tau ln(1000) ns
    exp30 = exp_case(30, 30)
    ring_rise = float(last_exit_ns(lambda x: ringing(x, RING_TAU_NS * NS, RING_PERIOD_NS * NS)))
    return {
        # exponential from the midpoint, equal edges, tau = 30 ns: 207.233 ns both ways
        "exp_tau30.dat": (exp30, (30 * tau, 30 * tau)),
        # worst-of over unequal edges, both orders: one pole driven by the ramp, tau 40 and 20 ns
        "rise_slower.dat": (exp_case(40, 20, ramp_pole), (ramp_pole_ns(40), ramp_pole_ns(20))),
        "fall_slower.dat": (exp_case(20, 40, ramp_pole), (ramp_pole_ns(20), ramp_pole_ns(40))),
        # ringing rise: the last exit from the band counts, not the first entry
        "ring_rise.dat": (ring_case(), (ring_rise, FALL_TAU_NS * tau)),
        # invalid outputs (DR5): each edge scores its hold, 1600 ns
        "flat.dat": (exp_case(30, 30, gain=0.0), (HOLD_NS, HOLD_NS)),
        "step_075.dat": (exp_case(30, 30, gain=-3.0), (HOLD_NS, HOLD_NS)),
        "clipped.dat": (exp_case(30, 30, clip=1.85), (HOLD_NS, HOLD_NS)),
        "off_rest.dat": (exp_case(30, 30, offset=0.1), (HOLD_NS, 30 * tau)),
        # records that are errors: no figure, non-zero exit
        "empty.dat": ("", None),
        "trunc_partial_line.dat": (cut_chars(exp30, 0.8), None),
        "trunc_short_hold.dat": (cut_lines(exp30, 0.8), None),
        "trunc_one_edge.dat": (cut_lines(exp30, 0.4), None),
        "missing.dat": (None, None),
    }


CASES = {name: expected for name, (_, expected) in build().items()}


def main():
    write_files(HERE, build())


if __name__ == "__main__":
    main()
