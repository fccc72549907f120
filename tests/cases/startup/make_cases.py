#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the startup.py test tables
# ---------------------------------------------------------------------------
# Every *.dat file in this folder is written by this script, in the format of the startup deck's
# `wrdata startup.dat ia ib` (wr_singlescale, wr_vecnames, numdgt 10). Rerun it after any change here.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from case_tools import cut_at_time, drop_field, replace_field, wrdata_text, write_files  # noqa: E402
NAMES = ("time", "ia", "ib")

US      = 1e-6
STOP    = 250 * US      # the deck's tstop
STEP    = 1.0 * US
FINAL   = 200e-6
LEAKAGE = 1e-9
LN10    = math.log(10.0)


# ---------------------------------------------------------------------------
# Current shapes
# ---------------------------------------------------------------------------

def time_grid():
    return np.round(np.arange(0.0, STOP + STEP / 2, STEP), 12)


def exponential(t, start_us, tau_us, final=FINAL):
    x = np.maximum(t - start_us * US, 0.0)
    return np.where(t > start_us * US, final * (1.0 - np.exp(-x / (tau_us * US))), 0.0) + LEAKAGE


def exponential_us(start_us, tau_us):
    # last time outside +-10% of the final value
    return start_us + tau_us * LN10


def supply_ramp(t):
    # the current follows the 100 us supply ramp, then holds
    return FINAL * np.clip(t / (100 * US), 0.0, 1.0) + LEAKAGE


# ---------------------------------------------------------------------------
# Table text
# ---------------------------------------------------------------------------

def table_text(t, ramp, held, names=NAMES):
    return wrdata_text(names, t, ramp, held)


def table(ramp, held):
    t = time_grid()
    return table_text(t, ramp(t), held(t))


def cut_at(text, stop_us):
    return cut_at_time(text, stop_us * US)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def build():
    """Every case: name -> (table text or None for no file, expected (t_ramp_us, t_held_us) or None)."""
    grid = time_grid()
    quick = lambda t: exponential(t, 1.0, 0.2)  # noqa: E731
    known = table(supply_ramp, quick)
    early = lambda t: exponential(t, 0.0, 20.0)  # noqa: E731
    later = lambda t: exponential(t, 30.0, 5.0)  # noqa: E731
    return {
        # the ramp's current reaches 90% of its final value at 90 us
        "known_ramp.dat": (known, (90.0, exponential_us(1.0, 0.2))),
        # unequal starts, 46.05 and 41.51 us, in both orders
        "ramp_worse.dat": (table(early, later), (exponential_us(0.0, 20.0), exponential_us(30.0, 5.0))),
        "held_worse.dat": (table(later, early), (exponential_us(30.0, 5.0), exponential_us(0.0, 20.0))),
        # the held core starts at 230 us: its last 10% averages 124 uA, and its last sample is outside
        "late_start.dat": (table(early, lambda t: exponential(t, 230.0, 5.0)), (exponential_us(0.0, 20.0), 250.0)),
        # the held core stays at its start-up leg's 2 uA
        "never_starts.dat": (table(early, lambda t: 2e-6 + 0 * t), (exponential_us(0.0, 20.0), 250.0)),
        # 80 uA is a slow-mode bias (over 30 uA) and a dead fast-mode one (under 105 uA)
        "slow_mode.dat": (
            table(lambda t: exponential(t, 0.0, 20.0, 80e-6), lambda t: exponential(t, 0.0, 2.0, 80e-6)),
            (exponential_us(0.0, 20.0), exponential_us(0.0, 2.0)),
        ),
        # records that are errors: no figure, non-zero exit
        "truncated_120us.dat": (cut_at(known, 120.0), None),
        "truncated_two_steps.dat": (cut_at(known, 248.0), None),
        "garbled_text.dat": (replace_field(known, 150, 1, "2.0000000000e-O4"), None),
        "garbled_columns.dat": (drop_field(known, 150), None),
        "garbled_header.dat": (known.split("\n", 1)[1], None),
        "garbled_names.dat": (table_text(grid, supply_ramp(grid), quick(grid), ("time", "ib", "ia")), None),
        "garbled_nan.dat": (replace_field(known, 150, 2, "nan"), None),
        "garbled_inf.dat": (replace_field(known, 150, 1, "inf"), None),
        "garbled_cut_line.dat": (known[: known.rindex("e-04")], None),
        "empty.dat": ("", None),
        "missing.dat": (None, None),
    }


CASES = {name: expected for name, (_, expected) in build().items()}


def main():
    write_files(HERE, build())


if __name__ == "__main__":
    main()
