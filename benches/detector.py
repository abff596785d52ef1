# ==============================================================================
# detector.py  --  static phase error of the injected edge, with trim
# ==============================================================================
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure                                                   # noqa: E402
import standins                                                  # noqa: E402
from detfixture import (EXTRA_RUNS, RATIO, SKEWS_PS, Fixture, balance_point, balance_skews,  # noqa: E402
                        comparisons, drawn, fixture_circuit, injection_share, placed_skews, span_skews, trim_search)
from mdllbench import (ROOT, check_lines, checked, curve_at, curve_points, preset_voltage, search_lines,  # noqa: E402
                       searched, voltage_at)
from spicerun import BenchError, corner, report  # noqa: E402
from spicesession import Session  # noqa: E402

RESET_GAP = 30e-12                              # least t_rst - D
ON_LEVEL  = 0.1                                 # share of the supply from the rail that counts as on
REACH     = 31                                  # trim codes either side of zero


# ------------------------------------------------------------------------------
# Band search on the fixture's devices
# ------------------------------------------------------------------------------
# ngspice draws the kit's mismatch numbers device by device in netlist order, so the band search
# runs on the fixture's own lines up to its clock-tree load, with stage 4 on out as the MDLL has
# it. A driver whose output the closed ring does not take is replaced by its draws alone. The
# stand-ins for the detector and divider loads on fb, refb and sel come after the load, where
# their own draws leave the ring's numbers as they are.
def driver_draws():
    """A cell without ports that takes the draws of bench_driver."""
    _, body = standins.subckt((ROOT / "benches" / "driver.spice").read_text(), "bench_driver")
    lines = [".subckt bench_driver_draws"]
    for words in body:
        name, _, cell, parameters = standins.instance(words)
        lines.append(f"{name} {standins.draws_cell('bench_driver', name, cell, parameters)}")
    return [*standins.draw_cells(), *lines, ".ends bench_driver_draws"]


def search_deck(vdd, netlist):
    """Probe and lines of the closed ring, drawn as the fixture draws it."""
    fixture = fixture_circuit(vdd).split("\n")
    starts = [line.split()[0] if line.split() else "" for line in fixture]
    if starts.count("xring") != 1 or starts.count("xload") != 1 or starts.index("xring") > starts.index("xload"):
        raise BenchError("the fixture holds no single ring followed by the clock-tree load")
    ring_line = fixture[starts.index("xring")].split()
    if ring_line.count("drive") != 1:
        raise BenchError("the fixture's ring takes no single drive net")
    taken = set(ring_line[1:-1]) - {"drive"}

    lines = []
    for line in fixture[:starts.index("xload") + 1]:
        words = line.split()
        if words[-1:] == ["bench_driver"] and words[2] not in taken:
            lines.append(f"{words[0]}_draws bench_driver_draws")
        elif words[:1] == ["xring"]:
            lines.append(" ".join("out" if word == "drive" else word for word in words))
        else:
            lines.append(line)
    return "fb", [
        *lines,
        *standins.detector_inputs(netlist),
        *standins.divider_inputs(netlist),
        *[line for line in fixture if line.startswith("vhold ")],
        *driver_draws(),
        "* one bubble in the ring, so it starts in its fundamental mode",
        f".ic v(out)=0 v(fb)=0 v(xring.n4)={vdd}",
    ]


def drawn_probes(netlist):
    """delvto of the ring's first kit transistor and the clock buffer's last, which bound the draws
    that the search deck shares with the fixture."""
    text = Path(netlist).read_text()
    probes = []
    for instance, cell, which in (("xring", "ring_open", 0), ("xbuffer", "clock_buffer", -1)):
        _, body = standins.subckt(text, cell)
        devices = [standins.instance(words) for words in body if words[0].startswith("x")]
        devices = [(name, kind) for name, _, kind, _ in devices if standins.KIT_MOS.match(kind)]
        if not devices:
            raise BenchError(f"the {cell} subckt holds no kit transistor")
        name, kind = devices[which]
        probes.append(f"@m.{instance}.{name}.m{kind}[delvto]")
    return probes


def same_draws(search, fixture, probes):
    for probe, searched_value, fixture_value in zip(probes, search, fixture, strict=True):
        if searched_value != fixture_value:
            raise BenchError(f"the search deck drew {probe} = {searched_value:.6g}, the fixture {fixture_value:.6g}")


def agreement_pct(searched_freq, fixture_freq):
    """The fixture ring's frequency against the searched one, in %."""
    if not (searched_freq > 0 and fixture_freq > 0):
        raise BenchError(f"ring frequencies {searched_freq:.6g} and {fixture_freq:.6g} Hz are not both positive")
    return 100 * (fixture_freq / searched_freq - 1)


def search(where, preset, targets, volts):
    """Band, vctl, the searched ring's frequency and the closed ring's frequency at that point for
    each target, and the probes' mismatch numbers, all on the closed ring in one process."""
    vdd = where["vdd"]
    probe, body = search_deck(vdd, where["netlist"])
    probes = drawn_probes(where["netlist"])
    session = Session("ring_search", "\n".join([*body, f".save v({probe})"]), where,
                      title="band search on the fixture's devices")
    try:
        log = session.run(["set num_threads=1", "set noaskquit", "option numdgt=12",
                           *[f"print {name}" for name in probes]])
        mismatch = drawn(log, probes)
        log = session.run(search_lines(probe, vdd, preset, targets, volts, short_runs=True))
        if "non-existent node" in log:
            raise BenchError("a node of the ring's bubble is missing from the search deck")
        found = []
        for index, (target, (code, _, curve)) in enumerate(zip(targets, searched(log, targets, volts, preset))):
            vctl = voltage_at(volts, curve, target, preset)
            label = f"check {index}"
            closed = checked(session.run(check_lines(probe, vdd, code, vctl, target, label)), label)
            found.append((code, vctl, curve_at(volts, curve, vctl), closed))
    finally:
        session.close()
    return found, probes, mismatch


def detector_timing(wave, rising, period, vdd, skew):
    """D of both channels, t_rst and t_on at the comparison whose skew is nearest SKEW.

    Every time runs from the flip-flop output that starts it: D from up (dn) to
    its delayed copy, t_rst from the later of up and dn to the first of them
    falling, and t_on from up (dn) until the switch's gate is within ON_LEVEL of
    its rail.
    """
    time = wave["time"]
    skews = comparisons(wave, rising, period, vdd)[0]
    start = rising[int(np.argmin(abs(skews - skew)))]
    stop = start + period / 2

    def edge(net, upward, after, level=vdd / 2):
        found = measure.crossings(time, wave[f"v(xdetector.{net})"], level, rising=upward)
        found = found[(found > after) & (found < stop)]
        if found.size == 0:
            raise BenchError(f"no {'rising' if upward else 'falling'} edge of {net} at the comparison near {skew * 1e12:.1f} ps")
        return found[0]

    t_up, t_dn = edge("up", True, start), edge("dn", True, start)
    second = max(t_up, t_dn)
    delays = (edge("upd", True, t_up) - t_up, edge("dnd", True, t_dn) - t_dn)
    reset = min(edge("up", False, second), edge("dn", False, second)) - second
    on = max(edge("gup_vctl", False, t_up, ON_LEVEL * vdd) - t_up, edge("gdn_vctl", True, t_dn, (1 - ON_LEVEL) * vdd) - t_dn)
    return delays, reset, on


def select_lead(wave, rising, period, vdd, skew):
    """Time by which the mux select has settled ahead of refb at the comparison whose skew is nearest SKEW.

    The select has settled once sel_i is above 90% and selb_i below 10% of the
    supply. A select still moving when refb crosses gives minus the time until
    it settles.
    """
    time, level = wave["time"], vdd / 2
    skews = comparisons(wave, rising, period, vdd)[0]
    edge = rising[int(np.argmin(abs(skews - skew)))]
    refb = measure.crossings(time, wave["v(refb)"], level)
    refb = refb[(refb > edge) & (refb < edge + period / RATIO)]
    if refb.size != 1:
        raise BenchError(f"{refb.size} refb edges after the reference edge at {edge * 1e9:.3f} ns")
    settled = []
    for name, threshold, rising_edge in (("v(xring.sel_i)", 0.9, True), ("v(xring.selb_i)", 0.1, False)):
        crossings = measure.crossings(time, wave[name], threshold * vdd, rising=rising_edge)
        crossings = crossings[(crossings > refb[0] - period / RATIO) & (crossings < refb[0] + period / RATIO)]
        if crossings.size == 0:
            raise BenchError(f"{name} does not settle within an output period of refb at {refb[0] * 1e9:.3f} ns")
        settled.append(crossings[0])
    return refb[0] - max(settled)


def figures(runs, period, vdd, trim_current):
    """Figures from the comparisons of one or more fixture runs, given as (wave, rising) pairs.

    Prints them and returns the injection share.
    """
    columns = [comparisons(wave, rising, period, vdd) for wave, rising in runs]
    skews, charges, delay_ref, delay_own, early = (np.concatenate(column) for column in zip(*columns))
    balance = balance_point(skews, early)

    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise BenchError("the net charge does not rise with the ring's lag")
    lock = -intercept / slope
    step = -trim_current * period / slope                   # lock point shift per code

    # the first burst follows steady running, so its own-edge delay stands for the ring's
    errors = delay_ref - delay_own[0] - skews
    error_slope, error_intercept = np.polyfit(skews, errors, 1)
    chosen = trim_search(lock, step, balance)
    trimmed = lock + chosen * step
    residual = charges - (slope * skews + intercept)
    untrimmed = abs(error_slope * lock + error_intercept)
    reach = abs(error_slope * step) * REACH
    share = injection_share(skews, delay_ref, lock)
    delays, reset, on = detector_timing(*runs[0], period, vdd, lock)
    lead = select_lead(*runs[0], period, vdd, lock)

    report("arbiter_balance_ps", balance * 1e12)
    report("detector_error_ps", lock * 1e12)
    report("mux_skew_ps", (error_slope * lock + error_intercept - lock) * 1e12)
    report("untrimmed_error_ps", untrimmed * 1e12)
    report("trim_code", chosen)
    report("trim_step_ps", abs(error_slope * step) * 1e12)
    report("trim_range_ps", reach * 1e12)
    report("trim_cover_ps", (reach - untrimmed) * 1e12)
    report("charge_fit_ps", np.sqrt(np.mean(residual ** 2)) / slope * 1e12, 3)
    report("trimmed_error_ps", abs(error_slope * trimmed + error_intercept) * 1e12)
    report("beta", share, 4)
    report("select_lead_ps", lead * 1e12)
    report("delay_up_ps", delays[0] * 1e12)
    report("delay_dn_ps", delays[1] * 1e12)
    report("reset_ps", reset * 1e12)
    report("switch_on_ps", on * 1e12)
    report("on_margin_ps", (min(delays) - on) * 1e12)
    report("reset_margin_ps", (reset - RESET_GAP - max(delays)) * 1e12)
    return share


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-mhz", type=float, nargs="+", default=[80.0, 40.0])
    references = [value * 1e6 for value in parser.parse_args().ref_mhz]
    where = corner()
    vdd = where["vdd"]
    preset = preset_voltage(where)
    report("preset_v", preset)
    volts = curve_points(preset)
    found, probes, mismatch = search(where, preset, [RATIO * f_ref for f_ref in references], volts)
    shares = []
    fixture = Fixture(where, short_runs=True)
    try:
        same_draws(mismatch, fixture.mismatch(probes), probes)
        for f_ref, (code, vctl, searched_freq, fixture_freq) in zip(references, found):
            report("band", code)
            report("vctl_lock_v", vctl, 4)
            report("searched_ring_mhz", searched_freq / 1e6, 6)
            report("fixture_ring_mhz", fixture_freq / 1e6, 6)
            report("ring_agreement_pct", agreement_pct(searched_freq, fixture_freq), 3)
            label = f"ref{f_ref / 1e6:.0f}"
            wave, rising, trim_current = fixture.run(f_ref, code, vctl, label)
            runs = [(wave, rising)]

            # further runs where early does not flip finely inside the skews, or lock +-SPAN_PS is missing
            # A lock point far outside the first skews is extrapolated, so a second further
            # run takes lock +-SPAN_PS again from the fit over every skew run so far.
            for attempt in range(1, EXTRA_RUNS + 1):
                columns = [comparisons(run_wave, run_rising, 1 / f_ref, vdd) for run_wave, run_rising in runs]
                skews, charges, _, _, early = (np.concatenate(column) for column in zip(*columns))
                slope, intercept = np.polyfit(skews, charges, 1)
                wanted = balance_skews(skews, early) + span_skews(skews, -intercept / slope)
                extra = placed_skews(wanted, columns[0][0], SKEWS_PS)
                if not wanted:
                    break
                wave, rising, _ = fixture.run(f_ref, code, vctl, f"{label}_extra{attempt}", tuple(extra), trim=False)
                runs.append((wave, rising))
            shares.append(figures(runs, 1 / f_ref, vdd, trim_current))
    finally:
        fixture.close()

    report("injection_pct", 100 * min(shares), 4)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    report("cpu_s", sum(item.ru_utime + item.ru_stime for item in usage), 4)

if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
