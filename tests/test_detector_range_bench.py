# ==============================================================================
# test_detector_range_bench.py  --  blind zone search on a known transfer
# ==============================================================================
import numpy as np
import pytest

import transfer
from detector_range import CYCLES, LINE_LOW, NEAR_END, PERIOD, RESOLUTION, search

SLOPE = 0.0225e-3                   # C/s, 0.0225 fC/ps


class Known:
    """Net charge of a detector that follows the line out to EDGES (negative, positive)
    and past them keeps a quarter of it, as a detector that missed an edge."""

    def __init__(self, edges):
        self.edges, self.runs = edges, []

    def steady(self, offset, cycles):
        assert cycles == CYCLES
        self.runs.append(offset)
        edge = self.edges[0] if offset < 0 else self.edges[1]
        return SLOPE * offset * (0.25 if abs(offset) > edge else 1.0)


def zones(edges):
    fixture = Known(edges)
    sweep, slope = search(fixture)
    offsets = np.array(sorted(sweep))
    charges = np.array([sweep[offset] for offset in offsets])
    assert slope == pytest.approx(SLOPE)
    assert len(fixture.runs) == len(set(fixture.runs))
    return transfer.blind_zone(offsets, charges, slope, 0.0, PERIOD, LINE_LOW), fixture.runs


def test_blind_zone_known_answer_with_few_runs():
    found, runs = zones((11165e-12, 11171e-12))
    assert found[0] == pytest.approx(PERIOD - 11165e-12, abs=RESOLUTION)
    assert found[1] == pytest.approx(PERIOD - 11171e-12, abs=RESOLUTION)
    assert found[0] >= PERIOD - 11165e-12 and found[1] >= PERIOD - 11171e-12
    assert len(runs) <= 26


@pytest.mark.parametrize("edges", [(10900e-12, 11400e-12), (11400e-12, 10900e-12)])
def test_unequal_sides_either_order(edges):
    found, _ = zones(edges)
    assert found[0] == pytest.approx(PERIOD - edges[0], abs=RESOLUTION)
    assert found[1] == pytest.approx(PERIOD - edges[1], abs=RESOLUTION)


def test_near_end_goes_out_until_a_point_fails():
    _, runs = zones((12200e-12, 12200e-12))
    assert -(PERIOD - NEAR_END[1]) in runs and PERIOD - NEAR_END[1] in runs
    _, runs = zones((11000e-12, 11000e-12))
    assert -(PERIOD - NEAR_END[1]) not in runs


def test_no_failing_offset_is_refused():
    with pytest.raises(transfer.TransferError, match="fails"):
        zones((13000e-12, 11000e-12))
