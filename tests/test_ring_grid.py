# ==============================================================================
# test_ring_grid.py  --  ring table parsing and deck for the model
# ==============================================================================
import numpy as np
import pytest

from characterise import BANDS, POINTS, TEMPS, own_temperature, ring_deck, ring_grid
from spicerun import BenchError


def grid_log(temp, skip=(), frequency=lambda tsel, band, point: 5e8 + 1e7 * (10 * tsel + band + point)):
    """A log as the ring deck prints it, with a step of one fiftieth of every period."""
    lines = ["noise before the grid"]
    for band in range(BANDS):
        for point in range(POINTS):
            for tsel in range(len(TEMPS)):
                if own_temperature(temp, tsel) or (tsel, band, point) in skip:
                    continue
                period = 1 / frequency(tsel, band, point)
                first = 1.6e-9
                lines.append(f"grid {tsel} {band} {point} {first:.6e} {first + 2 * period:.6e} {period / 60:.6e}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def test_every_temperature_read_at_tt():
    freq = ring_grid(grid_log(27.0), 27.0)
    assert freq.shape == (3, BANDS, POINTS)
    assert freq[2, 5, 1] == pytest.approx(5e8 + 1e7 * 26, rel=1e-5)
    assert freq[1, 0, 4] == pytest.approx(5e8 + 1e7 * 14, rel=1e-5)


@pytest.mark.parametrize("temp, own", [(125.0, 2), (-40.0, 1)])
def test_own_temperature_takes_the_corner_table(temp, own):
    freq = ring_grid(grid_log(temp), temp)
    other = 3 - own
    assert np.array_equal(freq[own], freq[0])
    assert freq[other, 3, 2] == pytest.approx(5e8 + 1e7 * (10 * other + 5), rel=1e-5)


def test_own_temperature_only_at_the_corner():
    assert [own_temperature(27.0, tsel) for tsel in range(3)] == [False, False, False]
    assert [own_temperature(125.0, tsel) for tsel in range(3)] == [False, False, True]
    assert [own_temperature(-40.0, tsel) for tsel in range(3)] == [False, True, False]


def test_missing_point_fails():
    with pytest.raises(BenchError, match="expected"):
        ring_grid(grid_log(125.0, skip={(1, 4, 2)}), 125.0)


def test_own_temperature_printed_twice_fails():
    log = grid_log(125.0) + "\ngrid 2 0 0 1.6e-9 5.6e-9 3.3e-11"
    with pytest.raises(BenchError, match="expected"):
        ring_grid(log, 125.0)


def test_garbled_line_fails():
    log = grid_log(27.0).replace("grid 0 3 3 ", "grid 0 3 3 x", 1)
    with pytest.raises(BenchError):
        ring_grid(log, 27.0)


def test_coarse_step_fails():
    log = grid_log(27.0)
    words = log.split("\n")[1].split()
    words[6] = f"{float(words[6]) * 2:.6e}"
    with pytest.raises(BenchError, match="steps a period"):
        ring_grid("\n".join([" ".join(words)] + log.split("\n")[2:]), 27.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_leaves_out_the_own_temperature():
    for temp, runs in ((27.0, 3 * BANDS * POINTS), (125.0, 2 * BANDS * POINTS), (-40.0, 2 * BANDS * POINTS)):
        text, volts = ring_deck(1.8, temp, 1.25)
        assert text.count('echo grid ') == runs
        assert volts[0] == pytest.approx(0.7) and volts[-1] == pytest.approx(1.25)
    text, _ = ring_deck(1.71, 125.0, 1.2)
    assert "option temp = 125.0" in text and "grid 2 " not in text
