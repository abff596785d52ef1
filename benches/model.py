# ==============================================================================
# model.py  --  block characterisation and real-number model runs
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopfit                                        # noqa: E402
import measure                                        # noqa: E402
import modelrun                                       # noqa: E402
from modelchar import characterisation, cpu_seconds, loop_gain  # noqa: E402
from spicerun import ROOT, BenchError, corner, report  # noqa: E402

RATIO         = 8
REFERENCES    = (40e6, 80e6)
SEARCH_MHZ    = range(40, 81)
SEARCH_CYCLES = 800
LAST_CYCLES   = 16                    # cycles that must hold 8 output edges at lock
NO_BAND_SIDE  = 0.05                  # no-band references beyond the extreme bands
STEP_CYCLE    = 900                   # after the slowest cold start of 720 cycles
STEP_PS       = 2.0                   # both signs, well inside the detector's curvature
STEP_BEFORE   = 20
STEP_AFTER    = 150
RAMP_START    = 850
RAMP_CYCLES   = 2000
RAMP_AFTER    = 100


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def stepped_run(program, f_ref, step_ps):
    """Cold start and a reference phase step after lock, as cycle columns and the final line."""
    label = f"step_{f_ref / 1e6:.0f}" + ("_mirror" if step_ps < 0 else "")
    return modelrun.run_model(program, label, ref_mhz=f"{f_ref / 1e6:.6f}", cycles=STEP_CYCLE + STEP_AFTER,
                              step_cycle=STEP_CYCLE, step_ps=step_ps)


def held_lock(columns, final, f_ref):
    """The step cycle's row index when the run locked well ahead of the step, or None."""
    index = int(np.nonzero(columns["cycle"] == STEP_CYCLE)[0][0])
    edges = set(columns["edges"][index - LAST_CYCLES:index].tolist())
    if not 0 <= final["lock_cycle"] <= STEP_CYCLE - 50 or final["assertion_failures"] or edges != {RATIO}:
        print(f"no lock at {f_ref / 1e6:.0f} MHz ahead of the step: state {final['state']}, lock cycle "
              f"{final['lock_cycle']}, band {final['band']}, vctl {columns['vctl'][-1]:.3f} V, "
              f"edges {sorted(edges)}, {final['assertion_failures']} assertions failed", flush=True)
        return None
    return index


def lock_and_step(program, values, f_ref):
    """Cold start and reference phase steps of both signs after lock at one reference, or None without lock.

    The bandwidth is read from the mean of the two responses, with the injected
    edge taken from the characterised injection table at this reference, because
    the detector's gain and the injection share both bend within a few
    picoseconds of the lock point.
    """
    columns, final = stepped_run(program, f_ref, STEP_PS)
    mirror_columns, mirror_final = stepped_run(program, f_ref, -STEP_PS)
    index = held_lock(columns, final, f_ref)
    mirror_index = held_lock(mirror_columns, mirror_final, f_ref)
    if index is None or mirror_index is None:
        return None
    errors = columns["err_ps"][index - STEP_BEFORE:]
    mirror = mirror_columns["err_ps"][mirror_index - STEP_BEFORE:]
    fixture = values["injection"][0 if f_ref < 60e6 else 1]
    table = (fixture["skew"] * 1e12, fixture["shift"] * 1e12)
    # A loop that rings in lock gives no bandwidth. Its row then has no value and
    # fails, and the other figures of the corner are still printed.
    try:
        ratio = loopfit.ref_per_bw(errors, STEP_BEFORE, STEP_PS, table=table, mirror=mirror)
    except loopfit.FitError as error:
        print(f"ref_per_bw_{RATIO * f_ref / 1e6:.0f} not measured: {error}", flush=True)
        ratio = None
    cold = (final["lock_cycle"] + 1) / f_ref
    band, vctl = int(columns["band"][index - 1]), float(columns["vctl"][index - 1])
    skipped = final["skipped"] + mirror_final["skipped"]
    return ratio, cold, loop_gain(values, band, vctl, f_ref), band, vctl, skipped


def band_search(program, values):
    """Every reference from 40 to 80 MHz and the corner's two no-band references."""
    misses, results = 0, {}
    for mhz in SEARCH_MHZ:
        f_ref = mhz * 1e6
        columns, final = modelrun.run_model(program, f"search_{mhz}", ref_mhz=f"{mhz:.6f}", cycles=SEARCH_CYCLES)
        band, vctl = final["band"], float(columns["vctl"][-1])
        edges = set(columns["edges"][-LAST_CYCLES:].tolist())
        held = final["lock"] and final["state"] == "LOCKED" and not final["assertion_failures"] and edges == {RATIO}
        held = held and loopfit.band_holds(values["ring"][:, band, :], values["volts"], RATIO * f_ref)
        if not held:
            misses += 1
            print(f"band search miss at {mhz} MHz: state {final['state']}, band {band}, vctl {vctl:.3f} V, "
                  f"edges {sorted(edges)}", flush=True)
        if final["lock"] and edges == {RATIO}:
            results[f_ref] = (band, vctl)

    # the preset of band 0 and the bottom of band 7, 5% beyond
    fastest = values["ring"][0, 0, -1] * (1 + NO_BAND_SIDE) / RATIO
    slowest = values["ring"][0, -1, 0] * (1 - NO_BAND_SIDE) / RATIO
    for name, f_ref in (("fast", fastest), ("slow", slowest)):
        report(f"no_band_{name}_mhz", f_ref / 1e6)
        _, final = modelrun.run_model(program, f"no_band_{name}", ref_mhz=f"{f_ref / 1e6:.6f}", cycles=SEARCH_CYCLES)
        if not (final["state"] == "NO_BAND" and final["no_band"]):
            misses += 1
            print(f"band search miss at {f_ref / 1e6:.2f} MHz: state {final['state']}, NO_BAND expected", flush=True)
    return misses, results


def drift_ramps(program, results):
    """Temperature ramps both ways after lock at the ends and at the references that sit worst in their band."""
    locked = {f_ref: vctl for f_ref, (_, vctl) in results.items()}
    if not locked:
        raise BenchError("no reference locked in the band search, so no ramp can start")
    highest = max(locked, key=locked.get)
    lowest = min(locked, key=locked.get)
    losses = 0
    for f_ref in sorted({*REFERENCES, highest, lowest}):
        for start, stop in ((-40.0, 125.0), (125.0, -40.0)):
            label = f"ramp_{f_ref / 1e6:.0f}_{start:.0f}"
            columns, final = modelrun.run_model(
                program, label, ref_mhz=f"{f_ref / 1e6:.6f}", cycles=RAMP_START + RAMP_CYCLES + RAMP_AFTER,
                temp_start=start, temp_stop=stop, ramp_start=RAMP_START, ramp_cycles=RAMP_CYCLES)
            lost = final["lock_cycle"] < 0 or final["lock_cycle"] >= RAMP_START or final["assertion_failures"] > 0
            lost = lost or modelrun.lock_lost(columns, final, RAMP_START)
            lost = lost or set(columns["edges"][columns["cycle"] >= RAMP_START].tolist()) != {RATIO}
            if lost:
                losses += 1
                print(f"lock lost at {f_ref / 1e6:.0f} MHz, {start:.0f} to {stop:.0f} C: state {final['state']}, "
                      f"vctl {columns['vctl'][-1]:.3f} V", flush=True)
    return losses


def noise_budget(where, values, band, vctl, gain):
    """The noise budget's jitter estimate at the 640 MHz lock point, with this run's alpha, beta and D."""
    sys.path.insert(0, str(ROOT / "model"))
    import noise_budget
    noise_budget.random_jitter(where, band, vctl, gain, values["BETA_640"], values["D_S"],
                               where["dir"] / "phase_noise.png")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    where = corner()
    values = characterisation(where, REFERENCES)
    program = modelrun.compile_model(where["dir"])

    for f_ref in REFERENCES:
        found = lock_and_step(program, values, f_ref)
        if found is None:
            continue
        ratio, cold, gain, band, vctl, skipped = found
        out = RATIO * f_ref / 1e6
        report(f"skipped_{out:.0f}", skipped)
        if ratio is not None:
            report(f"ref_per_bw_{out:.0f}", ratio, 4)
        report(f"alpha_{out:.0f}", gain, 3)
        report(f"band_{out:.0f}", band)
        report(f"cold_start_{out:.0f}_us", cold * 1e6, 4)
        values[f"cold_{f_ref}"] = cold
        values[f"lock_{f_ref}"] = (band, vctl, gain)
    if all(f"cold_{f_ref}" in values for f_ref in REFERENCES):
        report("cold_start_us", max(values[f"cold_{f_ref}"] for f_ref in REFERENCES) * 1e6, 4)

    misses, results = band_search(program, values)
    report("band_search_misses", misses)
    report("drift_losses", drift_ramps(program, results))

    if where["name"].startswith("tt") and f"lock_{REFERENCES[-1]}" in values:
        noise_budget(where, values, *values[f"lock_{REFERENCES[-1]}"])
    report("cpu_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, loopfit.FitError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
