# ==============================================================================
# detector.py  --  static phase error of the injected edge, with trim
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                   # noqa: E402
from mdllbench import (band_bits, clock_pwl, control_lines, free_running, preset_voltage, pwl,  # noqa: E402
                       top, trim_bits)
from spicerun import BenchError, corner, report, simulate, table   # noqa: E402

RATIO     = 8
T0        = 2e-9           # first reference rising edge
DELTA_V   = 0.006          # half the spacing of the two lock-search plateaus
TRIM_TEST = 16             # code applied on the third plateau
SKEWS_PS  = (-12, -6, -3, 0, 3, 6, 12)
STEP      = "5p"


# ------------------------------------------------------------------------------
# Band and first guess
# ------------------------------------------------------------------------------
def band_and_guess(where, preset, f_target, label):
    """Band as the band search picks it, and the control voltage where it runs at f_target."""
    threshold = 33 / 32 * f_target
    code, seen = 0, {}
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        seen[trial] = free_running(where, trial, [preset], f"{label}_band{trial}", f_target)[0]
        if seen[trial] >= threshold:
            code = trial
    if code not in seen:
        seen[code] = free_running(where, code, [preset], f"{label}_band{code}", f_target)[0]
    if seen[code] < threshold:
        raise BenchError(f"no band counts 33 at the preset for {f_target / 1e6:.0f} MHz")
    volts = np.array([0.75, 0.5 * (0.75 + preset), preset])
    freqs = free_running(where, code, list(volts), f"{label}_curve", f_target)
    fit = np.polyfit(volts, freqs - f_target, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and 0.6 <= root.real <= preset + 0.05]
    if not roots:
        raise BenchError(f"band {code} does not reach {f_target / 1e6:.0f} MHz between 0.6 V and the preset")
    return code, float(min(roots, key=lambda root: abs(root - volts[1])))


# ------------------------------------------------------------------------------
# Lock point from net charge
# ------------------------------------------------------------------------------
def plateau_run(where, f_ref, code, volts, label):
    """Whole MDLL with vctl held by a fixture source on three plateaus.

    The fixture stands where the loop capacitor's voltage would be, and its current
    is the pump's net charge. Plateaus: volts[0], volts[1], then volts[1] with the
    trim test code. Changes are made just after a falling reference edge, and each
    plateau's second cycle, from falling edge to falling edge, is measured.
    """
    vdd, period = where["vdd"], 1 / f_ref
    rising = T0 + period * np.arange(10)
    falling = rising + period / 2
    guard = 0.3e-9
    hold = [(0.0, volts[0]), (falling[4] + guard, volts[0]), (falling[4] + guard + 100e-12, volts[1])]
    fixture = " ".join(f"{time:.6e} {value:.5f}" for time, value in hold)
    trim = trim_bits(TRIM_TEST)
    extra = control_lines(vdd, band_bits(code) | {"en": 1, "preset": 0})
    for bit, value in trim.items():
        source = f"pwl({pwl([(falling[6] + guard, 1)], vdd)})" if value else "0"
        extra += [f"v{bit}_source {bit}_source 0 {source}", f"x{bit}_driver {bit}_source {bit} vdrive 0 bench_driver"]
    extra += [
        f"vref_source ref_source 0 pwl({clock_pwl(rising, falling, vdd)})",
        f"vinject_source inject_en_source 0 pwl({pwl([(falling[1], 1)], vdd)})",
        "xinject_driver inject_en_source inject_en vdrive 0 bench_driver",
        f"vpump_source pump_en_source 0 pwl({pwl([(falling[2], 1)], vdd)})",
        "xpump_driver pump_en_source pump_en vdrive 0 bench_driver",
        "* measurement fixture on vctl",
        f"vhold vctl 0 pwl({fixture})",
    ]
    stop = falling[8] + 0.1e-9
    body = "\n".join([
        top(vdd, extra),
        ".save v(ref_in) v(xdut.refb) v(xdut.fb) v(xdut.xring.n1) i(vhold)",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {STEP} {stop:.4e} 0 {STEP}",
        f"wrdata {label}.txt v(ref_in) v(xdut.refb) v(xdut.fb) v(xdut.xring.n1) i(vhold)",
        ".endc",
    ])
    simulate(label, body, where)
    return table(where["dir"] / f"{label}.txt"), falling


def cycle_figures(wave, falling, index, vdd):
    """Net charge, detector error and mux error for the comparison inside window index."""
    time = wave["time"]
    start, stop = falling[index], falling[index + 1]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(wave["i(vhold)"][inside], time[inside])

    level = vdd / 2
    refb = measure.crossings(time, wave["v(xdut.refb)"], level)
    fb = measure.crossings(time, wave["v(xdut.fb)"], level)
    mux = measure.crossings(time, wave["v(xdut.xring.n1)"], level, rising=False)
    compared = refb[(refb > start) & (refb < stop)]
    if compared.size != 1:
        raise BenchError(f"{compared.size} reference edges at the mux in window {index}")
    t_refb = compared[0]
    t_fb = fb[np.argmin(abs(fb - t_refb))]
    after = mux[mux > t_refb]
    if after.size == 0:
        raise BenchError(f"no mux edge after the injected edge in window {index}")
    delay_refb = after[0] - t_refb

    # the ring's own edge one output cycle earlier passes the fb branch
    before = fb[(fb < t_refb - 0.5 / (RATIO / (falling[1] - falling[0]))) & (fb > start)]
    if before.size == 0:
        raise BenchError(f"no ring edge ahead of the comparison in window {index}")
    own = mux[mux > before[-1]]
    delay_fb = own[0] - before[-1]

    return {
        "charge": charge,
        "detector": t_fb - t_refb,
        "mux": (t_refb + delay_refb) - (t_fb + delay_fb),
    }


# ------------------------------------------------------------------------------
# Arbiter balance
# ------------------------------------------------------------------------------
def arbiter_balance(where, volts):
    """Detector error at which the captured early flips, from skewed comparisons at 80 MHz.

    The detector and pump alone, with vctl held, refb and fb from bench drivers
    and sel held high, so that only the arbiter and gating are measured.
    """
    vdd, period = where["vdd"], 1 / 80e6
    count = len(SKEWS_PS)
    rising = T0 + period * np.arange(count + 3)
    falling = rising + period / 2
    skew = np.array([0.0, 0.0] + [value * 1e-12 for value in SKEWS_PS] + [0.0])
    fb_rising = rising + skew
    fb_falling = rising + period / 8
    lines = [
        f".include {Path(__file__).resolve().parents[1]}/benches/driver.spice",
        f"vdd_ip vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, {"en": 1, "sel": 1, "inject_en": 1, "pump_en": 1} | band_bits(2) | trim_bits(0)),
        f"vrefb_source refb_source 0 pwl({clock_pwl(rising, falling, vdd)})",
        "xrefb_driver refb_source refb vdrive 0 bench_driver",
        f"vfb_source fb_source 0 pwl({clock_pwl(fb_rising, fb_falling, vdd)})",
        "xfb_driver fb_source fb vdrive 0 bench_driver",
        "xdetector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd 0 detector",
        "xpump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd 0 charge_pump",
        "xfilter vctl preset vdd 0 loop_filter",
        "xbias en ibias vdd 0 bias",
        "vpreset_source preset_source 0 0",
        "xpreset_driver preset_source preset vdrive 0 bench_driver",
        "* measurement fixture on vctl",
        f"vhold vctl 0 {volts:.4f}",
        "* gear, because trap stops with too small a time step at a sharp refb edge at ss",
        ".options method=gear",
        ".save v(refb) v(fb) v(early)",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {STEP} {falling[-1] + 0.1e-9:.4e} 0 {STEP}",
        "wrdata arbiter.txt v(refb) v(fb) v(early)",
        ".endc",
    ]
    simulate("arbiter", "\n".join(lines), where)
    wave = table(where["dir"] / "arbiter.txt")
    time = wave["time"]
    refb = measure.crossings(time, wave["v(refb)"], vdd / 2)
    fb = measure.crossings(time, wave["v(fb)"], vdd / 2)
    errors, decisions = [], []
    for index in range(2, count + 2):
        t_refb = refb[np.argmin(abs(refb - rising[index]))]
        t_fb = fb[np.argmin(abs(fb - rising[index]))]
        errors.append(t_fb - t_refb)
        decisions.append(np.interp(rising[index + 1], time, wave["v(early)"]) > vdd / 2)
    order = np.argsort(errors)
    errors, decisions = np.array(errors)[order], np.array(decisions)[order]
    flips = [index for index in range(len(errors) - 1) if decisions[index] != decisions[index + 1]]
    if len(flips) != 1 or decisions[-1] != True:  # noqa: E712
        raise BenchError(f"early does not flip once from 0 to 1 across the skews: {list(map(int, decisions))}")
    return 0.5 * (errors[flips[0]] + errors[flips[0] + 1])


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
def trim_search(error_at_zero, step, balance):
    """Successive approximation from 100000 (offset binary), as the logic runs it.

    error_at_zero and step give the detector error at the lock point for each code.
    early is 1 where that error lies above the arbiter's balance point, and a set
    bit is kept while early asks for a later ring, which a positive code gives.
    """
    offset = 0
    for bit in range(5, -1, -1):
        trial = offset | (1 << bit)
        code = trial - 32
        early = error_at_zero + code * step > balance
        keep = early if step < 0 else not early
        if keep:
            offset = trial
    return offset - 32


def frequency(where, preset, f_ref, label, balance):
    vdd = where["vdd"]
    code, guess = band_and_guess(where, preset, RATIO * f_ref, label)

    # another run, centred on the last estimate, while that lies outside the plateaus
    for attempt in range(3):
        volts = (guess - DELTA_V, guess + DELTA_V)
        wave, falling = plateau_run(where, f_ref, code, volts, f"{label}_plateaus{attempt}")
        low, high, trimmed = (cycle_figures(wave, falling, index, vdd) for index in (3, 5, 7))
        slope = (high["charge"] - low["charge"]) / (volts[1] - volts[0])
        if slope == 0:
            raise BenchError("net charge does not move with vctl")
        lock = volts[0] - low["charge"] / slope
        share = (lock - volts[0]) / (volts[1] - volts[0])
        if -0.5 <= share <= 1.5:
            break
        guess = lock
    else:
        raise BenchError(f"the lock point {lock:.4f} V lies outside the plateaus {volts} after three runs")

    def at(name, where_v):
        return low[name] + (high[name] - low[name]) * (where_v - volts[0]) / (volts[1] - volts[0])

    unit_volts = -(trimmed["charge"] - high["charge"]) / TRIM_TEST / slope
    detector_step = (high["detector"] - low["detector"]) / (volts[1] - volts[0]) * unit_volts
    mux_step = (high["mux"] - low["mux"]) / (volts[1] - volts[0]) * unit_volts
    chosen = trim_search(at("detector", lock), detector_step, balance)
    trimmed_lock = lock + chosen * unit_volts

    report("band", code)
    report("vctl_lock_v", lock)
    report("detector_error_ps", at("detector", lock) * 1e12)
    report("mux_skew_ps", (at("mux", lock) - at("detector", lock)) * 1e12)
    report("untrimmed_error_ps", abs(at("mux", lock)) * 1e12)
    report("trim_code", chosen)
    report("trim_step_ps", abs(mux_step) * 1e12)
    report("trim_range_ps", abs(mux_step) * 63 * 1e12)
    report("trimmed_error_ps", abs(at("mux", trimmed_lock)) * 1e12)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-mhz", type=float, nargs="+", default=[80.0, 40.0])
    where = corner()
    preset = preset_voltage(where)
    report("preset_v", preset)
    balance = arbiter_balance(where, 1.1)
    report("arbiter_balance_ps", balance * 1e12)
    for f_ref in parser.parse_args().ref_mhz:
        frequency(where, preset, f_ref * 1e6, f"ref{f_ref:.0f}", balance)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
