# ==============================================================================
# windowcases.py  --  early-reference cases of the injection window
# ==============================================================================
import numpy as np

import measure

RATIO    = 8
REFERENCE = 2                          # settled cycles that give the mux and ring delays


def reference_edges(first, period, settle, early):
    """Rising reference edges: SETTLE + 1 on time, each early one followed by one on time, and a last on time."""
    if settle < REFERENCE + 1:
        raise measure.MeasureError(f"{settle} settling cycles, {REFERENCE + 1} at least")
    shifts = np.zeros(settle + 1 + 2 * len(early) + 1)
    for index, amount in enumerate(early):
        if not np.isfinite(amount) or amount < 0:
            raise measure.MeasureError(f"early shift {amount} is not a finite time of 0 or more")
        shifts[settle + 1 + 2 * index] = amount
    return first + period * np.arange(shifts.size) - shifts


def _after(edges, time, within):
    found = edges[(edges > time) & (edges <= time + within)]
    return found[0] if found.size else None


def _cycle(refb, fb, n1_rises, n1_falls, edge, period, stage):
    """refb's rise, n1's pulse around it and the fb rise that the pulse's start makes, in one cycle."""
    t_refb = _after(refb, edge, period / 2)
    if t_refb is None:
        raise measure.MeasureError(f"no refb rise within half a period of the reference edge at {edge:.4e} s")
    t_fall = _after(n1_falls, t_refb, 8 * stage)
    if t_fall is None:
        raise measure.MeasureError(f"the mux output did not fall within 8 stage delays of refb at {t_refb:.4e} s")
    starts = n1_rises[(n1_rises < t_fall) & (n1_rises > t_fall - 10 * stage)]
    if starts.size == 0:
        raise measure.MeasureError(f"no mux output rise in the 10 stage delays before its fall at {t_fall:.4e} s")
    return t_refb, starts[-1], t_fall


def cases(wave, rising, settle, count, vdd, stage, names):
    """Figures of each early case: skew, injected or skipped, n1's pulse, fb's peak and the edge count.

    names are the columns of refb, fb, the mux output n1 and the output clock.
    The ring's own compared edge comes a fixed delay after n1's rise, which the
    settled cycles give, so the skew is known even where the pulse died. A case
    is injected when n1 fell nearer to refb's edge plus the mux delay than to the
    own edge's.
    """
    refb_name, fb_name, n1_name, out_name = names
    time = wave["time"]
    level = 0.5 * vdd
    refb = measure.crossings(time, wave[refb_name], level)
    fb = measure.crossings(time, wave[fb_name], level)
    n1_rises = measure.crossings(time, wave[n1_name], level)
    n1_falls = measure.crossings(time, wave[n1_name], level, rising=False)
    out = measure.crossings(time, wave[out_name], level)
    rising = np.asarray(rising, float)
    if rising.size != settle + 2 * count + 2:
        raise measure.MeasureError(f"{rising.size} reference edges for {settle} settling cycles and {count} cases")
    period = float(np.median(np.diff(rising)))
    out_period = period / RATIO

    # settled cycles
    own_delay, mux_delay = [], []
    for edge in rising[settle - REFERENCE + 1:settle + 1]:
        t_refb, t_rise, t_fall = _cycle(refb, fb, n1_rises, n1_falls, edge, period, stage)
        t_fb = _after(fb, t_rise + 2 * stage, 4 * stage)
        if t_fb is None:
            raise measure.MeasureError(f"no fb rise after the mux output's rise at {t_rise:.4e} s in a settled cycle")
        own_delay.append(t_fb - t_rise)
        mux_delay.append(t_fall - t_refb)
    own_delay, mux_delay = float(np.median(own_delay)), float(np.median(mux_delay))
    delay = measure.output_delay(rising[settle - REFERENCE + 1:settle + 1], out, out_period)

    found = []
    for index in range(count):
        cycle = settle + 1 + 2 * index
        t_refb, t_rise, t_fall = _cycle(refb, fb, n1_rises, n1_falls, rising[cycle], period, stage)
        t_own = t_rise + own_delay
        span = (time >= t_own - stage) & (time <= t_own + 3 * stage)
        if not np.any(span):
            raise measure.MeasureError(f"the waveform holds no point near the own edge at {t_own:.4e} s")
        edges = measure.cycle_edges(rising[cycle:cycle + 2], out, delay, out_period)
        found.append({
            "skew_td": (t_own - t_refb) / stage,
            "injected": bool(t_fall - mux_delay < 0.5 * (t_refb + t_own)),
            "n1_width_td": (t_fall - t_rise) / stage,
            "fb_peak_pct": 100.0 * float(np.max(wave[fb_name][span])) / vdd,
            "edges": edges[0],
        })
    return found


def _level_time(time, value, level, after, rising):
    edges = measure.crossings(time, value, level, rising=rising)
    edges = edges[edges > after]
    return edges[0] if edges.size else None


def select_timing(wave, rising, settle, vdd, names, cycles=REFERENCE):
    """Sample-to-select time, the select's lead before refb and the clear's margin before fb falls.

    Taken over the CYCLES settled reference cycles that end at SETTLE and the
    worst of them kept: the longest time from out's rise at mid-swing until sel_i is above 90%
    and selb_i below 10% of the supply, the shortest time from that point to
    refb's rise, and the shortest time from sel_i below 10% and selb_i above 90%
    to the fall of fb that follows the injected edge. names are the columns of
    refb, fb, out, sel_i and selb_i.
    """
    refb_name, fb_name, out_name, sel_name, selb_name = names
    time = wave["time"]
    rising = np.asarray(rising, float)
    period = float(np.median(np.diff(rising)))
    refb = measure.crossings(time, wave[refb_name], 0.5 * vdd)
    fb_falls = measure.crossings(time, wave[fb_name], 0.5 * vdd, rising=False)
    outs = measure.crossings(time, wave[out_name], 0.5 * vdd)
    settle_time, lead, margin = [], [], []
    if not 1 <= cycles <= settle + 1:
        raise measure.MeasureError(f"{cycles} cycles asked of the select timing, {settle + 1} held")
    for edge in rising[settle - cycles + 1:settle + 1]:
        t_refb = _after(refb, edge, period / 2)
        if t_refb is None:
            raise measure.MeasureError(f"no refb rise within half a period of the reference edge at {edge:.4e} s")
        before = outs[(outs < t_refb) & (outs > t_refb - period / RATIO)]
        if before.size == 0:
            raise measure.MeasureError(f"no rise of out in the output period before refb at {t_refb:.4e} s")
        sample = before[-1]
        sel_on = _level_time(time, wave[sel_name], 0.9 * vdd, sample - period / (4 * RATIO), True)
        selb_off = _level_time(time, wave[selb_name], 0.1 * vdd, sample - period / (4 * RATIO), False)
        if sel_on is None or selb_off is None:
            raise measure.MeasureError(f"the select did not settle after the sample at {sample:.4e} s")
        settled = max(sel_on, selb_off)
        sel_off = _level_time(time, wave[sel_name], 0.1 * vdd, settled, False)
        selb_on = _level_time(time, wave[selb_name], 0.9 * vdd, settled, True)
        fall = _after(fb_falls, t_refb, period / RATIO)
        if sel_off is None or selb_on is None or fall is None:
            raise measure.MeasureError(f"no clear of the select or no fall of fb after refb at {t_refb:.4e} s")
        settle_time.append(settled - sample)
        lead.append(t_refb - settled)
        margin.append(fall - max(sel_off, selb_on))
    return {"select_s": max(settle_time), "lead_s": min(lead), "clear_margin_s": min(margin)}
