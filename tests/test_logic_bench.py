# ==============================================================================
# test_logic_bench.py  --  parsing of the logic bench's output
# ==============================================================================
import pytest

from logic import LogicError, bench_failures, figure

CLEAN = """cases = 2
case lock_80mhz             PASS  state 5 lock 1 band 1
case no_band_fast           PASS  reference 116.681 MHz
failures = 0
"""

ONE_MISS = """cases = 2
case lock_80mhz             PASS  state 5 lock 1 band 1
case count_at_threshold     MISS  band 2 count 69
failures = 1
"""

FULL = """cases = 4
case no_band_fast           PASS  reference 116.719 MHz, state 6 lock 0 band 0 trim 0
case trim_out_of_range      MISS  state 6 lock 0 band 1 trim 0 err 207.55 ps vctl 1.255 V
case lock_40mhz             PASS  state 5 lock 1 band 7 trim 1 err 0.44 ps vctl 0.976 V
case no_band_slow           PASS  reference 27.061 MHz, state 6 lock 0 band 7 trim 0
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
    with pytest.raises(LogicError, match="last"):
        bench_failures(CLEAN.replace("cases = 2", "cases = 3") + "case late PASS\n")


# ------------------------------------------------------------------------------
# Cases printed against the cases held
# ------------------------------------------------------------------------------
def test_every_case_held_passes():
    cases, failures = bench_failures(FULL)
    assert len(cases) == 4
    assert failures == 1
    assert cases[-1].startswith("case no_band_slow ")


def test_missing_case_fails():
    short = FULL.replace("case no_band_slow           PASS  reference 27.061 MHz, state 6 lock 0 band 7 trim 0\n", "")
    with pytest.raises(LogicError, match="holds 4 cases and listed 3"):
        bench_failures(short)


def test_extra_case_fails():
    extra = FULL.replace("failures = 1", "case lock_60mhz             PASS  state 5 lock 1 band 3\nfailures = 1")
    with pytest.raises(LogicError, match="holds 4 cases and listed 5"):
        bench_failures(extra)


def test_repeated_case_fails():
    repeated = FULL.replace("case no_band_slow ", "case lock_40mhz    ")
    with pytest.raises(LogicError, match="more than once: lock_40mhz"):
        bench_failures(repeated)
    twice = FULL.replace("failures = 1", "case lock_40mhz             MISS  judged twice\nfailures = 2")
    with pytest.raises(LogicError, match="more than once: lock_40mhz"):
        bench_failures(twice.replace("cases = 4", "cases = 5"))


def test_missing_case_count_fails():
    with pytest.raises(LogicError, match="cases"):
        bench_failures(FULL.replace("cases = 4\n", ""))
    with pytest.raises(LogicError, match="cases"):
        bench_failures(FULL.replace("cases = 4", "cases = four"))


def test_garbled_figure_fails():
    with pytest.raises(LogicError):
        figure("unknown_outputs = x1\n", "unknown_outputs")
    with pytest.raises(LogicError):
        figure("unknown_outputs = 0\nunknown_outputs = 2\n", "unknown_outputs")
