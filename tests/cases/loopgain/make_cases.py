#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the loopgain.py test tables
# ---------------------------------------------------------------------------
# Every folder here holds a stab_amp.dat and a stab_rst.dat written by this script, in the format of the
# stab deck's wrdata (wr_singlescale, wr_vecnames, numdgt 10); the cm_ folders add stab_fd's common-mode
# tables, stab_cm_amp.dat and stab_cm_rst.dat. Rerun it after any change here.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from case_tools import replace_field, drop_field, cut_last_number, write_folders  # noqa: E402

# three-pole loop gain: 80 dB at DC, crossing near 10 MHz, the second pole setting the margin
DC_GAIN = 1e4
POLE1   = 1e3
POLE2   = {"good": 25e6, "poor": 9e6}
POLE3   = 1e9


# ---------------------------------------------------------------------------
# Loop gain and its known margin
# ---------------------------------------------------------------------------

def loop_gain(freq, pole2):
    s = 1j * freq
    return DC_GAIN / ((1 + s / POLE1) * (1 + s / pole2) * (1 + s / POLE3))


def exact_margin(pole2):
    low, high = 1e5, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(loop_gain(mid, pole2)) > 1 else (low, mid)
    phase = sum(-math.degrees(math.atan(low / pole)) for pole in (POLE1, pole2, POLE3))
    return 180 + phase


def sweep():
    # ngspice's "dec 20 10 2g"
    return np.append(10.0 * 10 ** (np.arange(0, 20 * math.log10(2e8) + 1e-9) / 20), 2e9)


def table_text(name, pole2, names=None):
    freq = sweep()
    loop = loop_gain(freq, pole2)
    names = names or ("frequency", f"real({name})", f"imag({name})")
    lines = ["".join(f" {column:<17s}" for column in names)]
    for row in zip(freq, loop.real, loop.imag):
        lines.append("".join(f"{value: .10e} " for value in row))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def build():
    """Every case: folder -> ({file: text or None for no file}, expected margins or None): (pm_amp_deg,
    pm_rst_deg), and for the cm_ folders (pm_amp_deg, pm_rst_deg, pm_cm_amp_deg, pm_cm_rst_deg)."""
    good, poor = POLE2["good"], POLE2["poor"]
    amp = table_text("ta", good)
    rst = table_text("tr", poor)
    expected = (exact_margin(good), exact_margin(poor))
    garbled = {
        "garbled_text": replace_field(rst, 60, 1, "1.0000000000e+0x"),
        "garbled_columns": drop_field(rst, 60),
        "garbled_cut_line": cut_last_number(rst),
        "garbled_nan": replace_field(rst, 60, 2, "nan"),
        "garbled_inf": replace_field(rst, 60, 1, "inf"),
        "garbled_header": rst.split("\n", 1)[1],
        "garbled_names": table_text("tr", poor, ("frequency", "imag(tr)", "real(tr)")),
        "empty": "",
        "missing": None,
    }
    cases = {
        # the reset phase is the worse one, and the amplify phase in the other order
        "rst_worse": ({"stab_amp.dat": amp, "stab_rst.dat": rst}, expected),
        "amp_worse": (
            {"stab_amp.dat": table_text("ta", poor), "stab_rst.dat": table_text("tr", good)},
            expected[::-1],
        ),
    }
    for name, text in garbled.items():
        cases[name] = ({"stab_amp.dat": amp, "stab_rst.dat": text}, None)

    # common-mode loops beside good DM loops: each CM phase the worse one in turn, a CM table missing
    dm = {"stab_amp.dat": table_text("ta", good), "stab_rst.dat": table_text("tr", good)}
    good_pm, poor_pm = expected
    cases["cm_amp_worse"] = (
        dict(dm, **{"stab_cm_amp.dat": table_text("tca", poor), "stab_cm_rst.dat": table_text("tcr", good)}),
        (good_pm, good_pm, poor_pm, good_pm),
    )
    cases["cm_rst_worse"] = (
        dict(dm, **{"stab_cm_amp.dat": table_text("tca", good), "stab_cm_rst.dat": table_text("tcr", poor)}),
        (good_pm, good_pm, good_pm, poor_pm),
    )
    cases["cm_missing"] = (dict(dm, **{"stab_cm_amp.dat": table_text("tca", good), "stab_cm_rst.dat": None}), None)
    return cases


CASES = {name: expected for name, (_, expected) in build().items()}


def main():
    write_folders(HERE, build())


if __name__ == "__main__":
    main()
