# ==============================================================================
# test_divider_clear.py  --  known-answer tests of the clear margin
# ==============================================================================
import numpy as np
import pytest

from divider_clear import clear_margin
from spicerun import BenchError

VDD  = 1.8
EDGE = 20e-12
STEP = 1e-12


def ramps(events, stop):
    times, levels, level = [0.0], [0.0], 0.0
    for at, new in sorted(events):
        times += [at - EDGE / 2, at + EDGE / 2]
        levels += [level, new]
        level = new
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times + [stop], levels + [level])


def wave(refb=1.0e-9, both=1.3e-9, clear=(1.5e-9, 1.7e-9), falls=(1.1e-9, 1.9e-9), stop=3e-9):
    """refb, both, one clear pulse and two falling fb edges at known times."""
    time, refb_v = ramps([(refb, VDD)], stop)
    fb = [(0.2e-9, VDD), (falls[0], 0.0), (falls[0] + 0.3e-9, VDD), (falls[1], 0.0)]
    return {
        "time": time,
        "v(xdut.refb)": refb_v,
        "v(xdut.both)": ramps([(both, VDD), (both + 0.2e-9, 0.0)], stop)[1],
        "v(xdut.xdivider.clear)": ramps([(clear[0], VDD), (clear[1], 0.0)], stop)[1],
        "v(xdut.fb)": ramps(fb, stop)[1],
    }


def test_clear_margin_to_next_edge():
    assert clear_margin(wave(), 0.5e-9, VDD) == pytest.approx(200e-12, abs=0.2e-12)


def test_clear_margin_to_last_edge():
    found = clear_margin(wave(falls=(1.4e-9, 2.1e-9)), 0.5e-9, VDD)
    assert found == pytest.approx(100e-12, abs=0.2e-12)


def test_clear_margin_negative_when_fb_falls_inside_clear():
    found = clear_margin(wave(clear=(1.5e-9, 2.0e-9)), 0.5e-9, VDD)
    assert found == pytest.approx(-100e-12, abs=0.2e-12)


def test_clear_margin_takes_clear_after_both():
    found = clear_margin(wave(both=1.45e-9, clear=(1.5e-9, 1.7e-9)), 0.5e-9, VDD)
    assert found == pytest.approx(200e-12, abs=0.2e-12)
    with pytest.raises(BenchError):
        clear_margin(wave(both=1.6e-9), 0.5e-9, VDD)


def test_clear_margin_no_reset():
    broken = wave()
    broken["v(xdut.both)"] = np.zeros_like(broken["time"])
    with pytest.raises(BenchError):
        clear_margin(broken, 0.5e-9, VDD)


def test_clear_margin_no_clear():
    broken = wave()
    broken["v(xdut.xdivider.clear)"] = np.zeros_like(broken["time"])
    with pytest.raises(BenchError):
        clear_margin(broken, 0.5e-9, VDD)


def test_clear_margin_no_refb_after_edge():
    with pytest.raises(BenchError):
        clear_margin(wave(), 2.5e-9, VDD)
