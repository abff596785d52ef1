# ==============================================================================
# test_model_temperature.py  --  ring frequency over temperature in Icarus
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from characterise import params_text

ROOT = Path(__file__).resolve().parents[1]

PROBE = """\
`timescale 1fs/1fs
module temperature_probe;
    import analog_pkg::*;
    initial begin
{lines}
    end
endmodule
"""

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
# Band 2 at the top point is 300 MHz at the corner, 340 MHz in the -40 C table
# and 380 MHz in the 125 C table.
def values(temp_c):
    ring = np.zeros((3, 8, 5))
    ring[:, 2, 4] = [300e6, 340e6, 380e6]
    ring[:, 2, 3] = 250e6
    source = np.full((8, 5), 1e-5)
    scalars = dict(VDD=1.8, TEMP_C=temp_c, VPRESET=1.25, NV=5, TAU_BIAS=5e-9, BETA_320=0.95, BETA_640=0.9,
                   C_LOOP=2.9e-12, TRIM_A=6.6e-9, D_S=2e-10, T_RST_S=6e-10, T_BZ_S=8e-10,
                   ARB_OFFSET_S=-5.5e-12, W_S=1.45e-10, T_BIAS_S=7e-8)
    skew = np.array([-200, -60, 0, 60, 360]) * 1e-12
    fixture = [{"skew": skew, "shift": -share * skew, "net_skew": skew, "net": 2 * skew, "frequency": frequency,
                "lock": 7e-12, "skip": 0.0, "skip_shift": 0.0} for share, frequency in ((0.8, 320e6), (0.3, 640e6))]
    return scalars | {"volts": np.linspace(0.7, 1.25, 5), "ring": ring, "source": source, "sink": source,
                      "injection": fixture}


def frequencies(tmp_path, corner, temp_c, temps):
    lines = "\n".join(f'        $display("frequency %e", ring_frequency(2, 1.25, {temp:.1f}));' for temp in temps)
    (tmp_path / "model_params.svh").write_text(params_text(corner, values(temp_c)))
    (tmp_path / "probe.sv").write_text(PROBE.format(lines=lines))
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "probe.vvp"),
                    str(ROOT / "model" / "analog_pkg.sv"), str(tmp_path / "probe.sv")], check=True)
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp")], check=True, capture_output=True,
                           text=True).stdout.split()
    found = [float(shown[index + 1]) for index, word in enumerate(shown) if word == "frequency"]
    assert len(found) == len(temps)
    return found


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
def test_typical_corner_interpolates_both_ways(tmp_path):
    # -6.5 C is half way down to -40 C, 51.5 C a quarter of the way up to 125 C
    found = frequencies(tmp_path, "tt_027C_1v80", 27.0, [-50.0, -40.0, -6.5, 27.0, 51.5, 130.0])
    assert found == pytest.approx([340e6, 340e6, 320e6, 300e6, 320e6, 380e6], rel=1e-9)


def test_cold_corner_is_finite_at_its_own_temperature(tmp_path):
    # 42.5 C is half way from -40 C to 125 C
    found = frequencies(tmp_path, "ff_n40C_1v89", -40.0, [-50.0, -40.0, 42.5, 130.0])
    assert found == pytest.approx([300e6, 300e6, 340e6, 380e6], rel=1e-9)


def test_hot_corner_is_finite_at_its_own_temperature(tmp_path):
    # 42.5 C is half way from 125 C down to -40 C
    found = frequencies(tmp_path, "ss_125C_1v71", 125.0, [-50.0, -40.0, 42.5, 125.0, 130.0])
    assert found == pytest.approx([340e6, 340e6, 320e6, 300e6, 300e6], rel=1e-9)
