# ==============================================================================
# ring.py  --  band tuning grid of the ring with its real loads
# ==============================================================================
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tuning                                                   # noqa: E402
from standins import DETECTOR_INPUTS, DIVIDER_INPUTS, detector_inputs, divider_inputs  # noqa: E402
from spicerun import ROOT, BenchError, corner, fail, report, simulate  # noqa: E402

BANDS       = 8
POINTS      = 9
V_LOW       = 0.7
V_HIGH      = 1.25
SETTLE      = 2e-9                   # start-up before the first counted edge
PERIODS     = 1
SPARE       = 0.35                   # periods run beyond the counted one
STEPS       = 50                     # least time steps in one period
F_FIRST     = (400e6, 1.2e9)         # bounds for band 0 at the bottom of the window
F_RISE      = 1.25                   # largest rise from the first grid point to the second
F_MARGIN    = 1.05                   # on the rise extrapolated from the last two points
F_NEXT_BAND = 0.8                    # lowest ratio from one band to the next
F_RETRY     = 0.5                    # lower bound of a rerun that counted too few edges
DRIFT_TEMPS = (-40, 27, 125)         # the corner's own comes from the grid
DRIFT_AT    = (0, POINTS // 2, POINTS - 1)
DRIFT_RUNS  = PERIODS                # periods counted in one drift run
DRIFT_SLOW  = 0.8                    # band 0 drift run bounds around the grid's frequency
DRIFT_FAST  = 1.25
DRIFT_NEAR  = 1.1                    # later bands, around the band before's drift ratio
SEARCH_STEP = 1 / 64                 # one count of the band search


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def transient(half, periods=PERIODS):
    """One run between the bounds held in $f_min and $f_max, leaving first, last and step.
    Periods are counted between crossings of either direction, so the count starts at most half
    a period after the settling time. A meas that finds no edge prints an error, so the crossings
    are counted first and meas runs only when there are enough."""
    return [
        f"let step = 1 / ({STEPS} * $f_max)",
        f"let stop = {SETTLE} + {periods + 0.5 + SPARE} / $f_min",
        "tran $&step $&stop 0 $&step",
        f"let above = v(fb) gt {half}",
        "let size = length(above)",
        f"let edge = abs(above[1,size-1] - above[0,size-2]) * (time[0,size-2] gt {SETTLE})",
        "let crossings = mean(edge) * length(edge)",
        "let first = -1",
        "let last = -1",
        f"if crossings gt {2 * periods + 0.5}",
        f"  meas tran first when v(fb)={half} td={SETTLE} cross=1",
        f"  meas tran last when v(fb)={half} td={SETTLE} cross={2 * periods + 1}",
        "end",
    ]


def settled(half, periods=PERIODS):
    """transient, rerun once where the point came out slower or faster than its bounds."""
    return [
        *transient(half, periods),
        "let again = 0",
        "if last gt first",
        f"  let f = {periods} / (last - first)",
        "  if f gt $f_max",
        f"    let faster = {F_MARGIN} * f",
        '    set f_max = "$&faster"',
        "    let again = 1",
        "  end",
        "else",
        f"  let slower = {F_RETRY} * $f_min",
        '  set f_min = "$&slower"',
        "  let again = 1",
        "end",
        "if again",
        "  destroy all",
        *["  " + line for line in transient(half, periods)],
        "end",
    ]


def grid_point(band, point, vdd):
    """Control lines for one band and control voltage. Search state lives in shell variables,
    because every tran makes a new plot and destroy all clears the vectors."""
    half = vdd / 2
    lines = []
    if point == 0:
        lines += [f"alter vband{bit}_source dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
        if band > 0:
            lines += ['set f_min = "$band_min"', 'set f_max = "$band_max"']
    lines += [
        f"let vc = {V_LOW} + {point} * ($top - {V_LOW}) / {POINTS - 1}",
        "alter vvctl dc = vc",
        *settled(half),
    ]

    # bounds for the next point
    if point == 0:
        rise = f"{F_RISE} * f"
    else:
        rise = f"{F_MARGIN} * f * f / $f_last"
    lines += [
        f"echo grid {band} $&vc $&first $&last $&step",
        "if last gt first",
        f"  let f = {PERIODS} / (last - first)",
        f"  let rise = {rise}",
        '  set f_min = "$&f"',
        '  set f_max = "$&rise"',
        '  set f_last = "$&f"',
    ]
    if point in DRIFT_AT:
        lines += [f'  set f_grid_{band}_{point} = "$&f"']
    if point == 0:
        lines += [
            f"  let next = {F_NEXT_BAND} * f",
            '  set band_min = "$&next"',
            '  set band_max = "$&f"',
        ]
    return lines + ["end", "destroy all"]


def drift_temps(temp):
    return [other for other in DRIFT_TEMPS if other != temp]


def drift_point(temp, band, point, vdd):
    """One control voltage of one band at TEMP. Band 0 runs between wide bounds around the grid's
    frequency there, and every later band between close bounds around the grid's frequency scaled
    by the ratio that the band before gave at TEMP."""
    lines = []
    if point == DRIFT_AT[0]:
        lines += [f"alter vband{bit}_source dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
    grid_f = f"$f_grid_{band}_{point}"
    if band == 0:
        slow, fast = f"{DRIFT_SLOW} * {grid_f}", f"{DRIFT_FAST} * {grid_f}"
    else:
        slow = f"$drift_ratio_{point} / {DRIFT_NEAR} * {grid_f}"
        fast = f"$drift_ratio_{point} * {DRIFT_NEAR} * {grid_f}"
    return lines + [
        f"let vc = {V_LOW} + {point} * ($top - {V_LOW}) / {POINTS - 1}",
        "alter vvctl dc = vc",
        f"let slow = {slow}",
        f"let fast = {fast}",
        'set f_min = "$&slow"',
        'set f_max = "$&fast"',
        *settled(vdd / 2, DRIFT_RUNS),
        f"echo drift {temp} {band} $&vc $&first $&last $&step",
        "if last gt first",
        f"  let ratio = {DRIFT_RUNS} / (last - first) / {grid_f}",
        f'  set drift_ratio_{point} = "$&ratio"',
        "end",
        "destroy all",
    ]


def deck(vdd, temp, detector=DETECTOR_INPUTS, divider=DIVIDER_INPUTS):
    """Ring with the input gates of the detector and divider, clock buffer and loop filter, one
    process for the whole grid."""
    bits = [f"vband{bit}_source band{bit}_source 0 0" for bit in range(3)]
    drivers = [f"xband{bit}_driver band{bit}_source band{bit} vdd 0 bench_driver" for bit in range(3)]

    # option temp retunes every device in this process, and a deck started at that temperature
    # gave the same frequency to six digits, so the drift needs no second process
    drift = []
    for other in drift_temps(temp):
        drift.append(f"option temp={other}")
        # a failed band 0 point then leaves the ratio defined, and the bench names the point
        drift += [f'set drift_ratio_{point} = "1"' for point in DRIFT_AT]
        drift += [line for band in range(BANDS) for point in DRIFT_AT for line in drift_point(other, band, point, vdd)]
    return "\n".join([
        f".include {ROOT}/benches/driver.spice",
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        f"vvctl vctl 0 {V_LOW}",
        *bits,
        *drivers,
        "",
        "* reference held low",
        "vref_source ref_source 0 0",
        "xref_driver ref_source ref_in vdd 0 bench_driver",
        f"vhigh_source high_source 0 {vdd}",
        "xpreset_driver high_source preset vdd 0 bench_driver",
        "xskip_driver ref_source skip vdd 0 bench_driver",
        "",
        "xring vctl band0 band1 band2 ref_in sel skip refb fb out vdd 0 ring",
        *detector,
        *divider,
        "xbuffer out clk_out vdd 0 clock_buffer",
        "* clock-tree load",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "xfilter preset_v preset vdd 0 loop_filter",
        "",
        "* One bubble in the ring, so it starts in its fundamental mode. Its place sets the bias",
        "* of the floating plates of switched-off band capacitors, which moves the frequency by",
        "* about 0.1%.",
        f".ic v(xring.xcore.n1)=0 v(xring.xcore.n2)={vdd} v(out)=0 v(xring.xcore.n4)={vdd} v(fb)=0",
        f".save v(fb) v(preset_v)",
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
        *[line for band in range(BANDS) for point in range(POINTS) for line in grid_point(band, point, vdd)],
        "rusage time",
        *drift,
        "rusage time",
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
def grid(log):
    """Frequencies in MHz as (bands, points), the control voltages and the preset."""
    if "non-existent node" in log:
        raise BenchError("a node of the ring's bubble is missing from the netlist")
    preset = [float(line.split("=")[1]) for line in log.split("\n") if line.strip().startswith("preset_v =")]
    if not preset:
        raise BenchError("the operating point printed no preset voltage")
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("grid ")]
    if len(rows) != BANDS * POINTS:
        raise BenchError(f"{len(rows)} grid points printed, {BANDS * POINTS} expected")

    freq = np.zeros((BANDS, POINTS))
    vctl = np.zeros(POINTS)
    for index, row in enumerate(rows):
        band, point = divmod(index, POINTS)
        try:
            code, control, first, last, step = (float(value) for value in row)
        except ValueError:
            raise BenchError(f"grid line '{' '.join(row)}' does not hold five numbers")
        if code != band:
            raise BenchError(f"grid line {index} is for band {code:g}, band {band} expected")
        if not last > first > SETTLE:
            raise BenchError(f"band {band} at {control:.3f} V gave no {PERIODS} clean periods of fb")
        period = (last - first) / PERIODS
        if period / step < STEPS * (1 - 1e-6):
            raise BenchError(f"band {band} at {control:.3f} V ran {period / step:.1f} steps a period, "
                             f"{STEPS} needed")
        freq[band, point] = 1e-6 / period
        vctl[point] = control
    return freq, vctl, preset[0]


def drift(log, temps):
    """Frequencies in MHz as (temperatures, bands, DRIFT_AT points) at each of TEMPS."""
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("drift ")]
    expected = len(temps) * BANDS * len(DRIFT_AT)
    if len(rows) != expected:
        raise BenchError(f"{len(rows)} drift points printed, {expected} expected")

    freq = np.zeros((len(temps), BANDS, len(DRIFT_AT)))
    for index, row in enumerate(rows):
        which, rest = divmod(index, BANDS * len(DRIFT_AT))
        band, point = divmod(rest, len(DRIFT_AT))
        try:
            temp, code, control, first, last, step = (float(value) for value in row)
        except ValueError:
            raise BenchError(f"drift line '{' '.join(row)}' does not hold six numbers")
        if temp != temps[which] or code != band:
            raise BenchError(f"drift line {index} is for band {code:g} at {temp:g} C, "
                             f"band {band} at {temps[which]:g} C expected")
        if not last > first > SETTLE:
            raise BenchError(f"band {band} at {control:.3f} V and {temp:g} C gave no {DRIFT_RUNS} clean periods of fb")
        period = (last - first) / DRIFT_RUNS
        if period / step < STEPS * (1 - 1e-6):
            raise BenchError(f"band {band} at {control:.3f} V and {temp:g} C ran {period / step:.1f} steps a period, "
                             f"{STEPS} needed")
        freq[which, band, point] = 1e-6 / period
    return freq


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def cpu_times(log):
    """Analysis seconds that ngspice reported after the grid and at the end."""
    times = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]
    if len(times) != 2:
        raise BenchError(f"{len(times)} analysis times printed, 2 expected")
    return times


def main():
    where = corner()
    detector = detector_inputs(where["netlist"])
    divider = divider_inputs(where["netlist"])
    log = simulate("ring", deck(where["vdd"], where["temp"], detector, divider), where, title="ring tuning grid")
    freq, vctl, preset = grid(log)
    temps = drift_temps(where["temp"])
    heated = drift(log, temps)
    grid_s, total_s = cpu_times(log)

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

    # drift margin and band steps
    own = freq[np.newaxis, :, list(DRIFT_AT)]
    if np.max(np.abs(heated / own - 1)) < 1e-3:
        raise BenchError(f"the ring ran at the same frequency at {temps} C as at the corner's own temperature")
    over = np.concatenate([own, heated])
    for index, point in enumerate(DRIFT_AT):
        report(f"drift_pct_v{point}", tuning.drift_pct(over[:, :, index:index + 1]), 4)
    margin = tuning.drift_pct(over) / 100 + SEARCH_STEP
    report("drift_margin_pct", 100 * margin, 4)
    steps, bounds = tuning.band_steps(at_preset, freq[:, 0], margin)
    for band in range(BANDS - 1):
        report(f"band_step_mhz_{band}", steps[band])
        report(f"band_step_bound_mhz_{band}", bounds[band])
    report("band_step_margin_min_pct", tuning.band_step_margin_min_pct(at_preset, freq[:, 0], margin), 4)

    gain = tuning.relative_gain(vctl, freq)
    for band in range(BANDS):
        for point in range(POINTS):
            report(f"k_b{band}_{point}", gain[band, point], 3)

    report("drift_cpu_s", total_s - grid_s, 4)
    report("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
           + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime, 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        fail(str(error))
