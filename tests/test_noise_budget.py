# ==============================================================================
# test_noise_budget.py  --  known-answer tests of the jitter arithmetic
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from noise_budget import (KICK_CHARGE, KICKS, RATIO, SETTLE, crossings, harmonic_transfers, loop_figures, loop_poles,  # noqa: E402
                          loop_responses, mux_devices, output_psd, phase_noise_dbc, reference_isf, replica_delays,
                          kick_schedule, reference_window, rms_jitter, vbuf_devices, window_charge)
from spicerun import BenchError  # noqa: E402

F_OUT = 640e6
BAND  = (10e3, 40e6)


def edge_rate_variance(responses, psd):
    """Variance of output timing from the whole spectrum up to half the edge rate."""
    grid = np.linspace(1.0, F_OUT / 2, 4001)
    density = output_psd(responses, psd, grid, F_OUT)
    return np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))


def closed_loop(alpha, beta, period, refb, mux, pumped):
    """Output edge times from the loop equations, step by step, with the mux output keeping
    1 - beta of the detector's error."""
    cycles = refb.size - 1
    times = np.zeros(RATIO * cycles)
    correction, fb_edge = 0.0, 0.0
    for cycle in range(cycles):
        error = fb_edge - refb[cycle]
        if cycle > 0:
            correction += -alpha / RATIO * error + pumped[cycle - 1]
        steps = period[RATIO * cycle + 1:RATIO * cycle + RATIO + 1]
        drift = refb[cycle] + (1 - beta) * error + mux[cycle] + correction * np.arange(RATIO + 1)
        drift = drift + np.concatenate(([0.0], np.cumsum(steps)))
        times[RATIO * cycle:RATIO * (cycle + 1)] = drift[:RATIO]
        fb_edge = drift[RATIO]
    return times


def restarted_loop(alpha, gains, cycles):
    """The former recursion, which restarts every cycle at the injected edge, as edge responses."""
    to_period, to_edge, to_pump = gains
    responses = np.zeros((RATIO, RATIO * cycles))
    for phase in range(RATIO):
        source = np.zeros(RATIO * (cycles + 3))
        source[RATIO + phase] = 1.0
        injected, pumped = to_edge * source[::RATIO], to_pump * source[::RATIO]
        times = np.zeros(RATIO * (cycles + 2))
        correction, fb_edge = 0.0, 0.0
        for cycle in range(cycles + 2):
            if cycle > 0:
                correction += -alpha / RATIO * (fb_edge - injected[cycle]) + pumped[cycle - 1]
            steps = to_period * source[RATIO * cycle + 1:RATIO * cycle + RATIO + 1]
            edges = injected[cycle] + correction * np.arange(RATIO + 1) + np.concatenate(([0.0], np.cumsum(steps)))
            times[RATIO * cycle:RATIO * (cycle + 1)] = edges[:RATIO]
            fb_edge = edges[RATIO]
        responses[phase] = times[RATIO + phase:RATIO + phase + RATIO * cycles]
    return responses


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
            loop_responses(alpha, 1.0, (1, 0, 0, 0))


@pytest.mark.parametrize("alpha, beta", [(0.18, 0.0), (0.18, -0.2), (0.18, 2.0), (1.9, 1.2), (np.nan, 1.0),
                                         (0.18, np.nan), (None, 1.0), (0.18, None)])
def test_missing_or_garbled_loop_figures_fail(alpha, beta):
    with pytest.raises(BenchError):
        loop_responses(alpha, beta, (1, 0, 0, 0))
    with pytest.raises(BenchError):
        loop_figures(alpha, beta, 180e-12)


@pytest.mark.parametrize("pump_on", [None, np.nan, 0.0, -180e-12, 180.0])
def test_missing_or_garbled_pump_time_fails(pump_on):
    with pytest.raises(BenchError):
        loop_figures(0.18, 1.05, pump_on)


def test_measured_figures_pass():
    assert loop_figures(0.21, 1.12, 175e-12) == (0.21, 1.12, 175e-12)


# ------------------------------------------------------------------------------
# Loop transfer
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gains", [(1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 0.3, 0.2)])
def test_full_injection_reproduces_the_restarted_loop(gains):
    a, b, c = gains
    expected = restarted_loop(0.18, gains, 60)
    assert np.allclose(loop_responses(0.18, 1.0, (a, b, 0, c), cycles=60), expected, rtol=0, atol=1e-15)


def test_half_injection_carries_half_the_error():
    # With no loop action a period step in a cycle's last edge leaves fb late by 1, and the
    # following cycles keep 1/2, 1/4, ... of it on every edge, the mux edge first.
    responses = loop_responses(1e-12, 0.5, (1, 0, 0, 0), cycles=8)
    cycles = responses[RATIO - 1, 1:RATIO * 7 + 1].reshape(7, RATIO)
    assert responses[RATIO - 1, 0] == pytest.approx(1.0)
    assert cycles == pytest.approx(np.outer(0.5 ** np.arange(1, 8), np.ones(RATIO)), abs=1e-9)


@pytest.mark.parametrize("alpha, beta", [(0.18, 0.5), (0.18, 0.3), (0.12, 1.15), (0.28, 0.9)])
def test_injected_edges_follow_the_second_order_recursion(alpha, beta):
    # A refb delay leaves the error -1 and the mux edge beta in its own cycle; after it
    # the mux edges follow z^2 - (2 - alpha - beta) z + (1 - beta).
    edges = loop_responses(alpha, beta, (0, 1, 0, 0), cycles=40)[0, ::RATIO]
    assert edges[0] == pytest.approx(beta)
    assert edges[1] == pytest.approx((1 - beta) * (beta + alpha))
    later = edges[1:]
    predicted = (2 - alpha - beta) * later[1:-1] - (1 - beta) * later[:-2]
    assert np.allclose(later[2:], predicted, rtol=0, atol=1e-12)
    poles = loop_poles(alpha, beta)
    assert np.sum(poles).real == pytest.approx(2 - alpha - beta)
    assert np.prod(poles).real == pytest.approx(1 - beta)


def test_weak_injection_rings():
    # below beta = 0.67 at alpha = 0.18 the poles turn complex and the error changes sign
    assert np.all(np.isreal(loop_poles(0.18, 0.7)))
    assert not np.any(np.isreal(loop_poles(0.18, 0.6)))
    edges = loop_responses(0.18, 0.25, (0, 1, 0, 0), cycles=40)[0, ::RATIO]
    assert np.any(np.diff(np.sign(edges[1:])) != 0)


def test_reset_alone_accumulates_in_each_cycle():
    # white period jitter of 1 s^2 and no loop action: edge m of a cycle carries m periods
    responses = loop_responses(1e-12, 1.0, (1, 0, 0, 0), cycles=3)
    variance = edge_rate_variance(responses, lambda f: np.full(np.shape(f), 2 / F_OUT))
    assert variance == pytest.approx(np.mean(np.arange(RATIO)), rel=2e-3)


def test_reference_jitter_passes_to_every_edge():
    responses = loop_responses(1e-12, 1.0, (0, 1, 0, 0), cycles=3)
    variance = edge_rate_variance(responses, lambda f: np.full(np.shape(f), 2 / F_OUT))
    assert variance == pytest.approx(1.0, rel=2e-3)


def test_mux_delay_is_not_seen_by_the_detector():
    # Both move the mux edge of their cycle by 1. The detector then sees a mux delay as a
    # late ring (fb later by 1) and a refb delay as an early one, whose correction the next
    # cycle takes back, so the next cycle's last edge is -7/8 alpha against -7/8 alpha^2.
    mux = loop_responses(0.18, 1.0, (0, 0, 1, 0), cycles=40)[0]
    refb = loop_responses(0.18, 1.0, (0, 1, 0, 0), cycles=40)[0]
    assert mux[0] == pytest.approx(1.0) and refb[0] == pytest.approx(1.0)
    assert mux[2 * RATIO - 1] == pytest.approx(-7 / 8 * 0.18)
    assert refb[2 * RATIO - 1] == pytest.approx(-7 / 8 * 0.18 ** 2)


@pytest.mark.parametrize("beta", [1.0, 0.6, 1.15])
@pytest.mark.parametrize("gains", [(1, 0, 0, 0), (0, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 1), (1, 0.3, 0.2, 0)])
def test_loop_matches_time_steps(gains, beta):
    alpha, cycles = 0.18, 40000
    generator = np.random.default_rng(7)
    source = generator.standard_normal(RATIO * (cycles + 2))
    a, b, m, c = gains
    times = closed_loop(alpha, beta, a * source, b * source[::RATIO], m * source[::RATIO], c * source[::RATIO])
    measured = np.var(times[RATIO * 200:])
    variance = edge_rate_variance(loop_responses(alpha, beta, gains), lambda f: np.full(np.shape(f), 2 / F_OUT))
    assert measured == pytest.approx(variance, rel=0.03)


def test_loop_removes_slow_frequency_error():
    slow = np.array([1e-7])
    free = harmonic_transfers(loop_responses(1e-12, 1.0, (1, 0, 0, 0), cycles=3), slow)[0, 0]
    assert abs(free) == pytest.approx(np.mean(np.arange(RATIO)), rel=1e-3)
    for beta in (1.0, 0.5, 1.15):
        locked = harmonic_transfers(loop_responses(0.18, beta, (1, 0, 0, 0)), slow)[0, 0]
        assert abs(locked) < 1e-3


def test_slow_reference_delay_reaches_the_output():
    slow = np.array([1e-7])
    for beta in (1.0, 0.5, 1.15):
        locked = harmonic_transfers(loop_responses(0.18, beta, (0, 1, 0, 0)), slow)[0, 0]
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


def test_mux_devices_of_the_reference_branch():
    branch = BRANCH.format(guard="", devices="")
    assert mux_devices(branch, "xref") == [("xref.xstarve_p", "pfet_01v8"), ("xref.xsel_n", "nfet_01v8")]


# ------------------------------------------------------------------------------
# Buffer load from the netlist
# ------------------------------------------------------------------------------
DETECTOR = """\
.subckt detector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd vss
X82 vbuf gup_vbuf isrc vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
X83 vctl gup_vctl isrc vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
X144 vbuf gdn_vbuf isnk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Cw392 isnk vbuf 6.0185e-16
.ends detector
"""


def test_vbuf_load_follows_the_netlist():
    assert vbuf_devices(DETECTOR) == ["x82", "x144"]
    assert vbuf_devices(DETECTOR.replace("X144 vbuf", "X144 vctl")) == ["x82"]


@pytest.mark.parametrize("text", [
    DETECTOR.replace("detector refb", "detector_cell refb"),
    DETECTOR.replace(" vbuf both", " vb both"),
    DETECTOR.replace("X82 vbuf", "X82 vctl").replace("X144 vbuf", "X144 vctl"),
])
def test_vbuf_load_refuses_a_missing_port_or_device(text):
    with pytest.raises(BenchError):
        vbuf_devices(text)


# ------------------------------------------------------------------------------
# Reference path sensitivity
# ------------------------------------------------------------------------------
def replica_waves(rising, r4_delay, refb_delay, vdd=1.8):
    time = np.linspace(0, rising[-1] + 2e-9, 40001)
    r4 = np.full(time.size, vdd)
    refb = np.zeros(time.size)
    for edge in rising:
        r4[(time > edge + r4_delay) & (time < edge + 1e-9)] = 0.0
        refb[(time > edge + refb_delay) & (time < edge + 1e-9)] = vdd
    return time, {"r4": r4, "refb": refb}


def test_replica_delays_of_known_edges():
    rising = np.array([1e-9, 4e-9, 7e-9])
    time, waves = replica_waves(rising, 300e-12, 460e-12)
    r4_delay, refb_delay = replica_delays(time, waves, rising, 1.8)
    assert r4_delay == pytest.approx(300e-12, abs=1e-12)
    assert refb_delay == pytest.approx(460e-12, abs=1e-12)


def test_replica_delays_refuse_a_swapped_order():
    rising = np.array([1e-9, 4e-9, 7e-9])
    time, waves = replica_waves(rising, 460e-12, 300e-12)
    with pytest.raises(BenchError):
        replica_delays(time, waves, rising, 1.8)


def test_reference_isf_pairs_each_kick_with_its_own_cycle():
    rising = np.array([0.0, 3e-9, 6e-9, 9e-9])
    quiet = rising + 500e-12
    kicked = quiet + np.array([0.0, 2e-12, -1e-12, 0.5e-12])
    centres = {"refb": [3.45e-9, 9.52e-9], "r4": [0.1e-9, 6.3e-9]}
    found = reference_isf(centres, rising, quiet, kicked, 3e-9)
    phases, values = found["refb"]
    assert phases == pytest.approx([-50e-12, 20e-12], abs=1e-15)
    assert values == pytest.approx([2e-12 / KICK_CHARGE, 0.5e-12 / KICK_CHARGE])
    phases, values = found["r4"]
    assert phases == pytest.approx([-400e-12, -200e-12], abs=1e-15)
    assert values == pytest.approx([0.0, -1e-12 / KICK_CHARGE])


def test_reference_isf_refuses_a_lost_edge():
    rising = np.array([0.0, 3e-9, 6e-9])
    quiet = rising + 500e-12
    with pytest.raises(BenchError):
        reference_isf({"refb": [3.4e-9]}, rising, quiet, quiet[[0, 2]], 3e-9)
    with pytest.raises(BenchError):
        reference_isf({"refb": [3.4e-9]}, rising, np.delete(quiet, 1), quiet, 3e-9)


def test_reference_kicks_span_the_replica_edges():
    period, delays = 1.5625e-9, (256e-12, 414e-12)
    low, high = reference_window(delays)
    assert (low, high) == pytest.approx((0.0, 572e-12))
    assert reference_window((600e-12, 700e-12)) == pytest.approx((400e-12, 800e-12))
    times, rising = kick_schedule(period, delays)
    assert rising.size == 2 * KICKS and rising[0] > SETTLE
    for node in ("r4", "refb"):
        offsets = np.array(times[node]) - rising[np.searchsorted(rising, times[node], side="right") - 1]
        assert len(offsets) == KICKS
        assert np.all((offsets >= low) & (offsets < high))
        assert np.ptp(offsets) > 0.9 * (high - low)
    assert len(times["n1"]) == len(times["n2"]) == KICKS
