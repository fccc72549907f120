# ---------------------------------------------------------------------------
# loopgain.py: phase margin of both loops from the stab bench
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from wrdata import TableError, read_table

PHASES    = {"amp": ("stab_amp.dat", "ta"), "rst": ("stab_rst.dat", "tr")}
CM_PHASES = {"cm_amp": ("stab_cm_amp.dat", "tca"), "cm_rst": ("stab_cm_rst.dat", "tcr")}


def read_loop(path, vector):
    rows = read_table(path, ("frequency", f"real({vector})", f"imag({vector})"), minimum_rows=10)
    if rows[0, 0] <= 0:
        raise TableError(f"{path}: its frequency starts at {rows[0, 0]:g} Hz, not above zero")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def margins(freq, loop):
    """(pm_deg, fc_mhz, gm_db, why): why is empty when the loop passed its assertions."""
    mag_db = 20 * np.log10(np.abs(loop))

    # Unwrap from DC so that no 360 degree jump reads as margin (design review DR1); T is positive at DC.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)

    # assertions
    if mag_db[0] < 40:
        return 0.0, 0.0, 0.0, f"the low-frequency loop gain is {mag_db[0]:.1f} dB, not above 40 dB"
    down = np.nonzero((mag_db[:-1] >= 0) & (mag_db[1:] < 0))[0]
    up = np.nonzero((mag_db[:-1] < 0) & (mag_db[1:] >= 0))[0]
    if len(down) != 1 or len(up) != 0:
        return 0.0, 0.0, 0.0, f"|T| crosses 0 dB {len(down) + len(up)} times, not once"

    # crossing, in log frequency
    k = down[0]
    share = mag_db[k] / (mag_db[k] - mag_db[k + 1])
    logf = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    pm = 180 + phase[k] + share * (phase[k + 1] - phase[k])

    # gain margin, or the sweep's last |T| where the phase never reaches -180 degrees
    past = np.nonzero(phase <= -180)[0]
    gm = -mag_db[past[0]] if len(past) else -mag_db[-1]
    return float(pm), float(10**logf / 1e6), float(gm), ""


def report(found, loop):
    """Print each phase's margin and the worse phase's figures, under the loop's prefix ("" or "cm_")."""
    # A phase that fails an assertion prints 0 deg, a failing figure; message lines never hold " = ".
    for phase, (pm, fc, gm, why) in found.items():
        if why:
            print(f"loopgain: {phase} phase fails its assertion: {why}; its margin is printed as 0 deg")
        print(f"pm_{phase}_deg = {pm:.2f}")
    worse = min(found, key=lambda phase: found[phase][0])
    pm, fc, gm, _ = found[worse]
    print(f"loopgain: the worse {'common-mode ' if loop else ''}loop is the {worse} phase")
    print(f"pm_{loop}deg = {pm:.2f}")
    print(f"fc_{loop}mhz = {fc:.3f}")
    print(f"gm_{loop}db = {gm:.2f}")


def main(argv):
    parser = argparse.ArgumentParser(description="Phase margins of the stab bench's loops.")
    parser.add_argument("folder", type=Path, help="the run's folder")
    parser.add_argument("--cm", action="store_true", help="also the common-mode loop (stab_fd)")
    args = parser.parse_args(argv[1:])

    # every table is read before any figure is printed
    loops = {"": PHASES, "cm_": CM_PHASES} if args.cm else {"": PHASES}
    found = {loop: {} for loop in loops}
    for loop, phases in loops.items():
        for phase, (name, vector) in phases.items():
            try:
                found[loop][phase] = margins(*read_loop(args.folder / name, vector))
            except TableError as error:
                sys.exit(f"loopgain: error: {error}")
            if not np.all(np.isfinite(found[loop][phase][:3])):
                sys.exit(f"loopgain: error: the {phase} phase's margins are not finite: {found[loop][phase][:3]}")
    for loop in loops:
        report(found[loop], loop)


if __name__ == "__main__":
    main(sys.argv)
