# ==============================================================================
# test_mdllbench.py  --  known-answer tests of the band characterisation fit
# ==============================================================================
import subprocess

import pytest

from mdllbench import CURVE_SHORT, PERIODS, SETTLE, THRESHOLD, _characterised, _run_lines, characterise, voltage_at
from spicerun import ERRORS, BenchError

VDD = 1.8


def test_voltage_on_a_line():
    volts = [0.95, 1.05, 1.25]
    freqs = [500e6 + 1e9 * (volts[k] - 0.95) for k in range(3)]
    assert voltage_at(volts, freqs, 640e6, 1.25) == pytest.approx(1.09, abs=1e-4)


def test_voltage_from_two_points_either_order():
    assert voltage_at([0.95, 1.15], [600e6, 700e6], 640e6, 1.25) == pytest.approx(1.03, abs=1e-4)
    assert voltage_at([1.15, 0.95], [700e6, 600e6], 640e6, 1.25) == pytest.approx(1.03, abs=1e-4)


def test_voltage_on_a_bent_curve():
    volts = [0.8, 1.0, 1.2]
    freqs = [4e8 * v * v for v in volts]
    assert voltage_at(volts, freqs, 4e8 * 1.1 ** 2, 1.25) == pytest.approx(1.1, abs=1e-4)


def test_voltage_out_of_reach():
    with pytest.raises(BenchError):
        voltage_at([0.95, 1.25], [500e6, 600e6], 640e6, 1.25)


# ------------------------------------------------------------------------------
# Free-running frequency
# ------------------------------------------------------------------------------
def free_run(tmp_path, period, slowest, fall=None, counted=None):
    """Echoed frequency of _run_lines on a pulse of PERIOD on fb, and the log."""
    width = (fall or period / 2) - 50e-12
    deck = "\n".join([
        "* free-running frequency",
        f"vfb fb 0 pulse(0 {VDD} 0 50p 50p {width:.4e} {period:.4e})",
        "rfb fb 0 1k",
        ".control",
        "set num_threads=1",
        *_run_lines("fb", VDD, slowest, "run 0", ["echo decided $&f"], None, counted),
        ".endc",
        ".end",
    ])
    (tmp_path / "run.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not ERRORS.search(log), log
    values = [line.split()[2] for line in log.split("\n") if line.startswith("run 0 ")]
    assert len(values) == 1, log
    return float(values[0]), log


def test_free_run_known_frequency(tmp_path):
    f, log = free_run(tmp_path, 2e-9, 300e6)
    assert f == pytest.approx(500e6, rel=1e-3)
    assert "decided" in log


def test_free_run_counts_rising_edges_only(tmp_path):
    # a 20% duty cycle must not read as twice the frequency
    f, _ = free_run(tmp_path, 2e-9, 300e6, fall=0.4e-9)
    assert f == pytest.approx(500e6, rel=1e-3)


def test_free_run_too_slow_reads_as_slow(tmp_path):
    # fewer than PERIODS + 1 rising edges after SETTLE in the run
    stop = SETTLE + (PERIODS + 2) / 300e6
    period = (stop - SETTLE) / PERIODS
    f, log = free_run(tmp_path, period, 300e6)
    assert f == -1
    assert "decided -1" in log


def test_short_run_reads_the_full_runs_frequency(tmp_path):
    full, _ = free_run(tmp_path, 1 / 620e6, 300e6)
    short, log = free_run(tmp_path, 1 / 620e6, 300e6, counted=600e6)
    assert short == full
    assert f"{SETTLE + (PERIODS + 1.25) / 600e6:.3e}" in (tmp_path / "run.sp").read_text()


def test_short_run_too_slow_reads_as_slow(tmp_path):
    # two rising edges after SETTLE before the short run ends
    f, log = free_run(tmp_path, 1 / 300e6, 200e6, counted=600e6)
    assert f == -1
    assert "decided -1" in log


# ------------------------------------------------------------------------------
# Characterisation log
# ------------------------------------------------------------------------------
SEARCH_LOG = """band 0 4 5.04706E+08
band 0 2 6.63256E+08
band 0 3 5.91679E+08
chosen 0 2
curve 0 0.8500 5.07308E+08
curve 0 1.0522 5.99438E+08
"""


def test_characterised_takes_preset_point_from_search():
    code, seen, curve = _characterised(SEARCH_LOG, 0, 640e6, [0.85, 1.0522, 1.2544], 1.2544)
    assert code == 2
    assert seen == {4: 5.04706e8, 2: 6.63256e8, 3: 5.91679e8}
    assert list(curve) == [5.07308e8, 5.99438e8, 6.63256e8]


def test_characterised_preset_point_in_its_place():
    # the preset point first, then the two runs in their order
    log = SEARCH_LOG.replace("curve 0 0.8500 5.07308E+08\ncurve 0 1.0522 5.99438E+08",
                             "curve 0 0.8500 5.07308E+08\ncurve 0 0.9000 5.3E+08")
    _, _, curve = _characterised(log, 0, 640e6, [1.2544, 0.85, 0.9], 1.2544)
    assert list(curve) == [6.63256e8, 5.07308e8, 5.3e8]


def test_characterised_without_preset_point_runs_every_point():
    log = SEARCH_LOG + "curve 0 1.1000 6.2E+08\n"
    _, _, curve = _characterised(log, 0, 640e6, [0.85, 1.0522, 1.1], 1.2544)
    assert list(curve) == [5.07308e8, 5.99438e8, 6.2e8]


def test_characterised_code_zero_needs_its_own_run():
    # band 0 never ran as a trial, so without its own run the preset point is missing
    log = "band 0 4 5.0E+08\nband 0 2 5.9E+08\nband 0 1 6.3E+08\nchosen 0 0\ncurve 0 0.8500 5.0E+08\ncurve 0 1.0522 6.0E+08\n"
    with pytest.raises(BenchError):
        _characterised(log, 0, 640e6, [0.85, 1.0522, 1.2544], 1.2544)
    _, seen, curve = _characterised(log + "band 0 0 6.8E+08\n", 0, 640e6, [0.85, 1.0522, 1.2544], 1.2544)
    assert curve[-1] == 6.8e8 and seen[0] == 6.8e8


@pytest.mark.parametrize("cut", ["chosen 0 2\n", "curve 0 1.0522 5.99438E+08\n"])
def test_characterised_missing_line(cut):
    with pytest.raises(BenchError):
        _characterised(SEARCH_LOG.replace(cut, ""), 0, 640e6, [0.85, 1.0522, 1.2544], 1.2544)


def test_characterised_slow_chosen_band():
    with pytest.raises(BenchError):
        _characterised(SEARCH_LOG, 0, 700e6, [0.85, 1.0522, 1.2544], 1.2544)


# ------------------------------------------------------------------------------
# Band search in ngspice
# ------------------------------------------------------------------------------
def steady_ring(vdd):
    """A 500 MHz pulse on fb whatever the band and vctl, with the sources the search alters."""
    return "fb", [
        *[f"vband{bit}_source band{bit} 0 0" for bit in range(3)],
        "vhold vctl 0 1.0",
        f"vfb fb 0 pulse(0 {vdd} 0 50p 50p 0.95n 2n)",
        "rfb fb 0 1k",
        "rvctl vctl 0 1k",
    ]


def search_where(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    return {"name": "test", "vdd": VDD, "dir": tmp_path, "header": tmp_path / "header.spice",
            "netlist": tmp_path / "netlist.spice"}


def test_search_keeps_every_trial_and_reuses_it(tmp_path):
    # 500 MHz is above 33/32 of 400 MHz, so every trial is kept and band 7 is not run again
    [(code, seen, curve)] = characterise(search_where(tmp_path), steady_ring, 1.25, [400e6], [0.85, 1.05, 1.25])
    log = (tmp_path / "characterise_steady_ring.log").read_text()
    assert code == 7
    assert sorted(seen) == [4, 6, 7]
    assert log.count("band 0 7 ") == 1
    assert list(curve) == pytest.approx([500e6] * 3, rel=1e-3)


def test_search_runs_code_zero_again(tmp_path):
    # no trial reaches 33/32 of 640 MHz, so band 0 runs once at the preset, and is too slow
    with pytest.raises(BenchError):
        characterise(search_where(tmp_path), steady_ring, 1.25, [640e6], [0.85, 1.05, 1.25])
    log = (tmp_path / "characterise_steady_ring.log").read_text()
    assert "chosen 0 0" in log
    assert log.count("band 0 0 ") == 1


def tuned_ring(vdd):
    """700 MHz at 1.25 V and 300 MHz at 0.85 V whatever the band, with the sources the search alters."""
    return "fb", [
        *[f"vband{bit}_source band{bit} 0 0" for bit in range(3)],
        "vhold vctl 0 1.25",
        f"bfb fb 0 v = {vdd} * (sin(2 * pi * 700e6 * (1 + 1.4286 * (v(vctl) - 1.25)) * time) > 0)",
        "rfb fb 0 1k",
        "rvctl vctl 0 1k",
    ]


def test_short_runs_give_the_full_search(tmp_path):
    full = characterise(search_where(tmp_path), tuned_ring, 1.25, [640e6], [0.85, 1.05, 1.25])
    short = characterise(search_where(tmp_path), tuned_ring, 1.25, [640e6], [0.85, 1.05, 1.25], short_runs=True)
    log = (tmp_path / "characterise_tuned_ring.log").read_text()
    assert full[0][0] == short[0][0] == 7
    assert list(short[0][2]) == list(full[0][2])
    assert list(short[0][2]) == pytest.approx([300e6, 500e6, 700e6], rel=1e-2)
    # 300 MHz is under CURVE_SHORT of the target, so only that point runs again in full
    assert 300e6 < CURVE_SHORT * 640e6 < 500e6 and 700e6 > THRESHOLD * 640e6
    assert "short 0 0.8500 -1" in log
    assert log.count("curve 0 0.8500 ") == 1 and log.count("curve 0 1.0500 ") == 1
