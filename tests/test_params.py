# ==============================================================================
# test_params.py  --  the model parameter file in Icarus
# ==============================================================================
import subprocess

import numpy as np
import pytest

from characterise import params_text
from loopfit import FitError

TOP = """\
module params_probe;
`include "model_params.svh"
    initial begin
        $display("ring %e %e", ring_hz(0, 0, 0), ring_hz(2, 7, 4));
        $display("pump %e %e", isrc_a(3, 2), isnk_a(7, 4));
        $display("scalars %e %0d %e %e", vpoint(4), NV, BETA_640, ARB_OFFSET_S);
        $display("fixture %0d %0d %e %e %e", NI_0, NI_1, inject_skew_s(1, 3), inject_shift_s(0, 0), pump_net_s(1, 1));
        $display("window %e %e %e %e", TABLE_HZ_1, LOCK_S_0, SKIP_S_1, SKIP_SHIFT_S_1);
    end
endmodule
"""


def fixture_tables():
    """The lower table injects every skew. The upper one skipped its latest, so it holds four injected skews."""
    skew = np.array([-200, -60, 0, 60, 360]) * 1e-12
    lower = {"skew": skew, "shift": -0.8 * skew, "net_skew": skew - 1e-12, "net": 2 * skew, "frequency": 320e6,
             "lock": 3e-12, "skip": 0.0, "skip_shift": 0.0}
    upper = {"skew": skew[:4], "shift": -0.3 * skew[:4], "net_skew": skew - 2e-12, "net": 3 * skew,
             "frequency": 640e6, "lock": 7e-12, "skip": 330e-12, "skip_shift": 2e-12}
    return [lower, upper]


def values():
    ring = np.arange(3 * 8 * 5, dtype=float).reshape(3, 8, 5) * 1e6 + 2e8
    source = np.arange(40, dtype=float).reshape(8, 5) * 1e-6 + 1e-6
    scalars = dict(VDD=1.8, TEMP_C=27.0, VPRESET=1.25, NV=5, TAU_BIAS=5e-9, BETA_320=0.95, BETA_640=0.9,
                   C_LOOP=2.9e-12, TRIM_A=6.6e-9, D_S=2e-10, T_RST_S=6e-10, T_BZ_S=8e-10,
                   ARB_OFFSET_S=-5.5e-12, W_S=1.45e-10, T_BIAS_S=7e-8)
    return scalars | {"volts": np.linspace(0.7, 1.25, 5), "ring": ring, "source": source, "sink": source * 1.01,
                      "injection": fixture_tables()}


def test_params_compile_and_read_back(tmp_path):
    (tmp_path / "model_params.svh").write_text(params_text("tt_027C_1v80", values()))
    (tmp_path / "probe.sv").write_text(TOP)
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "probe.vvp"),
                    str(tmp_path / "probe.sv")], check=True)
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp")], check=True, capture_output=True,
                           text=True).stdout.split()
    ring = [float(word) for word in shown[shown.index("ring") + 1:][:2]]
    pump = [float(word) for word in shown[shown.index("pump") + 1:][:2]]
    scalars = shown[shown.index("scalars") + 1:][:4]
    assert ring == pytest.approx([2e8, 2e8 + 119e6], rel=1e-6)
    assert pump == pytest.approx([1e-6 + 17e-6, (1e-6 + 39e-6) * 1.01], rel=1e-6)
    assert float(scalars[0]) == 1.25 and scalars[1] == "5"
    assert float(scalars[2]) == 0.9 and float(scalars[3]) == -5.5e-12
    fixture = shown[shown.index("fixture") + 1:][:5]
    assert fixture[:2] == ["5", "4"] and float(fixture[2]) == pytest.approx(60e-12)
    assert float(fixture[3]) == pytest.approx(160e-12) and float(fixture[4]) == pytest.approx(-180e-12)
    window = [float(word) for word in shown[shown.index("window") + 1:][:4]]
    assert window == pytest.approx([640e6, 3e-12, 330e-12, 2e-12])


@pytest.mark.parametrize("garble", ["short shift", "falling frequency", "one table", "negative skip"])
def test_params_refuse_garbled_fixture_tables(garble):
    broken = values()
    tables = broken["injection"]
    if garble == "short shift":
        tables[0]["shift"] = tables[0]["shift"][:4]
    elif garble == "falling frequency":
        tables.reverse()
    elif garble == "one table":
        tables.pop()
    else:
        tables[1]["skip"] = -1e-12
    with pytest.raises(FitError):
        params_text("tt_027C_1v80", broken)
