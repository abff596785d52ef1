# ==============================================================================
# test_measure.py  --  known-answer tests of the waveform measurements
# ==============================================================================
import numpy as np
import pytest

from measure import (MeasureError, agreement_pct, compared_errors, crossings, cycle_edges, duty_pct,
                     edges_per_ref, frequency, lock_error_ps, output_delay, power_mw, spur_dbc, step_response)

F_OUT  = 640e6
T_OUT  = 1 / F_OUT
F_REF  = F_OUT / 8
T_REF  = 1 / F_REF
EDGE   = 100e-12
VDD    = 1.8


def clock(period, duty, cycles, delay=0.2e-9, step=2e-12):
    """Trapezoid clock from 0 to VDD with 100 ps edges, rising first at delay + EDGE/2."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(cycles):
        begin = delay + k * period
        high = duty * period
        corners_t += [begin, begin + EDGE, begin + high, begin + high + EDGE]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0, delay + cycles * period, step)
    return time, np.interp(time, corners_t, corners_v)


def sawtooth_edges(t_spe, cycles=24):
    """Output edges whose phase drifts by t_spe over every reference cycle and is reset by injection."""
    k = np.arange(8 * cycles)
    return 1e-9 + k * T_OUT + t_spe * (k % 8) / 8


# ------------------------------------------------------------------------------
# Edges and clock figures
# ------------------------------------------------------------------------------
def test_crossings_rising_and_falling():
    time, value = clock(T_OUT, 0.5, 4)
    rises = crossings(time, value, VDD / 2)
    falls = crossings(time, value, VDD / 2, rising=False)
    assert rises == pytest.approx(0.2e-9 + EDGE / 2 + T_OUT * np.arange(4), abs=1e-15)
    assert falls == pytest.approx(0.2e-9 + EDGE / 2 + T_OUT * (np.arange(4) + 0.5), abs=1e-15)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 1, 2], [0, 1, 0, 1]),
    ([0, 1, np.nan, 3], [0, 1, 0, 1]),
    ([0, 1, 2, 3], [0, np.inf, 0, 1]),
])
def test_crossings_garbled(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5)


def test_frequency_known_clock():
    time, value = clock(T_OUT, 0.5, 20)
    assert frequency(time, value, VDD / 2) == pytest.approx(F_OUT, rel=1e-6)
    assert frequency(time, value, VDD / 2, start=5e-9) == pytest.approx(F_OUT, rel=1e-6)

    time, value = clock(2 * T_OUT, 0.5, 20)
    assert frequency(time, value, VDD / 2) == pytest.approx(F_OUT / 2, rel=1e-6)


def test_frequency_start_skips_slow_start():
    fast_time, fast_value = clock(T_OUT, 0.5, 20)
    slow_time, slow_value = clock(3 * T_OUT, 0.5, 4)
    time = np.concatenate((slow_time, slow_time[-1] + 2e-12 + fast_time))
    value = np.concatenate((slow_value, fast_value))
    with pytest.raises(MeasureError):
        frequency(time, value, VDD / 2)
    assert frequency(time, value, VDD / 2, start=slow_time[-1]) == pytest.approx(F_OUT, rel=1e-6)


def test_frequency_too_few_edges():
    time, value = clock(T_OUT, 0.5, 3)
    with pytest.raises(MeasureError):
        frequency(time, value, VDD / 2, start=time[-1] - 0.5 * T_OUT)
    with pytest.raises(MeasureError):
        frequency(time, np.zeros_like(time), VDD / 2)


@pytest.mark.parametrize("duty", [0.4, 0.55])
def test_duty_known_clock(duty):
    time, value = clock(T_OUT, duty, 12)
    assert duty_pct(time, value, VDD / 2) == pytest.approx(100 * duty, abs=0.01)
    assert duty_pct(time, value, VDD / 2, start=3e-9) == pytest.approx(100 * duty, abs=0.01)


def test_duty_inverted_clock():
    time, value = clock(T_OUT, 0.4, 12)
    assert duty_pct(time, VDD - value, VDD / 2) == pytest.approx(60, abs=0.01)


def test_duty_glitch_and_short_run():
    time, value = clock(T_OUT, 0.5, 12)
    glitch = value.copy()
    middle = np.argmin(np.abs(time - (0.2e-9 + 5.25 * T_OUT)))
    glitch[middle - 3:middle + 3] = 0
    with pytest.raises(MeasureError):
        duty_pct(time, glitch, VDD / 2)
    with pytest.raises(MeasureError):
        duty_pct(time, value, VDD / 2, start=time[-1] - 0.5 * T_OUT)


# ------------------------------------------------------------------------------
# Comparison errors
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [30e-12, -45e-12])
def test_compared_errors_sign(offset):
    fb = 1e-9 + T_OUT * np.arange(80)
    ref = fb[8::8] - offset
    assert compared_errors(ref, fb) == pytest.approx(np.full(ref.size, offset), abs=1e-16)


def test_compared_errors_quarter_cycle():
    fb = 1e-9 + T_OUT * np.arange(40)
    ref = fb[[8, 16, 24]] + np.array([0.25, -0.25, 0.1]) * T_OUT
    assert compared_errors(ref, fb) == pytest.approx(-np.array([0.25, -0.25, 0.1]) * T_OUT, abs=1e-16)


def test_compared_errors_far_edge():
    fb = 1e-9 + T_OUT * np.arange(40)
    with pytest.raises(MeasureError):
        compared_errors([fb[-1] + 0.6 * T_OUT], fb)
    with pytest.raises(MeasureError):
        compared_errors([fb[0] - 0.6 * T_OUT], fb)


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9, 2e-9]),
    ([1e-9], [1e-9]),
    ([1e-9], [2e-9, 1e-9, 3e-9]),
    ([np.nan], [1e-9, 2e-9]),
])
def test_compared_errors_garbled(ref, fb):
    with pytest.raises(MeasureError):
        compared_errors(ref, fb)


def test_lock_error_takes_last_window():
    errors = np.full(40, 2e-12)
    errors[:24] = 300e-12
    assert lock_error_ps(errors) == pytest.approx(2)


@pytest.mark.parametrize("where", [24, 39])
def test_lock_error_worst_first_and_last(where):
    errors = np.full(40, 3e-12)
    errors[where] = -17e-12
    assert lock_error_ps(errors) == pytest.approx(17)


def test_lock_error_garbled():
    with pytest.raises(MeasureError):
        lock_error_ps(np.full(10, 1e-12))
    with pytest.raises(MeasureError):
        lock_error_ps([1e-12] * 15 + [np.nan])
    with pytest.raises(MeasureError):
        lock_error_ps(np.full(20, 1e-12), last=0)


# ------------------------------------------------------------------------------
# Edge count
# ------------------------------------------------------------------------------
def test_edges_per_ref_known_counts():
    ref = T_REF * np.arange(21)
    out = (0.3 + np.arange(160)) * T_OUT
    out = np.delete(out, 150)
    out = np.sort(np.append(out, [ref[16], ref[17] + 0.8 * T_OUT]))
    counts = edges_per_ref(ref, out)
    expected = [8] * 16
    expected[12:15] = [9, 9, 7]
    assert counts == expected


def test_edges_per_ref_window_is_last():
    ref = T_REF * np.arange(30)
    out = (0.5 + np.arange(8 * 30)) * T_OUT
    out = out[out > 10 * T_REF]
    assert edges_per_ref(ref, out, last=4) == [8, 8, 8, 8]
    assert edges_per_ref(ref, out, last=20)[0] == 0


def test_edges_per_ref_garbled():
    with pytest.raises(MeasureError):
        edges_per_ref(T_REF * np.arange(10), np.arange(100) * T_OUT)
    with pytest.raises(MeasureError):
        edges_per_ref(T_REF * np.arange(20), [])
    with pytest.raises(MeasureError):
        edges_per_ref(T_REF * np.arange(20)[::-1], np.arange(100) * T_OUT)


def stepped_clock(delay, cycles=20, step_cycle=10, step=T_OUT / 4):
    """Reference edges stepped early at step_cycle, and the 8 output edges that follow each at delay."""
    k = np.arange(-1, cycles + 1)
    ref = T_REF * k - np.where(k >= step_cycle, step, 0.0)
    out = (ref[:-1, None] + delay + T_OUT * np.arange(8)).ravel()
    return ref[1:], out


@pytest.mark.parametrize("delay", [0.1 * T_OUT, 0.5 * T_OUT, 0.9 * T_OUT, 2.9 * T_OUT])
def test_output_delay_known(delay):
    ref, out = stepped_clock(delay)
    assert output_delay(ref[2:9], out, T_OUT) == pytest.approx(delay % T_OUT, abs=1e-15)


def test_output_delay_across_whole_period():
    ref, out = stepped_clock(0.0)
    out = out + np.where(np.arange(out.size) % 16 < 8, 0.02, -0.02) * T_OUT
    delay = output_delay(ref[2:9], out, T_OUT)
    assert min(delay, T_OUT - delay) == pytest.approx(0, abs=0.021 * T_OUT)


def test_output_delay_garbled():
    ref, out = stepped_clock(0.3 * T_OUT)
    wandering = out + (np.arange(out.size) // 8 % 2) * 0.5 * T_OUT
    with pytest.raises(MeasureError):
        output_delay(ref[2:9], np.sort(wandering), T_OUT)
    with pytest.raises(MeasureError):
        output_delay(ref[2:9], out[:10], T_OUT)
    with pytest.raises(MeasureError):
        output_delay([], out, T_OUT)
    with pytest.raises(MeasureError):
        output_delay(ref[2:9], out[::-1], T_OUT)
    with pytest.raises(MeasureError):
        output_delay(ref[2:9], out, -T_OUT)


@pytest.mark.parametrize("delay", [0.1 * T_OUT, 0.8 * T_OUT, 0.9 * T_OUT, 1.6 * T_OUT])
def test_cycle_edges_through_early_step(delay):
    ref, out = stepped_clock(delay)
    assert cycle_edges(ref, out, output_delay(ref[2:9], out, T_OUT), T_OUT) == [8] * 20


@pytest.mark.parametrize("lost, extra", [(10, 14), (14, 10)])
def test_cycle_edges_lost_and_extra(lost, extra):
    ref, out = stepped_clock(0.85 * T_OUT)
    out = np.delete(out, 8 * (lost + 1) + 7)
    out = np.sort(np.append(out, ref[extra] + 0.85 * T_OUT + 3.5 * T_OUT))
    counts = cycle_edges(ref, out, output_delay(ref[2:9], out, T_OUT), T_OUT)
    expected = [8] * 20
    expected[lost], expected[extra] = 7, 9
    assert counts == expected


def test_cycle_edges_half_rate():
    ref, out = stepped_clock(0.4 * T_OUT)
    assert cycle_edges(ref, out[::2], output_delay(ref[2:9], out[::2], T_OUT), T_OUT) == [4] * 20


def test_cycle_edges_garbled():
    ref, out = stepped_clock(0.3 * T_OUT)
    with pytest.raises(MeasureError):
        cycle_edges(ref[:1], out, 0.3 * T_OUT, T_OUT)
    with pytest.raises(MeasureError):
        cycle_edges(ref, [], 0.3 * T_OUT, T_OUT)
    with pytest.raises(MeasureError):
        cycle_edges(ref, out, np.nan, T_OUT)
    with pytest.raises(MeasureError):
        cycle_edges(ref, out, 0.3 * T_OUT, 0)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("t_spe", [20e-12, 10e-12, -20e-12])
def test_spur_sawtooth(t_spe):
    expected = 20 * np.log10(F_OUT * abs(t_spe))
    assert spur_dbc(sawtooth_edges(t_spe), F_REF) == pytest.approx(expected, abs=0.5)


def test_spur_twenty_ps_at_640():
    assert spur_dbc(sawtooth_edges(20e-12), F_REF) == pytest.approx(-37.9, abs=0.5)


def test_spur_uses_last_cycles():
    edges = sawtooth_edges(20e-12, cycles=40)
    k = np.arange(edges.size)
    calm = 1e-9 + k * T_OUT + 1e-12 * (k % 8) / 8
    calm[:-16 * 8] = edges[:-16 * 8]
    assert spur_dbc(calm, F_REF) == pytest.approx(20 * np.log10(F_OUT * 1e-12), abs=0.5)


@pytest.mark.parametrize("strong", [1, 3])
def test_spur_picks_worst_harmonic(strong):
    k = np.arange(8 * 16)
    weak = 4 - strong
    phase = 5e-12 * np.cos(2 * np.pi * strong * k / 8) + 1e-12 * np.cos(2 * np.pi * weak * k / 8 + 0.4)
    expected = 20 * np.log10(2 * np.pi * F_OUT * 5e-12 / 2)
    assert spur_dbc(2e-9 + k * T_OUT + phase, F_REF) == pytest.approx(expected, abs=0.05)


def test_spur_half_output_rate():
    k = np.arange(8 * 16)
    phase = 3e-12 * (-1.0) ** k
    expected = 20 * np.log10(2 * np.pi * F_OUT * 3e-12 / 2)
    assert spur_dbc(2e-9 + k * T_OUT + phase, F_REF) == pytest.approx(expected, abs=0.05)


def test_spur_garbled():
    edges = sawtooth_edges(20e-12)
    with pytest.raises(MeasureError):
        spur_dbc(edges[:100], F_REF)
    with pytest.raises(MeasureError):
        spur_dbc(edges, 2 * F_REF)
    with pytest.raises(MeasureError):
        spur_dbc(np.where(np.arange(edges.size) == 150, np.nan, edges), F_REF)
    with pytest.raises(MeasureError):
        spur_dbc(edges, F_REF, harmonics=5)
    with pytest.raises(MeasureError):
        spur_dbc(edges, -F_REF)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    assert power_mw(time, np.full(time.size, 2e-3), VDD, 10e-9, 90e-9) == pytest.approx(3.6, rel=1e-9)


def test_power_window_only():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 10e-3, 1e-3)
    assert power_mw(time, current, VDD, 60e-9, 100e-9) == pytest.approx(1.8, rel=1e-9)
    assert power_mw(time, current, VDD, 0, 40e-9) == pytest.approx(18, rel=1e-9)


def test_power_window_between_samples():
    time = np.array([0, 10e-9, 20e-9])
    current = np.array([0, 2e-3, 2e-3])
    # 5 to 10 ns averages 1.5 mA, 10 to 15 ns holds 2 mA
    assert power_mw(time, current, VDD, 5e-9, 15e-9) == pytest.approx(VDD * 1.75, rel=1e-9)


def test_power_garbled():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, 2e-3)
    with pytest.raises(MeasureError):
        power_mw(time, -current, VDD, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        power_mw(time, current, VDD, 50e-9, 120e-9)
    with pytest.raises(MeasureError):
        power_mw(time, current, VDD, 60e-9, 50e-9)
    with pytest.raises(MeasureError):
        power_mw(time, current[:-1], VDD, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        power_mw(time, current, np.nan, 10e-9, 90e-9)


# ------------------------------------------------------------------------------
# Step response and agreement
# ------------------------------------------------------------------------------
def loop_errors(alpha, step=-390e-12, residual=2e-12, cycles=104, step_cycle=56):
    """Comparison errors of a first-order loop with a phase step absorbed in the step cycle."""
    errors = np.full(cycles, residual)
    errors[step_cycle] = residual + step
    k = np.arange(1, cycles - step_cycle)
    errors[step_cycle + 1:] = residual + alpha * step * (1 - alpha) ** (k - 1)
    return errors


def test_step_response_window_and_baseline():
    errors = loop_errors(0.2)
    response = step_response(errors, 56)
    k = np.arange(1, 33)
    assert response.size == 32
    assert response == pytest.approx(0.2 * -390e-12 * 0.8 ** (k - 1), abs=1e-18)


def test_step_response_baseline_is_before_step():
    errors = loop_errors(0.2)
    errors[:48] = 50e-12
    errors[48:56] = np.linspace(1e-12, 8e-12, 8)
    response = step_response(errors, 56)
    assert response[0] == pytest.approx(0.2 * -390e-12 + 2e-12 - 4.5e-12, abs=1e-18)


def test_step_response_short_run():
    with pytest.raises(MeasureError):
        step_response(loop_errors(0.2, cycles=80), 56)
    with pytest.raises(MeasureError):
        step_response(loop_errors(0.2), 4)
    with pytest.raises(MeasureError):
        step_response(loop_errors(0.2), 56.5)


def test_agreement_known_share():
    transistors = step_response(loop_errors(0.2), 56)
    assert agreement_pct(0.9 * transistors, transistors) == pytest.approx(10, abs=1e-9)
    assert agreement_pct(transistors, transistors) == 0


@pytest.mark.parametrize("model_alpha, transistor_alpha", [(0.12, 0.156), (0.156, 0.12), (0.2, 0.26), (0.26, 0.2)])
def test_agreement_catches_alpha_off_by_30_pct(model_alpha, transistor_alpha):
    model = step_response(loop_errors(model_alpha), 56)
    transistors = step_response(loop_errors(transistor_alpha), 56)
    assert agreement_pct(model, transistors) > 20


def test_agreement_swapped_sign():
    transistors = step_response(loop_errors(0.2), 56)
    assert agreement_pct(-transistors, transistors) == pytest.approx(200, abs=1e-9)


def test_agreement_garbled():
    transistors = step_response(loop_errors(0.2), 56)
    with pytest.raises(MeasureError):
        agreement_pct(transistors[:-1], transistors)
    with pytest.raises(MeasureError):
        agreement_pct(transistors, np.zeros(32))
    with pytest.raises(MeasureError):
        agreement_pct(np.full(32, np.nan), transistors)
