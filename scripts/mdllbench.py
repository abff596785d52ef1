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
SETTLE       = 2e-9                # ring start from its bubble
PERIODS      = 2                   # fb periods counted in one run
F_SLOWEST    = 0.6                 # slowest band tried, as a share of the target
F_CURVE      = 0.4                 # slowest curve point, as a share of the target
CURVE_LOW    = 0.85                # lowest curve point; the others halfway and at the preset
THRESHOLD    = 33 / 32             # the band search's count in 32 reference cycles
TRIAL_MARGIN = 0.25                # periods past the last edge that a short run keeps
CURVE_SHORT  = 0.65                # slowest curve point of a short run, as a share of the target
CHECK_SLOW   = 0.9                 # slowest ring that a check run counts, as a share of the target
F_FASTEST    = 1.5                 # fastest ring, as a share of the target, for the time step


def ring_free(vdd):
    """The ring loaded by the input gates of its next stages, for fast characterisation.

    The detector, divider and pump are left out, because their size makes a run
    four times slower while only their input gates load the ring. Those gates
    are the load-balance cells that the ring uses. The clock buffer and the
    clock-tree load are real.
    """
    return "fb", [
        f".include {ROOT}/benches/driver.spice",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, band_bits(0)),
        "vlow_source low_source 0 0",
        "xref_driver low_source ref_in vdrive 0 bench_driver",
        "xsel_driver low_source sel vdrive 0 bench_driver",
        "xring vctl band0 band1 band2 ref_in sel refb fb out vdd 0 ring",
        "xbuffer out clk_out vdd 0 clock_buffer",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "* detector and divider inputs",
        "xfb_detector fb vdd 0 ring_gate wn=1 wp=1",
        "xfb_divider fb vdd 0 ring_gate wn=0.65 wp=1",
        "xrefb_detector refb vdd 0 ring_gate wn=1 wp=1",
        "* measurement fixture on vctl",
        "vhold vctl 0 1.0",
        "* one bubble in the ring, so it starts in its fundamental mode",
        f".ic v(out)=0 v(fb)=0 v(xring.xcore.n4)={vdd}",
    ]


def _run_lines(probe, vdd, f_slowest, label, decide=(), f_fastest=None, f_counted=None):
    """One free-running run at the present band and vctl. It echoes LABEL and the fb
    frequency (or -1), and DECIDE may use the vector f before the plot is destroyed.
    A run slower than F_SLOWEST gives too few rising edges, and a meas that finds none
    prints an error, so the edges are counted first and meas runs only when there are enough.
    With F_COUNTED the run ends once a ring at that frequency or faster has given its
    edges, and a slower one may read -1."""
    step = 1 / (50 * (f_fastest or 2 * f_slowest))
    stop = SETTLE + (PERIODS + 2) / f_slowest
    if f_counted:
        stop = min(stop, SETTLE + (PERIODS + 1 + TRIAL_MARGIN) / f_counted)
    half = vdd / 2
    return [
        f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
        f"let above = v({probe}) gt {half}",
        "let size = length(above)",
        f"let rising = above[1,size-1] * (1 - above[0,size-2]) * (time[0,size-2] gt {SETTLE:.3e})",
        "let rises = mean(rising) * length(rising)",
        "let first = -1",
        "let last = -1",
        f"if rises gt {PERIODS + 0.5}",
        f"  meas tran first when v({probe})={half} td={SETTLE:.3e} rise=1",
        f"  meas tran last when v({probe})={half} td={SETTLE:.3e} rise={PERIODS + 1}",
        "end",
        "let f = -1",
        "if last gt first",
        f"  let f = {PERIODS} / (last - first)",
        "end",
        f"echo {label} $&f",
        *decide,
        "destroy all",
    ]


def _band_lines(vdd):
    """alter lines that put the band code held in the shell variable trial on band0..band2."""
    lines = []
    for bit in range(3):
        lines += [
            f"let level = {vdd} * (floor($trial / {1 << bit}) - 2 * floor($trial / {2 << bit}))",
            f"alter vband{bit}_source dc = $&level",
        ]
    return lines


def search_lines(probe, vdd, preset, targets, curve_volts, short_runs=False):
    """Control lines of the band search at the preset for each target, then the chosen band's
    frequency at CURVE_VOLTS.

    The search is the logic's: bits from the top, a trial band kept while it runs
    at THRESHOLD times the target or faster. Band and vctl change by alter, which
    needs no new netlist.

    A kept trial band has already run at the preset, so it is run there again only
    for code 0, and a curve point at the preset takes that frequency. A run's
    stop time does not move its time steps, so the figures are the same.

    With SHORT_RUNS a trial band stops once a band at THRESHOLD times the target
    has given its edges, which is all the decision needs, and a curve point first
    runs only long enough for CURVE_SHORT times the target and is run again in full
    where that gave no frequency. A frequency that a short run reads is the full
    run's, and a slower trial band may read -1.
    """
    lines = []
    for index, target in enumerate(targets):
        slowest, fastest = F_SLOWEST * target, F_FASTEST * target
        lines += [f"alter vhold dc = {preset:.4f}", 'set code = "0"']
        for bit in (4, 2, 1):
            lines += [f"let sum = $code + {bit}", 'set trial = "$&sum"', *_band_lines(vdd)]
            lines += _run_lines(probe, vdd, slowest, f"band {index} $trial",
                                [f"if f ge {THRESHOLD * target:.6e}", '  set code = "$trial"', "end"], fastest,
                                THRESHOLD * target if short_runs else None)
        lines += ['set trial = "$code"', *_band_lines(vdd), "if $code eq 0",
                  *_run_lines(probe, vdd, slowest, f"band {index} $trial", (), fastest), "end"]
        lines += [f"echo chosen {index} $code"]
        for volts in curve_volts:
            if f"{volts:.4f}" == f"{preset:.4f}":
                continue
            label = f"curve {index} {volts:.4f}"
            lines += [f"alter vhold dc = {volts:.4f}"]
            if not short_runs:
                lines += _run_lines(probe, vdd, F_CURVE * target, label, (), fastest)
                continue
            found = ['set again = "1"', "if f gt 0", f"  echo {label} $&f", '  set again = "0"', "end"]
            lines += _run_lines(probe, vdd, F_CURVE * target, f"short {index} {volts:.4f}", found, fastest, CURVE_SHORT * target)
            lines += ["if $again eq 1", *_run_lines(probe, vdd, F_CURVE * target, label, (), fastest), "end"]
    return lines


def searched(log, targets, curve_volts, preset):
    """For each target, the chosen code, the frequencies seen at the preset by code, and the curve's frequencies."""
    return [_characterised(log, index, target, curve_volts, preset) for index, target in enumerate(targets)]


def characterise(where, circuit, preset, targets, curve_volts, short_runs=False):
    """The band search and curve of search_lines on CIRCUIT, in one batch run of ngspice."""
    probe, body = circuit(where["vdd"])
    lines = [*body, f".save v({probe})", ".control", "set noaskquit",
             *search_lines(probe, where["vdd"], preset, targets, curve_volts, short_runs), ".endc"]
    log = simulate(f"characterise_{circuit.__name__}", "\n".join(lines), where)
    return searched(log, targets, curve_volts, preset)


def check_lines(probe, vdd, code, vctl, target, label):
    """One run at band CODE and VCTL that echoes LABEL and the frequency, with a curve point's time
    step for TARGET. It ends once a ring at CHECK_SLOW times the target has given its edges."""
    return [f"alter vhold dc = {vctl:.5f}", f'set trial = "{code}"', *_band_lines(vdd),
            *_run_lines(probe, vdd, F_CURVE * target, label, (), F_FASTEST * target, CHECK_SLOW * target)]


def checked(log, label):
    """Frequency that a run of check_lines echoed under LABEL."""
    found = [line.split() for line in log.split("\n") if line.startswith(f"{label} ")]
    if len(found) != 1 or len(found[0]) != len(label.split()) + 1:
        raise BenchError(f"{len(found)} lines echoed '{label}' and a frequency, 1 expected")
    try:
        freq = float(found[0][-1])
    except ValueError:
        raise BenchError(f"'{' '.join(found[0])}' holds no frequency")
    if freq <= 0:
        raise BenchError(f"the run '{label}' gave no frequency")
    return freq


def curve_at(volts, freqs, vctl):
    """Frequency of the curve that voltage_at fits, at VCTL."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    return float(np.polyval(np.polyfit(volts, freqs, min(2, volts.size - 1)), vctl))


def _characterised(log, index, target, curve_volts, preset):
    seen, curve, chosen = {}, [], None
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0] == "band" and words[1] == str(index):
            seen[int(float(words[2]))] = float(words[3])
        elif len(words) == 3 and words[0] == "chosen" and words[1] == str(index):
            chosen = int(float(words[2]))
        elif len(words) == 4 and words[0] == "curve" and words[1] == str(index):
            curve.append(float(words[3]))
    at_preset = [position for position, volts in enumerate(curve_volts) if f"{volts:.4f}" == f"{preset:.4f}"]
    if chosen is not None and chosen in seen:
        for position in at_preset:
            curve.insert(position, seen[chosen])
    if chosen is None or len(curve) != len(curve_volts):
        raise BenchError(f"the characterisation for {target / 1e6:.0f} MHz did not finish; see its log")
    if seen.get(chosen, -1) < THRESHOLD * target:
        raise BenchError(f"no band counts 33 at the preset for {target / 1e6:.0f} MHz: "
                         f"band {chosen} runs at {seen.get(chosen, -1) / 1e6:.1f} MHz")
    if min(curve) <= 0:
        raise BenchError(f"band {chosen} gave no {target / 1e6:.0f} MHz curve point at one control voltage")
    return chosen, seen, np.array(curve)


def curve_points(preset):
    return [CURVE_LOW, 0.5 * (CURVE_LOW + preset), preset]


def voltage_at(volts, freqs, goal, preset):
    """Control voltage at which the fitted curve meets GOAL, between 0.5 V and the preset."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    fit = np.polyfit(volts, freqs - goal, min(2, volts.size - 1))
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and 0.5 <= root.real <= preset + 0.02]
    if not roots:
        raise BenchError(f"the band does not reach {goal / 1e6:.1f} MHz between 0.5 V and the preset")
    return float(min(roots, key=lambda root: abs(root - volts.mean())))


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
