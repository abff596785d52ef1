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
from mdllbench import (band_bits, characterise, control_lines, curve_points, preset_voltage,  # noqa: E402
                       ring_free, trim_bits, voltage_at)
from spicerun import ROOT, BenchError, corner, report, simulate, table  # noqa: E402

TARGET        = 640e6
RATIO         = 8
ALPHA_DESIGN  = 0.18
BAND          = (10e3, 40e6)         # offsets of the random jitter row
PUMP_ON       = 200e-12              # each pump switch conducts for D at lock
OFFSETS       = 300                  # points of the phase noise curve

KICKS         = 25                   # on each of n1 and n2, 50 in the transient
KICK_CHARGE   = 2e-15                # about 1% of a stage output's swing charge
KICK_RAMP     = 2e-12
KICK_FLAT     = 8e-12
KICK_SPACING  = 2                    # ring periods between kicks
TIMING_CYCLES = 12
SETTLE        = 6e-9
STEPS         = 200                  # time steps in one ring period
FROZEN        = 24                   # bias points along one period
NOISE_SWEEP   = "dec 10 1e3 1e10"
WHITE_AT      = 640e6                # where the white level is read

PLAIN_STAGES  = 4                    # ring stages beside the mux
SOURCES       = ("ring", "bias", "reference", "pump", "buffer")

NODES = {"n1": "xring.xcore.n1", "n2": "xring.xcore.n2", "out": "out", "n4": "xring.xcore.n4", "fb": "fb"}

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
def loop_responses(alpha, gains, cycles=None):
    """Output edge times after a unit impulse of one source, for each phase of the impulse
    within a reference cycle. GAINS are the parts of the source that reach the ring's period,
    the injected edge and, through the pump, the next cycle's period. The result is indexed
    [phase, delay], with the delay in output edges."""
    if not 0 < alpha < 2:
        raise BenchError(f"alpha = {alpha} gives no stable loop")
    to_period, to_edge, to_pump = gains
    if cycles is None:
        cycles = int(np.ceil(np.log(1e-13) / np.log(max(abs(1 - alpha), 1e-3)))) + 4
    responses = np.zeros((RATIO, RATIO * cycles))
    for phase in range(RATIO):
        start = RATIO + phase
        source = np.zeros(RATIO * (cycles + 3))
        source[start] = 1.0
        period = to_period * source
        injected = to_edge * source[::RATIO]
        pumped = to_pump * source[::RATIO]

        # edge 8k is the injected one, fb at 8k + 8 is compared with the next injection
        times = np.zeros(RATIO * (cycles + 2))
        correction, fb_edge = 0.0, 0.0
        for cycle in range(cycles + 2):
            if cycle > 0:
                correction += -alpha / RATIO * (fb_edge - injected[cycle]) + pumped[cycle - 1]
            steps = period[RATIO * cycle + 1:RATIO * cycle + RATIO + 1]
            edges = injected[cycle] + correction * np.arange(RATIO + 1) + np.concatenate(([0.0], np.cumsum(steps)))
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


def free_period(where, band, vctl):
    vdd = where["vdd"]
    step = 1 / (STEPS * TARGET)
    stop = SETTLE + TIMING_CYCLES / TARGET
    probe, body = ring_free(vdd)
    lines = [*body, f".save v({probe})", *control_header(vdd, band, vctl),
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata ring_timing.txt v({probe})", ".endc"]
    simulate("ring_timing", "\n".join(lines), where, title="Free-running ring period")
    wave = table(where["dir"] / "ring_timing.txt")
    edges = crossings(wave["time"], wave[f"v({probe})"], vdd / 2)
    edges = edges[edges > SETTLE]
    if edges.size < TIMING_CYCLES // 2:
        raise BenchError(f"the free-running ring gave {edges.size} fb edges after {SETTLE * 1e9:.0f} ns")
    return float(np.median(np.diff(edges)))


def kick_schedule(period):
    """Kick centres on n1 and n2, alternating, with their phases spread over one period."""
    times = {"n1": [], "n2": []}
    for index in range(2 * KICKS):
        node = "n1" if index % 2 else "n2"
        phase = (index // 2 + 0.5 * (index % 2)) / KICKS
        times[node].append(SETTLE + period * (KICK_SPACING * index + 1 + phase))
    return times


def kick_pwl(centres):
    level = KICK_CHARGE / (KICK_FLAT + KICK_RAMP)
    points = ["0 0"]
    for centre in centres:
        start = centre - KICK_FLAT / 2 - KICK_RAMP
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {level:.6e}",
                   f"{start + KICK_RAMP + KICK_FLAT:.6e} {level:.6e}", f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
    return " ".join(points)


def isf(where, band, vctl):
    """ISF of n1 and n2 (s/C, fb delay per charge) against time after a rising n2 crossing,
    with the quiet run's waveforms, its period and its n2 crossings."""
    vdd = where["vdd"]

    # The kicks follow the measured period. On the nominal one a 0.3% error over the
    # run left a quarter of the cycle without a kick.
    period = free_period(where, band, vctl)
    schedule = kick_schedule(period)
    stop = max(max(times) for times in schedule.values()) + KICK_SPACING * period
    step = period / STEPS

    # Both runs carry the kick sources, so their time steps stay alike.
    probe, body = ring_free(vdd)
    saved = " ".join(f"v({node})" for node in NODES.values())
    lines = [*body]
    for node in ("n1", "n2"):
        lines += [f"vkick_{node} kick_{node} 0 pwl({kick_pwl(schedule[node])})",
                  f"rkick_{node} kick_{node} 0 1e3",
                  f"gkick_{node} 0 {NODES[node]} kick_{node} 0 1"]
    lines += [f".save {saved}", *control_header(vdd, band, vctl),
              "alter gkick_n1 gain = 0", "alter gkick_n2 gain = 0",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata isf_quiet.txt {saved}", "destroy all",
              "alter gkick_n1 gain = 1", "alter gkick_n2 gain = 1",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata isf_kicked.txt {saved}", ".endc"]
    simulate("isf", "\n".join(lines), where, title="Ring impulse sensitivity")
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
    centres = sorted(time for times in schedule.values() for time in times)

    sensitivity = {}
    for node in ("n1", "n2"):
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
    return sensitivity, quiet, ring_period, origin


def on_grid(phases, values, grid, period):
    return np.interp(grid, np.concatenate((phases - period, phases, phases + period)), np.tile(values, 3))


# ==============================================================================
# Device noise at frozen bias points
# ==============================================================================
def mos_vector(path, model):
    return f"onoise.m.{path}.msky130_fd_pr__{model}"


def mux_devices(netlist_text):
    """The kit transistors of the mux's fb branch, read from the netlist, whose select and any
    guard devices change with the ring."""
    found = re.search(r"^\.subckt ring_mux_branch\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no ring_mux_branch subckt")
    devices = []
    for line in found.group(0).split("\n")[1:-1]:
        words = line.split()
        models = [word[len("sky130_fd_pr__"):] for word in words[1:] if re.fullmatch(r"sky130_fd_pr__[pn]fet\w*", word)]
        if words and words[0].lower().startswith("x") and models:
            devices.append((f"xfb.{words[0].lower()}", models[0]))
    if not devices:
        raise BenchError("the netlist's ring_mux_branch holds no kit transistor")
    return devices


def frozen_noise(where, band, vctl, quiet, period, origin):
    """.noise of the current into n1 and n2 with every ring node held at FROZEN points of
    one quiet period. Returns the points' times after the n2 crossing, the sign of the
    slope of n1 and n2 there, and the spectra (A^2/Hz) of each node at each point."""
    vdd = where["vdd"]
    start = origin[origin < quiet["time"][-1] - 1.2 * period][-1]
    grid = start + period * np.arange(FROZEN) / FROZEN
    levels = {name: np.interp(grid, quiet["time"], quiet[f"v({path})"]) for name, path in NODES.items()}
    slopes = {}
    for name in ("n1", "n2"):
        wave = quiet[f"v({NODES[name]})"]
        slopes[name] = np.sign(np.interp(grid + period / 200, quiet["time"], wave)
                               - np.interp(grid - period / 200, quiet["time"], wave))

    # the ring held at each point, the held current sensed by a noiseless CCVS
    probe, body = ring_free(vdd)
    if "vhold vctl 0 1.0" not in body:
        raise BenchError("the ring fixture no longer holds vctl by vhold")
    body = [line.replace("vhold vctl 0 1.0", "vhold vctl 0 1.0 ac 1") for line in body if not line.startswith(".ic")]
    lines = [*body, *[f"vfrozen_{name} {path} 0 {vdd / 2}" for name, path in NODES.items()],
             "hsense_n1 sense_n1 0 vfrozen_n1 1", "hsense_n2 sense_n2 0 vfrozen_n2 1"]

    devices = {
        "n1": [mos_vector(f"xring.xcore.xstage1.{name}", model)
               for name, model in mux_devices(Path(where["netlist"]).read_text())],
        "n2": [mos_vector(f"xring.xcore.xstage2.{name}", model) for name, model in STAGE_DEVICES],
    }
    bias = [mos_vector(f"xring.xcore.{name}", model) for name, model in BIAS_DEVICES]
    bias += [f"onoise_r.xring.xcore.{name}.r{part}" for name in BIAS_RESISTORS for part in ("body", "head")]
    lines += control_header(vdd, band, vctl)
    for point in range(FROZEN):
        lines += [f"alter vfrozen_{name} dc = {levels[name][point]:.6f}" for name in NODES]
        for node in ("n1", "n2"):
            vectors = ["onoise_spectrum", *bias, *[v for device in devices[node] for v in (device, device + ".1overf")]]
            lines += [f"noise v(sense_{node}) vhold {NOISE_SWEEP} 1", "setplot noise1",
                      f"wrdata frozen_{node}_{point}.txt {' '.join(vectors)}", "destroy all"]
    lines.append(".endc")
    simulate("frozen_noise", "\n".join(lines), where, title="Ring noise at frozen bias points")

    spectra = {}
    for node in ("n1", "n2"):
        points = []
        for point in range(FROZEN):
            data = table(where["dir"] / f"frozen_{node}_{point}.txt")
            power = {name: values ** 2 for name, values in data.items() if name != "frequency"}
            listed = sum(power[name] for name in [*bias, *devices[node]])
            points.append({
                "frequency": data["frequency"],
                "other": np.maximum(power["onoise_spectrum"] - listed, 0.0),
                "bias": [power[name] for name in bias],
                "devices": [(power[device], power[device + ".1overf"], "nfet" in device) for device in devices[node]],
            })
        spectra[node] = points
    return grid - start, slopes, spectra


def ring_sources(sensitivity, phases, slopes, spectra, period):
    """Period jitter of the ring and delay jitter of the reference path, as white variances
    (s^2) and slow spectra (s^2/Hz) on the .noise frequencies."""
    step = period / FROZEN
    h = {node: on_grid(*sensitivity[node], phases, period) for node in ("n1", "n2")}
    frequency = spectra["n2"][0]["frequency"]

    # thermal, incoherent along the cycle
    white = {}
    for node in ("n1", "n2"):
        total = 0.0
        for point, sample in enumerate(spectra[node]):
            level = white_level(frequency, sample["other"])
            for full, flicker, _ in sample["devices"]:
                level += white_level(frequency, np.maximum(full - flicker, 1e-60))
            total += 0.5 * h[node][point] ** 2 * level * step
        white[node] = total

    # slow noise, coherent along the cycle for each device
    def coherent(node, pick, sign):
        sums = np.zeros((len(pick(spectra[node][0])), frequency.size))
        for point, sample in enumerate(spectra[node]):
            for index, density in enumerate(pick(sample)):
                sums[index] += h[node][point] * sign(node, point, index) * np.sqrt(density) * step
        return sums

    # An NMOS noise current leaves the node and a PMOS one enters it. A bias line's noise
    # moves the starving current of whichever side is switching, so it follows the slope.
    def device_sign(node, point, index):
        return -1.0 if spectra[node][point]["devices"][index][2] else 1.0

    def slope_sign(node, point, index):
        return slopes[node][point]

    flicker = {node: coherent(node, lambda sample: [device[1] for device in sample["devices"]], device_sign)
               for node in ("n1", "n2")}
    bias = {node: coherent(node, lambda sample: sample["bias"], slope_sign) for node in ("n1", "n2")}

    # The refb replicas pass one rising and one falling edge, one stage period in all, and
    # the mux passes one edge, half of its period.
    bias_ring = PLAIN_STAGES * bias["n2"] + bias["n1"]
    bias_reference = bias["n2"] + 0.5 * bias["n1"]
    return {
        "frequency": frequency,
        "ring_white": PLAIN_STAGES * white["n2"] + white["n1"],
        "ring_slow": PLAIN_STAGES * np.sum(flicker["n2"] ** 2, axis=0) + np.sum(flicker["n1"] ** 2, axis=0),
        "reference_white": white["n2"] + 0.5 * white["n1"],
        "reference_slow": np.sum(flicker["n2"] ** 2, axis=0) + 0.5 * np.sum(flicker["n1"] ** 2, axis=0),
        "bias": np.sum(bias_ring ** 2, axis=0),
        "bias_share": float(np.sqrt(np.sum(bias_reference ** 2) / max(np.sum(bias_ring ** 2), 1e-300))),
    }


# ==============================================================================
# Pump noise
# ==============================================================================
def pump_noise(where, band, vctl):
    """Noise of the pump with its outputs held at vctl: the net output current, the current
    into vctl, vbuf (all as PSDs), the outputs' capacitance and the up and down currents."""
    vdd = where["vdd"]
    bits = band_bits(band) | trim_bits(0) | {"en": 1}
    lines = [
        f".include {ROOT}/benches/driver.spice",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, bits),
        "xbias en ibias vdd 0 bias",
        "xpump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd 0 charge_pump",
        "* pump outputs and detector switches on vbuf while off, about 80 fF",
        "xvbuf_load vbuf 0 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4",
        "* both switches on, as at lock",
        f"vctl_hold vctl 0 {vctl:.5f} ac 1",
        f"vsrc_hold isrc 0 {vctl:.5f}",
        f"vsnk_hold isnk 0 {vctl:.5f}",
        "hsense_pump sense_pump 0 poly(2) vsrc_hold vsnk_hold 0 1 1",
        "hsense_ctl sense_ctl 0 vctl_hold 1",
        ".options sparse",
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
        "op",
        "print i(vsrc_hold) i(vsnk_hold)",
    ]
    for name, output in (("pump", "v(sense_pump)"), ("control", "v(sense_ctl)"), ("buffer", "v(vbuf)")):
        lines += [f"noise {output} vctl_hold {NOISE_SWEEP}", "setplot noise1",
                  f"wrdata {name}_noise.txt onoise_spectrum", "destroy all"]

    # output capacitance, one output driven at a time
    for output in ("src", "snk"):
        lines += ["alter vctl_hold acmag = 0", "alter vsrc_hold acmag = 0", "alter vsnk_hold acmag = 0",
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
    }


# ==============================================================================
# Budget
# ==============================================================================
def random_jitter(where, band, vctl, alpha=None, plot=None, pump_on=PUMP_ON):
    """Estimate of the output's random jitter (s rms) over BAND at the operating band and
    vctl. Prints every source's part and draws the phase noise into PLOT when given."""
    alpha = ALPHA_DESIGN if alpha is None else alpha
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    sensitivity, quiet, period, origin = isf(where, band, vctl)
    phases, slopes, spectra = frozen_noise(where, band, vctl, quiet, period, origin)
    ring = ring_sources(sensitivity, phases, slopes, spectra, period)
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

    inputs = {
        "ring":      (loglog(frequency, 2 * ring["ring_white"] / f_out + ring["ring_slow"]), (1, 0, 0)),
        "bias":      (loglog(frequency, ring["bias"]), (1, ring["bias_share"], 0)),
        "reference": (loglog(frequency, 2 * ring["reference_white"] / f_out + ring["reference_slow"]), (0, 1, 0)),
        "pump":      (loglog(pump["frequency"], charge), (0, 0, alpha / (2 * RATIO * icp))),
        "buffer":    (loglog(pump["frequency"], buffer), (0, 0, alpha / (2 * RATIO * icp))),
    }

    offsets = np.geomspace(BAND[0], BAND[1], OFFSETS)
    noise, parts = {}, {}
    for name in SOURCES:
        psd, gains = inputs[name]
        noise[name] = phase_noise_dbc(output_psd(loop_responses(alpha, gains), psd, offsets, f_out), f_out)
        parts[name] = rms_jitter(offsets, noise[name], f_out)
    total = 10 * np.log10(sum(10 ** (noise[name] / 10) for name in SOURCES))
    rj = rms_jitter(offsets, total, f_out)

    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("noise_f_ring_mhz", f_out / 1e6)
    report("noise_alpha", alpha, 3)
    report("noise_icp_ua", icp * 1e6, 4)
    report("noise_pump_output_ff", pump["capacitance"] * 1e15, 4)
    report("noise_isf_peak_ps_per_fc", np.max(np.abs(sensitivity["n2"][1])) * 1e-3, 4)
    report("noise_period_jitter_fs", np.sqrt(ring["ring_white"]) * 1e15, 4)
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
    parser.add_argument("--alpha", type=float, default=None)
    parser.add_argument("--pump-on", type=float, default=PUMP_ON)
    parser.add_argument("--plot", default=None, help="PNG path, phase_noise.png in the run folder by default")
    arguments = parser.parse_args()
    where = corner()
    preset = preset_voltage(where)
    volts = curve_points(preset)
    [(code, seen, curve)] = characterise(where, ring_free, preset, [TARGET], volts)
    vctl = voltage_at(volts, curve, TARGET, preset)
    report("band", code)
    report("vctl_v", vctl, 4)
    random_jitter(where, code, vctl, arguments.alpha, arguments.plot or where["dir"] / "phase_noise.png",
                  arguments.pump_on)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
