# ---------------------------------------------------------------------------
# test_model_fd.py: the differential model bench and its model in Icarus
# ---------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import model_fd  # noqa: E402

TT = json.loads((ROOT / "tests" / "cases" / "model" / "tt_fast_fd.json").read_text())
SOURCES = (model_fd.MODEL, model_fd.TESTBENCH)

# an extracted core's names: devices renumbered, nets kept
OTA = """.subckt aalca_fd_ota VDD VSS INP INN OUTP OUTN N1P N1N VPB VCMC SENSE
X0 N1P INP TAIL TAIL sg13_hv_pmos w=5u l=1u
X1 VDD VPB TAIL VDD sg13_hv_pmos w=10u l=1u
X2 OUTP VPB VDD VDD sg13_hv_pmos w=6.6u l=1u
X3 VDD VPB OUTN VDD sg13_hv_pmos w=6.6u l=1u
X4 VFIX VPB VDD VDD sg13_hv_pmos w=5.83u l=1u
X5 OUTP N1P VSS VSS sg13_hv_nmos w=2.5u l=0.5u
.ends
"""


def test_current_sources_split_tail_and_loads():
    found = model_fd.current_sources(OTA)
    assert found == {"tail": ["x1"], "outp": ["x2"], "outn": ["x3"]}
    lines = model_fd.current_lines(found)
    assert "let i7_ua = 0.5e6*(abs(@n.xo.x2.nsg13_hv_pmos[ids]) + abs(@n.xo.x3.nsg13_hv_pmos[ids]))" in lines


@pytest.mark.parametrize("text", [
    OTA.replace("X3 VDD VPB OUTN", "X3 VDD VSS OUTN"),
    OTA.replace("X1 VDD VPB TAIL", "X1 VDD VSS TAIL"),
    OTA.replace(".ends\n", ""),
    "",
])
def test_current_sources_refuse(text):
    with pytest.raises(model.BenchError):
        model_fd.current_sources(text)


def test_deck_text_takes_the_differential_amplifier(tmp_path):
    text = model.deck_text(ROOT / "bench" / "offset_fd.sp", tmp_path / "h.spice", tmp_path / "c.spice", 0,
                           amplifier=model_fd.AMPLIFIER)
    assert f'.include "{model_fd.AMPLIFIER}"' in text and ".include design/aalca_fd.spice" not in text
    with pytest.raises(model.BenchError):
        model.deck_text(ROOT / "bench" / "offset.sp", tmp_path / "h.spice", tmp_path / "c.spice", 0,
                        amplifier=model_fd.AMPLIFIER)


def test_bench_load_reads_settle_fd():
    assert model.bench_load(ROOT / "bench" / "settle_fd.sp", r"CLP\s+voutp\s+vss") == pytest.approx(1e-12)


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------
def settle_error(tmp_path, scale):
    params = dict(TT["params"])
    for name in ("GM1_FAST", "P2_FAST", "I5_FAST", "I7_FAST"):
        params[name] *= scale
    record = model.run_model(tmp_path, params, fast=1, note="test", sources=SOURCES)
    t_model = model.settle_time(record, strict=False, rest=model_fd.REST, output=model_fd.OUTPUT)
    return model.settle_err_pct(t_model, TT["t_xtor_ns"] * 1e-9)


def test_fitted_model_agrees(tmp_path):
    assert settle_error(tmp_path, 1.0) < 15


@pytest.mark.parametrize("scale", [2.0, 0.5], ids=["too_fast", "too_slow"])
def test_wrong_model_reads_above_limit(tmp_path, scale):
    assert settle_error(tmp_path, scale) > 15


def test_offset_splits_the_outputs(tmp_path):
    # a 10 mV differential offset holds VOUTP - VOUTN at 10 mV in reset, the common mode at VCM
    record = model.run_model(tmp_path, dict(TT["params"], VOS=10e-3), fast=1, note="test", sources=SOURCES)
    rows = [line.split() for line in record.read_text().splitlines()[1:]]
    in_reset = [float(vout) for time, _, vout in rows if 0.9e-6 < float(time) < 1.0e-6]
    assert sum(in_reset) / len(in_reset) == pytest.approx(10e-3, abs=0.2e-3)


def test_run_model_refuses_a_parameter_that_is_not_finite(tmp_path):
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, dict(TT["params"], FCM_FAST=math.inf), fast=1, sources=SOURCES)


def test_seeded_noise_run_lands_near_the_noise_bench(tmp_path):
    settle_record = model.run_model(tmp_path, TT["params"], fast=1, note="test", sources=SOURCES)
    noise_record = model.run_model(tmp_path, TT["params"], fast=1, noise=True, note="test", sources=SOURCES)
    vn = model.model_noise(noise_record, settle_record, (1e3, 10e6), output=model_fd.OUTPUT)
    assert abs(vn * 1e6 - TT["vn_xtor_uv"]) < 0.2 * TT["vn_xtor_uv"]

    # twice the density reads twice the noise
    doubled = dict(TT["params"], EN_FAST=2 * TT["params"]["EN_FAST"])
    two = model.model_noise(model.run_model(tmp_path, doubled, fast=1, noise=True, note="test", sources=SOURCES),
                            settle_record, (1e3, 10e6), output=model_fd.OUTPUT)
    assert two / vn == pytest.approx(2.0, rel=0.02)
