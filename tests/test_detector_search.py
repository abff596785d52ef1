# ==============================================================================
# test_detector_search.py  --  band search deck of the detector bench
# ==============================================================================
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

import detector
from mdllbench import check_lines, checked, curve_at, voltage_at
from spicerun import BenchError, printed

ROOT  = Path(__file__).resolve().parents[1]
VDD   = 1.8
CELLS = ("ring", "clock_buffer", "detector", "divider", "charge_pump", "loop_filter", "bias")


@pytest.fixture
def netlist(tmp_path):
    """The schematic cells in one file, as signoff hands them to a bench."""
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    return path


def devices(lines):
    return [line.split() for line in lines if line.startswith("x")]


# ------------------------------------------------------------------------------
# Deck order
# ------------------------------------------------------------------------------
def test_search_deck_keeps_the_fixture_order(netlist):
    fixture = devices(detector.fixture_circuit(VDD).split("\n"))
    _, lines = detector.search_deck(VDD, netlist)
    search = devices(lines)
    shared = [words[0] for words in fixture].index("xload") + 1
    for own, ours in zip(fixture[:shared], search[:shared], strict=True):
        if ours[-1] == "bench_driver_draws":
            assert ours == [f"{own[0]}_draws", "bench_driver_draws"] and own[-1] == "bench_driver"
        elif own[0] == "xring":
            assert ours == ["out" if word == "drive" else word for word in own]
        else:
            assert ours == own


def test_search_deck_drives_only_the_ring(netlist):
    _, lines = detector.search_deck(VDD, netlist)
    drivers = [words for words in devices(lines) if words[-1] == "bench_driver"]
    assert sorted(words[2] for words in drivers) == ["band0", "band1", "band2", "ref_in"]
    ring = next(words for words in devices(lines) if words[0] == "xring")
    assert "drive" not in ring and ring.count("out") == 2


def test_search_deck_needs_the_drive_net(netlist, monkeypatch):
    original = detector.fixture_circuit
    monkeypatch.setattr(detector, "fixture_circuit", lambda vdd: original(vdd).replace(" drive pbias", " stage4 pbias"))
    with pytest.raises(BenchError, match="drive"):
        detector.search_deck(VDD, netlist)


def test_driver_draws_stand_for_four_transistors():
    lines = detector.driver_draws()
    body = lines[lines.index(".subckt bench_driver_draws") + 1:lines.index(".ends bench_driver_draws")]
    assert body == ["xn1 mismatch_draws_4", "xp1 mismatch_draws_4", "xn2 mismatch_draws_4", "xp2 mismatch_draws_4"]


# ------------------------------------------------------------------------------
# Mismatch probes
# ------------------------------------------------------------------------------
def test_probes_bound_the_shared_draws(netlist):
    assert detector.drawn_probes(netlist) == ["@m.xring.xvi_nat.msky130_fd_pr__nfet_03v3_nvt[delvto]",
                                              "@m.xbuffer.xn4.msky130_fd_pr__nfet_01v8[delvto]"]


def test_probes_need_the_buffer(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "cells" / "ring.spice").read_text())
    with pytest.raises(BenchError, match="clock_buffer"):
        detector.drawn_probes(path)


PROBES = ["@m.xring.a[delvto]", "@m.xbuffer.b[delvto]"]


def test_drawn_reads_every_probe():
    log = "@m.xring.a[delvto] = -3.77143348169e-02\nprint x\n@m.xbuffer.b[delvto] = 4.1e-04\n"
    assert detector.drawn(log, PROBES) == [-3.77143348169e-02, 4.1e-04]


@pytest.mark.parametrize("log", ["@m.xring.a[delvto] = 1e-3\n",
                                 "@m.xring.a[delvto] = 1e-3\n@m.xbuffer.b[delvto] = 2e-3\n@m.xbuffer.b[delvto] = 3e-3\n"])
def test_drawn_refuses_missing_or_doubled_probe(log):
    with pytest.raises(BenchError):
        detector.drawn(log, PROBES)


def test_same_draws_passes_equal_numbers():
    detector.same_draws([1e-3, -2e-3], [1e-3, -2e-3], PROBES)


@pytest.mark.parametrize("search, fixture", [([1e-3, -2e-3], [1e-3, -2.1e-3]), ([1e-3, -2.1e-3], [1e-3, -2e-3]),
                                             ([1.1e-3, -2e-3], [1e-3, -2e-3])])
def test_same_draws_refuses_other_numbers(search, fixture):
    with pytest.raises(BenchError, match="drew"):
        detector.same_draws(search, fixture, PROBES)


def test_same_draws_refuses_missing_probe():
    with pytest.raises(ValueError):
        detector.same_draws([1e-3], [1e-3, -2e-3], PROBES)


# ------------------------------------------------------------------------------
# Ring agreement
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("searched, fixture, expected", [(640e6, 636.8e6, -0.5), (636.8e6, 640e6, 0.50251),
                                                         (320e6, 320e6, 0.0)])
def test_agreement_known(searched, fixture, expected):
    assert detector.agreement_pct(searched, fixture) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("searched, fixture", [(640e6, -1.0), (0.0, 640e6), (float("nan"), 640e6)])
def test_agreement_refuses_missing_frequency(searched, fixture):
    with pytest.raises(BenchError):
        detector.agreement_pct(searched, fixture)


def test_curve_at_the_fitted_root():
    volts = [0.85, 1.05, 1.25]
    freqs = [4e8 * v * v for v in volts]
    vctl = voltage_at(volts, freqs, 4.4e8, 1.25)
    assert curve_at(volts, freqs, vctl) == pytest.approx(4.4e8, rel=1e-9)
    assert curve_at(volts, freqs, 1.2) == pytest.approx(4e8 * 1.44, rel=1e-9)


def test_checked_known():
    assert checked("echo check 0 $&f\ncheck 0 6.40854E+08\ncheck 1 3.2E+08\n", "check 0") == 6.40854e8


@pytest.mark.parametrize("log", ["check 1 3.2E+08\n", "check 0 -1\n", "check 0 n/a\n", "check 0 6.4E+08\ncheck 0 6.4E+08\n",
                                 "check 0 6.4E+08 extra\n"])
def test_checked_refuses_missing_or_garbled_line(log):
    with pytest.raises(BenchError):
        checked(log, "check 0")


def test_check_sets_band_and_vctl():
    text = "\n".join(check_lines("fb", VDD, 5, 0.940864, 640e6, "check 0"))
    assert "alter vhold dc = 0.94086" in text
    assert 'set trial = "5"' in text
    assert "echo check 0 $&f" in text


# ------------------------------------------------------------------------------
# Mismatch draws in ngspice
# ------------------------------------------------------------------------------
HEADER = [
    ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    *[f".include {{kit}}/continuous/{name}.spice" for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                                                                "models_global", "models_fet", "models_resistors",
                                                                "models_capacitors")],
    ".include {kit}/corners/tt.spice",
    ".include {kit}/rescap/res_typical__cap_typical.spice",
    ".include {kit}/rescap/res_typical__cap_typical__lin.spice",
    ".option seed=3",
]


def probe_values(tmp_path, name, lines, netlist):
    """The probes' delvto in a mismatch sample of the kit on LINES."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    probes = detector.drawn_probes(netlist)
    deck = ["* mismatch probes", *[line.format(kit=kit) for line in HEADER], f".include {netlist}", *lines,
            ".control", "set numdgt=12", *[f"print {probe}" for probe in probes], "quit 0", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / f"{name}.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return [printed(done.stdout, probe)[0] for probe in probes]


def test_search_deck_draws_the_fixture_numbers(tmp_path, netlist):
    fixture = probe_values(tmp_path, "fixture", detector.fixture_circuit(VDD).split("\n"), netlist)
    _, lines = detector.search_deck(VDD, netlist)
    assert probe_values(tmp_path, "search", lines, netlist) == fixture

    # one driver's draws fewer ahead of the ring, as in a reduced deck, gives another ring
    first = next(line for line in lines if line.endswith("_draws bench_driver_draws"))
    shifted = probe_values(tmp_path, "shifted", [line for line in lines if line != first], netlist)
    assert shifted[0] != fixture[0] and shifted[1] != fixture[1]
    assert np.all(np.isfinite(shifted))
