# ==============================================================================
# test_tuning.py  --  known-answer tests of the band coverage figures
# ==============================================================================
import numpy as np
import pytest

from tuning import (band_step_margin_min_pct, band_steps, cover_high, cover_low, drift_pct, overlap_min_pct,
                    relative_gain, step_reach)

VCTL = np.linspace(0.7, 1.25, 9)


def linear_bands(top_mhz):
    """Bands whose frequency is proportional to vctl, reaching top_mhz at 1.25 V."""
    return np.outer(np.asarray(top_mhz, dtype=float), VCTL / VCTL[-1])


def ranged_bands(ranges):
    """Bands that tune linearly over the given (low, high) ranges in MHz."""
    return np.array([np.linspace(low, high, VCTL.size) for low, high in ranges])


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------
def test_cover_picks_extremes_anywhere():
    freq = ranged_bands([(500, 700), (420, 610), (300, 520)])
    freq[1, 4] = 250
    freq[2, 6] = 720
    assert cover_low(freq) == 250
    assert cover_high(freq) == 720


def test_overlap_known_share():
    freq = ranged_bands([(500, 700), (400, 560)])
    assert overlap_min_pct(freq) == pytest.approx(100 * 60 / 160)
    assert overlap_min_pct(freq[::-1]) == pytest.approx(100 * 60 / 160)


def test_overlap_falling_curves():
    freq = ranged_bands([(700, 500), (560, 400)])
    assert overlap_min_pct(freq) == pytest.approx(100 * 60 / 160)


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_least_pair_first_and_last(order):
    ranges = [(600, 800), (450, 650), (300, 500), (200, 320)]
    freq = ranged_bands(ranges[::order])
    assert overlap_min_pct(freq) == pytest.approx(100 * 20 / 120)


def test_overlap_gap_is_negative():
    freq = ranged_bands([(500, 700), (350, 480), (250, 400)])
    assert overlap_min_pct(freq) == pytest.approx(-100 * 20 / 130)


def test_overlap_adjacent_codes_only():
    # Bands 0 and 2 leave a gap but are not adjacent codes
    freq = ranged_bands([(500, 700), (300, 510), (200, 400)])
    assert overlap_min_pct(freq) == pytest.approx(100 * 10 / 200)


# ------------------------------------------------------------------------------
# Gain and band steps
# ------------------------------------------------------------------------------
def test_relative_gain_proportional_ring():
    freq = linear_bands([720, 600, 500])
    gain = relative_gain(VCTL, freq)
    assert gain.shape == freq.shape
    assert gain == pytest.approx(np.tile(1 / VCTL, (3, 1)), rel=1e-9)


def test_relative_gain_exponential_ring():
    vctl = np.linspace(0.7, 1.25, 56)
    freq = np.array([300 * np.exp(0.9 * (vctl - 0.7))])
    assert relative_gain(vctl, freq)[0, 1:-1] == pytest.approx(np.full(54, 0.9), rel=1e-3)


def test_relative_gain_sign():
    freq = linear_bands([720])[:, ::-1]
    assert np.all(relative_gain(VCTL, freq) < 0)


def test_step_reach_known_ratios():
    preset = np.array([700, 640, 590, 545, 505, 470, 440, 410])
    low = np.array([400, 370, 340, 315, 290, 270, 250, 235])
    expected = (preset[:-1] - preset[1:]) / (preset[:-1] - low[:-1])
    ratios = step_reach(preset, low)
    assert ratios.shape == (7,)
    assert ratios == pytest.approx(expected)
    assert ratios[0] == pytest.approx(60 / 300)
    assert ratios[6] == pytest.approx(30 / 190)


PRESET = np.array([900, 760, 650, 560, 500, 455, 415, 385])
LOW = np.array([590, 495, 420, 360, 320, 290, 265, 245])


def test_band_steps_known_bounds():
    steps, bounds = band_steps(PRESET, LOW, 0.05)
    assert steps == pytest.approx(PRESET[:-1] - PRESET[1:])
    assert bounds == pytest.approx(PRESET[:-1] - LOW[:-1] - 0.1 * PRESET[:-1])
    assert steps[0] == pytest.approx(140)
    assert bounds[0] == pytest.approx(310 - 90)


def test_band_steps_without_margin_are_the_reach():
    steps, bounds = band_steps(PRESET, LOW, 0)
    assert steps / bounds == pytest.approx(step_reach(PRESET, LOW))


def test_step_margin_known_share():
    # pair 0 to 1: bound 310 - 0.3 * 900 = 40, step 140, so (40 - 140) / 900
    margin = band_step_margin_min_pct(PRESET, LOW, 0.15)
    assert margin == pytest.approx(100 * (310 - 0.3 * 900 - 140) / 900)
    assert band_step_margin_min_pct(PRESET, LOW, 0.15) < band_step_margin_min_pct(PRESET, LOW, 0.10)


@pytest.mark.parametrize("worst", [0, 6])
def test_step_margin_worst_pair_first_and_last(worst):
    preset = 700 * 0.9 ** np.arange(8)
    low = 0.6 * preset
    expected = 100 * (0.4 * preset[:-1] - 0.1 * preset[:-1] - (preset[:-1] - preset[1:])) / preset[:-1]
    preset_worst = preset.copy()
    low_worst = low.copy()
    low_worst[worst] = 0.75 * preset[worst]
    value = band_step_margin_min_pct(preset_worst, low_worst, 0.05)
    assert value == pytest.approx(100 * (0.25 - 0.1 - 0.1))
    assert value < np.min(expected)


def test_drift_known_share():
    freq = np.full((3, 2, 3), 500.0)
    freq[0, 1, 0] = 400
    freq[2, 1, 0] = 460
    assert drift_pct(freq) == pytest.approx(25)
    assert drift_pct(freq[::-1]) == pytest.approx(25)


@pytest.mark.parametrize("where", [(0, 0), (-1, -1)])
def test_drift_worst_first_and_last(where):
    freq = np.full((2, 8, 3), 600.0)
    freq[1] *= 1.02
    freq[1][where] = 660
    assert drift_pct(freq) == pytest.approx(10)


def test_drift_peak_inside_the_range():
    # the fastest temperature lies between the others
    freq = np.array([[[500.0]], [[530.0]], [[510.0]]])
    assert drift_pct(freq) == pytest.approx(6)


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("function", [cover_low, cover_high, overlap_min_pct])
@pytest.mark.parametrize("freq", [
    [],
    [500, 600, 700],
    [[500, np.nan, 700], [400, 500, 600]],
    [[500, 600, 700], [0, 500, 600]],
    [[500, 600, 700], [-400, 500, 600]],
    np.ones((2, 3, 3)),
])
def test_grid_garbled(function, freq):
    with pytest.raises(ValueError):
        function(freq)


def test_overlap_needs_two_tuning_bands():
    with pytest.raises(ValueError):
        overlap_min_pct(ranged_bands([(500, 700)]))
    with pytest.raises(ValueError):
        overlap_min_pct(np.array([[500.0] * 9, [400.0] * 9]))


@pytest.mark.parametrize("vctl", [VCTL[::-1], VCTL[:-1], np.where(VCTL > 1, np.nan, VCTL), np.full(9, 1.0)])
def test_relative_gain_garbled_vctl(vctl):
    with pytest.raises(ValueError):
        relative_gain(vctl, linear_bands([720, 600]))


def test_step_reach_garbled():
    preset = np.array([700, 640, 590])
    with pytest.raises(ValueError):
        step_reach(preset, [400, 370])
    with pytest.raises(ValueError):
        step_reach(preset, [400, 700, 340])
    with pytest.raises(ValueError):
        step_reach(preset, [400, np.nan, 340])
    with pytest.raises(ValueError):
        step_reach([700], [400])


@pytest.mark.parametrize("margin", [-0.01, np.nan, 1.0])
def test_band_steps_garbled_margin(margin):
    with pytest.raises(ValueError):
        band_steps(PRESET, LOW, margin)


def test_band_steps_garbled_frequencies():
    with pytest.raises(ValueError):
        band_steps(PRESET, LOW[:-1], 0.05)
    with pytest.raises(ValueError):
        band_step_margin_min_pct(PRESET, np.where(LOW == 420, 700, LOW), 0.05)
    with pytest.raises(ValueError):
        band_step_margin_min_pct(np.where(PRESET == 650, np.nan, PRESET), LOW, 0.05)


@pytest.mark.parametrize("freq", [
    np.full((2, 3), 500.0),
    np.full((1, 2, 3), 500.0),
    np.full((2, 0, 3), 500.0),
    np.where(np.arange(12).reshape(2, 2, 3) == 5, np.nan, 500.0),
    np.where(np.arange(12).reshape(2, 2, 3) == 5, 0.0, 500.0),
])
def test_drift_garbled(freq):
    with pytest.raises(ValueError):
        drift_pct(freq)
