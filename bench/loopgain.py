"""Phase margin of AALCA's two feedback loops, from the loop gain that the stab bench writes.

The stab bench (Tian's double injection between the op-amp's output and the feedback network's output)
writes, in its run folder, stab_amp.dat (amplify phase) and stab_rst.dat (reset phase): ngspice wrdata
tables with a header line and three columns, frequency in Hz, Re T and Im T, where T is the loop gain
(positive at DC for negative feedback).

For each phase this takes |T| and its continuous phase (unwrapped from DC, so that no 360 degree jump can
read as margin: design review DR1), and asserts what the measurement needs: a low-frequency loop gain above
40 dB (the loop is really closed) and exactly one 0 dB crossing. Then
    pm  = 180 + phase(T) at the 0 dB crossing (interpolated in log frequency), in degrees
    fc  = the crossing frequency, in MHz
    gm  = -|T| in dB where the phase first reaches -180 degrees (none: the sweep's last |T|)
It prints pm_amp_deg, pm_rst_deg, pm_deg (the worse of the two), fc_mhz and gm_db (of the worse phase).
A phase that fails an assertion prints pm 0 deg, a failing figure, with a line saying why. A missing,
empty or unreadable table is an error (exit non-zero, no figure).
"""

import sys
from pathlib import Path

import numpy as np

PHASES = {"amp": "stab_amp.dat", "rst": "stab_rst.dat"}


class Unreadable(Exception):
    pass


def read_table(path):
    """(frequency, complex T) from a wrdata table with one header line."""
    if not path.is_file() or path.stat().st_size == 0:
        raise Unreadable(f"{path} is missing or empty")
    lines = path.read_text().splitlines()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise Unreadable(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 10:
        raise Unreadable(f"{path}: expected a header and rows of frequency, Re T, Im T")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def margins(freq, loop):
    """(pm_deg, fc_mhz, gm_db, why): why is empty when the loop passed its assertions."""
    mag_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)  # T is positive at DC: start the phase near 0
    if mag_db[0] < 40:
        return 0.0, 0.0, 0.0, f"the low-frequency loop gain is {mag_db[0]:.1f} dB, not above 40 dB"
    down = np.nonzero((mag_db[:-1] >= 0) & (mag_db[1:] < 0))[0]
    up = np.nonzero((mag_db[:-1] < 0) & (mag_db[1:] >= 0))[0]
    if len(down) != 1 or len(up) != 0:
        return 0.0, 0.0, 0.0, f"|T| crosses 0 dB {len(down) + len(up)} times, not once"
    k = down[0]
    share = mag_db[k] / (mag_db[k] - mag_db[k + 1])
    logf = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    pm = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    past = np.nonzero(phase <= -180)[0]
    gm = -mag_db[past[0]] if len(past) else -mag_db[-1]
    return float(pm), float(10**logf / 1e6), float(gm), ""


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: loopgain.py RUN_FOLDER")
    found = {}
    for phase, name in PHASES.items():
        try:
            found[phase] = margins(*read_table(Path(argv[1]) / name))
        except Unreadable as error:
            sys.exit(f"loopgain: {error}")
    for phase, (pm, fc, gm, why) in found.items():
        if why:
            print(f"loopgain: {phase} phase fails its assertion: {why}; its margin is printed as 0 deg")
        print(f"pm_{phase}_deg = {pm:.2f}")
    worse = min(found, key=lambda phase: found[phase][0])
    pm, fc, gm, _ = found[worse]
    print(f"loopgain: the worse loop is the {worse} phase")
    print(f"pm_deg = {pm:.2f}")
    print(f"fc_mhz = {fc:.3f}")
    print(f"gm_db = {gm:.2f}")


if __name__ == "__main__":
    main(sys.argv)
