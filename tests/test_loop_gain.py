# ==============================================================================
# test_loop_gain.py  --  loop gain and bandwidth from the blocks
# ==============================================================================
import math

import numpy as np
import pytest

import characterise
from characterise import BANDS, POINTS, grid_values, ring_choice, ring_points_deck
from loopfit import FitError, alpha_ref_per_bw, lock_vctl, search_band
from spicerun import BenchError
from transfer import TransferError, gain_at_balance

PS = 1e-12


# ------------------------------------------------------------------------------
# Bandwidth of the first-order loop
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("alpha, expected", [(0.099, 60.2), (0.18, 31.6), (0.338, 15.0)])
def test_bandwidth_from_alpha(alpha, expected):
    assert alpha_ref_per_bw(alpha) == pytest.approx(expected, abs=0.15)


def test_bandwidth_from_alpha_tells_a_factor_of_two():
    assert alpha_ref_per_bw(0.1) == pytest.approx(59.6, abs=0.1)
    assert alpha_ref_per_bw(0.2) == pytest.approx(28.1, abs=0.1)


def test_bandwidth_from_alpha_agrees_with_the_loop_equation():
    alpha = 0.25
    omega = 2 * math.pi / alpha_ref_per_bw(alpha)
    transfer = abs(alpha * np.exp(-1j * omega) / (1 - (1 - alpha) * np.exp(-1j * omega)))
    assert transfer == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("alpha", [0.0, -0.1, 1.0, 1.2, 0.9, float("nan")])
def test_bandwidth_from_alpha_refuses_a_loop_without_one(alpha):
    with pytest.raises(FitError):
        alpha_ref_per_bw(alpha)


# ------------------------------------------------------------------------------
# Band search and lock point
# ------------------------------------------------------------------------------
def test_search_takes_the_slowest_band_with_the_margin():
    preset = np.array([900, 800, 700, 695, 600]) * 1e6
    assert search_band(preset, 640e6, 5 / 64) == 3
    assert search_band(preset, 640e6, 0.1) == 1


def test_search_reads_every_band_in_either_order():
    # a slower band faster than the one before it still counts
    assert search_band(np.array([700, 600, 695, 500]) * 1e6, 640e6, 5 / 64) == 2
    assert search_band(np.array([500, 695, 600, 700]) * 1e6, 640e6, 5 / 64) == 3


def test_search_without_a_band_fails():
    with pytest.raises(FitError):
        search_band(np.array([680, 600]) * 1e6, 640e6, 5 / 64)
    with pytest.raises(FitError):
        search_band(np.array([]), 640e6, 5 / 64)


def test_lock_point_on_the_curve_and_below_it():
    volts = np.array([0.7, 0.8, 0.9, 1.0])
    curve = np.array([500, 560, 620, 680]) * 1e6
    assert lock_vctl(curve, volts, 640e6) == pytest.approx(0.9 + 0.1 / 3)
    assert lock_vctl(curve, volts, 450e6) == 0.7


def test_lock_point_refuses_a_garbled_curve():
    volts = np.array([0.7, 0.8, 0.9, 1.0])
    with pytest.raises(FitError):
        lock_vctl(np.array([680, 620, 560, 500]) * 1e6, volts, 600e6)
    with pytest.raises(FitError):
        lock_vctl(np.array([500, 560, 620]) * 1e6, volts, 600e6)
    with pytest.raises(FitError):
        lock_vctl(np.array([500, np.nan, 620, 680]) * 1e6, volts, 600e6)


# ------------------------------------------------------------------------------
# Detector gain
# ------------------------------------------------------------------------------
def pump(gain, balance, current, bend=0.0):
    """Net charge of comparisons at offsets for a detector of this gain, balance point and current."""
    def train(offsets):
        error = np.asarray(offsets) - balance
        return gain * current * error * (1 + bend * np.abs(error) / PS)
    return train


def test_gain_of_a_known_detector():
    gain, balance = gain_at_balance(pump(2.5, 12 * PS, 20e-6), 20e-6, np.array([-20, -10, 10, 20]) * PS, 10 * PS, 20 * PS)
    assert gain == pytest.approx(2.5)
    assert balance == pytest.approx(12 * PS)


def test_gain_is_taken_around_the_balance_point():
    # a gain that grows with the error away from balance reads the same wherever balance lies
    near = np.array([-20, -10, 10, 20]) * PS
    centred, _ = gain_at_balance(pump(2.0, 0.0, 10e-6, bend=0.005), 10e-6, near, 10 * PS, 20 * PS)
    shifted, balance = gain_at_balance(pump(2.0, 40 * PS, 10e-6, bend=0.005), 10e-6, near, 10 * PS, 20 * PS)
    assert shifted == pytest.approx(centred, rel=0.01)
    assert balance == pytest.approx(40 * PS, abs=1 * PS)


def test_gain_tells_the_current_and_refuses_a_swapped_sign():
    near = np.array([-20, -10, 10, 20]) * PS
    gain, _ = gain_at_balance(pump(2.0, 0.0, 20e-6), 10e-6, near, 10 * PS, 20 * PS)
    assert gain == pytest.approx(4.0)
    with pytest.raises(TransferError):
        gain_at_balance(pump(-2.0, 0.0, 20e-6), 20e-6, near, 10 * PS, 20 * PS)
    with pytest.raises(TransferError):
        gain_at_balance(pump(2.0, 0.0, 20e-6), 0.0, near, 10 * PS, 20 * PS)


def test_gain_refuses_a_garbled_train():
    near = np.array([-20, -10, 10, 20]) * PS
    with pytest.raises(TransferError):
        gain_at_balance(lambda offsets: np.full(len(offsets), np.nan), 20e-6, near, 10 * PS, 20 * PS)
    with pytest.raises(TransferError):
        gain_at_balance(lambda offsets: np.zeros(len(offsets) - 1), 20e-6, near, 10 * PS, 20 * PS)


# ------------------------------------------------------------------------------
# Ring at the band search's choice
# ------------------------------------------------------------------------------
def grid_line(band, point, frequency, steps=60):
    period = 1 / frequency
    return f"grid 0 {band} {point} 1.6e-09 {1.6e-9 + 2 * period:.9e} {period / steps:.6e}"


def ring_frequency(band, point):
    return (1000e6 - 60e6 * band) * (0.6 + 0.1 * point)


def test_grid_values_refuse_a_repeated_or_foreign_point():
    with pytest.raises(BenchError):
        grid_values("\n".join([grid_line(1, 2, 5e8), grid_line(1, 2, 5e8)]), 27.0)
    with pytest.raises(BenchError):
        grid_values(grid_line(BANDS, 0, 5e8), 27.0)
    with pytest.raises(BenchError):
        grid_values("grid 0 1 2 first last step", 27.0)


def test_ring_deck_chains_its_runs():
    volts = characterise.control_points(1.25)
    deck = ring_points_deck(1.8, volts, [(0, 4, None), (1, 4, None), (3, 3, 7.5e8)])
    assert deck.count("tran ") >= 3
    assert "alter vhold dc = 1.25000" in deck
    assert 'set f_last = "7.500000e+08"' in deck
    assert deck.index("grid 0 0 4") < deck.index("grid 0 1 4") < deck.index("grid 0 3 3")


def fake_ring(runs_seen, missing=()):
    def simulate(name, deck, where, title=None):
        lines = []
        for line in deck.split("\n"):
            words = line.split()
            if len(words) >= 5 and words[:2] == ["echo", "grid"]:
                band, point = int(words[3]), int(words[4])
                runs_seen.append((band, point))
                if (band, point) not in missing:
                    lines.append(grid_line(band, point, ring_frequency(band, point)))
        return "\n".join(lines)
    return simulate


def test_ring_choice_runs_the_chosen_bands_only(monkeypatch):
    seen = []
    monkeypatch.setattr(characterise, "simulate", fake_ring(seen))
    where = {"vdd": 1.8, "temp": 27.0}
    # at the preset (point 4) band b runs at 1000 - 60 b MHz
    chosen, freq, volts = ring_choice(where, 1.25, [640e6, 320e6], 5 / 64)
    assert chosen[640e6][0] == 5                    # 700 MHz against 690, where 6 gives 640
    assert chosen[320e6][0] == BANDS - 1
    assert sorted(set(seen)) == sorted({(band, POINTS - 1) for band in range(BANDS)}
                                       | {(band, point) for band in (5, BANDS - 1) for point in range(POINTS)})
    assert np.isnan(freq[2, 0]) and np.isfinite(freq[5, 0])
    assert volts[0] < chosen[640e6][1] < volts[-1]


def test_ring_choice_stops_on_a_missing_run(monkeypatch):
    monkeypatch.setattr(characterise, "simulate", fake_ring([], missing={(5, 1)}))
    with pytest.raises(BenchError):
        ring_choice({"vdd": 1.8, "temp": 27.0}, 1.25, [640e6], 5 / 64)
