# ==============================================================================
# pfd.py  --  detector dead zone around its balance point
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                   # noqa: E402
import transfer                                                  # noqa: E402
from pfdfixture import Fixture, cpu_seconds                      # noqa: E402
from spicerun import BenchError, corner, report                  # noqa: E402

FIT_PS     = (10, 50)                           # ends of the straight line, both signs
LOCATE_PS  = 2.0                                # first spacing of the balance search
LOCATE_TRIES = 3
PROBE_PS   = 0.5
REACH_PS   = 3.0
MAX_STEP   = 100e-12
OPTIONS    = "reltol=3e-4 abstol=1e-14 chgtol=1e-18"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def balance_point(fixture, guess):
    """Zero crossing of the net charge near GUESS, from two comparisons, widened until they bracket it."""
    span = LOCATE_PS * 1e-12
    for _ in range(LOCATE_TRIES):
        offsets = guess + span * np.array([-1.0, 1.0])
        charges = fixture.train(offsets)
        try:
            return transfer.crossing(offsets, charges)
        except transfer.TransferError:
            span *= 3
    raise BenchError(f"the net charge does not cross zero within {span / 3 * 1e12:.0f} ps of {guess * 1e12:.1f} ps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--options", default=OPTIONS)
    arguments = parser.parse_args()
    where = corner()
    fixture = Fixture(where, arguments.max_step, arguments.options, name="pfd")
    try:
        report("band", fixture.band)
        report("vctl_v", fixture.vctl, 4)

        # straight line from 10 to 50 ps either side
        # The line's train runs without a lead, because 10 aC is under 0.5% of
        # its first point and the line only gives the slope and a first guess.
        fit = np.array(FIT_PS) * 1e-12
        fit = np.concatenate([-fit[::-1], fit])
        charges = fixture.train(fit, lead=False)
        slope, intercept = transfer.charge_line(fit, charges)
        balance = balance_point(fixture, -intercept / slope)

        # probes either side of the balance point
        steps = np.arange(1, int(round(REACH_PS / PROBE_PS)) + 1) * PROBE_PS * 1e-12
        probes = balance + np.concatenate([-steps[::-1], steps])
        probed = fixture.train(probes)
        power = fixture.power
    finally:
        fixture.close()

    for offset, charge in zip(probes, probed):
        print(f"probe {(offset - balance) * 1e12:+.1f} ps: {charge * 1e18:.2f} aC, line {slope * (offset - balance) * 1e18:.2f} aC")
    report("line_zero_ps", -intercept / slope * 1e12, 4)
    report("balance_ps", balance * 1e12, 4)
    report("slope_fc_per_ps", slope * 1e3, 4)
    report("fit_residual_ac", np.sqrt(np.mean((charges - slope * fit - intercept) ** 2)) * 1e18, 3)
    zone = transfer.dead_zone(probes, probed, balance, slope, PROBE_PS * 1e-12, REACH_PS * 1e-12)
    report("dead_zone_ps", zone * 1e12, 3)
    report("detector_power_uw", power * 1e6, 4)
    report("cpu_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, transfer.TransferError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
