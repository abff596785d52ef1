# ==============================================================================
# loopfit.py  --  loop and block figures from model and ring runs
# ==============================================================================
import math

import numpy as np


class FitError(ValueError):
    pass


def _series(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise FitError(f"{name} must be one-dimensional with {least} values or more")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds a value that is not finite")
    return values


def _edges_in(time, value, level, start, stop, rising=True):
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    edges = t0 + (level - value[index]) * (t1 - t0) / (value[index + 1] - value[index])
    return edges[(edges >= start) & (edges < stop)]


def _first(name, edges, where):
    if edges.size == 0:
        raise FitError(f"no {name} edge in comparison {where}")
    return edges[0]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settling_time(time, waves, bands, start, finals):
    """Time from start until every wave stays within its band of its final value (its last sample where None)."""
    time = _series("time", time, 3)
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise strictly")
    if not time[0] <= start < time[-1]:
        raise FitError(f"start {start:.3e} s is outside the run")
    if not len(waves) == len(bands) == len(finals) or not waves:
        raise FitError("waves, bands and finals must be of equal length, one or more")
    settled = start
    for wave, band, final in zip(waves, bands, finals):
        wave = _series("wave", wave, time.size)
        if wave.size != time.size:
            raise FitError("a wave and time differ in length")
        final = wave[-1] if final is None else float(final)
        outside = np.nonzero(np.abs(wave - final) > band)[0]
        if outside.size and outside[-1] >= time.size - 2:
            raise FitError("a wave has not settled by the end of the run")
        if outside.size:
            settled = max(settled, time[outside[-1] + 1])
    return settled - start


# ------------------------------------------------------------------------------
# Detector timing and injection
# ------------------------------------------------------------------------------
def detector_figures(wave, starts, period, skews, level):
    """D, t_rst and blind zone (means over the comparisons) and the wide window (None if it never flips once).

    D runs from a flip-flop output to its delayed copy. t_rst runs from the later
    detector input to the fall of both flip-flop outputs, and the blind zone from
    the later flip-flop clock to the release of the reset. The wide flag of each
    comparison is read just ahead of the next one.
    """
    time = wave["time"]
    delays, resets, blinds, wide = [], [], [], []
    for index, (start, skew) in enumerate(zip(starts, skews)):
        stop = start + period
        edge = {name: _first(f"{name} rising", _edges_in(time, wave[f"v({name})"], level, start, stop), index)
                for name in ("refb", "fb", "xdetector.up", "xdetector.upd", "xdetector.dn", "xdetector.dnd",
                             "xdetector.a", "xdetector.b", "xdetector.rstn")}
        fall = {name: _first(f"{name} falling", _edges_in(time, wave[f"v({name})"], level, start, stop, False), index)
                for name in ("xdetector.up", "xdetector.dn", "xdetector.rstn")}
        seen = edge["fb"] - edge["refb"]
        if abs(seen - skew) > 30e-12:
            raise FitError(f"comparison {index} shows a skew of {seen * 1e12:.0f} ps, {skew * 1e12:.0f} ps placed")
        later = max(edge["refb"], edge["fb"])
        delays += [edge["xdetector.upd"] - edge["xdetector.up"], edge["xdetector.dnd"] - edge["xdetector.dn"]]
        resets += [fall["xdetector.up"] - later, fall["xdetector.dn"] - later]
        if not fall["xdetector.rstn"] < edge["xdetector.rstn"]:
            raise FitError(f"the reset of comparison {index} is not released after it falls")
        blinds.append(edge["xdetector.rstn"] - max(edge["xdetector.a"], edge["xdetector.b"]))
        read = min(stop - 1e-9, time[-1])
        wide.append(bool(np.interp(read, time, wave["v(wide)"]) > level))
    figures = {"d": float(np.mean(delays)), "t_rst": float(np.mean(resets)), "blind": float(np.mean(blinds))}
    if min(delays) <= 0 or min(resets) <= 0 or min(blinds) <= 0:
        raise FitError("a detector delay came out negative, so an edge is paired wrongly")

    order = np.argsort(np.abs(skews))
    flags = np.array(wide)[order]
    sizes = np.abs(np.asarray(skews))[order]
    flips = [index for index in range(flags.size - 1) if flags[index] != flags[index + 1]]
    figures["window"] = None
    if len(flips) == 1 and flags[-1]:
        figures["window"] = float(0.5 * (sizes[flips[0]] + sizes[flips[0] + 1]))
    return figures


def injection_figures(skews, charges, delay_ref, delay_own, early):
    """Injection share beta, detector lock point and the offsets, from detector fixture comparisons.

    skews are fb - refb at the detector, delay_ref the mux output's delay after
    refb and delay_own[0] the mux delay of the ring's own edge after steady
    running. The mux output moves by 1 - beta of a skew, so the error of the
    injected edge against the ring's own edge falls with slope -beta.
    """
    skews = _series("skews", skews, 3)
    charges, delay_ref, delay_own = (_series(name, values, skews.size) for name, values in
                                     (("charges", charges), ("delay_ref", delay_ref), ("delay_own", delay_own)))
    if not charges.size == delay_ref.size == skews.size or np.ptp(skews) == 0:
        raise FitError("skews, charges and delays must match in length, with two skews or more")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise FitError("the net charge does not rise with the ring's lag")
    lock = -intercept / slope
    error_slope, error_intercept = np.polyfit(skews, delay_ref - delay_own[0] - skews, 1)
    figures = {"beta": float(-error_slope), "lock": float(lock),
               "offset": float(-(error_slope * lock + error_intercept)), "arbiter": None}

    decisions = np.asarray(early, dtype=bool)[np.argsort(skews)]
    ordered = np.sort(skews)
    flips = [index for index in range(ordered.size - 1) if decisions[index] != decisions[index + 1]]
    if len(flips) == 1 and decisions[-1]:
        figures["arbiter"] = float(0.5 * (ordered[flips[0]] + ordered[flips[0] + 1]))
    return figures


def injection_tables(skews, charges, delay_ref, delay_own, current, skipped=None, checked_to=np.inf):
    """Injected-edge shift and net pump time against skew, over the whole range of the fixture.

    The shift is the mux output's move against the ring's own edge. It keeps its
    value at zero skew, the faster refb path through the mux, because that jump
    comes in every injected cycle and is missing in a skipped one. It is tabulated
    over the injected comparisons only, since a skipped one passes the ring's own
    edge. The net time is the charge over the pump current over every comparison,
    and its skews are taken from the charge's zero crossing, which comes back as
    lock. All come back sorted by skew.

    The edge must follow refb by a share from 0 to about 1 up to checked_to. An earlier
    reference can meet a select that is still settling, which times the edge
    instead, so beyond it the shift need only stay below its value at zero skew.
    """
    skews = _series("skews", skews, 4)
    charges, delay_ref = (_series(name, values, skews.size) for name, values in
                          (("charges", charges), ("delay_ref", delay_ref)))
    skipped = np.zeros(skews.size, dtype=bool) if skipped is None else np.asarray(skipped, dtype=bool)
    delay_own = float(delay_own)
    if not charges.size == delay_ref.size == skews.size == skipped.size:
        raise FitError("skews, charges, delays and skip flags must match in length")
    if not (np.isfinite(delay_own) and np.isfinite(current) and current > 0):
        raise FitError("the own-edge delay must be finite and the pump current positive")
    order = np.argsort(skews)
    skews, charges, delay_ref, skipped = skews[order], charges[order], delay_ref[order], skipped[order]
    if np.any(np.diff(skews) <= 0) or not skews[0] < 0 < skews[-1]:
        raise FitError("the skews must differ and lie on both sides of zero")

    injected = skews[~skipped]
    if injected.size < 3 or not injected[0] < 0 < injected[-1]:
        raise FitError("the injected skews must number three or more and lie on both sides of zero")
    shift = (delay_ref - delay_own - skews)[~skipped]
    # Between any two skews the edge must follow refb by a share from 0 to about 1.
    # The window injects up to 1.27 of a refb shift near lock at ss and 640 MHz, and
    # comparisons 10 ps apart carry about a picosecond of timing noise each, so the
    # bounds leave room for both. A swapped edge adds 2 to the share, a swapped sign
    # turns it negative.
    share = -np.diff(shift) / np.diff(injected)
    checked = injected[1:] <= checked_to
    if not (shift[0] > 0 > shift[-1] and np.all((share[checked] > -0.3) & (share[checked] < 1.5))
            and np.all(shift[injected > checked_to] < 0)):
        raise FitError("the injected edge does not follow the reference by a share from 0 to 1, "
                       "so an edge or a sign is swapped")
    return {"skew": injected, "shift": shift, **pump_table(skews, charges, current)}


def pump_table(skews, charges, current):
    """Net pump time, charge over current, against the skew from its last rising zero crossing, sorted by skew."""
    skews = _series("skews", skews, 2)
    charges = _series("charges", charges, skews.size)
    if charges.size != skews.size or not (np.isfinite(current) and current > 0):
        raise FitError("skews and charges must match in length and the pump current be positive")
    order = np.argsort(skews)
    skews, net = skews[order], charges[order] / current
    if np.any(np.diff(skews) <= 0):
        raise FitError("the pump table's skews must differ")
    if not net[0] < 0 < net[-1]:
        raise FitError("the net charge does not change sign over the skews")
    crossing = int(np.nonzero(np.diff(np.sign(net)) > 0)[0][-1])
    lock = skews[crossing] - net[crossing] * (skews[crossing + 1] - skews[crossing]) / (net[crossing + 1] - net[crossing])
    return {"net_skew": skews - lock, "net": net, "lock": float(lock)}


def span_skews(centre, span, step):
    """Skews every step from centre - span to centre + span, centre among them."""
    if not (np.isfinite(centre) and np.isfinite(span) and np.isfinite(step) and 0 < step <= span):
        raise FitError(f"a span of {span!r} in steps of {step!r} around {centre!r} is not a grid")
    count = int(round(span / step))
    return list(centre + step * np.arange(-count, count + 1))


def cubic_through(skews, values):
    """values at skews as a least-squares cubic in the skew gives them."""
    skews = _series("skews", skews, 6)
    values = _series("values", values, skews.size)
    if values.size != skews.size or np.ptp(skews) == 0:
        raise FitError("skews and values must match in length, with skews that differ")
    centre, scale = skews.mean(), np.ptp(skews)
    return np.polyval(np.polyfit((skews - centre) / scale, values, 3), (skews - centre) / scale)


def outside_span(skews, fine, margin):
    """True for every skew that lies beyond the fine skews' span widened by margin, so that it is kept."""
    skews = _series("skews", skews, 1)
    fine = _series("fine skews", fine, 2)
    if not margin >= 0:
        raise FitError(f"the margin must be zero or more, not {margin!r}")
    return (skews < fine.min() - margin) | (skews > fine.max() + margin)


# ------------------------------------------------------------------------------
# Injection window
# ------------------------------------------------------------------------------
def skipped_at(time, select, edges, level):
    """True for every mux edge at which the refb branch's select is low, so that the ring's own edge passed."""
    time = _series("time", time, 2)
    select = _series("select", select, time.size)
    edges = _series("edges", edges, 1)
    if select.size != time.size or np.any(np.diff(time) <= 0):
        raise FitError("time must rise strictly, with one select value to each")
    if np.any((edges < time[0]) | (edges > time[-1])):
        raise FitError("a mux edge lies outside the select's wave")
    return np.interp(edges, time, select) < level


def skip_bracket(skews, skipped):
    """The last injected and the first skipped skew, or None where no comparison was skipped.

    The window samples refb once, so every skipped skew must lie above every
    injected one, and a late reference (skew at or below zero) is never skipped.
    """
    skews = _series("skews", skews, 2)
    skipped = np.asarray(skipped, dtype=bool)
    if skipped.shape != skews.shape:
        raise FitError("skews and skip flags must match in length")
    if np.any(skipped & (skews <= 0)):
        raise FitError("a late or aligned reference was skipped, so the select or a sign is swapped")
    if not skipped.any():
        return None
    if skipped.all():
        raise FitError("every comparison was skipped, so no injected skew bounds the threshold")
    injected, passed = skews[~skipped].max(), skews[skipped].min()
    if not injected < passed:
        raise FitError(f"skipped and injected skews interleave between {passed * 1e12:.1f} and "
                       f"{injected * 1e12:.1f} ps")
    return float(injected), float(passed)


def bracket_skews(bracket, count):
    """count skews that split the bracket into equal parts, for the next bisection run."""
    low, high = bracket
    if not (np.isfinite(low) and np.isfinite(high) and low < high) or count < 1:
        raise FitError(f"bracket {bracket} must rise and hold one skew or more")
    return list(low + (high - low) * np.arange(1, count + 1) / (count + 1))


# ------------------------------------------------------------------------------
# Temperature drift
# ------------------------------------------------------------------------------
def _tables(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 3 or freq.shape[0] < 2 or freq.size == 0:
        raise FitError("freq must be (temperatures, bands, points) with two temperatures or more")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise FitError("freq holds a frequency that is not positive and finite")
    return freq


def drift_pct(freq):
    """Largest change of frequency over temperature at fixed band and vctl, in % of the slower."""
    freq = _tables(freq)
    return float(100 * np.max(freq.max(axis=0) / freq.min(axis=0) - 1))


def band_holds(freq, volts, target):
    """True when the band reaches target at every temperature, from (temperatures, points) over volts."""
    freq = _tables(np.asarray(freq, dtype=float)[:, None, :])[:, 0, :]
    volts = _series("volts", volts, 2)
    if freq.shape[1] != volts.size:
        raise FitError(f"freq has {freq.shape[1]} points, volts {volts.size}")
    return bool(freq[:, 0].max() <= target <= freq[:, -1].min())


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
def search_band(preset_freq, target, margin):
    """Slowest band whose frequency at the preset is margin above target, as the band search picks it."""
    preset_freq = _series("preset frequencies", preset_freq, 1)
    fits = [band for band in range(preset_freq.size) if preset_freq[band] >= target * (1 + margin)]
    if not fits:
        raise FitError(f"no band reaches {target / 1e6:.1f} MHz with the margin at the preset")
    return max(fits)


def lock_vctl(curve, volts, target):
    """vctl where a band's curve meets target, or the window's bottom where the band is faster there."""
    volts = _series("volts", volts, 2)
    curve = _series("curve", curve, volts.size)
    if curve.size != volts.size:
        raise FitError("the curve and volts differ in length")
    if np.any(np.diff(curve) <= 0):
        raise FitError("the band does not rise with vctl")
    if target < curve[0]:
        return float(volts[0])
    return float(np.interp(target, curve, volts))


def operating_point(freq, volts, target, margin):
    """Slowest band whose frequency at the preset is margin above target, and the vctl where it meets target.

    freq is (bands, points) over volts, which end at the preset.
    """
    freq = np.asarray(freq, dtype=float)
    volts = _series("volts", volts, 2)
    if freq.ndim != 2 or freq.shape[1] != volts.size or not np.all(np.isfinite(freq)):
        raise FitError(f"freq must be (bands, {volts.size}) and finite")
    band = search_band(freq[:, -1], target, margin)
    try:
        return band, lock_vctl(freq[band], volts, target)
    except FitError as error:
        raise FitError(f"band {band}: {error}")


# ------------------------------------------------------------------------------
# Bias pole
# ------------------------------------------------------------------------------
def pole_fit(rises, t_step, before=4, after=12):
    """Time constant of the ring frequency's response to a control step at t_step.

    The frequency of every period is placed at the period's middle and fitted
    by f0 + df * (1 - exp(-(t - t_step) / tau)) after the step and f0 before it,
    plus a decay with the same tau from the first period on. The bias lines are
    still settling from the ring's start when the step comes, and a fit with a
    flat f0 before the step read 9.9 ns for 13.3 ns at ss.
    """
    rises = _series("rises", rises, before + after + 1)
    if np.any(np.diff(rises) <= 0):
        raise FitError("rises must rise strictly")
    middle = 0.5 * (rises[1:] + rises[:-1])
    freq = 1 / np.diff(rises)
    if np.sum(middle < t_step) < before or np.sum(middle > t_step) < after:
        raise FitError(f"the run needs {before} periods before the step and {after} after it")
    span = middle[-1] - t_step

    def residual(tau):
        rise = np.where(middle > t_step, 1 - np.exp(-np.clip(middle - t_step, 0, None) / tau), 0.0)
        basis = np.column_stack([np.ones_like(middle), rise, np.exp(-(middle - middle[0]) / tau)])
        coef, _, _, _ = np.linalg.lstsq(basis, freq, rcond=None)
        return float(np.sum((basis @ coef - freq) ** 2)), coef

    # coarse scan, then golden section around the best
    taus = np.geomspace(span / 500, span, 121)
    errors = [residual(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, taus.size - 1):
        raise FitError(f"the fitted time constant lies at the end of its range ({taus[best]:.3e} s)")
    low, high = math.log(taus[best - 1]), math.log(taus[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if residual(math.exp(left))[0] < residual(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp(0.5 * (low + high))
    _, (f0, df, _) = residual(tau)
    if abs(df) < 1e-4 * abs(f0):
        raise FitError("the ring frequency did not move with the step")
    return tau


# ------------------------------------------------------------------------------
# Loop bandwidth
# ------------------------------------------------------------------------------
def _impulse(errors, step_cycle, step, injected, before):
    """The ring's own period deviation of every cycle from the step on, over the step."""
    baseline = np.mean(errors[step_cycle - before:step_cycle])
    response = errors[step_cycle - 1:] - baseline
    seen = response[1] / step
    if not 0.7 <= seen <= 1.3:
        raise FitError(f"the step cycle shows {seen:.2f} of the step, so the step or its sign is not where it was placed")
    moved = injected(errors[step_cycle - 1:-1]) - injected(np.array([baseline]))[0]
    period = response[1:] - response[:-1] - moved
    period[0] -= step
    return -period / step


def ref_per_bw(errors, step_cycle, step, beta=1.0, before=8, least=60, table=None, mirror=None):
    """Reference frequency over the -3 dB bandwidth from the errors around a reference phase step.

    errors holds e = t_fb - t_refb of every cycle and step the phase step
    (positive: the reference arrives earlier), both in the same unit. The step
    cycle sees the step in full, because the ring has not yet reacted. The
    injection moves the ring's next edge by -beta * e, or by the shift that
    table (skews, shifts, in the unit of errors) gives at e, so the ring's own
    period deviation of cycle k is e[k] - e[k - 1] less that move, and less the
    step in the step cycle. Its response to the step, over the step, is the
    impulse response from reference phase to the ring's frequency, whose
    transfer, normalised to its DC value, gives the -3 dB point.

    mirror holds the errors of the same run with the step of the other sign.
    The two impulse responses are averaged, which cancels the curvature of the
    detector and the mux around the lock point, so that a step of a few
    picoseconds reads the small-signal loop.
    """
    errors = _series("errors", errors, before + least + 1)
    if not isinstance(step_cycle, (int, np.integer)) or not before <= step_cycle <= errors.size - least:
        raise FitError(f"step cycle {step_cycle!r} leaves no {before} cycles before it and {least} from it")
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise FitError("the step must be finite and not zero")
    if table is None:
        if not 0 < beta < 1.5:
            raise FitError(f"beta must lie between 0 and 1.5, not {beta}")
        injected = lambda error: -beta * error            # noqa: E731
    else:
        skews, shifts = (_series(name, values, 2) for name, values in zip(("table skews", "table shifts"), table))
        if skews.size != shifts.size or np.any(np.diff(skews) <= 0):
            raise FitError("the injection table's skews must rise strictly, one shift to each")
        if not shifts[0] > shifts[-1]:
            raise FitError("the injection table's shift does not fall as the skew rises, so an edge or a sign is swapped")
        injected = lambda error: np.interp(error, skews, shifts)     # noqa: E731

    impulse = _impulse(errors, step_cycle, step, injected, before)
    if mirror is not None:
        mirror = _series("mirror", mirror, errors.size)
        if mirror.size != errors.size:
            raise FitError("the mirrored run and the run differ in length")
        impulse = 0.5 * (impulse + _impulse(mirror, step_cycle, -step, injected, before))

    gain = impulse.sum()
    if not 0.95 <= gain <= 1.05:
        raise FitError(f"the response settles at {gain:.2f} of the step, so it is garbled or too short")
    tail = np.abs(impulse[-10:]).max() / np.abs(impulse).max()
    if tail > 0.02:
        raise FitError(f"the response has not settled: {tail:.3f} of its peak in its last 10 cycles")

    omega = np.linspace(0, np.pi, 20001)
    transfer = np.abs(np.exp(-1j * np.outer(omega, np.arange(impulse.size))) @ impulse) / abs(gain)
    below = np.nonzero(transfer < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise FitError("the transfer does not fall 3 dB below Nyquist")
    index = below[0]
    w0, w1 = omega[index - 1], omega[index]
    g0, g1 = transfer[index - 1], transfer[index]
    corner = w0 + (1 / math.sqrt(2) - g0) * (w1 - w0) / (g1 - g0)
    return 2 * math.pi / corner



def alpha_ref_per_bw(alpha):
    """Reference frequency over the -3 dB bandwidth of the first-order loop e[k+1] = (1 - alpha) e[k].

    Its transfer alpha z^-1 / (1 - (1 - alpha) z^-1) is 3 dB down where
    cos(w) = 1 - alpha^2 / (2 (1 - alpha)).
    """
    alpha = float(alpha)
    if not 0 < alpha < 1:
        raise FitError(f"alpha must lie between 0 and 1, not {alpha}")
    cosine = 1 - alpha ** 2 / (2 * (1 - alpha))
    if cosine <= -1:
        raise FitError(f"at alpha {alpha:.3f} the transfer does not fall 3 dB below Nyquist")
    return 2 * math.pi / math.acos(cosine)


# ------------------------------------------------------------------------------
# Cycle twin of the model
# ------------------------------------------------------------------------------
def window_errors(alpha, step, table, threshold=None, cycles=120, at=40, skip_shift=0.0):
    """Detector errors of the first-order loop with the injection window, around a reference step.

    The phase left after a cycle is p[k+1] = p[k] + shift(p[k]) + f[k], and the
    frequency f moves by -alpha times each error. The injection moves the next
    edge by shift(e) from table (skews, shifts, rising skews) where the error e
    lies at or below threshold, and by skip_shift beyond it, where the window
    passes the ring's own edge. step is in the unit of errors (positive: the
    reference arrives earlier from cycle at on). Returns the errors and the
    skipped flags.
    """
    if not 0 < alpha < 1:
        raise FitError(f"alpha must lie between 0 and 1, not {alpha}")
    skews, shifts = (_series(name, values, 2) for name, values in zip(("table skews", "table shifts"), table))
    if skews.size != shifts.size or np.any(np.diff(skews) <= 0) or not shifts[0] > shifts[-1]:
        raise FitError("the table's skews must rise strictly and its shift fall, one shift to each")
    if not (isinstance(cycles, (int, np.integer)) and isinstance(at, (int, np.integer)) and 0 < at < cycles):
        raise FitError(f"the step at cycle {at!r} must lie inside {cycles!r} cycles")
    if not (np.isfinite(step) and np.isfinite(skip_shift)) or (threshold is not None and not threshold > 0):
        raise FitError("the step and the skip shift must be finite and the threshold positive")

    def injected(error):
        return float(np.interp(error, skews, shifts, left=shifts[0] + skews[0] - error, right=shifts[-1]))

    errors = np.zeros(cycles)
    skipped = np.zeros(cycles, dtype=bool)
    carried, frequency = 0.0, 0.0
    for k in range(cycles):
        errors[k] = carried + frequency + (step if k == at else 0.0)
        skipped[k] = threshold is not None and errors[k] > threshold
        carried = errors[k] + (skip_shift if skipped[k] else injected(errors[k]))
        frequency -= alpha * errors[k]
    return errors, skipped
