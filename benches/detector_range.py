# ==============================================================================
# detector_range.py  --  detector blind zone and linear range at 80 MHz
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import transfer                                                  # noqa: E402
from pfdfixture import F_REF, Fixture, cpu_seconds               # noqa: E402
from spicerun import BenchError, corner, report                  # noqa: E402

PERIOD     = 1 / F_REF
CYCLES     = 2                                  # periods a phase offset is held, the first left out
SWEEP      = (1 / 8, 1 / 4, 1 / 2, 3 / 4)       # offsets as shares of the period, both signs
NEAR_END   = (1.0e-9, 0.5e-9, 0.0)              # offsets short of a whole period, taken outwards until one fails
LINE_LOW   = PERIOD / 8                         # the line's points, and where the blind zone is looked for
LINE_HIGH  = PERIOD / 2
RESOLUTION = 4e-12
MIRROR     = 10e-12                             # margin around the first side's edge when the second side starts
MAX_STEP   = 100e-12
OPTIONS    = "reltol=1e-3 abstol=1e-12 chgtol=1e-16"


def near_end(fixture, sweep, slope, sign):
    """Offsets short of a whole period on one side, going out until the first that fails the line."""
    for short in NEAR_END:
        offset = sign * (PERIOD - short)
        sweep[offset] = fixture.steady(offset, CYCLES)
        if transfer.failing([offset], [sweep[offset]], slope, 0.0)[0]:
            return


def mirror(fixture, sweep, slope, sign):
    """Two offsets on the SIGN side around the other side's narrowed edge, widened by MIRROR.

    The two edges lie within a few picoseconds of each other, so the second
    side's bracket starts a few tens of picoseconds wide. Wherever its edge
    lies, the narrowing that follows still brackets it from the sweep.
    """
    offsets = np.array(sorted(sweep))
    charges = np.array([sweep[offset] for offset in offsets])
    passed, failed = transfer.edge_bracket(offsets, charges, slope, 0.0, -sign, LINE_LOW)
    for offset in (abs(passed) - MIRROR, abs(failed) + MIRROR):
        if LINE_LOW < offset < PERIOD and sign * offset not in sweep:
            sweep[sign * offset] = fixture.steady(sign * offset, CYCLES)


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


def search(fixture):
    """Every offset run, with its net charge a period, and the slope of the line through the origin."""
    sweep = {sign * share * PERIOD: fixture.steady(sign * share * PERIOD, CYCLES)
             for share in SWEEP for sign in (-1, 1)}
    offsets = np.array(sorted(sweep))
    slope = transfer.origin_slope(offsets, np.array([sweep[offset] for offset in offsets]), LINE_LOW, LINE_HIGH)
    for sign in (-1, 1):
        near_end(fixture, sweep, slope, sign)
    narrow(fixture, sweep, slope, -1)
    mirror(fixture, sweep, slope, 1)
    narrow(fixture, sweep, slope, 1)
    return sweep, slope


def main():
    where = corner()
    fixture = Fixture(where, MAX_STEP, OPTIONS, name="range")
    try:
        report("band", fixture.band)
        report("vctl_v", fixture.vctl, 4)
        sweep, slope = search(fixture)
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
    report("transients", len(sweep))
    report("cpu_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, transfer.TransferError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
