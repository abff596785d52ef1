# ==============================================================================
# test_mdllbench.py  --  known-answer tests of the band characterisation fit
# ==============================================================================
import subprocess

import pytest

from mdllbench import PERIODS, SETTLE, _run_lines, voltage_at
from spicerun import ERRORS, BenchError

VDD = 1.8


def test_voltage_on_a_line():
    volts = [0.95, 1.05, 1.25]
    freqs = [500e6 + 1e9 * (volts[k] - 0.95) for k in range(3)]
    assert voltage_at(volts, freqs, 640e6, 1.25) == pytest.approx(1.09, abs=1e-4)


def test_voltage_from_two_points_either_order():
    assert voltage_at([0.95, 1.15], [600e6, 700e6], 640e6, 1.25) == pytest.approx(1.03, abs=1e-4)
    assert voltage_at([1.15, 0.95], [700e6, 600e6], 640e6, 1.25) == pytest.approx(1.03, abs=1e-4)


def test_voltage_on_a_bent_curve():
    volts = [0.8, 1.0, 1.2]
    freqs = [4e8 * v * v for v in volts]
    assert voltage_at(volts, freqs, 4e8 * 1.1 ** 2, 1.25) == pytest.approx(1.1, abs=1e-4)


def test_voltage_out_of_reach():
    with pytest.raises(BenchError):
        voltage_at([0.95, 1.25], [500e6, 600e6], 640e6, 1.25)


# ------------------------------------------------------------------------------
# Free-running frequency
# ------------------------------------------------------------------------------
def free_run(tmp_path, period, slowest, fall=None):
    """Echoed frequency of _run_lines on a pulse of PERIOD on fb, and the log."""
    width = (fall or period / 2) - 50e-12
    deck = "\n".join([
        "* free-running frequency",
        f"vfb fb 0 pulse(0 {VDD} 0 50p 50p {width:.4e} {period:.4e})",
        "rfb fb 0 1k",
        ".control",
        "set num_threads=1",
        *_run_lines("fb", VDD, slowest, "run 0", ["echo decided $&f"]),
        ".endc",
        ".end",
    ])
    (tmp_path / "run.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not ERRORS.search(log), log
    values = [line.split()[2] for line in log.split("\n") if line.startswith("run 0 ")]
    assert len(values) == 1, log
    return float(values[0]), log


def test_free_run_known_frequency(tmp_path):
    f, log = free_run(tmp_path, 2e-9, 300e6)
    assert f == pytest.approx(500e6, rel=1e-3)
    assert "decided" in log


def test_free_run_counts_rising_edges_only(tmp_path):
    # a 20% duty cycle must not read as twice the frequency
    f, _ = free_run(tmp_path, 2e-9, 300e6, fall=0.4e-9)
    assert f == pytest.approx(500e6, rel=1e-3)


def test_free_run_too_slow_reads_as_slow(tmp_path):
    # fewer than PERIODS + 1 rising edges after SETTLE in the run
    stop = SETTLE + (PERIODS + 2) / 300e6
    period = (stop - SETTLE) / PERIODS
    f, log = free_run(tmp_path, period, 300e6)
    assert f == -1
    assert "decided -1" in log
