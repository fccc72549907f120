# ---------------------------------------------------------------------------
# plots.py: writes the datasheet's settling, loop-gain and noise plots
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from loopgain import PHASES, read_loop  # noqa: E402
from settling import BAND, WINDOW, input_edges, read_record, window_mean  # noqa: E402
from wrdata import TableError, read_table  # noqa: E402

DPI     = 100
SIZE    = (7.0, 5.6)
STEP_V  = 1.0
CORNER  = "tt"


def run_folder(out, bench, fast):
    """The folder that signoff sim leaves for one bench at the typical corner."""
    # signoff sim names the folder by the --at value as given (tt_fast_1.0); signoff run by the row's (tt_fast_1)
    found = [Path(out) / "spec" / bench / f"{CORNER}_fast_{fast}{tail}" for tail in ("", ".0")]
    found = [folder for folder in found if folder.is_dir()]
    if len(found) != 1:
        raise TableError(f"{Path(out) / 'spec' / bench} holds no single run at {CORNER}, fast={fast}: "
                         "did signoff sim run that bench?")
    return found[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots.py: wrote {path} ({path.stat().st_size // 1024} kB)")


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def plot_settling(fast_out, path):
    record = run_folder(fast_out, "settle", 1) / "settle.dat"
    t, vsrc, vout = read_record(record)
    edges = input_edges(t, vsrc)
    if len(edges) != 2:
        raise TableError(f"{record}: {len(edges)} input edges, not the deck's two")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE)
    top.plot(t * 1e6, vout, label="v(vout)")
    top.plot(t * 1e6, vsrc, label="v(vsrc)")
    top.set_xlabel("time (us)")
    top.set_ylabel("voltage (V)")
    top.set_title("Output step, settle bench, tt, fast mode")
    top.legend(loc="center right")
    top.grid(True, alpha=0.3)

    # error of each edge against its own final value, as bench/settling.py takes it
    reads = [edge[1] for edge in edges[1:]] + [float(t[-1])]
    mids = [edge[0] for edge in edges]
    for (t_mid, _, before, after), t_end, t_next in zip(edges, reads, mids[1:] + [float(t[-1])]):
        hold = t_next - t_mid
        final = window_mean(t, vout, t_end - WINDOW * hold, t_end)
        inside = (t >= t_mid) & (t <= t_end)
        error = np.maximum(np.abs(vout[inside] - final), 1e-7)
        direction = "rising" if after < before else "falling"
        bottom.semilogy((t[inside] - t_mid) * 1e9, error * 1e3, label=f"{direction} output")
    bottom.axhline(BAND * STEP_V * 1e3, color="k", linestyle="--", label="0.1% band (1 mV)")
    bottom.set_xlim(0, 400)
    bottom.set_ylim(1e-3, 2e3)
    bottom.set_xlabel("time from the input edge's midpoint (ns)")
    bottom.set_ylabel("|vout - final| (mV)")
    bottom.legend(loc="upper right")
    bottom.grid(True, which="both", alpha=0.3)
    save(figure, path)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def plot_loopgain(fast_out, path):
    folder = run_folder(fast_out, "stab", 1)
    labels = {"amp": "amplify phase (RST low)", "rst": "reset phase (RST high)"}

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for phase, (name, vector) in PHASES.items():
        freq, loop = read_loop(folder / name, vector)
        phase_deg = np.degrees(np.unwrap(np.angle(loop)))
        phase_deg -= 360 * np.round(phase_deg[0] / 360)
        top.semilogx(freq, 20 * np.log10(np.abs(loop)), label=labels[phase])
        bottom.semilogx(freq, phase_deg, label=labels[phase])
    top.axhline(0, color="k", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title("Loop gain by Tian's injection, stab bench, tt, fast mode")
    top.legend(loc="upper right")
    top.grid(True, which="both", alpha=0.3)
    bottom.axhline(-180, color="k", linewidth=0.8)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.grid(True, which="both", alpha=0.3)
    save(figure, path)


# ---------------------------------------------------------------------------
# Noise density
# ---------------------------------------------------------------------------
def plot_noise(fast_out, slow_out, path):
    figure, axes = plt.subplots(figsize=(7.0, 4.2))
    densities = []
    for out, fast, label in ((fast_out, 1, "fast mode"), (slow_out, 0, "slow mode")):
        table = run_folder(out, "noise", fast) / "noise_density.dat"
        rows = read_table(table, ("frequency", "inoise_spectrum", "onoise_spectrum"), minimum_rows=10)
        axes.loglog(rows[:, 0], rows[:, 1] * 1e9, label=label)
        densities += list(rows[:, 1] * 1e9)
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks([tick for tick in (10, 20, 50, 100, 200, 500, 1000)
                     if min(densities) <= tick <= max(densities)])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/sqrt(Hz))")
    axes.set_title("Input-referred noise, noise bench, tt (reset open, no kT/C)")
    axes.legend(loc="upper right")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from signoff sim run folders")
    parser.add_argument("--fast", required=True, help="signoff sim --out folder of settle, stab, noise at fast=1")
    parser.add_argument("--slow", required=True, help="signoff sim --out folder of noise at fast=0")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    try:
        plot_settling(args.fast, doc / "plot_settling.png")
        plot_loopgain(args.fast, doc / "plot_loopgain.png")
        plot_noise(args.fast, args.slow, doc / "plot_noise.png")
    except TableError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
