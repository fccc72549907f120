# ---------------------------------------------------------------------------
# test_model.py: the model bench's measures and the model in Icarus
# ---------------------------------------------------------------------------

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
from wrdata import TableError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TT = json.loads((CASES / "tt_fast.json").read_text())


# ---------------------------------------------------------------------------
# settle_err_pct
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("t_model, t_xtor, expected", [
    (90e-9, 100e-9, 10.0),
    (110e-9, 100e-9, 10.0),
    (100e-9, 125e-9, 20.0),
    (125e-9, 100e-9, 25.0),
])
def test_settle_err_known(t_model, t_xtor, expected):
    assert model.settle_err_pct(t_model, t_xtor) == pytest.approx(expected)


@pytest.mark.parametrize("t_model, t_xtor", [(100e-9, 0.0), (100e-9, -1e-7), (math.nan, 1e-7), (1e-7, math.inf), (0.0, 1e-7)])
def test_settle_err_refuses(t_model, t_xtor):
    with pytest.raises(model.BenchError):
        model.settle_err_pct(t_model, t_xtor)


# ---------------------------------------------------------------------------
# Open-loop fit
# ---------------------------------------------------------------------------
def two_pole(freq, a0, p1, p2, z):
    s = 2j * np.pi * freq
    return a0 * (1 + s / (2 * np.pi * z)) / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


@pytest.mark.parametrize("z", [-5e9, 4e8])
def test_fit_recovers_poles_and_zero(z):
    freq = np.logspace(0, 9, 361)
    fit = model.fit_open_loop(freq, two_pole(freq, 1.0e4, 7.0e3, 1.2e8, z))
    assert fit["a0"] == pytest.approx(1.0e4, rel=1e-3)
    assert fit["a0"] * fit["p1"] == pytest.approx(7.0e7, rel=0.01)
    assert fit["p2"] == pytest.approx(1.2e8, rel=0.02)
    assert 1 / fit["z"] == pytest.approx(1 / z, rel=0.1)


def test_fit_refuses_a_response_without_gain():
    freq = np.logspace(0, 9, 361)
    with pytest.raises(model.BenchError):
        model.fit_open_loop(freq, np.full(freq.shape, 0.5 + 0j))
    with pytest.raises(model.BenchError):
        model.fit_open_loop(freq, np.full(freq.shape, 1e4 + 0j))
    broken = two_pole(freq, 1.0e4, 7.0e3, 1.2e8, -5e9)
    broken[10] = np.nan
    with pytest.raises(model.BenchError):
        model.fit_open_loop(freq, broken)


# ---------------------------------------------------------------------------
# Netlist and decks
# ---------------------------------------------------------------------------
OTA = """.subckt aalca_ota VDD VSS INP INN OUT N1 VPB
X0 N1 INP tail tail sg13_hv_pmos w=5u l=1u
X2 VDD VPB tail VDD sg13_hv_pmos w=10u l=1u
X4 VDD VPB OUT VDD sg13_hv_pmos w=7u l=1u
X10 tail VPB VDD VDD sg13_hv_pmos w=10u l=1u
X5 OUT N1 VSS VSS sg13_hv_nmos w=2.5u l=0.5u
.ends
"""


def test_current_sources_split_tail_and_load():
    tail, load = model.current_sources(OTA)
    assert tail == ["x2", "x10"]
    assert load == ["x4"]
    assert "@n.xo.x10.nsg13_hv_pmos[ids]" in model.current_lines(tail, load)


@pytest.mark.parametrize("text", [
    OTA.replace("X4 VDD VPB OUT", "X4 VDD VSS OUT"),
    OTA.replace("X2 VDD VPB tail", "X2 VDD VSS tail").replace("X10 tail VPB", "X10 tail VSS"),
    OTA.replace("X4 VDD VPB OUT VDD", "X4 N1 VPB OUT VDD"),
    OTA.replace(".ends\n", ""),
    "",
])
def test_current_sources_refuse(text):
    with pytest.raises(model.BenchError):
        model.current_sources(text)


def test_deck_text_sets_corner_netlist_and_mode(tmp_path):
    text = model.deck_text(ROOT / "bench" / "offset.sp", tmp_path / "h.spice", tmp_path / "c.spice", 0)
    assert f'.include "{tmp_path / "h.spice"}"' in text
    assert text.rstrip().endswith(".param fast=0\n.end")
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model.BenchError):
        model.deck_text(bad, tmp_path / "h.spice", tmp_path / "c.spice", 1)


def test_bench_load_reads_the_settle_deck(tmp_path):
    assert model.bench_load() == pytest.approx(1e-12)
    deck = tmp_path / "settle.sp"
    deck.write_text("* x\nCL vout vss 1.5\n")
    with pytest.raises(model.BenchError):
        model.bench_load(deck)


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------
def settle_error(tmp_path, scale):
    params = dict(TT["params"])
    for name in ("GM1_FAST", "P2_FAST", "I5_FAST", "I7_FAST"):
        params[name] *= scale
    record = model.run_model(tmp_path, params, fast=1, note="test")
    t_model = model.settle_time(record, strict=False)
    return model.settle_err_pct(t_model, TT["t_xtor_ns"] * 1e-9)


def test_fitted_model_agrees(tmp_path):
    assert settle_error(tmp_path, 1.0) < 15


@pytest.mark.parametrize("scale", [2.0, 0.5], ids=["too_fast", "too_slow"])
def test_wrong_model_reads_above_limit(tmp_path, scale):
    assert settle_error(tmp_path, scale) > 15


def test_seeded_noise_run_lands_near_the_noise_bench(tmp_path):
    settle_record = model.run_model(tmp_path, TT["params"], fast=1, note="test")
    noise_record = model.run_model(tmp_path, TT["params"], fast=1, noise=True, note="test")
    first = noise_record.read_text()
    vn = model.model_noise(noise_record, settle_record, (1e3, 10e6))
    assert abs(vn * 1e6 - TT["vn_xtor_uv"]) < 0.2 * TT["vn_xtor_uv"]

    # twice the density reads twice the noise; the same seed repeats its record
    doubled = dict(TT["params"], EN_FAST=2 * TT["params"]["EN_FAST"])
    two = model.model_noise(model.run_model(tmp_path, doubled, fast=1, noise=True, note="test"), settle_record, (1e3, 10e6))
    assert two / vn == pytest.approx(2.0, rel=0.02)
    assert model.run_model(tmp_path, TT["params"], fast=1, noise=True, note="test").read_text() == first


def test_run_model_refuses_a_parameter_that_is_not_finite(tmp_path):
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, dict(TT["params"], GM1_FAST=math.nan), fast=1)


def test_mode_change_mid_conversion_shifts_the_output(tmp_path):
    binary = tmp_path / "mode.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mode_change_tb", "-o", str(binary), str(model.MODEL),
                    str(CASES / "mode_change_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    figures = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", output)}
    warnings = [line for line in output.splitlines() if "MODE changed" in line]

    # A change in reset leaves only the modes' finite-gain difference (about 0.1 mV); one with RST low warns
    # once and shifts the output by -DV_MODE.
    assert abs(figures["in_reset_change_mv"]) < 1.0
    assert len(warnings) == 1 and "2000" in warnings[0]
    assert figures["mid_conversion_change_mv"] == pytest.approx(-41.4, abs=1.0)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def first_order_record(path, gain, corner_hz):
    t = np.arange(0, 4e-6, 0.5e-9)
    vsrc = np.where(t < 1e-6, 2.0, np.where(t < 2.5e-6, 1.75, 2.0))
    tau = 1 / (2 * np.pi * corner_hz)
    vout = 1.0 + gain * 0.25 * np.where(t < 1e-6, 0.0, np.where(
        t < 2.5e-6, 1 - np.exp(-(t - 1e-6) / tau), np.exp(-(t - 2.5e-6) / tau) * (1 - np.exp(-1.5e-6 / tau))))
    lines = ["time v(vsrc) v(vout)"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, vsrc, vout)]
    path.write_text("\n".join(lines) + "\n")


def test_closed_loop_response_of_a_known_step(tmp_path):
    record = tmp_path / "step.dat"
    first_order_record(record, 4.0, 10e6)
    freq = np.array([1e5, 1e6, 5e6, 10e6])
    response = np.abs(model.closed_loop_response(record, freq))
    expected = 4.0 / np.sqrt(1 + (freq / 10e6) ** 2)
    assert response == pytest.approx(expected, rel=0.03)


def test_model_noise_refuses_a_broken_record(tmp_path):
    record = tmp_path / "step.dat"
    first_order_record(record, 4.0, 10e6)
    missing = tmp_path / "none.dat"
    with pytest.raises(TableError):
        model.model_noise(missing, record, (1e3, 10e6))
    cut = tmp_path / "cut.dat"
    cut.write_text("time v(vout)\n" + "".join(f"{k * 1e-9:.9e} {0.001 * k:.9e}\n" for k in range(2000)) + "1.0e-0")
    with pytest.raises(TableError):
        model.model_noise(cut, record, (1e3, 10e6))
