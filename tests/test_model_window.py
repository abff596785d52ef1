# ==============================================================================
# test_model_window.py  --  skipped cycles and the pump_en checks in Icarus
# ==============================================================================
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import modelrun
from modelrun import compile_model, run_model

ROOT   = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.svh"
QUARTER_PS = 1e12 / 640e6 / 4
STEP   = 150
SAMPLE_S = 2.2 / (10 * 640e6)                # window threshold of 2.2 stage delays

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def build(folder, threshold=None, patches=()):
    """The model on the typical parameters, with the 640 MHz skip threshold set where given and
    source lines replaced as (file, old, new) in a copy of the model. A threshold of 0 clears the
    320 MHz table's as well, because the model falls back on it."""
    text = PARAMS.read_text()
    if threshold is not None:
        text, count = re.subn(r"(localparam real +SKIP_S_1 += +)\S+;", rf"\g<1>{threshold:.6e};", text)
        assert count == 1
    if threshold == 0.0:
        text, count = re.subn(r"(localparam real +SKIP_S_0 += +)\S+;", r"\g<1>0.0;", text)
        assert count == 1
    (folder / "model_params.svh").write_text(text)
    if not patches:
        return compile_model(folder)
    copy = folder / "root"
    for part in ("model", "rtl"):
        shutil.copytree(ROOT / part, copy / part)
    for name, old, new in patches:
        path = copy / "model" / name
        assert old in path.read_text()
        path.write_text(path.read_text().replace(old, new))
    saved = modelrun.ROOT
    modelrun.ROOT = copy
    try:
        return compile_model(folder)
    finally:
        modelrun.ROOT = saved


def stepped(program, step_ps, **extra):
    return run_model(program, f"step_{step_ps:.0f}", ref_mhz="80.000000", cycles=STEP + 40, manual_band=1,
                     vctl_start="1.00000", step_cycle=STEP, step_ps=f"{step_ps:.4f}", **extra)


# ------------------------------------------------------------------------------
# Skipped cycles
# ------------------------------------------------------------------------------
def test_early_step_beyond_the_threshold_is_skipped(tmp_path):
    program = build(tmp_path, threshold=SAMPLE_S)
    columns, final = stepped(program, QUARTER_PS)
    at = int(np.nonzero(columns["cycle"] == STEP)[0][0])
    assert columns["skipped"][at] == 1
    assert columns["err_ps"][at] == pytest.approx(QUARTER_PS, abs=10)
    assert final["skipped"] == columns["skipped"].sum() >= 1
    assert set(columns["edges"][at - 20:].tolist()) == {8}
    assert final["assertion_failures"] == 0 and final["lock"] == 1


def test_late_step_and_a_table_without_skips_never_skip(tmp_path):
    program = build(tmp_path, threshold=SAMPLE_S)
    columns, final = stepped(program, -QUARTER_PS)
    assert final["skipped"] == 0 and final["assertion_failures"] == 0
    program = build(tmp_path, threshold=0.0)
    columns, final = stepped(program, QUARTER_PS)
    assert final["skipped"] == 0 and final["assertion_failures"] == 0


# ------------------------------------------------------------------------------
# pump_en checks, with a planted fault
# ------------------------------------------------------------------------------
def test_a_detector_that_ignores_pump_en_fails(tmp_path):
    program = build(tmp_path, patches=[
        ("detector.sv", "up_s     = pump_en ? up_time(error_s - shift) : 0.0;", "up_s     = up_time(error_s - shift);"),
        ("detector.sv", "down_s   = pump_en ? down_time(error_s - shift) : 0.0;", "down_s   = down_time(error_s - shift);"),
    ])
    _, final = stepped(program, 0.0)
    assert final["assertion_failures"] > 0


def test_trim_current_that_passes_the_preset_fails(tmp_path):
    program = build(tmp_path, patches=[
        ("loop_filter.sv", "        if (!preset)\n            vctl = clamp(vctl + trim_current", "        if (1)\n            vctl = clamp(vctl + trim_current"),
    ])
    _, final = stepped(program, 0.0, trim=5)
    assert final["assertion_failures"] > 0
    clean = tmp_path / "clean"
    clean.mkdir()
    _, final = stepped(build(clean), 0.0, trim=5)
    assert final["assertion_failures"] == 0
