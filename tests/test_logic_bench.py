# ==============================================================================
# test_logic_bench.py  --  parsing of the logic bench's output
# ==============================================================================
import pytest

from logic import LogicError, bench_failures, figure

CLEAN = """case lock_80mhz             PASS  state 5 lock 1 band 1
case no_band_fast           PASS  reference 116.681 MHz
failures = 0
"""

ONE_MISS = """case lock_80mhz             PASS  state 5 lock 1 band 1
case count_at_threshold     MISS  band 2 count 69
failures = 1
"""


def test_clean_run_reads_zero():
    cases, failures = bench_failures(CLEAN)
    assert failures == 0
    assert len(cases) == 2


def test_listed_miss_is_counted():
    cases, failures = bench_failures(ONE_MISS)
    assert failures == 1
    assert sum(" MISS " in line for line in cases) == 1


def test_reset_figure_reads_its_own_value():
    assert figure("states_visited = 4\nunknown_outputs = 3\n", "unknown_outputs") == 3
    assert figure("unknown_outputs = 0\nstates_visited = 4\n", "states_visited") == 4


def test_missing_failures_fails():
    with pytest.raises(LogicError):
        bench_failures(CLEAN.replace("failures = 0\n", ""))


def test_no_case_fails():
    with pytest.raises(LogicError):
        bench_failures("failures = 0\n")


def test_failures_below_the_misses_fails():
    with pytest.raises(LogicError):
        bench_failures(ONE_MISS.replace("failures = 1", "failures = 0"))


def test_failures_not_last_fails():
    with pytest.raises(LogicError):
        bench_failures(CLEAN + "case late PASS\n")


def test_garbled_figure_fails():
    with pytest.raises(LogicError):
        figure("unknown_outputs = x1\n", "unknown_outputs")
    with pytest.raises(LogicError):
        figure("unknown_outputs = 0\nunknown_outputs = 2\n", "unknown_outputs")
