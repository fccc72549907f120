#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py: fits the AALCA model and compares its settling
# ---------------------------------------------------------------------------
# Run by the sign-off as the command bench "model", in its run folder's environment (SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_FAST), or by hand with the same variables set.

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import noise_sum
import settling
from wrdata import TableError, read_table

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "aalca.sv"
TESTBENCH = ROOT / "model" / "aalca_tb.sv"
AMPLIFIER = ROOT / "design" / "aalca.spice"

# ---------------------------------------------------------------------------
# Limits of the runs
# ---------------------------------------------------------------------------
NGSPICE_MINUTES = 20
ICARUS_MINUTES  = 5
NOISE_SEED      = 7
NOISE_RECORD_NS = 40000.0
NOISE_SAMPLE_NS = 1.0
NOISE_SEGMENTS  = 8
SETTLE_REST     = 1.0     # output rest level and step of the settle bench, V
SETTLE_STEP     = 1.0
INPUT_STEP      = 0.25    # the settle bench's input step, V

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"no such vector|unable to open|undefined parameter|could not find", re.I | re.M)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def deck_text(template, header, netlist, fast, control="", amplifier=AMPLIFIER):
    """A bench deck with the corner's header, the cells' netlist and the mode; control lines at '* currents'."""
    text = Path(template).read_text()
    include = f".include design/{amplifier.name}"
    if text.count(include) != 1:
        raise BenchError(f"{template} does not include design/{amplifier.name} exactly once")
    text = text.replace(include, f'.include "{header}"\n.include "{netlist}"\n.include "{amplifier}"')

    # the last .param wins
    if not re.search(r"(?m)^\.end\s*$", text):
        raise BenchError(f"{template} has no .end line")
    text = re.sub(r"(?m)^\.end\s*$", f".param fast={fast}\n.end", text)
    if control:
        if text.count("* currents\n") != 1:
            raise BenchError(f"{template} has no single '* currents' line")
        text = text.replace("* currents\n", control + "\n")
    return text


def run_ngspice(name, text, folder):
    """Runs one deck in folder; its printed figures. Any error, or a missing analysis, fails."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran {name} for more than {NGSPICE_MINUTES} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped on {name} with status {done.returncode}; see {log}")
    if match := SPICE_ERROR.search(output):
        raise BenchError(f"ngspice on {name}: {match.group(0).strip()}; see {log}")
    if "Transient op finished" in output:
        raise BenchError(f"ngspice on {name}: the operating point converged only by its transient fallback")
    figures = {}
    for line in output.splitlines():
        if match := FIGURE.match(line):
            figures[match[1].lower()] = float(match[2])
    return figures


# ---------------------------------------------------------------------------
# Op-amp: its currents and open-loop fit
# ---------------------------------------------------------------------------
def subcircuit(netlist_text, name):
    """The device lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if re.match(rf"(?i)^\.subckt\s+{name}\b", line):
            inside = True
            continue
        if inside and re.match(r"(?i)^\.ends\b", line):
            return lines
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise BenchError(f"the netlist holds no whole .subckt {name}")


def current_sources(netlist_text):
    """Names of the op-amp's PMOS fed from VPB: the tail (M5) and the second-stage load (M7)."""
    tail, load = [], []
    for line in subcircuit(netlist_text, "aalca_ota"):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() != "sg13_hv_pmos":
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate != "vpb":
            continue
        ends = {drain, source}
        if "tail" in ends and "vdd" in ends:
            tail.append(fields[0].lower())
        elif "out" in ends and "vdd" in ends:
            load.append(fields[0].lower())
        else:
            raise BenchError(f"a VPB-gated PMOS of aalca_ota joins neither TAIL nor OUT to VDD: {line}")
    if not tail or not load:
        raise BenchError("aalca_ota has no VPB-gated PMOS on TAIL or on OUT")
    return tail, load


def current_lines(tail, load):
    """ngspice lines that print the summed drain currents, in uA."""
    def total(names):
        return " + ".join(f"abs(@n.xo.{name}.nsg13_hv_pmos[ids])" for name in names)
    return f"let i5_ua = 1e6*({total(tail)})\nlet i7_ua = 1e6*({total(load)})\nprint i5_ua i7_ua"


def fit_open_loop(freq, response, iterations=20):
    """A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) fitted up to twice the unity-gain frequency: a0, p1, p2, z (Hz).

    Sanathanan-Koerner iteration on the linearised residual, in relative error."""
    magnitude = np.abs(response)
    if magnitude[0] < 10 or not np.all(np.isfinite(response)):
        raise BenchError("the open-loop response has no gain at its lowest frequency")
    below = np.flatnonzero(magnitude < 0.5)
    if below.size == 0:
        raise BenchError("the open-loop response never falls below 0.5 within the sweep")
    keep = slice(0, int(below[0]) + 1)
    f, h = freq[keep], response[keep]
    a0 = float(abs(h[0]))

    scale = 2 * math.pi * 1e6
    s = 2j * math.pi * f / scale
    weight = np.ones_like(f)
    for _ in range(iterations):
        # h (1 + a1 s + a2 s^2) - a0 b1 s = a0 - h, weighted
        columns = np.stack([h * s, h * s**2, -a0 * s], axis=1) * (weight / np.abs(h))[:, None]
        target = (a0 - h) * weight / np.abs(h)
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        (a1, a2, b1), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        weight = 1 / np.abs(1 + a1 * s + a2 * s**2)

    roots = np.roots([a2, a1, 1.0])
    if np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise BenchError(f"the open-loop fit has no two real left-half-plane poles: {roots * scale}")
    p1, p2 = sorted(-roots.real * scale / (2 * math.pi))
    z = scale / (2 * math.pi * b1) if b1 != 0 else math.inf

    # fit quality: relative error up to twice the unity-gain frequency
    model = a0 * (1 + s * scale / (2 * math.pi * z)) / ((1 + s * scale / (2 * math.pi * p1)) * (1 + s * scale / (2 * math.pi * p2)))
    error = float(np.max(np.abs(model - h) / np.abs(h)))
    return {"a0": a0, "p1": float(p1), "p2": float(p2), "z": float(z), "fit_error": error}


def read_response(path):
    rows = read_table(path, ("frequency", "real(v(out))", "imag(v(out))"), minimum_rows=20)
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the {run} run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def opamp_run(folder, header, netlist, fast, devices):
    """Open-loop fit and currents of the op-amp in one mode."""
    name = f"opamp_fast{fast}"
    sub = folder / name
    sub.mkdir(exist_ok=True)
    text = deck_text(ROOT / "bench" / "model_opamp.sp", header, netlist, fast, current_lines(*devices))
    figures = run_ngspice(name, text, sub)
    i5, i7 = need(figures, ["i5_ua", "i7_ua"], name)
    fit = fit_open_loop(*read_response(sub / "opamp_ac.dat"))
    return fit | {"i5": i5 * 1e-6, "i7": i7 * 1e-6}


def noise_run(folder, header, netlist, fast):
    """The noise bench's input-referred noise, V rms, in the mode's band."""
    name = f"noise_fast{fast}"
    sub = folder / name
    sub.mkdir(exist_ok=True)
    run_ngspice(name, deck_text(ROOT / "bench" / "noise.sp", header, netlist, fast), sub)
    freq, power_in, _ = noise_sum.read_density(sub / "noise_density.dat")
    band = noise_sum.BANDS["vn_in_uv" if fast else "vn_in_slow_uv"]
    return math.sqrt(noise_sum.integrate(freq, power_in, *band)), band


def caps_run(folder, header, netlist, deck="model_caps.sp", amplifier=AMPLIFIER):
    sub = folder / "caps"
    sub.mkdir(exist_ok=True)
    figures = run_ngspice("caps", deck_text(ROOT / "bench" / deck, header, netlist, 1, amplifier=amplifier), sub)
    cin, cw, cf, ron, cc, cinn = need(figures, ["cin_pf", "cw_pf", "cf_pf", "ron_ohm", "cc_pf", "cinn_pf"], "caps")
    values = {"cin": cin * 1e-12, "cw": cw * 1e-12, "cf": cf * 1e-12, "ron": ron, "cc": cc * 1e-12,
              "cp": (cinn - cin - cf) * 1e-12}
    for name, low, high in (("cin", 1e-12, 4e-12), ("cf", 0.25e-12, 1e-12), ("cc", 0.2e-12, 2e-12),
                            ("cp", 1e-15, 1e-12), ("cw", 0.0, 0.2e-12), ("ron", 10.0, 1e5)):
        if not low <= values[name] <= high:
            raise BenchError(f"caps: {name} = {values[name]:g} lies outside {low:g} to {high:g}")
    return values


def offset_run(folder, header, netlist, fast):
    sub = folder / "offset"
    sub.mkdir(exist_ok=True)
    figures = run_ngspice("offset", deck_text(ROOT / "bench" / "offset.sp", header, netlist, fast), sub)
    return need(figures, ["vos_mv"], "offset")[0] * 1e-3


def settle_run(folder, header, netlist, fast):
    """The transistors' 0.1% settling time, s; a record the settle bench would score as invalid fails."""
    sub = folder / "settle"
    sub.mkdir(exist_ok=True)
    run_ngspice("settle", deck_text(ROOT / "bench" / "settle.sp", header, netlist, fast), sub)
    return settle_time(sub / "settle.dat", strict=True)


def settle_time(path, strict, rest=SETTLE_REST, output="v(vout)"):
    """Worst edge's settling time, s, by the settle bench's own measure; its messages are printed."""
    t, vsrc, vout = settling.read_record(path, output)
    results = settling.measure(t, vsrc, vout, rest, SETTLE_STEP, 2)
    for _, _, message in results:
        if message:
            print(f"{path.name}: {message}")
            if strict:
                raise BenchError(f"the transistors' settle record is not valid: {message}")
    return max(figure for _, figure, _ in results)


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------
def model_parameters(fits, caps, vos, en, load):
    """The model's parameters, SI units, by their names in model/aalca.sv."""
    params = {}
    for mode, fit in fits.items():
        suffix = "FAST" if mode else "SLOW"
        gbw = fit["a0"] * fit["p1"]
        params |= {f"A0_{suffix}": fit["a0"], f"GM1_{suffix}": 2 * math.pi * gbw * caps["cc"],
                   f"P2_{suffix}": fit["p2"], f"Z_{suffix}": fit["z"], f"I5_{suffix}": fit["i5"],
                   f"I7_{suffix}": fit["i7"], f"EN_{suffix}": en[mode]}
    params |= {"CC": caps["cc"], "CIN": caps["cin"], "CF": caps["cf"], "CP": caps["cp"], "CW": caps["cw"],
               "CL": load, "RON": caps["ron"], "VOS": vos}
    return params


def write_parameters(path, params, note, top="aalca_tb"):
    lines = ["// " + "-" * 75, f"// {path.name}: model parameters, written by the model bench",
             "// " + "-" * 75, f"// {note}", "module aalca_params;"]
    width = max(len(name) for name in params)
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"the model parameter {name} is not finite")
        text = str(value) if isinstance(value, int) else f"{value:.6e}"
        lines.append(f"  defparam {top}.dut.{name:<{width}} = {text};")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, params, fast, noise=False, seed=NOISE_SEED, note="fitted by bench/model.py",
              sources=(MODEL, TESTBENCH)):
    """Compiles and runs the model's testbench (the last of sources, module NAME_tb); the record's path."""
    top = sources[-1].stem
    stem = "model_noise" if noise else "model_settle"
    params = dict(params) | ({"NOISE_ON": 1, "SEED": seed} if noise else {"NOISE_ON": 0})
    params_file = folder / f"{stem}_params.sv"
    write_parameters(params_file, params, note, top)
    record = folder / f"{stem}.dat"
    record.unlink(missing_ok=True)
    binary = folder / f"{stem}.vvp"
    defines = [f"-P{top}.FAST={int(fast)}", f"-P{top}.NOISE_RUN={int(noise)}", f'-P{top}.OUT="{record.name}"']
    if noise:
        defines += [f"-P{top}.SAMPLE_NS={NOISE_SAMPLE_NS}", f"-P{top}.RECORD_NS={NOISE_RECORD_NS}"]
    compile_line = ["iverilog", "-g2012", "-s", top, "-s", "aalca_params", *defines, "-o", str(binary),
                    *map(str, sources), str(params_file)]
    for command in (compile_line, ["vvp", "-n", binary.name]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * ICARUS_MINUTES)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran for more than {ICARUS_MINUTES} minutes") from None
        (folder / f"{stem}.{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?i)\berror\b|\bfatal\b", done.stdout + done.stderr):
            raise BenchError(f"{command[0]} failed on the model ({stem}); see {folder}/{stem}.{command[0]}.log")
    if not record.exists():
        raise BenchError(f"the model wrote no {record.name}")
    return record


def closed_loop_response(path, freq, output="v(vout)"):
    """The model's own closed-loop transfer from VIN's source to VOUT at freq, from its settle record's first
    edge: the transform of the output's derivative over that of the input's."""
    t, vsrc, vout = settling.read_record(path, output)
    edges = settling.input_edges(t, vsrc)
    if len(edges) < 2:
        raise BenchError(f"{path.name} holds no two input edges")
    start, stop = edges[0][1] - 50e-9, edges[1][1]
    inside = (t >= start) & (t <= stop)
    times = t[inside][1:]
    rising_in, rising_out = np.diff(vsrc[inside]), np.diff(vout[inside])
    phase = np.exp(-2j * math.pi * np.outer(freq, times))
    return (phase @ rising_out) / (phase @ rising_in)


def model_noise(path, settle_record, band, output="v(vout)"):
    """Input-referred rms noise of a noise record in band, V: Welch's estimate of the output density divided
    by the model's own closed-loop response, its mean density taken over the whole band."""
    rows = read_table(path, ("time", "v(vout)"), minimum_rows=1000)
    t, v = rows[:, 0], rows[:, 1]
    step = float(np.median(np.diff(t)))
    if np.max(np.abs(np.diff(t) - step)) > 1e-3 * step:
        raise BenchError(f"{path.name} is not evenly sampled")
    length = len(v) // NOISE_SEGMENTS
    window = np.hanning(length)
    power = np.zeros(length // 2 + 1)
    for k in range(NOISE_SEGMENTS):
        segment = v[k * length:(k + 1) * length]
        spectrum = np.fft.rfft((segment - segment.mean()) * window)
        power += 2 * np.abs(spectrum) ** 2 * step / np.sum(window**2)
    power /= NOISE_SEGMENTS
    freq = np.fft.rfftfreq(length, step)
    low, high = band
    inside = (freq >= max(low, 2 * freq[1])) & (freq <= high)
    if inside.sum() < 10:
        raise BenchError(f"{path.name} is too short for the band {low:g}-{high:g} Hz")
    response = np.abs(closed_loop_response(settle_record, freq[inside], output))
    density = float(np.mean(power[inside] / response**2))
    return math.sqrt(density * (high - low))


def settle_err_pct(t_model, t_xtor):
    """The specification's model agreement: 100 |t_model - t_xtor| / t_xtor."""
    if not (t_xtor > 0 and math.isfinite(t_xtor) and t_model > 0 and math.isfinite(t_model)):
        raise BenchError(f"settling times {t_model!r} and {t_xtor!r} s are not positive and finite")
    return 100 * abs(t_model - t_xtor) / t_xtor


# ---------------------------------------------------------------------------
# The bench
# ---------------------------------------------------------------------------
def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_FAST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run as the sign-off's model bench")
        values[name] = os.environ[name]
    fast = float(values["SIGNOFF_FAST"])
    if fast not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_FAST is {values['SIGNOFF_FAST']}, not 0 or 1")
    return Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]), int(fast), values["SIGNOFF_CORNER"]


def bench_load(path=ROOT / "bench" / "settle.sp", line=r"CL\s+vout\s+vss"):
    """The settle bench's output load, F."""
    match = re.search(rf"(?im)^{line}\s+(\S+)\s*$", path.read_text())
    if not match:
        raise BenchError(f"{path} has no load line '{line} VALUE'")
    text = match[1].lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}.get(text[-1])
    if scale is None:
        raise BenchError(f"{path}: the load {match[1]} has no f, p or n suffix")
    return float(text[:-1]) * scale


def main(argv=None):
    argparse.ArgumentParser(description="The model bench: fit, model run, comparison.").parse_args(argv)
    try:
        header, netlist, folder, fast, corner = environment()
        devices = current_sources(netlist.read_text())

        # block runs
        fits = {mode: opamp_run(folder, header, netlist, mode, devices) for mode in (1, 0)}
        caps = caps_run(folder, header, netlist)
        vos = offset_run(folder, header, netlist, fast)
        noise = {mode: noise_run(folder, header, netlist, mode) for mode in (1, 0)}
        en = {mode: vn / math.sqrt(band[1] - band[0]) for mode, (vn, band) in noise.items()}
        params = model_parameters(fits, caps, vos, en, bench_load())

        # transistors, then the model with its noise off
        t_xtor = settle_run(folder, header, netlist, fast)
        note = f"fitted at {corner}, the netlists of this run"
        record = run_model(folder, params, fast, note=note)
        t_model = settle_time(record, strict=False)
        error = settle_err_pct(t_model, t_xtor)

        # a separate seeded noise run
        vn_xtor, band = noise[fast]
        vn_model = model_noise(run_model(folder, params, fast, noise=True, note=note), record, band)
    except (BenchError, TableError, OSError) as error_text:
        print(f"model.py: error: {error_text}", file=sys.stderr)
        return 1

    # figures: the mode's fitted parameters, then the comparisons
    fit = fits[fast]
    gbw = fit["a0"] * fit["p1"]
    c_out = params["CL"] + caps["cf"] * (caps["cin"] + caps["cp"]) / (caps["cin"] + caps["cf"] + caps["cp"]) + caps["cc"]
    figures = {
        "a0_db": 20 * math.log10(fit["a0"]), "gbw_mhz": gbw / 1e6, "gm1_us": 2 * math.pi * gbw * caps["cc"] * 1e6,
        "p2_mhz": fit["p2"] / 1e6, "z_mhz": fit["z"] / 1e6, "fit_err_pct": 100 * fit["fit_error"],
        "i5_ua": fit["i5"] * 1e6, "i7_ua": fit["i7"] * 1e6,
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
