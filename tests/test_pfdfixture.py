# ==============================================================================
# test_pfdfixture.py  --  dead-zone fixture and lock points
# ==============================================================================
import numpy as np
import pytest

from pfdfixture import LOCK, bench_loads, fixture_circuit, lock_point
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
    assert "xdetector refb fb high inject_en high isrc isnk vctl vbuf both early wide vdd_detector 0 detector" in lines
    assert "vdd_detector vdd_detector 0 1.8" in lines
    assert "vhold vctl 0 1.2510" in lines
    for load in ("xboth_inv both", "xboth_nand both", "xearly_sync early", "xwide_sync wide"):
        assert any(line.startswith(load) for line in lines)


def test_bench_loads_include_only_what_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt detector refb fb\n.ends\n")
    loads = bench_loads(netlist)
    assert [line.split("/")[-1] for line in loads] == ["charge_pump.spice", "bias.spice"]
    netlist.write_text(".subckt detector refb fb\n.ends\n.SUBCKT charge_pump vctl\n.ends\n.subckt bias en\n.ends\n")
    assert bench_loads(netlist) == []


def test_bench_loads_need_the_netlist(tmp_path):
    with pytest.raises(BenchError):
        bench_loads(tmp_path / "missing.spice")
