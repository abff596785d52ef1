# ==============================================================================
# test_clock_out_bench.py  --  tests of the clock_out bench's stand-in and reading
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from spicerun import BenchError

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "clock_out.py"
SPEC = importlib.util.spec_from_file_location("clock_out_bench", SOURCE)
clock_out = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock_out)

VDD  = 1.8
EDGE = 80e-12


def write_clock(path, freq, duty, cycles=9, step=5e-12, ring_ma=1.0, buffer_ma=0.5, early=()):
    """wrdata file of a trapezoid clock at the load and two steady supply currents. EARLY holds
    the duty of the first cycles when they differ."""
    period = 1 / freq
    shares = list(early) + [duty] * (cycles - len(early))
    corners_t, corners_v = [0.0], [0.0]
    for k, share in enumerate(shares):
        begin = 0.3 * period + k * period
        corners_t += [begin, begin + EDGE, begin + share * period, begin + share * period + EDGE]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0, (cycles + 0.5) * period, step)
    value = np.interp(time, corners_t, corners_v)
    rows = [" time              v(clk_out)        i(vring)          i(vbuffer)"]
    rows += [f" {t:.10e}  {v:.10e}  {-1e-3 * ring_ma:.10e}  {-1e-3 * buffer_ma:.10e}" for t, v in zip(time, value)]
    path.write_text("\n".join(rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# Figures at the load
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("share", [0.4, 0.55])
def test_figures_known_duty(tmp_path, share):
    figures = clock_out.load_figures(write_clock(tmp_path / "duty0.txt", 640e6, share), VDD)
    assert figures["duty"] == pytest.approx(100 * share, abs=0.05)
    assert figures["freq"] == pytest.approx(640e6, rel=1e-3)


def test_figures_known_power(tmp_path):
    figures = clock_out.load_figures(write_clock(tmp_path / "duty1.txt", 320e6, 0.48), VDD)
    assert figures["ring_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["buffer_mw"] == pytest.approx(0.9, rel=1e-6)


def test_figures_use_last_cycles(tmp_path):
    path = write_clock(tmp_path / "duty1.txt", 320e6, 0.48, cycles=12, early=[0.7] * 7)
    figures = clock_out.load_figures(path, VDD)
    assert figures["duty"] == pytest.approx(48, abs=0.05)
    assert figures["freq"] == pytest.approx(320e6, rel=1e-3)


def test_figures_refuse_reversed_current(tmp_path):
    path = write_clock(tmp_path / "duty0.txt", 640e6, 0.5, ring_ma=-1.0)
    with pytest.raises(ValueError, match="reversed"):
        clock_out.load_figures(path, VDD)


def test_figures_refuse_short_run(tmp_path):
    path = write_clock(tmp_path / "duty0.txt", 640e6, 0.5, cycles=clock_out.DUTY_CYCLES - 1)
    with pytest.raises(BenchError, match="rising edges"):
        clock_out.load_figures(path, VDD)


def test_figures_refuse_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no waveform file"):
        clock_out.load_figures(tmp_path / "duty0.txt", VDD)


def test_figures_refuse_garbled_file(tmp_path):
    path = write_clock(tmp_path / "duty0.txt", 640e6, 0.5)
    text = path.read_text().split("\n")
    text[40] = " 1.0e-10  oops  0.0  0.0"
    path.write_text("\n".join(text))
    with pytest.raises(BenchError, match="not numbers"):
        clock_out.load_figures(path, VDD)


def test_figures_refuse_missing_column(tmp_path):
    path = write_clock(tmp_path / "duty0.txt", 640e6, 0.5)
    path.write_text(path.read_text().replace("i(vbuffer)", "i(vother)", 1))
    with pytest.raises(BenchError, match="i\\(vbuffer\\)"):
        clock_out.load_figures(path, VDD)


# ------------------------------------------------------------------------------
# Echo lines
# ------------------------------------------------------------------------------
LOG = """Circuit: * clock output duty
first               =  4.2e-09
chosen 0 6 0.946303
no. of data rows : 900
chosen 1 0 0.812
"""


def test_chosen_known_values():
    chosen = clock_out.chosen_runs(LOG)
    assert chosen == {0: (6, pytest.approx(0.946303)), 1: (0, pytest.approx(0.812))}


def test_chosen_missing_target_left_out():
    assert 1 not in clock_out.chosen_runs(LOG.replace("chosen 1", "echo 1"))


@pytest.mark.parametrize("garble", ["chosen 1 0", "chosen 1 0 n/a", "chosen 1 2.5 0.9"])
def test_chosen_refuses_garbled_line(garble):
    with pytest.raises(BenchError):
        clock_out.chosen_runs(LOG + garble + "\n")


def test_chosen_refuses_lost_bubble():
    with pytest.raises(BenchError, match="bubble"):
        clock_out.chosen_runs("Warning : IC on non-existent node - xring.xcore.n2, ignored\n" + LOG)


# ------------------------------------------------------------------------------
# Detector stand-in
# ------------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"
DRAWS_4 = "mismatch_draws_4"


def stand_in(tmp_path, edit=lambda lines: lines):
    """detector_lines of the flat test detector with EDIT applied to its body."""
    lines = (CASES / "detector_flat.spice").read_text().split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    end = lines.index(".ends detector")
    path = tmp_path / "detector.spice"
    path.write_text("\n".join(lines[:start + 1] + edit(lines[start + 1:end]) + lines[end:]))
    return clock_out.detector_lines(path)


def test_stand_in_keeps_every_device_place(tmp_path):
    lines, last = stand_in(tmp_path)
    devices = [line.split()[0] for line in lines if line.startswith("x")]
    kept = {1, 3, 4, 6, 7, 8, 9, 11}
    assert devices == [f"xdetector_x{k}" if k in kept else f"xdetector_x{k}_draws" for k in range(13)]
    assert all(line.endswith(DRAWS_4) for line in lines if line.split()[0].endswith("_draws"))
    assert sum(line.startswith("cdetector_") for line in lines) == 9
    assert last[-1].startswith("xboth_driver low_source both ")


def test_stand_in_draws_of_an_lvt_device(tmp_path):
    lines, _ = stand_in(tmp_path, lambda body: [line.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ")
                                                if line.startswith("X12 ") else line for line in body])
    assert "xdetector_x12_draws mismatch_draws_3" in lines
    assert "xdetector_x5_draws mismatch_draws_4" in lines


def test_stand_in_of_the_schematic_is_the_whole_detector():
    lines, last = clock_out.detector_lines(Path(__file__).resolve().parents[1] / "cells" / "detector.spice")
    assert lines == [clock_out.WHOLE_DETECTOR] and last == []


@pytest.mark.parametrize("edit, message", [
    (lambda line: line.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_hvt "), "not known"),
    (lambda line: line.replace("w=0.5", "w={0.5}"), "plain number"),
])
def test_stand_in_refuses_unknown_draws(tmp_path, edit, message):
    with pytest.raises(BenchError, match=message):
        stand_in(tmp_path, lambda body: [edit(line) if line.startswith("X12 ") else line for line in body])


def test_deck_places_the_stand_in(tmp_path):
    lines, last = stand_in(tmp_path)
    text = clock_out.deck(1.8, lines, last).split("\n")
    assert clock_out.WHOLE_DETECTOR not in text
    assert text.index(lines[0]) == text.index("xring vctl band0 band1 band2 ref_in sel skip refb fb out vdd_ring 0 ring") + 1
    assert text.index(last[-1]) > text.index("xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8")


@pytest.mark.parametrize("cycles, crossing, periods", [(1, "cross=3", "1.65"), (2, "cross=5", "2.65")])
def test_frequency_counts_its_periods(cycles, crossing, periods):
    text = "\n".join(clock_out.frequency("f", 0.9, 320e6, 480e6, cycles))
    assert f"let stop = 2e-09 + {periods} / (320000000.0)" in text
    assert f"td=2e-09 {crossing}" in text
    assert f"let f = {cycles} / (last - first)" in text


def test_deck_counts_two_periods_only_near_a_target():
    text = clock_out.deck(1.8)
    # the shared trial's repeat, then two repeats and two band 0 runs a target
    assert text.count("cross=5") == 1 + 2 * 4
    # the shared trial, then two trials, a second point, its retry and the check run a target
    assert text.count("cross=3") == 1 + 2 * 5


def test_trial_repeats_near_every_target():
    text = "\n".join(clock_out.trial(0.9, 320e6, 960e6, [320e6, 640e6]))
    assert "abs(f / 320000000.0 - 1) lt 0.01 or abs(f / 640000000.0 - 1) lt 0.01" in text
    assert text.index("cross=3") < text.index("let near") < text.index("cross=5")
