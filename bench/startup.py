"""Start-up time of AALCA's bias: the worse of two starts (design review DR4).

The startup bench writes startup.dat in its run folder (ngspice wrdata, one header line, columns: time in s,
then the supply current of the ramped copy and of the held copy, in A, positive when drawn). Its two
copies of the amplifier start (a) from all nodes at 0 V with VDD ramping to vdd in 100 us, and (b) with VDD
already at vdd and the bias core held at zero current by .ic.

For each start: the final current is the mean over the last 10% of the run; if it is less than half the
design current of the mode (the architecture's budget: 210 uA fast, 60 uA slow), the bias never started
and the start time is the run's length. Otherwise the start time is the last time the current is outside
+-10% of its final value. It prints t_ramp_us, t_held_us and t_start_us (the worse), in us. A missing,
empty or unreadable table is an error (exit non-zero, no figure).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

DESIGN_UA = {1: 210.0, 0: 60.0}  # the architecture's budget, "current, fast" and "current, slow"


def start_time(time, current, design_ua):
    """(start time in us, why it failed or '')."""
    tail = time >= time[-1] * 0.9
    final = float(np.mean(current[tail]))
    if final < 0.5 * design_ua * 1e-6:
        return time[-1] * 1e6, f"its final current {final * 1e6:.1f} uA is under half the design current"
    outside = np.nonzero(np.abs(current - final) > 0.1 * final)[0]
    return (time[outside[-1] + 1] * 1e6 if len(outside) else 0.0), ""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--fast", type=float, choices=(0.0, 1.0), required=True, help="the mode: 1 fast, 0 slow")
    args = parser.parse_args()
    path = args.folder / "startup.dat"
    try:
        lines = path.read_text().splitlines()
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 10:
            raise ValueError("expected a header and rows of time and two currents")
    except (OSError, ValueError) as error:
        sys.exit(f"startup: {path}: {error}")
    found = {}
    for column, start in ((1, "ramp"), (2, "held")):
        found[start], why = start_time(rows[:, 0], rows[:, column], DESIGN_UA[int(args.fast)])
        if why:
            print(f"startup: the {start} start failed: {why}; the run's length is printed")
        print(f"t_{start}_us = {found[start]:.2f}")
    print(f"t_start_us = {max(found.values()):.2f}")


if __name__ == "__main__":
    main()
