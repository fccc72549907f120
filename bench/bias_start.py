# ---------------------------------------------------------------------------
# bias_start.py: bias cell start-up time from the bias_start bench
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from startup import start_time
from wrdata import TableError, read_table

DESIGN_UA = {1: 70.0, 0: 17.5}         # M7's design current, fast and slow
TAIL      = 0.02                       # final current, the mean over the last 2% of the run (5 us)


def main():
    parser = argparse.ArgumentParser(description="Bias cell start-up time into a copy of M7.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--fast", type=float, choices=(0.0, 1.0), required=True, help="mode: 1 fast, 0 slow")
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time, s")
    args = parser.parse_args()

    path = args.folder / "bias_start.dat"
    try:
        rows = read_table(path, ("time", "i7"), minimum_rows=10)
    except TableError as error:
        sys.exit(f"bias_start: error: {error}")

    # A record that ends more than one output step from the deck's stop time is cut short.
    time = rows[:, 0]
    if abs(time[-1] - args.stop) > float(np.max(np.diff(time))):
        sys.exit(f"bias_start: error: {path} ends at {time[-1] * 1e6:.2f} us, the deck stops at {args.stop * 1e6:.2f} us")

    # Message lines never hold " = ", which the sign-off would judge as a figure.
    found, why = start_time(time, rows[:, 1], DESIGN_UA[int(args.fast)], tail=TAIL)
    if why:
        print(f"bias_start: the run's length is scored: {why}")
    final = float(np.mean(rows[time >= time[-1] * (1 - TAIL), 1]))
    print(f"i7_final_ua = {final * 1e6:.2f}")
    print(f"t_start_us = {found:.2f}")


if __name__ == "__main__":
    main()
