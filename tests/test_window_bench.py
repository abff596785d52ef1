# ==============================================================================
# test_window_bench.py  --  the window bench's threshold bracket
# ==============================================================================
import pytest

from spicerun import BenchError
from window import bracket


def case(seen, injected):
    return {"skew_td": seen, "injected": injected}


def test_bracket_follows_the_seen_skew():
    shifts = [2.04, 2.08, 2.21]
    found = [case(1.58, False), case(1.62, False), case(1.42, True)]
    assert bracket(shifts, found) == (2.04, 2.21, 1.42, 1.58)


def test_bracket_in_placed_order():
    shifts = [1.75, 2.0, 2.25]
    found = [case(1.30, True), case(1.45, True), case(1.70, False)]
    assert bracket(shifts, found) == (2.0, 2.25, 1.45, 1.70)
    assert bracket(shifts[::-1], found[::-1]) == (2.0, 2.25, 1.45, 1.70)


def test_bracket_refuses_an_injection_seen_after_a_skip():
    with pytest.raises(BenchError):
        bracket([2.0, 2.2], [case(1.70, False), case(1.80, True)])


def test_bracket_needs_both_decisions():
    with pytest.raises(BenchError):
        bracket([1.0, 2.0], [case(0.6, True), case(1.5, True)])
    with pytest.raises(BenchError):
        bracket([1.0, 2.0], [case(0.6, False), case(1.5, False)])
