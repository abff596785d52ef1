# ==============================================================================
# tuning.py  --  band coverage and ring gain from the tuning grid
# ==============================================================================
import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _grid(freq, bands=1):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 2 or freq.shape[0] < bands or freq.shape[1] < 2:
        raise ValueError(f"freq must be (bands, points) with {bands} bands and two points or more, not {freq.shape}")
    if not np.all(np.isfinite(freq)):
        raise ValueError("freq holds a value that is not finite")
    if np.any(freq <= 0):
        raise ValueError("freq holds a frequency that is not positive")
    return freq


def _control(vctl, points):
    vctl = np.asarray(vctl, dtype=float)
    if vctl.ndim != 1 or vctl.size != points:
        raise ValueError(f"vctl must hold one value for each of the {points} points, not {vctl.shape}")
    if not np.all(np.isfinite(vctl)):
        raise ValueError("vctl holds a value that is not finite")
    if np.any(np.diff(vctl) <= 0):
        raise ValueError("vctl must rise strictly")
    return vctl


def _per_band(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must hold one frequency for each of two bands or more, not {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} holds a frequency that is not positive and finite")
    return values


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------
def cover_low(freq):
    """Lowest frequency of any band over the window, in MHz."""
    return float(np.min(_grid(freq)))


def cover_high(freq):
    """Highest frequency of any band over the window, in MHz."""
    return float(np.max(_grid(freq)))


def overlap_min_pct(freq):
    """Least overlap of adjacent bands, in % of the narrower band's width (negative for a gap)."""
    freq = _grid(freq, bands=2)
    low = np.min(freq, axis=1)
    high = np.max(freq, axis=1)
    width = high - low
    if np.any(width <= 0):
        raise ValueError("a band does not tune over the window")

    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(width[:-1], width[1:])
    return float(np.min(100 * overlap / narrower))


# ------------------------------------------------------------------------------
# Gain and band steps
# ------------------------------------------------------------------------------
def relative_gain(vctl, freq):
    """Relative ring gain (dF/dV)/F at every point of every band, in 1/V."""
    freq = _grid(freq)
    vctl = _control(vctl, freq.shape[1])
    return np.gradient(freq, vctl, axis=1) / freq


def step_reach(freq_preset, freq_low):
    """Step to the next band over the band's own reach below the preset, for every band but the last."""
    preset = _per_band("freq_preset", freq_preset)
    low = _per_band("freq_low", freq_low)
    if preset.shape != low.shape:
        raise ValueError(f"freq_preset holds {preset.size} bands and freq_low {low.size}")
    reach = preset - low
    if np.any(reach <= 0):
        raise ValueError("a band is no faster at the preset than at the bottom of the window")
    return (preset[:-1] - preset[1:]) / reach[:-1]


def band_steps(freq_preset, freq_low, margin):
    """Step to the next band at the preset and its bound R - 2*m*f, for every band but the last.
    R is the band's reach below the preset, f its frequency there and m the drift margin as a share."""
    preset = _per_band("freq_preset", freq_preset)
    low = _per_band("freq_low", freq_low)
    if preset.shape != low.shape:
        raise ValueError(f"freq_preset holds {preset.size} bands and freq_low {low.size}")
    if not np.isfinite(margin) or not 0 <= margin < 1:
        raise ValueError(f"drift margin {margin} is not a share between 0 and 1")
    reach = preset - low
    if np.any(reach <= 0):
        raise ValueError("a band is no faster at the preset than at the bottom of the window")
    return preset[:-1] - preset[1:], reach[:-1] - 2 * margin * preset[:-1]


def band_step_margin_min_pct(freq_preset, freq_low, margin):
    """Least bound less step over all adjacent pairs, in % of the faster band's frequency at the preset."""
    steps, bounds = band_steps(freq_preset, freq_low, margin)
    return float(np.min(100 * (bounds - steps) / np.asarray(freq_preset, dtype=float)[:-1]))


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------
def drift_pct(freq):
    """Largest rise from the slowest to the fastest temperature at any band and control voltage, in %.
    freq is (temperatures, bands, points)."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 3 or freq.shape[0] < 2 or freq.size == 0:
        raise ValueError(f"freq must be (temperatures, bands, points) with two temperatures or more, not {freq.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("freq holds a frequency that is not positive and finite")
    return float(100 * np.max(np.max(freq, axis=0) / np.min(freq, axis=0) - 1))
