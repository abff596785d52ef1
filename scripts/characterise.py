# ==============================================================================
# characterise.py  --  block figures for the real-number model
# ==============================================================================
import numpy as np

from mdllbench import ROOT, band_bits, clock_pwl, control_lines, pwl, ring_free, top, trim_bits
from spicerun import BenchError, simulate, table
import loopfit
import measure


BANDS       = 8
POINTS      = 5                      # control voltages from V_LOW to the preset
V_LOW       = 0.7
TEMPS       = (None, -40.0, 125.0)   # None is the corner's own temperature
SETTLE      = 1.5e-9                 # ring start from its bubble
PERIODS     = 2
STEPS       = 50                     # least time steps in one period
STOP_SPARE  = 0.6                    # periods after SETTLE beyond those counted
F_FIRST     = (350e6, 1.3e9)         # bounds of the first run
BAND_LOW    = 0.75                   # first point of a band, against the band before
DRIFT_LOW   = 0.9                    # drift run, against the band before's drift
STEP_BAND   = 0                      # band of the vctl step
STEP_VOLTS  = 0.02
STEP_AT     = 10e-9
STEP_EDGE   = 20e-12
STEP_LENGTH = 90e-9
TRIM_TEST   = 16
RATIO       = 8
AC_HZ       = 1e6


def control_points(preset):
    return V_LOW + (preset - V_LOW) * np.arange(POINTS) / (POINTS - 1)


# ------------------------------------------------------------------------------
# Ring tables and bias pole
# ------------------------------------------------------------------------------
def _ring_circuit(vdd):
    """ring_free with vctl split into a held level and a step source in series."""
    probe, lines = ring_free(vdd)
    lines = [line for line in lines if not line.startswith("vhold ")]
    lines += ["vhold vctl_hold 0 1.0", f"vstep vctl vctl_hold pwl(0 0 {STEP_AT:.4e} 0 {STEP_AT + STEP_EDGE:.4e} 0)"]
    return probe, lines


def _free_run(probe, half):
    """One run between the bounds in $f_min and $f_max. Crossings are counted before
    meas runs, because a meas that finds no edge is an error.

    The run stops once the last counted crossing can have come at $f_min. The time
    steps follow $f_max alone, so the stop time does not move them."""
    return [
        f"let step = 1 / ({STEPS} * $f_max)",
        f"let stop = {SETTLE} + {PERIODS + STOP_SPARE} / $f_min",
        "tran $&step $&stop 0 $&step",
        f"let above = v({probe}) gt {half}",
        "let size = length(above)",
        f"let edge = abs(above[1,size-1] - above[0,size-2]) * (time[0,size-2] gt {SETTLE})",
        "let crossings = mean(edge) * length(edge)",
        "let first = -1",
        "let last = -1",
        f"if crossings gt {2 * PERIODS + 0.5}",
        f"  meas tran first when v({probe})={half} td={SETTLE} cross=1",
        f"  meas tran last when v({probe})={half} td={SETTLE} cross={2 * PERIODS + 1}",
        "end",
    ]


def _grid_point(probe, half, label, bounds):
    """A run with the bounds given as expressions, rerun once if it came out of them."""
    low, high = bounds
    lines = [f"let low = {low}", f"let high = {high}", 'set f_min = "$&low"', 'set f_max = "$&high"']
    lines += _free_run(probe, half)
    lines += [
        "let again = 0",
        "if last gt first",
        f"  let f = {PERIODS} / (last - first)",
        "  if f gt $f_max",
        "    let faster = 1.1 * f",
        '    set f_max = "$&faster"',
        "    let again = 1",
        "  end",
        "else",
        "  let slower = 0.5 * $f_min",
        '  set f_min = "$&slower"',
        "  let again = 1",
        "end",
        "if again",
        "  destroy all",
        *["  " + line for line in _free_run(probe, half)],
        "end",
        f"echo {label} $&first $&last $&step",
        "let f = -1",
        "if last gt first",
        f"  let f = {PERIODS} / (last - first)",
        "end",
        'set f_now = "$&f"',
        "destroy all",
    ]
    return lines


def own_temperature(temp, tsel):
    """True where a drift temperature is the corner's own, which the grid's first run already gives."""
    return TEMPS[tsel] is not None and abs(TEMPS[tsel] - temp) < 1e-6


def ring_deck(vdd, temp, preset):
    """Every band at every control point at the three temperatures, then the vctl step.

    A drift temperature that is the corner's own is not run again. The upper bound
    of a run sets its time step. A drift run's lower bound comes from the drift of
    the band before at the same temperature and point, so that the run stops soon
    after its last crossing.
    """
    probe, body = _ring_circuit(vdd)
    half = vdd / 2
    volts = control_points(preset)
    lines = [*body, f".save v({probe})", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12", f'set f_band = "{F_FIRST[1]}"']
    for band in range(BANDS):
        lines += [f"alter vband{bit}_source dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
        for point, level in enumerate(volts):
            lines.append(f"alter vhold dc = {level:.5f}")
            for tsel, celsius in enumerate(TEMPS):
                if own_temperature(temp, tsel):
                    continue
                lines.append(f"option temp = {temp if celsius is None else celsius}")
                if tsel == 0 and point == 0:
                    bounds = (F_FIRST[0], F_FIRST[1]) if band == 0 else (f"{BAND_LOW} * $f_band", "1.02 * $f_band")
                elif tsel == 0:
                    bounds = ("$f_point", "1.3 * $f_point")
                elif band == 0:
                    bounds = ("0.85 * $f_corner", "1.2 * $f_corner")
                else:
                    bounds = (f"{DRIFT_LOW} * $drift_{tsel}_{point} * $f_corner", "1.2 * $f_corner")
                lines += _grid_point(probe, half, f"grid {tsel} {band} {point}", bounds)
                if tsel == 0:
                    lines += ['set f_corner = "$f_now"', 'set f_point = "$f_now"']
                    if point == 0:
                        lines.append('set f_band = "$f_now"')
                else:
                    lines += ["let drift = $f_now / $f_corner", f'set drift_{tsel}_{point} = "$&drift"']

    # small vctl step, for the pole between vctl and the starving current
    lines += [f"option temp = {temp}",
              *[f"alter vband{bit}_source dc = {((STEP_BAND >> bit) & 1) * vdd}" for bit in range(3)],
              f"alter vhold dc = {volts[POINTS // 2]:.5f}",
              f"alter @vstep[pwl] = [ 0 0 {STEP_AT:.4e} 0 {STEP_AT + STEP_EDGE:.4e} {STEP_VOLTS} ]",
              f"tran {1 / (STEPS * F_FIRST[1]):.3e} {STEP_AT + STEP_LENGTH:.4e} 0 {1 / (STEPS * F_FIRST[1]):.3e}",
              f"wrdata ring_step.txt v({probe})",
              ".endc"]
    return "\n".join(lines), volts


def grid_values(log, temp):
    """Frequencies in Hz by (temperature index, band, point) from the grid lines of the log."""
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) != 7 or words[0] != "grid":
            continue
        try:
            tsel, band, point = (int(word) for word in words[1:4])
            first, last, step = (float(word) for word in words[4:7])
        except ValueError:
            raise BenchError(f"grid line '{line.strip()}' does not hold six numbers")
        if not (0 <= tsel < len(TEMPS) and 0 <= band < BANDS and 0 <= point < POINTS):
            raise BenchError(f"grid line '{line.strip()}' names a point outside the table")
        celsius = temp if TEMPS[tsel] is None else TEMPS[tsel]
        if not last > first > SETTLE:
            raise BenchError(f"band {band}, point {point} at {celsius:g} C gave no {PERIODS} clean periods")
        period = (last - first) / PERIODS
        if period / step < STEPS * (1 - 1e-6):
            raise BenchError(f"band {band}, point {point} at {celsius:g} C ran {period / step:.1f} steps a period")
        if (tsel, band, point) in found:
            raise BenchError(f"band {band}, point {point} at {celsius:g} C was printed twice")
        found[tsel, band, point] = 1 / period
    return found


def ring_grid(log, temp):
    """Frequencies in Hz as (temperatures, bands, points) from the grid lines of the log.
    A drift temperature equal to the corner's takes the corner's own table."""
    freq = np.full((len(TEMPS), BANDS, POINTS), np.nan)
    found = grid_values(log, temp)
    for key, value in found.items():
        freq[key] = value
    seen = len(found)
    own = [tsel for tsel in range(len(TEMPS)) if own_temperature(temp, tsel)]
    expected = freq[0].size * (len(TEMPS) - len(own))
    if seen != expected or not np.all(np.isfinite(np.delete(freq, own, axis=0))):
        raise BenchError(f"{seen} grid points printed, {expected} expected")
    for tsel in own:
        freq[tsel] = freq[0]
    return freq


def ring_tables(where, preset):
    """Ring frequency tables at the three temperatures, the control points and the bias pole."""
    text, volts = ring_deck(where["vdd"], where["temp"], preset)
    log = simulate("model_ring", text, where, title="ring tables and vctl step")
    freq = ring_grid(log, where["temp"])
    wave = table(where["dir"] / "ring_step.txt")
    rises = measure.crossings(wave["time"], wave[wave_name(wave)], where["vdd"] / 2)
    tau = loopfit.pole_fit(rises[rises > SETTLE], STEP_AT)
    return freq, volts, tau


def wave_name(wave):
    names = [name for name in wave if name != "time"]
    if len(names) != 1:
        raise BenchError(f"one waveform expected, {len(names)} found")
    return names[0]


# ------------------------------------------------------------------------------
# Ring at the band search's choice
# ------------------------------------------------------------------------------
def ring_points_deck(vdd, volts, runs):
    """Ring runs at the corner's temperature for (band, point, seed) in order.

    A run takes the bounds of the run before it, from 0.7 of its frequency to
    just above it, so runs go from fast to slow. seed starts a new chain at a
    known frequency, and the first run of all spans F_FIRST.
    """
    probe, body = ring_free(vdd)
    half = vdd / 2
    lines = [*body, f".save v({probe})", ".control", "set noaskquit", "option numdgt=12"]
    for index, (band, point, seed) in enumerate(runs):
        lines += [f"alter vband{bit}_source dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
        lines.append(f"alter vhold dc = {volts[point]:.5f}")
        if seed is not None:
            lines.append(f'set f_last = "{seed:.6e}"')
        bounds = F_FIRST if index == 0 and seed is None else ("0.7 * $f_last", "1.02 * $f_last")
        lines += _grid_point(probe, half, f"grid 0 {band} {point}", bounds)
        lines.append('set f_last = "$f_now"')
    lines.append(".endc")
    return "\n".join(lines)


def ring_choice(where, preset, targets, margin):
    """Band and vctl that the band search and the loop reach for every target output frequency, and the
    ring's frequencies as (bands, points): every band at the preset, and the chosen bands at every point."""
    volts = control_points(preset)
    top = POINTS - 1
    freq = np.full((BANDS, POINTS), np.nan)
    for name, runs in (("ring_preset", [(band, top, None) for band in range(BANDS)]), ("ring_curves", None)):
        if runs is None:
            bands = sorted({loopfit.search_band(freq[:, top], target, margin) for target in targets})
            runs = [(band, point, freq[band, top] if point == top - 1 else None)
                    for band in bands for point in range(top - 1, -1, -1)]
        log = simulate(name, ring_points_deck(where["vdd"], volts, runs), where, title="ring at the search's bands")
        found = grid_values(log, where["temp"])
        if sorted(found) != sorted((0, band, point) for band, point, _ in runs):
            raise BenchError(f"{name} printed {len(found)} of its {len(runs)} ring frequencies; see {name}.log")
        for (_, band, point), value in found.items():
            freq[band, point] = value
    chosen = {}
    for target in targets:
        band = loopfit.search_band(freq[:, top], target, margin)
        chosen[target] = band, loopfit.lock_vctl(freq[band], volts, target)
    return chosen, freq, volts


# ------------------------------------------------------------------------------
# Pump currents and trim
# ------------------------------------------------------------------------------
def pump_deck(vdd, volts, trim_band, trim_volts):
    """The pump with its bias, both outputs held at vctl through current probes."""
    bits = band_bits(0) | trim_bits(0) | {"en": 1}
    lines = [
        f".include {ROOT}/benches/driver.spice",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, bits),
        "xpump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd 0 charge_pump",
        "xbias en ibias vdd 0 bias",
        "* probes, both with the pump's own current positive",
        "vsource_probe isrc vctl 0",
        "vsink_probe vctl isnk 0",
        "* measurement fixture on vctl",
        f"vhold vctl 0 {volts[0]:.5f}",
        ".control",
        "set noaskquit",
    ]
    for band in range(BANDS):
        lines += [f"alter vband{bit}_source dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
        for point, level in enumerate(volts):
            lines += [f"alter vhold dc = {level:.5f}", "op",
                      f"echo pump {band} {point} $&i(vsource_probe) $&i(vsink_probe)", "destroy all"]

    # trim current, from the change of the vctl probe with the code
    lines += [f"alter vband{bit}_source dc = {((trim_band >> bit) & 1) * vdd}" for bit in range(3)]
    lines += [f"alter vhold dc = {trim_volts:.5f}", "op", "echo trim 0 $&i(vhold)", "destroy all"]
    lines += [f"alter v{bit}_source dc = {value * vdd}" for bit, value in trim_bits(TRIM_TEST).items() if value]
    lines += ["op", f"echo trim {TRIM_TEST} $&i(vhold)", "destroy all", ".endc"]
    return "\n".join(lines)


def pump_tables(where, volts, trim_band, trim_volts):
    """Source and sink currents as (bands, points) in A, and the trim current per code."""
    log = simulate("model_pump", pump_deck(where["vdd"], volts, trim_band, trim_volts), where,
                   title="pump currents and trim")
    source = np.full((BANDS, POINTS), np.nan)
    sink = np.full((BANDS, POINTS), np.nan)
    trim = {}
    for line in log.split("\n"):
        words = line.split()
        try:
            if len(words) == 5 and words[0] == "pump":
                band, point = int(words[1]), int(words[2])
                source[band, point], sink[band, point] = float(words[3]), float(words[4])
            elif len(words) == 3 and words[0] == "trim":
                trim[int(words[1])] = float(words[2])
        except (ValueError, IndexError):
            raise BenchError(f"pump line '{line.strip()}' does not hold numbers where expected")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(sink))) or set(trim) != {0, TRIM_TEST}:
        raise BenchError("the pump deck did not print every current; see model_pump.log")
    if np.any(source <= 0) or np.any(sink <= 0):
        raise BenchError("a pump current is not positive, so a probe is reversed or the pump is off")
    return source, sink, (trim[TRIM_TEST] - trim[0]) / TRIM_TEST


# ------------------------------------------------------------------------------
# Loop capacitance
# ------------------------------------------------------------------------------
CAPACITANCE_POINTS = (0, POINTS // 2, POINTS - 1)


def loop_capacitance(where, volts, points=CAPACITANCE_POINTS):
    """Capacitance on vctl of the whole MDLL, idle and with the preset off, at the given points of the
    window, by default its ends and middle. It moves by 0.1 to 0.15% over the window, and every point
    costs an operating point of the whole MDLL."""
    vdd = where["vdd"]
    bits = band_bits(0) | trim_bits(0) | {"en": 1, "inject_en": 0, "pump_en": 0, "preset": 0}
    lines = [
        top(vdd, control_lines(vdd, bits) + ["vref_source ref_source 0 0"]),
        "* measurement fixture on vctl",
        f"vhold vctl 0 dc {volts[0]:.5f} ac 1",
        ".control",
        "set noaskquit",
    ]
    for point in points:
        lines += [f"alter vhold dc = {volts[point]:.5f}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let farad = abs(imag(i(vhold))) / (2 * pi * {AC_HZ:g})",
                  f"echo capacitance {point} $&farad", "destroy all"]
    lines.append(".endc")
    log = simulate("model_capacitance", "\n".join(lines), where, title="loop capacitance")
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "capacitance":
            found[int(words[1])] = float(words[2])
    if sorted(found) != sorted(points) or not all(0 < value < 1e-9 for value in found.values()):
        raise BenchError(f"the capacitance deck printed {found}; see model_capacitance.log")
    return np.array([found[point] for point in points])


# ------------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------------
BIAS_ENABLE = 5e-9
BIAS_STOP   = 1e-6
BIAS_BAND   = 0.01                   # share of the final ibias
BUFFER_BAND = 0.01                   # V, vbuf against vctl


def bias_startup(where, vctl):
    """Time from enable until ibias and the pump's buffer have settled."""
    vdd = where["vdd"]
    bits = band_bits(0) | trim_bits(0)
    lines = [
        f".include {ROOT}/benches/driver.spice",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, bits),
        f"ven_source en_source 0 pwl({pwl([(BIAS_ENABLE, 1)], vdd)})",
        "xen_driver en_source en vdrive 0 bench_driver",
        "xbias en ibias vdd 0 bias",
        "xpump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd 0 charge_pump",
        "* idle pump outputs go to vbuf, as the detector's switches put them",
        "vsource_probe isrc vbuf 0",
        "vsink_probe vbuf isnk 0",
        f"vhold vctl 0 {vctl:.5f}",
        ".save v(en) v(ibias) v(vbuf)",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 0.5n {BIAS_STOP:.3e} 0 2n",
        "wrdata model_bias.txt v(en) v(ibias) v(vbuf)",
        ".endc",
    ]
    simulate("model_bias", "\n".join(lines), where, title="bias start-up")
    wave = table(where["dir"] / "model_bias.txt")
    enabled = measure.crossings(wave["time"], wave["v(en)"], vdd / 2)
    if enabled.size != 1:
        raise BenchError(f"en rose {enabled.size} times in the bias run")
    return loopfit.settling_time(wave["time"], [wave["v(ibias)"], wave["v(vbuf)"]],
                                 [BIAS_BAND * wave["v(ibias)"][-1], BUFFER_BAND], enabled[0], [None, vctl])


# ------------------------------------------------------------------------------
# Detector timing
# ------------------------------------------------------------------------------
TIMING_SKEWS = (60, -60, 100, 130, 160, 190, 220, 260, 320, 400, 500, 550, 600, 650, 700, 800, 900, 1000)   # ps, fb - refb
TIMING_SPACING = 6e-9
TIMING_MAX_STEP = "100p"             # the edges set their own, shorter steps


def detector_timing(where, vctl, code):
    """D, t_rst, blind zone and the wide flag's window from edges placed at known skews."""
    vdd = where["vdd"]
    period = TIMING_SPACING
    starts = 3e-9 + period * np.arange(len(TIMING_SKEWS))
    refb_rise = starts + 2e-9
    fb_rise = refb_rise + np.array(TIMING_SKEWS) * 1e-12
    bits = band_bits(code) | trim_bits(0) | {"en": 1, "pump_en": 1, "inject_en": 1, "sel": 1}
    stop = starts[-1] + period
    lines = [
        f".include {ROOT}/benches/driver.spice",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, bits),
        f"vrefb_source refb_source 0 pwl({clock_pwl(refb_rise, refb_rise + period / 2, vdd)})",
        "xrefb_driver refb_source refb vdrive 0 bench_driver",
        f"vfb_source fb_source 0 pwl({clock_pwl(fb_rise, fb_rise + period / 2, vdd)})",
        "xfb_driver fb_source fb vdrive 0 bench_driver",
        "xdetector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd 0 detector",
        
        "xpump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd 0 charge_pump",
        "xbias en ibias vdd 0 bias",
        f"vhold vctl 0 {vctl:.5f}",
        "* The reset loop has a balanced operating point, with both outputs high and rstn",
        "* halfway, which the extracted cell leaves only near the first comparison.",
        f".ic v(xdetector.up)=0 v(xdetector.dn)=0 v(xdetector.rstn)={vdd}",
        ".save v(refb) v(fb) v(wide) v(xdetector.up) v(xdetector.upd) v(xdetector.dn) v(xdetector.dnd)"
        " v(xdetector.rstn) v(xdetector.a) v(xdetector.b)",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 2p {stop:.4e} 0 {TIMING_MAX_STEP}",
        "wrdata model_detector.txt v(refb) v(fb) v(wide) v(xdetector.up) v(xdetector.upd) v(xdetector.dn)"
        " v(xdetector.dnd) v(xdetector.rstn) v(xdetector.a) v(xdetector.b)",
        ".endc",
    ]
    simulate("model_detector", "\n".join(lines), where, title="detector timing")
    wave = table(where["dir"] / "model_detector.txt")
    return loopfit.detector_figures(wave, starts, period, np.array(TIMING_SKEWS) * 1e-12, vdd / 2)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def _case(name, arguments, rows, unit):
    """A function written out as a case over its packed arguments."""
    declared = ", ".join(f"input integer {argument}" for argument in arguments)
    weights = [100 ** (len(arguments) - 1 - index) for index in range(len(arguments))]
    packed = " + ".join(argument if weight == 1 else f"{argument} * {weight}" for argument, weight in zip(arguments, weights))
    lines = [f"    function automatic real {name}({declared});", f"        case ({packed})"]
    for key, value in rows:
        lines.append(f"            {key:<6d}: {name} = {value:.6e};")
    lines += [f"            default: {name} = 0.0;", "        endcase", "    endfunction", ""]
    return [f"    // {unit}"] + lines


def params_text(corner_name, values):
    """model_params.svh for one corner. values holds the scalars by name and the tables
    volts (points), ring (temperatures, bands, points), source and sink (bands, points),
    and injection, two fixture tables (the lower output frequency first, or the same
    table twice), each as loopfit.injection_tables gives it with its output frequency,
    skip threshold and skip shift added."""
    fixture = values["injection"]
    if len(fixture) != 2:
        raise loopfit.FitError(f"two fixture tables expected, {len(fixture)} given")
    for table in fixture:
        if table["skew"].size != table["shift"].size or table["net_skew"].size != table["net"].size:
            raise loopfit.FitError("a fixture table's columns differ in length")
        if not (table["frequency"] > 0 and table["skip"] >= 0):
            raise loopfit.FitError("a fixture table needs a positive frequency and a skip threshold of zero or more")
    if fixture[0]["frequency"] > fixture[1]["frequency"]:
        raise loopfit.FitError("the fixture tables must come in rising frequency")
    scalars = [
        ("VDD", "real", "corner supply, V"),
        ("TEMP_C", "real", "corner temperature, C"),
        ("VPRESET", "real", "simulated preset of the loop filter, V"),
        ("NV", "integer", "control-voltage points of every table"),
        ("TAU_BIAS", "real", "pole from vctl to the starving current, s"),
        ("BETA_320", "real", "share of a refb shift at the mux output, lower table"),
        ("BETA_640", "real", "same, upper table"),
        ("C_LOOP", "real", "capacitance on vctl, F"),
        ("TRIM_A", "real", "current into vctl per trim code, A"),
        ("D_S", "real", "detector delay cell D, s"),
        ("T_RST_S", "real", "detector reset delay, s"),
        ("T_BZ_S", "real", "blind zone, s"),
        ("ARB_OFFSET_S", "real", "arbiter balance point, fb - refb, s"),
        ("W_S", "real", "lock window of the wide flag, s"),
        ("T_BIAS_S", "real", "bias start-up time, s"),
    ]
    lines = [
        "// ==============================================================================",
        "// model_params.svh  --  block figures for the real-number model",
        "// ==============================================================================",
        f"// Written by the model bench's characterisation at {corner_name}. Do not edit.",
        "",
        "// ------------------------------------------------------------------------------",
        "// Scalars",
        "// ------------------------------------------------------------------------------",
    ]
    for name, kind, about in scalars:
        value = values[name]
        text = f"{value:d}" if kind == "integer" else f"{value:.6e}"
        lines.append(f"    localparam {kind:<7} {name:<14} = {text:>13};  // {about}")

    # per fixture table
    columns = [
        ("TABLE_HZ", "real", "frequency", "output frequency of the fixture table, Hz"),
        ("LOCK_S", "real", "lock", "detector lock point at trim 0, fb - refb where the net charge crosses zero, s"),
        ("SKIP_S", "real", "skip", "skew beyond which the window skips, s; 0 where none was seen"),
        ("SKIP_SHIFT_S", "real", "skip_shift", "skipped edge against the ring's own edge, s"),
    ]
    for name, kind, key, about in columns:
        for fsel, table in enumerate(fixture):
            lines.append(f"    localparam {kind:<7} {f'{name}_{fsel}':<14} = {table[key]:>13.6e};  // {about}")
    for fsel, table in enumerate(fixture):
        lines.append(f"    localparam integer {f'NI_{fsel}':<14} = {table['skew'].size:>13d};  // injected skews")
    for fsel, table in enumerate(fixture):
        lines.append(f"    localparam integer {f'NP_{fsel}':<14} = {table['net'].size:>13d};  // pump skews")

    volts, ring = values["volts"], values["ring"]
    source, sink = values["source"], values["sink"]
    temps, bands, points = ring.shape
    lines += ["", "// ------------------------------------------------------------------------------",
              "// Tables", "// ------------------------------------------------------------------------------"]
    lines += _case("vpoint", ["point"], [(point, volts[point]) for point in range(points)], "control voltage, V")
    lines += _case("ring_hz", ["tsel", "band", "point"],
                   [(tsel * 10000 + band * 100 + point, ring[tsel, band, point])
                    for tsel in range(temps) for band in range(bands) for point in range(points)],
                   "ring frequency, Hz; tsel 0 is the corner temperature, 1 is -40 C, 2 is 125 C")
    lines += _case("isrc_a", ["band", "point"],
                   [(band * 100 + point, source[band, point]) for band in range(bands) for point in range(points)],
                   "pump up current, A")
    lines += _case("isnk_a", ["band", "point"],
                   [(band * 100 + point, sink[band, point]) for band in range(bands) for point in range(points)],
                   "pump down current, A")
    lines += _case("inject_skew_s", ["fsel", "point"],
                   [(fsel * 100 + point, value) for fsel in range(2) for point, value in enumerate(fixture[fsel]["skew"])],
                   "injected fixture skew fb - refb, s; fsel 0 is the lower table")
    lines += _case("inject_shift_s", ["fsel", "point"],
                   [(fsel * 100 + point, value) for fsel in range(2) for point, value in enumerate(fixture[fsel]["shift"])],
                   "injected edge against the ring's own edge, s")
    lines += _case("pump_skew_s", ["fsel", "point"],
                   [(fsel * 100 + point, value) for fsel in range(2) for point, value in enumerate(fixture[fsel]["net_skew"])],
                   "error from the detector's lock point, s")
    lines += _case("pump_net_s", ["fsel", "point"],
                   [(fsel * 100 + point, value) for fsel in range(2) for point, value in enumerate(fixture[fsel]["net"])],
                   "net pump time, charge over the pump current, s")
    return "\n".join(lines) + "\n"
