# ==============================================================================
# clock_out.py  --  output duty cycle into the clock-tree load
# ==============================================================================
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                        # noqa: E402
import standins                                                       # noqa: E402
from spicerun import ROOT, BenchError, corner, fail, report, simulate, table  # noqa: E402

TARGETS       = (320e6, 640e6)
V_BAND        = 0.95                 # band choice and first secant point
V_BELOW       = 0.75                 # second point for a band at or above the target
V_ABOVE       = 1.15                 # second point when band 0 is below the target
V_WINDOW      = (0.7, 1.25)
SETTLE        = 2e-9
STEPS         = 50                   # least time steps in one period
SEARCH_CYCLES = 2                    # periods counted in a band trial near a target
SECANT_CYCLES = 1                    # periods counted at a secant point or a first trial
TRIAL_NEAR    = 0.01                 # a first trial this near a target is counted again
SEARCH_SPARE  = 0.65                 # periods beyond the counted ones, for the first crossing
SEARCH_FAST   = 1.5                  # fastest band choice, as a share of the target
SEARCH_SLOW   = 0.5                  # slowest band 0 measured, as a share of the target
SECOND_SHARE  = 0.7                  # slowest second point, as a share of the band's frequency
CHECK_REACH   = 0.05                 # secant result this far past its points is checked
DUTY_STEPS    = 100                  # time steps in one output period
DUTY_CYCLES   = 4                    # cycles averaged at the end of the run
START         = 2                    # cycles left for the ring, buffer and load to settle
DUTY_SLOW     = 0.95                 # slowest output, as a share of the target, that fills the run


# ------------------------------------------------------------------------------
# Detector stand-in
# ------------------------------------------------------------------------------
WHOLE_DETECTOR = "xdetector refb fb sel inject_en pump_en mid mid vctl mid both early wide vdd 0 detector"


def detector_lines(netlist):
    """Lines in the detector's place, and lines for the end of the netlist. An extracted
    detector gives way to its input gates and their wire loads, with the draws of every
    other device kept in their place, so the divider, buffer and load draw the numbers that
    they draw beside the whole detector. A schematic detector is kept whole."""
    stand_in = standins.detector_inputs(netlist)
    if stand_in == standins.DETECTOR_INPUTS:
        return [WHOLE_DETECTOR], []

    kept = {line.split()[0].removeprefix("xdetector_"): line for line in stand_in if line.startswith("xdetector_")}
    _, body = standins.subckt(Path(netlist).read_text(), "detector")
    lines = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        name, _, cell, parameters = standins.instance(words)
        if name in kept:
            lines.append(kept.pop(name))
        else:
            lines.append(f"xdetector_{name}_draws {standins.draws_cell('detector', name, cell, parameters)}")
    if kept:
        raise BenchError(f"the stand-in holds {', '.join(sorted(kept))}, which the detector does not")
    lines += [line for line in stand_in if not line.startswith("xdetector_")]

    # the bench driver's own draws come after every device of the sample
    return lines, ["* detector output held low as the idle detector holds it",
                   "xboth_driver low_source both vdd 0 bench_driver"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def frequency(label, half, slowest, fastest, cycles=SEARCH_CYCLES):
    """Lines that measure fb over CYCLES periods into vector LABEL, or -1 below SLOWEST.
    The bounds are deck expressions. A meas that finds no edge prints an error, so the crossings
    of either direction are counted first and meas runs only when there are enough."""
    return [
        f"let step = 1 / ({STEPS} * {fastest})",
        f"let stop = {SETTLE} + {cycles + SEARCH_SPARE} / ({slowest})",
        "tran $&step $&stop 0 $&step",
        f"let above = v(fb) gt {half}",
        "let size = length(above)",
        f"let edge = abs(above[1,size-1] - above[0,size-2]) * (time[0,size-2] gt {SETTLE})",
        "let crossings = mean(edge) * length(edge)",
        f"let {label} = -1",
        f"if crossings gt {2 * cycles + 0.5}",
        f"  meas tran first when v(fb)={half} td={SETTLE} cross=1",
        f"  meas tran last when v(fb)={half} td={SETTLE} cross={2 * cycles + 1}",
        f"  let {label} = {cycles} / (last - first)",
        "end",
    ]


def trial(half, slowest, fastest, targets):
    """A band trial into vector f. One period decides it unless it reads within TRIAL_NEAR
    of a target, where the run is repeated over SEARCH_CYCLES periods, so a band close to a
    target is judged exactly as before."""
    near = " or ".join(f"abs(f / {target} - 1) lt {TRIAL_NEAR}" for target in targets)
    return [
        *frequency("f", half, slowest, fastest, SECANT_CYCLES),
        "if f gt 0",
        f"  let near = {near}",
        "  if near",
        *["    " + line for line in frequency("f", half, slowest, fastest)],
        "  end",
        "end",
    ]


def set_band(variable, vdd):
    """alter lines that put the band code held in vector VARIABLE on the band sources."""
    return [
        f"alter vband0_source dc = {vdd} * ({variable} - 2 * floor({variable} / 2))",
        f"alter vband1_source dc = {vdd} * (floor({variable} / 2) - 2 * floor({variable} / 4))",
        f"alter vband2_source dc = {vdd} * floor({variable} / 4)",
    ]


def clipped(variable):
    low, high = V_WINDOW
    return (f"let {variable} = {variable} + ({low} - {variable}) * ({variable} lt {low})"
            f" + ({high} - {variable}) * ({variable} gt {high})")


def target_lines(index, target, half, vdd):
    """Band search, secant steps on vctl and the duty run for one target frequency."""
    fast = SEARCH_FAST * target

    # binary search for the slowest band still at or above the target at V_BAND
    lines = ['set best_code = "0"', 'set best_f = "-1"', f"alter vvctl dc = {V_BAND}"]
    for bit in (2, 1, 0):
        lines += [f"let trial = $best_code + {1 << bit}"]
        if bit == 2:
            lines += ["let f = $first_trial_f"]
        else:
            lines += [*set_band("trial", vdd), *trial(half, target, fast, [target])]
        lines += [
            f"if f ge {target}",
            '  set best_code = "$&trial"',
            '  set best_f = "$&f"',
            "end",
            "destroy all",
        ]

    # band 0 when no trial reached the target, on a longer run if it is slower
    lines += [
        "if $best_f lt 0",
        "  let trial = $best_code",
        *["  " + line for line in set_band("trial", vdd)],
        *["  " + line for line in frequency("f", half, target, fast)],
        "  if f lt 0",
        *["    " + line for line in frequency("f", half, SEARCH_SLOW * target, fast)],
        "  end",
        '  set best_f = "$&f"',
        "  destroy all",
        "end",
        "let code = $best_code",
        "if $best_f le 0",
        f"  echo no band runs near {target:.0f} Hz",
        "  quit 1",
        "end",
    ]

    # secant from V_BAND and a second point on the target's side of it
    lines += [
        *set_band("code", vdd),
        f"let second = {V_BELOW} + {V_ABOVE - V_BELOW} * ($best_f lt {target})",
        'set second_vc = "$&second"',
        "alter vvctl dc = second",
        # below V_BAND the band runs slower than its own trial, which bounds the time step
        f"let fastest = $best_f + ({2 * fast} - $best_f) * (second gt {V_BAND})",
        *frequency("f", half, f"{SECOND_SHARE} * $best_f", "fastest", SECANT_CYCLES),
        "if f le 0",
        *["  " + line for line in frequency("f", half, SEARCH_SLOW * target, 2 * fast, SECANT_CYCLES)],
        "end",
        "if f le 0",
        f"  echo band $&code gave no second point near {target:.0f} Hz",
        "  quit 1",
        "end",
        'set second_f = "$&f"',
        f"let vc = {V_BAND} + ({target} - $best_f) * ($second_vc - {V_BAND}) / (f - $best_f)",
        clipped("vc"),
        'set first_vc = "$&vc"',
        "destroy all",
    ]

    # A secant that reaches far past its two points misses on the curvature, so its result
    # is measured and a second step taken from it and the nearer of the two.
    lines += [
        "let vc = $first_vc",
        f"let low = {V_BAND} - ({V_BAND} - $second_vc) * ($second_vc lt {V_BAND})",
        f"let high = {V_BAND} + ($second_vc - {V_BAND}) * ($second_vc gt {V_BAND})",
        f"if vc lt low - {CHECK_REACH} or vc gt high + {CHECK_REACH}",
        "  alter vvctl dc = vc",
        *["  " + line for line in frequency("f", half, SECOND_SHARE * target, fast, SECANT_CYCLES)],
        "  let vc = $first_vc",
        "  if f gt 0",
        f"    let near = abs(vc - {V_BAND}) lt abs(vc - $second_vc)",
        f"    let near_vc = {V_BAND} * near + $second_vc * (1 - near)",
        "    let near_f = $best_f * near + $second_f * (1 - near)",
        f"    let vc = vc + ({target} - f) * (near_vc - vc) / (near_f - f)",
        "    " + clipped("vc"),
        "  end",
        "end",
        "alter vvctl dc = vc",
        f"echo chosen {index} $&code $&vc",
        "destroy all",
    ]

    # duty at the load
    period = 1 / target
    step = period / DUTY_STEPS
    stop = (START + DUTY_CYCLES + 1) * period / DUTY_SLOW
    lines += [
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata duty{index}.txt v(clk_out) i(vring) i(vbuffer)",
        "destroy all",
    ]
    return lines


def first_trial(half, vdd):
    """Band 4 at V_BAND, which every search tries first, run once for all targets."""
    return [
        f"alter vvctl dc = {V_BAND}",
        "let trial = 4",
        *set_band("trial", vdd),
        *trial(half, min(TARGETS), SEARCH_FAST * max(TARGETS), TARGETS),
        'set first_trial_f = "$&f"',
        "destroy all",
    ]


def deck(vdd, detector=(WHOLE_DETECTOR,), last=()):
    half = vdd / 2
    bits = [f"vband{bit}_source band{bit}_source 0 0" for bit in range(3)]
    drivers = [f"xband{bit}_driver band{bit}_source band{bit} vdd 0 bench_driver" for bit in range(3)]
    return "\n".join([
        f".include {ROOT}/benches/driver.spice",
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        f"vring vdd_ring 0 {vdd}",
        f"vbuffer vdd_buffer 0 {vdd}",
        f"vvctl vctl 0 {V_BAND}",
        *bits,
        *drivers,
        "",
        "* reference held low, injection and pump off",
        "vref_source ref_source 0 0",
        "xref_driver ref_source ref_in vdd 0 bench_driver",
        "vlow_source low_source 0 0",
        "xinject_driver low_source inject_en vdd 0 bench_driver",
        "xpump_driver low_source pump_en vdd 0 bench_driver",
        "xskip_driver low_source skip vdd 0 bench_driver",
        "",
        "* pump nodes held at mid-supply",
        "xmid_top vdd mid 0 sky130_fd_pr__res_high_po w=1 l=30",
        "xmid_bottom mid 0 0 sky130_fd_pr__res_high_po w=1 l=30",
        "",
        "xring vctl band0 band1 band2 ref_in sel skip refb fb out vdd_ring 0 ring",
        *detector,
        "xdivider fb both inject_en sel div vdd 0 divider",
        "xbuffer out clk_out vdd_buffer 0 clock_buffer",
        "* clock-tree load",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        *last,
        *standins.draw_cells(),
        "",
        "* One bubble in the ring, so it starts in its fundamental mode. Its place sets the bias",
        "* of the floating plates of switched-off band capacitors, which moves the frequency by",
        "* about 0.1%.",
        f".ic v(xring.xcore.n1)=0 v(xring.xcore.n2)={vdd} v(out)=0 v(xring.xcore.n4)={vdd} v(fb)=0",
        ".save v(fb) v(clk_out) i(vring) i(vbuffer)",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        *first_trial(half, vdd),
        *[line for index, target in enumerate(TARGETS) for line in target_lines(index, target, half, vdd)],
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def chosen_runs(log):
    """Band and vctl of every target, by index, from the echo lines."""
    if "non-existent node" in log:
        raise BenchError("a node of the ring's bubble is missing from the netlist")
    chosen = {}
    for line in log.split("\n"):
        words = line.split()
        if words[:1] != ["chosen"]:
            continue
        try:
            index, code, control = int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise BenchError(f"'{line.strip()}' does not hold an index, a band and a voltage")
        if len(words) != 4 or code != round(code):
            raise BenchError(f"'{line.strip()}' does not hold an index, a band and a voltage")
        chosen[index] = (int(code), control)
    return chosen


def load_figures(path, vdd):
    """Duty cycle in %, frequency in Hz and the ring and buffer power in mW at the load,
    over the last DUTY_CYCLES whole periods."""
    wave = table(path)
    missing = [name for name in ("v(clk_out)", "i(vring)", "i(vbuffer)") if name not in wave]
    if missing:
        raise BenchError(f"{path.name} holds no {', '.join(missing)}")
    time, value = wave["time"], wave["v(clk_out)"]
    rising = measure.crossings(time, value, vdd / 2, rising=True)
    falling = measure.crossings(time, value, vdd / 2, rising=False)
    if rising.size < DUTY_CYCLES + 1:
        raise BenchError(f"{path.name} holds {rising.size} rising edges at the load, {DUTY_CYCLES + 1} needed")

    rising = rising[-(DUTY_CYCLES + 1):]
    highs = []
    for start, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < end)]
        if fall.size != 1:
            raise BenchError(f"{path.name} holds {fall.size} falling edges in one period")
        highs.append(fall[0] - start)
    period = (rising[-1] - rising[0]) / DUTY_CYCLES

    # ngspice counts the current that a supply delivers as negative
    ring = measure.power_mw(time, -wave["i(vring)"], vdd, rising[0], rising[-1])
    buffer = measure.power_mw(time, -wave["i(vbuffer)"], vdd, rising[0], rising[-1])
    return {"duty": 100 * np.mean(highs) / period, "freq": 1 / period, "ring_mw": ring, "buffer_mw": buffer}


def main():
    where = corner()
    vdd = where["vdd"]
    detector, last = detector_lines(where["netlist"])
    log = simulate("clock_out", deck(vdd, detector, last), where, title="clock output duty")
    chosen = chosen_runs(log)

    for index, target in enumerate(TARGETS):
        if index not in chosen:
            raise BenchError(f"no run near {target / 1e6:.0f} MHz finished; see clock_out.log")
        figures = load_figures(where["dir"] / f"duty{index}.txt", vdd)
        freq = figures["freq"]
        label = f"{target / 1e6:.0f}"
        report("duty_pct", figures["duty"], 4)
        report(f"freq_{label}_mhz", freq / 1e6)
        report(f"band_{label}", chosen[index][0])
        report(f"vctl_{label}_v", chosen[index][1], 4)
        report(f"ring_power_{label}_mw", figures["ring_mw"], 3)
        report(f"buffer_power_{label}_mw", figures["buffer_mw"], 3)
        if abs(freq / target - 1) > 0.1:
            raise BenchError(f"the run near {label} MHz settled at {freq / 1e6:.1f} MHz, more than 10% away")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    report("cpu_s", sum(item.ru_utime + item.ru_stime for item in usage), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        fail(str(error))
