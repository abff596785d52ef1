# ==============================================================================
# test_noise_budget.py  --  known-answer tests of the jitter arithmetic
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from noise_budget import (RATIO, crossings, harmonic_transfers, loop_responses, mux_devices, output_psd,  # noqa: E402
                          phase_noise_dbc, rms_jitter, window_charge)
from spicerun import BenchError  # noqa: E402

F_OUT = 640e6
BAND  = (10e3, 40e6)


def edge_rate_variance(responses, psd):
    """Variance of output timing from the whole spectrum up to half the edge rate."""
    grid = np.linspace(1.0, F_OUT / 2, 4001)
    density = output_psd(responses, psd, grid, F_OUT)
    return np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))


def closed_loop(alpha, period, injected, pumped):
    """Output edge times from the loop equations, step by step."""
    cycles = injected.size - 1
    times = np.zeros(RATIO * cycles)
    correction, fb_edge = 0.0, 0.0
    for cycle in range(cycles):
        if cycle > 0:
            correction += -alpha / RATIO * (fb_edge - injected[cycle]) + pumped[cycle - 1]
        steps = period[RATIO * cycle + 1:RATIO * cycle + RATIO + 1]
        drift = injected[cycle] + correction * np.arange(RATIO + 1) + np.concatenate(([0.0], np.cumsum(steps)))
        times[RATIO * cycle:RATIO * (cycle + 1)] = drift[:RATIO]
        fb_edge = drift[RATIO]
    return times


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------
def test_flat_phase_noise():
    frequencies = np.geomspace(1e3, 1e8, 50)
    expected = np.sqrt(2 * 1e-10 * (BAND[1] - BAND[0])) / (2 * np.pi * F_OUT)
    assert rms_jitter(frequencies, np.full(50, -100.0), F_OUT, BAND) == pytest.approx(expected, rel=1e-3)


def test_falling_phase_noise():
    frequencies = np.geomspace(1e3, 1e8, 11)
    level = -80 - 20 * np.log10(frequencies / 1e4)
    area = 2 * 1e-8 * 1e8 * (1 / BAND[0] - 1 / BAND[1])
    expected = np.sqrt(area) / (2 * np.pi * F_OUT)
    assert rms_jitter(frequencies, level, F_OUT, BAND) == pytest.approx(expected, rel=1e-3)


def test_three_db_more_is_root_two():
    frequencies = np.geomspace(1e3, 1e8, 11)
    low = rms_jitter(frequencies, np.full(11, -110.0), F_OUT, BAND)
    high = rms_jitter(frequencies, np.full(11, -110.0 + 10 * np.log10(2)), F_OUT, BAND)
    assert high / low == pytest.approx(np.sqrt(2), rel=1e-6)


def test_phase_noise_level():
    # 1 ps^2/Hz one-sided at 640 MHz
    level = phase_noise_dbc(np.array([1e-24]), F_OUT)[0]
    assert level == pytest.approx(10 * np.log10((2 * np.pi * F_OUT) ** 2 * 1e-24 / 2))


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("frequencies, level", [
    (np.geomspace(1e3, 1e8, 5), np.array([-100, -100, np.nan, -100, -100])),
    (np.geomspace(1e5, 1e8, 5), np.full(5, -100.0)),
    (np.geomspace(1e3, 1e6, 5), np.full(5, -100.0)),
    (np.geomspace(1e8, 1e3, 5), np.full(5, -100.0)),
    (np.geomspace(1e3, 1e8, 5), np.full(4, -100.0)),
    (np.array([1e3]), np.array([-100.0])),
])
def test_garbled_phase_noise_fails(frequencies, level):
    with pytest.raises(BenchError):
        rms_jitter(frequencies, level, F_OUT, BAND)


def test_negative_spectrum_fails():
    with pytest.raises(BenchError):
        phase_noise_dbc(np.array([1e-24, -1e-26]), F_OUT)


def test_unstable_loop_fails():
    for alpha in (0.0, -0.1, 2.0):
        with pytest.raises(BenchError):
            loop_responses(alpha, (1, 0, 0))


# ------------------------------------------------------------------------------
# Loop transfer
# ------------------------------------------------------------------------------
def test_reset_alone_accumulates_in_each_cycle():
    # white period jitter of 1 s^2 and no loop action: edge m of a cycle carries m periods
    responses = loop_responses(1e-12, (1, 0, 0), cycles=3)
    variance = edge_rate_variance(responses, lambda f: np.full(np.shape(f), 2 / F_OUT))
    assert variance == pytest.approx(np.mean(np.arange(RATIO)), rel=2e-3)


def test_reference_jitter_passes_to_every_edge():
    responses = loop_responses(1e-12, (0, 1, 0), cycles=3)
    variance = edge_rate_variance(responses, lambda f: np.full(np.shape(f), 2 / F_OUT))
    assert variance == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("gains", [(1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 0.3, 0)])
def test_loop_matches_time_steps(gains):
    alpha, cycles = 0.18, 40000
    generator = np.random.default_rng(7)
    source = generator.standard_normal(RATIO * (cycles + 2))
    a, b, c = gains
    times = closed_loop(alpha, a * source, b * source[::RATIO], c * source[::RATIO])
    measured = np.var(times[RATIO * 200:])
    variance = edge_rate_variance(loop_responses(alpha, gains), lambda f: np.full(np.shape(f), 2 / F_OUT))
    assert measured == pytest.approx(variance, rel=0.03)


def test_loop_removes_slow_frequency_error():
    slow = np.array([1e-7])
    free = harmonic_transfers(loop_responses(1e-12, (1, 0, 0), cycles=3), slow)[0, 0]
    locked = harmonic_transfers(loop_responses(0.18, (1, 0, 0)), slow)[0, 0]
    assert abs(free) == pytest.approx(np.mean(np.arange(RATIO)), rel=1e-3)
    assert abs(locked) < 1e-3


def test_slow_reference_delay_reaches_the_output():
    slow = np.array([1e-7])
    locked = harmonic_transfers(loop_responses(0.18, (0, 1, 0)), slow)[0, 0]
    assert abs(locked) == pytest.approx(1.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Pump charge
# ------------------------------------------------------------------------------
def test_window_charge_white():
    frequency = np.geomspace(1e3, 1e10, 8)
    density = np.full(8, 4e-24)
    charge = window_charge(frequency, density, 200e-12, F_OUT)
    assert charge == pytest.approx(np.full(8, 200e-12 * 4e-24 / F_OUT))


def test_window_charge_slow_excess():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 640e6, 1e10])
    density = 4e-24 * (1 + 1e6 / frequency)
    charge = window_charge(frequency, density, 200e-12, F_OUT)
    white = 4e-24 * (1 + 1e6 / 640e6)
    assert charge[0] == pytest.approx(200e-12 * white / F_OUT + (200e-12) ** 2 * (density[0] - white), rel=1e-3)


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------
def test_crossings_of_a_sine():
    time = np.linspace(0.1e-9, 3.1e-9, 3001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = crossings(time, wave, 0.9)
    falling = crossings(time, wave, 0.9, rising=False)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-15)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-15)


# ------------------------------------------------------------------------------
# Mux devices from the netlist
# ------------------------------------------------------------------------------
BRANCH = """\
.subckt ring_stage in out pbias nbias vdd vss
xinv_p out in vp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
.ends ring_stage
.subckt ring_mux_branch in on off {guard}out pbias nbias vdd vss
xstarve_p vp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5
{devices}xsel_n out on n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends ring_mux_branch
"""


def test_mux_devices_follow_the_netlist():
    guarded = BRANCH.format(guard="guard ", devices="xguard_n vng guard vn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15\n")
    assert mux_devices(guarded) == [("xfb.xstarve_p", "pfet_01v8"), ("xfb.xguard_n", "nfet_01v8_lvt"),
                                    ("xfb.xsel_n", "nfet_01v8")]
    assert mux_devices(BRANCH.format(guard="", devices="")) == [("xfb.xstarve_p", "pfet_01v8"), ("xfb.xsel_n", "nfet_01v8")]


def test_mux_devices_refuse_a_missing_branch():
    with pytest.raises(BenchError):
        mux_devices(BRANCH.replace("ring_mux_branch", "ring_mux_leg"))
    with pytest.raises(BenchError):
        mux_devices(".subckt ring_mux_branch in out\nxcap out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends\n")
