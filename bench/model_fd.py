#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_fd.py: fits the differential model and compares its settling
# ---------------------------------------------------------------------------
# Run by the sign-off as the command bench "model_fd" of signoff/aalca_fd.toml, in its run folder's
# environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_FAST), or by hand with the same set.

import argparse
import math
import sys

import loopgain
import noise_sum
from model import (BenchError, ROOT, bench_load, caps_run, deck_text, environment, fit_open_loop, model_noise,
                   need, run_model, run_ngspice, settle_err_pct, settle_time, subcircuit)
from wrdata import TableError, read_table

MODEL = ROOT / "model" / "aalca_fd.sv"
TESTBENCH = ROOT / "model" / "aalca_fd_tb.sv"
AMPLIFIER = ROOT / "design" / "aalca_fd.spice"
OUTPUT = "vout_diff"      # settle_fd's differential record
REST = 0.0                # the differential output's rest level, V


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def current_sources(netlist_text):
    """Names of the core's PMOS fed from VPB: the tail and the two second-stage loads (P side first)."""
    found = {"tail": [], "outp": [], "outn": []}
    for line in subcircuit(netlist_text, "aalca_fd_ota"):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() != "sg13_hv_pmos":
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        ends = {drain, source}
        if gate != "vpb" or "vdd" not in ends:
            continue
        for net in found:
            if net in ends:
                found[net].append(fields[0].lower())
    missing = [net for net, names in found.items() if not names]
    if missing:
        raise BenchError(f"aalca_fd_ota has no VPB-gated PMOS from VDD to {', '.join(missing).upper()}")
    return found


def current_lines(devices):
    """ngspice lines that print the summed drain currents, in uA: the tail, and the mean of the two loads."""
    def total(names):
        return " + ".join(f"abs(@n.xo.{name}.nsg13_hv_pmos[ids])" for name in names)
    return (f"let i5_ua = 1e6*({total(devices['tail'])})\n"
            f"let i7_ua = 0.5e6*({total(devices['outp'])} + {total(devices['outn'])})\nprint i5_ua i7_ua")


def opamp_run(folder, header, netlist, fast, devices):
    """Differential open-loop fit and currents of the op-amp in one mode."""
    name = f"opamp_fast{fast}"
    sub = folder / name
    sub.mkdir(exist_ok=True)
    text = deck_text(ROOT / "bench" / "model_fd_opamp.sp", header, netlist, fast, current_lines(devices), AMPLIFIER)
    figures = run_ngspice(name, text, sub)
    i5, i7 = need(figures, ["i5_ua", "i7_ua"], name)
    rows = read_table(sub / "opamp_ac.dat", ("frequency", "real(vod)", "imag(vod)"), minimum_rows=20)
    fit = fit_open_loop(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    return fit | {"i5": i5 * 1e-6, "i7": i7 * 1e-6}


def cm_run(folder, header, netlist, fast):
    """The common-mode loop's crossover in the amplify phase, Hz, from the stab_fd bench's own loop."""
    name = f"stab_fast{fast}"
    sub = folder / name
    sub.mkdir(exist_ok=True)
    run_ngspice(name, deck_text(ROOT / "bench" / "stab_fd.sp", header, netlist, fast, amplifier=AMPLIFIER), sub)
    file, vector = loopgain.CM_PHASES["cm_amp"]
    pm, fc_mhz, _, why = loopgain.margins(*loopgain.read_loop(sub / file, vector))
    if why:
        raise BenchError(f"the common-mode loop fails its assertion: {why}")
    return fc_mhz * 1e6


def offset_run(folder, header, netlist, fast):
    """The differential offset of the nominal sample, V, from the offset_fd bench's levels."""
    sub = folder / "offset"
    sub.mkdir(exist_ok=True)
    figures = run_ngspice("offset", deck_text(ROOT / "bench" / "offset_fd.sp", header, netlist, fast,
                                              amplifier=AMPLIFIER), sub)
    voutp, voutn, vcm = need(figures, ["voutp_v", "voutn_v", "vcm_v"], "offset")
    if max(abs(voutp - vcm), abs(voutn - vcm)) > 0.05:
        raise BenchError(f"offset: the outputs {voutp:.4f} and {voutn:.4f} V lie more than 50 mV from VCM")
    return voutp - voutn


def noise_run(folder, header, netlist, fast):
    """The noise_fd bench's input-referred noise at VINP, V rms, in the mode's band."""
    name = f"noise_fast{fast}"
    sub = folder / name
    sub.mkdir(exist_ok=True)
    run_ngspice(name, deck_text(ROOT / "bench" / "noise_fd.sp", header, netlist, fast, amplifier=AMPLIFIER), sub)
    freq, power_in, _ = noise_sum.read_density(sub / "noise_density.dat")
    band = noise_sum.BANDS["vn_in_uv" if fast else "vn_in_slow_uv"]
    return math.sqrt(noise_sum.integrate(freq, power_in, *band)), band


def settle_run(folder, header, netlist, fast):
    """The transistors' differential 0.1% settling time, s; a record settle_fd would score invalid fails."""
    sub = folder / "settle"
    sub.mkdir(exist_ok=True)
    run_ngspice("settle", deck_text(ROOT / "bench" / "settle_fd.sp", header, netlist, fast, amplifier=AMPLIFIER),
                sub)
    return settle_time(sub / "settle.dat", strict=True, rest=REST, output=OUTPUT)


# ---------------------------------------------------------------------------
# The model's parameters
# ---------------------------------------------------------------------------
def model_parameters(fits, fcm, caps, vos, en, load):
    """The model's parameters, SI units, by their names in model/aalca_fd.sv."""
    params = {}
    for mode, fit in fits.items():
        suffix = "FAST" if mode else "SLOW"
        gbw = fit["a0"] * fit["p1"]
        params |= {f"A0_{suffix}": fit["a0"], f"GM1_{suffix}": 2 * math.pi * gbw * caps["cc"],
                   f"P2_{suffix}": fit["p2"], f"Z_{suffix}": fit["z"], f"I5_{suffix}": fit["i5"],
                   f"I7_{suffix}": fit["i7"], f"EN_{suffix}": en[mode], f"FCM_{suffix}": fcm[mode]}
    params |= {"CC": caps["cc"], "CIN": caps["cin"], "CF": caps["cf"], "CP": caps["cp"], "CW": caps["cw"],
               "CL": load, "RON": caps["ron"], "VOS": vos}
    return params


def main(argv=None):
    argparse.ArgumentParser(description="The differential model bench: fit, model run, comparison.").parse_args(argv)
    sources = (MODEL, TESTBENCH)
    try:
        header, netlist, folder, fast, corner = environment()
        devices = current_sources(netlist.read_text())

        # block runs
        fits = {mode: opamp_run(folder, header, netlist, mode, devices) for mode in (1, 0)}
        fcm = {mode: cm_run(folder, header, netlist, mode) for mode in (1, 0)}
        caps = caps_run(folder, header, netlist, "model_fd_caps.sp", AMPLIFIER)
        vos = offset_run(folder, header, netlist, fast)
        noise = {mode: noise_run(folder, header, netlist, mode) for mode in (1, 0)}
        en = {mode: vn / math.sqrt(band[1] - band[0]) for mode, (vn, band) in noise.items()}
        load = bench_load(ROOT / "bench" / "settle_fd.sp", r"CLP\s+voutp\s+vss")
        params = model_parameters(fits, fcm, caps, vos, en, load)

        # transistors, then the model with its noise off
        t_xtor = settle_run(folder, header, netlist, fast)
        note = f"fitted at {corner}, the netlists of this run"
        record = run_model(folder, params, fast, note=note, sources=sources)
        t_model = settle_time(record, strict=False, rest=REST, output=OUTPUT)
        error = settle_err_pct(t_model, t_xtor)

        # a separate seeded noise run
        vn_xtor, band = noise[fast]
        vn_model = model_noise(run_model(folder, params, fast, noise=True, note=note, sources=sources), record,
                               band, output=OUTPUT)
    except (BenchError, TableError, OSError) as error_text:
        print(f"model_fd.py: error: {error_text}", file=sys.stderr)
        return 1

    # figures: the mode's fitted parameters, then the comparisons
    fit = fits[fast]
    gbw = fit["a0"] * fit["p1"]
    c_out = load + caps["cf"] * (caps["cin"] + caps["cp"]) / (caps["cin"] + caps["cf"] + caps["cp"]) + caps["cc"]
    figures = {
        "a0_db": 20 * math.log10(fit["a0"]), "gbw_mhz": gbw / 1e6, "gm1_us": 2 * math.pi * gbw * caps["cc"] * 1e6,
        "p2_mhz": fit["p2"] / 1e6, "z_mhz": fit["z"] / 1e6, "fit_err_pct": 100 * fit["fit_error"],
        "i5_ua": fit["i5"] * 1e6, "i7_ua": fit["i7"] * 1e6, "fcm_mhz": fcm[fast] / 1e6,
        "slew_fall_v_us": fit["i5"] / caps["cc"] / 1e6, "slew_rise_v_us": fit["i7"] / c_out / 1e6,
        "cc_pf": caps["cc"] * 1e12, "cin_pf": caps["cin"] * 1e12, "cf_pf": caps["cf"] * 1e12,
        "cp_pf": caps["cp"] * 1e12, "ron_ohm": caps["ron"], "vos_mv": vos * 1e3, "en_nv": en[fast] * 1e9,
        "t_xtor_ns": t_xtor * 1e9, "t_model_ns": t_model * 1e9, "settle_err_pct": error,
        "vn_xtor_uv": vn_xtor * 1e6, "vn_model_uv": vn_model * 1e6,
        "noise_err_pct": 100 * abs(vn_model - vn_xtor) / vn_xtor,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
