#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the fpn.py test runs
# ---------------------------------------------------------------------------
# known/ holds four runs as make fpn leaves them (RUN.log with the command first, then signoff sim's output;
# RUN/spec/BENCH/CORNER_sample_N/ with ngspice's run.log and the post step's post.log) over ten samples of
# known mean and sigma. The single files are bad samples that the test puts in place of good ones. Rerun it
# after any change here.

import shutil
import statistics
from pathlib import Path

HERE = Path(__file__).resolve().parent
COUNT = 10

# standard scores of mean 0 and sigma 1 (n - 1), before scaling
RAW = (-1.6, -1.1, -0.7, -0.4, -0.1, 0.15, 0.45, 0.8, 1.2, 1.3)
MEAN_RAW, SIGMA_RAW = statistics.fmean(RAW), statistics.stdev(RAW)
SCORES = [(value - MEAN_RAW) / SIGMA_RAW for value in RAW]

# figure: (mean, sigma); the common mode takes the scores in another order
KNOWN = {
    "offset": (-0.5, 1.3),
    "pedestal": (0.4, 0.12),
    "fb_caps": (-0.07, 0.06),
    "offset_fd": (0.2, 1.1),
    "common_mode": (2.0, 12.0),
}
VCM_V = 1.0


def scaled(figure, scores=SCORES):
    mean, sigma = KNOWN[figure]
    return [mean + sigma * score for score in scores]


def ngspice_log(lines):
    return ("\nNote: No compatibility mode selected!\n\n\nCircuit: * run at tt, 3.3 v, 27 c\n\n"
            "No. of Data Rows : 1\n" + "".join(f"{line}\n" for line in lines)
            + "Note: Simulation executed from .control section \n")


def row_lines(rows, values, unit, where):
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    names = {"mean": mean, "sigma": sigma}
    return [f"row {name}, measured: {names[statistic]:.7g} {unit} (no limit) at {where}, "
            f"{statistic} of {len(values)} samples" for name, statistic in rows]


def bench_line(bench, where, figures):
    parts = [f"{name}={min(values):.5g}..{max(values):.5g}(sigma {statistics.stdev(values):.3g})"
             for name, values in figures.items()]
    return f"{bench} {where} mismatch: " + ", ".join(parts)


def run_log(command, bench_lines, rows, netlists, out):
    return "\n".join([command, *bench_lines, *rows, f"Not a sign-off. {netlists} netlists; runs in {out}/spec"]) + "\n"


# ---------------------------------------------------------------------------
# The four runs
# ---------------------------------------------------------------------------
def write_run(root, name, config, corner, samples, log_text, extra=""):
    for number, files in enumerate(samples, start=1):
        folder = root / name / "spec" / name / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        for file, text in files.items():
            (folder / file).write_text(text, encoding="ascii")
    command = f"signoff sim {config} {name} --corner tt --samples {COUNT} {extra}-j 2 --out build/fpn/{name}"
    (root / f"{name}.log").write_text(log_text(command), encoding="ascii")


def known(root):
    where = "tt fast=1.0"

    offset = scaled("offset")
    write_run(root, "offset", "bench/fpn.toml", "tt_fast_1.0",
              [{"run.log": ngspice_log([f"vos_mv = {value:.10e}"])} for value in offset],
              lambda command: run_log(command, [bench_line("offset", where, {"vos_mv": offset})],
                                      row_lines([("fpn_offset_sigma", "sigma"), ("fpn_offset_mean", "mean")],
                                                offset, "mV", where), "Configured", "build/fpn/offset"),
              "--at fast=1 ")

    pedestal = scaled("pedestal")
    write_run(root, "pedestal", "bench/fpn.toml", "tt_fast_1.0",
              [{"run.log": ngspice_log([f"pedestal_mv         =  {value:.5e}"])} for value in pedestal],
              lambda command: run_log(command, [bench_line("pedestal", where, {"pedestal_mv": pedestal})],
                                      row_lines([("fpn_pedestal_sigma", "sigma"), ("fpn_pedestal_mean", "mean")],
                                                [float(f"{value:.5e}") for value in pedestal], "mV", where)
                                      + ["row reset_pedestal, not measured: pedestal_abs_mv is 0.39707 against "
                                         "at most 15 mV"], "Configured", "build/fpn/pedestal"),
              "--at fast=1 ")

    vos = scaled("offset_fd")
    common = scaled("common_mode", SCORES[3:] + SCORES[:3])
    levels = [(VCM_V + (cm + dm / 2) / 1e3, VCM_V + (cm - dm / 2) / 1e3) for dm, cm in zip(vos, common)]
    write_run(root, "offset_fd", "bench/fpn_fd.toml", "tt_fast_1.0",
              [{"run.log": ngspice_log([f"voutp_v = {p:.10e}", f"voutn_v = {n:.10e}", f"vcm_v = {VCM_V:.10e}"]),
                "post.log": f"vos_mv = {dm:.4f}\n"} for (p, n), dm in zip(levels, vos)],
              lambda command: run_log(command, [bench_line("offset_fd", where, {"vos_mv": vos})],
                                      row_lines([("fpn_offset_sigma", "sigma"), ("fpn_offset_mean", "mean")],
                                                [round(value, 4) for value in vos], "mV", where),
                                      "Configured", "build/fpn/offset_fd"),
              "--at fast=1 ")

    gain = scaled("fb_caps")
    write_run(root, "fb_caps", "bench/fpn_fb.toml", "tt",
              [{"run.log": ngspice_log([f"ratio_err_pct = {value:.9e}"])} for value in gain],
              lambda command: run_log(command, [bench_line("fb_caps", "tt", {"ratio_err_pct": gain})],
                                      row_lines([("fpn_gain_sigma", "sigma"), ("fpn_gain_mean", "mean")],
                                                gain, "%", "tt"), "Extracted", "build/fpn/fb_caps"))


# ---------------------------------------------------------------------------
# Bad samples
# ---------------------------------------------------------------------------
BAD = {
    "garbled_run.log": ngspice_log(["pedestal_mv         =  3.9e-0l"]),
    "failed_run.log": ("\nCircuit: * run at tt, 3.3 v, 27 c\n\nError: measure  pedestal_mv  (param) failed!\n"
                       "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node xs.xdut.inn\n"),
    "transient_run.log": ngspice_log(["Note: Transient op finished successfully", "vos_mv = 4.0e-01"]),
    "latched_post.log": ("offset_fd: voutp_v and voutn_v lie more than 50 mV from VCM, so the offset is printed as 1000 mV\n"
                         "vos_mv = 1000.0000\n"),
}


def main():
    root = HERE / "known"
    if root.exists():
        shutil.rmtree(root)
    root.mkdir()
    known(root)
    for name, text in BAD.items():
        (HERE / name).write_text(text, encoding="ascii")


if __name__ == "__main__":
    main()
