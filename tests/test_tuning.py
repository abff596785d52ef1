# ==============================================================================
# test_tuning.py  --  known-answer tests of the band coverage figures
# ==============================================================================
import numpy as np
import pytest

from tuning import cover_high, cover_low, overlap_min_pct, relative_gain, step_reach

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
