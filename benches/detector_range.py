# ==============================================================================
# detector_range.py  --  detector blind zone and linear range at 80 MHz
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import transfer                                                  # noqa: E402
from pfd import F_REF, Fixture, cpu_seconds                      # noqa: E402
from spicerun import BenchError, corner, report                  # noqa: E402

PERIOD     = 1 / F_REF
CYCLES     = 2                                  # periods a phase offset is held, the first left out
SWEEP      = (1 / 8, 1 / 4, 1 / 2, 3 / 4)       # offsets as shares of the period, both signs
NEAR_END   = (1.0e-9, 0.5e-9, 0.0)              # offsets short of a whole period
LINE_LOW   = PERIOD / 8                         # the line's points, and where the blind zone is looked for
LINE_HIGH  = PERIOD / 2
RESOLUTION = 4e-12
MAX_STEP   = 100e-12
OPTIONS    = "reltol=1e-3 abstol=1e-12 chgtol=1e-16"


def narrow(fixture, sweep, slope, sign):
    """Halve the bracket around the first failing offset on one side until it is RESOLUTION wide."""
    while True:
        offsets = np.array(sorted(sweep))
        charges = np.array([sweep[offset] for offset in offsets])
        passed, failed = transfer.edge_bracket(offsets, charges, slope, 0.0, sign, LINE_LOW)
        if abs(failed - passed) <= RESOLUTION:
            return
        middle = 0.5 * (passed + failed)
        sweep[middle] = fixture.steady(middle, CYCLES)


def main():
    where = corner()
    fixture = Fixture(where, MAX_STEP, OPTIONS, name="range")
    try:
        report("band", fixture.band)
        report("vctl_v", fixture.vctl, 4)
        magnitudes = [share * PERIOD for share in SWEEP] + [PERIOD - short for short in NEAR_END]
        sweep = {sign * value: fixture.steady(sign * value, CYCLES) for value in magnitudes for sign in (-1, 1)}
        offsets = np.array(sorted(sweep))
        slope = transfer.origin_slope(offsets, np.array([sweep[offset] for offset in offsets]), LINE_LOW, LINE_HIGH)
        for sign in (-1, 1):
            narrow(fixture, sweep, slope, sign)
    finally:
        fixture.close()

    offsets = np.array(sorted(sweep))
    charges = np.array([sweep[offset] for offset in offsets])
    for offset, charge in zip(offsets, charges):
        print(f"offset {offset * 1e12:+.1f} ps: {charge * 1e15:.3f} fC a period, line {slope * offset * 1e15:.3f} fC")
    zones = transfer.blind_zone(offsets, charges, slope, 0.0, PERIOD, LINE_LOW)
    report("slope_fc_per_ps", slope * 1e3, 4)
    report("blind_zone_neg_ps", zones[0] * 1e12, 4)
    report("blind_zone_pos_ps", zones[1] * 1e12, 4)
    report("linear_range_pi", transfer.linear_range_pi(zones, PERIOD), 5)
    report("cpu_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, transfer.TransferError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
