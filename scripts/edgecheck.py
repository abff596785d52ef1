# ==============================================================================
# edgecheck.py  --  skipped injections and runt pulses
# ==============================================================================
import numpy as np

from measure import MeasureError, _checked, _edges, _finite, crossings


def mux_delay(fb_rises, mux_falls):
    """Median delay from a rise of fb to the next fall of the mux output, in s."""
    fb = _edges("fb_rises", fb_rises, 1)
    mux = _edges("mux_falls", mux_falls, 1)
    before = np.searchsorted(fb, mux) - 1
    kept = before >= 0
    if not np.any(kept):
        raise MeasureError("no mux fall follows a rise of fb")
    return float(np.median(mux[kept] - fb[before[kept]]))


def skipped_cycles(refb_rises, fb_rises, mux_falls, period, resolve):
    """True for each compared refb rise whose cycle passed the ring's own edge instead of refb.

    The mux output falls one mux delay after the edge that it passes, so a cycle
    is skipped where its first fall after refb lies nearer the ring's next fb
    rise than refb. A refb within resolve of that fb rise passes the same edge
    and counts as injected, and a refb after the ring's own edge is waited for,
    however long the ring has been held. The mux output must fall within an
    output period of the next fb rise.
    """
    refb = _edges("refb_rises", refb_rises, 1)
    fb = _edges("fb_rises", fb_rises, 2)
    mux = _edges("mux_falls", mux_falls, 1)
    period = _finite("period", period)
    resolve = _finite("resolve", resolve)
    if period <= 0 or resolve < 0:
        raise MeasureError("period must be positive and resolve not negative")
    delay = mux_delay(fb, mux)

    skipped = []
    for index, edge in enumerate(refb):
        own = fb[fb > edge]
        after = mux[mux > edge]
        if own.size == 0:
            raise MeasureError(f"fb does not rise after refb rise {index} at {edge:.4e} s")
        if after.size == 0 or after[0] > own[0] + period:
            raise MeasureError(f"the mux output does not fall within an output period of refb rise {index}")
        lead = own[0] - edge
        skipped.append(bool(lead > resolve and after[0] - delay > edge + lead / 2))
    return np.array(skipped)


def runts(time, value, vdd, start=None, stop=None, low=0.1, high=0.9):
    """Mid-supply crossings that start a runt, a pulse whose extreme misses low or high of vdd.

    A pulse runs from one mid-supply crossing to the next. Pulses cut by the
    window's ends are not judged.
    """
    time, value = _checked(time, value)
    vdd = _finite("vdd", vdd)
    if vdd <= 0 or not 0 < low < 0.5 < high < 1:
        raise MeasureError("vdd must be positive, with 0 < low < 0.5 < high < 1")
    start = time[0] if start is None else _finite("start", start)
    stop = time[-1] if stop is None else _finite("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is not inside the run ({time[0]:.4e} to {time[-1]:.4e} s)")

    level = vdd / 2
    ups = crossings(time, value, level)
    downs = crossings(time, value, level, rising=False)
    marks = np.concatenate((ups, downs))
    upward = np.concatenate((np.ones(ups.size, bool), np.zeros(downs.size, bool)))
    order = np.argsort(marks)
    marks, upward = marks[order], upward[order]
    inside = (marks >= start) & (marks <= stop)
    marks, upward = marks[inside], upward[inside]

    found = []
    for begin, end, rising in zip(marks[:-1], marks[1:], upward[:-1]):
        span = value[(time >= begin) & (time <= end)]
        if rising and (span.size == 0 or span.max() < high * vdd):
            found.append(begin)
        if not rising and (span.size == 0 or span.min() > low * vdd):
            found.append(begin)
    return np.array(found)
