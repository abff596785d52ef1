# ==============================================================================
# test_mdllbench.py  --  known-answer tests of the band characterisation fit
# ==============================================================================
import pytest

from mdllbench import voltage_at
from spicerun import BenchError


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
