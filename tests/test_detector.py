# ==============================================================================
# test_detector.py  --  known-answer tests of the detector bench's figures
# ==============================================================================
import numpy as np
import pytest

from detector import balance_point, comparisons, figures, trim_search
from spicerun import BenchError

VDD     = 1.8
PERIOD  = 12.5e-9
OUT     = PERIOD / 8
EDGE    = 20e-12
STEP    = 1e-12


def ramps(events, stop):
    """Waveform from (crossing time, new level) events, each a ramp of EDGE centred on its time."""
    times, levels, level = [0.0], [0.0], 0.0
    for at, new in sorted(events):
        times += [at - EDGE / 2, at + EDGE / 2]
        levels += [level, new]
        level = new
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times + [stop], levels + [level])


def fixture_wave(skews, charges, delay_ref=220e-12, delay_own=205e-12, balance=1e-12):
    """Comparisons at 80 MHz with known skews, net charges and mux delays."""
    rising = 2e-9 + PERIOD * (1 + np.arange(len(skews)))
    stop = rising[-1] + PERIOD
    refb, fb, mux, early, pulses = [], [], [], [], []
    for edge, skew, charge in zip(rising, skews, charges):
        t_refb = edge + 300e-12
        t_fb = t_refb + skew
        refb += [(t_refb, VDD), (edge + PERIOD / 2 + 300e-12, 0.0)]
        fb += [(t_fb - OUT, VDD), (t_fb - OUT / 2, 0.0), (t_fb, VDD), (t_fb + OUT / 2, 0.0)]
        mux += [(t_fb - OUT + delay_own, 0.0), (t_fb - OUT / 2 + delay_own, VDD),
                (t_refb + delay_ref, 0.0), (t_fb + OUT / 2 + delay_own, VDD)]
        early += [(edge + 1e-9, VDD if skew > balance else 0.0)]
        pulses.append((t_refb + 500e-12, charge / 100e-12))
    time, refb_v = ramps(refb, stop)
    current = np.zeros_like(time)
    for start, amps in pulses:
        current[(time >= start) & (time < start + 100e-12)] = amps
    return {
        "time": time,
        "v(refb)": refb_v,
        "v(fb)": ramps(fb, stop)[1],
        "v(xring.n1)": ramps([(0.0, VDD)] + mux, stop)[1],
        "v(early)": ramps(early, stop)[1],
        "i(vhold)": current,
    }, rising


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def test_comparisons_known_values():
    skews = np.array([0.0, -9e-12, -3e-12, 3e-12, 9e-12])
    charges = 0.05e-15 * skews / 1e-12 - 0.2e-15
    wave, rising = fixture_wave(skews, charges)
    found, charge, delay_ref, delay_own, early = comparisons(wave, rising, PERIOD, VDD)
    assert found == pytest.approx(skews, abs=0.05e-12)
    assert charge == pytest.approx(charges, rel=0.02, abs=0.002e-15)
    assert delay_ref == pytest.approx(np.full(5, 220e-12), abs=0.05e-12)
    assert delay_own == pytest.approx(np.full(5, 205e-12), abs=0.05e-12)
    assert list(early) == [False, False, False, True, True]


def test_comparisons_missing_ring_edge():
    skews = np.array([0.0, 3e-12])
    wave, rising = fixture_wave(skews, np.zeros(2))
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        comparisons(wave, rising, PERIOD, VDD)


def test_figures_lock_and_trim(capsys):
    # charge 0.05 fC a ps of lag, zero at +4 ps; trim moves the lock by -1.2 ps a code
    skews = np.array([0.0, -9e-12, -3e-12, 3e-12, 9e-12])
    charges = 0.05e-15 * (skews / 1e-12 - 4.0)
    wave, rising = fixture_wave(skews, charges)
    figures([(wave, rising)], PERIOD, VDD, trim_current=0.05e-15 * 1.2 / PERIOD)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if " = " in line}
    assert printed["detector_error_ps"] == pytest.approx(4.0, abs=0.1)
    # early flips between the 0 and 3 ps comparisons, and two codes bring the lock to 1.6 ps
    assert printed["arbiter_balance_ps"] == pytest.approx(1.5, abs=0.01)
    assert printed["trim_code"] == 2
    # the mux passes the injected edge 15 ps late against the ring's own edge
    assert printed["untrimmed_error_ps"] == pytest.approx(15.0 - 4.0, abs=0.2)
    assert printed["trimmed_error_ps"] == pytest.approx(15.0 - 1.6, abs=0.2)


# ------------------------------------------------------------------------------
# Arbiter balance
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_balance_between_flipping_skews(order):
    skews = np.array([-9.0, -3.0, 0.0, 3.0, 9.0])[::order]
    decisions = (skews > 1.0)
    assert balance_point(skews, decisions) == pytest.approx(1.5)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [1, 1, 0, 0], [0, 1, 0, 1]])
def test_balance_garbled(decisions):
    with pytest.raises(BenchError):
        balance_point(np.array([-9.0, -3.0, 3.0, 9.0]), np.array(decisions, dtype=bool))


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("error, step", [(10.0, -1.0), (-10.0, 1.0), (25.0, -2.5), (-3.3, 0.7)])
def test_trim_search_lands_on_balance(error, step):
    code = trim_search(error, step, 0.0)
    assert abs(error + code * step) <= abs(step)


def test_trim_search_sign_of_code():
    assert trim_search(10.0, -1.0, 0.0) > 0
    assert trim_search(-10.0, -1.0, 0.0) < 0


def test_trim_search_end_of_range():
    assert trim_search(100.0, -1.0, 0.0) == 31
    assert trim_search(-100.0, -1.0, 0.0) == -32
