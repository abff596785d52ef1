# ==============================================================================
# detfixture.py  --  detector fixture, comparisons and trim search
# ==============================================================================
import numpy as np

import measure
from mdllbench import ROOT, band_bits, clock_pwl, control_lines, pwl, trim_bits
from spicerun import BenchError, printed, table
from spicesession import Session

RATIO     = 8
T0        = 2e-9                                # first reference rising edge
IDLE      = 1                                   # reference cycles ahead of the first comparison
HISTORY   = 2                                   # ring cycles ahead of the first comparison
SKEWS_PS  = (0, -20, -14, -8, -3, 3, 20)        # ring edge against the reference, first one long
EXTRA_PS  = (5, 12, 20, 30)                     # further skews where early does not flip
GAP_PS    = 7                                   # widest gap between skews that bracket the balance
SPAN_PS   = 20                                  # skews either side of lock for the injection share
SLACK_PS  = 10                                  # how far those skews may miss lock +-SPAN_PS
EXTRA_RUNS = 4                                  # further fixture runs at most
TRIM_TEST = 16
MAX_STEP  = "500p"
PROBES    = ("up", "dn", "upd", "dnd", "gup_vctl", "gdn_vctl")
SAVED     = " ".join(["v(refb) v(fb) v(xring.n1) v(xring.sel_i) v(xring.selb_i) v(early) i(vhold)", *[f"v(xdetector.{net})" for net in PROBES]])


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------
def fixture_circuit(vdd):
    """Detector, pump, divider and the ring's first stage, with single ring edges placed at will.

    The ring is opened after stage 3, and a bench driver drives stage 4, so that fb
    comes through stages 4 and 5 exactly as refb comes through their replicas.
    vhold holds vctl and its current is the pump's charge. Band, vctl and the
    three stimuli are set by alter before every run.
    """
    bits = band_bits(0) | trim_bits(0) | {"en": 1, "preset": 0, "pump_en": 1, "skip": 0}
    return "\n".join([
        f".include {ROOT}/benches/driver.spice",
        f"vdd_ip vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        *control_lines(vdd, bits),
        "vref_source ref_source 0 pwl(0 0 1e-9 0)",
        "xref_driver ref_source ref_in vdrive 0 bench_driver",
        "vring_source ring_source 0 pwl(0 0 1e-9 0)",
        "xring_driver ring_source drive vdrive 0 bench_driver",
        "vinject_source inject_source 0 pwl(0 0 1e-9 0)",
        "xinject_driver inject_source inject_en vdrive 0 bench_driver",
        "",
        "xring vctl band0 band1 band2 ref_in sel skip refb fb out drive pbias nbias vdd 0 ring_open",
        "xbuffer out clk_out vdd 0 clock_buffer",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "xdetector refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd 0 detector",
        "xdivider fb both inject_en sel div vdd 0 divider",
        "xpump vctl band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 ibias isrc isnk vbuf vdd 0 charge_pump",
        "xfilter vctl preset vdd 0 loop_filter",
        "xbias en ibias vdd 0 bias",
        "* measurement fixture on vctl",
        "vhold vctl 0 1.0",
        f".save {SAVED}",
    ])


def stimulus(f_ref, skews):
    """Reference edges, ring edges and inject_en steps of one run, and its compared reference edges.

    Each comparison is a short burst of ring cycles around one reference edge.
    inject_en is raised just ahead of the burst's last falling fb edge, so that
    the divider raises sel there as it does on the eighth edge, and dropped a
    quarter period later, which ends the comparison's reset and clears the
    count. The first burst is HISTORY cycles long and gives the mux delay of a
    ring edge that follows steady running.
    """
    period = 1 / f_ref
    out_period = period / RATIO
    reference = T0 + period * np.arange(IDLE + len(skews) + 1)
    rising = reference[IDLE:-1]
    edges, inject = [], []
    for index, (edge, skew) in enumerate(zip(rising, skews)):
        ring = edge + skew * 1e-12
        for cycle in range(HISTORY if index == 0 else 1, 0, -1):
            edges += [(ring - cycle * out_period, 1), (ring - (cycle - 0.5) * out_period, 0)]
        edges += [(ring, 1), (ring + out_period / 2, 0)]
        inject += [(ring - 0.85 * out_period, 1), (edge + period / 4, 0)]
    return reference, edges, inject, rising


class Fixture:
    """The fixture in one ngspice process, run once for every reference frequency and skew set.

    With SHORT_RUNS, which only the detector bench sets, a run ends with its last
    charge window instead of at the next reference edge. The reference's falling
    edge there is all that the long run adds, and early has settled by then.
    """

    def __init__(self, where, short_runs=False):
        self.where, self.short_runs = where, short_runs
        self.session = Session("fixture", fixture_circuit(where["vdd"]), where, title="detector fixture")
        self.session.run(["set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                          "option numdgt=12"])

    def run(self, f_ref, code, vctl, label, skews=SKEWS_PS, trim=True):
        """Waveforms, compared reference edges and, with TRIM, the trim current a code.

        The trim current is the vctl current at code TRIM_TEST less that at code 0,
        which the transient's first point holds, because the transient starts from
        the same operating point.
        """
        vdd, period = self.where["vdd"], 1 / f_ref
        reference, edges, inject, rising = stimulus(f_ref, skews)
        stop = f"{rising[-1] + period / 2:.6e}" if self.short_runs else f"{rising[-1] + period:.4e}"
        lines = [f"alter v{bit}_source dc = {value * vdd}" for bit, value in band_bits(code).items()]
        lines += [
            f"alter vhold dc = {vctl:.5f}",
            f"alter @vref_source[pwl] = [ {clock_pwl(reference, reference + period / 2, vdd)} ]",
            f"alter @vring_source[pwl] = [ {pwl(edges, vdd)} ]",
            f"alter @vinject_source[pwl] = [ {pwl(inject, vdd)} ]",
        ]
        raised = [bit for bit, value in trim_bits(TRIM_TEST).items() if value]
        if trim:
            lines += [*[f"alter v{bit}_source dc = {vdd}" for bit in raised], "op", "print i(vhold)",
                      *[f"alter v{bit}_source dc = 0" for bit in raised], "destroy all"]
        lines += [f"tran 5p {stop} 0 {MAX_STEP}", f"wrdata {label}.txt {SAVED}", "destroy all"]
        log = self.session.run(lines)
        wave = table(self.where["dir"] / f"{label}.txt")
        return wave, rising, trim_current(log, wave) if trim else None

    def mismatch(self, probes):
        return drawn(self.session.run([f"print {probe}" for probe in probes]), probes)

    def close(self):
        self.session.close()


def trim_current(log, wave):
    """vctl current a trim code, from the printed operating point at TRIM_TEST and the transient's first point at 0."""
    held = printed(log, "i(vhold)")
    if len(held) != 1:
        raise BenchError(f"{len(held)} operating points printed the vctl current, 1 expected")
    if wave["time"][0] != 0:
        raise BenchError("the transient does not start at its operating point")
    return (held[0] - wave["i(vhold)"][0]) / TRIM_TEST


def drawn(log, probes):
    values = []
    for probe in probes:
        found = printed(log, probe)
        if len(found) != 1:
            raise BenchError(f"{len(found)} values printed for {probe}, 1 expected")
        values.append(found[0])
    return values


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def comparisons(wave, rising, period, vdd, reach=0.25):
    """Skew, net charge, mux delays and the captured early of every comparison.

    The skew is fb less refb at the detector, at most reach output periods either
    way. The net charge is the vctl current over one reference period centred on
    the comparison. early is read at the next rising reference edge, where the
    logic samples it, or at the run's end where that comes first. It holds from
    about 2 ns after its comparison, and must then be within 10% of a rail.
    """
    time = wave["time"]
    level = vdd / 2
    refb = measure.crossings(time, wave["v(refb)"], level)
    fb = measure.crossings(time, wave["v(fb)"], level)
    mux = measure.crossings(time, wave["v(xring.n1)"], level, rising=False)
    out_period = period / RATIO
    if fb.size < 2 * len(rising) or mux.size < 2 * len(rising):
        raise BenchError(f"{fb.size} ring edges and {mux.size} mux edges for {len(rising)} comparisons")
    rows = []
    for index, edge in enumerate(rising):
        after = refb[(refb > edge) & (refb < edge + out_period)]
        if after.size != 1:
            raise BenchError(f"{after.size} refb edges after reference edge {index}")
        t_refb = after[0]
        t_fb = fb[np.argmin(abs(fb - t_refb))]
        if abs(t_fb - t_refb) > reach * out_period:
            raise BenchError(f"no ring edge near reference edge {index}")
        window = (time >= edge - period / 2) & (time <= edge + period / 2)
        charge = np.trapezoid(wave["i(vhold)"][window], time[window])
        injected = mux[mux > t_refb]
        before = fb[(fb < t_fb - out_period / 2) & (fb > edge - period / 2)]
        if injected.size == 0 or before.size == 0:
            raise BenchError(f"the mux passed no edge at comparison {index}")
        own = mux[mux > before[-1]]
        early = np.interp(min(edge + period, time[-1]), time, wave["v(early)"])
        if abs(early - level) < 0.8 * level:
            raise BenchError(f"early is at {early:.3f} V, between its levels, when read at comparison {index}")
        early = early > level
        rows.append((t_fb - t_refb, charge, injected[0] - t_refb, own[0] - before[-1], early))
    return [np.array(column) for column in zip(*rows)]


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
def trim_search(error_at_zero, step, balance):
    """Successive approximation from 100000 (offset binary), as the logic runs it.

    error_at_zero and step give the detector error at the lock point for each code.
    early is 1 where that error lies above the arbiter's balance point, and a set
    bit is kept while early asks for a later ring, which a positive code gives.
    """
    offset = 0
    for bit in range(5, -1, -1):
        trial = offset | (1 << bit)
        code = trial - 32
        early = error_at_zero + code * step > balance
        keep = early if step < 0 else not early
        if keep:
            offset = trial
    return offset - 32


def balance_point(skews, decisions):
    """Skew at which the captured early flips from 0 to 1."""
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order]
    flips = [index for index in range(len(skews) - 1) if decisions[index] != decisions[index + 1]]
    if len(flips) != 1 or not decisions[-1]:
        raise BenchError(f"early does not flip once from 0 to 1 across the skews: {list(map(int, decisions))}")
    return 0.5 * (skews[flips[0]] + skews[flips[0] + 1])


def injection_share(skews, delay_ref, lock):
    """Share of a refb shift that reaches the mux output, fitted over lock +-SPAN_PS.

    The ring edge is fixed and refb moves by minus the skew, so the mux output
    follows refb in full where its delay after refb does not change with skew.
    """
    span, slack = SPAN_PS * 1e-12, SLACK_PS * 1e-12
    near = abs(skews - lock) <= span + slack
    if not (np.any(near & (skews <= lock - span + slack)) and np.any(near & (skews >= lock + span - slack))):
        raise BenchError(f"no skews near {(lock - span) * 1e12:.1f} and {(lock + span) * 1e12:.1f} ps for the injection share")
    return 1 - np.polyfit(skews[near], delay_ref[near], 1)[0]


def span_skews(skews, lock):
    """Skews still needed at lock +-SPAN_PS, in ps."""
    wanted = [lock * 1e12 - SPAN_PS, lock * 1e12 + SPAN_PS]
    return [value for value in wanted if not np.any(abs(skews * 1e12 - value) <= SLACK_PS)]


def placed_skews(wanted, seen, placed):
    """Skews to place, in ps, for skews WANTED as seen at the detector.

    The detector sees fb - refb, which differs from the placed ring edge by the
    replica's and the stage's delays, so a further run is placed by the mean
    difference that the first run showed.
    """
    seen, placed = np.asarray(seen) * 1e12, np.asarray(placed, dtype=float)
    if seen.size != placed.size or seen.size == 0:
        raise BenchError(f"{seen.size} skews seen for {placed.size} placed")
    offset = float(np.mean(seen - placed))
    return [value - offset for value in wanted]


def balance_skews(skews, early):
    """Further skews in ps where early does not flip inside them, or flips across a gap over GAP_PS."""
    order = np.argsort(skews)
    skews, early = skews[order] * 1e12, early[order]
    if early.all():
        return [skews[0] - step for step in EXTRA_PS]
    if not early.any():
        return [skews[-1] + step for step in EXTRA_PS]
    flips = [index for index in range(len(skews) - 1) if early[index] != early[index + 1]]
    if len(flips) != 1:
        return []
    low, high = skews[flips[0]], skews[flips[0] + 1]
    if high - low <= GAP_PS:
        return []
    count = int(np.ceil((high - low) / GAP_PS))
    return list(low + (high - low) * np.arange(1, count) / count)
