# ==============================================================================
# test_ring_bench.py  --  known-answer tests of the ring bench's log reading
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

import standins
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
    lines.append("Total analysis time (seconds) = 4.1e+02")
    return "\n".join(lines) + "\n"


def drift_log(freq, temps, steps=60, start=2.6e-9):
    """drift lines for FREQ in MHz as (temperatures, bands, DRIFT_AT points)."""
    lines = []
    for which, temp in enumerate(temps):
        for band in range(ring.BANDS):
            for index, point in enumerate(ring.DRIFT_AT):
                period = 1e-6 / freq[which, band, index]
                last = start + ring.DRIFT_RUNS * period
                lines.append(f"drift {temp} {band} {VCTL[point]:.6f} {start:.6e} {last:.6e} {period / steps:.6e}")
    lines.append("Total analysis time (seconds) = 6.5e+02")
    return "\n".join(lines) + "\n"


def known_drift():
    """Two temperatures, the second 3% faster everywhere and 12% faster for band 5 at 0.7 V."""
    base = known_grid()[:, list(ring.DRIFT_AT)]
    hot = 1.03 * base
    hot[5, 0] = 1.12 * base[5, 0]
    return np.stack([0.9 * base, hot])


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


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------
def test_drift_known_frequencies():
    freq = ring.drift(drift_log(known_drift(), [-40, 125]), [-40, 125])
    assert freq.shape == (2, ring.BANDS, len(ring.DRIFT_AT))
    assert freq == pytest.approx(known_drift(), rel=1e-5)
    assert freq[1, 5, 0] / freq[0, 5, 0] == pytest.approx(1.12 / 0.9, rel=1e-5)


def test_drift_refuses_wrong_temperature():
    with pytest.raises(BenchError, match="125 C expected"):
        ring.drift(drift_log(known_drift(), [-40, 27]), [-40, 125])


def test_drift_refuses_missing_point():
    lines = drift_log(known_drift(), [-40, 125]).split("\n")
    del lines[7]
    with pytest.raises(BenchError, match="drift points"):
        ring.drift("\n".join(lines), [-40, 125])


def test_drift_refuses_failed_measurement():
    lines = drift_log(known_drift(), [-40, 125]).split("\n")
    words = lines[4].split()
    words[4:6] = ["-1", "-1"]
    lines[4] = " ".join(words)
    with pytest.raises(BenchError, match="clean periods"):
        ring.drift("\n".join(lines), [-40, 125])


def test_drift_refuses_coarse_step():
    with pytest.raises(BenchError, match="steps a period"):
        ring.drift(drift_log(known_drift(), [-40, 125], steps=30), [-40, 125])


def test_drift_refuses_garbled_line():
    lines = drift_log(known_drift(), [-40, 125]).split("\n")
    lines[3] = lines[3].rsplit(" ", 1)[0]
    with pytest.raises(BenchError, match="six numbers"):
        ring.drift("\n".join(lines), [-40, 125])


def test_drift_temperatures_leave_out_the_corner():
    assert ring.drift_temps(27) == [-40, 125]
    assert ring.drift_temps(125) == [-40, 27]
    assert ring.drift_temps(-40) == [27, 125]
    assert ring.drift_temps(60) == [-40, 27, 125]


def test_deck_runs_every_drift_point():
    text = ring.deck(1.71, 125)
    assert text.count("option temp=") == 2
    assert "option temp=125" not in text
    assert text.count("echo drift ") == 2 * ring.BANDS * len(ring.DRIFT_AT)


def test_drift_bounds_follow_the_band_before():
    first = ring.drift_point(125, 0, 4, 1.71)
    assert "let slow = 0.8 * $f_grid_0_4" in first
    assert "let fast = 1.25 * $f_grid_0_4" in first
    later = ring.drift_point(125, 3, 4, 1.71)
    assert "let slow = $drift_ratio_4 / 1.1 * $f_grid_3_4" in later
    assert "let fast = $drift_ratio_4 * 1.1 * $f_grid_3_4" in later
    for band, lines in ((0, first), (3, later)):
        assert f"  let ratio = {ring.DRIFT_RUNS} / (last - first) / $f_grid_{band}_4" in lines
        assert '  set drift_ratio_4 = "$&ratio"' in lines


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------
def test_cpu_times_known():
    text = log_of(known_grid()) + drift_log(known_drift(), [-40, 125])
    assert ring.cpu_times(text) == pytest.approx([410, 650])


def test_cpu_times_refuses_missing_time():
    with pytest.raises(BenchError, match="analysis times"):
        ring.cpu_times(log_of(known_grid()))


# ------------------------------------------------------------------------------
# Stand-ins in the deck
# ------------------------------------------------------------------------------
FLAT = Path(__file__).resolve().parent / "cases" / "detector_flat.spice"


def test_deck_holds_no_whole_detector():
    text = ring.deck(1.8, 27)
    assert " detector\n" not in text
    assert all(line in text.split("\n") for line in standins.DETECTOR_INPUTS)


def test_flat_inputs_go_into_the_deck():
    inputs = standins.detector_inputs(FLAT)
    assert sum(line.startswith("xdetector_") for line in inputs) == 8
    text = ring.deck(1.8, 27, inputs)
    assert all(line in text.split("\n") for line in inputs)
    assert "detector_nand2" not in text


def test_deck_holds_no_whole_divider():
    text = ring.deck(1.8, 27)
    assert " divider\n" not in text
    assert all(line in text.split("\n") for line in standins.DIVIDER_INPUTS)
