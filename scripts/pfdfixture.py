# ==============================================================================
# pfdfixture.py  --  detector and pump fixture of the dead-zone benches
# ==============================================================================
import resource
from pathlib import Path

import numpy as np

import measure
import transfer
from mdllbench import ROOT, band_bits, clock_pwl, control_lines, trim_bits
from spicerun import BenchError, table
from spicesession import Session

F_REF   = 80e6
RELEASE = 0.2e-9                                # inject_en rises, ending the reset held from the operating point
FIRST   = 3.7e-9                                # first rising edge at the driver input, a quarter period after the release

# 640 MHz lock points (band, vctl) of the noise_budget bench, schematic
LOCK = {
    "tt": (1, 0.931),
    "ss": (0, 1.002),
    "ff": (5, 1.251),
}


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------
def bench_loads(netlist):
    """Includes of the pump and bias schematics where the supplied netlist lacks them.

    The detector's own configuration lists the drawn cell alone, and the pump and
    its bias are the bench's load there; the main configuration supplies them.
    """
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    text = Path(netlist).read_text().lower()
    return [f".include {ROOT}/cells/{cell}.spice" for cell in ("charge_pump", "bias")
            if f".subckt {cell} " not in text]


def fixture_circuit(vdd, band, vctl, loads=()):
    """Detector and pump with refb and fb from bench drivers and vctl held by vhold.

    vhold's current is the pump's net current into vctl. vbuf is driven by the
    pump's own buffer, which follows the held vctl as it does in the loop.
    """
    bits = band_bits(band) | trim_bits(0) | {"en": 1, "pump_en": 1, "sel": 1}
    net = {name: "high" if value else "low" for name, value in bits.items()}
    pump = " ".join(net[f"band{bit}"] for bit in range(3)) + " " + " ".join(net[f"trim{bit}"] for bit in range(6))
    return "\n".join([
        f".include {ROOT}/benches/driver.spice",
        *loads,
        "* next stages' input gates",
        ".subckt pfd_load in vdd vss wn=1 wp=1",
        "xp dummy in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
        "xn dummy in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
        ".ends pfd_load",
        "",
        f"vdd_ip vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        "* static controls, one driver for each level",
        *control_lines(vdd, {"high": 1, "low": 0}),
        "vrefb_source refb_source 0 0",
        "xrefb_driver refb_source refb vdrive 0 bench_driver",
        "vfb_source fb_source 0 0",
        "xfb_driver fb_source fb vdrive 0 bench_driver",
        f"vinject_source inject_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {vdd})",
        "xinject_driver inject_source inject_en vdrive 0 bench_driver",
        "",
        "* the detector on its own supply, for its power",
        f"vdd_detector vdd_detector 0 {vdd}",
        f"xdetector refb fb {net['sel']} inject_en {net['pump_en']} isrc isnk vctl vbuf both early wide vdd_detector 0 detector",
        f"xpump vctl {pump} ibias isrc isnk vbuf vdd 0 charge_pump",
        f"xbias {net['en']} ibias vdd 0 bias",
        "",
        "* divider: both's one-shot inverter and start nand",
        "xboth_inv both vdd 0 pfd_load wn=0.42 wp=0.84",
        "xboth_nand both vdd 0 pfd_load wn=1.2 wp=0.84",
        "* logic: synchroniser flip-flop inputs and their wires",
        "xearly_sync early vdd 0 pfd_load wn=0.42 wp=0.42",
        "xwide_sync wide vdd 0 pfd_load wn=0.42 wp=0.42",
        "cwearly early 0 10f",
        "cwwide wide 0 10f",
        "",
        "* measurement fixture on vctl",
        f"vhold vctl 0 {vctl:.4f}",
        ".save i(vhold) i(vdd_detector)",
    ])


def lock_point(where):
    process = where["process"][:2]
    if process not in LOCK:
        raise BenchError(f"no lock point for process {where['process']!r}")
    return LOCK[process]


class Fixture:
    """The fixture in one ngspice process, one transient for every train of comparisons."""

    def __init__(self, where, max_step, options, name, lock=None):
        self.where, self.max_step, self.count, self.name = where, max_step, 0, name
        self.band, self.vctl = lock_point(where) if lock is None else lock
        circuit = fixture_circuit(where["vdd"], self.band, self.vctl, bench_loads(where["netlist"]))
        self.session = Session(name, circuit, where, title="detector and pump")
        self.session.run(["set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                          "option numdgt=12", f"option {options}"])

    def charges(self, refb, fb, windows):
        """Net charge into vctl over each window (start, stop) of one transient with these rising edges."""
        vdd, period = self.where["vdd"], 1 / F_REF
        stop = max(window[1] for window in windows)
        self.count += 1
        label = f"{self.name}_{self.count}"
        self.session.run([
            f"alter @vrefb_source[pwl] = [ {clock_pwl(refb, refb + period / 2, vdd)} ]",
            f"alter @vfb_source[pwl] = [ {clock_pwl(fb, fb + period / 2, vdd)} ]",
            f"tran 1p {stop:.5e} 0 {self.max_step:.3e}",
            f"wrdata {label}.txt i(vhold) i(vdd_detector)",
            "destroy all",
        ])
        path = self.where["dir"] / f"{label}.txt"
        wave = table(path)
        path.unlink()
        self.power = np.mean([measure.power_mw(wave["time"], -wave["i(vdd_detector)"], vdd, *window)
                              for window in windows]) * 1e-3
        return np.array([transfer.window_charge(wave["time"], wave["i(vhold)"], *window) for window in windows])

    def train(self, offsets, lead=True):
        """Net charge of successive comparisons at 80 MHz, fb later than refb by each offset in turn.

        The first comparison after the release reads about 10 aC off the same
        comparison in steady running, so with LEAD one more comparison, a step
        ahead of the first, goes first and is not returned. A comparison's period
        starts a quarter period ahead of its refb edge, so that it holds the
        comparison and both clocks' falling edges.
        """
        period = 1 / F_REF
        offsets = np.asarray(offsets, dtype=float)
        if lead:
            offsets = np.concatenate([[2 * offsets[0] - offsets[1]], offsets])
        refb = FIRST + period * np.arange(offsets.size)
        charges = self.charges(refb, refb + offsets, [(edge - period / 4, edge + 3 * period / 4) for edge in refb])
        return charges[1:] if lead else charges

    def steady(self, offset, cycles):
        """Mean net charge per period at a fixed phase offset, over every period after the first.

        The leading clock starts, so the detector meets the offset from its
        leading side as it does when the phase drifts out from lock. Periods
        start a quarter period ahead of the leading clock's edges.
        """
        period = 1 / F_REF
        leading = FIRST + period * np.arange(cycles)
        lagging = leading + abs(offset)
        refb, fb = (leading, lagging) if offset >= 0 else (lagging, leading)
        windows = [(edge - period / 4, edge + 3 * period / 4) for edge in leading[1:]]
        return float(np.mean(self.charges(refb, fb, windows)))

    def close(self):
        self.session.close()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return sum(item.ru_utime + item.ru_stime for item in usage)
