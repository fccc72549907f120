#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the noise_sum.py test tables
# ---------------------------------------------------------------------------
# Every folder here holds a noise_density.dat and a noise_parts.txt written by this script, in the format
# of the noise deck's wrdata (wr_singlescale, wr_vecnames, numdgt 10) and `print all`. Rerun it after any
# change here.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from case_tools import replace_field, drop_field, cut_last_number, write_folders  # noqa: E402
NAMES = ("frequency", "inoise_spectrum", "onoise_spectrum")

# white floor with a 1/f corner, input-referred; the output is four times the input
WHITE  = 10e-9
CORNER = 10e3
GAIN   = 4.0
BANDS = {"vn_in_uv": (1e3, 10e6), "vn_in_slow_uv": (1e3, 2.5e6)}


# ---------------------------------------------------------------------------
# Density and its known integrals
# ---------------------------------------------------------------------------

def density(freq):
    return WHITE * np.sqrt(1 + CORNER / freq)


def white_power(low, high):
    return WHITE**2 * (high - low)


def flicker_power(low, high):
    return WHITE**2 * CORNER * math.log(high / low)


def known_uv():
    return {name: 1e6 * math.sqrt(white_power(*band) + flicker_power(*band)) for name, band in BANDS.items()}


def sweep():
    # ngspice's "dec 20 1k 10meg"
    return 1e3 * 10 ** (np.arange(0, 81) / 20)


def density_text(names=NAMES):
    freq = sweep()
    lines = ["".join(f" {name:<17s}" for name in names)]
    for row in zip(freq, density(freq), GAIN * density(freq)):
        lines.append("".join(f"{value: .10e} " for value in row))
    return "\n".join(lines) + "\n"


def parts_text(flicker_field=None):
    band = BANDS["vn_in_uv"]
    white = GAIN * math.sqrt(white_power(*band))
    pink = GAIN * math.sqrt(flicker_power(*band))
    lines = [
        f"onoise_total = {math.hypot(white, pink):.10e}",
        f"onoise_total_r.xdut.rwhite = {white:.10e}",
        f"onoise_total_r.xdut.rwhite_thermal = {white:.10e}",
        f"onoise_total_m.xdut.mpink = {pink:.10e}",
        f"onoise_total_m.xdut.mpink_1overf = {flicker_field or f'{pink:.10e}'}",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def build():
    """Every case: folder -> ({file: text or None for no file}, expected figures or None)."""
    table, parts = density_text(), parts_text()
    garbled = {
        "garbled_text": replace_field(table, 40, 1, "1.0000000000e-O8"),
        "garbled_columns": drop_field(table, 40),
        "garbled_cut_line": cut_last_number(table),
        "garbled_nan": replace_field(table, 40, 2, "nan"),
        "garbled_inf": replace_field(table, 40, 1, "inf"),
        "garbled_header": table.split("\n", 1)[1],
        "garbled_names": density_text(("frequency", "onoise_spectrum", "inoise_spectrum")),
        "empty": "",
        "missing": None,
    }
    cases = {
        "known": ({"noise_density.dat": table, "noise_parts.txt": parts}, known_uv()),
        # ngspice can total a mechanism of the kit's PSP devices as nan, which is left out of the shares
        "parts_nan": ({"noise_density.dat": table, "noise_parts.txt": parts_text("nan")}, known_uv()),
        "parts_garbled": ({"noise_density.dat": table, "noise_parts.txt": parts_text("1.2e-0x")}, None),
        "parts_missing": ({"noise_density.dat": table, "noise_parts.txt": None}, None),
    }
    for name, text in garbled.items():
        cases[name] = ({"noise_density.dat": text, "noise_parts.txt": parts}, None)
    return cases


CASES = {name: expected for name, (_, expected) in build().items()}


def main():
    write_folders(HERE, build())


if __name__ == "__main__":
    main()
