# ==============================================================================
# test_clock_out_bench.py  --  known-answer tests of the clock_out bench's reading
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
