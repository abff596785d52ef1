# ==============================================================================
# loop_gain.py  --  loop gain and bandwidth from the blocks
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import characterise                                    # noqa: E402
import loopfit                                         # noqa: E402
import transfer                                        # noqa: E402
from mdllbench import preset_voltage                   # noqa: E402
from modelchar import cpu_seconds, logic_parameter, loop_gain, relative_gain  # noqa: E402
from pfdfixture import Fixture                         # noqa: E402
from spicerun import BenchError, corner, report        # noqa: E402

RATIO      = 8
REFERENCES = (40e6, 80e6)
NEAR       = np.array([-20.0, -10.0, 10.0, 20.0]) * 1e-12   # comparisons either side of the balance point
SPAN       = (10e-12, 20e-12)
MAX_STEP   = 100e-12
OPTIONS    = "reltol=1e-3 abstol=1e-13 chgtol=1e-18"   # the gain within 0.2% of the pfd bench's options


# ------------------------------------------------------------------------------
# Detector gain
# ------------------------------------------------------------------------------
def detector_gain(where, band, vctl, current):
    """Gain and balance point of the detector and pump at this band and vctl, 10 and 20 ps either side."""
    fixture = Fixture(where, MAX_STEP, OPTIONS, name=f"gain_b{band}", lock=(band, vctl))
    try:
        return transfer.gain_at_balance(fixture.train, current, NEAR, *SPAN)
    finally:
        fixture.close()


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    where = corner()
    margin = logic_parameter("MARGIN_COUNTS") / logic_parameter("COUNT_CYCLES")
    preset = preset_voltage(where)
    targets = [RATIO * f_ref for f_ref in REFERENCES]
    chosen, freq, volts = characterise.ring_choice(where, preset, targets, margin)
    source, sink, _ = characterise.pump_tables(where, volts, *chosen[targets[-1]])
    middle = characterise.POINTS // 2
    capacitance = float(characterise.loop_capacitance(where, volts, (middle,))[0])
    values = {"volts": volts, "ring": freq[np.newaxis], "source": source, "sink": sink, "C_LOOP": capacitance}

    report("preset_v", preset, 4)
    report("c_loop_pf", capacitance * 1e12, 4)
    for f_ref, target in zip(REFERENCES, targets):
        band, vctl = chosen[target]
        out = f"{target / 1e6:.0f}"
        current = 0.5 * (np.interp(vctl, volts, source[band]) + np.interp(vctl, volts, sink[band]))
        gain, balance = detector_gain(where, band, vctl, current)
        alpha = loop_gain(values, band, vctl, f_ref, detector=gain)
        report(f"band_{out}", band)
        report(f"vctl_{out}_v", vctl, 4)
        report(f"k_{out}_per_v", relative_gain(values, band, vctl), 4)
        report(f"icp_{out}_ua", current * 1e6, 4)
        report(f"balance_{out}_ps", balance * 1e12, 4)
        report(f"gain_{out}", gain, 4)
        report(f"alpha_{out}", alpha, 4)
        report(f"ref_per_bw_{out}", loopfit.alpha_ref_per_bw(alpha), 4)
    report("cpu_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopfit.FitError, transfer.TransferError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
