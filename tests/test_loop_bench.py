# ==============================================================================
# test_loop_bench.py  --  model run and trajectory reading of the loop bench
# ==============================================================================
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

import measure
from spicerun import BenchError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

STUB = ROOT / "tests" / "cases" / "model_stub"
FINAL = ("final state LOCKED lock 1 no_band 0 loss_of_lock 0 band 2 trim -3 count 410 lock_cycle 31 "
         "assertion_failures 0")


def cycle_line(k, error="1.250"):
    return f"cycle {k} t_ns {12.5 * k:.3f} err_ps {error} vctl 0.9312 band 2 trim -3 state LOCKED lock 1 edges 8"


def model_text(errors, first=0, final=FINAL):
    lines = [cycle_line(first + k, error) for k, error in enumerate(errors)]
    return "\n".join(lines + [final, "model/mdll_run.sv:212: $finish called at 650000000 (1fs)", ""])


@pytest.fixture
def where(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    (params / "model_params.svh").write_text("localparam real VDD = 1.8;\n")
    return {"dir": tmp_path, "params": params}


# ------------------------------------------------------------------------------
# Reading the model's output
# ------------------------------------------------------------------------------
def test_trajectory_known():
    cycles, errors, final = loop.model_trajectory(model_text(["nan", "-4.500", "390.625"], first=3))
    assert list(cycles) == [3, 4, 5]
    assert np.isnan(errors[0])
    assert errors[1:] == pytest.approx([-4.5e-12, 390.625e-12], abs=1e-18)
    assert final["state"] == "LOCKED" and final["trim"] == -3 and final["lock_cycle"] == 31


@pytest.mark.parametrize("text", [
    "",
    model_text(["1.0", "2.0"], final=""),
    model_text(["1.0", "2.0"]) + cycle_line(2),
    model_text(["1.0", "2.0"]).replace("cycle 1 ", "cycle 0 "),
    model_text(["1.0", "2.0"]).replace("cycle 1 ", "cycle 2 "),
    model_text(["1.0", "2.0"]).replace("err_ps 2.0", "err_ps"),
    model_text(["1.0", "2.0"]).replace("assertion_failures 0", "assertion_failures 2"),
    "Warning: something odd\n" + model_text(["1.0", "2.0"]),
])
def test_trajectory_garbled(text):
    with pytest.raises(BenchError):
        loop.model_trajectory(text)


# ------------------------------------------------------------------------------
# Running the model
# ------------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_response_passes_stimulus(where):
    loop.F_REF, loop.STEP = 80e6, 1 / 640e6 / 4
    stimulus = loop.model_stimulus(code=2, vstart=1.03)
    cycles, errors, final = loop.model_response(where, where["params"], stimulus, root=STUB)
    assert cycles.size == loop.CYCLES and final["band"] == 2
    assert errors[loop.STEP_CYCLE] == pytest.approx(1.5e-12 + loop.STEP, abs=1e-15)

    window = errors[loop.STEP_CYCLE - loop.BEFORE:loop.STEP_CYCLE + loop.AFTER + 1]
    response = measure.step_response(window, loop.BEFORE, after=loop.AFTER, before=loop.BEFORE)
    assert response[:3] == pytest.approx(0.25 * loop.STEP * 0.75 ** np.arange(3), abs=1e-15)


def test_model_response_missing_parts(where, tmp_path):
    loop.F_REF, loop.STEP = 80e6, 1 / 640e6 / 4
    stimulus = loop.model_stimulus(code=2, vstart=1.03)
    with pytest.raises(BenchError):
        loop.model_response(where, tmp_path / "nowhere", stimulus, root=STUB)
    with pytest.raises(BenchError):
        loop.model_response(where, where["params"], stimulus, root=tmp_path)
