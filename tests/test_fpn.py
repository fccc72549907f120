# ---------------------------------------------------------------------------
# test_fpn.py: doc/fpn.py on the runs in tests/cases/fpn
# ---------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "fpn.py"
CASE_DIR = ROOT / "tests" / "cases" / "fpn"
COUNT = 10

spec = importlib.util.spec_from_file_location("fpn", SCRIPT)
fpn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fpn)


def run(runs, out, samples=COUNT):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "--runs", str(runs), "--samples", str(samples), "--out", str(out)],
        capture_output=True, text=True, check=False, cwd=ROOT,
    )
    return done.returncode, done.stderr


def known_copy(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE_DIR / "known", runs)
    return runs


def sample(runs, bench, number):
    corner = "tt" if bench == "fb_caps" else "tt_fast_1.0"
    return runs / bench / "spec" / bench / f"{corner}_sample_{number}"


# quantiles against published tables

def test_quantiles():
    assert fpn.chi2_quantile(0.025, 9) == pytest.approx(2.7004, abs=1e-4)
    assert fpn.chi2_quantile(0.975, 9) == pytest.approx(19.0228, abs=1e-4)
    assert fpn.chi2_quantile(0.5, 2) == pytest.approx(2 * 0.693147, abs=1e-5)
    assert fpn.chi2_quantile(0.975, 1) == pytest.approx(5.0239, abs=1e-4)
    assert fpn.t_quantile(0.975, 9) == pytest.approx(2.2622, abs=1e-4)
    assert fpn.t_quantile(0.975, 1) == pytest.approx(12.7062, abs=1e-4)
    assert fpn.t_quantile(0.975, 199) == pytest.approx(1.9720, abs=1e-4)


def test_200_samples_give_about_5_percent():
    # design review RV7: 1.31 mV over 200 seeds, 95% interval 1.19 to 1.45
    found = fpn.stats([sign * 1.31 * math.sqrt(199 / 200) for sign in (-1, 1) * 100])
    assert found.count == 200 and found.mean == pytest.approx(0, abs=1e-12)
    assert found.sigma == pytest.approx(1.31)
    assert found.sigma_low == pytest.approx(1.195, abs=0.003)
    assert found.sigma_high == pytest.approx(1.453, abs=0.003)


# the known runs: ten samples of each figure at a known mean and sigma

def test_known_runs(tmp_path):
    out = tmp_path / "fpn.md"
    status, stderr = run(CASE_DIR / "known", out)
    assert status == 0, stderr
    text = out.read_text()
    # mean -0.5 +- 2.262 x 1.3 / sqrt(10); sigma 1.3 x sqrt(9 / 19.02) to 1.3 x sqrt(9 / 2.700)
    assert "| offset.vos_mv | mV | 10 | -0.500 | -1.430 to 0.430 | 1.300 | 0.894 to 2.373 | 1 (offset) |" in text
    assert "| pedestal.pedestal_mv | mV | 10 | 0.400 | 0.314 to 0.486 | 0.120 | 0.083 to 0.219 | 2 (pedestal) |" in text
    assert "| fb_caps.ratio_err_pct | % | 10 | -0.0700 | -0.1129 to -0.0271 | 0.0600 | 0.0413 to 0.1095 | 4 (fb_caps) |" in text
    assert "| offset_fd.vos_mv | mV | 10 | 0.200 | -0.587 to 0.987 | 1.100 | 0.757 to 2.008 | 3 (offset_fd) |" in text
    assert "- vcm_v | mV | 10 | 2.000 | -6.584 to 10.584 | 12.000 | 8.254 to 21.907 | 3 (offset_fd) |" in text
    assert "| 0.0614 % | kit: cap_cmim" in text
    assert "signoff sim bench/fpn_fb.toml fb_caps --corner tt --samples 10 -j 2 --out build/fpn/fb_caps" in text
    assert "None: every sample of every run printed its figures" in text
    assert "- run 2 (pedestal): row reset_pedestal, not measured" in text


# bad samples: recorded and failing

@pytest.mark.parametrize("bench, number, file, case, listed", [
    ("pedestal", 4, "run.log", "garbled_run.log", "pedestal: sample 4 (seed 4): garbled value pedestal_mv = 3.9e-0l"),
    ("pedestal", 7, "run.log", "failed_run.log", "pedestal: sample 7 (seed 7): printed no pedestal_mv"),
    ("offset", 2, "run.log", "transient_run.log",
     "offset: sample 2 (seed 2): the operating point fell back to a transient one"),
    ("offset_fd", 3, "post.log", "latched_post.log",
     "offset_fd: sample 3 (seed 3): offset_fd.py: voutp_v and voutn_v lie more than 50 mV from VCM"),
])
def test_a_bad_sample_is_recorded_and_fails(tmp_path, bench, number, file, case, listed):
    runs = known_copy(tmp_path)
    shutil.copy(CASE_DIR / case, sample(runs, bench, number) / file)
    out = tmp_path / "fpn.md"
    status, stderr = run(runs, out)
    assert status != 0
    text = out.read_text()
    assert f"- {listed}" in text
    assert "9 of 10 samples gave a value" in text
    assert listed in stderr


def test_fewer_samples_than_asked_fail(tmp_path):
    runs = known_copy(tmp_path)
    shutil.rmtree(sample(runs, "offset", 10))
    out = tmp_path / "fpn.md"
    status, _ = run(runs, out)
    assert status != 0
    assert "- offset: sample 10 (seed 10): no run folder, so fewer than 10 samples" in out.read_text()


def test_a_row_that_disagrees_fails(tmp_path):
    runs = known_copy(tmp_path)
    log = runs / "fb_caps.log"
    log.write_text(log.read_text().replace("row fpn_gain_sigma, measured: 0.06 %", "row fpn_gain_sigma, measured: 0.12 %"))
    out = tmp_path / "fpn.md"
    status, _ = run(runs, out)
    assert status != 0
    assert "but signoff's row fpn_gain_sigma reads 0.12" in out.read_text()


# a missing or foreign run writes nothing

def test_a_missing_run_writes_nothing(tmp_path):
    runs = known_copy(tmp_path)
    (runs / "fb_caps.log").unlink()
    out = tmp_path / "fpn.md"
    status, stderr = run(runs, out)
    assert status != 0 and "error" in stderr and "fb_caps.log" in stderr
    assert not out.exists()


def test_a_run_of_other_samples_writes_nothing(tmp_path):
    out = tmp_path / "fpn.md"
    status, stderr = run(CASE_DIR / "known", out, samples=200)
    assert status != 0 and "--samples 10 (expected 200)" in stderr
    assert not out.exists()


def test_an_unfinished_run_writes_nothing(tmp_path):
    runs = known_copy(tmp_path)
    log = runs / "offset.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("Not a sign-off")))
    out = tmp_path / "fpn.md"
    status, stderr = run(runs, out)
    assert status != 0 and "did not finish" in stderr
    assert not out.exists()
