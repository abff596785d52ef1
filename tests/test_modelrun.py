# ==============================================================================
# test_modelrun.py  --  reading the model run's output
# ==============================================================================
import math

import numpy as np
import pytest

from modelrun import lock_lost, parse_run
from spicerun import BenchError

CYCLES = """\
cycle 0 t_ns 10.000 err_ps nan vctl 1.2546 band 0 trim 0 state BIAS lock 0 edges 8 skipped 0
cycle 1 t_ns 22.500 err_ps 412.5 vctl 1.2000 band 1 trim 0 state ACQUIRE lock 0 edges 8 skipped 1
cycle 2 t_ns 35.000 err_ps -3.25 vctl 1.1000 band 1 trim 2 state LOCKED lock 1 edges 8 skipped 0
"""
FINAL = ("final state LOCKED lock 1 no_band 0 loss_of_lock 0 band 1 trim 2 count 70 lock_cycle 2 "
         "assertion_failures 0 skipped 1\n")


def test_parse_known_run():
    columns, final = parse_run("VCD info: ignored\n" + CYCLES + FINAL)
    assert list(columns["cycle"]) == [0, 1, 2]
    assert math.isnan(columns["err_ps"][0])
    assert columns["err_ps"][2] == -3.25
    assert columns["vctl"][1] == 1.2
    assert list(columns["state"]) == ["BIAS", "ACQUIRE", "LOCKED"]
    assert list(columns["skipped"]) == [0, 1, 0]
    assert final == {"state": "LOCKED", "lock": 1, "no_band": 0, "loss_of_lock": 0, "band": 1, "trim": 2,
                     "count": 70, "lock_cycle": 2, "assertion_failures": 0, "skipped": 1}


@pytest.mark.parametrize("text", [
    CYCLES,                                                     # no final line
    FINAL,                                                      # no cycles
    CYCLES + FINAL + FINAL,                                     # two final lines
    CYCLES.replace("cycle 1 ", "cycle 5 ") + FINAL,             # a gap
    CYCLES.replace("vctl 1.2000", "vctl x") + FINAL,            # not a number
    CYCLES.replace(" edges 8 skipped 0\ncycle 1", "\ncycle 1") + FINAL,   # a field missing
    CYCLES.replace("skipped 1", "skipped") + FINAL,             # a value missing
    CYCLES + FINAL.replace(" skipped 1", ""),                   # a final field missing
    CYCLES.replace("ACQUIRE", "WAIT") + FINAL,                  # unknown state
    CYCLES + "FATAL: model.sv:12: no reference\n" + FINAL,      # a fatal error
])
def test_parse_refuses_garbled_runs(text):
    with pytest.raises(BenchError):
        parse_run(text)


def test_parse_leaves_assertions_to_the_final_line():
    _, final = parse_run(CYCLES + "ERROR: loop_filter.sv:75: vctl outside\n" +
                         FINAL.replace("assertion_failures 0", "assertion_failures 1"))
    assert final["assertion_failures"] == 1


def test_lock_lost():
    columns, final = parse_run(CYCLES + FINAL)
    assert not lock_lost(columns, final, 2)
    assert lock_lost(columns, final, 1)
    assert lock_lost(columns, dict(final, loss_of_lock=1), 2)
    with pytest.raises(BenchError):
        lock_lost(columns, final, 3)
    columns["lock"] = np.array([0, 1, 1])
    assert not lock_lost(columns, final, 1)
