# ==============================================================================
# test_window.py  --  injection window tables and the model's cycle twin
# ==============================================================================
import os

import numpy as np
import pytest

from detfixture import comparisons
from loopfit import FitError, bracket_skews, injection_tables, skip_bracket, skipped_at, window_errors
import modelchar
from modelchar import effective_share, mux_edges, process_cpu
from spicerun import BenchError
from test_detector import OUT, PERIOD, VDD, ramps

STAGE = OUT / 10


# ------------------------------------------------------------------------------
# Fixture waves
# ------------------------------------------------------------------------------
def window_wave(skews, threshold, delay_ref=220e-12, delay_own=205e-12, lock=3e-12, balance=-5e-12):
    """Comparisons at 80 MHz whose mux passes refb, or the ring's own edge where refb leads by more
    than threshold. The refb branch's select stays low through a skipped comparison. The pump nets
    2 (skew - lock) times 20 uA, and early is set above the balance skew."""
    rising = 2e-9 + PERIOD * (1 + np.arange(len(skews)))
    stop = rising[-1] + PERIOD
    nets = {name: [] for name in ("refb", "fb", "mux", "select", "early")}
    pulses = []
    for edge, skew in zip(rising, skews):
        pulses.append((edge + 800e-12, 20e-6 * 2 * (skew - lock) / 100e-12))
        nets["early"] += [(edge + 1e-9, VDD if skew > balance else 0.0)]
        t_refb = edge + 300e-12
        t_fb = t_refb + skew
        skipped = skew > threshold
        t_mux = t_fb + delay_own if skipped else t_refb + delay_ref
        nets["refb"] += [(t_refb, VDD), (edge + PERIOD / 2 + 300e-12, 0.0)]
        nets["fb"] += [(t_fb - OUT, VDD), (t_fb - OUT / 2, 0.0), (t_fb, VDD), (t_fb + OUT / 2, 0.0)]
        nets["mux"] += [(t_fb - OUT + delay_own, 0.0), (t_fb - OUT / 2 + delay_own, VDD),
                        (t_mux, 0.0), (t_fb + OUT / 2 + delay_own, VDD)]
        if not skipped:
            nets["select"] += [(t_fb - 0.3 * OUT, VDD), (t_mux + 0.1 * OUT, 0.0)]
    time, refb = ramps(nets["refb"], stop)
    current = np.zeros_like(time)
    for start, amps in pulses:
        current[(time >= start) & (time < start + 100e-12)] = amps
    wave = {"time": time, "v(refb)": refb, "v(fb)": ramps(nets["fb"], stop)[1],
            "v(xring.n1)": ramps([(0.0, VDD)] + nets["mux"], stop)[1],
            "v(xring.sel_i)": ramps(nets["select"], stop)[1],
            "v(early)": ramps(nets["early"], stop)[1], "i(vhold)": current}
    return wave, rising


SKEWS = np.array([0.0, 0.27, 0.2, 0.23, -0.13]) * OUT


def test_mux_edges_and_skips_known_answer():
    wave, rising = window_wave(SKEWS, 0.21 * OUT)
    edges = mux_edges(wave, rising, PERIOD, VDD)
    refb = 2e-9 + PERIOD * (1 + np.arange(SKEWS.size)) + 300e-12
    expected = np.where(SKEWS > 0.21 * OUT, refb + SKEWS + 205e-12, refb + 220e-12)
    assert edges == pytest.approx(expected, abs=0.05e-12)
    skipped = skipped_at(wave["time"], wave["v(xring.sel_i)"], edges, VDD / 2)
    assert list(skipped) == [False, True, False, True, False]


def test_skips_of_an_inverted_select():
    wave, rising = window_wave(SKEWS, 0.21 * OUT)
    edges = mux_edges(wave, rising, PERIOD, VDD)
    skipped = skipped_at(wave["time"], VDD - wave["v(xring.sel_i)"], edges, VDD / 2)
    assert list(skipped) == [True, False, True, False, True]


def test_comparisons_reach_an_early_reference_only_when_asked():
    wave, rising = window_wave(SKEWS, 0.21 * OUT)
    with pytest.raises(BenchError):
        comparisons(wave, rising, PERIOD, VDD)
    found = comparisons(wave, rising, PERIOD, VDD, reach=0.3)[0]
    assert found == pytest.approx(SKEWS, abs=0.05e-12)


def test_mux_edges_refuse_a_missing_edge():
    wave, rising = window_wave(SKEWS, 0.21 * OUT)
    wave["v(refb)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        mux_edges(wave, rising, PERIOD, VDD)
    wave, rising = window_wave(SKEWS, 0.21 * OUT)
    wave["v(xring.n1)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(BenchError):
        mux_edges(wave, rising, PERIOD, VDD)


def test_skipped_at_refuses_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    select = np.ones(11)
    with pytest.raises(FitError):
        skipped_at(time, select[:-1], [0.5e-9], 0.9)
    with pytest.raises(FitError):
        skipped_at(time[::-1], select, [0.5e-9], 0.9)
    with pytest.raises(FitError):
        skipped_at(time, select, [2e-9], 0.9)
    with pytest.raises(FitError):
        skipped_at(time, np.where(time > 0.5e-9, np.nan, 1.0), [0.2e-9], 0.9)


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0], [2, 5, 0, 3, 1, 4]])
def test_skip_bracket_known_answer(order):
    skews = np.array([-60, 0, 120, 300, 340, 400])[order] * 1e-12
    assert skip_bracket(skews, skews > 320e-12) == pytest.approx((300e-12, 340e-12))


def test_skip_bracket_without_a_skip():
    skews = np.array([-60, 0, 120, 400]) * 1e-12
    assert skip_bracket(skews, np.zeros(4, dtype=bool)) is None


@pytest.mark.parametrize("skipped", [
    [True, False, False, False],              # a late reference skipped: select or sign swapped
    [False, False, True, False],              # skipped and injected interleave
    [True, True, True, True],                 # nothing bounds the threshold from below
    [False, True, True],                      # flags and skews differ in length
])
def test_skip_bracket_refuses(skipped):
    skews = np.array([-60, 0, 120, 400]) * 1e-12
    with pytest.raises(FitError):
        skip_bracket(skews, np.array(skipped))


def test_bracket_skews_split_evenly():
    assert bracket_skews((300e-12, 340e-12), 3) == pytest.approx([310e-12, 320e-12, 330e-12])
    with pytest.raises(FitError):
        bracket_skews((340e-12, 300e-12), 3)
    with pytest.raises(FitError):
        bracket_skews((300e-12, np.nan), 3)


# ------------------------------------------------------------------------------
# Tables with skipped comparisons
# ------------------------------------------------------------------------------
def window_columns(order):
    """A window that injects in full up to 330 ps early and passes the own edge beyond."""
    skews = np.array([0, -20, 20, 300, 360, 400, 120, -200])[order] * 1e-12
    skipped = skews > 330e-12
    own = 250e-12
    delay_ref = np.where(skipped, own + skews, own - 4e-12)
    net = 2 * (skews - 3e-12)
    return skews, 20e-6 * net, delay_ref, own, skipped


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5, 6, 7], [7, 6, 5, 4, 3, 2, 1, 0]])
def test_injection_tables_leave_out_skipped_skews(order):
    skews, charges, delay_ref, own, skipped = window_columns(order)
    tables = injection_tables(skews, charges, delay_ref, own, 20e-6, skipped)
    assert tables["skew"] == pytest.approx(np.array([-200, -20, 0, 20, 120, 300]) * 1e-12)
    assert tables["shift"] == pytest.approx(np.array([196, 16, -4, -24, -124, -304]) * 1e-12, abs=1e-15)
    assert tables["net"].size == 8
    assert tables["net_skew"][-1] == pytest.approx(397e-12, abs=1e-15)


def test_injection_tables_refuse_too_few_injected_skews():
    skews, charges, delay_ref, own, _ = window_columns([0, 1, 2, 3, 4, 5, 6, 7])
    with pytest.raises(FitError):
        injection_tables(skews, charges, delay_ref, own, 20e-6, skews > 10e-12)
    with pytest.raises(FitError):
        injection_tables(skews, charges, delay_ref, own, 20e-6, (skews > 330e-12)[:-1])


def test_effective_share_and_skip():
    tables = {"skew": np.array([-400, 0, 330]) * 1e-12, "shift": np.array([400, 0, -300]) * 1e-12,
              "skip": 340e-12}
    assert effective_share(tables, -200e-12) == pytest.approx(1.0)
    assert effective_share(tables, 165e-12) == pytest.approx(300 / 330)
    assert effective_share(tables, 350e-12) is None
    with pytest.raises(BenchError):
        effective_share(tables, -500e-12)


def test_effective_share_leaves_out_the_jump_at_zero_skew():
    # the refb path is 17 ps faster through the mux, which is no share of any error
    tables = {"skew": np.array([-400, 0, 330]) * 1e-12, "shift": np.array([383, -17, -317]) * 1e-12,
              "skip": 340e-12}
    assert effective_share(tables, -200e-12) == pytest.approx(1.0)
    assert effective_share(tables, 165e-12) == pytest.approx(300 / 330)


# ------------------------------------------------------------------------------
# Cycle twin
# ------------------------------------------------------------------------------
def linear(beta):
    skews = np.linspace(-2e-9, 2e-9, 41)
    return skews, -beta * skews


def test_twin_full_injection_known_answer():
    errors, skipped = window_errors(0.2, 100e-12, linear(1.0), cycles=10, at=4)
    assert errors[4:8] == pytest.approx([100e-12, -20e-12, -16e-12, -12.8e-12], abs=1e-18)
    assert not skipped.any()


def test_twin_weak_injection_carries_the_rest():
    errors, _ = window_errors(0.2, 100e-12, linear(0.5), cycles=10, at=4)
    assert errors[5] == pytest.approx(0.5 * 100e-12 - 20e-12, abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_twin_skips_only_an_early_reference(sign):
    errors, skipped = window_errors(0.2, sign * 400e-12, linear(1.0), threshold=330e-12, cycles=10, at=4)
    if sign > 0:
        assert list(np.nonzero(skipped)[0]) == [4]
        assert errors[5] == pytest.approx(400e-12 - 80e-12, abs=1e-18)
    else:
        assert not skipped.any()
        assert errors[5] == pytest.approx(80e-12, abs=1e-18)


def test_twin_refuses_garbled_input():
    with pytest.raises(FitError):
        window_errors(1.2, 100e-12, linear(1.0))
    with pytest.raises(FitError):
        window_errors(0.2, 100e-12, (linear(1.0)[0], -linear(1.0)[1]))
    with pytest.raises(FitError):
        window_errors(0.2, np.nan, linear(1.0))
    with pytest.raises(FitError):
        window_errors(0.2, 100e-12, linear(1.0), threshold=-1e-12)
    with pytest.raises(FitError):
        window_errors(0.2, 100e-12, linear(1.0), cycles=10, at=12)


# ------------------------------------------------------------------------------
# Bisection on a fixture stand-in
# ------------------------------------------------------------------------------
class Session:
    process = type("process", (), {"pid": os.getpid()})


class Fixture:
    """Runs window_wave for the skews placed, in ps, and counts the runs."""

    def __init__(self, threshold):
        self.threshold, self.runs, self.session = threshold, [], Session()

    def run(self, f_ref, code, vctl, label, skews, trim=True):
        assert f_ref == 80e6 and not trim
        self.runs.append(list(skews))
        wave, rising = window_wave(np.array(skews) * 1e-12, self.threshold)
        return wave, rising, None


WHERE = {"vdd": VDD}


@pytest.mark.parametrize("threshold_td", [2.05, 2.3])
def test_injection_bisects_to_the_threshold(threshold_td):
    fixture = Fixture(threshold_td * STAGE)
    figures = modelchar.injection(WHERE, fixture, 80e6, 1, 1.0, 20e-6)
    low, high = figures["bracket"]
    assert len(fixture.runs) == 2 + modelchar.BISECTIONS
    assert low < threshold_td * STAGE < high and high - low < 0.1 * STAGE
    tables = figures["tables"]
    assert tables["skip"] == pytest.approx(threshold_td * STAGE, abs=0.05 * STAGE)
    assert tables["skip_shift"] == pytest.approx(0.0, abs=0.1e-12)
    assert tables["skew"][-1] == pytest.approx(low, abs=0.1e-12)
    assert tables["shift"] == pytest.approx(15e-12 - tables["skew"], abs=0.1e-12)
    coarse = np.concatenate(fixture.runs[:-1])
    replaced = np.sum(np.abs(coarse - figures["arbiter"] * 1e12) <= 17)
    assert tables["net"].size == sum(len(run) for run in fixture.runs[:-1]) - replaced + len(fixture.runs[-1]) - 1
    assert figures["beta"] == pytest.approx(1.0, abs=1e-3)
    assert figures["arbiter"] == pytest.approx(-5e-12, abs=6e-12)


def test_injection_without_skips_runs_once():
    fixture = Fixture(1.0)
    figures = modelchar.injection(WHERE, fixture, 80e6, 1, 1.0, 20e-6)
    assert len(fixture.runs) == 2 and figures["bracket"] is None
    assert figures["tables"]["skip"] == 0.0
    assert figures["tables"]["skew"][-1] >= modelchar.SWEEP_TD * STAGE


def test_injection_fine_run_replaces_the_coarse_skews_around_the_balance():
    # early flips at -5 ps, which the near skews bracket at -10 and 0 ps
    fixture = Fixture(1.0)
    figures = modelchar.injection(WHERE, fixture, 80e6, 1, 1.0, 20e-6)
    assert figures["arbiter"] == pytest.approx(-5e-12, abs=0.01e-12)
    assert fixture.runs[-1] == pytest.approx([-5.0] + list(np.arange(-21.0, 12.0, modelchar.LOCK_STEP * 1e12)), abs=0.01)
    tables = figures["tables"]
    skews = (tables["net_skew"] + 3e-12) * 1e12
    assert skews[np.abs(skews + 5) <= 18] == pytest.approx(np.arange(-21.0, 12.0, modelchar.LOCK_STEP * 1e12), abs=0.05)
    assert tables["net"] == pytest.approx(2 * tables["net_skew"], rel=0.02, abs=0.05e-12)
    assert tables["skew"] * 1e12 == pytest.approx(sorted(fixture.runs[0]), abs=0.01)
    assert tables["shift"] == pytest.approx(15e-12 - tables["skew"], abs=0.1e-12)


def test_injection_refuses_a_skip_near_the_lock():
    fixture = Fixture(0.05 * STAGE)
    with pytest.raises((FitError, BenchError)):
        modelchar.injection(WHERE, fixture, 80e6, 1, 1.0, 20e-6)


def test_injection_refuses_a_select_low_at_a_late_reference():
    # late references up to 0.05 of a period skipped; a later one would leave the mux no edge after refb
    fixture = Fixture(-0.05 * OUT)
    with pytest.raises(FitError):
        modelchar.injection(WHERE, fixture, 80e6, 1, 1.0, 20e-6)


def test_process_cpu_counts_this_process():
    before = process_cpu(os.getpid())
    sum(range(3_000_000))
    assert process_cpu(os.getpid()) > before >= 0
    with pytest.raises(BenchError):
        process_cpu(2 ** 31)


def test_injection_tables_let_a_settling_select_time_early_edges():
    # the edge follows refb in full to 100 ps early, then is held by the select up to 300 ps
    skews = np.array([-200, -20, 0, 20, 100, 150, 200, 250, 300]) * 1e-12
    shift = np.where(skews <= 100e-12, -skews, -100e-12 + np.array([0, 0, 0, 0, 0, 30, 5, 40, 10]) * 1e-12)
    own = 250e-12
    delay_ref = shift + own + skews
    charges = 20e-6 * 2 * skews
    tables = injection_tables(skews, charges, delay_ref, own, 20e-6, checked_to=100e-12)
    assert tables["shift"][-4:] == pytest.approx(np.array([-70, -95, -60, -90]) * 1e-12)
    with pytest.raises(FitError):
        injection_tables(skews, charges, delay_ref, own, 20e-6)
    with pytest.raises(FitError):
        injection_tables(skews, charges, delay_ref + np.where(skews > 100e-12, 200e-12, 0.0), own, 20e-6,
                         checked_to=100e-12)
