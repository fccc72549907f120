# ---------------------------------------------------------------------------
# test_cmfb_sense.py: the CMFB sense-error bench on stub cells
# ---------------------------------------------------------------------------

import tomllib

import pytest

from spicerun import ROOT, run

DECK = (ROOT / "bench" / "cmfb_sense.sp").read_text()


def stub(gain, offset):
    """A cell whose SENSE is the outputs' mean plus gain (OUTP - OUTN) plus offset, in volts."""
    return (".subckt aalca_cmfb VDD VSS OUTP OUTN VCM VCMC VPB SENSE\n"
            f"BSENSE SENSE VSS V = 0.5*(v(OUTP)+v(OUTN)) + {gain}*(v(OUTP)-v(OUTN)) + {offset}\n"
            "RVCMC VCMC VSS 100k\n"
            ".ends\n")


# cell a has OUTP 1 V above OUTN, cell b 1 V below: a stub with gain 2 mV/V and offset 1 mV reads
# +3 mV in a and -1 mV in b, and the worse of the two is 3 mV whichever cell holds it
@pytest.mark.parametrize("gain, worse", [(0.002, "a"), (-0.002, "b")])
def test_worse_polarity_in_both_orders(tmp_path, gain, worse):
    _, figures = run(DECK, tmp_path, leaf_text=stub(gain, 0.001))
    better = "b" if worse == "a" else "a"
    assert figures[f"sense_{worse}_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures[f"sense_{better}_mv"] == pytest.approx(-1.0, abs=0.01)
    assert figures["sense_err_mv"] == pytest.approx(3.0, abs=0.01)


def test_exact_mean_reads_zero(tmp_path):
    _, figures = run(DECK, tmp_path, leaf_text=stub(0, 0))
    assert abs(figures["sense_err_mv"]) < 1e-6


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, leaf_text="")


def test_row_reads_the_printed_figure():
    config = tomllib.loads((ROOT / "signoff" / "aalca_cmfb.toml").read_text())
    (row,) = config["spec"]
    assert row["figure"] == "cmfb_sense.sense_err_mv"
    assert "print sense_err_mv" in DECK
