# ==============================================================================
# test_loop_bench.py  --  model run on the loop bench's stimulus
# ==============================================================================
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from spicerun import BenchError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.svh"


def model_columns(first_compared, cycles=120, step=None, step_ps=390.625):
    """Model output columns with nan before the first comparison and a step at cycle step."""
    cycle = np.arange(cycles)
    errors = np.where(cycle < first_compared, np.nan, 2.0)
    if step is not None:
        errors = np.where(cycle == step, 2.0 + step_ps, errors)
    return {"cycle": cycle, "err_ps": errors}


# ------------------------------------------------------------------------------
# Alignment with the transistor loop
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first", [3, 22])
def test_step_cycles_follow_first_comparison(first):
    columns = model_columns(first)
    early, late = loop.model_cycle(columns, loop.EARLY_CYCLE), loop.model_cycle(columns, loop.LATE_CYCLE)
    assert early - first == loop.EARLY_CYCLE - loop.HANDOVER[0] - 1
    assert late - early == loop.LATE_CYCLE - loop.EARLY_CYCLE


def test_step_cycle_without_comparison():
    with pytest.raises(BenchError):
        loop.model_cycle(model_columns(200), loop.LATE_CYCLE)


def test_window_holds_step():
    columns = model_columns(20, step=70)
    window = loop.model_window(columns, 70)
    assert window.size == loop.BEFORE + loop.AFTER + 1
    assert window[loop.BEFORE] == pytest.approx(392.625e-12, abs=1e-18)
    assert np.all(window[:loop.BEFORE] == 2e-12)


@pytest.mark.parametrize("step", [5, 100, 300])
def test_window_outside_run(step):
    with pytest.raises(BenchError):
        loop.model_window(model_columns(0, step=step), step)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def test_reference_steps_early_and_back():
    loop.F_REF, loop.T_REF, loop.STEP = 80e6, 12.5e-9, 1 / 640e6 / 4
    numbers, rising, falling = loop.reference_edges(20, early=8, late=12)
    shift = rising - (loop.T0 + numbers * loop.T_REF)
    assert shift[8:12] == pytest.approx(np.full(4, -loop.STEP), abs=1e-18)
    assert shift[:8] == pytest.approx(np.zeros(8), abs=1e-18)
    assert shift[12:] == pytest.approx(np.zeros(9), abs=1e-18)
    assert falling - rising == pytest.approx(np.full(21, loop.T_REF / 2))


def test_reference_held_low():
    loop.F_REF, loop.T_REF, loop.STEP = 80e6, 12.5e-9, 1 / 640e6 / 4
    numbers, rising, _ = loop.reference_edges(20, gap=6, missing=4)
    assert list(numbers) == [*range(6), *range(10, 21)]
    assert np.diff(rising)[5] == pytest.approx(5 * loop.T_REF)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_response_on_loop_stimulus(tmp_path):
    shutil.copy(PARAMS, tmp_path / "model_params.svh")
    loop.F_REF, loop.STEP = 80e6, 1 / 640e6 / 4
    response = loop.model_response({"dir": tmp_path}, tmp_path, loop.model_stimulus(code=1, trim=0, vstart=1.0))
    assert response.size == loop.AFTER
    assert np.all(np.isfinite(response))

    # the step cycles carry the whole step, early and then late, on the transistor loop's numbering
    errors = dict(np.loadtxt(tmp_path / "model_step.csv", delimiter=",", skiprows=1))
    settled = errors[loop.EARLY_CYCLE - 1]
    assert errors[loop.EARLY_CYCLE] - settled == pytest.approx(loop.STEP * 1e12, abs=10)
    assert errors[loop.LATE_CYCLE] - errors[loop.LATE_CYCLE - 1] == pytest.approx(-loop.STEP * 1e12, abs=10)


def test_model_response_without_parameters(tmp_path):
    loop.F_REF, loop.STEP = 80e6, 1 / 640e6 / 4
    with pytest.raises(BenchError):
        loop.model_response({"dir": tmp_path}, tmp_path, loop.model_stimulus(code=1, trim=0, vstart=1.0))
