# ==============================================================================
# divider_clear.py  --  count clear against the falling fb edges
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                   # noqa: E402
from mdllbench import (band_bits, characterise, clock_pwl, control_lines, curve_points, preset_voltage,  # noqa: E402
                       pwl, ring_free, top, trim_bits, voltage_at)
from spicerun import BenchError, corner, report, simulate, table  # noqa: E402

RATIO      = 8
F_REF      = 80e6
T0         = 2e-9                     # first reference rising edge
CYCLES     = 6                        # reference cycles in the injected run
STEP_CYCLE = 4                        # first cycle whose reference is a quarter output cycle early
SETTLE     = 3e-9                     # free ring start
FREE       = 6                        # fb periods timed in the free run
STEPS      = 100                      # time steps in one output period
SAVED      = "v(xdut.fb) v(xdut.refb) v(xdut.both) v(xdut.xdivider.clear)"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def clear_margin(wave, reference_edge, vdd):
    """Time from the count clear to the nearest falling fb edge.

    The clear is the one that the comparison of the next refb edge after
    REFERENCE_EDGE starts. The margin is the smaller of the time from the last
    falling fb edge to the start of the clear and the time from the end of the
    clear to the next falling fb edge.
    """
    time, level = wave["time"], vdd / 2
    refb = measure.crossings(time, wave["v(xdut.refb)"], level)
    refb = refb[refb > reference_edge]
    if refb.size == 0:
        raise BenchError(f"no refb edge after the reference edge at {reference_edge * 1e9:.3f} ns")
    both = measure.crossings(time, wave["v(xdut.both)"], level)
    both = both[both > refb[0]]
    if both.size == 0:
        raise BenchError(f"the detector did not reset after refb at {refb[0] * 1e9:.3f} ns")

    clear = wave["v(xdut.xdivider.clear)"]
    starts = measure.crossings(time, clear, level)
    starts = starts[starts > both[0]]
    if starts.size == 0:
        raise BenchError(f"no count clear after both at {both[0] * 1e9:.3f} ns")
    ends = measure.crossings(time, clear, level, rising=False)
    ends = ends[ends > starts[0]]
    falls = measure.crossings(time, wave["v(xdut.fb)"], level, rising=False)
    before, after = falls[falls < starts[0]], falls[falls > starts[0]]
    if ends.size == 0 or before.size == 0 or after.size == 0:
        raise BenchError(f"no end of the clear or no falling fb edge around the clear at {starts[0] * 1e9:.3f} ns")
    return min(starts[0] - before[-1], after[0] - ends[0])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def mdll_run(where, label, code, vctl, reference, inject, stop, step):
    vdd = where["vdd"]
    bits = band_bits(code) | trim_bits(0) | {"en": 1, "preset": 0, "pump_en": 0}
    rising, falling = reference
    source = f"pwl({clock_pwl(rising, falling, vdd)})" if len(rising) else "0"
    body = "\n".join([
        top(vdd, control_lines(vdd, bits) + [
            f"vref_source ref_source 0 {source}",
            f"vinject_source inject_en_source 0 {f'pwl({pwl(inject, vdd)})' if inject else '0'}",
            "xinject_driver inject_en_source inject_en vdrive 0 bench_driver",
        ]),
        "* measurement fixture on vctl",
        f"vhold vctl 0 {vctl:.5f}",
        f".save {SAVED}",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata {label}.txt {SAVED}",
        ".endc",
    ])
    simulate(label, body, where)
    return table(where["dir"] / f"{label}.txt")


def main():
    where = corner()
    vdd = where["vdd"]
    preset = preset_voltage(where)
    volts = curve_points(preset)
    (code, _, curve), = characterise(where, ring_free, preset, [RATIO * F_REF], volts)
    vctl = voltage_at(volts, curve, RATIO * F_REF, preset)
    report("band", code)
    report("vctl_lock_v", vctl, 4)

    # free ring, to set the reference to exactly an eighth of its frequency
    step = 1 / (STEPS * RATIO * F_REF)
    wave = mdll_run(where, "free", code, vctl, ([], []), [], SETTLE + (FREE + 2) / (RATIO * F_REF), step)
    out_period = 1 / measure.frequency(wave["time"], wave["v(xdut.fb)"], vdd / 2, start=SETTLE)
    report("ring_mhz", 1e-6 / out_period)

    # injected run, the reference a quarter output cycle early from STEP_CYCLE on
    period = RATIO * out_period
    rising = np.array([T0 + k * period - (out_period / 4 if k >= STEP_CYCLE else 0.0) for k in range(CYCLES)])
    inject = [(T0 + period / 2, 1)]
    wave = mdll_run(where, "early", code, vctl, (rising, rising + period / 2), inject, rising[-1] + period / 2, step)
    report("clear_margin_steady_ps", clear_margin(wave, rising[STEP_CYCLE - 1], vdd) * 1e12)
    report("clear_margin_ps", clear_margin(wave, rising[STEP_CYCLE], vdd) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
