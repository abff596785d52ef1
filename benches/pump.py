# ==============================================================================
# pump.py  --  pump currents and buffer offset over vctl
# ==============================================================================
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from mdllbench import ROOT, band_bits, control_lines, pwl, trim_bits  # noqa: E402
from spicerun import BenchError, corner, fail, printed, report, simulate, table  # noqa: E402

BANDS        = 8
V_START      = 0.6
V_BEYOND     = 0.05                  # sweep end above the simulated preset
V_STEP       = 0.02
V_ICP        = 0.9                   # second point where Icp is reported
PRESET_MAX   = 0.70                  # highest preset expected, as a share of vdd
HOLD         = 1e-6                  # time on each level of the staircase
TRIM_HOLD    = 6e-6                  # time at the preset after each staircase, for the DAC to settle
RAMP         = 0.2e-6
EARLY        = 0.5e-6                # settling check, this long before a level's end
SETTLED_I    = 5e-4                  # largest relative current change over EARLY
SETTLED_V    = 1e-4                  # largest vbuf change over EARLY, in V
SETTLED_TRIM = 0.01                  # largest relative trim current change over EARLY
TRIM_ENDS    = (-32, 31)
TRIM_COPY    = {-32: "sink", 31: "idle"}   # pump copy that holds each trim end from the start

# Steering states of the detector's switches. Each pump copy has its isrc and isnk
# held by zero-volt sources on vctl (switch on) or on its own vbuf (switch off).
# The sink copy is a second idle pump, which holds the other trim end.
STATES = {
    "match": ("vctl", "vctl"),
    "down":  ("vbuf", "vctl"),
    "up":    ("vctl", "vbuf"),
    "idle":  ("vbuf", "vbuf"),
}
COPIES = {**STATES, "sink": ("vbuf", "vbuf")}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def trim_nets(state):
    """Trim code nets of one pump copy, with their levels. Copies at the same code share them."""
    code = next((code for code, copy in TRIM_COPY.items() if copy == state), 0)
    label = "zero" if code == 0 else "neg" if code < 0 else "pos"
    return {f"{name}_{label}": value for name, value in trim_bits(code).items()}


def pump_copy(state):
    """One pump with its vctl, isrc and isnk through their own ammeters."""
    up, down = COPIES[state]
    ctl, buf = f"vctl_{state}", f"vbuf_{state}"
    up_node = ctl if up == "vctl" else buf
    down_node = ctl if down == "vctl" else buf
    return [
        f"vfeed_{state} vctl {ctl} 0",
        f"vup_{state} isrc_{state} {up_node} 0",
        f"vdn_{state} {down_node} isnk_{state} 0",
        f"xpump_{state} {ctl} band0 band1 band2 {' '.join(trim_nets(state))} ibias "
        f"isrc_{state} isnk_{state} {buf} vdd 0 charge_pump",
    ]


def staircase(vdd):
    """vctl levels from V_START past the highest expected preset."""
    count = int(np.ceil((PRESET_MAX * vdd + V_BEYOND - V_START) / V_STEP - 1e-9)) + 1
    return V_START + V_STEP * np.arange(count)


def band_length(count):
    """One band's share of the transient: a lead, the staircase and the hold at the preset."""
    return (count + 1) * HOLD + TRIM_HOLD


def band_start(band, count):
    """Start of a band's first measured level, one unmeasured HOLD after the band switch."""
    return band * band_length(count) + HOLD


def trim_start(band, count):
    """Start of a band's hold at the preset, where the trim ends are read."""
    return band_start(band, count) + count * HOLD


def timeline(count):
    """PWL text of the staircase and of the preset shift, and the band bits' steps, over all bands.

    Each band opens with one HOLD a step below V_START, so that its first level
    starts with the same 20 mV ramp as the others. The hold at the preset
    follows the staircase, with the shift source adding what the deck computes.
    """
    lead = V_START - V_STEP
    stair, shift = [f"0 {lead:.4f}"], ["0 0"]
    steps = {name: [] for name in band_bits(0)}
    for band in range(BANDS):
        begin = band_start(band, count)
        if band:
            stair.append(f"{begin - HOLD + RAMP:.4e} {lead:.4f}")
            shift.append(f"{begin - HOLD + RAMP:.4e} 0")
        for index in range(count):
            level = V_START + V_STEP * index
            at = begin + index * HOLD
            stair += [f"{at:.4e} {level - V_STEP:.4f}" if index == 0 else "", f"{at + RAMP:.4e} {level:.4f}",
                      f"{at + HOLD:.4e} {level:.4f}"]
        trims, end = trim_start(band, count), (band + 1) * band_length(count)
        stair += [f"{trims + RAMP:.4e} {lead:.4f}", f"{end:.4e} {lead:.4f}"]
        shift += [f"{trims:.4e} 0", f"{trims + RAMP:.4e} $shift", f"{end:.4e} $shift"]
        for name, value in band_bits(band).items():
            steps[name].append((begin - HOLD, value))
    return " ".join(point for point in stair if point), " ".join(shift), steps


def deck(vdd):
    """Every band's staircase at trim 0 and both trim ends at the preset, in one transient.

    vctl steps through a staircase in a transient run, because a dc sweep needs a
    few hundred Newton iterations a point in the sink's cascoded diode loop and
    then falls back on gmin stepping, several times slower. For the same reason
    each operating point costs seconds, so the bands follow one another in a
    single transient. An operating point can also stop early in the trim DAC's
    nanoampere mirrors, so the trim currents come from the transient too. The
    two copies with both outputs on their own vbuf hold codes -32 and 31
    throughout, because after a code change the DAC's gate lines take up to 5 us
    to settle to 1% in the slow bands. Their feed sources carry the DAC current
    alone, where the match copy would give it as the difference of up and down
    currents a hundred times larger, which moved it by up to 1.7%. The figures
    check that every level and trim end has settled.
    """
    count = staircase(vdd).size
    stair, shift, steps = timeline(count)
    vectors = ["v(vctl)", "i(vfeed_sink)"] + [f"i(vup_{state}) i(vdn_{state}) i(vfeed_{state}) v(vbuf_{state})"
                                              for state in STATES]
    lines = [
        f".include {ROOT}/benches/driver.spice",
        f"vdd_ip vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, {"en": 1, "preset": 1}),
        *control_lines(vdd, {name: value for state in COPIES for name, value in trim_nets(state).items()}),
    ]
    for name, points in steps.items():
        lines += [f"v{name}_source {name}_source 0 pwl({pwl(points, vdd)})",
                  f"x{name}_driver {name}_source {name} vdrive 0 bench_driver"]
    lines += [
        "",
        "xbias en ibias vdd 0 bias",
        "xfilter preset_v preset vdd 0 loop_filter",
        "",
        "* measurement fixture on vctl",
        f"vhold stair 0 pwl({stair})",
        "vshift vctl stair 0",
    ]
    for state in COPIES:
        lines += pump_copy(state)
    lines += [
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "let preset_v = v(preset_v)",
        "print preset_v",
        f"let shift = preset_v - {V_START - V_STEP}",
        'set shift = "$&shift"',
        "destroy all",
        f"alter @vshift[pwl] = [ {shift} ]",
        f"tran {RAMP / 10:.3e} {BANDS * band_length(count):.4e} 0 {RAMP / 2:.3e}",
        f"wrdata pump.txt {' '.join(vectors)}",
        ".endc",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def mismatch_pct(up, down):
    """Largest |Iup - Idn| over their mean, in percent."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.size == 0 or up.shape != down.shape:
        raise BenchError(f"{up.size} up and {down.size} down currents")
    mean = (up + down) / 2
    if not np.all(mean > 0) or not np.all(np.isfinite(mean)):
        raise BenchError("an up or down current is not positive")
    return float(np.max(100 * np.abs(up - down) / mean))


def offset_mv(vctl, vbuf):
    """Largest |vbuf - vctl| in mV."""
    vctl, vbuf = np.asarray(vctl, float), np.asarray(vbuf, float)
    if vctl.size == 0 or vctl.shape != vbuf.shape or not np.all(np.isfinite(vbuf - vctl)):
        raise BenchError(f"{vctl.size} control and {vbuf.size} buffer voltages")
    return float(np.max(np.abs(vbuf - vctl)) * 1e3)


def segment(wave, start, stop, what):
    """The columns of WAVE from START to STOP, with time counted from START."""
    time = wave.get("time")
    if time is None:
        raise BenchError(f"{what}: the transient file holds no time")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{what}: the transient ended at {time[-1] * 1e6:.2f} us, before {stop * 1e6:.2f} us")
    inside = (time > start) & (time < stop)
    part = {"time": np.concatenate([[0.0], time[inside] - start, [stop - start]])}
    for name, values in wave.items():
        if name != "time":
            part[name] = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return part


def levels(wave, band):
    """The staircase's settled values, read at the end of every level."""
    time = wave.get("time")
    if time is None or "v(vctl)" not in wave:
        raise BenchError(f"band {band}: the staircase file holds no time or v(vctl)")
    count = int(round(time[-1] / HOLD))
    ends = HOLD * np.arange(1, count + 1) - 1e-9
    if count < 2 or ends[-1] > time[-1]:
        raise BenchError(f"band {band}: the staircase ended at {time[-1] * 1e6:.2f} us")
    found = {}
    for name, values in wave.items():
        if name == "time":
            continue
        found[name] = np.interp(ends, time, values)
        before = np.interp(ends - EARLY, time, values)
        if name.startswith("v(vbuf"):
            drift = np.max(np.abs(found[name] - before))
            unsettled = drift > SETTLED_V
        elif name.startswith("i(vup") or name.startswith("i(vdn"):
            drift = np.max(np.abs(found[name] - before) / np.maximum(np.abs(found[name]), 1e-12))
            unsettled = drift > SETTLED_I
        else:
            unsettled = False
        if unsettled:
            raise BenchError(f"band {band}: {name} had not settled at the end of a level ({drift:.3g})")
    return found


def sweep(wave, preset, band):
    """The band's points from V_START to the sweep end, checked to span it."""
    vctl = wave.get("v(vctl)")
    if vctl is None:
        raise BenchError(f"band {band}: the sweep holds no v(vctl)")
    if vctl[0] > V_START + 1e-6 or vctl[-1] < preset + V_BEYOND - V_STEP:
        raise BenchError(f"band {band}: the sweep ran from {vctl[0]:.3f} to {vctl[-1]:.3f} V")
    missing = [name for state in STATES for name in (f"i(vup_{state})", f"i(vdn_{state})", f"v(vbuf_{state})")
               if name not in wave]
    if missing:
        raise BenchError(f"band {band}: the sweep lacks {', '.join(missing)}")
    inside = vctl <= preset + V_BEYOND + 1e-6
    return {name: np.asarray(values)[inside] for name, values in wave.items()}


def trim_settled(wave, band, code):
    """Trim current at the end of the hold, from the copy that holds CODE, checked to have settled within SETTLED_TRIM.

    The copy's feed source carries the current that the DAC drives into vctl,
    with the opposite sign."""
    name = f"i(vfeed_{TRIM_COPY[code]})"
    time = wave.get("time")
    if time is None or name not in wave:
        raise BenchError(f"band {band}, trim {code}: the trim run lacks time or {name}")
    if time[-1] < TRIM_HOLD * (1 - 1e-6):
        raise BenchError(f"band {band}, trim {code}: the trim run ended at {time[-1] * 1e6:.2f} us")
    end, before = (-np.interp(at, time, wave[name]) for at in (TRIM_HOLD - 1e-9, TRIM_HOLD - EARLY))
    if abs(end - before) > SETTLED_TRIM * abs(end):
        raise BenchError(f"band {band}, trim {code}: the trim current moved from {before * 1e9:.2f} to "
                         f"{end * 1e9:.2f} nA near the end of its run")
    return end


def figures(waves, preset, trims):
    """Printed figures as (name, value, digits), from each band's sweep and trim currents."""
    if len(waves) != BANDS:
        raise BenchError(f"{len(waves)} band sweeps, {BANDS} expected")
    rows, worst_match, worst_offset = [("preset_v", preset, 4)], [], []
    for band, wave in enumerate(waves):
        points = sweep(wave, preset, band)
        vctl, up, down = points["v(vctl)"], points["i(vup_match)"], points["i(vdn_match)"]
        worst_match.append(mismatch_pct(up, down))
        worst_offset.append(max(offset_mv(vctl, points[f"v(vbuf_{state})"]) for state in STATES))

        icp = (up + down) / 2
        rows += [
            (f"icp_preset_ua_b{band}", 1e6 * np.interp(preset, vctl, icp), 4),
            (f"icp_0v9_ua_b{band}", 1e6 * np.interp(V_ICP, vctl, icp), 4),
            (f"match_pct_b{band}", worst_match[-1], 3),
            (f"offset_mv_b{band}", worst_offset[-1], 3),
        ]
        for code in TRIM_ENDS:
            rows.append((f"trim_{'neg' if code < 0 else 'pos'}_na_b{band}", 1e9 * trims[band, code], 4))
        low, high = TRIM_ENDS
        rows.append((f"trim_step_na_b{band}", 1e9 * (trims[band, high] - trims[band, low]) / (high - low), 4))
    return rows + [("pump_match_pct", max(worst_match), 3), ("buffer_offset_mv", max(worst_offset), 3)]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    where = corner()
    log = simulate("pump", deck(where["vdd"]), where, title="pump currents and buffer offset")
    preset = printed(log, "preset_v")[0]
    wave = table(where["dir"] / "pump.txt")

    count = staircase(where["vdd"]).size
    waves = [levels(segment(wave, band_start(band, count), band_start(band, count) + count * HOLD, f"band {band}"), band)
             for band in range(BANDS)]
    trims = {}
    for band in range(BANDS):
        hold = segment(wave, trim_start(band, count), trim_start(band, count) + TRIM_HOLD, f"band {band}, trims")
        for code in TRIM_ENDS:
            trims[band, code] = trim_settled(hold, band, code)

    for name, value, digits in figures(waves, preset, trims):
        report(name, value, digits)
    report("cpu_s", cpu_seconds(), 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        fail(str(error))
