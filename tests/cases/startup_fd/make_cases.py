#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the startup_fd.py test tables
# ---------------------------------------------------------------------------
# Every *.dat file in this folder is written by this script, in the format of the startup_fd deck's
# `wrdata startup.dat ia ib ic id v(cma) v(cmb) v(cmc) v(cmd)` (wr_singlescale, wr_vecnames, numdgt 10).
# Rerun it after any change here.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from case_tools import cut_at_time, drop_field, replace_field, wrdata_text, write_files  # noqa: E402

NAMES   = ("time", "ia", "ib", "ic", "id", "v(cma)", "v(cmb)", "v(cmc)", "v(cmd)")
US      = 1e-6
STOP    = 250 * US      # the deck's tstop
STEP    = 1.0 * US
FINAL   = 230e-6        # a fast-mode current over half the 240 uA design current
LEAKAGE = 1e-9
LN10    = math.log(10.0)


# ---------------------------------------------------------------------------
# Current and common-mode shapes
# ---------------------------------------------------------------------------

def time_grid():
    return np.round(np.arange(0.0, STOP + STEP / 2, STEP), 12)


def current(t, start_us, tau_us, final=FINAL):
    x = np.maximum(t - start_us * US, 0.0)
    return np.where(t > start_us * US, final * (1.0 - np.exp(-x / (tau_us * US))), 0.0) + LEAKAGE


def current_us(start_us, tau_us):
    # last time outside +-10% of the final value
    return start_us + tau_us * LN10


def common_mode(t, start_v, tau_us):
    # the output common mode decays from start_v to VCM
    return start_v * np.exp(-t / (tau_us * US))


def common_mode_us(start_v, tau_us):
    # last time outside +-20 mV
    return tau_us * math.log(abs(start_v) / 0.020)


def table(starts):
    """starts: four (current(t), common mode(t)) pairs, for the ramp, held, high and low starts."""
    t = time_grid()
    return wrdata_text(NAMES, t, *[shape(t) for shape, _ in starts], *[shape(t) for _, shape in starts])


def quick():
    return (lambda t: current(t, 1.0, 0.2), lambda t: common_mode(t, 2.3, 0.5))


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def build():
    """Every case: name -> (table text or None for no file, expected (ramp, held, high, low) in us or None)."""
    fast = quick()
    fast_us = max(current_us(1.0, 0.2), common_mode_us(2.3, 0.5))
    # the ramp's current and common mode: 46.05 us of current, 25.14 us of common mode
    ramp = (lambda t: current(t, 0.0, 20.0), lambda t: common_mode(t, 0.5, 7.81))
    ramp_us = current_us(0.0, 20.0)
    # a rail start whose common mode is the later: 41.51 us of current, 57.2 us of common mode
    slow_cm = (lambda t: current(t, 30.0, 5.0), lambda t: common_mode(t, 2.3, 12.0))
    slow_cm_us = common_mode_us(2.3, 12.0)
    # the swapped CMFB: the current is sound, the outputs stay at a rail
    latched = (lambda t: current(t, 1.0, 0.2), lambda t: 2.3 + 0 * t)
    grid = time_grid()
    known = table([ramp, fast, fast, fast])
    return {
        "known.dat": (known, (ramp_us, fast_us, fast_us, fast_us)),
        # unequal starts, the high and the low rail start the worst in turn
        "high_worst.dat": (table([ramp, fast, slow_cm, fast]), (ramp_us, fast_us, slow_cm_us, fast_us)),
        "low_worst.dat": (table([ramp, fast, fast, slow_cm]), (ramp_us, fast_us, fast_us, slow_cm_us)),
        # outputs latched at a rail in both rail starts
        "latched.dat": (table([ramp, fast, latched, latched]), (ramp_us, fast_us, 250.0, 250.0)),
        # a dead bias in the held start
        "never_starts.dat": (table([ramp, (lambda t: 2e-6 + 0 * t, fast[1]), fast, fast]),
                             (ramp_us, 250.0, fast_us, fast_us)),
        # records that are errors: no figure, non-zero exit
        "truncated_120us.dat": (cut_at_time(known, 120 * US), None),
        "garbled_text.dat": (replace_field(known, 150, 6, "2.0000000000e-O4"), None),
        "garbled_columns.dat": (drop_field(known, 150), None),
        "garbled_header.dat": (known.split("\n", 1)[1], None),
        "garbled_names.dat": (wrdata_text(("time", "ia", "ib", "ic", "id", "v(cmb)", "v(cma)", "v(cmc)", "v(cmd)"),
                                          grid, *[np.ones_like(grid)] * 8), None),
        "garbled_nan.dat": (replace_field(known, 150, 7, "nan"), None),
        "empty.dat": ("", None),
        "missing.dat": (None, None),
    }


CASES = {name: expected for name, (_, expected) in build().items()}


def main():
    write_files(HERE, build())


if __name__ == "__main__":
    main()
