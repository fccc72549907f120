"""Integrated input-referred noise of AALCA, the post step of the noise bench (design reviews DR2, DR11).

The noise bench writes two files in its run folder:
- noise_density.dat: ngspice wrdata of one .noise sweep from 1 kHz to 10 MHz (a header line, then columns
  frequency in Hz, the input-referred density at the bench's source vsrc and the output density, both in
  V/sqrt(Hz));
- noise_parts.txt: ngspice's summary of the same sweep (`onoise_total_DEVICE[_MECHANISM] = VALUE`, V rms).

Each band's figure is sqrt of the integral of the input-referred power density over the band, each interval
between sweep points taken as a power law S(f) = S1 (f/f1)^a (as ngspice integrates its own totals; exact
for 1/f and white noise). A band edge inside an interval cuts that interval on its power law, so the
2.5 MHz edge needs no sweep point of its own. Printed, in uV rms:
    vn_in_uv       = input-referred, 1 kHz to 10 MHz (the fast-mode row)
    vn_in_slow_uv  = input-referred, 1 kHz to 2.5 MHz (the slow-mode row)
    vn_out_div4_uv = output noise over 1 kHz to 10 MHz divided by the gain of 4 (information only)
and, as message lines, the six largest shares of the output noise power by device and mechanism.
A missing, empty or unreadable file, or a density that is not positive and finite, is an error (exit
non-zero, no figure).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

BANDS = {"vn_in_uv": (1e3, 10e6), "vn_in_slow_uv": (1e3, 2.5e6)}
PART = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$")


def integrate(freq, power, low, high):
    """Integral of a power density over [low, high], each interval a power law between its end points."""
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low:g}-{high:g} Hz is outside the sweep {freq[0]:g}-{freq[-1]:g} Hz")
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], power[:-1], power[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        at = lambda f: s1 * (f / f1) ** slope  # noqa: E731 (the interval's power law)
        if abs(slope + 1) < 1e-9:
            total += at(a) * a * math.log(b / a)
        else:
            total += (at(b) * b - at(a) * a) / (slope + 1)
    return total


def read_density(path):
    lines = path.read_text().splitlines() if path.is_file() else []
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 10:
        raise ValueError(f"{path} is missing, empty or not frequency, input and output densities")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] <= 0):
        raise ValueError(f"{path} holds a density that is not positive and finite")
    return rows[:, 0], rows[:, 1] ** 2, rows[:, 2] ** 2


def top_parts(path):
    parts = {}
    for line in path.read_text().splitlines() if path.is_file() else []:
        if match := PART.match(line):
            parts[match[1]] = float(match[2])
    # A device's line sums its mechanisms (NAME, NAME_thermal, NAME_1overf, ...): keep the mechanisms.
    leaves = {name: value for name, value in parts.items() if not any(other.startswith(name + "_") for other in parts)}
    total = sum(value**2 for value in leaves.values() if math.isfinite(value))
    return total, sorted(leaves.items(), key=lambda item: -item[1] if math.isfinite(item[1]) else 0)[:6]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: noise_sum.py RUN_FOLDER")
    folder = Path(argv[1])
    try:
        freq, power_in, power_out = read_density(folder / "noise_density.dat")
        figures = {name: 1e6 * math.sqrt(integrate(freq, power_in, *band)) for name, band in BANDS.items()}
        figures["vn_out_div4_uv"] = 1e6 * math.sqrt(integrate(freq, power_out, *BANDS["vn_in_uv"])) / 4
    except (OSError, ValueError) as error:
        sys.exit(f"noise_sum: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    total, top = top_parts(folder / "noise_parts.txt")
    if not top or not total:
        sys.exit(f"noise_sum: {folder / 'noise_parts.txt'} holds no noise summary")
    print("noise_sum: largest shares of the output noise power, 1 kHz to 10 MHz:")
    for name, value in top:
        print(f"noise_sum:   {name:60s} {100 * value**2 / total:5.1f} %")


if __name__ == "__main__":
    main(sys.argv)
