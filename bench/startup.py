# ---------------------------------------------------------------------------
# startup.py: bias start-up time from the startup bench
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from wrdata import TableError, read_table

DESIGN_UA = {1: 210.0, 0: 60.0}        # the architecture's current budgets, fast and slow
BAND      = 0.10                       # +-10% of the final current
TAIL      = 0.10                       # final current: mean over the last 10% of the run
STARTS    = (("ramp", 1), ("held", 2))


def start_time(time, current, design_ua, tail=TAIL):
    """(start time in us, why the run's length is scored, or ''); the final current is the mean over the
    run's last fraction tail."""
    final = float(np.mean(current[time >= time[-1] * (1 - tail)]))
    run_us = time[-1] * 1e6

    # A dead bias sits within 10% of its own leakage, so a final value under half the design current
    # scores the run's length (design review DR4).
    if final < 0.5 * design_ua * 1e-6:
        return run_us, f"its final current {final * 1e6:.1f} uA is under half the design current"

    outside = np.flatnonzero(np.abs(current - final) > BAND * final)
    if len(outside) == 0:
        return 0.0, ""
    if outside[-1] == len(time) - 1:
        return run_us, f"its current is still outside the 10% band around {final * 1e6:.1f} uA at the end"
    return time[outside[-1] + 1] * 1e6, ""


def read_record(path, stop, columns=("time", "ia", "ib")):
    rows = read_table(path, columns, minimum_rows=10)

    # A full run ends on the deck's stop time, so a record that ends more than one output step away
    # from it is cut short, or comes from another deck.
    time = rows[:, 0]
    step = float(np.max(np.diff(time)))
    ends = f"it ends at {time[-1] * 1e6:.2f} us, the deck stops at {stop * 1e6:.2f} us"
    if time[-1] < stop - step:
        raise TableError(f"{path} is short: {ends}")
    if time[-1] > stop + step:
        raise TableError(f"{path} is too long: {ends}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Bias start-up time, the worse of the ramp and held starts.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--fast", type=float, choices=(0.0, 1.0), required=True, help="mode: 1 fast, 0 slow")
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time, s")
    args = parser.parse_args()
    if args.stop <= 0:
        parser.error("--stop must be positive")

    path = args.folder / "startup.dat"
    try:
        rows = read_record(path, args.stop)
    except TableError as error:
        sys.exit(f"startup: error: {error}")

    # Message lines never hold " = ", which the sign-off would judge as a figure.
    found = {}
    for start, column in STARTS:
        found[start], why = start_time(rows[:, 0], rows[:, column], DESIGN_UA[int(args.fast)])
        if why:
            print(f"startup: the {start} start scores the run's length: {why}")
    for start, _ in STARTS:
        print(f"t_{start}_us = {found[start]:.2f}")
    print(f"t_start_us = {max(found.values()):.2f}")


if __name__ == "__main__":
    main()
