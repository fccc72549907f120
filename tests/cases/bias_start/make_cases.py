#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the bias_start.py test tables
# ---------------------------------------------------------------------------
# Every *.dat file in this folder is written by this script, in the format of the bias_start deck's
# `wrdata bias_start.dat i7` (wr_singlescale, wr_vecnames, numdgt 10). Rerun it after any change here.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from case_tools import cut_at_time, replace_field, wrdata_text, write_files  # noqa: E402

US      = 1e-6
STOP    = 250 * US      # the deck's tstop
STEP    = 0.5 * US
LEAKAGE = 1e-9
LN10    = math.log(10.0)


def time_grid():
    return np.round(np.arange(0.0, STOP + STEP / 2, STEP), 12)


def exponential(t, start_us, tau_us, final):
    x = np.maximum(t - start_us * US, 0.0)
    return np.where(t > start_us * US, final * (1.0 - np.exp(-x / (tau_us * US))), 0.0) + LEAKAGE


def settled_us(start_us, tau_us):
    # last time outside +-10% of the final value
    return start_us + tau_us * LN10


def table_text(t, current, names=("time", "i7")):
    return wrdata_text(names, t, current)


def table(current):
    t = time_grid()
    return table_text(t, current(t))


def cut_at(text, stop_us):
    return cut_at_time(text, stop_us * US)


def build():
    """Every case: name -> (table text or None for no file, {fast: expected t_start_us} or None)."""
    grid = time_grid()
    fast = table(lambda t: exponential(t, 10.0, 5.0, 70e-6))
    slow = table(lambda t: exponential(t, 40.0, 20.0, 17.5e-6))
    return {
        # 70 uA reached with tau 5 us from 10 us: 21.51 us; a slow-mode run checks against 17.5 uA
        "known_fast.dat": (fast, {1: settled_us(10.0, 5.0), 0: settled_us(10.0, 5.0)}),
        # 17.5 uA is a slow-mode bias and a dead fast-mode one (under 35 uA)
        "known_slow.dat": (slow, {0: settled_us(40.0, 20.0), 1: 250.0}),
        # the core starts at 245 us: its last sample is still outside the band
        "late_start.dat": (table(lambda t: exponential(t, 245.0, 5.0, 70e-6)), {1: 250.0}),
        # a dead bias at its leakage
        "never_starts.dat": (table(lambda t: 2e-9 + 0 * t), {1: 250.0, 0: 250.0}),
        # records that are errors: no figure, non-zero exit
        "truncated.dat": (cut_at(fast, 200.0), None),
        "garbled_text.dat": (replace_field(fast, 150, 1, "7.0000000000e-O5"), None),
        "garbled_names.dat": (table_text(grid, np.full(grid.shape, 70e-6), ("time", "i5")), None),
        "empty.dat": ("", None),
        "missing.dat": (None, None),
    }


CASES = {name: expected for name, (_, expected) in build().items()}


def main():
    write_files(HERE, build())


if __name__ == "__main__":
    main()
