# ==============================================================================
# detector.py  --  static phase error of the injected edge, with trim
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                   # noqa: E402
from mdllbench import (ROOT, band_bits, characterise, clock_pwl, control_lines, curve_points, preset_voltage,  # noqa: E402
                       pwl, ring_free, trim_bits, voltage_at)
from spicerun import BenchError, corner, printed, report, simulate, table  # noqa: E402

RATIO     = 8
T0        = 2e-9                                # first reference rising edge
IDLE      = 1                                   # reference cycles ahead of the first comparison
HISTORY   = 2                                   # ring cycles ahead of the first comparison
SKEWS_PS  = (0, -6, 3, 9)                       # ring edge against the reference, first one long
EXTRA_PS  = (5, 12, 20, 30)                     # further skews where early does not flip
TRIM_TEST = 16
MAX_STEP  = "500p"


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------
def fixture(where, f_ref, code, vctl, label, skews=SKEWS_PS):
    """Detector, pump, divider and the ring's first stage, with single ring edges placed at will.

    The ring is opened after stage 3, and a bench driver drives stage 4, so that fb
    comes through stages 4 and 5 exactly as refb comes through their replicas.
    Each comparison is a short burst of ring cycles around one reference edge.
    inject_en is raised just ahead of the burst's last falling fb edge, so that
    the divider raises sel there as it does on the eighth edge, and dropped a
    quarter period later, which ends the comparison's reset and clears the
    count. The first burst is HISTORY cycles long and gives the mux delay of a
    ring edge that follows steady running. vhold holds vctl and its current is
    the pump's charge. The trim current is read from two operating points.
    """
    vdd, period = where["vdd"], 1 / f_ref
    out_period = period / RATIO
    reference = T0 + period * np.arange(IDLE + len(skews) + 1)
    rising = reference[IDLE:-1]
    edges, inject = [], []
    for index, (edge, skew) in enumerate(zip(rising, skews)):
        ring = edge + skew * 1e-12
        for cycle in range(HISTORY if index == 0 else 1, 0, -1):
            edges += [(ring - cycle * out_period, 1), (ring - (cycle - 0.5) * out_period, 0)]
        edges += [(ring, 1), (ring + out_period / 2, 0)]
        inject += [(ring - 0.85 * out_period, 1), (edge + period / 4, 0)]
    stop = rising[-1] + period

    bits = band_bits(code) | trim_bits(0) | {"en": 1, "preset": 0, "pump_en": 1}
    body = "\n".join([
        f".include {ROOT}/benches/driver.spice",
        f"vdd_ip vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, bits),
        f"vref_source ref_source 0 pwl({clock_pwl(reference, reference + period / 2, vdd)})",
        "xref_driver ref_source ref_in vdrive 0 bench_driver",
        f"vring_source ring_source 0 pwl({pwl(edges, vdd)})",
        "xring_driver ring_source drive vdrive 0 bench_driver",
        f"vinject_source inject_source 0 pwl({pwl(inject, vdd)})",
        "xinject_driver inject_source inject_en vdrive 0 bench_driver",
        "",
        "xring vctl band0 band1 band2 ref_in sel refb fb out drive pbias nbias vdd 0 ring_open",
        "xbuffer out clk_out vdd 0 clock_buffer",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "xdetector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd 0 detector",
        "xdivider fb both inject_en sel div vdd 0 divider",
        "xpump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd 0 charge_pump",
        "xfilter vctl preset vdd 0 loop_filter",
        "xbias en ibias vdd 0 bias",
        "* measurement fixture on vctl",
        f"vhold vctl 0 {vctl:.5f}",
        ".save v(refb) v(fb) v(xring.n1) v(early) i(vhold)",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "print i(vhold)",
        *[f"alter v{bit}_source dc = {value * vdd}" for bit, value in trim_bits(TRIM_TEST).items() if value],
        "op",
        "print i(vhold)",
        *[f"alter v{bit}_source dc = 0" for bit, value in trim_bits(TRIM_TEST).items() if value],
        f"tran 5p {stop:.4e} 0 {MAX_STEP}",
        f"wrdata {label}.txt v(refb) v(fb) v(xring.n1) v(early) i(vhold)",
        ".endc",
    ])
    log = simulate(label, body, where, title=f"detector fixture at {f_ref / 1e6:.0f} MHz")
    held = printed(log, "i(vhold)")
    if len(held) != 2:
        raise BenchError(f"{label}: {len(held)} operating points printed the vctl current, 2 expected")
    trim_current = (held[1] - held[0]) / TRIM_TEST
    return table(where["dir"] / f"{label}.txt"), rising, trim_current


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def comparisons(wave, rising, period, vdd):
    """Skew, net charge, mux delays and the captured early of every comparison.

    The skew is fb less refb at the detector. The net charge is the vctl current
    over one reference period centred on the comparison. early is read at the
    next rising reference edge, where the logic samples it.
    """
    time = wave["time"]
    level = vdd / 2
    refb = measure.crossings(time, wave["v(refb)"], level)
    fb = measure.crossings(time, wave["v(fb)"], level)
    mux = measure.crossings(time, wave["v(xring.n1)"], level, rising=False)
    out_period = period / RATIO
    if fb.size < 2 * len(rising) or mux.size < 2 * len(rising):
        raise BenchError(f"{fb.size} ring edges and {mux.size} mux edges for {len(rising)} comparisons")
    rows = []
    for index, edge in enumerate(rising):
        after = refb[(refb > edge) & (refb < edge + out_period)]
        if after.size != 1:
            raise BenchError(f"{after.size} refb edges after reference edge {index}")
        t_refb = after[0]
        t_fb = fb[np.argmin(abs(fb - t_refb))]
        if abs(t_fb - t_refb) > out_period / 4:
            raise BenchError(f"no ring edge near reference edge {index}")
        window = (time >= edge - period / 2) & (time <= edge + period / 2)
        charge = np.trapezoid(wave["i(vhold)"][window], time[window])
        injected = mux[mux > t_refb]
        before = fb[(fb < t_fb - out_period / 2) & (fb > edge - period / 2)]
        if injected.size == 0 or before.size == 0:
            raise BenchError(f"the mux passed no edge at comparison {index}")
        own = mux[mux > before[-1]]
        early = np.interp(min(edge + period, time[-1]), time, wave["v(early)"]) > level
        rows.append((t_fb - t_refb, charge, injected[0] - t_refb, own[0] - before[-1], early))
    return [np.array(column) for column in zip(*rows)]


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


def balance_point(skews, decisions):
    """Skew at which the captured early flips from 0 to 1."""
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order]
    flips = [index for index in range(len(skews) - 1) if decisions[index] != decisions[index + 1]]
    if len(flips) != 1 or not decisions[-1]:
        raise BenchError(f"early does not flip once from 0 to 1 across the skews: {list(map(int, decisions))}")
    return 0.5 * (skews[flips[0]] + skews[flips[0] + 1])


def figures(runs, period, vdd, trim_current):
    """Figures from the comparisons of one or more fixture runs, given as (wave, rising) pairs."""
    columns = [comparisons(wave, rising, period, vdd) for wave, rising in runs]
    skews, charges, delay_ref, delay_own, early = (np.concatenate(column) for column in zip(*columns))
    balance = balance_point(skews, early)

    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise BenchError("the net charge does not rise with the ring's lag")
    lock = -intercept / slope
    step = -trim_current * period / slope                   # lock point shift per code

    # the first burst follows steady running, so its own-edge delay stands for the ring's
    errors = delay_ref - delay_own[0] - skews
    error_slope, error_intercept = np.polyfit(skews, errors, 1)
    chosen = trim_search(lock, step, balance)
    trimmed = lock + chosen * step
    residual = charges - (slope * skews + intercept)

    report("arbiter_balance_ps", balance * 1e12)
    report("detector_error_ps", lock * 1e12)
    report("mux_skew_ps", (error_slope * lock + error_intercept - lock) * 1e12)
    report("untrimmed_error_ps", abs(error_slope * lock + error_intercept) * 1e12)
    report("trim_code", chosen)
    report("trim_step_ps", abs(error_slope * step) * 1e12)
    report("trim_range_ps", abs(error_slope * step) * 63 * 1e12)
    report("charge_fit_ps", np.sqrt(np.mean(residual ** 2)) / slope * 1e12, 3)
    report("trimmed_error_ps", abs(error_slope * trimmed + error_intercept) * 1e12)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-mhz", type=float, nargs="+", default=[80.0, 40.0])
    references = [value * 1e6 for value in parser.parse_args().ref_mhz]
    where = corner()
    vdd = where["vdd"]
    preset = preset_voltage(where)
    report("preset_v", preset)
    volts = curve_points(preset)
    found = characterise(where, ring_free, preset, [RATIO * f_ref for f_ref in references], volts)
    for f_ref, (code, seen, curve) in zip(references, found):
        vctl = voltage_at(volts, curve, RATIO * f_ref, preset)
        report("band", code)
        report("vctl_lock_v", vctl, 4)
        label = f"ref{f_ref / 1e6:.0f}"
        wave, rising, trim_current = fixture(where, f_ref, code, vctl, label)
        runs = [(wave, rising)]

        # a second run beyond the skews when mismatch puts the arbiter's balance outside them
        skews, _, _, _, early = comparisons(wave, rising, 1 / f_ref, vdd)
        if early.all() or not early.any():
            side = -1 if early.all() else 1
            start = skews.min() if early.all() else skews.max()
            extra = tuple(start * 1e12 + side * step for step in EXTRA_PS)
            wave, rising, _ = fixture(where, f_ref, code, vctl, f"{label}_extra", extra)
            runs.append((wave, rising))
        figures(runs, 1 / f_ref, vdd, trim_current)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
