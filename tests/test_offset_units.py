# ---------------------------------------------------------------------------
# test_offset_units.py: the offset bench prints millivolts
# ---------------------------------------------------------------------------

from spicerun import ROOT, run

DUT = "XDUT vdd vss vin vref vout vdd mode aalca"


def test_ten_millivolts_read_ten(tmp_path):
    # design review DR6: a 10 mV source at INP moves vos_mv by 10.0
    bench = (ROOT / "bench/offset.sp").read_text()
    assert DUT in bench
    copy = bench.replace(DUT, "VTEST vrefp vref 10m\n" + DUT.replace(" vref ", " vrefp "))
    _, plain = run(bench, tmp_path / "plain")
    _, moved = run(copy, tmp_path / "moved")
    assert abs(moved["vos_mv"] - plain["vos_mv"] - 10.0) <= 0.2, (plain["vos_mv"], moved["vos_mv"])
