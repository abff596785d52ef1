# ==============================================================================
# test_detector.py  --  known-answer tests of the detector bench's figures
# ==============================================================================
import numpy as np
import pytest

from detector import detector_timing, figures, select_lead
from detfixture import (TRIM_TEST, Fixture, balance_point, balance_skews, comparisons, injection_share, placed_skews,
                        span_skews, stimulus, trim_current, trim_search)
from spicerun import BenchError

VDD     = 1.8
PERIOD  = 12.5e-9
OUT     = PERIOD / 8
EDGE    = 20e-12
STEP    = 1e-12


def ramps(events, stop):
    """Waveform from (crossing time, new level) events, each a ramp of EDGE centred on its time."""
    times, levels, level = [0.0], [0.0], 0.0
    for at, new in sorted(events):
        times += [at - EDGE / 2, at + EDGE / 2]
        levels += [level, new]
        level = new
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times + [stop], levels + [level])


def fixture_wave(skews, charges, delay_ref=220e-12, delay_own=205e-12, balance=1e-12, beta=1.0,
                 delays=(200e-12, 190e-12), reset=260e-12, switch=(30e-12, 40e-12), lead=(300e-12, 280e-12)):
    """Comparisons at 80 MHz with known skews, net charges, mux delays and detector timing.

    The mux output follows refb by the share beta and the ring edge by the rest.
    up and dn rise 50 ps after refb and fb, their delayed copies DELAYS later,
    both fall RESET after the later of them, and the switch gates cross half the
    supply SWITCH after up and dn. sel_i reaches 90% and selb_i 10% of the
    supply LEAD ahead of refb, and both return a quarter output period after it.
    """
    rising = 2e-9 + PERIOD * (1 + np.arange(len(skews)))
    stop = rising[-1] + PERIOD
    nets = {name: [] for name in ("refb", "fb", "mux", "sel", "selb", "early", "up", "dn", "upd", "dnd", "gup", "gdn")}
    pulses = []
    for edge, skew, charge in zip(rising, skews, charges):
        t_refb = edge + 300e-12
        t_fb = t_refb + skew
        t_mux = t_refb + delay_ref + (1 - beta) * skew
        nets["refb"] += [(t_refb, VDD), (edge + PERIOD / 2 + 300e-12, 0.0)]
        nets["fb"] += [(t_fb - OUT, VDD), (t_fb - OUT / 2, 0.0), (t_fb, VDD), (t_fb + OUT / 2, 0.0)]
        nets["mux"] += [(t_fb - OUT + delay_own, 0.0), (t_fb - OUT / 2 + delay_own, VDD),
                        (t_mux, 0.0), (t_fb + OUT / 2 + delay_own, VDD)]
        nets["early"] += [(edge + 1e-9, VDD if skew > balance else 0.0)]
        # ramps are 20 ps wide, so 90% and 10% come 8 ps past the ramp's middle
        nets["sel"] += [(t_refb - lead[0] - 8e-12, VDD), (t_refb + OUT / 4, 0.0)]
        nets["selb"] += [(t_refb - lead[1] - 8e-12, 0.0), (t_refb + OUT / 4, VDD)]
        t_up, t_dn = t_refb + 50e-12, t_fb + 50e-12
        t_reset = max(t_up, t_dn) + reset
        nets["up"] += [(t_up, VDD), (t_reset, 0.0)]
        nets["dn"] += [(t_dn, VDD), (t_reset, 0.0)]
        nets["upd"] += [(t_up + delays[0], VDD), (t_reset + delays[0], 0.0)]
        nets["dnd"] += [(t_dn + delays[1], VDD), (t_reset + delays[1], 0.0)]
        nets["gup"] += [(t_up + switch[0], 0.0), (t_reset + switch[0], VDD)]
        nets["gdn"] += [(t_dn + switch[1], VDD), (t_reset + switch[1], 0.0)]
        pulses.append((t_refb + 500e-12, charge / 100e-12))
    time, refb_v = ramps(nets["refb"], stop)
    current = np.zeros_like(time)
    for start, amps in pulses:
        current[(time >= start) & (time < start + 100e-12)] = amps
    wave = {
        "time": time,
        "v(refb)": refb_v,
        "v(fb)": ramps(nets["fb"], stop)[1],
        "v(xring.n1)": ramps([(0.0, VDD)] + nets["mux"], stop)[1],
        "v(early)": ramps(nets["early"], stop)[1],
        "v(xring.sel_i)": ramps(nets["sel"], stop)[1],
        "v(xring.selb_i)": ramps([(0.0, VDD)] + nets["selb"], stop)[1],
        "i(vhold)": current,
        "v(xdetector.gup_vctl)": ramps([(0.0, VDD)] + nets["gup"], stop)[1],
        "v(xdetector.gdn_vctl)": ramps(nets["gdn"], stop)[1],
    }
    for name in ("up", "dn", "upd", "dnd"):
        wave[f"v(xdetector.{name})"] = ramps(nets[name], stop)[1]
    return wave, rising


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def test_comparisons_known_values():
    skews = np.array([0.0, -9e-12, -3e-12, 3e-12, 9e-12])
    charges = 0.05e-15 * skews / 1e-12 - 0.2e-15
    wave, rising = fixture_wave(skews, charges)
    found, charge, delay_ref, delay_own, early = comparisons(wave, rising, PERIOD, VDD)
    assert found == pytest.approx(skews, abs=0.05e-12)
    assert charge == pytest.approx(charges, rel=0.02, abs=0.002e-15)
    assert delay_ref == pytest.approx(np.full(5, 220e-12), abs=0.05e-12)
    assert delay_own == pytest.approx(np.full(5, 205e-12), abs=0.05e-12)
    assert list(early) == [False, False, False, True, True]


def test_comparisons_missing_ring_edge():
    skews = np.array([0.0, 3e-12])
    wave, rising = fixture_wave(skews, np.zeros(2))
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        comparisons(wave, rising, PERIOD, VDD)


def test_comparisons_read_early_at_the_run_end():
    skews = np.array([0.0, -9e-12, 9e-12])
    wave, rising = fixture_wave(skews, np.zeros(3))
    kept = wave["time"] <= rising[-1] + PERIOD / 2
    short = {name: values[kept] for name, values in wave.items()}
    assert list(comparisons(short, rising, PERIOD, VDD)[4]) == [False, False, True]


@pytest.mark.parametrize("level", [0.5, 0.15, 0.85])
def test_comparisons_early_between_levels(level):
    wave, rising = fixture_wave(np.array([0.0, 9e-12]), np.zeros(2))
    wave["v(early)"] = np.full_like(wave["time"], level * VDD)
    with pytest.raises(BenchError):
        comparisons(wave, rising, PERIOD, VDD)


def printed_figures(text):
    found = {}
    for line in text.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def test_figures_lock_and_trim(capsys):
    # charge 0.05 fC a ps of lag, zero at +4 ps; trim moves the lock by -1.2 ps a code
    skews = np.array([0.0, -20e-12, -6e-12, 3e-12, 9e-12, 20e-12])
    charges = 0.05e-15 * (skews / 1e-12 - 4.0)
    wave, rising = fixture_wave(skews, charges)
    share = figures([(wave, rising)], PERIOD, VDD, trim_current=0.05e-15 * 1.2 / PERIOD)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["detector_error_ps"] == pytest.approx(4.0, abs=0.1)
    # early flips between the 0 and 3 ps comparisons, and two codes bring the lock to 1.6 ps
    assert printed["arbiter_balance_ps"] == pytest.approx(1.5, abs=0.01)
    assert printed["trim_code"] == 2
    # the mux passes the injected edge 15 ps late against the ring's own edge
    assert printed["untrimmed_error_ps"] == pytest.approx(15.0 - 4.0, abs=0.2)
    assert printed["trimmed_error_ps"] == pytest.approx(15.0 - 1.6, abs=0.2)
    # full injection, so a code moves the mux output by the whole 1.2 ps
    assert share == pytest.approx(1.0, abs=0.01)
    assert printed["trim_step_ps"] == pytest.approx(1.2, abs=0.02)
    assert printed["trim_range_ps"] == pytest.approx(31 * 1.2, abs=0.5)
    assert printed["trim_cover_ps"] == pytest.approx(31 * 1.2 - 11.0, abs=0.5)
    assert printed["reset_margin_ps"] == pytest.approx(260 - 30 - 200, abs=0.5)
    assert printed["select_lead_ps"] == pytest.approx(280, abs=0.5)


def test_figures_weak_injection(capsys):
    # a quarter of a refb shift reaches the mux output, so a code moves it by 0.3 ps
    skews = np.array([0.0, -20e-12, -6e-12, 3e-12, 9e-12, 20e-12])
    charges = 0.05e-15 * (skews / 1e-12 - 4.0)
    wave, rising = fixture_wave(skews, charges, beta=0.25)
    share = figures([(wave, rising)], PERIOD, VDD, trim_current=0.05e-15 * 1.2 / PERIOD)
    printed = printed_figures(capsys.readouterr().out)
    assert share == pytest.approx(0.25, abs=0.01)
    assert printed["beta"] == pytest.approx(0.25, abs=0.01)
    assert printed["trim_step_ps"] == pytest.approx(0.3, abs=0.02)


# ------------------------------------------------------------------------------
# Injection share
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("beta", [1.0, 0.25, 0.9])
def test_injection_share_known(beta):
    skews = np.array([-20e-12, -6e-12, 0.0, 3e-12, 20e-12])
    delay_ref = 180e-12 + (1 - beta) * skews
    assert injection_share(skews, delay_ref, 0.0) == pytest.approx(beta, abs=1e-6)


def test_injection_share_sign():
    # a mux delay that falls with the ring's lag is a share above 1, never a weak one
    skews = np.array([-20e-12, 0.0, 20e-12])
    assert injection_share(skews, 180e-12 - 0.75 * skews, 0.0) == pytest.approx(1.75, abs=1e-6)


def test_injection_share_only_near_lock():
    # a skew far from lock is left out of the fit
    skews = np.array([-20e-12, 0.0, 20e-12, 100e-12])
    delay_ref = np.where(skews > 50e-12, 300e-12, 180e-12)
    assert injection_share(skews, delay_ref, 0.0) == pytest.approx(1.0, abs=1e-6)


def test_injection_share_missing_side():
    skews = np.array([-6e-12, 0.0, 3e-12, 20e-12])
    with pytest.raises(BenchError):
        injection_share(skews, np.full(4, 180e-12), 0.0)


def test_span_skews():
    assert span_skews(np.array([-20e-12, 0.0, 20e-12]), 8e-12) == []
    assert span_skews(np.array([-20e-12, 0.0, 20e-12]), 45e-12) == pytest.approx([65.0])
    assert span_skews(np.array([-20e-12, 0.0, 20e-12]), -15e-12) == pytest.approx([-35.0])


# ------------------------------------------------------------------------------
# Select lead
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("lead, worst", [((300e-12, 280e-12), 280e-12), ((120e-12, 150e-12), 120e-12)])
def test_select_lead_known(lead, worst):
    wave, rising = fixture_wave(np.array([0.0, -20e-12, 20e-12]), np.zeros(3), lead=lead)
    assert select_lead(wave, rising, PERIOD, VDD, 0.0) == pytest.approx(worst, abs=0.5e-12)


def test_select_lead_late_select():
    # a select that settles 50 ps after refb gives -50 ps, not the settling of the cycle before
    wave, rising = fixture_wave(np.array([0.0, 20e-12]), np.zeros(2), lead=(300e-12, -50e-12))
    assert select_lead(wave, rising, PERIOD, VDD, 20e-12) == pytest.approx(-50e-12, abs=0.5e-12)


def test_select_lead_missing_select():
    wave, rising = fixture_wave(np.array([0.0, 20e-12]), np.zeros(2))
    wave["v(xring.sel_i)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        select_lead(wave, rising, PERIOD, VDD, 0.0)


# ------------------------------------------------------------------------------
# Detector timing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("delays", [(200e-12, 190e-12), (190e-12, 200e-12)])
def test_detector_timing_known(delays):
    skews = np.array([0.0, -20e-12, 20e-12])
    wave, rising = fixture_wave(skews, np.zeros(3), delays=delays, switch=(30e-12, 40e-12))
    found, reset, on = detector_timing(wave, rising, PERIOD, VDD, 20e-12)
    assert found == pytest.approx(delays, abs=0.2e-12)
    assert reset == pytest.approx(260e-12, abs=0.2e-12)
    # the gate of a 20 ps ramp is within a tenth of its rail 8 ps after it crosses half way
    assert on == pytest.approx(48e-12, abs=0.2e-12)


def test_detector_timing_slow_switch_wins():
    wave, rising = fixture_wave(np.array([0.0]), np.zeros(1), switch=(90e-12, 40e-12))
    assert detector_timing(wave, rising, PERIOD, VDD, 0.0)[2] == pytest.approx(98e-12, abs=0.2e-12)


def test_detector_timing_missing_net():
    wave, rising = fixture_wave(np.array([0.0, 3e-12]), np.zeros(2))
    wave["v(xdetector.dnd)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        detector_timing(wave, rising, PERIOD, VDD, 0.0)


# ------------------------------------------------------------------------------
# Arbiter balance
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_balance_between_flipping_skews(order):
    skews = np.array([-9.0, -3.0, 0.0, 3.0, 9.0])[::order]
    decisions = (skews > 1.0)
    assert balance_point(skews, decisions) == pytest.approx(1.5)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [1, 1, 0, 0], [0, 1, 0, 1]])
def test_balance_garbled(decisions):
    with pytest.raises(BenchError):
        balance_point(np.array([-9.0, -3.0, 3.0, 9.0]), np.array(decisions, dtype=bool))


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("error, step", [(10.0, -1.0), (-10.0, 1.0), (25.0, -2.5), (-3.3, 0.7)])
def test_trim_search_lands_on_balance(error, step):
    code = trim_search(error, step, 0.0)
    assert abs(error + code * step) <= abs(step)


def test_trim_search_sign_of_code():
    assert trim_search(10.0, -1.0, 0.0) > 0
    assert trim_search(-10.0, -1.0, 0.0) < 0


def test_trim_search_end_of_range():
    assert trim_search(100.0, -1.0, 0.0) == 31
    assert trim_search(-100.0, -1.0, 0.0) == -32


# ------------------------------------------------------------------------------
# Further skews for the balance
# ------------------------------------------------------------------------------
def test_balance_skews_fill_wide_gap():
    skews = np.array([0.0, -20e-12, -6e-12, 3e-12])
    extra = balance_skews(skews, skews > -10e-12)
    assert extra == pytest.approx([-13.0], abs=0.01)


def test_balance_skews_fine_gap():
    skews = np.array([0.0, -6e-12, 3e-12, 9e-12])
    assert balance_skews(skews, skews > 1e-12) == []


@pytest.mark.parametrize("value, expected", [(True, [-25.0, -32.0, -40.0, -50.0]), (False, [25.0, 32.0, 40.0, 50.0])])
def test_balance_skews_beyond(value, expected):
    skews = np.array([0.0, -20e-12, 20e-12])
    assert balance_skews(skews, np.full(3, value)) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Trim current
# ------------------------------------------------------------------------------
def held_wave(first):
    return {"time": np.array([0.0, 1e-12]), "i(vhold)": np.array([first, 5e-6])}


@pytest.mark.parametrize("at_code, at_zero", [(1.7e-7, 3e-12), (3e-12, 1.7e-7)])
def test_trim_current_known(at_code, at_zero):
    # the code's operating point less the transient's first point, a code at a time, either sign
    log = f"Doing analysis\ni(vhold) = {at_code:.12e}\n"
    assert trim_current(log, held_wave(at_zero)) == pytest.approx((at_code - at_zero) / TRIM_TEST, rel=1e-9)


@pytest.mark.parametrize("log", ["no value\n", "i(vhold) = 1e-7\ni(vhold) = 2e-7\n", "i(vhold) = garbled\n"])
def test_trim_current_garbled_log(log):
    with pytest.raises(BenchError):
        trim_current(log, held_wave(0.0))


def test_trim_current_late_first_point():
    wave = held_wave(0.0)
    wave["time"] = wave["time"] + 1e-12
    with pytest.raises(BenchError):
        trim_current("i(vhold) = 1e-7\n", wave)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("skews", [(0, 5), (5, -12)])
def test_stimulus_places_ring_edges(skews):
    reference, edges, inject, rising = stimulus(1 / PERIOD, skews)
    assert list(rising) == pytest.approx(list(2e-9 + PERIOD * np.arange(1, 3)))
    assert len(reference) == 4
    rises = [time for time, level in edges if level == 1]
    compared = [rises[2], rises[4]]
    assert compared[0] - rising[0] == pytest.approx(skews[0] * 1e-12, abs=1e-15)
    assert compared[1] - rising[1] == pytest.approx(skews[1] * 1e-12, abs=1e-15)
    assert rises[1] == pytest.approx(compared[0] - OUT, abs=1e-15)
    # two cycles ahead of the first comparison, one ahead of the next, each edge and its fall
    assert len(edges) == 2 * (3 + 2)
    assert [level for _, level in inject] == [1, 0, 1, 0]
    assert inject[1][0] == pytest.approx(rising[0] + PERIOD / 4)


class RecordedSession:
    """Takes the fixture's commands and writes a small waveform file for its wrdata."""

    def __init__(self, folder):
        self.folder, self.commands = folder, []

    def run(self, commands):
        self.commands += commands
        for command in commands:
            if command.startswith("wrdata"):
                (self.folder / command.split()[1]).write_text("time i(vhold)\n0 0\n1e-9 0\n")
        return ""


@pytest.mark.parametrize("short_runs, stop", [(False, 2e-9 + 4 * PERIOD), (True, 2e-9 + 3.5 * PERIOD)])
def test_fixture_run_stops(tmp_path, short_runs, stop):
    fixture = Fixture.__new__(Fixture)
    fixture.where, fixture.short_runs = {"vdd": VDD, "dir": tmp_path}, short_runs
    fixture.session = RecordedSession(tmp_path)
    _, rising, _ = fixture.run(1 / PERIOD, 2, 1.1, "probe", skews=(0, 5, -5), trim=False)
    tran = [command.split() for command in fixture.session.commands if command.startswith("tran")]
    assert len(tran) == 1
    assert float(tran[0][2]) == pytest.approx(stop, rel=1e-6)
    # the last charge window ends at or before the stop
    assert rising[-1] + PERIOD / 2 <= float(tran[0][2]) * (1 + 1e-6)


def test_placed_skews_take_off_the_seen_offset():
    seen = np.array([10.0, -10.0, 30.0]) * 1e-12
    assert placed_skews([-40.0, 25.0], seen, (0, -20, 20)) == pytest.approx([-50.0, 15.0])
    assert placed_skews([-40.0], seen - 20e-12, (0, -20, 20)) == pytest.approx([-30.0])
    assert placed_skews([], seen, (0, -20, 20)) == []


def test_placed_skews_need_every_skew():
    with pytest.raises(BenchError):
        placed_skews([5.0], np.array([1e-12]), (0, -20))
    with pytest.raises(BenchError):
        placed_skews([5.0], np.array([]), ())
