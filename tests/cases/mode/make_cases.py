#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the mode bench's test records
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Timeline of bench/mode.sp
# ---------------------------------------------------------------------------
NS, US = 1e-9, 1e-6
VDD        = 3.3
T_FALL     = 2100 * NS                  # RST falls, 2 ns edge
T_EDGE     = T_FALL + 300 * NS          # input edge starts, 10 ns long
T_MID      = T_EDGE + 5 * NS            # its midpoint
T_CHANGE   = T_FALL + 150 * NS          # MODE of the mid-conversion lane
SETTLE     = {1: 400 * NS, 0: 1600 * NS}
GRID       = {"50n": 50 * NS, "100n": 100 * NS, "200n": 200 * NS, "500n": 500 * NS, "1u": 1 * US, "2u": 2 * US}
REST, STEP = 1.0, 1.0
TAU_OUT    = 30 * NS                    # the reference's step response
IN_RESET   = 30e-3                      # every lane's error while RST is high, in V


def late_read(fast):
    return T_MID + SETTLE[fast]


def stop(fast):
    return late_read(fast) + 20 * NS


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def time_grid(fast):
    points = list(np.arange(0.0, stop(fast), 100 * NS))
    for length in GRID.values():
        points += [T_FALL - length, T_FALL - length + 1 * NS, T_FALL - length + 2 * NS]
    points += [T_FALL, T_FALL + 1 * NS, T_FALL + 2 * NS, T_CHANGE, T_CHANGE + 1 * NS, T_CHANGE + 2 * NS]
    points += [T_EDGE - 10 * NS] + list(T_EDGE + np.arange(0, 11) * NS)
    points += list(T_EDGE + 10 * NS + np.arange(1, 11) * 20 * NS)
    points += [late_read(fast), late_read(fast) + 10 * NS, stop(fast)]
    return np.unique(np.round(np.array(points), 15))


def ramp(t, start, before, after, length=2 * NS):
    return before + (after - before) * np.clip((t - start) / length, 0.0, 1.0)


def reference(t, dead=False):
    if dead:
        return np.full_like(t, REST)
    x = np.maximum(t - T_MID, 0.0)
    return REST + STEP * (1.0 - np.exp(-x / TAU_OUT)) * (t > T_MID)


def lane_error(t, fast, early, late):
    """Error of a lane against the reference: early read up to the input edge, late read after it."""
    error = np.where(t < T_FALL + 2 * NS, IN_RESET, early)
    error = np.where(t >= T_MID, late, error)
    return np.where(t > late_read(fast) + 5 * NS, 0.0, error)


def record(fast, errors, dv_mv, dead=False):
    """wrdata's text; errors: grid name -> (early, late) in mV."""
    t = time_grid(fast)
    old, new = (0.0, VDD) if fast else (VDD, 0.0)
    ref = reference(t, dead)
    columns = {
        "time": t,
        "v(vsrc)": ramp(t, T_EDGE, 2.0, 1.75, 10 * NS),
        "v(rstref)": ramp(t, T_FALL, VDD, 0.0),
        "v(moderef)": np.full_like(t, new),
        "v(voutref)": ref,
        "v(modemid)": ramp(t, T_CHANGE, old, new),
        "v(voutmid)": ref + np.where(t > T_CHANGE, dv_mv * 1e-3, 0.0),
    }
    for name, length in GRID.items():
        early, late = errors[name]
        columns[f"v(mode{name})"] = ramp(t, T_FALL - length, old, new)
        columns[f"v(vout{name})"] = ref + lane_error(t, fast, early * 1e-3, late * 1e-3)
    lines = ["".join(f" {name:<15s}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def exponential(amplitude_mv, tau, scale_early=1.0, scale_late=1.0):
    return {
        name: (scale_early * amplitude_mv * math.exp(-length / tau), scale_late * amplitude_mv * math.exp(-length / tau))
        for name, length in GRID.items()
    }


def listed(values_mv):
    return {name: (value, value) for name, value in zip(GRID, values_mv)}


# ---------------------------------------------------------------------------
# Cases: name -> (fast, text or None, expected t_mode_us or None, expected dv_mode_mv)
# ---------------------------------------------------------------------------
def build():
    tau_fast, tau_slow = 100 * NS, 200 * NS
    into_fast = record(1, exponential(16.0, tau_fast), 12.5)
    relapse = [9.0, 4.0, 0.5, 1.5, 0.0, 0.0]
    relapse_us = (0.5 + 0.5 * math.log(1.5) / math.log(1.5 / 1e-3))
    return {
        # 16 mV exp(-T / tau) crosses 1 mV at tau ln 16
        "into_fast_tau100.dat": (1, into_fast, 0.1 * math.log(16), 12.5),
        "into_slow_tau200.dat": (0, record(0, exponential(16.0, tau_slow), -20.0), 0.2 * math.log(16), -20.0),
        # the worse of the two reads, each way round, one of them negative
        "worse_early.dat": (1, record(1, exponential(-16.0, tau_fast, 1.0, -0.5), 3.0), 0.1 * math.log(16), 3.0),
        "worse_late.dat": (1, record(1, exponential(16.0, tau_fast, 0.5, 1.0), 3.0), 0.1 * math.log(16), 3.0),
        # a lane back outside the band after one inside; the next lane's zero error is floored at 1 uV
        "late_relapse.dat": (1, record(1, listed(relapse), 0.0), relapse_us, 0.0),
        "never_settles.dat": (1, record(1, listed([3.0] * 6), 40.0), 2.0, 40.0),
        "all_within.dat": (1, record(1, listed([0.5] * 6), 40.0), 0.05, 40.0),
        # the reference lane makes no step: the run's length
        "dead_reference.dat": (1, record(1, listed([0.0] * 6), 0.0, dead=True), stop(1) / US, 0.0),
        # errors: no figure
        "empty.dat": (1, "", None, None),
        "cut_before_read.dat": (1, cut_lines(into_fast, 0.85), None, None),
        "partial_line.dat": (1, cut_chars(into_fast, 0.9), None, None),
        "garbled.dat": (1, garble(into_fast), None, None),
        "missing.dat": (1, None, None, None),
    }


def cut_lines(text, keep):
    lines = text.split("\n")[:-1]
    return "\n".join(lines[: int(len(lines) * keep)]) + "\n"


def cut_chars(text, keep):
    cut = int(len(text) * keep)
    while text[cut - 1] in " \n":
        cut -= 1
    return text[:cut]


def garble(text):
    lines = text.split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    return "\n".join(lines)


CASES = {name: (fast, t_mode, dv_mode) for name, (fast, _, t_mode, dv_mode) in build().items()}


def main():
    for name, (_, text, _, _) in build().items():
        if text is not None:
            (HERE / name).write_text(text, encoding="ascii")


if __name__ == "__main__":
    main()
