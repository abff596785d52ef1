# ==============================================================================
# window.py  --  injection window against early references
# ==============================================================================
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                   # noqa: E402
import windowcases                                               # noqa: E402
from mdllbench import (band_bits, characterise, clock_pwl, control_lines, curve_points, preset_voltage,  # noqa: E402
                       pwl, ring_free, top, trim_bits, voltage_at)
from spicerun import BenchError, corner, report, simulate, table  # noqa: E402

RATIO     = 8
T0        = 2e-9                      # first reference rising edge
SETTLE    = 3                         # injected cycles ahead of the first case
SETTLE_S  = 1e-9                      # free ring start, and
START_PERIODS = 2                     # output periods more, for its first slow edge
FREE      = 6                         # fb periods timed in the free run
STEPS     = 100                       # time steps in one output period
CASES_TD  = (1.9, 2.3, 2.5)           # early references, in stage delays
BRACKET   = (1.0, 3.0)                # coarse threshold grid, in stage delays early
COARSE    = 9                         # points of the coarse grid
FINER     = 5                         # points of the finer grid inside the coarse bracket
FINE_PS   = 6                         # sweep either side of the threshold, 1 ps apart
CASES     = ("v(xdut.refb)", "v(xdut.fb)", "v(xdut.xring.xcore.n1)", "v(clk_out)")
SELECT    = ("v(xdut.refb)", "v(xdut.fb)", "v(xdut.ring_out)", "v(xdut.xring.xcore.sel_i)", "v(xdut.xring.xcore.selb_i)")
SAVED     = ("v(xdut.fb) v(xdut.refb) v(xdut.xring.xcore.n1) v(clk_out) v(xdut.ring_out) v(xdut.xring.xcore.sel_i) "
             "v(xdut.xring.xcore.selb_i) v(xdut.sel) v(xdut.xring.xcore.xwindow.armb) v(xdut.xring.xcore.xwindow.arm)")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def mdll_run(where, label, code, vctl, reference, inject, stop, step):
    """The MDLL at a held vctl, with the pump idle."""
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
        "set num_threads=1",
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


class Window:
    """The ring at one band and vctl whose eighth is the reference, with cases of early references."""

    def __init__(self, where, f_ref):
        self.where = where
        vdd = where["vdd"]
        preset = preset_voltage(where)
        volts = curve_points(preset)
        (self.code, _, curve), = characterise(where, ring_free, preset, [RATIO * f_ref], volts)
        self.vctl = voltage_at(volts, curve, RATIO * f_ref, preset)
        self.step = 1 / (STEPS * RATIO * f_ref)
        self.tag = f"{f_ref / 1e6:.0f}"

        # free ring, so that the reference is exactly an eighth of its frequency
        start = SETTLE_S + START_PERIODS / (RATIO * f_ref)
        wave = mdll_run(where, f"free_{self.tag}", self.code, self.vctl, ([], []), [],
                        start + (FREE + 2) / (RATIO * f_ref), self.step)
        self.out_period = 1 / measure.frequency(wave["time"], wave["v(xdut.fb)"], vdd / 2, start=start)
        self.period = RATIO * self.out_period
        self.stage = self.out_period / 10
        self.runs = 0

    def run(self, early_td):
        """Cases, each an early reference edge followed by one on time, and their figures."""
        rising = windowcases.reference_edges(T0, self.period, SETTLE, [td * self.stage for td in early_td])
        inject = [(T0 + self.period / 2, 1)]
        self.runs += 1
        label = f"window_{self.tag}_{self.runs}"
        wave = mdll_run(self.where, label, self.code, self.vctl, (rising, rising + self.period / 2), inject,
                        rising[-1] + self.period / 2, self.step)
        self.timing = windowcases.select_timing(wave, rising, SETTLE, self.where["vdd"], SELECT)
        return windowcases.cases(wave, rising, SETTLE, len(early_td), self.where["vdd"], self.stage, CASES)


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------
def bracket(shifts, found):
    """Placed shifts of the latest injected and the earliest skipped case, and their seen skews.

    The window decides on refb against the ring's own edge, so the decisions must
    be ordered by the skew seen there. The placed shift, which also carries the
    ring's phase from the cases before, only places the next cases.
    """
    injected = [(case["skew_td"], shift) for shift, case in zip(shifts, found) if case["injected"]]
    skipped = [(case["skew_td"], shift) for shift, case in zip(shifts, found) if not case["injected"]]
    if not injected or not skipped:
        raise BenchError(f"{len(injected)} injected and {len(skipped)} skipped cases over {min(shifts):.2f} to "
                         f"{max(shifts):.2f} stage delays, so the threshold is not inside them")
    latest, earliest = max(injected), min(skipped)
    if latest[0] > earliest[0]:
        raise BenchError(f"a case seen {latest[0]:.3f} stage delays early was injected after one seen "
                         f"{earliest[0]:.3f} early was skipped")
    low, high = sorted((latest[1], earliest[1]))
    return low, high, latest[0], earliest[0]


def show(prefix, index, case):
    report(f"{prefix}{index}_skew_td", case["skew_td"], 4)
    report(f"{prefix}{index}_injected", int(case["injected"]))
    report(f"{prefix}{index}_n1_width_td", case["n1_width_td"], 4)
    report(f"{prefix}{index}_fb_peak_pct", case["fb_peak_pct"], 4)
    report(f"{prefix}{index}_edges", case["edges"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-mhz", type=float, default=80.0)
    parser.add_argument("--fine", action="store_true", help="sweep 1 ps steps across the sampling point")
    options = parser.parse_args()
    where = corner()
    window = Window(where, options.ref_mhz * 1e6)
    report("band", window.code)
    report("vctl_v", window.vctl, 4)
    report("stage_ps", window.stage * 1e12, 4)

    # the cases, with a coarse grid for the threshold in the same run
    grid = list(np.linspace(*BRACKET, COARSE))
    found = window.run(list(CASES_TD) + grid)
    for index, case in enumerate(found[:len(CASES_TD)]):
        show("case", index, case)
    report("select_ps", window.timing["select_s"] * 1e12, 4)
    report("select_td", window.timing["select_s"] / window.stage, 4)
    report("select_lead_ps", window.timing["lead_s"] * 1e12, 4)
    report("clear_margin_ps", window.timing["clear_margin_s"] * 1e12, 4)
    coarse = found[len(CASES_TD):]
    low, high, _, _ = bracket(grid, coarse)

    # a finer grid across the bracket
    fine = list(np.linspace(low, high, FINER + 2)[1:-1])
    more = window.run(fine)
    found += more
    low, high, latest, earliest = bracket(grid + fine, coarse + more)
    report("threshold_early_td", 0.5 * (low + high), 4)
    report("threshold_span_ps", (high - low) * window.stage * 1e12, 3)
    report("latest_injected_skew_td", latest, 4)
    report("earliest_skipped_skew_td", earliest, 4)
    if options.fine:
        centre = 0.5 * (low + high) * window.stage
        sweep = [(centre + 1e-12 * offset) / window.stage for offset in range(-FINE_PS, FINE_PS + 1)]
        swept = window.run(sweep)
        for index, case in enumerate(swept):
            show("fine", index, case)
        found += swept
    narrowest = min(case["n1_width_td"] for case in found if case["injected"])
    worst_peak = min(case["fb_peak_pct"] for case in found)
    counts = [case["edges"] for case in found]
    report("n1_width_min_td", narrowest, 4)
    report("fb_peak_min_pct", worst_peak, 4)
    report("edges_min", min(counts))
    report("edges_max", max(counts))
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    report("cpu_s", sum(usage.ru_utime + usage.ru_stime for usage in used))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
