# ==============================================================================
# test_windowcases.py  --  early-reference cases of the injection window
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure      # noqa: E402
import windowcases  # noqa: E402

VDD    = 1.8
STAGE  = 100e-12
OUT    = 10 * STAGE
PERIOD = 8 * OUT
MUX    = 80e-12
REPLICA = 300e-12
SETTLE = 3
NAMES  = ("refb", "fb", "n1", "out")


def square(time, edges):
    """A clock that starts low and toggles at each edge, with 20 ps transitions."""
    points_t, points_v, level = [time[0]], [0.0], 0.0
    for edge in sorted(edges):
        points_t += [edge - 10e-12, edge + 10e-12]
        points_v += [level, VDD - level]
        level = VDD - level
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def waves(early):
    """Reference edges and the ring's nets for settled cycles and one early case a shift in EARLY.

    A shift under 2 stage delays is injected and a larger one skipped. The
    own edge of each cycle comes at the nominal reference edge plus the replica
    delay, because the cycle before it was injected on time.
    """
    rising = windowcases.reference_edges(2e-9, PERIOD, SETTLE, [shift * STAGE for shift in early])
    time = np.arange(0, rising[-1] + PERIOD, 2e-12)
    n1, fb, refb, out = [], [], [], []
    for index, edge in enumerate(rising):
        own = 2e-9 + index * PERIOD + REPLICA
        t_refb = edge + REPLICA
        injected = own - t_refb < 2 * STAGE
        t_fall = (t_refb if injected else own) + MUX
        start = own - 4 * STAGE
        n1 += [start, t_fall]
        fb += [own, t_fall + 4 * STAGE]
        refb += [t_refb, t_refb + PERIOD / 2]
        out += [start + 2 * STAGE + j * OUT for j in range(8)]
        out += [start + 2 * STAGE + j * OUT + OUT / 2 for j in range(8)]
    wave = {"time": time, "refb": square(time, refb), "fb": square(time, fb), "n1": square(time, n1),
            "out": square(time, out)}
    return wave, rising


def test_reference_edges():
    edges = windowcases.reference_edges(1.0, 10.0, 3, [2.0])
    assert list(edges) == [1.0, 11.0, 21.0, 31.0, 39.0, 51.0, 61.0]


def test_reference_edges_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        windowcases.reference_edges(1.0, 10.0, 1, [2.0])
    with pytest.raises(measure.MeasureError):
        windowcases.reference_edges(1.0, 10.0, 3, [-1.0])


def test_cases_known_answer():
    wave, rising = waves([2.5, 1.0])
    found = windowcases.cases(wave, rising, SETTLE, 2, VDD, STAGE, NAMES)
    skipped, injected = found
    assert skipped["skew_td"] == pytest.approx(2.5, abs=0.02)
    assert not skipped["injected"]
    assert skipped["n1_width_td"] == pytest.approx(4 + MUX / STAGE, abs=0.02)
    assert injected["skew_td"] == pytest.approx(1.0, abs=0.02)
    assert injected["injected"]
    assert injected["n1_width_td"] == pytest.approx(3 + MUX / STAGE, abs=0.02)
    assert skipped["fb_peak_pct"] == pytest.approx(100, abs=0.1)
    assert skipped["edges"] == 8 and injected["edges"] == 8


def test_cases_in_the_other_order():
    wave, rising = waves([1.0, 2.5])
    injected, skipped = windowcases.cases(wave, rising, SETTLE, 2, VDD, STAGE, NAMES)
    assert injected["injected"] and not skipped["injected"]
    assert injected["skew_td"] == pytest.approx(1.0, abs=0.02)
    assert skipped["skew_td"] == pytest.approx(2.5, abs=0.02)


def test_dead_pulse_shows_in_fb_peak():
    wave, rising = waves([1.0])
    own = 2e-9 + (SETTLE + 1) * PERIOD + REPLICA
    span = (wave["time"] > own - STAGE) & (wave["time"] < own + 3 * STAGE)
    wave["fb"][span] = np.minimum(wave["fb"][span], 0.4 * VDD)
    [case] = windowcases.cases(wave, rising, SETTLE, 1, VDD, STAGE, NAMES)
    assert case["fb_peak_pct"] == pytest.approx(40, abs=0.5)


def test_cases_refuse_garbled_input():
    wave, rising = waves([2.5])
    with pytest.raises(measure.MeasureError):
        windowcases.cases(wave, rising[:-1], SETTLE, 1, VDD, STAGE, NAMES)
    flat = dict(wave, refb=np.zeros_like(wave["time"]))
    with pytest.raises(measure.MeasureError):
        windowcases.cases(flat, rising, SETTLE, 1, VDD, STAGE, NAMES)
    with pytest.raises(KeyError):
        windowcases.cases(wave, rising, SETTLE, 1, VDD, STAGE, ("refb", "fb", "n1", "clk"))


def test_select_timing_known_answer():
    wave, rising = waves([])
    # select set 150 ps after out's rise in every cycle and cleared 350 ps before fb falls
    sel, selb = [], []
    for index in range(rising.size):
        own = 2e-9 + index * PERIOD + REPLICA
        sample = own - 2 * STAGE
        fall = own + MUX + 4 * STAGE
        sel += [sample + 150e-12, fall - 350e-12]
        selb += [sample + 140e-12, fall - 360e-12]
    wave["sel"] = square(wave["time"], sel)
    wave["selb"] = VDD - square(wave["time"], selb)
    timing = windowcases.select_timing(wave, rising, SETTLE, VDD, ("refb", "fb", "out", "sel", "selb"))
    assert timing["select_s"] == pytest.approx(158e-12, abs=3e-12)
    assert timing["lead_s"] == pytest.approx(2 * STAGE - 158e-12, abs=3e-12)
    assert timing["clear_margin_s"] == pytest.approx(342e-12, abs=3e-12)


def test_select_timing_keeps_the_worst_cycle_in_either_order():
    wave, rising = waves([])
    for slow in (SETTLE - 1, SETTLE):
        sel, selb = [], []
        for index in range(rising.size):
            own = 2e-9 + index * PERIOD + REPLICA
            sample = own - 2 * STAGE
            fall = own + MUX + 4 * STAGE
            delay = 210e-12 if index == slow else 150e-12
            sel += [sample + delay, fall - 350e-12]
            selb += [sample + delay - 10e-12, fall - 360e-12]
        wave["sel"] = square(wave["time"], sel)
        wave["selb"] = VDD - square(wave["time"], selb)
        names = ("refb", "fb", "out", "sel", "selb")
        assert windowcases.select_timing(wave, rising, SETTLE, VDD, names, cycles=2)["select_s"] == \
            pytest.approx(218e-12, abs=3e-12)
        assert windowcases.select_timing(wave, rising, SETTLE, VDD, names, cycles=1)["select_s"] == \
            pytest.approx(218e-12 if slow == SETTLE else 158e-12, abs=3e-12)
        with pytest.raises(measure.MeasureError):
            windowcases.select_timing(wave, rising, SETTLE, VDD, names, cycles=0)
