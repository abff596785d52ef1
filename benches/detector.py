# ==============================================================================
# detector.py  --  static phase error of the injected edge, before and after trim
# ==============================================================================
import argparse
import ctypes
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                    # noqa: E402
from mdllbench import band_bits, control_lines, preset_voltage, top, trim_bits  # noqa: E402
from spicerun import ERRORS, BenchError, corner, report   # noqa: E402

RATIO       = 8
REFERENCES  = (80e6, 40e6)
T_FIRST     = 2e-9                    # first reference rising edge
HANDOVER    = (1, 2)                  # inject_en, pump_en on these cycles' falling edges
FIRST       = 4                       # first comparison measured, clear of the hand-over
STEP_V      = 10e-3                   # second voltage of the first secant step
TOLERANCE   = 0.25e-12                # lock-point residual, as detector error
STEPS       = 6                       # secant steps allowed for one lock point
VOTES       = 3                       # locked comparisons behind each trim decision
TRIM_BITS   = 6
ENDS        = (-32, 31)
RING_START  = 3e-9                    # free-running ring settles its first cycle
RING_CYCLES = 8
RAMP_STEP   = 10e-3
RAMP_TIME   = 50e-12
SETTLE_CYCLES = 3                     # output cycles after a band or vctl change
GUESS_STEPS = 2
GUESS_ERROR = 0.005
MUX_OUT     = "xdut.xring.n1"
LENGTH      = 400                     # reference cycles, never reached

SAVED = {
    "ref":   "v(ref_in)",
    "refb":  "v(xdut.refb)",
    "fb":    "v(xdut.fb)",
    "sel":   "v(xdut.sel)",
    "mux":   f"v({MUX_OUT})",
    "both":  "v(xdut.both)",
    "early": "v(early)",
    "hold":  "i(vhold)",
}
INIT = ["set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue"]
STEERED = [f"band{bit}" for bit in range(3)] + [f"trim{bit}" for bit in range(TRIM_BITS)] + ["inject_en", "pump_en"]


# ------------------------------------------------------------------------------
# Shared ngspice
# ------------------------------------------------------------------------------
# The bench steps vctl and the trim code between reference cycles of one
# transient, so ngspice runs as a library inside this process.
class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


PRINTED = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXITED = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    def __init__(self, folder):
        # The library takes the kit's compatibility mode only from a start-up file in
        # the working folder at initialisation. Set later, the run is several times slower.
        # num_threads=1 stalls this build, so OpenMP is held to one thread instead.
        os.environ["OMP_NUM_THREADS"] = "1"
        (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
        home = os.getcwd()
        os.chdir(folder)
        try:
            self.library = ctypes.CDLL("libngspice.so.0")
        except OSError as error:
            raise BenchError(f"the ngspice shared library cannot be loaded: {error}")
        self.lines, self.exited, self.log = [], False, None
        self.callbacks = (PRINTED(self._printed), STATUS(lambda *_: 0), EXITED(self._exited), RUNNING(lambda *_: 0))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, self.callbacks[3], None)
        os.chdir(home)

    def _printed(self, text, ident, user):
        line = text.decode(errors="replace").split(" ", 1)[-1]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exited(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        self.library.ngSpice_Command(text.encode())
        found = [line for line in self.lines[start:] if ERRORS.search(line)]
        if self.exited or found:
            raise BenchError(f"ngspice failed on '{text}': {found[0].strip() if found else 'it exited'}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise BenchError(f"ngspice holds no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()


SPICE = None


# ------------------------------------------------------------------------------
# One reference frequency in one circuit
# ------------------------------------------------------------------------------
class Session:
    """The MDLL with vctl pinned, its controls steered between reference cycles."""

    def __init__(self, where, reference, volts):
        global SPICE
        self.where, self.vdd = where, where["vdd"]
        self.reference, self.period = reference, 1 / reference
        self.tag = f"{reference / 1e6:.0f}"
        SPICE = SPICE or Spice(where["dir"])
        self.spice = SPICE
        self.spice.log = open(where["dir"] / f"detector{self.tag}.log", "w", buffering=1)
        deck = where["dir"] / f"detector{self.tag}.sp"
        self.volts = volts
        deck.write_text(self.deck())
        for line in INIT + [f"source {deck}"]:
            self.spice.command(line)
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {RING_START:.4e}")
        self.spice.command(f"tran 5p {LENGTH * self.period:.6e} 0 5p")
        self.time = RING_START

    def deck(self):
        vdd, period = self.vdd, self.period
        steered = []
        for name in STEERED:
            steered += [f"v{name}_source {name}_source 0 dc 0",
                        f"x{name}_driver {name}_source {name} vdrive 0 bench_driver"]
        high = period / 2 - 100e-12
        return "\n".join([
            f"* detector bench at {self.where['name']}, {self.tag} MHz reference",
            f".include {self.where['header']}",
            f".include {self.where['netlist']}",
            top(vdd, control_lines(vdd, {"en": 1, "preset": 0}) + steered + [
                f"vref_source ref_source 0 pulse(0 {vdd} {T_FIRST:.4e} 100p 100p {high:.6e} {period:.6e})",
            ]),
            "* Measurement fixture. vhold pins vctl, so its current is the net charge of pump and trim.",
            f"vhold vctl 0 dc {self.volts:.7f}",
            "* The shared library defaults to the sparse solver, which is several times slower here.",
            ".options method=trap klu",
            f".save {' '.join(SAVED.values())}",
            ".end",
            "",
        ])

    # Controls
    def steer(self, name, value):
        self.spice.command(f"alter v{name}_source dc = {value * self.vdd}")

    def apply(self, volts=None, code=None, band=None):
        # A large step of the pinned vctl stalls the time step, so it is taken in small steps.
        if volts is not None:
            steps = int(np.ceil(abs(volts - self.volts) / RAMP_STEP))
            for value in np.linspace(self.volts, volts, steps + 1)[1:]:
                if value != volts:
                    self.spice.command(f"alter vhold dc = {value:.7f}")
                    self.advance(self.time + RAMP_TIME)
            self.spice.command(f"alter vhold dc = {volts:.7f}")
            self.volts = volts
        if code is not None:
            for name, value in trim_bits(code).items():
                self.steer(name, value)
        if band is not None:
            for name, value in band_bits(band).items():
                self.steer(name, value)

    # Time
    def advance(self, until):
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {until:.6e}")
        self.spice.command("resume")
        self.time = until

    def wave(self, begin):
        time = self.spice.vector("time")
        first = max(int(np.searchsorted(time, begin)) - 1, 0)
        wave = {"time": time[first:]}
        for key, name in SAVED.items():
            wave[key] = self.spice.vector(name)[first:]
        if wave["time"].size < 10 or wave["time"][-1] < self.time:
            raise BenchError(f"ngspice stopped at {time[-1]:.4e} s short of {self.time:.4e} s")
        return wave

    # Reference edges
    def rising(self, cycle):
        return T_FIRST + 50e-12 + cycle * self.period

    def falling(self, cycle):
        return self.rising(cycle) + self.period / 2

    def next_falling(self):
        """Index of the first falling reference edge after the present time."""
        return int(np.floor((self.time - self.falling(0)) / self.period)) + 1


# ------------------------------------------------------------------------------
# Band and first guess
# ------------------------------------------------------------------------------
def free_running(session, band, volts, f_expect):
    """fb frequency with pump and injection off and vctl pinned."""
    for name in ("inject_en", "pump_en"):
        session.steer(name, 0)
    session.apply(volts=volts, code=0, band=band)
    session.advance(session.time + SETTLE_CYCLES / f_expect)
    begin = session.time
    session.advance(begin + (RING_CYCLES + 1) / f_expect)
    for _ in range(4):
        wave = session.wave(begin)
        rises = measure.crossings(wave["time"], wave["fb"], session.vdd / 2)
        rises = rises[rises > begin]
        if rises.size >= RING_CYCLES + 1:
            return RING_CYCLES / (rises[RING_CYCLES] - rises[0])
        session.advance(session.time + RING_CYCLES / f_expect)
    raise BenchError(f"fb ran {rises.size} cycles in band {band} at {volts:.3f} V")


def choose_band(session, preset, target):
    """Binary search for the slowest band whose count is at least 33 in 32 cycles at the preset."""
    threshold = 33 / 32 * target
    code, seen = 0, {}
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        seen[trial] = free_running(session, trial, preset, target)
        if seen[trial] >= threshold:
            code = trial
    if code not in seen:
        seen[code] = free_running(session, code, preset, target)
    if seen[code] < threshold:
        raise BenchError(f"no band counts 33 at the preset: band {code} runs at {seen[code] / 1e6:.1f} MHz")
    return code, seen[code]


def first_guess(session, band, preset, f_preset, target):
    """Control voltage for the target frequency, by secant steps down from the preset."""
    # The degenerated V-to-I makes the frequency nearly proportional to vctl.
    points = [(preset, f_preset)]
    guess = preset * target / f_preset
    for _ in range(GUESS_STEPS):
        f_guess = free_running(session, band, guess, target)
        points.append((guess, f_guess))
        if abs(f_guess / target - 1) < GUESS_ERROR:
            break
        (v_one, f_one), (v_two, f_two) = points[-2:]
        guess = v_two + (target - f_two) * (v_two - v_one) / (f_two - f_one)
    return guess


# ------------------------------------------------------------------------------
# One comparison
# ------------------------------------------------------------------------------
def after(edges, time, what):
    later = edges[edges > time]
    if later.size == 0:
        raise measure.MeasureError(f"no {what} after {time:.4e} s")
    return later[0]


def comparison(session, cycle):
    """Net charge, edge times and early of the comparison at reference edge CYCLE."""
    vdd, period = session.vdd, session.period
    level = vdd / 2
    begin, end = session.falling(cycle - 1), session.falling(cycle)
    wave = session.wave(begin - period / 2)
    time = wave["time"]
    refb = measure.crossings(time, wave["refb"], level)
    fb = measure.crossings(time, wave["fb"], level)
    sel_high = measure.crossings(time, wave["sel"], level)
    mux = measure.crossings(time, wave["mux"], level, rising=False)
    both = measure.crossings(time, wave["both"], level)

    # Net charge between falling reference edges
    inside = (time >= begin) & (time <= end)
    charge = np.trapezoid(wave["hold"][inside], time[inside])

    # Compared edges
    t_refb = after(refb, session.rising(cycle), "refb edge")
    t_fb = fb[np.argmin(np.abs(fb - t_refb))]
    if abs(t_fb - t_refb) > period / RATIO / 2:
        raise measure.MeasureError(f"fb has no edge within half an output cycle of refb in cycle {cycle}")
    raised = sel_high[sel_high < min(t_refb, t_fb)]
    if raised.size == 0 or raised[-1] < session.rising(cycle) - period / 2:
        raise measure.MeasureError(f"sel was not raised ahead of the compared edges of cycle {cycle}")
    if not np.any((both > max(t_refb, t_fb)) & (both < end)):
        raise measure.MeasureError(f"the detector gave no reset pulse after the compared edges of cycle {cycle}")
    d_refb = after(mux, t_refb, "mux edge") - t_refb

    # The fb edge one output cycle earlier passes the mux while sel is low.
    passing = fb[fb < min(t_fb, t_refb) - period / RATIO / 2]
    if passing.size == 0:
        raise measure.MeasureError(f"no passing fb edge ahead of cycle {cycle}")
    t_pass = passing[-1]
    if np.interp(t_pass, time, wave["sel"]) > level:
        raise measure.MeasureError(f"sel was high at the passing fb edge of cycle {cycle}")
    d_fb = after(mux, t_pass, "mux edge") - t_pass
    if max(d_fb, d_refb) > period / RATIO / 2:
        raise measure.MeasureError(f"a mux delay in cycle {cycle} exceeds half an output cycle")

    # early holds from the reset pulse to the next comparison, so its value at the
    # end of the window is what the logic samples on the next rising edge.
    early = np.interp(end, time, wave["early"])
    if abs(early - level) < 0.3 * vdd:
        raise measure.MeasureError(f"early sits at {early:.3f} V after comparison {cycle}")

    return {
        "charge": float(charge),
        "detector": t_refb - t_fb,
        "mux": (t_refb + d_refb) - (t_fb + d_fb),
        "d_refb": d_refb,
        "d_fb": d_fb,
        "early": int(early > level),
    }


# ------------------------------------------------------------------------------
# Lock search
# ------------------------------------------------------------------------------
INTERPOLATED = ("volts", "detector", "mux", "d_refb", "d_fb")


def lock_point(points, derivative=None):
    """Figures at zero net charge, by a secant from the point nearest to it."""
    ordered = sorted(points, key=lambda point: abs(point["charge"]))
    first = ordered[0]
    others = [point for point in ordered if point["volts"] != first["volts"]]
    if others:
        second = others[0]
        change = second["charge"] - first["charge"]
        if change == 0:
            raise BenchError(f"two voltages at trim {first['code']} gave the same net charge")
        derivative = {name: (second[name] - first[name]) / change for name in INTERPOLATED}
    elif derivative is None:
        raise BenchError(f"trim {first['code']} has one voltage and no charge slope to step from")
    found = {name: first[name] - first["charge"] * derivative[name] for name in INTERPOLATED}
    found["derivative"] = derivative
    found["nearest"] = first
    found["settled"] = abs(first["charge"] * derivative["detector"]) < TOLERANCE
    return found


class Search:
    """Lock points of one reference frequency, kept by trim code."""

    def __init__(self, session, band):
        self.session, self.band = session, band
        self.points = {}
        self.cycle = None
        self.current = None

    def begin(self, volts):
        """Hand over from the free-running ring, one reference cycle per step."""
        session = self.session
        session.apply(volts=volts, code=0, band=self.band)
        handover = session.next_falling()
        session.advance(session.falling(handover))
        session.steer("inject_en", 1)
        session.advance(session.falling(handover + HANDOVER[1] - HANDOVER[0]))
        session.steer("pump_en", 1)
        self.cycle = handover + FIRST - HANDOVER[0] - 1
        self.current = (volts, 0)
        self.hold(volts, 0)

    def hold(self, volts, code, cycles=1):
        """Pin vctl and the code from the next falling edge, and measure after one cycle of settling."""
        session = self.session
        if (volts, code) != self.current:
            session.apply(volts=volts, code=code)
            self.cycle += 1
        self.current = (volts, code)
        found = []
        for _ in range(cycles):
            self.cycle += 1
            session.advance(session.falling(self.cycle))
            try:
                found.append(comparison(session, self.cycle) | {"volts": volts, "code": code})
            except measure.MeasureError as error:
                raise BenchError(f"{session.tag} MHz, cycle {self.cycle}, vctl {volts:.4f} V, trim {code}: {error}")
        self.points.setdefault(code, []).append(found[0])
        return found

    def derivative(self):
        return lock_point(self.points[0])["derivative"] if len(self.points.get(0, [])) >= 2 else None

    def point(self, code):
        return lock_point(self.points[code], None if code == 0 else self.derivative())

    def predict(self, code):
        """Lock voltage for CODE, on a line through the codes already settled."""
        known = [(known_code, self.point(known_code)["volts"]) for known_code in self.points]
        if len(known) == 1:
            return known[0][1]
        codes, volts = np.array(known).T
        slope, offset = np.polyfit(codes, volts, 1)
        return float(slope * code + offset)

    def settle(self, code):
        """Secant steps on vctl until the point nearest the lock point of CODE is within the tolerance."""
        if code not in self.points:
            self.hold(self.predict(code), code)
        for _ in range(STEPS):
            found = self.point(code)
            if found["settled"]:
                return found
            self.hold(found["volts"], code)
        raise BenchError(f"the lock point of trim {code} at {self.session.tag} MHz did not settle in {STEPS} steps")

    def decide(self, code):
        """Majority of early over locked comparisons at the lock point of CODE."""
        found = self.settle(code)
        nearest = found["nearest"]
        votes = [nearest["early"]] + [point["early"] for point in self.hold(nearest["volts"], code, cycles=VOTES - 1)]
        return sum(votes) * 2 > len(votes), found


# ------------------------------------------------------------------------------
# One reference frequency
# ------------------------------------------------------------------------------
def characterise(where, preset, reference):
    target = RATIO * reference
    session = Session(where, reference, preset)
    band, f_preset = choose_band(session, preset, target)
    guess = first_guess(session, band, preset, f_preset, target)

    # Lock point at trim 0
    search = Search(session, band)
    search.begin(guess)
    search.hold(guess + STEP_V, 0)
    untrimmed = search.settle(0)

    # Successive approximation from 100000 in offset binary
    offset, settled = 0, {}
    for bit in reversed(range(TRIM_BITS)):
        trial = offset | (1 << bit)
        keep, settled[trial - 32] = search.decide(trial - 32)
        if keep:
            offset = trial
    code = offset - 32
    trimmed = settled.get(code) or search.settle(code)

    # Lock-point move over the codes visited
    codes = np.array(sorted(settled))
    errors = np.array([settled[value]["mux"] for value in codes])
    step = np.polyfit(codes, errors, 1)[0]
    if step <= 0:
        print(f"bench warning: at {session.tag} MHz a larger trim code moves the injected edge earlier, "
              "against the sense that the trim search assumes", file=sys.stderr)

    report("ref_mhz", reference / 1e6)
    report("band", band)
    report("vctl_guess_v", guess)
    report("vctl_lock_v", untrimmed["volts"])
    report("untrimmed_error_ps", abs(untrimmed["mux"]) * 1e12)
    report("trimmed_error_ps", abs(trimmed["mux"]) * 1e12)
    report("trim_code", code)
    report("trim_step_ps", step * 1e12)
    report("trim_range_ps", step * (ENDS[1] - ENDS[0]) * 1e12)
    report("detector_error_ps", trimmed["detector"] * 1e12)
    report("mux_skew_ps", (trimmed["d_refb"] - trimmed["d_fb"]) * 1e12)
    report("untrimmed_detector_error_ps", untrimmed["detector"] * 1e12)
    report("lock_cycles", search.cycle)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-mhz", type=float, nargs="+", default=[value / 1e6 for value in REFERENCES])
    references = [value * 1e6 for value in parser.parse_args().ref_mhz]
    where = corner()
    preset = preset_voltage(where)
    report("preset_v", preset)
    for reference in references:
        characterise(where, preset, reference)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    report("cpu_s", sum(usage.ru_utime + usage.ru_stime for usage in used))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
