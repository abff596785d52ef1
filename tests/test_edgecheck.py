# ==============================================================================
# test_edgecheck.py  --  skipped injections and runt pulses
# ==============================================================================
import numpy as np
import pytest

from edgecheck import mux_delay, runts, skipped_cycles
from measure import MeasureError

T_OUT   = 1 / 640e6
T_STAGE = T_OUT / 10
MUX     = 150e-12                     # mux delay
VDD     = 1.8


def ring(leads, passes):
    """fb rises, mux falls and compared refb rises of one cycle a lead.

    Each compared cycle places refb leads[i] ahead of the ring's own fb rise
    (negative: behind it), and the mux output falls one mux delay after the
    edge named in passes[i], "refb" or "fb". Every other fb rise passes itself,
    and the ring runs one more cycle after the last comparison.
    """
    fb, mux, refb = [], [], []
    for cycle in range(len(leads) + 1):
        for edge in range(8):
            at = 1e-9 + (8 * cycle + edge) * T_OUT
            fb.append(at)
            if edge == 7 and cycle < len(leads):
                refb.append(at - leads[cycle])
                mux.append((at - leads[cycle] if passes[cycle] == "refb" else at) + MUX)
            else:
                mux.append(at + MUX)
    return np.array(refb), np.array(fb), np.array(mux)


# ------------------------------------------------------------------------------
# Skipped injections
# ------------------------------------------------------------------------------
def test_mux_delay_from_own_edges():
    _, fb, mux = ring([2.5 * T_STAGE, 0.0], ["fb", "refb"])
    assert mux_delay(fb, mux) == pytest.approx(MUX, abs=1e-15)


def test_known_cycles():
    leads = [2.5 * T_STAGE, 1.0 * T_STAGE, -1.5 * T_STAGE, 3.0 * T_STAGE, 0.0]
    passes = ["fb", "refb", "refb", "fb", "refb"]
    flags = skipped_cycles(*ring(leads, passes), T_OUT, T_STAGE / 2)
    assert list(flags) == [True, False, False, True, False]


def test_swapped_edge_is_injected():
    # the same early refb, once skipped and once injected
    refb, fb, mux = ring([2.5 * T_STAGE, 2.5 * T_STAGE], ["refb", "fb"])
    assert list(skipped_cycles(refb, fb, mux, T_OUT, T_STAGE / 2)) == [False, True]


def test_late_reference_never_skipped():
    # a late refb that the mux output follows is waited for, not skipped
    refb, fb, mux = ring([-2.0 * T_STAGE], ["refb"])
    assert list(skipped_cycles(refb, fb, mux, T_OUT, T_STAGE / 2)) == [False]


def test_close_edges_count_as_injected():
    refb, fb, mux = ring([0.3 * T_STAGE], ["fb"])
    assert list(skipped_cycles(refb, fb, mux, T_OUT, T_STAGE / 2)) == [False]
    assert list(skipped_cycles(refb, fb, mux, T_OUT, 0.1 * T_STAGE)) == [True]


def test_skipped_missing_mux_fall():
    refb, fb, mux = ring([2.5 * T_STAGE, 0.0], ["fb", "refb"])
    with pytest.raises(MeasureError):
        skipped_cycles(refb, fb, mux[mux < fb[8]], T_OUT, T_STAGE / 2)


def test_held_ring_waits_for_late_reference():
    # the ring's own edge came long before refb, as after a missing reference
    refb, fb, mux = ring([0.0, 0.0], ["refb", "refb"])
    held = 5 * T_OUT
    fb[16:] += held
    mux[15:] += held
    refb[1] += held
    assert list(skipped_cycles(refb, fb, mux, T_OUT, T_STAGE / 2)) == [False, False]


def test_reference_before_select_is_skipped():
    # a slow ring: refb comes most of a period ahead of the own edge, which passes
    refb, fb, mux = ring([0.8 * T_OUT, 0.0], ["fb", "refb"])
    assert list(skipped_cycles(refb, fb, mux, T_OUT, T_STAGE / 2)) == [True, False]


def test_skipped_refb_after_last_ring_edge():
    refb, fb, mux = ring([0.0, 0.0], ["refb", "refb"])
    with pytest.raises(MeasureError):
        skipped_cycles(np.append(refb, fb[-1] + 0.3 * T_OUT), fb, np.append(mux, fb[-1] + 0.5 * T_OUT), T_OUT,
                       T_STAGE / 2)


@pytest.mark.parametrize("garble", ["nan", "order", "period", "resolve"])
def test_skipped_garbled(garble):
    refb, fb, mux = ring([2.5 * T_STAGE, 0.0], ["fb", "refb"])
    period, resolve = T_OUT, T_STAGE / 2
    if garble == "nan":
        fb[3] = np.nan
    elif garble == "order":
        mux = mux[::-1]
    elif garble == "period":
        period = -T_OUT
    else:
        resolve = np.nan
    with pytest.raises(MeasureError):
        skipped_cycles(refb, fb, mux, period, resolve)


# ------------------------------------------------------------------------------
# Runts
# ------------------------------------------------------------------------------
def pulses(levels, width=0.4e-9, edge=50e-12, step=5e-12):
    """A waveform from 0 V that visits each level in turn, width apart with edge-long ramps."""
    corners_t, corners_v = [0.0], [0.0]
    for index, level in enumerate(levels):
        begin = (index + 1) * width
        corners_t += [begin, begin + edge]
        corners_v += [corners_v[-1], level]
    corners_t.append((len(levels) + 1) * width)
    corners_v.append(corners_v[-1])
    time = np.arange(0, corners_t[-1], step)
    return time, np.interp(time, corners_t, corners_v)


def test_clean_clock_has_no_runt():
    time, value = pulses([VDD, 0, VDD, 0, VDD, 0])
    assert runts(time, value, VDD).size == 0


def test_high_runt_found():
    time, value = pulses([VDD, 0, 0.7 * VDD, 0, VDD, 0])
    found = runts(time, value, VDD)
    assert found.size == 1
    assert found[0] == pytest.approx(3 * 0.4e-9 + 50e-12 * 0.5 / 0.7, abs=6e-12)


def test_low_runt_found():
    # a high level that dips to 30% before it returns high
    time, value = pulses([VDD, 0.3 * VDD, VDD, 0])
    found = runts(time, value, VDD)
    assert found.size == 1
    assert 0.8e-9 < found[0] < 0.85e-9


@pytest.mark.parametrize("level, count", [(0.85, 1), (0.95, 0)])
def test_runt_threshold_is_ninety_percent(level, count):
    time, value = pulses([VDD, 0, level * VDD, 0])
    assert runts(time, value, VDD).size == count


def test_runt_window():
    time, value = pulses([VDD, 0, 0.7 * VDD, 0, VDD, 0])
    assert runts(time, value, VDD, start=1.5e-9).size == 0
    assert runts(time, value, VDD, start=1.0e-9, stop=1.8e-9).size == 1


@pytest.mark.parametrize("garble", ["nan", "time", "vdd", "window", "levels"])
def test_runt_garbled(garble):
    time, value = pulses([VDD, 0, VDD, 0])
    vdd, start, levels = VDD, None, (0.1, 0.9)
    if garble == "nan":
        value[10] = np.nan
    elif garble == "time":
        time[5] = time[4]
    elif garble == "vdd":
        vdd = -VDD
    elif garble == "window":
        start = -1e-9
    else:
        levels = (0.6, 0.9)
    with pytest.raises(MeasureError):
        runts(time, value, vdd, start=start, low=levels[0], high=levels[1])
