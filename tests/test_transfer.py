# ==============================================================================
# test_transfer.py  --  known-answer tests of the detector transfer figures
# ==============================================================================
import numpy as np
import pytest

from transfer import (TransferError, blind_zone, charge_line, crossing, dead_zone, edge_bracket, failing,
                      linear_range_pi, origin_slope, window_charge)

PS      = 1e-12
SLOPE   = 45e-18 / PS                           # 45 aC per ps
BALANCE = 6.0 * PS
PERIOD  = 12.5e-9
STEP    = 0.5 * PS
REACH   = 3.0 * PS
FIT     = np.array([-50, -30, -10, 10, 30, 50]) * PS


def flat(offsets, width, balance=BALANCE):
    """Straight line through the balance point, zero within width of it."""
    distance = np.asarray(offsets) - balance
    return np.where(abs(distance) <= width + 1e-15, 0.0, SLOPE * distance)


def probes(balance=BALANCE):
    steps = np.arange(1, 7) * STEP
    return balance + np.concatenate([-steps[::-1], steps])


# ------------------------------------------------------------------------------
# Charge over a window
# ------------------------------------------------------------------------------
def test_window_charge_of_a_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 2.2e-9), 20e-6, 0.0)
    assert window_charge(time, current, 1e-9, 9e-9) == pytest.approx(4e-15, rel=1e-2)
    assert window_charge(time, -current, 1e-9, 9e-9) == pytest.approx(-4e-15, rel=1e-2)
    assert window_charge(time, current, 3e-9, 9e-9) == 0


def test_window_charge_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(TransferError):
        window_charge(time, np.ones(10), 0, 1e-9)
    with pytest.raises(TransferError):
        window_charge(time, np.ones(11), 0, 2e-9)
    with pytest.raises(TransferError):
        window_charge(time[::-1], np.ones(11), 0, 1e-9)
    with pytest.raises(TransferError):
        window_charge(time, np.full(11, np.nan), 0, 1e-9)


# ------------------------------------------------------------------------------
# Line and balance
# ------------------------------------------------------------------------------
def test_line_of_a_straight_transfer():
    slope, intercept = charge_line(FIT, SLOPE * (FIT - BALANCE))
    assert slope == pytest.approx(SLOPE)
    assert -intercept / slope == pytest.approx(BALANCE)


def test_line_leaves_out_points_beyond_its_range():
    offsets = np.concatenate([FIT, [-200 * PS, 2 * PS, 200 * PS]])
    charges = SLOPE * (offsets - BALANCE)
    charges[-3:] = [5e-15, -1e-15, -5e-15]
    assert charge_line(offsets, charges)[0] == pytest.approx(SLOPE)


def test_line_refuses_a_falling_or_one_sided_transfer():
    with pytest.raises(TransferError):
        charge_line(FIT, -SLOPE * FIT)
    with pytest.raises(TransferError):
        charge_line(FIT[3:], SLOPE * FIT[3:])
    with pytest.raises(TransferError):
        charge_line(FIT, np.append(SLOPE * FIT[:-1], np.inf))
    with pytest.raises(TransferError):
        charge_line(np.array([10, 10, -10, -30]) * PS, np.ones(4))


def test_crossing_interpolates_the_zero():
    offsets = np.array([2.0, 6.0, 4.0]) * PS
    charges = SLOPE * (offsets - 5.0 * PS)
    assert crossing(offsets, charges) == pytest.approx(5.0 * PS)
    assert crossing(offsets, charges + SLOPE * 2 * PS) == pytest.approx(3.0 * PS)


def test_crossing_refuses_no_or_several_zeros():
    offsets = np.array([1.0, 2.0, 3.0, 4.0]) * PS
    with pytest.raises(TransferError):
        crossing(offsets, np.array([1.0, 2.0, 3.0, 4.0]))
    with pytest.raises(TransferError):
        crossing(offsets, np.array([-1.0, 1.0, -1.0, 1.0]))


# ------------------------------------------------------------------------------
# Dead zone
# ------------------------------------------------------------------------------
def test_no_dead_zone_on_a_straight_transfer():
    points = probes()
    assert dead_zone(points, SLOPE * (points - BALANCE), BALANCE, SLOPE, STEP, REACH) == 0


def test_dead_zone_of_one_ps():
    points = probes()
    assert dead_zone(points, flat(points, 1.0 * PS), BALANCE, SLOPE, STEP, REACH) == pytest.approx(1.0 * PS)


def test_dead_zone_under_half_the_line():
    # 0.6 of the line passes and 0.4 fails, at 1.5 ps and nearer
    points = probes()
    distance = points - BALANCE
    charges = SLOPE * distance * np.where(abs(distance) <= 1.5 * PS, 0.4, 0.6)
    assert dead_zone(points, charges, BALANCE, SLOPE, STEP, REACH) == pytest.approx(1.5 * PS)


def test_dead_zone_of_a_swapped_sign():
    points = probes()
    assert dead_zone(points, -SLOPE * (points - BALANCE), BALANCE, SLOPE, STEP, REACH) == pytest.approx(REACH)


def test_dead_zone_takes_the_wider_side_in_both_orders():
    points = probes()
    distance = points - BALANCE
    early_wide = np.where((distance < 0) & (distance >= -2.0 * PS) | (distance > 0) & (distance <= 0.5 * PS), 0.0,
                          SLOPE * distance)
    late_wide = np.where((distance < 0) & (distance >= -0.5 * PS) | (distance > 0) & (distance <= 2.0 * PS), 0.0,
                         SLOPE * distance)
    assert dead_zone(points, early_wide, BALANCE, SLOPE, STEP, REACH) == pytest.approx(2.0 * PS)
    assert dead_zone(points, late_wide, BALANCE, SLOPE, STEP, REACH) == pytest.approx(2.0 * PS)
    assert dead_zone(points[::-1], late_wide[::-1], BALANCE, SLOPE, STEP, REACH) == pytest.approx(2.0 * PS)


def test_dead_zone_refuses_probes_off_the_grid():
    points = probes()
    charges = SLOPE * (points - BALANCE)
    with pytest.raises(TransferError):
        dead_zone(points[1:], charges[1:], BALANCE, SLOPE, STEP, REACH)
    with pytest.raises(TransferError):
        dead_zone(points, charges, BALANCE + 0.2 * PS, SLOPE, STEP, REACH)
    with pytest.raises(TransferError):
        dead_zone(points * 2, charges, BALANCE, SLOPE, STEP, REACH)
    with pytest.raises(TransferError):
        dead_zone(points, charges, BALANCE, -SLOPE, STEP, REACH)
    with pytest.raises(TransferError):
        dead_zone(points, charges, np.nan, SLOPE, STEP, REACH)


# ------------------------------------------------------------------------------
# Blind zone and linear range
# ------------------------------------------------------------------------------
def sweep(short_neg, short_pos):
    """Charge a period over the whole sweep, following the line until short_* of a period, then reversed."""
    offsets = np.concatenate([-np.linspace(PERIOD, PERIOD / 16, 60), np.linspace(PERIOD / 16, PERIOD, 60)])
    offsets = np.unique(np.concatenate([offsets, [-(PERIOD - short_neg), PERIOD - short_pos]]))
    charges = SLOPE * offsets
    blind = (offsets > PERIOD - short_pos) | (offsets < -(PERIOD - short_neg))
    charges[blind] = -SLOPE * (np.sign(offsets[blind]) * PERIOD - offsets[blind])
    return offsets, charges


def test_blind_zone_of_a_known_sweep():
    offsets, charges = sweep(300 * PS, 300 * PS)
    slope = origin_slope(offsets, charges, PERIOD / 8, PERIOD / 2)
    assert slope == pytest.approx(SLOPE)
    zones = blind_zone(offsets, charges, slope, 0.0, PERIOD, PERIOD / 8)
    assert zones == pytest.approx((300 * PS, 300 * PS))
    assert linear_range_pi(zones, PERIOD) == pytest.approx(4 - 4 * 300e-12 / PERIOD)


def test_blind_zone_takes_the_worse_side_in_both_orders():
    for short_neg, short_pos in ((150 * PS, 400 * PS), (400 * PS, 150 * PS)):
        offsets, charges = sweep(short_neg, short_pos)
        zones = blind_zone(offsets, charges, SLOPE, 0.0, PERIOD, PERIOD / 8)
        assert zones == pytest.approx((short_neg, short_pos))
        assert linear_range_pi(zones, PERIOD) == pytest.approx(4 - 4 * 400e-12 / PERIOD)


def test_blind_zone_ends_at_the_first_failure_out_from_the_origin():
    offsets, charges = sweep(200 * PS, 200 * PS)
    charges[np.argmin(abs(offsets - PERIOD / 2))] = 0.0
    passed, failed = edge_bracket(offsets, charges, SLOPE, 0.0, 1, PERIOD / 8)
    assert failed == pytest.approx(offsets[np.argmin(abs(offsets - PERIOD / 2))])
    assert passed < failed


def test_blind_zone_refuses_a_sweep_that_never_fails():
    offsets = np.linspace(-PERIOD, PERIOD, 41)
    offsets = offsets[offsets != 0]
    with pytest.raises(TransferError):
        blind_zone(offsets, SLOPE * offsets, SLOPE, 0.0, PERIOD, PERIOD / 8)
    with pytest.raises(TransferError):
        blind_zone(offsets * 1.1, SLOPE * offsets, SLOPE, 0.0, PERIOD, PERIOD / 8)


def test_failing_flags_wrong_sign_and_under_half():
    offsets = np.array([-20, -10, 10, 20]) * PS
    charges = SLOPE * offsets * np.array([0.6, -1.0, 0.4, 1.0])
    assert failing(offsets, charges, SLOPE, 0.0).tolist() == [False, True, True, False]


def test_linear_range_refuses_bad_zones():
    with pytest.raises(TransferError):
        linear_range_pi((100 * PS,), PERIOD)
    with pytest.raises(TransferError):
        linear_range_pi((-1 * PS, 100 * PS), PERIOD)
    with pytest.raises(TransferError):
        linear_range_pi((100 * PS, 2 * PERIOD), PERIOD)
    with pytest.raises(TransferError):
        linear_range_pi((100 * PS, 100 * PS), 0)
