# ---------------------------------------------------------------------------
# startup_fd.py: start-up time of the differential version
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from startup import read_record, start_time
from wrdata import TableError

DESIGN_UA = {1: 240.0, 0: 70.0}        # the differential version's current budgets, fast and slow
CM_BAND   = 0.020                      # output common mode within 20 mV of VCM
STARTS    = ("ramp", "held", "high", "low")
COLUMNS   = ("time", "ia", "ib", "ic", "id", "v(cma)", "v(cmb)", "v(cmc)", "v(cmd)")


def cm_time(time, error):
    """(time in us from which |error| stays within the band, why the run's length is scored, or '')."""
    outside = np.flatnonzero(np.abs(error) > CM_BAND)
    if len(outside) == 0:
        return 0.0, ""
    if outside[-1] == len(time) - 1:
        return time[-1] * 1e6, f"its output common mode is {1e3 * error[-1]:+.1f} mV from VCM at the end"
    return time[outside[-1] + 1] * 1e6, ""


def main():
    parser = argparse.ArgumentParser(description="Start-up time, the worst of four starts.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--fast", type=float, choices=(0.0, 1.0), required=True, help="mode: 1 fast, 0 slow")
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time, s")
    args = parser.parse_args()
    if args.stop <= 0:
        parser.error("--stop must be positive")

    path = args.folder / "startup.dat"
    try:
        rows = read_record(path, args.stop, COLUMNS)
    except TableError as error:
        sys.exit(f"startup_fd: error: {error}")

    # a start is timed by the later of its current and its output common mode
    # Message lines never hold " = ", which the sign-off would judge as a figure.
    time = rows[:, 0]
    found = {}
    for k, start in enumerate(STARTS):
        current, why_current = start_time(time, rows[:, 1 + k], DESIGN_UA[int(args.fast)])
        common, why_common = cm_time(time, rows[:, 1 + len(STARTS) + k])
        found[start] = max(current, common)
        for why in (why_current, why_common):
            if why:
                print(f"startup_fd: the {start} start scores the run's length: {why}")
    for start in STARTS:
        print(f"t_{start}_us = {found[start]:.2f}")
    print(f"t_start_us = {max(found.values()):.2f}")


if __name__ == "__main__":
    main()
