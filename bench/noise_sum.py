# ---------------------------------------------------------------------------
# noise_sum.py: integrated input-referred noise from the noise bench
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from wrdata import TableError, read_table

BANDS = {"vn_in_uv": (1e3, 10e6), "vn_in_slow_uv": (1e3, 2.5e6)}
PART = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$")
TOP = 6


def integrate(freq, power, low, high):
    """Integral of a power density over [low, high]."""
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise TableError(f"the band {low:g}-{high:g} Hz is outside the sweep {freq[0]:g}-{freq[-1]:g} Hz")

    # Each interval is a power law between its end points, as ngspice integrates its own totals (exact for
    # 1/f and white noise), so a band edge inside an interval needs no sweep point of its own.
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], power[:-1], power[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        at = lambda f: s1 * (f / f1) ** slope  # noqa: E731
        if abs(slope + 1) < 1e-9:
            total += at(a) * a * math.log(b / a)
        else:
            total += (at(b) * b - at(a) * a) / (slope + 1)
    return total


def read_density(path):
    rows = read_table(path, ("frequency", "inoise_spectrum", "onoise_spectrum"), minimum_rows=10)
    if np.any(rows[:, 0] <= 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise TableError(f"{path}: its frequencies are not positive and rising")
    if np.any(rows[:, 1:] <= 0):
        raise TableError(f"{path} holds a density that is not positive")
    return rows[:, 0], rows[:, 1] ** 2, rows[:, 2] ** 2


def top_parts(path):
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    parts = {}
    for line in text.splitlines():
        if match := PART.match(line):
            try:
                parts[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{path}: {line.strip()!r} holds no number") from None

    # A device's line sums its mechanisms (NAME, NAME_thermal, NAME_1overf), so only mechanisms are kept.
    # The kit's PSP devices can give a mechanism a nan total, which is left out of the shares.
    leaves = {
        name: value for name, value in parts.items() if not any(other.startswith(name + "_") for other in parts)
    }
    total = sum(value**2 for value in leaves.values() if math.isfinite(value))
    if not total:
        raise TableError(f"{path} holds no noise summary")
    return total, sorted(leaves.items(), key=lambda item: -item[1] if math.isfinite(item[1]) else 0)[:TOP]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: noise_sum.py RUN_FOLDER")
    folder = Path(argv[1])

    # every input is read before any figure is printed
    try:
        freq, power_in, power_out = read_density(folder / "noise_density.dat")
        figures = {name: 1e6 * math.sqrt(integrate(freq, power_in, *band)) for name, band in BANDS.items()}
        figures["vn_out_div4_uv"] = 1e6 * math.sqrt(integrate(freq, power_out, *BANDS["vn_in_uv"])) / 4
        total, top = top_parts(folder / "noise_parts.txt")
    except TableError as error:
        sys.exit(f"noise_sum: error: {error}")

    # vn_out_div4_uv is information only: the rows judge the input-referred density (design review DR2)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print("noise_sum: largest shares of the output noise power, 1 kHz to 10 MHz:")
    for name, value in top:
        print(f"noise_sum:   {name:60s} {100 * value**2 / total:5.1f} %")


if __name__ == "__main__":
    main(sys.argv)
