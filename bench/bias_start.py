# ---------------------------------------------------------------------------
# bias_start.py: bias cell start-up time from the bias_start bench
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from wrdata import TableError, read_table

DESIGN_UA = {1: 70.0, 0: 17.5}         # M7's design current, fast and slow
BAND      = 0.10                       # +-10% of the final current
TAIL      = 0.02                       # final current, the mean over the last 2% of the run (5 us)


def start_time(time, current, design_ua):
    """(start time in us, why the run's length is scored, or '')."""
    final = float(np.mean(current[time >= time[-1] * (1 - TAIL)]))
    run_us = time[-1] * 1e6

    # A dead bias sits within 10% of its own leakage, so a final current under half the design
    # current scores the run's length.
    if final < 0.5 * design_ua * 1e-6:
        return run_us, f"its final current {final * 1e6:.2f} uA is under half the design current {design_ua} uA"

    outside = np.flatnonzero(np.abs(current - final) > BAND * final)
    if len(outside) == 0:
        return 0.0, ""
    if outside[-1] == len(time) - 1:
        return run_us, f"its current is still outside the 10% band around {final * 1e6:.2f} uA at the end"
    return time[outside[-1] + 1] * 1e6, ""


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
    found, why = start_time(time, rows[:, 1], DESIGN_UA[int(args.fast)])
    if why:
        print(f"bias_start: the run's length is scored: {why}")
    final = float(np.mean(rows[time >= time[-1] * (1 - TAIL), 1])) + 0.0
    print(f"i7_final_ua = {final * 1e6:.2f}")
    print(f"t_start_us = {found:.2f}")


if __name__ == "__main__":
    main()
