# ==============================================================================
# modelchar.py  --  block characterisation for the real-number model
# ==============================================================================
import os
import re
import resource
from pathlib import Path

import numpy as np

import characterise
import detfixture
import loopfit
import measure
from mdllbench import preset_voltage
from spicerun import ROOT, BenchError, report

RATIO       = 8
STAGES      = 5
INJECTION   = (0, -20, 20, -10, 10)                                 # ps, first one long
FAR         = (0.27, 0.23, 0.2, 0.155, 0.077, 0.038, -0.038, -0.077, -0.13, -0.2, -0.27)   # output periods
REACH       = 0.3                # output periods of skew that a comparison may hold
SWEEP_TD    = 2.6                # earliest reference that the table must cover, in stage delays
BISECTIONS  = 2                  # further fixture runs at most, each splitting the bracket in four
SPLITS      = 3
FINE_S      = 1e-12              # bracket width at which the bisection stops
BETA_AT_TD  = (-1.0, 0.5, 1.0, 1.5, 2.0, 2.5)
CHECKED_TD  = 0.5                # earliest reference that a settled select must pass in full or in part
LOCK_SPAN   = 16e-12             # fine comparisons either side of the trimmed lock
LOCK_STEP   = 4e-12             # a cubic through them smooths the charge's noise


# ------------------------------------------------------------------------------
# Logic constants and CPU
# ------------------------------------------------------------------------------
def logic_parameter(name):
    """A default parameter of mdll_ctrl, from the logic's source."""
    path = ROOT / "rtl" / "mdll_ctrl.sv"
    if not path.is_file():
        raise BenchError("rtl/mdll_ctrl.sv is missing")
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", path.read_text())
    if len(found) != 1:
        raise BenchError(f"rtl/mdll_ctrl.sv does not declare {name} exactly once")
    return int(found[0])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def process_cpu(pid):
    """CPU seconds so far of a running child, which RUSAGE_CHILDREN counts only once it has ended."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"the CPU time of ngspice process {pid} cannot be read: {error}")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def relative_gain(values, band, vctl):
    """The ring's relative gain (df/dvctl)/f at vctl in a band, from the characterised table."""
    volts = values["volts"]
    freq = values["ring"][0, band]
    slope = np.gradient(freq, volts)
    return np.interp(vctl, volts, slope) / np.interp(vctl, volts, freq)


def loop_gain(values, band, vctl, f_ref, detector=2.0):
    """The loop equation's alpha at a lock point, from the characterised tables and the detector's gain."""
    volts = values["volts"]
    current = 0.5 * (np.interp(vctl, volts, values["source"][band]) + np.interp(vctl, volts, values["sink"][band]))
    return detector * relative_gain(values, band, vctl) * current / (f_ref * values["C_LOOP"])


# ------------------------------------------------------------------------------
# Injection window
# ------------------------------------------------------------------------------
def mux_edges(wave, rising, period, vdd):
    """The mux output's first falling edge after refb at every comparison."""
    time, level = wave["time"], vdd / 2
    refb = measure.crossings(time, wave["v(refb)"], level)
    mux = measure.crossings(time, wave["v(xring.n1)"], level, rising=False)
    edges = []
    for index, edge in enumerate(rising):
        after = refb[(refb > edge) & (refb < edge + period / RATIO)]
        if after.size != 1:
            raise BenchError(f"{after.size} refb edges after reference edge {index}")
        passed = mux[mux > after[0]]
        if passed.size == 0:
            raise BenchError(f"the mux passed no edge after refb at comparison {index}")
        edges.append(passed[0])
    return np.array(edges)


def fixture_run(where, fixture, f_ref, code, vctl, label, skews):
    """Comparison columns and skip flags of one fixture run."""
    period, vdd = 1 / f_ref, where["vdd"]
    wave, rising, _ = fixture.run(f_ref, code, vctl, label, tuple(skews), trim=False)
    columns = detfixture.comparisons(wave, rising, period, vdd, reach=REACH)
    if "v(xring.sel_i)" not in wave:
        raise BenchError(f"{label} holds no select wave, so the window's decision cannot be read")
    skipped = loopfit.skipped_at(wave["time"], wave["v(xring.sel_i)"], mux_edges(wave, rising, period, vdd), vdd / 2)
    return columns, skipped


def injection(where, fixture, f_ref, code, vctl, current):
    """Injection share, lock point and offsets near lock, and the injected edge, skip threshold and net
    pump time from 2.6 stage delays early to the late side. current is the pump's mean current at code
    and vctl.

    The first run places the far skews. Where it shows both injected and skipped
    comparisons, each further run splits the bracket between them in four, and
    its skews go into the tables as well. A last run places skews every LOCK_STEP
    within LOCK_SPAN of the arbiter's balance point, where the trim holds the
    lock. A cubic through their charges replaces the coarser skews of the pump
    table there.
    """
    label = f"model_fixture_{f_ref / 1e6:.0f}"
    stage = 1 / (RATIO * f_ref * 2 * STAGES)
    placed = list(INJECTION) + [round(share * 1e12 / (RATIO * f_ref)) for share in FAR]
    started = process_cpu(fixture.session.process.pid)
    columns, skipped = fixture_run(where, fixture, f_ref, code, vctl, label, placed)
    runs = [(columns, skipped)]
    seen = columns[0]
    if seen.max() < SWEEP_TD * stage * (1 - 1e-3):
        raise BenchError(f"the earliest reference at {f_ref / 1e6:.0f} MHz is {seen.max() / stage:.2f} stage delays "
                         f"early, short of {SWEEP_TD}")
    bracket = loopfit.skip_bracket(seen, skipped)
    near = slice(0, len(INJECTION))
    figures = loopfit.injection_figures(*[column[near] for column in columns])
    first = process_cpu(fixture.session.process.pid)

    for attempt in range(1, BISECTIONS + 1):
        if bracket is None or bracket[1] - bracket[0] <= FINE_S:
            break
        wanted = [value * 1e12 for value in loopfit.bracket_skews(bracket, SPLITS)]
        extra = detfixture.placed_skews(wanted, seen, placed)
        runs.append(fixture_run(where, fixture, f_ref, code, vctl, f"{label}_window{attempt}", extra))
        every = np.concatenate([run[0][0] for run in runs])
        bracket = loopfit.skip_bracket(every, np.concatenate([run[1] for run in runs]))
    windowed = process_cpu(fixture.session.process.pid)

    # fine skews around the lock
    # The first comparison of a run follows two ring cycles and nets about 1.4 ps
    # less than the same skew later in the run at ss, so it leads in and is dropped.
    centre = figures["lock"] if figures["arbiter"] is None else figures["arbiter"]
    wanted = [value * 1e12 for value in loopfit.span_skews(centre, LOCK_SPAN, LOCK_STEP)]
    extra = detfixture.placed_skews([centre * 1e12] + wanted, seen, placed)
    fine, fine_skipped = fixture_run(where, fixture, f_ref, code, vctl, f"{label}_lock", extra)
    fine, fine_skipped = [column[1:] for column in fine], fine_skipped[1:]
    if fine_skipped.any():
        raise BenchError(f"the window skipped a reference within {LOCK_SPAN * 1e12:.0f} ps of the lock "
                         f"at {f_ref / 1e6:.0f} MHz")

    skews, charges, delay_ref, _, _ = (np.concatenate(column) for column in zip(*[run[0] for run in runs]))
    skips = np.concatenate([run[1] for run in runs])
    figures["tables"] = loopfit.injection_tables(skews, charges, delay_ref, columns[3][0], current, skips,
                                                 checked_to=CHECKED_TD * stage)

    # The fine comparisons go into the pump table only, as a cubic through their
    # charges. Between skews 2 to 4 ps apart the charge's noise moves the slope by up
    # to 15%, which a step reads as a kink, and the injected edge's share carries
    # the mux's timing noise, which the share check would read as a swapped edge.
    kept = loopfit.outside_span(skews, fine[0], LOCK_STEP / 2)
    smooth = loopfit.cubic_through(fine[0], fine[1])
    figures["tables"].update(loopfit.pump_table(np.concatenate([skews[kept], fine[0]]),
                                                np.concatenate([charges[kept], smooth]), current))

    # a skipped cycle passes the ring's own edge; its measured place against that edge goes to the model
    own = delay_ref - skews - columns[3][0]
    figures["tables"]["skip"] = 0.0 if bracket is None else 0.5 * (bracket[0] + bracket[1])
    figures["tables"]["skip_shift"] = float(np.mean(own[skips])) if skips.any() else 0.0
    figures["tables"]["frequency"] = RATIO * f_ref
    figures["bracket"] = bracket
    figures["stage"] = stage
    figures["window_runs"] = len(runs) - 1
    figures["fixture_cpu"] = process_cpu(fixture.session.process.pid) - started
    figures["window_cpu"] = windowed - first
    figures["lock_cpu"] = figures["fixture_cpu"] - (windowed - started)
    return figures


def effective_share(tables, error):
    """Share of an error that the injection removes, -(shift(e) - shift(0)) / e, or None where the window
    skips e."""
    if tables["skip"] > 0 and error > tables["skip"]:
        return None
    skews, shifts = tables["skew"], tables["shift"]
    if not skews[0] <= error <= skews[-1]:
        raise BenchError(f"{error * 1e12:.1f} ps lies outside the injection table")
    return float(-(np.interp(error, skews, shifts) - np.interp(0.0, skews, shifts)) / error)


def report_window(f_ref, figures):
    out = f"{RATIO * f_ref / 1e6:.0f}"
    tables, stage = figures["tables"], figures["stage"]
    report(f"fixture_cpu_{out}_s", figures["fixture_cpu"], 4)
    report(f"window_cpu_{out}_s", figures["window_cpu"], 4)
    report(f"window_runs_{out}", figures["window_runs"])
    report(f"lock_cpu_{out}_s", figures["lock_cpu"], 4)
    if figures["bracket"] is None:
        print(f"skip threshold at {out} MHz: no reference up to {tables['skew'][-1] / stage:.2f} stage delays "
              "early was skipped", flush=True)
    else:
        low, high = figures["bracket"]
        report(f"skip_threshold_{out}_td", tables["skip"] / stage, 4)
        report(f"skip_threshold_{out}_ps", tables["skip"] * 1e12, 4)
        report(f"skip_bracket_{out}_ps", (high - low) * 1e12, 3)
        report(f"skip_shift_{out}_ps", tables["skip_shift"] * 1e12, 3)
    for td in BETA_AT_TD:
        share = effective_share(tables, td * stage)
        name = f"beta_{out}_{'late' if td < 0 else 'early'}_{abs(td):.1f}td".replace(".", "p")
        if share is None:
            print(f"{name} skipped", flush=True)
        else:
            report(name, share, 3)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def characterisation(where, references=(40e6, 80e6), fixture=None, points=None):
    """Every block's figures at the corner, written as model_params.svh into where["dir"].

    The detector and injection tables are taken at each reference given. With one
    reference the model uses its tables at every output frequency. fixture is an
    open detector Fixture to reuse, or None to open and close one here. points
    maps a reference to the band and vctl at which a bench runs it, in place of
    the band search's choice.
    """
    started = cpu_seconds()
    references = sorted({float(value) for value in references})
    if not 1 <= len(references) <= 2 or references[0] <= 0:
        raise BenchError(f"one or two positive reference frequencies expected, not {references}")
    counts = logic_parameter("COUNT_CYCLES")
    search_margin = logic_parameter("MARGIN_COUNTS") / counts
    preset = preset_voltage(where)
    freq, volts, tau = characterise.ring_tables(where, preset)
    drift = loopfit.drift_pct(freq)
    drift_preset = loopfit.drift_pct(freq[:, :, -1:])

    # operating points, with the search's own margin; pump trim and detector timing at the highest
    chosen = {f_ref: loopfit.operating_point(freq[0], volts, RATIO * f_ref, search_margin) for f_ref in references}
    points = chosen | {float(f_ref): point for f_ref, point in (points or {}).items()}
    if sorted(points) != references:
        raise BenchError(f"operating points given for {sorted(points)}, references {references}")
    band_top, vctl_top = points[references[-1]]
    source, sink, trim = characterise.pump_tables(where, volts, band_top, vctl_top)
    capacitance = characterise.loop_capacitance(where, volts)
    t_bias = characterise.bias_startup(where, vctl_top)
    timing = characterise.detector_timing(where, vctl_top, band_top)
    if timing["window"] is None:
        raise BenchError("the wide flag did not flip once from narrow to wide over the timing skews, "
                         "so the lock window is not measured")

    injection_at = {}
    own = fixture is None
    if own:
        fixture = detfixture.Fixture(where)
    try:
        for f_ref in references:
            band, vctl = points[f_ref]
            current = 0.5 * (np.interp(vctl, volts, source[band]) + np.interp(vctl, volts, sink[band]))
            injection_at[f_ref] = injection(where, fixture, f_ref, band, vctl, current)
    finally:
        if own:
            fixture.close()
    arbiter = injection_at[references[-1]]["arbiter"]
    if arbiter is None:
        raise BenchError(f"early did not flip once from 0 to 1 over the fixture's skews at "
                         f"{references[-1] / 1e6:.0f} MHz, so the arbiter's balance point is not measured")

    low, high = injection_at[references[0]], injection_at[references[-1]]
    values = {
        "VDD": where["vdd"], "TEMP_C": where["temp"], "VPRESET": preset, "NV": characterise.POINTS,
        "injection": [low["tables"], high["tables"]],
        "TAU_BIAS": tau, "BETA_320": low["beta"], "BETA_640": high["beta"],
        "C_LOOP": float(np.mean(capacitance)), "TRIM_A": trim, "D_S": timing["d"], "T_RST_S": timing["t_rst"],
        "T_BZ_S": timing["blind"], "ARB_OFFSET_S": arbiter, "W_S": timing["window"], "T_BIAS_S": t_bias,
        "volts": volts, "ring": freq, "source": source, "sink": sink,
    }
    text = characterise.params_text(where["name"], values)
    (where["dir"] / "model_params.svh").write_text(text)

    report("preset_v", preset, 4)
    for band in range(characterise.BANDS):
        report(f"preset_mhz_b{band}", freq[0, band, -1] / 1e6)
    report("tau_bias_ns", tau * 1e9, 3)
    report("c_loop_pf", values["C_LOOP"] * 1e12, 4)
    report("trim_na", trim * 1e9, 3)
    report("pump_mismatch_pct", 100 * float(np.max(np.abs(source - sink) / (0.5 * (source + sink)))), 3)
    report("d_ps", timing["d"] * 1e12, 4)
    report("t_rst_ps", timing["t_rst"] * 1e12, 4)
    report("blind_zone_ps", timing["blind"] * 1e12, 4)
    report("window_ps", timing["window"] * 1e12, 4)
    report("arbiter_ps", arbiter * 1e12, 3)
    for f_ref in references:
        out = f"{RATIO * f_ref / 1e6:.0f}"
        report(f"fixture_band_{out}", points[f_ref][0])
        report(f"fixture_vctl_{out}_v", points[f_ref][1], 4)
        report(f"lock_{out}_ps", injection_at[f_ref]["tables"]["lock"] * 1e12, 3)
        report(f"offset_{out}_ps", injection_at[f_ref]["offset"] * 1e12, 3)
        report(f"beta_{out}", injection_at[f_ref]["beta"], 3)
        report_window(f_ref, injection_at[f_ref])
    report("t_bias_ns", t_bias * 1e9, 4)
    report("drift_pct", drift, 3)
    report("drift_preset_pct", drift_preset, 3)
    report("drift_margin_pct", drift + 100 / counts, 3)
    report("characterisation_cpu_s", cpu_seconds() - started, 4)
    return values
