# ---------------------------------------------------------------------------
# test_fb_caps.py: the fb_caps bench on a cell of known values
# ---------------------------------------------------------------------------

import pytest

from spicerun import ROOT, run

BENCH = ROOT / "bench" / "fb_caps.sp"
KNOWN = ROOT / "tests" / "cases" / "fb_caps" / "known.spice"


def test_known_cell(tmp_path):
    # Cin/Cf = 4.2, so the ratio reads 5% high; a swapped ratio would read 76% low
    log, figures = run(BENCH.read_text(), tmp_path, leaf_text=KNOWN.read_text())
    assert figures["cin_ff"] == pytest.approx(2100, rel=1e-3)
    assert figures["cf_ff"] == pytest.approx(500, rel=1e-3)
    assert figures["gain_ratio"] == pytest.approx(4.2, rel=1e-3)
    assert figures["ratio_err_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["ron_kohm"] == pytest.approx(1.2, rel=1e-3)
    assert log.count("ratio_err_pct =") == 1


def test_missing_cell(tmp_path):
    renamed = KNOWN.read_text().replace("aalca_fb", "aalca_other")
    with pytest.raises(RuntimeError):
        run(BENCH.read_text(), tmp_path, leaf_text=renamed)
