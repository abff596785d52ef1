# ==============================================================================
# ring.py  --  band tuning grid of the ring with its real loads
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tuning                                                   # noqa: E402
from spicerun import ROOT, BenchError, corner, fail, report, simulate  # noqa: E402

BANDS       = 8
POINTS      = 9
V_LOW       = 0.7
V_HIGH      = 1.25
SETTLE      = 4e-9                   # start-up before the first counted edge
PERIODS     = 5
STEPS       = 50                     # time steps in one period
F_FIRST     = (150e6, 1.5e9)         # bounds for band 0 at the bottom of the window
F_RISE      = 1.6                    # largest rise from one grid point to the next
F_NEXT_BAND = 0.6                    # lowest ratio from one band to the next


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def grid_point(band, point, half):
    """Control lines for one band and control voltage. Search state lives in shell variables,
    because every tran makes a new plot and destroy all clears the vectors."""
    lines = []
    if point == 0:
        lines += [f"alterparam b{bit} = {(band >> bit) & 1}" for bit in range(3)]
        if band > 0:
            lines += ['set f_min = "$band_min"', 'set f_max = "$band_max"']
    lines += [
        f"let vc = {V_LOW} + {point} * ($top - {V_LOW}) / {POINTS - 1}",
        "alterparam vc = $&vc",
        "reset",
        f"let step = 1 / ({STEPS} * $f_max)",
        f"let stop = {SETTLE} + {PERIODS + 2} / $f_min",
        "tran $&step $&stop 0 $&step",
        "let first = -1",
        "let last = -1",
        f"meas tran first when v(fb)={half} td={SETTLE} rise=1",
        f"meas tran last when v(fb)={half} td={SETTLE} rise={PERIODS + 1}",
        f"echo grid {band} $&vc $&first $&last",
        "if last gt first",
        f"  let f = {PERIODS} / (last - first)",
        f"  let rise = {F_RISE} * f",
        '  set f_min = "$&f"',
        '  set f_max = "$&rise"',
    ]
    if point == 0:
        lines += [
            f"  let next = {F_NEXT_BAND} * f",
            '  set band_min = "$&next"',
            '  set band_max = "$&f"',
        ]
    return lines + ["end", "destroy all"]


def deck(vdd):
    """Ring with detector, divider, clock buffer and loop filter, one process for the whole grid."""
    half = vdd / 2
    bits = [f"vband{bit}_source band{bit}_source 0 {{b{bit}*{vdd}}}" for bit in range(3)]
    drivers = [f"xband{bit}_driver band{bit}_source band{bit} vdd 0 bench_driver" for bit in range(3)]
    return "\n".join([
        f".include {ROOT}/benches/driver.spice",
        ".options method=trap",
        f".param vc={V_LOW} b0=0 b1=0 b2=0",
        f"vdd vdd 0 {vdd}",
        "vvctl vctl 0 {vc}",
        *bits,
        *drivers,
        "",
        "* reference held low, injection and pump off",
        "vref_source ref_source 0 0",
        "xref_driver ref_source ref_in vdd 0 bench_driver",
        "vlow_source low_source 0 0",
        "xinject_driver low_source inject_en vdd 0 bench_driver",
        "xpump_driver low_source pump_en vdd 0 bench_driver",
        f"vhigh_source high_source 0 {vdd}",
        "xpreset_driver high_source preset vdd 0 bench_driver",
        "",
        "* pump nodes held at mid-supply",
        "xmid_top vdd mid 0 sky130_fd_pr__res_high_po w=1 l=30",
        "xmid_bottom mid 0 0 sky130_fd_pr__res_high_po w=1 l=30",
        "",
        "xring vctl band0 band1 band2 ref_in sel refb fb out vdd 0 ring",
        "xdetector refb fb sel inject_en pump_en mid mid vctl mid both early wide vdd 0 detector",
        "xdivider fb both inject_en sel div vdd 0 divider",
        "xbuffer out clk_out vdd 0 clock_buffer",
        "* clock-tree load",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "xfilter preset_v preset vdd 0 loop_filter",
        "",
        "* one bubble in the ring, so it starts in its fundamental mode",
        f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(out)=0 v(xring.n4)={vdd} v(fb)=0",
        ".save v(fb) v(preset_v)",
        ".control",
        "set noaskquit",
        "op",
        "let preset_v = v(preset_v)",
        "print preset_v",
        f"let top = {V_HIGH} + (preset_v - {V_HIGH}) * (preset_v gt {V_HIGH})",
        'set top = "$&top"',
        f'set f_min = "{F_FIRST[0]}"',
        f'set f_max = "{F_FIRST[1]}"',
        "destroy all",
        *[line for band in range(BANDS) for point in range(POINTS) for line in grid_point(band, point, half)],
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
def grid(log):
    """Frequencies in MHz as (bands, points), the control voltages and the preset."""
    preset = [float(line.split("=")[1]) for line in log.split("\n") if line.strip().startswith("preset_v =")]
    if not preset:
        raise BenchError("the operating point printed no preset voltage")
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("grid ")]
    if len(rows) != BANDS * POINTS:
        raise BenchError(f"{len(rows)} grid points printed, {BANDS * POINTS} expected")

    freq = np.zeros((BANDS, POINTS))
    vctl = np.zeros(POINTS)
    for index, (code, control, first, last) in enumerate(rows):
        band, point = divmod(index, POINTS)
        first, last = float(first), float(last)
        if int(float(code)) != band or not last > first > SETTLE:
            raise BenchError(f"band {band} at {float(control):.3f} V gave no {PERIODS} clean periods of fb")
        freq[band, point] = PERIODS / (last - first) / 1e6
        vctl[point] = float(control)
    return freq, vctl, preset[0]


def main():
    where = corner()
    log = simulate("ring", deck(where["vdd"]), where, title="ring tuning grid")
    freq, vctl, preset = grid(log)

    with open(where["dir"] / "ring_tuning.csv", "w") as table:
        table.write("band,vctl_v,freq_mhz\n")
        for band in range(BANDS):
            for point in range(POINTS):
                table.write(f"{band},{vctl[point]:.4f},{freq[band, point]:.3f}\n")

    report("cover_low_mhz", tuning.cover_low(freq))
    report("cover_high_mhz", tuning.cover_high(freq))
    report("overlap_min_pct", tuning.overlap_min_pct(freq))
    report("preset_v", preset, 4)

    at_preset = np.array([np.interp(preset, vctl, freq[band]) for band in range(BANDS)])
    for band in range(BANDS):
        report(f"preset_mhz_b{band}", at_preset[band])
    for band, ratio in enumerate(tuning.step_reach(at_preset, freq[:, 0])):
        report(f"step_reach_{band}", ratio, 3)

    gain = tuning.relative_gain(vctl, freq)
    for band in range(BANDS):
        for point in range(POINTS):
            report(f"k_b{band}_{point}", gain[band, point], 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        fail(str(error))
