# ==============================================================================
# clock_out.py  --  output duty cycle into the clock-tree load
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                        # noqa: E402
from spicerun import ROOT, BenchError, corner, fail, report, simulate, table  # noqa: E402

TARGETS     = (320e6, 640e6)
V_SEARCH    = (0.95, 1.15)           # band choice at the first, secant to the second
V_WINDOW    = (0.7, 1.25)
SETTLE      = 4e-9
SEARCH_CYCLES = 3
SEARCH_SLOW = 0.5                    # slowest frequency measured, as a share of the target
DUTY_STEPS  = 200                    # time steps in one output period
DUTY_CYCLES = 8                      # cycles averaged at the end of the run
START       = 6                      # cycles left for the buffer and load to settle


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def frequency(label, half, target):
    """Lines that measure fb over SEARCH_CYCLES periods into vector LABEL, or -1."""
    step = 1 / (100 * target)
    stop = SETTLE + (SEARCH_CYCLES + 2) / (SEARCH_SLOW * target)
    return [
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let first = -1",
        "let last = -1",
        f"meas tran first when v(fb)={half} td={SETTLE} rise=1",
        f"meas tran last when v(fb)={half} td={SETTLE} rise={SEARCH_CYCLES + 1}",
        f"let {label} = -1",
        "if last gt first",
        f"  let {label} = {SEARCH_CYCLES} / (last - first)",
        "end",
    ]


def set_band(variable):
    """alterparam lines that put the band code held in vector VARIABLE on b0..b2."""
    return [
        f"let bit = {variable} - 2 * floor({variable} / 2)",
        "alterparam b0 = $&bit",
        f"let bit = floor({variable} / 2) - 2 * floor({variable} / 4)",
        "alterparam b1 = $&bit",
        f"let bit = floor({variable} / 4)",
        "alterparam b2 = $&bit",
    ]


def target_lines(index, target, half, vdd):
    """Band search, secant on vctl and the duty run for one target frequency."""
    # binary search for the slowest band still at or above the target at V_SEARCH[0]
    lines = ['set best_code = "0"', 'set best_f = "-1"']
    for bit in (2, 1, 0):
        lines += [f"let trial = $best_code + {1 << bit}", *set_band("trial"), f"alterparam vc = {V_SEARCH[0]}", "reset"]
        lines += frequency("f", half, target)
        lines += [
            f"if f ge {target}",
            '  set best_code = "$&trial"',
            '  set best_f = "$&f"',
            "end",
            "destroy all",
        ]
    lines += [
        "if $best_f lt 0",
        "  let trial = $best_code",
        *["  " + line for line in set_band("trial")],
        f"  alterparam vc = {V_SEARCH[0]}",
        "  reset",
        *["  " + line for line in frequency("f", half, target)],
        '  set best_f = "$&f"',
        "  destroy all",
        "end",
    ]

    # secant on vctl inside the chosen band
    lines += [
        "let code = $best_code",
        "if $best_f le 0",
        f"  echo no band runs near {target:.0f} Hz",
        "  quit 1",
        "end",
        *set_band("code"),
        f"alterparam vc = {V_SEARCH[1]}",
        "reset",
        *frequency("f", half, target),
        f"let vc = {V_SEARCH[0]} + ({target} - $best_f) * {V_SEARCH[1] - V_SEARCH[0]} / (f - $best_f)",
        f"let vc = vc + ({V_WINDOW[0]} - vc) * (vc lt {V_WINDOW[0]}) + ({V_WINDOW[1]} - vc) * (vc gt {V_WINDOW[1]})",
        "alterparam vc = $&vc",
        f"echo chosen {index} $&code $&vc",
        "destroy all",
        "reset",
    ]

    # duty at the load
    period = 1 / target
    step = period / DUTY_STEPS
    stop = SETTLE + (START + DUTY_CYCLES + 2) * period / 0.9
    lines += [
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"meas tran ring_current avg i(vring) from={SETTLE + START * period:.4e} to={stop:.4e}",
        f"meas tran buffer_current avg i(vbuffer) from={SETTLE + START * period:.4e} to={stop:.4e}",
        f"echo power {index} $&ring_current $&buffer_current",
        f"wrdata duty{index}.txt v(clk_out) v(fb)",
        "destroy all",
    ]
    return lines


def deck(vdd):
    half = vdd / 2
    bits = [f"vband{bit}_source band{bit}_source 0 {{b{bit}*{vdd}}}" for bit in range(3)]
    drivers = [f"xband{bit}_driver band{bit}_source band{bit} vdd 0 bench_driver" for bit in range(3)]
    return "\n".join([
        f".include {ROOT}/benches/driver.spice",
        ".options method=trap",
        ".param vc=1.0 b0=0 b1=0 b2=0",
        f"vdd vdd 0 {vdd}",
        f"vring vdd_ring 0 {vdd}",
        f"vbuffer vdd_buffer 0 {vdd}",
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
        "",
        "* pump nodes held at mid-supply",
        "xmid_top vdd mid 0 sky130_fd_pr__res_high_po w=1 l=30",
        "xmid_bottom mid 0 0 sky130_fd_pr__res_high_po w=1 l=30",
        "",
        "xring vctl band0 band1 band2 ref_in sel refb fb out vdd_ring 0 ring",
        "xdetector refb fb sel inject_en pump_en mid mid vctl mid both early wide vdd 0 detector",
        "xdivider fb both inject_en sel div vdd 0 divider",
        "xbuffer out clk_out vdd_buffer 0 clock_buffer",
        "* clock-tree load",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "",
        "* one bubble in the ring, so it starts in its fundamental mode",
        f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(out)=0 v(xring.n4)={vdd} v(fb)=0",
        ".save v(fb) v(clk_out) i(vring) i(vbuffer)",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        *[line for index, target in enumerate(TARGETS) for line in target_lines(index, target, half, vdd)],
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------
def duty(path, vdd):
    """Duty cycle in % and frequency in Hz at the load from the last DUTY_CYCLES periods."""
    wave = table(path)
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
    return 100 * np.mean(highs) / period, 1 / period


def main():
    where = corner()
    vdd = where["vdd"]
    log = simulate("clock_out", deck(vdd), where, title="clock output duty")

    chosen = {int(words[1]): (int(float(words[2])), float(words[3]))
              for words in (line.split() for line in log.split("\n")) if words[:1] == ["chosen"]}
    power = {int(words[1]): (float(words[2]), float(words[3]))
             for words in (line.split() for line in log.split("\n")) if words[:1] == ["power"]}

    for index, target in enumerate(TARGETS):
        if index not in chosen or index not in power:
            raise BenchError(f"no run near {target / 1e6:.0f} MHz finished; see clock_out.log")
        value, freq = duty(where["dir"] / f"duty{index}.txt", vdd)
        label = f"{target / 1e6:.0f}"
        report("duty_pct", value, 4)
        report(f"freq_{label}_mhz", freq / 1e6)
        report(f"band_{label}", chosen[index][0])
        report(f"vctl_{label}_v", chosen[index][1], 4)
        report(f"ring_power_{label}_mw", -power[index][0] * vdd * 1e3, 3)
        report(f"buffer_power_{label}_mw", -power[index][1] * vdd * 1e3, 3)
        if abs(freq / target - 1) > 0.1:
            raise BenchError(f"the run near {label} MHz settled at {freq / 1e6:.1f} MHz, more than 10% away")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        fail(str(error))
