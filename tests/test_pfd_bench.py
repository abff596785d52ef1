# ==============================================================================
# test_pfd_bench.py  --  dead-zone bench fixture and lock points
# ==============================================================================
import pytest

from pfd import LOCK, fixture_circuit, lock_point
from spicerun import BenchError


def test_lock_point_follows_the_process():
    assert lock_point({"process": "ss"}) == LOCK["ss"]
    assert lock_point({"process": "ff"}) == LOCK["ff"]
    with pytest.raises(BenchError):
        lock_point({"process": "sf"})
    with pytest.raises(BenchError):
        lock_point({"process": ""})


def test_fixture_ties_the_controls_and_holds_vctl():
    deck = fixture_circuit(1.8, 5, 1.251)
    lines = deck.split("\n")
    pump = next(line for line in lines if line.startswith("xpump"))
    # band 5 is 101, trim code 0 is all low
    assert pump.split()[1:11] == ["vctl", "high", "low", "high", "low", "low", "low", "low", "low", "low"]
    assert "xdetector refb fb high inject_en high isrc isnk vctl vbuf both early wide vdd 0 detector" in lines
    assert "vhold vctl 0 1.2510" in lines
    for load in ("xboth_inv both", "xboth_nand both", "xearly_sync early", "xwide_sync wide"):
        assert any(line.startswith(load) for line in lines)
