# ==============================================================================
# transfer.py  --  detector transfer: line, dead zone and blind zone
# ==============================================================================
import numpy as np

import measure

FIT_LOW  = 10e-12
FIT_HIGH = 50e-12


class TransferError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _pairs(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size == 0:
        raise TransferError("offsets and charges must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise TransferError("an offset or a charge is not finite")
    if np.unique(offsets).size != offsets.size:
        raise TransferError("an offset is given twice")
    return offsets, charges


def _positive(name, number):
    number = float(number)
    if not np.isfinite(number) or number <= 0:
        raise TransferError(f"{name} must be positive and finite, not {number!r}")
    return number


def _line(slope, intercept):
    slope = _positive("slope", slope)
    intercept = float(intercept)
    if not np.isfinite(intercept):
        raise TransferError("intercept is not finite")
    return slope, intercept


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------
def window_charge(time, current, start, stop):
    """Integral of the current over [start, stop] (measure.window_charge), as a TransferError."""
    try:
        return measure.window_charge(time, current, start, stop)
    except measure.MeasureError as error:
        raise TransferError(str(error)) from None


# ------------------------------------------------------------------------------
# Straight line and dead zone
# ------------------------------------------------------------------------------
def charge_line(offsets, charges, low=FIT_LOW, high=FIT_HIGH):
    """Slope and intercept of the net charge against offset, fitted over low <= |offset| <= high.

    The offset is fb less refb, so the charge must rise with it. Both signs need
    two points or more.
    """
    offsets, charges = _pairs(offsets, charges)
    margin = 1e-3 * low
    used = (abs(offsets) >= low - margin) & (abs(offsets) <= high + margin)
    for sign, name in ((-1, "negative"), (1, "positive")):
        if np.count_nonzero(used & (np.sign(offsets) == sign)) < 2:
            raise TransferError(f"fewer than two {name} offsets between {low * 1e12:g} and {high * 1e12:g} ps")
    slope, intercept = np.polyfit(offsets[used], charges[used], 1)
    if slope <= 0:
        raise TransferError("the net charge does not rise with fb's lag")
    return float(slope), float(intercept)


def origin_slope(offsets, charges, low, high):
    """Slope of the line through the origin fitted over low <= |offset| <= high, two points or more each side."""
    offsets, charges = _pairs(offsets, charges)
    low, high = _positive("low", low), _positive("high", high)
    margin = 1e-3 * low
    used = (abs(offsets) >= low - margin) & (abs(offsets) <= high + margin)
    for sign, name in ((-1, "negative"), (1, "positive")):
        if np.count_nonzero(used & (np.sign(offsets) == sign)) < 2:
            raise TransferError(f"fewer than two {name} offsets between {low * 1e12:g} and {high * 1e12:g} ps")
    slope = np.sum(offsets[used] * charges[used]) / np.sum(offsets[used] ** 2)
    if slope <= 0:
        raise TransferError("the net charge does not rise with fb's lag")
    return float(slope)


def gain_at_balance(train, current, near, low, high):
    """Detector gain, net charge over the pump current and the error, around the balance point.

    train(offsets) returns the net charge of comparisons at those offsets. A
    line through comparisons at near gives the balance point, and the line
    through comparisons at the balance point plus near gives the gain there and
    a closer balance point. Returns both.
    """
    current = _positive("current", current)
    near = np.asarray(near, dtype=float)
    slope, intercept = charge_line(near, train(near), low, high)
    balance = -intercept / slope
    slope, intercept = charge_line(near, train(balance + near), low, high)
    return slope / current, float(balance - intercept / slope)


def failing(offsets, charges, slope, intercept):
    """True where the net charge has the line's wrong sign or is under half the line."""
    offsets, charges = _pairs(offsets, charges)
    slope, intercept = _line(slope, intercept)
    line = slope * offsets + intercept
    return charges * np.sign(line) < 0.5 * abs(line)


def crossing(offsets, charges):
    """Offset where the net charge crosses zero going up, by interpolation between its neighbours."""
    offsets, charges = _pairs(offsets, charges)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    below, above = np.nonzero(charges < 0)[0], np.nonzero(charges > 0)[0]
    if below.size == 0 or above.size == 0:
        raise TransferError("the net charge does not change sign across the offsets")
    if below[-1] > above[0]:
        raise TransferError("the net charge crosses zero more than once")
    low, high = below[-1], above[0]
    if high - low > 1:
        return float(np.mean(offsets[low + 1:high]))
    return float(offsets[low] - charges[low] * (offsets[high] - offsets[low]) / (charges[high] - charges[low]))


def dead_zone(probes, charges, balance, slope, step, reach):
    """Widest distance from the balance point of a failing probe, or 0.

    Probes are judged against the line of the given slope through the balance
    point, and must sit at the balance point plus and minus every multiple of
    step up to reach, each exactly once.
    """
    probes, charges = _pairs(probes, charges)
    balance = float(balance)
    if not np.isfinite(balance):
        raise TransferError("the balance point is not finite")
    slope = _positive("slope", slope)
    step, reach = _positive("step", step), _positive("reach", reach)
    count = int(round(reach / step))
    if count < 1 or abs(count * step - reach) > 1e-6 * reach:
        raise TransferError(f"reach {reach:.3e} s is not a whole number of steps of {step:.3e} s")

    distance = np.sort(probes - balance)
    wanted = step * np.concatenate([-np.arange(count, 0, -1), np.arange(1, count + 1)])
    if distance.size != wanted.size or np.any(abs(distance - wanted) > 1e-3 * step):
        raise TransferError(f"the probes do not sit at the balance point +-{step * 1e12:g} ps steps up to {reach * 1e12:g} ps")

    fails = failing(probes, charges, slope, -slope * balance)
    if not np.any(fails):
        return 0.0
    return float(np.max(abs(probes[fails] - balance)))


# ------------------------------------------------------------------------------
# Blind zone
# ------------------------------------------------------------------------------
def edge_bracket(offsets, charges, slope, intercept, sign, start=FIT_LOW):
    """Last passing and first failing offset on one side, going out from start.

    Points nearer the origin than start are left out, because the dead zone is
    judged apart. The sweep must reach a failing point on the side.
    """
    offsets, charges = _pairs(offsets, charges)
    if sign not in (-1, 1):
        raise TransferError(f"sign must be -1 or 1, not {sign!r}")
    fails = failing(offsets, charges, slope, intercept)
    side = np.nonzero(sign * offsets >= start)[0]
    side = side[np.argsort(abs(offsets[side]))]
    if side.size == 0:
        raise TransferError(f"no offset on the {'positive' if sign > 0 else 'negative'} side beyond {start * 1e12:g} ps")
    failed = np.nonzero(fails[side])[0]
    if failed.size == 0:
        raise TransferError(f"no offset on the {'positive' if sign > 0 else 'negative'} side fails, so the sweep stops short of the blind zone")
    if failed[0] == 0:
        raise TransferError(f"the first offset on the {'positive' if sign > 0 else 'negative'} side already fails")
    return float(offsets[side[failed[0] - 1]]), float(offsets[side[failed[0]]])


def blind_zone(offsets, charges, slope, intercept, period, start=FIT_LOW):
    """Blind zone on each side (negative, positive): the period less the last passing offset."""
    period = _positive("period", period)
    offsets, charges = _pairs(offsets, charges)
    if np.max(abs(offsets)) > period * (1 + 1e-9):
        raise TransferError("an offset lies beyond a whole period")
    zones = []
    for sign in (-1, 1):
        passed, _ = edge_bracket(offsets, charges, slope, intercept, sign, start)
        zones.append(period - abs(passed))
    return tuple(zones)


def linear_range_pi(zones, period):
    """Linear range over pi, 4 less 4 T_BZ / T_ref, with the worse side's blind zone."""
    period = _positive("period", period)
    zones = np.asarray(zones, dtype=float)
    if zones.shape != (2,) or not np.all(np.isfinite(zones)):
        raise TransferError("two blind zones are needed, one each side")
    if np.any(zones < 0) or np.any(zones > period):
        raise TransferError("a blind zone lies outside zero to one period")
    return float(4 - 4 * np.max(zones) / period)
