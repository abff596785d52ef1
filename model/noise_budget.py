#!/usr/bin/env python3
# ==============================================================================
# noise_budget.py  --  random jitter estimate from .noise and the ISF
# ==============================================================================
import argparse
import os
import re
import resource
import sys
from pathlib import Path

# The benches share the machine's cores, so numpy keeps to one thread.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from mdllbench import band_bits, clock_pwl, control_lines, ring_free, trim_bits  # noqa: E402
from spicerun import ROOT, BenchError, corner, report, simulate, table  # noqa: E402
import loopfit  # noqa: E402
import measure  # noqa: E402
import modelchar  # noqa: E402

TARGET        = 640e6
RATIO         = 8
BAND          = (10e3, 40e6)         # offsets of the random jitter row
OFFSETS       = 300                  # points of the phase noise curve

KICKS         = 25                   # on each node, 50 in the transient for each pair
KICK_CHARGE   = 2e-15                # about 1% of a stage output's swing charge
KICK_RAMP     = 2e-12
KICK_FLAT     = 8e-12
KICK_SPACING  = 2                    # ring periods between kicks
REF_PHASE     = 0.2                  # reference edge within its kick interval, in ring periods
REF_BEFORE    = 2.0                  # reference kicks from this many replica delays before r4 crosses
REF_AFTER     = 1.0                  # to this many after refb crosses
TIMING_CYCLES = 12
SETTLE        = 6e-9
STEPS         = 200                  # time steps in one ring period
FROZEN        = 24                   # bias points along one period
REF_FROZEN    = 16                   # bias points along the reference edge
NOISE_SWEEP   = "dec 10 1e3 1e10"
WHITE_AT      = 640e6                # where the white level is read

PLAIN_STAGES  = 4                    # ring stages beside the mux
SOURCES       = ("ring", "bias", "reference", "pump", "buffer")

NODES = {"n1": "xring.xcore.n1", "n2": "xring.xcore.n2", "out": "out", "n4": "xring.xcore.n4", "fb": "fb",
         "ref_in": "ref_in", "r4": "xring.xcore.r4", "refb": "refb",
         "sel_i": "xring.xcore.sel_i", "selb_i": "xring.xcore.selb_i"}
RING_KICKED      = ("n1", "n2")
REFERENCE_KICKED = ("r4", "refb")

# noise vectors read at the frozen points
STAGE_DEVICES  = [("xstarve_p", "pfet_01v8"), ("xinv_p", "pfet_01v8"), ("xinv_n", "nfet_01v8"),
                  ("xstarve_n", "nfet_01v8")]
BIAS_DEVICES   = [("xvi_nat", "nfet_03v3_nvt"), ("xvi_lvt", "nfet_01v8_lvt"), ("xvi_diode", "pfet_01v8_lvt"),
                  ("xvi_copy", "pfet_01v8_lvt"), ("xvi_ndiode", "nfet_01v8"), ("xvi_ncopy", "nfet_01v8"),
                  ("xvi_pdiode", "pfet_01v8")]
BIAS_RESISTORS = ["xvi_res", "xvi_lres"]

LABELS = {"ring": "ring stages", "bias": "ring V-to-I and bias lines",
          "reference": "reference path (refb replicas, mux)", "pump": "pump and trim into vctl",
          "buffer": "vbuf sampled by the pump outputs"}


# ==============================================================================
# Loop and phase noise arithmetic
# ==============================================================================
def loop_poles(alpha, beta):
    """Roots of z^2 - (2 - alpha - beta) z + (1 - beta), the loop's error recursion."""
    for name, value in (("alpha", alpha), ("beta", beta)):
        if value is None or not np.isfinite(value):
            raise BenchError(f"{name} = {value} is not a measured number")
    if not (0 < alpha < 2 and 0 < beta < 2):
        raise BenchError(f"alpha = {alpha} and beta = {beta} give no stable loop")
    poles = np.roots([1.0, -(2 - alpha - beta), 1 - beta])
    if np.max(np.abs(poles)) >= 1:
        raise BenchError(f"alpha = {alpha} and beta = {beta} give no stable loop")
    return poles


def loop_responses(alpha, beta, gains, cycles=None):
    """Output edge times after a unit impulse of one source, for each phase of the impulse
    within a reference cycle. GAINS are the parts of the source that reach the ring's period,
    refb (seen by the detector and passed by the injection), the mux output alone and,
    through the pump, the next cycle's period. The result is indexed [phase, delay], with
    the delay in output edges."""
    poles = loop_poles(alpha, beta)
    to_period, to_refb, to_mux, to_pump = gains
    if cycles is None:
        cycles = int(np.ceil(np.log(1e-13) / np.log(max(np.max(np.abs(poles)), 1e-3)))) + 4
    responses = np.zeros((RATIO, RATIO * cycles))
    for phase in range(RATIO):
        start = RATIO + phase
        source = np.zeros(RATIO * (cycles + 3))
        source[start] = 1.0
        period = to_period * source
        refb = to_refb * source[::RATIO]
        mux = to_mux * source[::RATIO]
        pumped = to_pump * source[::RATIO]

        # Edge 8k is the mux output, which keeps 1 - beta of the detector's error fb - refb.
        # fb at 8k + 8 is compared with the next reference.
        times = np.zeros(RATIO * (cycles + 2))
        correction, fb_edge = 0.0, 0.0
        for cycle in range(cycles + 2):
            error = fb_edge - refb[cycle]
            if cycle > 0:
                correction += -alpha / RATIO * error + pumped[cycle - 1]
            injected = refb[cycle] + (1 - beta) * error + mux[cycle]
            steps = period[RATIO * cycle + 1:RATIO * cycle + RATIO + 1]
            edges = injected + correction * np.arange(RATIO + 1) + np.concatenate(([0.0], np.cumsum(steps)))
            times[RATIO * cycle:RATIO * (cycle + 1)] = edges[:RATIO]
            fb_edge = edges[RATIO]
        responses[phase] = times[start:start + RATIO * cycles]
    return responses


def harmonic_transfers(responses, nu):
    """Harmonic transfer functions H_r(nu), r = 0 .. 7, of the system that repeats every
    reference cycle, with nu in cycles per output edge. Columns are r."""
    length = responses.shape[1]
    delays = np.arange(length)
    kernels = np.array([[responses[(phase - delay) % RATIO, delay] for delay in delays] for phase in range(RATIO)])
    spectra = np.exp(-2j * np.pi * np.outer(nu, delays)) @ kernels.T
    weights = np.exp(-2j * np.pi * np.outer(np.arange(RATIO), np.arange(RATIO)) / RATIO) / RATIO
    return spectra @ weights.T


def output_psd(responses, source_psd, frequencies, f_out):
    """One-sided PSD (s^2/Hz) of the output edge times, averaged over the reference cycle,
    for a stationary source at the edge rate with one-sided PSD SOURCE_PSD(f)."""
    nu = np.asarray(frequencies, float) / f_out
    total = np.zeros(nu.size)
    for harmonic in range(RATIO):
        shifted = nu - harmonic / RATIO
        folded = np.abs(shifted - np.round(shifted)) * f_out
        transfer = harmonic_transfers(responses, shifted)[:, harmonic]
        total += np.abs(transfer) ** 2 * source_psd(folded) * f_out / 2
    return 2 * total / f_out


def phase_noise_dbc(timing_psd, f_out):
    """L(f) in dBc/Hz from a one-sided PSD of edge times."""
    psd = np.asarray(timing_psd, float)
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise BenchError("the timing spectrum holds a value that is not positive and finite")
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * psd / 2)


def rms_jitter(frequencies, phase_noise, f_out, band=BAND):
    """rms jitter (s) from L(f) in dBc/Hz over BAND, straight lines in dB against log f."""
    frequencies = np.asarray(frequencies, float)
    phase_noise = np.asarray(phase_noise, float)
    if frequencies.size < 2 or frequencies.shape != phase_noise.shape:
        raise BenchError("the phase noise needs two or more points, one for each frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(phase_noise))):
        raise BenchError("the phase noise holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] > band[0] * 1.0001 or frequencies[-1] < band[1] * 0.9999:
        raise BenchError("the phase noise frequencies must rise and cover the band")
    grid = np.geomspace(band[0], band[1], 4000)
    level = np.interp(np.log(grid), np.log(frequencies), phase_noise)
    power = 2 * 10 ** (level / 10)
    area = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return np.sqrt(area) / (2 * np.pi * f_out)


def loglog(frequencies, density):
    """PSD function from samples, interpolated on log scales and held flat outside them."""
    logf = np.log(np.asarray(frequencies, float))
    logd = np.log(np.maximum(np.asarray(density, float), 1e-60))
    return lambda f: np.exp(np.interp(np.log(np.maximum(f, 1.0)), logf, logd))


def white_level(frequency, density):
    return float(loglog(frequency, density)(WHITE_AT))


def window_charge(frequency, density, window, f_out):
    """PSD of the charge that a noise current delivers in one window every reference cycle,
    as a sequence at the edge rate. The white part is independent from cycle to cycle, and
    the excess over it is taken as slow."""
    white = white_level(frequency, density)
    return window * white / f_out + window ** 2 * np.maximum(density - white, 0.0)


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


# ==============================================================================
# Impulse sensitivity
# ==============================================================================
def operating_lines(vdd, band, vctl):
    return [f"alter vhold dc = {vctl:.5f}",
            *[f"alter v{name}_source dc = {value * vdd}" for name, value in band_bits(band).items()]]


def control_header(vdd, band, vctl):
    # KLU from the configuration's options breaks .noise, so every deck here uses Sparse.
    return [".options sparse", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
            *operating_lines(vdd, band, vctl)]


def reference_fixture(vdd, rising, period):
    """ring_free with ref_in clocked, so that the refb replicas switch while the ring runs free."""
    probe, body = ring_free(vdd)
    held = "xref_driver low_source ref_in vdrive 0 bench_driver"
    if held not in body:
        raise BenchError("the ring fixture no longer drives ref_in from low_source")
    rising = np.asarray(rising, float)
    clock = f"vref_source ref_source 0 pwl({clock_pwl(rising, rising + period / 2, vdd)})"
    body = [line for line in body if line != held] + [clock, "xref_driver ref_source ref_in vdrive 0 bench_driver"]
    return probe, body


def replica_delays(time, waves, rising, vdd):
    """Median delays from each reference source edge to r4's fall and refb's rise."""
    half = vdd / 2
    r4 = crossings(time, waves["r4"], half, rising=False)
    refb = crossings(time, waves["refb"], half)
    found = []
    for edge in rising:
        falls, rises = r4[r4 > edge], refb[refb > edge]
        if falls.size and rises.size and rises[0] > falls[0]:
            found.append((falls[0] - edge, rises[0] - edge))
    if len(found) < 2:
        raise BenchError(f"the refb replicas passed {len(found)} reference edges in the timing run")
    r4_delay, refb_delay = np.median(np.array(found), axis=0)
    if not 0 < r4_delay < refb_delay:
        raise BenchError("refb rose before r4 fell, so the replica order is swapped")
    return float(r4_delay), float(refb_delay)


def free_period(where, band, vctl):
    """The free-running ring's period and the replica delays after a reference source edge."""
    vdd = where["vdd"]
    step = 1 / (STEPS * TARGET)
    stop = SETTLE + TIMING_CYCLES / TARGET
    rising = SETTLE + KICK_SPACING / TARGET * (np.arange(TIMING_CYCLES // KICK_SPACING) + REF_PHASE)
    probe, body = reference_fixture(vdd, rising, KICK_SPACING / TARGET)
    saved = f"v({probe}) v({NODES['r4']}) v({NODES['refb']})"
    lines = [*body, f".save {saved}", *control_header(vdd, band, vctl),
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata ring_timing.txt {saved}", ".endc"]
    simulate("ring_timing", "\n".join(lines), where, title="Free-running ring period")
    wave = table(where["dir"] / "ring_timing.txt")
    edges = crossings(wave["time"], wave[f"v({probe})"], vdd / 2)
    edges = edges[edges > SETTLE]
    if edges.size < TIMING_CYCLES // 2:
        raise BenchError(f"the free-running ring gave {edges.size} fb edges after {SETTLE * 1e9:.0f} ns")
    waves = {name: wave[f"v({NODES[name]})"] for name in REFERENCE_KICKED}
    return float(np.median(np.diff(edges))), replica_delays(wave["time"], waves, rising, vdd)


def reference_window(delays):
    """Span of the reference kicks and frozen points after the reference source edge, which
    starts no earlier than the edge itself."""
    r4_delay, refb_delay = delays
    stage = refb_delay - r4_delay
    return max(r4_delay - REF_BEFORE * stage, 0.0), refb_delay + REF_AFTER * stage


def kick_schedule(period, delays):
    """Kick centres on n1 and n2, alternating, with their phases spread over one period, and on
    r4 and refb, one in each reference cycle, spread over the replicas' edge. Returns the
    centres by node and the reference source edges."""
    low, high = reference_window(delays)
    times = {node: [] for node in (*RING_KICKED, *REFERENCE_KICKED)}
    rising = []
    for index in range(2 * KICKS):
        phase = (index // 2 + 0.5 * (index % 2)) / KICKS
        node = "n1" if index % 2 else "n2"
        times[node].append(SETTLE + period * (KICK_SPACING * index + 1 + phase))
        edge = SETTLE + period * (KICK_SPACING * index + REF_PHASE)
        rising.append(edge)
        node = "r4" if index % 2 else "refb"
        times[node].append(edge + low + (high - low) * phase)
    return times, np.array(rising)


def kick_pwl(centres):
    level = KICK_CHARGE / (KICK_FLAT + KICK_RAMP)
    points = ["0 0"]
    for centre in centres:
        start = centre - KICK_FLAT / 2 - KICK_RAMP
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {level:.6e}",
                   f"{start + KICK_RAMP + KICK_FLAT:.6e} {level:.6e}", f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
    return " ".join(points)


def reference_isf(centres, rising, quiet, kicked, spacing):
    """ISF of r4 and refb (s/C, refb delay per charge) against time after refb's quiet rise,
    from the refb rises of the quiet and the kicked run. Each kick is paired with the first
    rise after its own reference source edge, which must come within SPACING."""
    sensitivity = {}
    for node, times in centres.items():
        phases, values = [], []
        for centre in times:
            edge = rising[np.searchsorted(rising, centre, side="right") - 1]
            if not edge <= centre < edge + spacing:
                raise BenchError(f"a kick on {node} lies outside its reference cycle")
            before = quiet[(quiet > edge) & (quiet < edge + spacing)]
            after = kicked[(kicked > edge) & (kicked < edge + spacing)]
            if before.size != 1 or after.size != 1:
                raise BenchError(f"{before.size} quiet and {after.size} kicked refb rises in a reference cycle "
                                 f"of a kick on {node}")
            phases.append(centre - before[0])
            values.append((after[0] - before[0]) / KICK_CHARGE)
        order = np.argsort(phases)
        sensitivity[node] = (np.array(phases)[order], np.array(values)[order])
    return sensitivity


def isf(where, band, vctl):
    """ISF of n1 and n2 (s/C, fb delay per charge) against time after a rising n2 crossing
    and of r4 and refb against time after refb's rise, with the quiet run's waveforms, its
    period, its n2 crossings, its refb rises and the reference kicks' span around a rise."""
    vdd = where["vdd"]

    # The kicks follow the measured period. On the nominal one a 0.3% error over the
    # run left a quarter of the cycle without a kick.
    period, delays = free_period(where, band, vctl)
    schedule, rising = kick_schedule(period, delays)
    stop = max(max(times) for times in schedule.values()) + KICK_SPACING * period
    step = period / STEPS

    # Both runs carry the kick sources, so their time steps stay alike.
    probe, body = reference_fixture(vdd, rising, KICK_SPACING * period)
    saved = " ".join(f"v({node})" for node in NODES.values())
    lines = [*body]
    for node in schedule:
        lines += [f"vkick_{node} kick_{node} 0 pwl({kick_pwl(schedule[node])})",
                  f"rkick_{node} kick_{node} 0 1e3",
                  f"gkick_{node} 0 {NODES[node]} kick_{node} 0 1"]
    lines += [f".save {saved}", *control_header(vdd, band, vctl),
              *[f"alter gkick_{node} gain = 0" for node in schedule],
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata isf_quiet.txt {saved}", "destroy all",
              *[f"alter gkick_{node} gain = 1" for node in schedule],
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata isf_kicked.txt {saved}", ".endc"]
    simulate("isf", "\n".join(lines), where, title="Ring and replica impulse sensitivity")
    quiet = table(where["dir"] / "isf_quiet.txt")
    kicked = table(where["dir"] / "isf_kicked.txt")

    # fb shift across each kick
    half = vdd / 2
    fb_quiet = crossings(quiet["time"], quiet["v(fb)"], half)
    fb_kicked = crossings(kicked["time"], kicked["v(fb)"], half)
    if fb_quiet.size != fb_kicked.size or fb_quiet.size < KICK_SPACING * 2 * KICKS:
        raise BenchError(f"the kicked ring gave {fb_kicked.size} fb edges against {fb_quiet.size} quiet ones")
    shift = fb_kicked - fb_quiet
    origin = crossings(quiet["time"], quiet[f"v({NODES['n2']})"], half)
    ring_period = float(np.median(np.diff(fb_quiet[fb_quiet > SETTLE])))
    centres = sorted(time for node in RING_KICKED for time in schedule[node])

    sensitivity = {}
    for node in RING_KICKED:
        phases, values = [], []
        for centre in schedule[node]:
            following = [time for time in centres if time > centre]
            before = shift[np.searchsorted(fb_quiet, centre) - 1]
            after = shift[np.searchsorted(fb_quiet, following[0] if following else stop) - 1]
            last = origin[origin <= centre]
            if last.size == 0:
                raise BenchError("a kick came before the first n2 edge")
            phases.append((centre - last[-1]) % ring_period)
            values.append((after - before) / KICK_CHARGE)
        order = np.argsort(phases)
        sensitivity[node] = (np.array(phases)[order], np.array(values)[order])

    # refb shift in each kicked reference cycle
    refb_quiet = crossings(quiet["time"], quiet[f"v({NODES['refb']})"], half)
    refb_kicked = crossings(kicked["time"], kicked[f"v({NODES['refb']})"], half)
    sensitivity.update(reference_isf({node: schedule[node] for node in REFERENCE_KICKED}, rising,
                                     refb_quiet, refb_kicked, KICK_SPACING * period))
    low, high = reference_window(delays)
    window = (low - delays[1], high - delays[1])
    return sensitivity, quiet, ring_period, origin, refb_quiet, window


def on_grid(phases, values, grid, period):
    return np.interp(grid, np.concatenate((phases - period, phases, phases + period)), np.tile(values, 3))


# ==============================================================================
# Device noise at frozen bias points
# ==============================================================================
def mos_vector(path, model):
    return f"onoise.m.{path}.msky130_fd_pr__{model}"


def mux_devices(netlist_text, branch="xfb"):
    """The kit transistors of one mux branch (xfb or xref), read from the netlist, whose select
    and any guard devices change with the ring."""
    found = re.search(r"^\.subckt ring_mux_branch\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no ring_mux_branch subckt")
    devices = []
    for line in found.group(0).split("\n")[1:-1]:
        words = line.split()
        models = [word[len("sky130_fd_pr__"):] for word in words[1:] if re.fullmatch(r"sky130_fd_pr__[pn]fet\w*", word)]
        if words and words[0].lower().startswith("x") and models:
            devices.append((f"{branch}.{words[0].lower()}", models[0]))
    if not devices:
        raise BenchError("the netlist's ring_mux_branch holds no kit transistor")
    return devices


def slope_signs(quiet, name, times, span):
    wave = quiet[f"v({NODES[name]})"]
    return np.sign(np.interp(times + span, quiet["time"], wave) - np.interp(times - span, quiet["time"], wave))


def frozen_noise(where, band, vctl, quiet, period, origin, refb_rises, window):
    """.noise of the current into the ring's n1 and n2, the replicas' r4 and refb and, with
    the reference branch selected, the mux output, with every node held at points of the
    quiet run. The ring's FROZEN points span one period after an n2 crossing, the replicas'
    REF_FROZEN points WINDOW (s) around a refb rise, and the mux's are the ring's points
    where n1 falls, with refb at fb's level. Returns the points' times after their origin,
    the slope signs and the spectra (A^2/Hz) of each sensed node at each point."""
    vdd = where["vdd"]
    start = origin[origin < quiet["time"][-1] - 1.2 * period][-1]
    grid = start + period * np.arange(FROZEN) / FROZEN
    rise = refb_rises[refb_rises < quiet["time"][-1] - window[1]][-1]
    ref_grid = rise + window[0] + (window[1] - window[0]) * (np.arange(REF_FROZEN) + 0.5) / REF_FROZEN
    levels = {name: np.interp(grid, quiet["time"], quiet[f"v({path})"]) for name, path in NODES.items()}
    ref_levels = {name: np.interp(ref_grid, quiet["time"], quiet[f"v({path})"]) for name, path in NODES.items()}
    slopes = {name: slope_signs(quiet, name, grid, period / 200) for name in RING_KICKED}
    slopes.update({name: slope_signs(quiet, name, ref_grid, period / 200) for name in REFERENCE_KICKED})
    falling = [point for point in range(FROZEN) if slopes["n1"][point] < 0]
    slopes["mux"] = slopes["n1"][falling]
    if not falling:
        raise BenchError("n1 does not fall anywhere in the frozen period")

    # every node held, each sensed current through a noiseless CCVS
    probe, body = ring_free(vdd)
    if "vhold vctl 0 1.0" not in body:
        raise BenchError("the ring fixture no longer holds vctl by vhold")
    body = [line.replace("vhold vctl 0 1.0", "vhold vctl 0 1.0 ac 1") for line in body if not line.startswith(".ic")]
    lines = [*body, *[f"vfrozen_{name} {path} 0 {vdd / 2}" for name, path in NODES.items()],
             *[f"hsense_{name} sense_{name} 0 vfrozen_{name} 1" for name in (*RING_KICKED, *REFERENCE_KICKED)]]

    netlist = Path(where["netlist"]).read_text()
    devices = {
        "n1": [mos_vector(f"xring.xcore.xstage1.{name}", model) for name, model in mux_devices(netlist)],
        "n2": [mos_vector(f"xring.xcore.xstage2.{name}", model) for name, model in STAGE_DEVICES],
        "r4": [mos_vector(f"xring.xcore.xreplica4.{name}", model) for name, model in STAGE_DEVICES],
        "refb": [mos_vector(f"xring.xcore.xreplica5.{name}", model) for name, model in STAGE_DEVICES],
        "mux": [mos_vector(f"xring.xcore.xstage1.{name}", model) for name, model in mux_devices(netlist, "xref")],
    }
    bias = [mos_vector(f"xring.xcore.{name}", model) for name, model in BIAS_DEVICES]
    bias += [f"onoise_r.xring.xcore.{name}.r{part}" for name in BIAS_RESISTORS for part in ("body", "head")]

    def analyses(label, sensed, point):
        vectors = ["onoise_spectrum", *bias, *[v for device in devices[label] for v in (device, device + ".1overf")]]
        return [f"noise v(sense_{sensed}) vhold {NOISE_SWEEP} 1", "setplot noise1",
                f"wrdata frozen_{label}_{point}.txt {' '.join(vectors)}", "destroy all"]

    lines += control_header(vdd, band, vctl)
    counts = {"n1": FROZEN, "n2": FROZEN, "r4": REF_FROZEN, "refb": REF_FROZEN, "mux": len(falling)}
    for point in range(FROZEN):
        lines += [f"alter vfrozen_{name} dc = {levels[name][point]:.6f}" for name in NODES]
        lines += analyses("n1", "n1", point) + analyses("n2", "n2", point)
    for point in range(REF_FROZEN):
        lines += [f"alter vfrozen_{name} dc = {ref_levels[name][point]:.6f}" for name in NODES]
        lines += analyses("r4", "r4", point) + analyses("refb", "refb", point)

    # the reference branch passing fb's edge in place of the fb branch
    for index, point in enumerate(falling):
        lines += [f"alter vfrozen_{name} dc = {levels[name][point]:.6f}" for name in NODES if name != "refb"]
        lines += [f"alter vfrozen_refb dc = {levels['fb'][point]:.6f}", f"alter vfrozen_sel_i dc = {vdd}",
                  "alter vfrozen_selb_i dc = 0"]
        lines += analyses("mux", "n1", index)
    lines.append(".endc")
    simulate("frozen_noise", "\n".join(lines), where, title="Ring and replica noise at frozen bias points")

    spectra = {}
    for label, count in counts.items():
        points = []
        for point in range(count):
            data = table(where["dir"] / f"frozen_{label}_{point}.txt")
            power = {name: values ** 2 for name, values in data.items() if name != "frequency"}
            listed = sum(power[name] for name in [*bias, *devices[label]])
            points.append({
                "frequency": data["frequency"],
                "other": np.maximum(power["onoise_spectrum"] - listed, 0.0),
                "bias": [power[name] for name in bias],
                "devices": [(power[device], power[device + ".1overf"], "nfet" in device) for device in devices[label]],
            })
        spectra[label] = points
    phases = {"ring": grid - start, "reference": ref_grid - rise, "mux": np.array(falling)}
    return phases, slopes, spectra


def node_noise(h, samples, slopes, step, frequency):
    """Timing noise of one sensed node from its points: the white variance (s^2), and the slow
    parts of each listed device's flicker and of each bias device (s/sqrt(Hz), signed)."""
    white = 0.0
    for point, sample in enumerate(samples):
        level = white_level(frequency, sample["other"])
        for full, flicker, _ in sample["devices"]:
            level += white_level(frequency, np.maximum(full - flicker, 1e-60))
        white += 0.5 * h[point] ** 2 * level * step

    # An NMOS noise current leaves the node and a PMOS one enters it. A bias line's noise
    # moves the starving current of whichever side is switching, so it follows the slope.
    flicker = np.zeros((len(samples[0]["devices"]), frequency.size))
    bias = np.zeros((len(samples[0]["bias"]), frequency.size))
    for point, sample in enumerate(samples):
        for index, (_, density, nmos) in enumerate(sample["devices"]):
            flicker[index] += h[point] * (-1.0 if nmos else 1.0) * np.sqrt(density) * step
        for index, density in enumerate(sample["bias"]):
            bias[index] += h[point] * slopes[point] * np.sqrt(density) * step
    return white, flicker, bias


def ring_sources(sensitivity, phases, slopes, spectra, period, window):
    """Period jitter of the ring, delay jitter of refb and of the mux output's injected edge,
    as white variances (s^2) and slow spectra (s^2/Hz) on the .noise frequencies, and the
    bias lines' spectrum at the period with its shares at refb and at the mux."""
    step = period / FROZEN
    ref_step = (window[1] - window[0]) / REF_FROZEN
    frequency = spectra["n2"][0]["frequency"]
    h = {node: on_grid(*sensitivity[node], phases["ring"], period) for node in RING_KICKED}
    h.update({node: np.interp(phases["reference"], *sensitivity[node]) for node in REFERENCE_KICKED})
    h["mux"] = h["n1"][phases["mux"]]

    parts = {}
    for node in ("n1", "n2", "mux"):
        parts[node] = node_noise(h[node], spectra[node], slopes[node], step, frequency)
    for node in REFERENCE_KICKED:
        parts[node] = node_noise(h[node], spectra[node], slopes[node], ref_step, frequency)
    white = {node: part[0] for node, part in parts.items()}
    flicker = {node: np.sum(part[1] ** 2, axis=0) for node, part in parts.items()}
    bias = {node: part[2] for node, part in parts.items()}

    # Coherent sums: the bias devices reach every stage at once.
    bias_ring = PLAIN_STAGES * bias["n2"] + bias["n1"]
    bias_refb = bias["r4"] + bias["refb"]
    ring_power = max(np.sum(bias_ring ** 2), 1e-300)
    return {
        "frequency": frequency,
        "ring_white": PLAIN_STAGES * white["n2"] + white["n1"],
        "ring_slow": PLAIN_STAGES * flicker["n2"] + flicker["n1"],
        "refb_white": white["r4"] + white["refb"],
        "refb_slow": flicker["r4"] + flicker["refb"],
        "mux_white": white["mux"],
        "mux_slow": flicker["mux"],
        "bias": np.sum(bias_ring ** 2, axis=0),
        "bias_refb": float(np.sqrt(np.sum(bias_refb ** 2) / ring_power)),
        "bias_mux": float(np.sqrt(np.sum(bias["mux"] ** 2) / ring_power)),
    }


# ==============================================================================
# Pump noise
# ==============================================================================
def vbuf_devices(netlist_text):
    """Devices of the netlist's detector that have a terminal on its vbuf port, the buffer's load."""
    found = re.search(r"^\.subckt\s+detector\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no detector subckt")
    if "vbuf" not in found.group(1).lower().split():
        raise BenchError("the netlist's detector has no vbuf port")
    devices = []
    for line in found.group(2).split("\n"):
        words = line.lower().split()
        if words and words[0][0] in "xm" and "vbuf" in words[1:5]:
            devices.append(words[0])
    if not devices:
        raise BenchError("no device of the netlist's detector connects to vbuf")
    return devices


def pump_noise(where, band, vctl):
    """Noise of the pump with its outputs held at vctl: the net output current and the current
    into vctl, and of vbuf loaded by the netlist's detector with the pump idle (all as PSDs),
    with the outputs' capacitance and the up and down currents.

    The idle copy is a second pump with its own bias and the detector, whose pump_en low
    leaves the vbuf switches on, so vbuf sees its real load through them.
    """
    vdd = where["vdd"]
    load = vbuf_devices(Path(where["netlist"]).read_text())
    bits = band_bits(band) | trim_bits(0) | {"en": 1}
    pump = "band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5"
    lines = [
        f".include {ROOT}/benches/driver.spice",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, bits),
        "vlow_source low_source 0 0",
        "xlow_driver low_source low vdrive 0 bench_driver",

        "* both switches on, as at lock",
        "xbias en ibias vdd 0 bias",
        f"xpump vctl {pump} ibias isrc isnk vbuf vdd 0 charge_pump",
        f"vctl_hold vctl 0 {vctl:.5f} ac 1",
        f"vsrc_hold isrc 0 {vctl:.5f}",
        f"vsnk_hold isnk 0 {vctl:.5f}",
        "hsense_pump sense_pump 0 poly(2) vsrc_hold vsnk_hold 0 1 1",
        "hsense_ctl sense_ctl 0 vctl_hold 1",

        "* idle, vbuf on the detector's switches; its own vctl keeps its trim out of sense_ctl",
        "xbias_idle en ibias_idle vdd 0 bias",
        f"xpump_idle vctl_idle {pump} ibias_idle isrc_idle isnk_idle vbuf_idle vdd 0 charge_pump",
        "xdetector low low low low low isrc_idle isnk_idle vctl_idle vbuf_idle both early wide vdd 0 detector",
        f"vctl_idle vctl_idle 0 {vctl:.5f} ac 1",
        ".options sparse",
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
        "op",
        "print i(vsrc_hold) i(vsnk_hold)",
    ]
    for name, output, source in (("pump", "v(sense_pump)", "vctl_hold"), ("control", "v(sense_ctl)", "vctl_hold"),
                                 ("buffer", "v(vbuf_idle)", "vctl_idle")):
        lines += [f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1",
                  f"wrdata {name}_noise.txt onoise_spectrum", "destroy all"]

    # output capacitance, one output driven at a time
    for output in ("src", "snk"):
        lines += [*[f"alter {source} acmag = 0" for source in ("vctl_hold", "vctl_idle", "vsrc_hold", "vsnk_hold")],
                  f"alter v{output}_hold acmag = 1", "ac lin 1 1e6 1e6",
                  f"let c_{output} = -imag(i(v{output}_hold)) / (2 * pi * 1e6)", f"print c_{output}", "destroy all"]
    lines.append(".endc")
    log = simulate("pump_noise", "\n".join(lines), where, title="Pump noise at the operating point")

    found = {}
    for line in log.split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in ("i(vsrc_hold)", "i(vsnk_hold)", "c_src", "c_snk"):
            found[words[0].strip()] = float(words[1])
    if len(found) != 4:
        raise BenchError("the pump deck printed no output currents or capacitances; see pump_noise.log")
    spectra = {name: table(where["dir"] / f"{name}_noise.txt") for name in ("pump", "control", "buffer")}
    return {
        "frequency": spectra["pump"]["frequency"],
        **{name: spectra[name]["onoise_spectrum"] ** 2 for name in spectra},
        "up": abs(found["i(vsrc_hold)"]),
        "down": abs(found["i(vsnk_hold)"]),
        "capacitance": found["c_src"] + found["c_snk"],
        "load": load,
    }


# ==============================================================================
# Budget
# ==============================================================================
def loop_figures(alpha, beta, pump_on):
    """The measured loop gain, injection share and pump on-time, checked before any run."""
    loop_poles(alpha, beta)
    if pump_on is None or not (np.isfinite(pump_on) and 0 < pump_on < 1e-9):
        raise BenchError(f"the pump's on-time D = {pump_on} s is not a measured number of the detector")
    return float(alpha), float(beta), float(pump_on)


def random_jitter(where, band, vctl, alpha, beta, pump_on, plot=None):
    """Estimate of the output's random jitter (s rms) over BAND at the operating band and
    vctl, with the loop gain, the injection share and the pump's on-time D measured at the
    corner. Prints every source's part and draws the phase noise into PLOT when given."""
    alpha, beta, pump_on = loop_figures(alpha, beta, pump_on)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    sensitivity, quiet, period, origin, refb_rises, window = isf(where, band, vctl)
    phases, slopes, spectra = frozen_noise(where, band, vctl, quiet, period, origin, refb_rises, window)
    ring = ring_sources(sensitivity, phases, slopes, spectra, period, window)
    pump = pump_noise(where, band, vctl)
    f_out = 1 / period
    t_ref = RATIO * period
    icp = 0.5 * (pump["up"] + pump["down"])

    # sources at the edge rate, s^2/Hz or C^2/Hz
    frequency = ring["frequency"]
    charge = (window_charge(pump["frequency"], pump["pump"], pump_on, f_out)
              + window_charge(pump["frequency"], pump["control"], t_ref, f_out))

    # vbuf is sampled onto the outputs' capacitance at every turn-on
    sampled = np.sum(0.5 * (pump["buffer"][1:] + pump["buffer"][:-1]) * np.diff(pump["frequency"]))
    buffer = pump["capacitance"] ** 2 * (2 * sampled / f_out + pump["buffer"])

    pumped = alpha / (2 * RATIO * icp)
    inputs = {
        "ring":      [(loglog(frequency, 2 * ring["ring_white"] / f_out + ring["ring_slow"]), (1, 0, 0, 0))],
        "bias":      [(loglog(frequency, ring["bias"]), (1, ring["bias_refb"], ring["bias_mux"], 0))],
        "reference": [(loglog(frequency, 2 * ring["refb_white"] / f_out + ring["refb_slow"]), (0, 1, 0, 0)),
                      (loglog(frequency, 2 * ring["mux_white"] / f_out + ring["mux_slow"]), (0, 0, 1, 0))],
        "pump":      [(loglog(pump["frequency"], charge), (0, 0, 0, pumped))],
        "buffer":    [(loglog(pump["frequency"], buffer), (0, 0, 0, pumped))],
    }

    offsets = np.geomspace(BAND[0], BAND[1], OFFSETS)
    noise, parts = {}, {}
    for name in SOURCES:
        psd = sum(output_psd(loop_responses(alpha, beta, gains), source, offsets, f_out) for source, gains in inputs[name])
        noise[name] = phase_noise_dbc(psd, f_out)
        parts[name] = rms_jitter(offsets, noise[name], f_out)
    total = 10 * np.log10(sum(10 ** (noise[name] / 10) for name in SOURCES))
    rj = rms_jitter(offsets, total, f_out)

    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("noise_f_ring_mhz", f_out / 1e6)
    report("noise_alpha", alpha, 3)
    report("noise_beta", beta, 3)
    report("noise_d_ps", pump_on * 1e12, 4)
    report("noise_icp_ua", icp * 1e6, 4)
    report("noise_pump_output_ff", pump["capacitance"] * 1e15, 4)
    report("noise_vbuf_devices", len(pump["load"]))
    report("noise_isf_peak_ps_per_fc", np.max(np.abs(sensitivity["n2"][1])) * 1e-3, 4)
    report("noise_refb_isf_peak_ps_per_fc", np.max(np.abs(sensitivity["refb"][1])) * 1e-3, 4)
    report("noise_period_jitter_fs", np.sqrt(ring["ring_white"]) * 1e15, 4)
    report("noise_refb_jitter_fs", np.sqrt(ring["refb_white"]) * 1e15, 4)
    report("noise_mux_jitter_fs", np.sqrt(ring["mux_white"]) * 1e15, 4)
    for name in SOURCES:
        report(f"rj_{name}_ps", parts[name] * 1e12, 4)
    report("rj_ps", rj * 1e12, 4)
    print("note: rj_ps and its parts are estimates from simulated sensitivities and device noise "
          "(ISF from charge kicks, .noise at frozen bias points), not a measured jitter", flush=True)
    report("noise_cpu_s", spent.ru_utime + spent.ru_stime - started.ru_utime - started.ru_stime, 4)

    if plot:
        draw(plot, offsets, noise, total, where["name"])
    return rj


def draw(path, offsets, noise, total, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for name in SOURCES:
        axes.semilogx(offsets, noise[name], label=LABELS[name])
    axes.semilogx(offsets, total, color="black", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {TARGET / 1e6:.0f} MHz, {corner_name}, schematic, estimate")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ==============================================================================
# Standalone run
# ==============================================================================
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", default=None, help="PNG path, phase_noise.png in the run folder by default")
    arguments = parser.parse_args()
    where = corner()

    # the model bench's characterisation at the one reference of 640 MHz
    values = modelchar.characterisation(where, (TARGET / RATIO,))
    margin = modelchar.logic_parameter("MARGIN_COUNTS") / modelchar.logic_parameter("COUNT_CYCLES")
    band, vctl = loopfit.operating_point(values["ring"][0], values["volts"], TARGET, margin)
    alpha = modelchar.loop_gain(values, band, vctl, TARGET / RATIO)
    report("band", band)
    report("vctl_v", vctl, 4)
    random_jitter(where, band, vctl, alpha, values["BETA_640"], values["D_S"],
                  arguments.plot or where["dir"] / "phase_noise.png")
    report("cpu_s", modelchar.cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, loopfit.FitError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
