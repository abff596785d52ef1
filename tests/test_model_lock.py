# ==============================================================================
# test_model_lock.py  --  the model's untrimmed lock point in Icarus
# ==============================================================================
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from modelrun import compile_model, run_model

ROOT   = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.svh"
CYCLES = 300

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def locked_error(folder, lock_s):
    """Mean error in ps over the last 20 cycles at trim 0, with both detector tables locking at lock_s."""
    text, count = re.subn(r"(localparam real +LOCK_S_[01] += +)\S+;", rf"\g<1>{lock_s:.6e};", PARAMS.read_text())
    assert count == 2
    (folder / "model_params.svh").write_text(text)
    columns, final = run_model(compile_model(folder), "lock", ref_mhz="80.000000", cycles=CYCLES, manual_band=1,
                               vctl_start="1.00000")
    assert final["assertion_failures"] == 0 and final["lock"] == 1
    return float(np.mean(columns["err_ps"][-20:]))


@pytest.mark.parametrize("lock_ps", [-22.0, 15.0])
def test_model_locks_at_the_detector_lock_point(tmp_path, lock_ps):
    # the pump's mismatch and the net time's slope of about 2.4 leave under a picosecond
    assert locked_error(tmp_path, lock_ps * 1e-12) == pytest.approx(lock_ps, abs=1.5)


# ------------------------------------------------------------------------------
# Jump of the injected edge
# ------------------------------------------------------------------------------
QUARTER_PS = 1e12 / 640e6 / 4
STEP       = 150
SAMPLE_S   = 2.2 / (10 * 640e6)                # window threshold of 2.2 stage delays


def skipped_move(folder, jump_s):
    """Locked error and the error's move over the first skipped cycle of an early quarter-cycle step, in ps,
    with jump_s added to every injected edge."""
    text = PARAMS.read_text()
    text, count = re.subn(r"(\d+\s*: inject_shift_s = )(\S+);", lambda m: f"{m.group(1)}{float(m.group(2)) + jump_s:.6e};",
                          text)
    assert count > 4
    text, count = re.subn(r"(localparam real +SKIP_S_1 += +)\S+;", rf"\g<1>{SAMPLE_S:.6e};", text)
    assert count == 1
    (folder / "model_params.svh").write_text(text)
    columns, final = run_model(compile_model(folder), "jump", ref_mhz="80.000000", cycles=STEP + 10, manual_band=1,
                               vctl_start="1.00000", step_cycle=STEP, step_ps=f"{QUARTER_PS:.4f}")
    at = int(np.nonzero(columns["cycle"] == STEP)[0][0])
    assert columns["skipped"][at] == 1 and final["assertion_failures"] == 0
    errors = columns["err_ps"]
    return float(np.mean(errors[at - 8:at])), float(errors[at + 1] - errors[at])


def test_a_skipped_cycle_loses_the_jump_of_the_injected_edge(tmp_path):
    # a 17 ps faster refb path moves the locked ring's own period by 17 ps a cycle, and a skipped cycle keeps it
    (tmp_path / "plain").mkdir()
    (tmp_path / "jump").mkdir()
    locked, moved = skipped_move(tmp_path / "plain", 0.0)
    locked_jump, moved_jump = skipped_move(tmp_path / "jump", -17e-12)
    assert locked_jump == pytest.approx(locked, abs=0.5)
    assert moved_jump - moved == pytest.approx(17.0, abs=2.0)
