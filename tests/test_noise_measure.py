# ---------------------------------------------------------------------------
# test_noise_measure.py: bench/noise_sum.py on known and garbled noise
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
import subprocess
import sys

import pytest

from spicerun import ROOT, run

SCRIPT = ROOT / "bench" / "noise_sum.py"
CASE_DIR = ROOT / "tests" / "cases" / "noise_sum"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
BOLTZMANN, KELVIN = 1.380649e-23, 300.15

_spec = importlib.util.spec_from_file_location("noise_cases", CASE_DIR / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


def noise_sum(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, check=False)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, figures, done.stdout, done.stderr


# ---------------------------------------------------------------------------
# The bench on a known resistor (design review DR2)
# ---------------------------------------------------------------------------

def test_known_resistor(tmp_path):
    # the bench's sources, noiseless resistors, control section and post step, with a 10 kOhm resistor
    # ahead of an ideal gain of -4 in place of the amplifier
    bench = (ROOT / "bench/noise.sp").read_text()
    copy = bench.replace(".include design/aalca.spice", f".include {ROOT}/tests/cases/noise_resistor_stub.spice")
    assert copy != bench
    run(copy, tmp_path, with_leaves=False)
    status, figures, stdout, stderr = noise_sum(tmp_path)
    assert status == 0, stderr
    for name, band in (("vn_in_uv", 1e7 - 1e3), ("vn_in_slow_uv", 2.5e6 - 1e3)):
        expected = 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * 1e4 * band)
        assert abs(figures[name] - expected) <= 0.01 * expected, (name, figures[name], expected)
    assert abs(figures["vn_out_div4_uv"] - figures["vn_in_uv"]) <= 0.01 * figures["vn_in_uv"]
    assert "rknown_thermal" in stdout


# ---------------------------------------------------------------------------
# Generated tables
# ---------------------------------------------------------------------------

def test_cases_match_their_generator():
    for name, (files, _) in make_cases.build().items():
        for file, text in files.items():
            path = CASE_DIR / name / file
            if text is None:
                assert not path.exists(), f"{name}/{file} must not exist"
            else:
                assert path.read_text(encoding="ascii") == text, f"{name}/{file}: rerun make_cases.py"


@pytest.mark.parametrize("name", ["known", "parts_nan"])
def test_white_and_flicker_noise_known_answer(name):
    status, figures, stdout, stderr = noise_sum(CASE_DIR / name)
    assert status == 0, stderr
    for figure, expected in make_cases.CASES[name].items():
        assert figures[figure] == pytest.approx(expected, rel=0.002), figure
    assert figures["vn_out_div4_uv"] == pytest.approx(figures["vn_in_uv"], rel=1e-6)
    assert "rwhite_thermal" in stdout and "mpink_1overf" in stdout


@pytest.mark.parametrize(
    "name, reason",
    [
        ("garbled_text", "line 41"),
        ("garbled_columns", "line 41"),
        ("garbled_cut_line", "partial"),
        ("garbled_nan", "line 41"),
        ("garbled_inf", "line 41"),
        ("garbled_header", "header"),
        ("garbled_names", "header"),
        ("empty", "empty"),
        ("missing", "cannot read"),
        ("parts_garbled", "holds no number"),
        ("parts_missing", "cannot read"),
    ],
)
def test_a_missing_or_garbled_table_is_an_error(name, reason):
    status, figures, stdout, stderr = noise_sum(CASE_DIR / name)
    assert status != 0
    assert figures == {} and " = " not in stdout
    assert reason in stderr
