# ==============================================================================
# loop.py  --  closed transistor loop at 640 MHz, 80 MHz reference
# ==============================================================================
import argparse
import csv
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopfit                                    # noqa: E402
import measure                                    # noqa: E402
import modelchar                                  # noqa: E402
import modelrun                                   # noqa: E402
from mdllbench import (band_bits, characterise, clock_pwl, control_lines, curve_points, preset_voltage, pwl,  # noqa: E402
                       ring_free, top, trim_bits, voltage_at)
from spicerun import ROOT, BenchError, corner, report, simulate, table   # noqa: E402

RATIO      = 8
START_FAST = 1.03                     # ring starts 3% fast
CYCLES     = 104                      # step cycle, 36 cycles to settle, LAST
HANDOVER   = (2, 3)                   # inject_en, pump_en on these cycles' falling edges
STEP_CYCLE = 52                       # ff is within 1 ps of lock from cycle 44
BEFORE     = 8                        # settled cycles ahead of the step
AFTER      = 32                       # cycles of the step response
LAST       = 16
FIRST      = 4                        # first cycle whose comparison drives the pump
T0         = 2e-9                     # first reference rising edge
PROBE      = 10                       # cycles timed before the whole run
STEPS      = 100                      # time steps in one output cycle
TRTOL      = 14                       # truncation error factor of the closed run
MODEL_LEAD = 60                       # model cycles that must hold its first comparison


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def reference_edges():
    rising = np.array([T0 + k * T_REF - (STEP if k >= STEP_CYCLE else 0.0) for k in range(CYCLES + 1)])
    return rising, rising + T_REF / 2


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
def closed_loop(where, code, vstart, steps):
    vdd = where["vdd"]
    rising, falling = reference_edges()
    inject = T0 + HANDOVER[0] * T_REF + T_REF / 2
    pump = T0 + HANDOVER[1] * T_REF + T_REF / 2
    stop = rising[-1] + 0.3 * T_REF
    probe = T0 + PROBE * T_REF
    bits = band_bits(code) | trim_bits(0) | {"en": 1, "preset": 0}
    body = "\n".join([
        top(vdd, control_lines(vdd, bits) + [
            f"vref_source ref_source 0 pwl({clock_pwl(rising, falling, vdd)})",
            f"vinject_source inject_en_source 0 pwl({pwl([(inject, 1)], vdd)})",
            "xinject_driver inject_en_source inject_en vdrive 0 bench_driver",
            f"vpump_source pump_en_source 0 pwl({pwl([(pump, 1)], vdd)})",
            "xpump_driver pump_en_source pump_en vdrive 0 bench_driver",
        ]),
        f".ic v(vctl)={vstart:.4f}",
        ".save v(ref_in) v(xdut.refb) v(xdut.fb) v(clk_out) v(vctl) i(vdd_ip)",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"option trtol={TRTOL}",
        f"stop when time > {probe:.4e}",
        f"tran {1 / (steps * F_TARGET):.3e} {stop:.4e} 0 {1 / (steps * F_TARGET):.3e}",
        "rusage time",
        "delete all",
        "resume",
        "rusage time",
        "wrdata loop_wave.txt v(ref_in) v(xdut.refb) v(xdut.fb) v(clk_out) v(vctl) i(vdd_ip)",
        ".endc",
    ])
    log = simulate("loop_closed", body, where, timeout=3 * 3600)
    times = cpu_times(log)
    return table(where["dir"] / "loop_wave.txt"), times, rising


def cpu_times(log):
    """Analysis seconds that ngspice reported at the probe and at the end."""
    return [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(where, wave, rising):
    vdd = where["vdd"]
    time = wave["time"]
    level = vdd / 2
    ref = measure.crossings(time, wave["v(ref_in)"], level)
    refb = measure.crossings(time, wave["v(xdut.refb)"], level)
    fb = measure.crossings(time, wave["v(xdut.fb)"], level)
    out = measure.crossings(time, wave["v(clk_out)"], level)
    if ref.size < CYCLES + 1:
        raise BenchError(f"{ref.size} reference edges, {CYCLES + 1} expected")

    compared = refb[(refb > ref[FIRST] - T_REF / 4) & (refb < ref[CYCLES - 1] + T_REF / 2)]
    if compared.size != CYCLES - FIRST:
        raise BenchError(f"{compared.size} compared reference edges, {CYCLES - FIRST} expected")
    cycles = np.arange(FIRST, CYCLES)
    vctl = np.interp(compared, time, wave["v(vctl)"])

    # the whole trajectory is for the plot; acquisition can put the nearest edge far away
    nearest = fb[np.clip(np.searchsorted(fb, compared), 1, fb.size - 1)[:, None] + np.array([-1, 0])]
    trajectory = np.take_along_axis(nearest, np.argmin(abs(nearest - compared[:, None]), axis=1)[:, None], 1)[:, 0] - compared
    with open(where["dir"] / "loop_cycles.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "error_ps", "vctl_v"])
        for cycle, at, error, volts in zip(cycles, compared, trajectory, vctl):
            writer.writerow([int(cycle), f"{at * 1e9:.4f}", f"{error * 1e12:.3f}", f"{volts:.5f}"])
    report("first_error_ps", trajectory[0] * 1e12)

    # edges in every cycle after the hand-over, ahead of the figures that need lock
    period = T_REF / RATIO
    delay = measure.output_delay(ref[STEP_CYCLE - BEFORE:STEP_CYCLE], out, period)
    counts = measure.cycle_edges(ref[FIRST:CYCLES + 1], out, delay, period)
    report("step_edges_min", min(counts))
    report("step_edges_max", max(counts))
    report("step_cycle_edges", counts[STEP_CYCLE - FIRST])

    # locked cycles, with the strict pairing of the measurement code
    window = ref[CYCLES - LAST] - T_REF / 4
    errors = measure.compared_errors(compared[compared > window], fb[fb > window - T_REF / 2])
    report("lock_error_ps", measure.lock_error_ps(errors, last=LAST))
    for count in measure.edges_per_ref(ref[:CYCLES + 1], out, last=LAST):
        report("edges_per_ref", count)
    locked = out[(out >= ref[CYCLES - LAST]) & (out < ref[CYCLES])]
    report("spur_dbc", measure.spur_dbc(locked, F_REF, ratio=RATIO, last=LAST))
    start, stop = ref[CYCLES - LAST], ref[CYCLES]
    report("power_mw", measure.power_mw(time, -wave["i(vdd_ip)"], vdd, start, stop))
    report("vctl_locked_v", float(np.mean(vctl[-LAST:])))

    # step response
    around = compared[STEP_CYCLE - BEFORE - FIRST:STEP_CYCLE + AFTER + 1 - FIRST]
    errors = measure.compared_errors(around, fb[(fb > around[0] - T_REF / 2) & (fb < around[-1] + T_REF / 2)])
    response = measure.step_response(errors, BEFORE, after=AFTER, before=BEFORE)
    with open(where["dir"] / "loop_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "response_ps"])
        for cycle, value in enumerate(response, STEP_CYCLE + 1):
            writer.writerow([cycle, f"{value * 1e12:.3f}"])
    report("step_error_ps", errors[BEFORE] * 1e12)
    report("step_response_peak_ps", response[np.argmax(abs(response))] * 1e12)
    return response


# ------------------------------------------------------------------------------
# Model on the same stimulus
# ------------------------------------------------------------------------------
def model_stimulus(code, vstart):
    """Plusargs that give the model the transistor loop's reference, band, trim and start voltage."""
    return {"ref_mhz": f"{F_REF / 1e6:.6f}", "manual_band": code, "trim": 0, "vctl_start": f"{vstart:.5f}"}


def model_step_cycle(columns):
    """The model's cycle that matches the transistor loop's step cycle, counted from its first comparison."""
    compared = np.nonzero(np.isfinite(columns["err_ps"]))[0]
    if compared.size == 0:
        raise BenchError(f"the model made no comparison in {columns['cycle'].size} cycles")
    return int(columns["cycle"][compared[0]]) + STEP_CYCLE - (HANDOVER[0] + 1)


def model_window(columns, step):
    """The model's errors in s from BEFORE cycles ahead of its step cycle to AFTER cycles past it."""
    index = np.nonzero(columns["cycle"] == step)[0]
    if index.size != 1 or index[0] < BEFORE or index[0] + AFTER >= columns["cycle"].size:
        raise BenchError(f"the model's run does not hold cycles {step - BEFORE} to {step + AFTER}")
    return 1e-12 * columns["err_ps"][index[0] - BEFORE:index[0] + AFTER + 1]


def model_response(where, params, stimulus):
    """The model's step response on the loop's stimulus, with the parameter file in folder params."""
    program = modelrun.compile_model(Path(params))

    # The model's bias state runs ahead of its hand-over, so a first run finds its first comparison.
    probe, _ = modelrun.run_model(program, "loop_probe", cycles=MODEL_LEAD, **stimulus)
    step = model_step_cycle(probe)
    columns, final = modelrun.run_model(program, "loop_step", cycles=step + AFTER + 1, step_cycle=step,
                                        step_ps=f"{STEP * 1e12:.4f}", **stimulus)
    if final["assertion_failures"]:
        raise BenchError(f"{final['assertion_failures']} assertions of the model failed on the loop's stimulus")
    with open(where["dir"] / "model_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_ps"])
        for cycle, error in zip(columns["cycle"], columns["err_ps"]):
            writer.writerow([int(cycle) - step + STEP_CYCLE, f"{error:.3f}"])
    return measure.step_response(model_window(columns, step), BEFORE, after=AFTER, before=BEFORE)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    global F_REF, T_REF, F_TARGET, STEP
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-mhz", type=float, default=80.0)
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps in one output cycle, at least 100")
    options = parser.parse_args()
    if options.steps < 100:
        raise BenchError(f"{options.steps} steps an output cycle is coarser than the loop bench allows")
    F_REF = options.ref_mhz * 1e6
    T_REF = 1 / F_REF
    F_TARGET = RATIO * F_REF
    STEP = T_REF / RATIO / 4           # quarter output cycle, reference early
    where = corner()
    preset = preset_voltage(where)
    report("preset_v", preset)
    volts = curve_points(preset)
    [(code, seen, curve)] = characterise(where, ring_free, preset, [F_TARGET], volts)
    report("band", code)
    for trial, frequency in sorted(seen.items()):
        report(f"band{trial}_preset_mhz", frequency / 1e6)
    vstart = voltage_at(volts, curve, START_FAST * F_TARGET, preset)
    report("vctl_start_v", vstart)
    wave, times, rising = closed_loop(where, code, vstart, options.steps)
    if len(times) < 2:
        raise BenchError("ngspice reported no CPU time for the closed loop")
    report("cpu_first_10_cycles_s", times[0])
    report("cpu_run_s", times[-1])
    transistors = figures(where, wave, rising)

    # model on the same stimulus, with parameters characterised at this corner
    try:
        modelchar.characterisation(where)
        model = model_response(where, where["dir"], model_stimulus(code, vstart))
        report("step_agreement_pct", measure.agreement_pct(model, transistors))
    finally:
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        report("cpu_s", sum(usage.ru_utime + usage.ru_stime for usage in used))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, loopfit.FitError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
