# ==============================================================================
# loop.py  --  closed transistor loop at 640 MHz, 80 MHz reference
# ==============================================================================
import argparse
import csv
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                    # noqa: E402
from mdllbench import (band_bits, characterise, clock_pwl, control_lines, curve_points, preset_voltage, pwl,  # noqa: E402
                       ring_free, top, trim_bits, voltage_at)
from spicerun import ROOT, BenchError, corner, report, simulate, table   # noqa: E402

RATIO      = 8
START_FAST = 1.03                     # ring starts 3% fast
CYCLES     = 104
HANDOVER   = (2, 3)                   # inject_en, pump_en on these cycles' falling edges
STEP_CYCLE = 56
BEFORE     = 8                        # settled cycles ahead of the step
AFTER      = 32                       # cycles of the step response
LAST       = 16
FIRST      = 4                        # first cycle whose comparison drives the pump
T0         = 2e-9                     # first reference rising edge
PROBE      = 10                       # cycles timed before the whole run
STEPS      = 200                      # time steps in one output cycle
MODEL_TIME = 600                      # s, one model run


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
    report("first_error_ps", trajectory[0] * 1e12)

    # edges in every cycle after the hand-over
    period = T_REF / RATIO
    delay = measure.output_delay(ref[STEP_CYCLE - BEFORE:STEP_CYCLE], out, period)
    counts = measure.cycle_edges(ref[FIRST:CYCLES + 1], out, delay, period)
    report("step_edges_min", min(counts))
    report("step_edges_max", max(counts))
    report("step_cycle_edges", counts[STEP_CYCLE - FIRST])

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


# ------------------------------------------------------------------------------
# Model on the same stimulus
# ------------------------------------------------------------------------------
MODEL_CYCLE = re.compile(r"cycle (\d+) t_ns (\S+) err_ps (\S+) vctl (\S+) band (\d+) trim (-?\d+) "
                         r"state (\w+) lock ([01]) edges (\d+)")
MODEL_FINAL = re.compile(r"final state (\w+) lock ([01]) no_band ([01]) loss_of_lock ([01]) band (\d+) "
                         r"trim (-?\d+) count (\d+) lock_cycle (-?\d+) assertion_failures (\d+)")
MODEL_FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
FINAL_NAMES = ("state", "lock", "no_band", "loss_of_lock", "band", "trim", "count", "lock_cycle", "assertion_failures")


def model_trajectory(text):
    """Cycle numbers, errors in s (nan where no comparison was made) and the final fields of a model run."""
    errors, final = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or MODEL_FINISH.fullmatch(line):
            continue
        if final is not None:
            raise BenchError(f"the model printed after its final line: {line}")
        found = MODEL_CYCLE.fullmatch(line)
        if found:
            cycle = int(found[1])
            if cycle in errors:
                raise BenchError(f"the model printed cycle {cycle} twice")
            errors[cycle] = float(found[3]) * 1e-12
            continue
        found = MODEL_FINAL.fullmatch(line)
        if not found:
            raise BenchError(f"unread line in the model output: {line}")
        final = {name: (value if name == "state" else int(value)) for name, value in zip(FINAL_NAMES, found.groups())}

    if final is None:
        raise BenchError("the model printed no final line")
    if final["assertion_failures"]:
        raise BenchError(f"the model reported {final['assertion_failures']} assertion failures")
    cycles = sorted(errors)
    if not cycles or cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise BenchError("the model's cycle lines are missing or not consecutive")
    return np.array(cycles), np.array([errors[cycle] for cycle in cycles]), final


def model_stimulus(code, vstart, seed=1):
    """Plusargs that give the model the transistor loop's reference, band, start voltage and step."""
    return {
        "ref_mhz":     F_REF / 1e6,
        "cycles":      CYCLES,
        "seed":        seed,
        "step_cycle":  STEP_CYCLE,
        "step_ps":     STEP * 1e12,
        "manual_band": code,
        "trim":        0,
        "vctl_start":  vstart,
    }


def model_response(where, params, stimulus, root=ROOT):
    """Compile the model with the parameter folder params, run it on stimulus and read its trajectory."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    params = Path(params)
    if not (params / "model_params.svh").is_file():
        raise BenchError(f"no model_params.svh in {params}")
    sources = sorted((root / "model").glob("*.sv")) + sorted((root / "rtl").glob("*.sv"))
    if root / "model" / "mdll_run.sv" not in sources:
        raise BenchError(f"no model/mdll_run.sv under {root}")

    binary = where["dir"] / "mdll_run.vvp"
    log = where["dir"] / "model_run.log"
    build = ["iverilog", "-g2012", "-s", "mdll_run", "-I", str(params), "-o", str(binary), *map(str, sources)]
    done = subprocess.run(build, capture_output=True, text=True, timeout=MODEL_TIME)
    if done.returncode != 0:
        log.write_text(done.stdout + done.stderr)
        raise BenchError(f"iverilog failed on the model; see {log}")

    plusargs = [f"+{name}={value}" for name, value in stimulus.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=where["dir"], capture_output=True, text=True,
                              timeout=MODEL_TIME)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {MODEL_TIME} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"vvp failed on the model; see {log}")
    return model_trajectory(done.stdout)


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
    figures(where, wave, rising)

    # whole bench, the characterisation runs included
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    report("cpu_s", sum(usage.ru_utime + usage.ru_stime for usage in used))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
