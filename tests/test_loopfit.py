# ==============================================================================
# test_loopfit.py  --  known-answer tests of the model bench's analysis
# ==============================================================================
import numpy as np
import pytest

from loopfit import (FitError, band_holds, cubic_through, detector_figures, drift_pct, injection_figures, injection_tables,
                     operating_point, outside_span, pole_fit, pump_table, ref_per_bw, settling_time, span_skews)


def loop_errors(alpha, beta, step, cycles=300, at=20, offset=0.0):
    """Detector errors of the loop with injection share beta around a reference phase step at cycle at."""
    errors = np.zeros(cycles)
    frequency, previous = 0.0, 0.0
    for k in range(cycles):
        errors[k] = (1 - beta) * previous + frequency + (step if k == at else 0.0)
        frequency -= alpha * errors[k]
        previous = errors[k]
    return errors + offset


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("alpha, expected", [(0.18, 31), (0.099, 60), (0.338, 15)])
def test_bandwidth_first_order(alpha, expected):
    assert ref_per_bw(loop_errors(alpha, 1.0, 10.0), 20, 10.0) == pytest.approx(expected, abs=1)


def test_bandwidth_weak_injection():
    # the second order loop at beta = 0.25 and alpha = 0.18 has a bandwidth of Tref / 9.3
    assert ref_per_bw(loop_errors(0.18, 0.25, 10.0), 20, 10.0, beta=0.25) == pytest.approx(9.3, abs=0.2)


def test_bandwidth_ignores_static_error_and_step_sign():
    errors = loop_errors(0.18, 1.0, -10.0, offset=7.0)
    assert ref_per_bw(errors, 20, -10.0) == pytest.approx(31.6, abs=0.2)


def test_bandwidth_refuses_a_swapped_step_sign():
    with pytest.raises(FitError):
        ref_per_bw(loop_errors(0.18, 1.0, 10.0), 20, -10.0)


def test_bandwidth_refuses_a_wrong_step_cycle():
    with pytest.raises(FitError):
        ref_per_bw(loop_errors(0.18, 1.0, 10.0), 22, 10.0)


def test_bandwidth_refuses_a_short_response():
    with pytest.raises(FitError):
        ref_per_bw(loop_errors(0.18, 1.0, 10.0)[:50], 20, 10.0)


def test_bandwidth_refuses_an_unsettled_response():
    with pytest.raises(FitError):
        ref_per_bw(loop_errors(0.02, 1.0, 10.0, cycles=120), 20, 10.0)


def nonlinear_errors(alpha, step, shift, detector, lock=0.0, cycles=300, at=20):
    """Detector errors of a loop whose injection moves the next edge by shift(e) and whose pump acts on
    detector(e), locked at e = lock, around a reference phase step at cycle at."""
    errors = np.zeros(cycles)
    frequency, previous = 0.0, lock
    for k in range(cycles):
        errors[k] = previous + shift(previous) - shift(lock) + frequency + (step if k == at else 0.0)
        frequency -= alpha * (detector(errors[k]) - detector(lock))
        previous = errors[k]
    return errors


def linear_table(beta):
    skews = np.linspace(-400.0, 400.0, 81)
    return skews, -beta * skews


def test_bandwidth_table_reads_as_its_scalar():
    errors = loop_errors(0.18, 0.25, 10.0)
    assert ref_per_bw(errors, 20, 10.0, table=linear_table(0.25)) == pytest.approx(9.3, abs=0.2)


def test_bandwidth_pair_cancels_the_detector_curvature():
    # a pump gain that rises 30% over 10 ps garbles one step, while the mean of both signs reads the
    # linear loop of alpha = 0.18 at Tref / 31.6
    def curved(e):
        return e + 0.03 * e * e
    same = lambda e: -e                                            # noqa: E731
    rise = nonlinear_errors(0.18, 10.0, same, curved)
    fall = nonlinear_errors(0.18, -10.0, same, curved)
    with pytest.raises(FitError):
        ref_per_bw(rise, 20, 10.0)
    assert ref_per_bw(rise, 20, 10.0, table=linear_table(1.0), mirror=fall) == pytest.approx(31.6, abs=0.5)
    small = nonlinear_errors(0.18, 2.0, same, curved)
    assert ref_per_bw(small, 20, 2.0, mirror=nonlinear_errors(0.18, -2.0, same, curved)) == pytest.approx(31.6, abs=0.2)


def test_bandwidth_pair_of_an_asymmetric_injection_reads_alike_at_both_step_sizes():
    def shift(e):
        return -np.where(e > 0, 0.94, 0.84) * e
    skews = np.linspace(-400.0, 400.0, 801)
    table = (skews, shift(skews))
    ratios = []
    for step in (2.0, 10.0):
        rise = nonlinear_errors(0.18, step, shift, lambda e: e, lock=-1.0)
        fall = nonlinear_errors(0.18, -step, shift, lambda e: e, lock=-1.0)
        ratios.append(ref_per_bw(rise, 20, step, table=table, mirror=fall))
    assert ratios[0] == pytest.approx(ratios[1], abs=0.5)
    assert 20 < ratios[0] < 30


def bumped(e):
    """Net pump time of a detector whose gain rises from 2.6 to 3.9 over 5 ps above the lock at 0."""
    return 2.6 * e + 1.3 * 2.5 * (1 + np.tanh((e - 5.0) / 2.5))


def test_bandwidth_of_a_coarse_detector_table_fails_and_a_fine_one_reads():
    # Sampled every 10 ps with a knot 0.5 ps below the lock, the detector's chord gain jumps by a
    # quarter there, so a 2 ps step of one sign reads the other slope. Every 2 ps it reads the
    # loop at the gain of the lock within 10%.
    same = lambda e: -e                                            # noqa: E731
    lock = 0.5
    small = []
    for spacing, coarse in ((10.0, True), (2.0, False)):
        knots = np.arange(-40.0, 41.0, spacing) - 0.5 + lock
        table = lambda e: np.interp(e, knots, bumped(knots))       # noqa: E731
        rise = nonlinear_errors(0.07, 2.0, same, table, lock=lock)
        fall = nonlinear_errors(0.07, -2.0, same, table, lock=lock)
        if coarse:
            with pytest.raises(FitError):
                ref_per_bw(rise, 20, 2.0, table=linear_table(1.0), mirror=fall)
        else:
            small.append(ref_per_bw(rise, 20, 2.0, table=linear_table(1.0), mirror=fall))
    gain = (bumped(lock + 1e-3) - bumped(lock - 1e-3)) / 2e-3
    assert small[0] == pytest.approx(ref_per_bw(loop_errors(0.07 * gain, 1.0, 2.0), 20, 2.0), rel=0.1)


def test_span_skews_known_answer():
    assert span_skews(-3e-12, 4e-12, 2e-12) == pytest.approx(np.array([-7, -5, -3, -1, 1]) * 1e-12)
    for garbled in ((0.0, 1e-12, 2e-12), (np.nan, 4e-12, 2e-12), (0.0, 4e-12, 0.0)):
        with pytest.raises(FitError):
            span_skews(*garbled)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0]])
def test_outside_span_keeps_the_coarse_skews_beyond_the_fine_run(order):
    coarse = np.array([-20.0, -11.5, -10.5, 9.5, 11.5])[order] * 1e-12
    fine = np.array([-10.0, -8.0, 10.0])[order[:3] if order[0] == 0 else [2, 1, 0]] * 1e-12
    kept = outside_span(coarse, fine, 1e-12)
    assert sorted(np.round(coarse[kept] * 1e12, 1)) == [-20.0, -11.5, 11.5]
    with pytest.raises(FitError):
        outside_span(coarse, fine[:1], 1e-12)
    with pytest.raises(FitError):
        outside_span(coarse, fine, -1e-12)
    with pytest.raises(FitError):
        outside_span(coarse, np.array([np.nan, 0.0]), 1e-12)


def test_cubic_through_known_answer():
    skews = np.arange(-16.0, 17.0, 2.0) * 1e-12
    cubic = 2.7 * skews + 4e9 * skews ** 2 - 3e20 * skews ** 3
    assert cubic_through(skews, cubic) == pytest.approx(cubic, abs=1e-16)
    noise = np.where(np.arange(skews.size) % 2, 0.4e-12, -0.4e-12)
    fitted = cubic_through(skews, cubic + noise)
    assert np.max(np.abs(fitted - cubic)) < 0.15e-12
    slopes = np.diff(fitted) / np.diff(skews)
    assert slopes == pytest.approx(np.diff(cubic) / np.diff(skews), abs=0.05)


def test_cubic_through_refuses_garbled_input():
    skews = np.arange(-16.0, 17.0, 2.0) * 1e-12
    for garbled in ((skews[:5], skews[:5]), (skews, skews[:-1]), (np.zeros(8), np.arange(8.0)),
                    (skews, np.where(skews > 0, np.nan, skews))):
        with pytest.raises(FitError):
            cubic_through(*garbled)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_pump_table_known_answer(order):
    skews = np.array([-20.0, -8.0, 2.0, 12.0])[order] * 1e-12
    table = pump_table(skews, 20e-6 * 2.5 * (skews + 5e-12), 20e-6)
    assert table["net_skew"] == pytest.approx(np.array([-15.0, -3.0, 7.0, 17.0]) * 1e-12, abs=1e-16)
    assert table["net"] == pytest.approx(np.array([-37.5, -7.5, 17.5, 42.5]) * 1e-12, abs=1e-16)


def test_pump_table_refuses_garbled_input():
    skews = np.array([-20.0, -8.0, 2.0, 12.0]) * 1e-12
    charges = 20e-6 * 2.5 * (skews + 5e-12)
    for garbled in ((skews, -charges, 20e-6), (skews, charges[:-1], 20e-6), (skews, charges, 0.0),
                    (np.array([-20.0, 2.0, 2.0, 12.0]) * 1e-12, charges, 20e-6),
                    (skews, np.where(skews > 0, np.nan, charges), 20e-6)):
        with pytest.raises(FitError):
            pump_table(*garbled)


def test_bandwidth_refuses_a_mirror_of_the_same_sign():
    errors = loop_errors(0.18, 1.0, 10.0)
    with pytest.raises(FitError):
        ref_per_bw(errors, 20, 10.0, mirror=errors)


def test_bandwidth_refuses_a_swapped_or_garbled_table():
    errors = loop_errors(0.18, 1.0, 10.0)
    skews, shifts = linear_table(1.0)
    with pytest.raises(FitError):
        ref_per_bw(errors, 20, 10.0, table=(skews, -shifts))
    with pytest.raises(FitError):
        ref_per_bw(errors, 20, 10.0, table=(skews[::-1], shifts))
    with pytest.raises(FitError):
        ref_per_bw(errors, 20, 10.0, table=(skews, shifts[:-1]))


def test_bandwidth_refuses_garbled_errors():
    errors = loop_errors(0.18, 1.0, 10.0)
    errors[40] = np.nan
    with pytest.raises(FitError):
        ref_per_bw(errors, 20, 10.0)
    errors = loop_errors(0.18, 1.0, 10.0)
    errors[25:] = 0.0
    with pytest.raises(FitError):
        ref_per_bw(errors, 20, 10.0)


# ------------------------------------------------------------------------------
# Bias pole
# ------------------------------------------------------------------------------
def ring_rises(tau, t_step=10e-9, f0=600e6, df=6e6, stop=90e-9, start=0.0):
    """Rising edges of a ring that steps by df at t_step and settles from the start by start times df."""
    time = np.arange(0, stop, 1e-12)
    freq = f0 + df * (1 - np.exp(-np.clip(time - t_step, 0, None) / tau)) + start * df * np.exp(-time / tau)
    phase = np.cumsum(freq) * 1e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


@pytest.mark.parametrize("tau", [3e-9, 6e-9, 12e-9])
def test_pole_fit_known_answer(tau):
    assert pole_fit(ring_rises(tau), 10e-9) == pytest.approx(tau, rel=0.05)


@pytest.mark.parametrize("start", [-2.0, 1.5])
def test_pole_fit_sees_through_the_start_up_decay(start):
    # still settling from its start at the step, either way, as the ring's bias lines do
    rises = ring_rises(13e-9, start=start)
    assert pole_fit(rises, 10e-9) == pytest.approx(13e-9, rel=0.05)


def test_pole_fit_refuses_a_flat_ring():
    with pytest.raises(FitError):
        pole_fit(ring_rises(5e-9, df=0.0), 10e-9)


def test_pole_fit_refuses_too_few_periods():
    with pytest.raises(FitError):
        pole_fit(ring_rises(5e-9)[:10], 10e-9)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_settling_time_takes_the_slower_wave_in_both_orders():
    time = np.linspace(0, 1e-6, 1001)
    fast = 1 - np.exp(-time / 20e-9)
    slow = 1 - np.exp(-time / 60e-9)
    expected = 60e-9 * np.log(100)
    assert settling_time(time, [fast, slow], [0.01, 0.01], 0.0, [1.0, 1.0]) == pytest.approx(expected, rel=0.01)
    assert settling_time(time, [slow, fast], [0.01, 0.01], 0.0, [1.0, 1.0]) == pytest.approx(expected, rel=0.01)


def test_settling_time_refuses_an_unsettled_wave():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(FitError):
        settling_time(time, [time * 1e6], [0.01], 0.0, [2.0])


# ------------------------------------------------------------------------------
# Detector and injection
# ------------------------------------------------------------------------------
EDGE = 20e-12


def steps(time, rises, falls, level=1.8):
    """A wave that rises and falls with 20 ps edges at the given times."""
    corners_t, corners_v = [0.0], [0.0]
    for when, value in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        corners_t += [when - EDGE / 2, when + EDGE / 2]
        corners_v += [level * (1 - value), level * value]
    return np.interp(time, corners_t, corners_v)


def detector_waves(skews, d=150e-12, t_rst=300e-12, blind=500e-12, gate=40e-12, window=140e-12, spacing=6e-9):
    time = np.arange(0, spacing * (len(skews) + 1), 2e-12)
    starts = 1e-9 + spacing * np.arange(len(skews))
    refb = starts + 2e-9
    fb = refb + np.array(skews)
    later = np.maximum(refb, fb)
    release = later + gate + blind
    wave = {"time": time, "v(refb)": steps(time, refb, refb + 2e-9), "v(fb)": steps(time, fb, fb + 2e-9)}
    wave["v(xdetector.a)"] = steps(time, refb + gate, refb + 2e-9)
    wave["v(xdetector.b)"] = steps(time, fb + gate, fb + 2e-9)
    wave["v(xdetector.up)"] = steps(time, refb + gate, later + t_rst)
    wave["v(xdetector.dn)"] = steps(time, fb + gate, later + t_rst)
    wave["v(xdetector.upd)"] = steps(time, refb + gate + d, later + t_rst + d)
    wave["v(xdetector.dnd)"] = steps(time, fb + gate + d, later + t_rst + d)
    wave["v(xdetector.rstn)"] = 1.8 - steps(time, later + t_rst - 50e-12, release)
    flags = np.concatenate([[False], np.abs(skews) > window])
    captured = refb + 1e-9
    wave["v(wide)"] = steps(time, captured[flags[1:] & ~flags[:-1]], captured[~flags[1:] & flags[:-1]])
    return wave, starts, spacing


def test_detector_figures_known_answer():
    skews = np.array([60, -60, 100, 130, 160, 190]) * 1e-12
    wave, starts, spacing = detector_waves(skews)
    figures = detector_figures(wave, starts, spacing, skews, 0.9)
    assert figures["d"] == pytest.approx(150e-12, abs=2e-12)
    assert figures["t_rst"] == pytest.approx(300e-12, abs=2e-12)
    assert figures["blind"] == pytest.approx(500e-12, abs=2e-12)
    assert figures["window"] == pytest.approx(145e-12, abs=1e-12)


def test_detector_figures_refuse_a_missing_edge():
    skews = np.array([60, -60, 100]) * 1e-12
    wave, starts, spacing = detector_waves(skews)
    wave["v(xdetector.upd)"] = np.zeros_like(wave["time"])
    with pytest.raises(FitError):
        detector_figures(wave, starts, spacing, skews, 0.9)


def test_detector_figures_refuse_a_wrong_skew():
    skews = np.array([60, -60, 100]) * 1e-12
    wave, starts, spacing = detector_waves(skews)
    with pytest.raises(FitError):
        detector_figures(wave, starts, spacing, -skews, 0.9)


def fixture_columns(beta, lock, arbiter, order):
    skews = np.array([0, -20, 20, -10, 10])[order] * 1e-12
    charges = 3e-9 * (skews - lock)
    delay_own = np.full(skews.size, 250e-12)
    error = 8e-12 - beta * skews                       # injected edge against the ring's own edge
    delay_ref = error + delay_own[0] + skews
    return skews, charges, delay_ref, delay_own, skews > arbiter


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0]])
def test_injection_figures_known_answer(order):
    figures = injection_figures(*fixture_columns(0.9, 4e-12, -5e-12, order))
    assert figures["beta"] == pytest.approx(0.9, abs=1e-6)
    assert figures["lock"] == pytest.approx(4e-12, abs=1e-15)
    assert figures["offset"] == pytest.approx(-(8e-12 - 0.9 * 4e-12), abs=1e-15)
    assert figures["arbiter"] == pytest.approx(-5e-12, abs=1e-15)


def test_injection_figures_weak_share_and_no_flip():
    figures = injection_figures(*fixture_columns(0.25, 0.0, 30e-12, [0, 1, 2, 3, 4]))
    assert figures["beta"] == pytest.approx(0.25, abs=1e-6)
    assert figures["arbiter"] is None


def test_injection_figures_refuse_falling_charge():
    skews, charges, delay_ref, delay_own, early = fixture_columns(0.9, 0.0, 0.0, [0, 1, 2, 3, 4])
    with pytest.raises(FitError):
        injection_figures(skews, -charges, delay_ref, delay_own, early)


def far_columns(order):
    """Fixture columns with a guard that holds early references: the injected edge moves by 0.3 of an
    early skew and by all of a late one, and the pump nets 2e inside 100 ps, |e| + 300 ps beyond."""
    skews = np.array([0, -20, 20, 360, 120, -60, -200])[order] * 1e-12
    lock = 4e-12
    error = np.where(skews > 0, -0.3 * skews, -skews) - 6e-12
    delay_ref = error + 250e-12 + skews
    excess = skews - lock
    net = np.where(abs(excess) < 100e-12, 2 * excess, np.sign(excess) * (abs(excess) + 100e-12))
    return skews, 20e-6 * net, delay_ref, 250e-12


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5, 6], [6, 5, 4, 3, 2, 1, 0]])
def test_injection_tables_known_answer(order):
    tables = injection_tables(*far_columns(order), 20e-6)
    assert tables["skew"] == pytest.approx(np.array([-200, -60, -20, 0, 20, 120, 360]) * 1e-12)
    assert tables["shift"] == pytest.approx(np.array([194, 54, 14, -6, -12, -42, -114]) * 1e-12, abs=1e-15)
    assert tables["net_skew"] == pytest.approx(tables["skew"] - 4e-12, abs=1e-15)
    assert tables["net"][-1] == pytest.approx(456e-12) and tables["net"][0] == pytest.approx(-304e-12)
    assert tables["lock"] == pytest.approx(4e-12, abs=1e-15)


@pytest.mark.parametrize("lock", [-21e-12, 13e-12])
def test_injection_tables_lock_is_the_detector_zero_not_the_mux_offset(lock):
    # the injected edge jumps by 6 ps less 0.3 of the skew at lock, which must not move the lock
    skews, _, delay_ref, delay_own = far_columns([0, 1, 2, 3, 4, 5, 6])
    excess = skews - lock
    tables = injection_tables(skews, 20e-6 * 2.4 * excess, delay_ref, delay_own, 20e-6)
    assert tables["lock"] == pytest.approx(lock, abs=1e-15)
    assert tables["net_skew"] == pytest.approx(np.sort(skews) - lock, abs=1e-15)


def test_injection_tables_refuse_a_swapped_edge():
    skews, charges, delay_ref, delay_own = far_columns([0, 1, 2, 3, 4, 5, 6])
    with pytest.raises(FitError):
        injection_tables(skews, charges, delay_ref - 2 * skews, delay_own, 20e-6)
    with pytest.raises(FitError):
        injection_tables(skews, -charges, delay_ref, delay_own, 20e-6)


def test_injection_tables_carry_an_over_injection_near_lock():
    # the model bench's 640 MHz table at ss: shares of 1.08 to 1.31 between comparisons 10 ps apart
    skews = np.array([-423.4, -312.1, -201.4, -117.6, -57.6, -19.3, -9.6, 1.2, 10.6, 20.6, 58.9, 121.1, 242.1]) * 1e-12
    shift = np.array([426.13, 313.21, 199.63, 111.96, 47.61, 4.59, -6.94, -18.49, -30.78, -42.86, -91.29, -166.39,
                      -232.72]) * 1e-12
    own = 197e-12
    charges = 20e-6 * 2 * (skews - 3e-12)
    tables = injection_tables(skews, charges, shift + own + skews, own, 20e-6, checked_to=78e-12)
    assert tables["shift"] == pytest.approx(shift)
    # the same table with the edge swapped near lock, or moving 1.6 times the skew there, fails
    with pytest.raises(FitError):
        injection_tables(skews, charges, own + skews + np.where(abs(skews) < 30e-12, shift - 2 * skews, shift), own,
                         20e-6, checked_to=78e-12)
    with pytest.raises(FitError):
        injection_tables(skews, charges, own + skews + np.where(abs(skews) < 30e-12, 1.6 * shift, shift), own,
                         20e-6, checked_to=78e-12)


def test_injection_tables_refuse_garbled_columns():
    skews, charges, delay_ref, delay_own = far_columns([0, 1, 2, 3, 4, 5, 6])
    with pytest.raises(FitError):
        injection_tables(skews, charges[:-1], delay_ref, delay_own, 20e-6)
    with pytest.raises(FitError):
        injection_tables(skews, np.where(skews > 0, np.nan, charges), delay_ref, delay_own, 20e-6)
    with pytest.raises(FitError):
        injection_tables(np.abs(skews), charges, delay_ref, delay_own, 20e-6)
    with pytest.raises(FitError):
        injection_tables(skews, charges, delay_ref, delay_own, 0.0)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
VOLTS = np.array([0.7, 0.8, 0.9, 1.0, 1.1])
BANDS = np.array([[600, 700, 780, 840, 890],
                  [500, 590, 660, 720, 770],
                  [410, 500, 560, 620, 660]]) * 1e6


def test_operating_point_picks_the_slowest_band_with_margin():
    band, vctl = operating_point(BANDS, VOLTS, 640e6, 0.05)
    assert band == 1
    assert vctl == pytest.approx(0.8 + 0.1 * 50 / 70, abs=1e-9)
    assert operating_point(BANDS, VOLTS, 640e6, 0.02)[0] == 2


def test_operating_point_refuses_an_unreachable_target():
    with pytest.raises(FitError):
        operating_point(BANDS, VOLTS, 880e6, 0.05)


def test_drift_in_both_orders():
    cold = BANDS
    hot = BANDS * np.array([1.1, 1.0, 1.0, 1.0, 1.0])
    assert drift_pct(np.stack([cold, hot])) == pytest.approx(10.0)
    assert drift_pct(np.stack([hot, cold])) == pytest.approx(10.0)
    assert drift_pct(np.stack([cold, cold * 0.8, cold])) == pytest.approx(25.0)


def test_drift_refuses_garbled_tables():
    with pytest.raises(FitError):
        drift_pct(BANDS)
    with pytest.raises(FitError):
        drift_pct(np.stack([BANDS, BANDS * np.nan]))


def test_band_holds_at_every_temperature():
    band = np.stack([BANDS[1], BANDS[1] * 0.95, BANDS[1] * 1.1])
    assert band_holds(band, VOLTS, 640e6)
    assert not band_holds(band, VOLTS, 740e6)          # 770 MHz at the preset falls to 731 MHz
    assert not band_holds(band, VOLTS, 540e6)          # 500 MHz at 0.7 V rises to 550 MHz
