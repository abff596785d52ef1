# ==============================================================================
# test_ring_bench.py  --  known-answer tests of the ring bench's log reading
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from spicerun import BenchError

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "ring.py"
SPEC = importlib.util.spec_from_file_location("ring_bench", SOURCE)
ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring)

PRESET = 1.19
VCTL = np.linspace(0.7, PRESET, ring.POINTS)


def known_grid():
    """Bands from 800 MHz down by 20% each, rising by 40% over the window, in MHz."""
    top = 800 * 0.8 ** np.arange(ring.BANDS)
    return np.outer(top, np.linspace(1 / 1.4, 1, ring.POINTS))


def log_of(freq, steps=60, start=2.6e-9):
    """Log lines as the deck prints them for the grid FREQ in MHz."""
    lines = ["Circuit: * ring tuning grid", f"preset_v = {PRESET:.6e}"]
    for band in range(ring.BANDS):
        for point in range(ring.POINTS):
            period = 1e-6 / freq[band, point]
            last = start + ring.PERIODS * period
            lines.append(f"grid {band} {VCTL[point]:.6f} {start:.6e} {last:.6e} {period / steps:.6e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_grid_known_frequencies():
    freq, vctl, preset = ring.grid(log_of(known_grid()))
    assert freq == pytest.approx(known_grid(), rel=1e-5)
    assert vctl == pytest.approx(VCTL, abs=1e-6)
    assert preset == pytest.approx(PRESET)
    assert freq[0, -1] == pytest.approx(800, rel=1e-5)
    assert freq[1, 0] < freq[0, 0]


def test_grid_ignores_other_lines():
    text = log_of(known_grid()).replace("grid 3 ", "first = 1e-9\ngrid 3 ", 1)
    freq, _, _ = ring.grid(text)
    assert freq == pytest.approx(known_grid(), rel=1e-5)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_grid_refuses_missing_point():
    lines = log_of(known_grid()).split("\n")
    del lines[10]
    with pytest.raises(BenchError, match="71 grid points"):
        ring.grid("\n".join(lines))


def test_grid_refuses_missing_preset():
    with pytest.raises(BenchError, match="preset"):
        ring.grid(log_of(known_grid()).replace("preset_v", "preset_x"))


def test_grid_refuses_failed_measurement():
    lines = log_of(known_grid()).split("\n")
    words = lines[20].split()
    words[3:5] = ["-1", "-1"]
    lines[20] = " ".join(words)
    with pytest.raises(BenchError, match="clean periods"):
        ring.grid("\n".join(lines))


def test_grid_refuses_edges_in_settling_time():
    with pytest.raises(BenchError, match="clean periods"):
        ring.grid(log_of(known_grid(), start=1e-9))


def test_grid_refuses_coarse_step():
    with pytest.raises(BenchError, match="steps a period"):
        ring.grid(log_of(known_grid(), steps=40))


def test_grid_refuses_band_out_of_order():
    text = log_of(known_grid()).replace("grid 2 ", "grid 5 ", 1)
    with pytest.raises(BenchError, match="band 2 expected"):
        ring.grid(text)


@pytest.mark.parametrize("garble", ["grid 0 0.7 2.6e-09 1.0e-08", "grid 0 0.7 2.6e-09 nan-ish 2e-11"])
def test_grid_refuses_garbled_line(garble):
    lines = log_of(known_grid()).split("\n")
    lines[2] = garble
    with pytest.raises(BenchError):
        ring.grid("\n".join(lines))


def test_grid_refuses_lost_bubble():
    text = "Warning : IC on non-existent node - xring.xcore.n1, ignored\n" + log_of(known_grid())
    with pytest.raises(BenchError, match="bubble"):
        ring.grid(text)
