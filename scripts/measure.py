# ==============================================================================
# measure.py  --  edge times and clock figures from waveforms
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional and of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def _finite(name, number):
    number = float(number)
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _whole(name, number, least):
    whole = isinstance(number, (int, np.integer)) and not isinstance(number, bool)
    if not whole or number < least:
        raise MeasureError(f"{name} must be a whole number of at least {least}, not {number!r}")
    return int(number)


def _count(name, number):
    return _whole(name, number, 1)


def _edges(name, edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a one-dimensional list of edge times")
    if edges.size < least:
        raise MeasureError(f"{name} holds {edges.size} edges where {least} are needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} holds an edge time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return edges


def _series(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name} must be one-dimensional with {least} values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level upwards (or downwards), by linear interpolation."""
    time, value = _checked(time, value)
    level = _finite("level", level)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Clock figures
# ------------------------------------------------------------------------------
def _rises(time, value, level, start):
    rises = crossings(time, value, level, rising=True)
    rises = rises[rises >= _finite("start", start)]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges after {start} s, too few for one period")

    # A runt pulse splits one period in two, so periods far from the median are refused.
    periods = np.diff(rises)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > 0.25 * median):
        raise MeasureError("a period after start differs from the median by more than 25 %")
    return rises


def frequency(time, value, level, start=0):
    """Mean frequency in Hz over the whole periods after start."""
    rises = _rises(time, value, level, start)
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_pct(time, value, level, start=0):
    """High time over period in %, over the whole periods after start."""
    rises = _rises(time, value, level, start)
    falls = crossings(time, value, level, rising=False)

    # One falling edge in every period
    first = np.searchsorted(falls, rises[:-1], side="right")
    after = np.searchsorted(falls, rises[1:], side="left")
    if np.any(after - first != 1):
        raise MeasureError("a period holds no falling edge or more than one, so the clock glitches")

    high = falls[first] - rises[:-1]
    return 100.0 * np.sum(high) / (rises[-1] - rises[0])


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------
def compared_errors(ref_edges, fb_edges):
    """For each reference edge, t_fb - t_ref to the nearest fb edge, in s (positive when the ring is late)."""
    ref = _edges("ref_edges", ref_edges, 1)
    fb = _edges("fb_edges", fb_edges, 2)

    # Nearest fb edge
    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    late = fb[after] - ref
    early = fb[after - 1] - ref
    errors = np.where(np.abs(early) <= np.abs(late), early, late)

    limit = 0.5 * np.min(np.diff(fb))
    far = np.abs(errors) > limit
    if np.any(far):
        index = int(np.argmax(far))
        raise MeasureError(f"reference edge {index} at {ref[index]:.4e} s has no fb edge within {limit:.3e} s")
    return errors


def lock_error_ps(errors, last=16):
    """Largest error magnitude over the last comparisons, in ps."""
    last = _count("last", last)
    errors = _series("errors", errors, last)
    return 1e12 * float(np.max(np.abs(errors[-last:])))


def edges_per_ref(ref_edges, out_edges, last=16):
    """Output edges counted in each of the last reference intervals [t_ref[i], t_ref[i+1])."""
    last = _count("last", last)
    ref = _edges("ref_edges", ref_edges, last + 1)[-(last + 1):]
    out = _edges("out_edges", out_edges, 1)
    marks = np.searchsorted(out, ref, side="left")
    return [int(count) for count in np.diff(marks)]


def output_delay(ref_edges, out_edges, period):
    """Delay from the reference edges to the next output edges, modulo the output period, in s."""
    ref = _edges("ref_edges", ref_edges, 1)
    out = _edges("out_edges", out_edges, 2)
    period = _finite("period", period)
    if period <= 0:
        raise MeasureError("period must be positive")
    after = np.searchsorted(out, ref)
    if after[-1] >= out.size:
        raise MeasureError("a reference edge has no output edge after it")

    # Circular mean, so that delays either side of a whole period agree
    angle = 2 * np.pi * (out[after] - ref) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    spread = np.abs(np.angle(np.exp(1j * (angle - mean))))
    if np.any(spread > np.pi / 2):
        raise MeasureError("the output edges keep no steady phase to the reference edges")
    return float(period * (mean % (2 * np.pi)) / (2 * np.pi))


def cycle_edges(ref_edges, out_edges, delay, period):
    """Output edges in each reference cycle, the cycle starting half an output period before its first output edge."""
    ref = _edges("ref_edges", ref_edges, 2)
    out = _edges("out_edges", out_edges, 1)
    delay = _finite("delay", delay)
    period = _finite("period", period)
    if period <= 0:
        raise MeasureError("period must be positive")

    # A count between the reference edges themselves would move an output edge into the next cycle
    # whenever a reference step lands near it, so the boundaries follow the output's own phase.
    marks = ref + delay - period / 2
    return [int(count) for count in np.diff(np.searchsorted(out, marks))]


def spur_dbc(out_edges, f_ref, ratio=8, last=16, harmonics=4):
    """Reference spur in dBc, the worst of the first reference harmonics of the output's edge phase."""
    ratio = _count("ratio", ratio)
    last = _count("last", last)
    harmonics = _count("harmonics", harmonics)
    f_ref = _finite("f_ref", f_ref)
    if f_ref <= 0:
        raise MeasureError("f_ref must be positive")
    if harmonics > ratio // 2:
        raise MeasureError(f"only {ratio // 2} reference harmonics are distinct at a ratio of {ratio}")

    size = ratio * last
    edges = _edges("out_edges", out_edges, size)[-size:]
    f_out = ratio * f_ref

    # Locked to the given reference
    period = (edges[-1] - edges[0]) / (size - 1)
    if abs(period * f_out - 1) > 0.01:
        raise MeasureError(f"output period {period:.4e} s is not 1/({ratio} f_ref) within 1 %")

    # Phase of every edge
    index = np.arange(size)
    phase = edges - (edges[0] + index / f_out)
    phase -= np.mean(phase)

    # Harmonic amplitudes
    amplitudes = []
    for m in range(1, harmonics + 1):
        line = np.abs(np.sum(phase * np.exp(-2j * np.pi * m * index / ratio)))
        # The harmonic at half the output rate is real and has no mirror bin, so it takes 1/M, not 2/M.
        scale = 1.0 / size if 2 * m == ratio else 2.0 / size
        amplitudes.append(2 * np.pi * f_out * scale * line)

    with np.errstate(divide="ignore"):
        return float(20 * np.log10(max(amplitudes) / 2))


def window_charge(time, current, start, stop):
    """Integral of the current over [start, stop], by trapezoids on the simulated points."""
    time, current = _checked(time, current)
    start = _finite("start", start)
    stop = _finite("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is not inside the run ({time[0]:.4e} to {time[-1]:.4e} s)")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


def power_mw(time, current, vdd, start, stop):
    """Average supply power over [start, stop] in mW, from the current drawn from the supply."""
    vdd = _finite("vdd", vdd)
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    charge = window_charge(time, current, start, stop)

    power = 1e3 * vdd * charge / (stop - start)
    if power < 0:
        raise MeasureError("the supply delivers negative power, so the current sign is reversed")
    return float(power)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------
def step_response(errors, step_cycle, after=32, before=8):
    """Errors of the cycles after the step cycle, less the mean of the cycles before it."""
    after = _count("after", after)
    before = _count("before", before)
    errors = _series("errors", errors, 1)
    step = _whole("step_cycle", step_cycle, 0)
    if step < before or step + after >= errors.size:
        raise MeasureError(f"{errors.size} cycles cannot hold {before} before and {after} after cycle {step}")
    baseline = np.mean(errors[step - before:step])
    return errors[step + 1:step + 1 + after] - baseline


def agreement_pct(model, transistors):
    """Largest model-to-transistor difference as a share of the largest transistor response, in %."""
    model = _series("model", model, 1)
    transistors = _series("transistors", transistors, 1)
    if model.shape != transistors.shape:
        raise MeasureError(f"model has {model.size} cycles and transistors {transistors.size}")
    peak = np.max(np.abs(transistors))
    if peak == 0:
        raise MeasureError("the transistor response is zero everywhere")
    return float(100 * np.max(np.abs(model - transistors)) / peak)
