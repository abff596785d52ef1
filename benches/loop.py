# ==============================================================================
# loop.py  --  closed transistor loop with its model
# ==============================================================================
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import detfixture                                 # noqa: E402
import edgecheck                                  # noqa: E402
import loopfit                                    # noqa: E402
import measure                                    # noqa: E402
import modelchar                                  # noqa: E402
import modelrun                                   # noqa: E402
import windowcases                                # noqa: E402
from mdllbench import (band_bits, characterise, clock_pwl, control_lines, curve_points, preset_voltage, pwl,  # noqa: E402
                       ring_free, top, trim_bits, voltage_at)
from spicerun import BenchError, corner, report, simulate, table   # noqa: E402


RATIO       = 8
START_FAST  = 1.03                    # ring starts 3% fast
HANDOVER    = (2, 3)                  # inject_en, pump_en on these cycles' falling edges
FIRST       = 4                       # first cycle whose comparison drives the pump
T0          = 2e-9                    # first reference rising edge
PROBE       = 10                      # cycles timed before the whole run
STEPS       = 100                     # time steps in one output cycle
TRTOL       = 14                      # truncation error factor of the closed run
MODEL_LEAD  = 60                      # model cycles that must hold its first comparison

# Step run. With the injection window the error settles 27 to 29 cycles after the
# first comparison, 26 to 36 after the early step and 25 to 27 after the late step
# over tt, ss and ff. The early step stays at 46, because at 41 the ff loop skipped
# two cycles after it in place of three.
EARLY_CYCLE = 46                      # reference a quarter output cycle early from here
LATE_CYCLE  = 82                      # and back from here, 8 settled cycles after the early step
CYCLES      = 125                     # last 16 from 27 cycles after the late step, at 80 MHz
LONG_CYCLES = 137                     # other references, not measured on the shorter run
BEFORE      = 8                       # settled cycles ahead of a step
AFTER       = 32                      # cycles of the step response
LAST        = 16

# missing-reference run
GAP_CYCLE   = 40                      # first reference cycle held low
RECOVER     = 24                      # cycles after the reference returns

MUX_NET     = "xdut.xring.xcore.n1"
SELECT      = ["v(xdut.refb)", "v(xdut.fb)", "v(xdut.ring_out)", "v(xdut.xring.xcore.sel_i)", "v(xdut.xring.xcore.selb_i)"]
SAVED       = ["v(ref_in)", "v(xdut.refb)", "v(xdut.fb)", f"v({MUX_NET})", "v(clk_out)", "v(vctl)", "i(vdd_ip)",
               *SELECT[2:]]


# ------------------------------------------------------------------------------
# CPU
# ------------------------------------------------------------------------------
def cpu_seconds(*sessions):
    """CPU of this process, its finished children and the open ngspice sessions given."""
    running = [session.process.pid for session in sessions if session.process.poll() is None]
    return modelchar.cpu_seconds() + sum(modelchar.process_cpu(pid) for pid in running)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def reference_edges(cycles, early=None, late=None, gap=None, missing=0):
    """Cycle numbers and rising and falling reference edges, stepped early from cycle early to
    cycle late and held low for missing cycles from cycle gap."""
    numbers, rising = [], []
    for k in range(cycles + 1):
        if gap is not None and gap <= k < gap + missing:
            continue
        shifted = early is not None and early <= k and (late is None or k < late)
        numbers.append(k)
        rising.append(T0 + k * T_REF - (STEP if shifted else 0.0))
    rising = np.array(rising)
    return np.array(numbers), rising, rising + T_REF / 2


# ------------------------------------------------------------------------------
# Trim code
# ------------------------------------------------------------------------------
def search_a(fixture, code, vctl, vdd):
    """The code that the logic's first trim search chooses, from fixture runs at band code and vctl.

    Further runs are placed where early does not flip finely inside the skews
    or the lock point lies outside them, as in the detector bench.
    """
    wave, rising, trim_current = fixture.run(F_REF, code, vctl, "loop_trim")
    runs = [(wave, rising)]
    for attempt in range(1, detfixture.EXTRA_RUNS + 1):
        columns = [detfixture.comparisons(run_wave, run_rising, T_REF, vdd) for run_wave, run_rising in runs]
        skews, charges, _, _, early = (np.concatenate(column) for column in zip(*columns))
        slope, intercept = np.polyfit(skews, charges, 1)
        wanted = detfixture.balance_skews(skews, early) + detfixture.span_skews(skews, -intercept / slope)
        if not wanted:
            break
        extra = detfixture.placed_skews(wanted, columns[0][0], detfixture.SKEWS_PS)
        wave, rising, _ = fixture.run(F_REF, code, vctl, f"loop_trim_extra{attempt}", tuple(extra), trim=False)
        runs.append((wave, rising))

    columns = [detfixture.comparisons(run_wave, run_rising, T_REF, vdd) for run_wave, run_rising in runs]
    skews, charges, _, _, early = (np.concatenate(column) for column in zip(*columns))
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise BenchError("the net charge does not rise with the ring's lag")
    lock = -intercept / slope
    step = -trim_current * T_REF / slope
    balance = detfixture.balance_point(skews, early)
    report("trim_lock_ps", lock * 1e12)
    report("trim_balance_ps", balance * 1e12)
    return detfixture.trim_search(lock, step, balance)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
def closed_loop(where, code, trim, vstart, steps, rising, falling):
    vdd = where["vdd"]
    inject = T0 + HANDOVER[0] * T_REF + T_REF / 2
    pump = T0 + HANDOVER[1] * T_REF + T_REF / 2
    stop = T0 + (CYCLES + 0.3) * T_REF
    probe = T0 + PROBE * T_REF
    bits = band_bits(code) | trim_bits(trim) | {"en": 1, "preset": 0}
    saved = " ".join(SAVED)
    body = "\n".join([
        top(vdd, control_lines(vdd, bits) + [
            f"vref_source ref_source 0 pwl({clock_pwl(rising, falling, vdd)})",
            f"vinject_source inject_en_source 0 pwl({pwl([(inject, 1)], vdd)})",
            "xinject_driver inject_en_source inject_en vdrive 0 bench_driver",
            f"vpump_source pump_en_source 0 pwl({pwl([(pump, 1)], vdd)})",
            "xpump_driver pump_en_source pump_en vdrive 0 bench_driver",
        ]),
        f".ic v(vctl)={vstart:.4f}",
        f".save {saved}",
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
        f"wrdata loop_wave.txt {saved}",
        ".endc",
    ])
    log = simulate("loop_closed", body, where, timeout=3 * 3600)
    times = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]
    if len(times) < 2:
        raise BenchError("ngspice reported no CPU time for the closed loop")
    report("cpu_first_10_cycles_s", times[0])
    report("cpu_run_s", times[-1])
    return table(where["dir"] / "loop_wave.txt")


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
class Edges:
    """Edge times of one closed run, with the compared refb rise of every reference cycle."""

    def __init__(self, wave, vdd, numbers):
        time, level = wave["time"], vdd / 2
        self.wave, self.vdd, self.numbers = wave, vdd, numbers
        self.ref = measure.crossings(time, wave["v(ref_in)"], level)
        self.refb = measure.crossings(time, wave["v(xdut.refb)"], level)
        self.fb = measure.crossings(time, wave["v(xdut.fb)"], level)
        self.mux = measure.crossings(time, wave[f"v({MUX_NET})"], level, rising=False)
        self.out = measure.crossings(time, wave["v(clk_out)"], level)
        if self.ref.size != numbers.size:
            raise BenchError(f"{self.ref.size} reference edges, {numbers.size} expected")

        # refb follows ref_in through two replica stages
        self.compared = np.full(numbers.size, np.nan)
        for index, edge in enumerate(self.ref[:-1]):
            after = self.refb[(self.refb > edge) & (self.refb < edge + T_REF / 2)]
            if after.size != 1:
                raise BenchError(f"{after.size} refb rises after the reference edge of cycle {numbers[index]}")
            self.compared[index] = after[0]

    def index(self, cycle):
        found = np.nonzero(self.numbers == cycle)[0]
        if found.size != 1:
            raise BenchError(f"reference cycle {cycle} is not in the run")
        return int(found[0])

    def span(self, first, stop):
        """Indices of the reference cycles from first up to stop, stop excluded."""
        return np.nonzero((self.numbers >= first) & (self.numbers < stop))[0]

    def errors(self, indices):
        """fb less refb at the compared edges of the cycles at indices, nearest fb edge each."""
        compared = self.compared[indices]
        near = self.fb[(self.fb > compared[0] - T_REF / 2) & (self.fb < compared[-1] + T_REF / 2)]
        return measure.compared_errors(compared, near)

    def trajectory(self, indices):
        """fb less refb to the nearest fb edge, without the strict pairing, for the plot."""
        compared = self.compared[indices]
        nearest = self.fb[np.clip(np.searchsorted(self.fb, compared), 1, self.fb.size - 1)[:, None] + np.array([-1, 0])]
        closest = np.argmin(abs(nearest - compared[:, None]), axis=1)[:, None]
        return np.take_along_axis(nearest, closest, 1)[:, 0] - compared

    def skipped(self, indices):
        """Cycles at indices whose mux output passed the ring's own edge, not refb."""
        period = T_REF / RATIO
        flags = edgecheck.skipped_cycles(self.compared[indices], self.fb, self.mux, period, period / 20)
        return [int(cycle) for cycle in self.numbers[indices][flags]]

    def counts(self, indices, settled):
        """Output edges in the cycles at indices, the boundaries following the output's phase in cycles settled."""
        period = T_REF / RATIO
        delay = measure.output_delay(self.ref[settled], self.out, period)
        bounds = np.append(self.ref[indices], self.ref[indices[-1] + 1])
        return measure.cycle_edges(bounds, self.out, delay, period)


def cycle_table(where, name, edges, indices):
    time = edges.wave["time"]
    vctl = np.interp(edges.compared[indices], time, edges.wave["v(vctl)"])
    skipped = set(edges.skipped(indices))
    with open(where["dir"] / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "error_ps", "vctl_v", "skipped"])
        for cycle, at, error, volts in zip(edges.numbers[indices], edges.compared[indices],
                                           edges.trajectory(indices), vctl):
            writer.writerow([int(cycle), f"{at * 1e9:.4f}", f"{error * 1e12:.3f}", f"{volts:.5f}",
                             int(cycle in skipped)])
    return sorted(skipped)


def listed(name, cycles):
    print(f"{name}: {' '.join(map(str, cycles)) if cycles else 'none'}", flush=True)
    report(f"{name}_count", len(cycles))


# ------------------------------------------------------------------------------
# Step run figures
# ------------------------------------------------------------------------------
def step_figures(where, edges):
    run = edges.span(FIRST, CYCLES)
    report("first_error_ps", edges.trajectory(run[:1])[0] * 1e12)

    # edges in every cycle after the hand-over, both step cycles included
    counts = edges.counts(run, edges.span(EARLY_CYCLE - BEFORE, EARLY_CYCLE))
    report("step_edges_min", min(counts))
    report("step_edges_max", max(counts))
    report("early_step_edges", counts[EARLY_CYCLE - FIRST])
    report("late_step_edges", counts[LATE_CYCLE - FIRST])

    # locked cycles, with the strict pairing of the measurement code
    last = edges.span(CYCLES - LAST, CYCLES)
    report("lock_error_ps", measure.lock_error_ps(edges.errors(last), last=LAST))
    for count in measure.edges_per_ref(edges.ref, edges.out, last=LAST):
        report("edges_per_ref", count)
    start, stop = edges.ref[CYCLES - LAST], edges.ref[CYCLES]
    locked = edges.out[(edges.out >= start) & (edges.out < stop)]
    report("spur_dbc", measure.spur_dbc(locked, F_REF, ratio=RATIO, last=LAST))
    report("power_mw", measure.power_mw(edges.wave["time"], -edges.wave["i(vdd_ip)"], edges.vdd, start, stop))
    report("vctl_locked_v", float(np.mean(np.interp(edges.compared[last], edges.wave["time"], edges.wave["v(vctl)"]))))

    # injection window at lock
    timing = windowcases.select_timing(edges.wave, edges.ref, edges.index(CYCLES - 1), edges.vdd, SELECT, cycles=LAST)
    report("select_ps", timing["select_s"] * 1e12)
    report("select_lead_ps", timing["lead_s"] * 1e12)
    report("clear_margin_ps", timing["clear_margin_s"] * 1e12)

    # early step: its first error and the relock ahead of the late step
    early = edges.errors(edges.span(EARLY_CYCLE - BEFORE, LATE_CYCLE))
    report("early_step_error_ps", early[BEFORE] * 1e12)
    report("early_settled_ps", float(np.max(np.abs(early[-BEFORE:]))) * 1e12)

    # late step response
    errors = edges.errors(edges.span(LATE_CYCLE - BEFORE, LATE_CYCLE + AFTER + 1))
    response = measure.step_response(errors, BEFORE, after=AFTER, before=BEFORE)
    with open(where["dir"] / "loop_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "response_ps"])
        for cycle, value in enumerate(response, LATE_CYCLE + 1):
            writer.writerow([cycle, f"{value * 1e12:.3f}"])
    report("late_step_error_ps", errors[BEFORE] * 1e12)
    report("step_response_peak_ps", response[np.argmax(abs(response))] * 1e12)
    listed("skipped_cycles", cycle_table(where, "loop_cycles.csv", edges, run))
    return response


# ------------------------------------------------------------------------------
# Missing-reference figures
# ------------------------------------------------------------------------------
def missing_figures(where, edges, missing):
    time, wave = edges.wave["time"], edges.wave
    back = GAP_CYCLE + missing

    # vctl from the last comparison ahead of the gap to the returning reference edge
    before = edges.compared[edges.index(GAP_CYCLE - 1)]
    returned = edges.ref[edges.index(back)]
    held = (time >= before) & (time <= returned)
    drift = wave["v(vctl)"][held] - np.interp(before, time, wave["v(vctl)"])
    report("vctl_excursion_mv", 1e3 * float(drift[np.argmax(abs(drift))]))

    # no runt from the gap on, and 8 edges in every cycle after the return
    gap_start = T0 + GAP_CYCLE * T_REF
    for name, net in (("n1", f"v({MUX_NET})"), ("fb", "v(xdut.fb)"), ("clk_out", "v(clk_out)")):
        found = edgecheck.runts(time, wave[net], edges.vdd, gap_start, time[-1])
        if found.size:
            print(f"runts on {name} at ns: {' '.join(f'{at * 1e9:.3f}' for at in found)}", flush=True)
        report(f"runts_{name}", found.size)
    after = edges.span(back, CYCLES)
    counts = edges.counts(after, edges.span(GAP_CYCLE - BEFORE, GAP_CYCLE))
    report("return_edges_min", min(counts))
    report("return_edges_max", max(counts))

    errors = edges.trajectory(after)
    report("return_error_ps", errors[0] * 1e12)
    report("return_settled_ps", float(np.max(np.abs(errors[-BEFORE:]))) * 1e12)
    skipped = cycle_table(where, "loop_cycles.csv", edges, edges.span(FIRST, CYCLES))
    listed("return_skipped_cycles", [cycle for cycle in skipped if cycle >= back])


# ------------------------------------------------------------------------------
# Model on the same stimulus
# ------------------------------------------------------------------------------
def model_stimulus(code, trim, vstart):
    """Plusargs that give the model the transistor loop's reference, band, trim and start voltage."""
    return {"ref_mhz": f"{F_REF / 1e6:.6f}", "manual_band": code, "trim": trim, "vctl_start": f"{vstart:.5f}"}


def model_cycle(columns, cycle):
    """The model's cycle that matches the transistor loop's cycle, counted from its first comparison."""
    compared = np.nonzero(np.isfinite(columns["err_ps"]))[0]
    if compared.size == 0:
        raise BenchError(f"the model made no comparison in {columns['cycle'].size} cycles")
    return int(columns["cycle"][compared[0]]) + cycle - (HANDOVER[0] + 1)


def model_window(columns, step):
    """The model's errors in s from BEFORE cycles ahead of its step cycle to AFTER cycles past it."""
    index = np.nonzero(columns["cycle"] == step)[0]
    if index.size != 1 or index[0] < BEFORE or index[0] + AFTER >= columns["cycle"].size:
        raise BenchError(f"the model's run does not hold cycles {step - BEFORE} to {step + AFTER}")
    return 1e-12 * columns["err_ps"][index[0] - BEFORE:index[0] + AFTER + 1]


def model_response(where, params, stimulus):
    """The model's late-step response on the loop's stimulus, with the parameter file in folder params."""
    program = modelrun.compile_model(Path(params))

    # The model's bias state runs ahead of its hand-over, so a first run finds its first comparison.
    probe, _ = modelrun.run_model(program, "loop_probe", cycles=MODEL_LEAD, **stimulus)
    early, late = model_cycle(probe, EARLY_CYCLE), model_cycle(probe, LATE_CYCLE)
    columns, final = modelrun.run_model(program, "loop_step", cycles=late + AFTER + 1, step_cycle=early,
                                        step_back=late, step_ps=f"{STEP * 1e12:.4f}", **stimulus)
    if final["assertion_failures"]:
        raise BenchError(f"{final['assertion_failures']} assertions of the model failed on the loop's stimulus")
    shift = LATE_CYCLE - late
    with open(where["dir"] / "model_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_ps"])
        for cycle, error in zip(columns["cycle"], columns["err_ps"]):
            writer.writerow([int(cycle) + shift, f"{error:.3f}"])
    if "skipped" in columns:
        listed("model_skipped_cycles", [int(cycle) + shift for cycle in columns["cycle"][columns["skipped"] > 0]])
    else:
        print("model_skipped_cycles: not reported by the model", flush=True)
    return measure.step_response(model_window(columns, late), BEFORE, after=AFTER, before=BEFORE)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    global F_REF, T_REF, F_TARGET, STEP, CYCLES
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-mhz", type=float, default=80.0)
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps in one output cycle, at least 100")
    parser.add_argument("--missing", type=int, default=0, help="reference cycles held low after lock, no steps")
    options = parser.parse_args()
    if options.steps < 100:
        raise BenchError(f"{options.steps} steps an output cycle is coarser than the loop bench allows")
    if options.missing < 0:
        raise BenchError("the missing cycles must not be negative")
    F_REF = options.ref_mhz * 1e6
    if options.ref_mhz != 80.0:
        CYCLES = LONG_CYCLES
    T_REF = 1 / F_REF
    F_TARGET = RATIO * F_REF
    STEP = T_REF / RATIO / 4           # quarter output cycle
    where = corner()
    vdd = where["vdd"]

    # band and start voltage
    preset = preset_voltage(where)
    report("preset_v", preset)
    volts = curve_points(preset)
    [(code, seen, curve)] = characterise(where, ring_free, preset, [F_TARGET], volts)
    report("band", code)
    for trial, frequency in sorted(seen.items()):
        report(f"band{trial}_preset_mhz", frequency / 1e6)
    vstart = voltage_at(volts, curve, START_FAST * F_TARGET, preset)
    report("vctl_start_v", vstart)

    # missing reference, at trim 0 and without the model
    if options.missing:
        CYCLES = GAP_CYCLE + options.missing + RECOVER
        numbers, rising, falling = reference_edges(CYCLES, gap=GAP_CYCLE, missing=options.missing)
        started = cpu_seconds()
        wave = closed_loop(where, code, 0, vstart, options.steps, rising, falling)
        report("cpu_closed_s", cpu_seconds() - started)
        missing_figures(where, Edges(wave, vdd, numbers), options.missing)
        report("cpu_s", cpu_seconds(), 4)
        return

    # trim code and model tables from one fixture session, both at the loop's band and vctl
    started = cpu_seconds()
    fixture = detfixture.Fixture(where)
    locked = voltage_at(volts, curve, F_TARGET, preset)
    try:
        trim = search_a(fixture, code, locked, vdd)
        report("trim_code", trim)
        report("cpu_fixture_s", cpu_seconds(fixture.session) - started)
        started = cpu_seconds(fixture.session)
        modelchar.characterisation(where, references=(F_REF,), fixture=fixture, points={F_REF: (code, locked)})
        report("cpu_characterisation_s", cpu_seconds(fixture.session) - started)
    finally:
        fixture.close()

    numbers, rising, falling = reference_edges(CYCLES, early=EARLY_CYCLE, late=LATE_CYCLE)
    started = cpu_seconds()
    wave = closed_loop(where, code, trim, vstart, options.steps, rising, falling)
    report("cpu_closed_s", cpu_seconds() - started)
    transistors = step_figures(where, Edges(wave, vdd, numbers))

    started = cpu_seconds()
    try:
        model = model_response(where, where["dir"], model_stimulus(code, trim, vstart))
        report("step_agreement_pct", measure.agreement_pct(model, transistors))
    finally:
        report("cpu_model_s", cpu_seconds() - started)
        report("cpu_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, loopfit.FitError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
