# ==============================================================================
# mdllbench.py  --  stimulus and band characterisation for MDLL benches
# ==============================================================================
import numpy as np

from spicerun import ROOT, BenchError, simulate

EDGE = 100e-12


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def pwl(points, level):
    """PWL text from (time, 0 or 1) steps with real edges."""
    text, state = ["0 0"], 0
    for time, value in points:
        if value != state:
            text += [f"{time:.6e} {state * level}", f"{time + EDGE:.6e} {value * level}"]
            state = value
    return " ".join(text)


def clock_pwl(rising, falling, level):
    steps = sorted([(t, 1) for t in rising] + [(t, 0) for t in falling])
    return pwl(steps, level)


def control_lines(vdd, bits):
    """Static control levels, each through its own bench driver."""
    lines = []
    for name, value in bits.items():
        lines.append(f"v{name}_source {name}_source 0 {value * vdd}")
        lines.append(f"x{name}_driver {name}_source {name} vdrive 0 bench_driver")
    return lines


def band_bits(code):
    return {f"band{bit}": (code >> bit) & 1 for bit in range(3)}


def trim_bits(code):
    """Six-bit two's complement trim code."""
    if not -32 <= code <= 31:
        raise BenchError(f"trim code {code} is outside -32 to 31")
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(6)}


def top(vdd, extra):
    """The MDLL with its drivers and clock-tree load. vdd_ip feeds the IP alone."""
    return "\n".join([
        f".include {ROOT}/cells/mdll.spice",
        f".include {ROOT}/benches/driver.spice",
        f"vdd_ip vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        "xdut ref_in clk_out band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5",
        "+ en inject_en pump_en preset early wide div vctl vdd 0 mdll",
        "* clock-tree load",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "xref_driver ref_source ref_in vdrive 0 bench_driver",
        *extra,
    ])


def printed(log, name):
    found = []
    for line in log.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            found.append(float(words[2]))
    return found


# ------------------------------------------------------------------------------
# Band characterisation
# ------------------------------------------------------------------------------
def free_running(where, code, vctl_values, label, f_expect):
    """Free-running fb frequency of band CODE at each control voltage, with pump and injection off."""
    vdd = where["vdd"]
    bits = band_bits(code) | trim_bits(0) | {"en": 1, "inject_en": 0, "pump_en": 0, "preset": 0}
    stop = 2.5e-9 + 12 / f_expect
    step = 1 / (50 * f_expect)
    runs = []
    for vctl in vctl_values:
        runs += [
            f"alterparam vstart={vctl:.4f}",
            "reset",
            f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
            f"meas tran rise_a when v(xdut.fb)={vdd / 2} rise=2",
            f"meas tran rise_b when v(xdut.fb)={vdd / 2} rise=7",
            "destroy all",
        ]
    body = "\n".join([
        ".param vstart=1.0",
        top(vdd, control_lines(vdd, bits) + ["vref_source ref_source 0 0"]),
        ".ic v(vctl)={vstart}",
        ".save v(xdut.fb)",
        ".control",
        "set noaskquit",
        *runs,
        ".endc",
    ])
    log = simulate(label, body, where)
    first = np.array(printed(log, "rise_a"))
    last = np.array(printed(log, "rise_b"))
    if first.size != len(vctl_values) or last.size != len(vctl_values):
        raise BenchError(f"{label}: {min(first.size, last.size)} frequencies for {len(vctl_values)} points; see {label}.log")
    return 5 / (last - first)


def preset_voltage(where):
    """vctl that the loop filter's preset gives at this corner."""
    vdd = where["vdd"]
    bits = band_bits(0) | trim_bits(0) | {"en": 1, "inject_en": 0, "pump_en": 0, "preset": 1}
    body = "\n".join([
        top(vdd, control_lines(vdd, bits) + ["vref_source ref_source 0 0"]),
        ".control",
        "op",
        "print v(vctl)",
        ".endc",
    ])
    log = simulate("preset", body, where)
    found = printed(log, "v(vctl)")
    if not found:
        raise BenchError("the operating point printed no vctl; see preset.log")
    return found[0]


def search_band(where, preset, f_target):
    """Binary search for the slowest band whose count is at least 33 in 32 cycles at the preset."""
    threshold = 33 / 32 * f_target
    code, seen = 0, {}
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        seen[trial] = free_running(where, trial, [preset], f"band{trial}", f_target)[0]
        if seen[trial] >= threshold:
            code = trial
    if code not in seen:
        seen[code] = free_running(where, code, [preset], f"band{code}", f_target)[0]
    if seen[code] < threshold:
        raise BenchError(f"no band counts 33 at the preset: band {code} runs at {seen[code] / 1e6:.1f} MHz")
    return code, seen


def voltage_for(where, code, preset, goal, label):
    """Control voltage at which band CODE runs at GOAL, by secant steps from the window's ends."""
    low, high = 0.7, preset
    f_low, f_high = free_running(where, code, [low, high], f"{label}0", goal)
    guess, f_guess = high, f_high
    for step in range(4):
        guess = float(np.clip(low + (goal - f_low) * (high - low) / (f_high - f_low), 0.5, preset))
        f_guess = free_running(where, code, [guess], f"{label}{step + 1}", goal)[0]
        if abs(f_guess / goal - 1) < 0.002:
            break
        if f_guess < goal:
            low, f_low = guess, f_guess
        else:
            high, f_high = guess, f_guess
    return guess, f_guess
