# ==============================================================================
# ring.py  --  band tuning grid of the ring with its real loads
# ==============================================================================
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tuning                                                   # noqa: E402
from spicerun import ROOT, BenchError, corner, fail, report, simulate  # noqa: E402

BANDS       = 8
POINTS      = 9
V_LOW       = 0.7
V_HIGH      = 1.25
SETTLE      = 2e-9                   # start-up before the first counted edge
PERIODS     = 1
SPARE       = 0.35                   # periods run beyond the counted one
STEPS       = 50                     # least time steps in one period
F_FIRST     = (400e6, 1.2e9)         # bounds for band 0 at the bottom of the window
F_RISE      = 1.25                   # largest rise from the first grid point to the second
F_MARGIN    = 1.05                   # on the rise extrapolated from the last two points
F_NEXT_BAND = 0.8                    # lowest ratio from one band to the next
F_RETRY     = 0.5                    # lower bound of a rerun that counted too few edges
DRIFT_TEMPS = (-40, 27, 125)         # the corner's own comes from the grid
DRIFT_AT    = (0, POINTS // 2, POINTS - 1)
DRIFT_RUNS  = PERIODS                # periods counted in one drift run
DRIFT_SLOW  = 0.8                    # band 0 drift run bounds around the grid's frequency
DRIFT_FAST  = 1.25
DRIFT_NEAR  = 1.1                    # later bands, around the band before's drift ratio
SEARCH_STEP = 1 / 64                 # one count of the band search


# ------------------------------------------------------------------------------
# Detector stand-in
# ------------------------------------------------------------------------------
# With inject_en and sel low the detector holds still, and only its two input gates load
# refb and fb. They stand in for the whole detector, whose other 190 devices took 44% of
# the run time.
DETECTOR_INPUTS = [
    "* detector input gates",
    "xdetector_refb refb vdd refb_gated vdd 0 detector_nand2 wn=1 wp=1",
    "xdetector_fb fb sel fb_gated vdd 0 detector_nand2 wn=1 wp=1",
]
DETECTOR_NETS = {"refb": "refb", "fb": "fb", "sel": "sel", "vdd": "vdd", "vss": "0"}
DETECTOR_INPUT_NETS = ("refb", "fb")
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_")
CAP_VALUE = re.compile(r"[0-9.]+(e[+-]?[0-9]+)?[a-z]*")


# ------------------------------------------------------------------------------
# Divider stand-in
# ------------------------------------------------------------------------------
# With inject_en low the divider counts fb and holds sel low, so the ring sees only its load
# on fb and a steady sel. Its input inverter with every gate on fbn behind it and its sel
# stage stand in for the whole divider, whose 195 devices took over half of the run time.
# Each pass gate on fbn has its channel tied to the level that its data input holds in the
# idle divider, and the sel stage keeps its own devices with their gates at those levels.
DIVIDER_INPUTS = [
    "* divider input, the gates on fbn and the sel stage",
    "xdivider_fb fb divider_fbn vdd 0 divider_inv wn=0.65 wp=1",
    "xdivider_fr divider_fbn divider_fbr vdd 0 divider_inv",
    "xdivider_c0_ck1 divider_fbn divider_c0_ckb vdd 0 divider_inv",
    "xdivider_sk1 divider_fbn divider_sckb vdd 0 divider_inv wn=0.65 wp=1.3",
    "xdivider_hp1 0 0 divider_fbn divider_fbr vdd 0 divider_pass",
    "xdivider_hp2 0 0 divider_fbr divider_fbn vdd 0 divider_pass",
    "xdivider_spm1 vdd vdd divider_sckb divider_fbn vdd 0 divider_pass",
    "xdivider_spm2 0 0 divider_fbn divider_sckb vdd 0 divider_pass",
    "xdivider_sps1 vdd vdd divider_fbn divider_sckb vdd 0 divider_pass",
    "xdivider_sps2 vdd vdd divider_sckb divider_fbn vdd 0 divider_pass",
    "xdivider_ss3 sel divider_ss3 vdd 0 divider_inv wn=0.42 wp=0.42",
    "xdivider_msp1 divider_sp1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "xdivider_msp2 sel vdd divider_sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "xdivider_msn1 sel vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
    "xdivider_msn2 sel vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
    "xdivider_msn3 sel 0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
    "cdivider_sel sel 0 5f",
]

# divider lines that the stand-in copies, as cells/divider.spice holds them
DIVIDER_SOURCE = {
    "divider": [
        "xfb fb fbn vdd vss divider_inv wn=0.65 wp=1",
        "xfr fbn fbr vdd vss divider_inv",
        "xhp1 pending held fbn fbr vdd vss divider_pass",
        "xhp2 heldf held fbr fbn vdd vss divider_pass",
        "xc0 qb0 fbn clear clearn q0 qb0 vdd vss divider_dff",
        "xsk1 fbn sckb vdd vss divider_inv wn=0.65 wp=1.3",
        "xspm1 dsel sm1 sckb fbn vdd vss divider_pass",
        "xspm2 sm3 sm1 fbn sckb vdd vss divider_pass",
        "xsps1 sm2 ss1 fbn sckb vdd vss divider_pass",
        "xss3 sel ss3 vdd vss divider_inv wn=0.42 wp=0.42",
        "xsps2 ss3 ss1 sckb fbn vdd vss divider_pass",
        "xmsp1 sp1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xmsp2 sel ss1 sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xmsn1 sel ss1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
        "xmsn2 sel enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
        "xmsn3 sel both vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "csel sel vss 5f",
    ],
    "divider_dff": ["xck1 clk ckb vdd vss divider_inv"],
}


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def _subckt(text, name):
    """Ports and element lines (as word lists) of subckt NAME, continuations joined, lower case."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[$;].*", "", raw).strip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise BenchError(f"the netlist holds no {name} subckt")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise BenchError(f"the {name} subckt has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, [line.split() for line in lines[start + 1:end]]


def _instance(words):
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise BenchError(f"instance line '{' '.join(words)}' names no nodes and cell")
    return words[0], names[:-1], names[-1], [word for word in words[1:] if "=" in word]


def _extracted_inputs(ports, body):
    """Stand-in from a flat extracted detector. The transistors gated by refb or fb are taken,
    then every transistor with a drain or source on an inner net of theirs (the series partner
    and the other input), and every capacitor with an end on refb, fb or those inner nets. Nets
    of the bench keep their names, inner nets are prefixed with detector_, and a capacitor's end
    anywhere else is tied to 0."""
    missing = [port for port in DETECTOR_NETS if port not in ports]
    if missing:
        raise BenchError(f"the extracted detector has no port {', '.join(missing)}")
    devices = [_instance(words) for words in body if words[0].startswith("x")]
    capacitors = []
    for words in body:
        if words[0].startswith("c"):
            if len(words) != 4 or not CAP_VALUE.fullmatch(words[3]):
                raise BenchError(f"capacitor line '{' '.join(words)}' is not 'name net net value'")
            capacitors.append(words)
    for name, nodes, cell, _ in devices:
        if KIT_MOS.match(cell) and len(nodes) != 4:
            raise BenchError(f"transistor {name} has {len(nodes)} nodes, 4 expected")

    # transistors on the inputs, then their partners
    mos = [device for device in devices if KIT_MOS.match(device[2])]
    gated = [device for device in mos if device[1][1] in DETECTOR_INPUT_NETS]
    for net in DETECTOR_INPUT_NETS:
        if not any(nodes[1] == net for _, nodes, _, _ in gated):
            raise BenchError(f"the extracted detector has no transistor gated by {net}")
    inner = {net for _, nodes, _, _ in gated for net in (nodes[0], nodes[2])} - set(DETECTOR_NETS)
    chosen = [device for device in mos if device in gated or {device[1][0], device[1][2]} & inner]
    reach = set(DETECTOR_INPUT_NETS) | inner
    loads = [words for words in capacitors if {words[1], words[2]} & reach]

    # elements that the rule cannot cut
    for words in body:
        if words[0].startswith("c") or (words[0].startswith("x") and KIT_MOS.match(_instance(words)[2])):
            continue
        if set(words[1:]) & reach:
            raise BenchError(f"element '{' '.join(words)}' touches the detector's inputs and is no transistor or capacitor")

    # renamed nets
    names = dict(DETECTOR_NETS)
    for _, nodes, _, _ in chosen:
        for net in (nodes[0], nodes[2]):
            names.setdefault(net, f"detector_{net}")
    lines = []
    for name, nodes, cell, parameters in sorted(chosen, key=lambda device: _natural(device[0])):
        floating = [net for net in nodes if net not in names]
        if floating:
            raise BenchError(f"transistor {name} has {', '.join(floating)}, which the stand-in leaves floating")
        lines.append(" ".join([f"xdetector_{name}", *(names[net] for net in nodes), cell, *parameters]))
    for name, first, second, value in sorted(loads, key=lambda words: _natural(words[0])):
        lines.append(f"cdetector_{name} {names.get(first, '0')} {names.get(second, '0')} {value}")
    return ["* detector input gates and their wire loads, from the extracted detector", *lines]


def detector_inputs(netlist):
    """Lines that stand in for the detector, from the netlist file that signoff supplies."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    ports, body = _subckt(text, "detector")
    cells = {_instance(words)[2] for words in body if words[0].startswith("x")}

    # schematic
    if "detector_nand2" in cells:
        gates = [_instance(words)[1] for words in body
                 if words[0].startswith("x") and _instance(words)[2] == "detector_nand2"]
        for net in DETECTOR_INPUT_NETS:
            if not any(net in nodes for nodes in gates):
                raise BenchError(f"no detector_nand2 of the detector takes {net}")
        return list(DETECTOR_INPUTS)

    # extracted
    if cells and all(cell.startswith("sky130_fd_pr__") for cell in cells):
        return _extracted_inputs(ports, body)
    raise BenchError("the detector subckt is neither built from detector_nand2 gates nor flat on kit devices")


def divider_inputs(netlist):
    """Lines that stand in for the divider, once the netlist that signoff supplies is found to
    hold the divider that they copy. Every element on fbn or sel must be one of the copied lines."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    for name, expected in DIVIDER_SOURCE.items():
        _, body = _subckt(text, name)
        held = {" ".join(words) for words in body}
        for line in expected:
            if line.lower() not in held:
                raise BenchError(f"the {name} subckt no longer holds '{line}', which the ring bench's stand-in copies")
        if name == "divider":
            copied = {line.lower() for line in expected}
            for words in body:
                if {"fbn", "sel"} & set(words[1:]) and " ".join(words) not in copied:
                    raise BenchError(f"divider element '{' '.join(words)}' is on fbn or sel and not in the ring bench's stand-in")
    return list(DIVIDER_INPUTS)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def transient(half, periods=PERIODS):
    """One run between the bounds held in $f_min and $f_max, leaving first, last and step.
    Periods are counted between crossings of either direction, so the count starts at most half
    a period after the settling time. A meas that finds no edge prints an error, so the crossings
    are counted first and meas runs only when there are enough."""
    return [
        f"let step = 1 / ({STEPS} * $f_max)",
        f"let stop = {SETTLE} + {periods + 0.5 + SPARE} / $f_min",
        "tran $&step $&stop 0 $&step",
        f"let above = v(fb) gt {half}",
        "let size = length(above)",
        f"let edge = abs(above[1,size-1] - above[0,size-2]) * (time[0,size-2] gt {SETTLE})",
        "let crossings = mean(edge) * length(edge)",
        "let first = -1",
        "let last = -1",
        f"if crossings gt {2 * periods + 0.5}",
        f"  meas tran first when v(fb)={half} td={SETTLE} cross=1",
        f"  meas tran last when v(fb)={half} td={SETTLE} cross={2 * periods + 1}",
        "end",
    ]


def settled(half, periods=PERIODS):
    """transient, rerun once where the point came out slower or faster than its bounds."""
    return [
        *transient(half, periods),
        "let again = 0",
        "if last gt first",
        f"  let f = {periods} / (last - first)",
        "  if f gt $f_max",
        f"    let faster = {F_MARGIN} * f",
        '    set f_max = "$&faster"',
        "    let again = 1",
        "  end",
        "else",
        f"  let slower = {F_RETRY} * $f_min",
        '  set f_min = "$&slower"',
        "  let again = 1",
        "end",
        "if again",
        "  destroy all",
        *["  " + line for line in transient(half, periods)],
        "end",
    ]


def grid_point(band, point, vdd):
    """Control lines for one band and control voltage. Search state lives in shell variables,
    because every tran makes a new plot and destroy all clears the vectors."""
    half = vdd / 2
    lines = []
    if point == 0:
        lines += [f"alter vband{bit}_source dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
        if band > 0:
            lines += ['set f_min = "$band_min"', 'set f_max = "$band_max"']
    lines += [
        f"let vc = {V_LOW} + {point} * ($top - {V_LOW}) / {POINTS - 1}",
        "alter vvctl dc = vc",
        *settled(half),
    ]

    # bounds for the next point
    if point == 0:
        rise = f"{F_RISE} * f"
    else:
        rise = f"{F_MARGIN} * f * f / $f_last"
    lines += [
        f"echo grid {band} $&vc $&first $&last $&step",
        "if last gt first",
        f"  let f = {PERIODS} / (last - first)",
        f"  let rise = {rise}",
        '  set f_min = "$&f"',
        '  set f_max = "$&rise"',
        '  set f_last = "$&f"',
    ]
    if point in DRIFT_AT:
        lines += [f'  set f_grid_{band}_{point} = "$&f"']
    if point == 0:
        lines += [
            f"  let next = {F_NEXT_BAND} * f",
            '  set band_min = "$&next"',
            '  set band_max = "$&f"',
        ]
    return lines + ["end", "destroy all"]


def drift_temps(temp):
    return [other for other in DRIFT_TEMPS if other != temp]


def drift_point(temp, band, point, vdd):
    """One control voltage of one band at TEMP. Band 0 runs between wide bounds around the grid's
    frequency there, and every later band between close bounds around the grid's frequency scaled
    by the ratio that the band before gave at TEMP."""
    lines = []
    if point == DRIFT_AT[0]:
        lines += [f"alter vband{bit}_source dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
    grid_f = f"$f_grid_{band}_{point}"
    if band == 0:
        slow, fast = f"{DRIFT_SLOW} * {grid_f}", f"{DRIFT_FAST} * {grid_f}"
    else:
        slow = f"$drift_ratio_{point} / {DRIFT_NEAR} * {grid_f}"
        fast = f"$drift_ratio_{point} * {DRIFT_NEAR} * {grid_f}"
    return lines + [
        f"let vc = {V_LOW} + {point} * ($top - {V_LOW}) / {POINTS - 1}",
        "alter vvctl dc = vc",
        f"let slow = {slow}",
        f"let fast = {fast}",
        'set f_min = "$&slow"',
        'set f_max = "$&fast"',
        *settled(vdd / 2, DRIFT_RUNS),
        f"echo drift {temp} {band} $&vc $&first $&last $&step",
        "if last gt first",
        f"  let ratio = {DRIFT_RUNS} / (last - first) / {grid_f}",
        f'  set drift_ratio_{point} = "$&ratio"',
        "end",
        "destroy all",
    ]


def deck(vdd, temp, detector=DETECTOR_INPUTS, divider=DIVIDER_INPUTS):
    """Ring with the input gates of the detector and divider, clock buffer and loop filter, one
    process for the whole grid."""
    bits = [f"vband{bit}_source band{bit}_source 0 0" for bit in range(3)]
    drivers = [f"xband{bit}_driver band{bit}_source band{bit} vdd 0 bench_driver" for bit in range(3)]

    # option temp retunes every device in this process, and a deck started at that temperature
    # gave the same frequency to six digits, so the drift needs no second process
    drift = []
    for other in drift_temps(temp):
        drift.append(f"option temp={other}")
        # a failed band 0 point then leaves the ratio defined, and the bench names the point
        drift += [f'set drift_ratio_{point} = "1"' for point in DRIFT_AT]
        drift += [line for band in range(BANDS) for point in DRIFT_AT for line in drift_point(other, band, point, vdd)]
    return "\n".join([
        f".include {ROOT}/benches/driver.spice",
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        f"vvctl vctl 0 {V_LOW}",
        *bits,
        *drivers,
        "",
        "* reference held low",
        "vref_source ref_source 0 0",
        "xref_driver ref_source ref_in vdd 0 bench_driver",
        f"vhigh_source high_source 0 {vdd}",
        "xpreset_driver high_source preset vdd 0 bench_driver",
        "xskip_driver ref_source skip vdd 0 bench_driver",
        "",
        "xring vctl band0 band1 band2 ref_in sel skip refb fb out vdd 0 ring",
        *detector,
        *divider,
        "xbuffer out clk_out vdd 0 clock_buffer",
        "* clock-tree load",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "xfilter preset_v preset vdd 0 loop_filter",
        "",
        "* One bubble in the ring, so it starts in its fundamental mode. Its place sets the bias",
        "* of the floating plates of switched-off band capacitors, which moves the frequency by",
        "* about 0.1%.",
        f".ic v(xring.xcore.n1)=0 v(xring.xcore.n2)={vdd} v(out)=0 v(xring.xcore.n4)={vdd} v(fb)=0",
        f".save v(fb) v(preset_v)",
        ".control",
        "set noaskquit",
        "op",
        "let preset_v = v(preset_v)",
        "print preset_v",
        f"let top = {V_HIGH} + (preset_v - {V_HIGH}) * (preset_v gt {V_HIGH})",
        'set top = "$&top"',
        f'set f_min = "{F_FIRST[0]}"',
        f'set f_max = "{F_FIRST[1]}"',
        "destroy all",
        *[line for band in range(BANDS) for point in range(POINTS) for line in grid_point(band, point, vdd)],
        "rusage time",
        *drift,
        "rusage time",
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
def grid(log):
    """Frequencies in MHz as (bands, points), the control voltages and the preset."""
    if "non-existent node" in log:
        raise BenchError("a node of the ring's bubble is missing from the netlist")
    preset = [float(line.split("=")[1]) for line in log.split("\n") if line.strip().startswith("preset_v =")]
    if not preset:
        raise BenchError("the operating point printed no preset voltage")
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("grid ")]
    if len(rows) != BANDS * POINTS:
        raise BenchError(f"{len(rows)} grid points printed, {BANDS * POINTS} expected")

    freq = np.zeros((BANDS, POINTS))
    vctl = np.zeros(POINTS)
    for index, row in enumerate(rows):
        band, point = divmod(index, POINTS)
        try:
            code, control, first, last, step = (float(value) for value in row)
        except ValueError:
            raise BenchError(f"grid line '{' '.join(row)}' does not hold five numbers")
        if code != band:
            raise BenchError(f"grid line {index} is for band {code:g}, band {band} expected")
        if not last > first > SETTLE:
            raise BenchError(f"band {band} at {control:.3f} V gave no {PERIODS} clean periods of fb")
        period = (last - first) / PERIODS
        if period / step < STEPS * (1 - 1e-6):
            raise BenchError(f"band {band} at {control:.3f} V ran {period / step:.1f} steps a period, "
                             f"{STEPS} needed")
        freq[band, point] = 1e-6 / period
        vctl[point] = control
    return freq, vctl, preset[0]


def drift(log, temps):
    """Frequencies in MHz as (temperatures, bands, DRIFT_AT points) at each of TEMPS."""
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("drift ")]
    expected = len(temps) * BANDS * len(DRIFT_AT)
    if len(rows) != expected:
        raise BenchError(f"{len(rows)} drift points printed, {expected} expected")

    freq = np.zeros((len(temps), BANDS, len(DRIFT_AT)))
    for index, row in enumerate(rows):
        which, rest = divmod(index, BANDS * len(DRIFT_AT))
        band, point = divmod(rest, len(DRIFT_AT))
        try:
            temp, code, control, first, last, step = (float(value) for value in row)
        except ValueError:
            raise BenchError(f"drift line '{' '.join(row)}' does not hold six numbers")
        if temp != temps[which] or code != band:
            raise BenchError(f"drift line {index} is for band {code:g} at {temp:g} C, "
                             f"band {band} at {temps[which]:g} C expected")
        if not last > first > SETTLE:
            raise BenchError(f"band {band} at {control:.3f} V and {temp:g} C gave no {DRIFT_RUNS} clean periods of fb")
        period = (last - first) / DRIFT_RUNS
        if period / step < STEPS * (1 - 1e-6):
            raise BenchError(f"band {band} at {control:.3f} V and {temp:g} C ran {period / step:.1f} steps a period, "
                             f"{STEPS} needed")
        freq[which, band, point] = 1e-6 / period
    return freq


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def cpu_times(log):
    """Analysis seconds that ngspice reported after the grid and at the end."""
    times = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]
    if len(times) != 2:
        raise BenchError(f"{len(times)} analysis times printed, 2 expected")
    return times


def main():
    where = corner()
    detector = detector_inputs(where["netlist"])
    divider = divider_inputs(where["netlist"])
    log = simulate("ring", deck(where["vdd"], where["temp"], detector, divider), where, title="ring tuning grid")
    freq, vctl, preset = grid(log)
    temps = drift_temps(where["temp"])
    heated = drift(log, temps)
    grid_s, total_s = cpu_times(log)

    with open(where["dir"] / "ring_tuning.csv", "w") as table:
        table.write("band,vctl_v,freq_mhz\n")
        for band in range(BANDS):
            for point in range(POINTS):
                table.write(f"{band},{vctl[point]:.4f},{freq[band, point]:.3f}\n")

    report("cover_low_mhz", tuning.cover_low(freq))
    report("cover_high_mhz", tuning.cover_high(freq))
    report("overlap_min_pct", tuning.overlap_min_pct(freq))
    report("preset_v", preset, 4)

    at_preset = np.array([np.interp(preset, vctl, freq[band]) for band in range(BANDS)])
    for band in range(BANDS):
        report(f"preset_mhz_b{band}", at_preset[band])
    for band, ratio in enumerate(tuning.step_reach(at_preset, freq[:, 0])):
        report(f"step_reach_{band}", ratio, 3)

    # drift margin and band steps
    own = freq[np.newaxis, :, list(DRIFT_AT)]
    if np.max(np.abs(heated / own - 1)) < 1e-3:
        raise BenchError(f"the ring ran at the same frequency at {temps} C as at the corner's own temperature")
    over = np.concatenate([own, heated])
    for index, point in enumerate(DRIFT_AT):
        report(f"drift_pct_v{point}", tuning.drift_pct(over[:, :, index:index + 1]), 4)
    margin = tuning.drift_pct(over) / 100 + SEARCH_STEP
    report("drift_margin_pct", 100 * margin, 4)
    steps, bounds = tuning.band_steps(at_preset, freq[:, 0], margin)
    for band in range(BANDS - 1):
        report(f"band_step_mhz_{band}", steps[band])
        report(f"band_step_bound_mhz_{band}", bounds[band])
    report("band_step_margin_min_pct", tuning.band_step_margin_min_pct(at_preset, freq[:, 0], margin), 4)

    gain = tuning.relative_gain(vctl, freq)
    for band in range(BANDS):
        for point in range(POINTS):
            report(f"k_b{band}_{point}", gain[band, point], 3)

    report("drift_cpu_s", total_s - grid_s, 4)
    report("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
           + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime, 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        fail(str(error))
