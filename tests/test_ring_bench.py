# ==============================================================================
# test_ring_bench.py  --  known-answer tests of the ring bench's log reading
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from spicerun import BenchError

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "ring.py"
SPEC = importlib.util.spec_from_file_location("ring_bench", SOURCE)
ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring)

PRESET = 1.19
VCTL = np.linspace(0.7, PRESET, ring.POINTS)


def known_grid():
    """Bands from 800 MHz down by 20% each, rising by 40% over the window, in MHz."""
    top = 800 * 0.8 ** np.arange(ring.BANDS)
    return np.outer(top, np.linspace(1 / 1.4, 1, ring.POINTS))


def log_of(freq, steps=60, start=2.6e-9):
    """Log lines as the deck prints them for the grid FREQ in MHz."""
    lines = ["Circuit: * ring tuning grid", f"preset_v = {PRESET:.6e}"]
    for band in range(ring.BANDS):
        for point in range(ring.POINTS):
            period = 1e-6 / freq[band, point]
            last = start + ring.PERIODS * period
            lines.append(f"grid {band} {VCTL[point]:.6f} {start:.6e} {last:.6e} {period / steps:.6e}")
    lines.append("Total analysis time (seconds) = 4.1e+02")
    return "\n".join(lines) + "\n"


def drift_log(freq, temps, steps=60, start=2.6e-9):
    """drift lines for FREQ in MHz as (temperatures, bands, DRIFT_AT points)."""
    lines = []
    for which, temp in enumerate(temps):
        for band in range(ring.BANDS):
            for index, point in enumerate(ring.DRIFT_AT):
                period = 1e-6 / freq[which, band, index]
                last = start + ring.DRIFT_RUNS * period
                lines.append(f"drift {temp} {band} {VCTL[point]:.6f} {start:.6e} {last:.6e} {period / steps:.6e}")
    lines.append("Total analysis time (seconds) = 6.5e+02")
    return "\n".join(lines) + "\n"


def known_drift():
    """Two temperatures, the second 3% faster everywhere and 12% faster for band 5 at 0.7 V."""
    base = known_grid()[:, list(ring.DRIFT_AT)]
    hot = 1.03 * base
    hot[5, 0] = 1.12 * base[5, 0]
    return np.stack([0.9 * base, hot])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_grid_known_frequencies():
    freq, vctl, preset = ring.grid(log_of(known_grid()))
    assert freq == pytest.approx(known_grid(), rel=1e-5)
    assert vctl == pytest.approx(VCTL, abs=1e-6)
    assert preset == pytest.approx(PRESET)
    assert freq[0, -1] == pytest.approx(800, rel=1e-5)
    assert freq[1, 0] < freq[0, 0]


def test_grid_ignores_other_lines():
    text = log_of(known_grid()).replace("grid 3 ", "first = 1e-9\ngrid 3 ", 1)
    freq, _, _ = ring.grid(text)
    assert freq == pytest.approx(known_grid(), rel=1e-5)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_grid_refuses_missing_point():
    lines = log_of(known_grid()).split("\n")
    del lines[10]
    with pytest.raises(BenchError, match="71 grid points"):
        ring.grid("\n".join(lines))


def test_grid_refuses_missing_preset():
    with pytest.raises(BenchError, match="preset"):
        ring.grid(log_of(known_grid()).replace("preset_v", "preset_x"))


def test_grid_refuses_failed_measurement():
    lines = log_of(known_grid()).split("\n")
    words = lines[20].split()
    words[3:5] = ["-1", "-1"]
    lines[20] = " ".join(words)
    with pytest.raises(BenchError, match="clean periods"):
        ring.grid("\n".join(lines))


def test_grid_refuses_edges_in_settling_time():
    with pytest.raises(BenchError, match="clean periods"):
        ring.grid(log_of(known_grid(), start=1e-9))


def test_grid_refuses_coarse_step():
    with pytest.raises(BenchError, match="steps a period"):
        ring.grid(log_of(known_grid(), steps=40))


def test_grid_refuses_band_out_of_order():
    text = log_of(known_grid()).replace("grid 2 ", "grid 5 ", 1)
    with pytest.raises(BenchError, match="band 2 expected"):
        ring.grid(text)


@pytest.mark.parametrize("garble", ["grid 0 0.7 2.6e-09 1.0e-08", "grid 0 0.7 2.6e-09 nan-ish 2e-11"])
def test_grid_refuses_garbled_line(garble):
    lines = log_of(known_grid()).split("\n")
    lines[2] = garble
    with pytest.raises(BenchError):
        ring.grid("\n".join(lines))


def test_grid_refuses_lost_bubble():
    text = "Warning : IC on non-existent node - xring.xcore.n1, ignored\n" + log_of(known_grid())
    with pytest.raises(BenchError, match="bubble"):
        ring.grid(text)


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------
def test_drift_known_frequencies():
    freq = ring.drift(drift_log(known_drift(), [-40, 125]), [-40, 125])
    assert freq.shape == (2, ring.BANDS, len(ring.DRIFT_AT))
    assert freq == pytest.approx(known_drift(), rel=1e-5)
    assert freq[1, 5, 0] / freq[0, 5, 0] == pytest.approx(1.12 / 0.9, rel=1e-5)


def test_drift_refuses_wrong_temperature():
    with pytest.raises(BenchError, match="125 C expected"):
        ring.drift(drift_log(known_drift(), [-40, 27]), [-40, 125])


def test_drift_refuses_missing_point():
    lines = drift_log(known_drift(), [-40, 125]).split("\n")
    del lines[7]
    with pytest.raises(BenchError, match="drift points"):
        ring.drift("\n".join(lines), [-40, 125])


def test_drift_refuses_failed_measurement():
    lines = drift_log(known_drift(), [-40, 125]).split("\n")
    words = lines[4].split()
    words[4:6] = ["-1", "-1"]
    lines[4] = " ".join(words)
    with pytest.raises(BenchError, match="clean periods"):
        ring.drift("\n".join(lines), [-40, 125])


def test_drift_refuses_coarse_step():
    with pytest.raises(BenchError, match="steps a period"):
        ring.drift(drift_log(known_drift(), [-40, 125], steps=30), [-40, 125])


def test_drift_refuses_garbled_line():
    lines = drift_log(known_drift(), [-40, 125]).split("\n")
    lines[3] = lines[3].rsplit(" ", 1)[0]
    with pytest.raises(BenchError, match="six numbers"):
        ring.drift("\n".join(lines), [-40, 125])


def test_drift_temperatures_leave_out_the_corner():
    assert ring.drift_temps(27) == [-40, 125]
    assert ring.drift_temps(125) == [-40, 27]
    assert ring.drift_temps(-40) == [27, 125]
    assert ring.drift_temps(60) == [-40, 27, 125]


def test_deck_runs_every_drift_point():
    text = ring.deck(1.71, 125)
    assert text.count("option temp=") == 2
    assert "option temp=125" not in text
    assert text.count("echo drift ") == 2 * ring.BANDS * len(ring.DRIFT_AT)


def test_drift_bounds_follow_the_band_before():
    first = ring.drift_point(125, 0, 4, 1.71)
    assert "let slow = 0.8 * $f_grid_0_4" in first
    assert "let fast = 1.25 * $f_grid_0_4" in first
    later = ring.drift_point(125, 3, 4, 1.71)
    assert "let slow = $drift_ratio_4 / 1.1 * $f_grid_3_4" in later
    assert "let fast = $drift_ratio_4 * 1.1 * $f_grid_3_4" in later
    for band, lines in ((0, first), (3, later)):
        assert f"  let ratio = {ring.DRIFT_RUNS} / (last - first) / $f_grid_{band}_4" in lines
        assert '  set drift_ratio_4 = "$&ratio"' in lines


# ------------------------------------------------------------------------------
# Detector input gates
# ------------------------------------------------------------------------------
def input_gates(lines, ground):
    """Instances that take refb or fb, as (inputs, supplies, cell, parameters)."""
    gates = set()
    for line in lines:
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        nodes, cell = names[:-1], names[-1]
        if not {"refb", "fb"} & set(nodes):
            continue
        supplies = tuple("0" if node == ground else node for node in nodes[3:])
        gates.add((tuple(nodes[:2]), supplies, cell, tuple(sorted(word for word in words if "=" in word))))
    return gates


def detector_body():
    text = (Path(__file__).resolve().parents[1] / "cells" / "detector.spice").read_text().split("\n")
    start = next(index for index, line in enumerate(text) if line.startswith(".subckt detector refb "))
    end = next(index for index, line in enumerate(text) if index > start and line.startswith(".ends"))
    return text[start + 1:end]


def test_detector_inputs_match_the_detector():
    own = input_gates(detector_body(), "vss")
    assert len(own) == 2
    assert input_gates(ring.DETECTOR_INPUTS, "0") == own


def test_detector_input_check_sees_a_changed_gate():
    body = [line.replace("wn=1 wp=1", "wn=2 wp=1") if line.startswith("xgb ") else line for line in detector_body()]
    assert input_gates(ring.DETECTOR_INPUTS, "0") != input_gates(body, "vss")
    body = detector_body() + ["xgc fb vdd extra vdd vss detector_nand2 wn=1 wp=1"]
    assert input_gates(ring.DETECTOR_INPUTS, "0") != input_gates(body, "vss")


def test_deck_holds_no_whole_detector():
    text = ring.deck(1.8, 27)
    assert " detector\n" not in text
    assert all(line in text.split("\n") for line in ring.DETECTOR_INPUTS)


def test_detector_inputs_of_the_schematic():
    cells = Path(__file__).resolve().parents[1] / "cells" / "detector.spice"
    assert ring.detector_inputs(cells) == ring.DETECTOR_INPUTS


# ------------------------------------------------------------------------------
# Extracted detector stand-in
# ------------------------------------------------------------------------------
FLAT = Path(__file__).resolve().parent / "cases" / "detector_flat.spice"
NFET = "sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
PFET = "sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
FLAT_INPUTS = [
    f"xdetector_x1 detector_an refb detector_xga_mid 0 {NFET}",
    f"xdetector_x3 detector_xgb_mid fb detector_bn 0 {NFET}",
    f"xdetector_x4 detector_an refb vdd vdd {PFET}",
    f"xdetector_x6 vdd sel detector_bn vdd {PFET}",
    f"xdetector_x7 detector_xga_mid vdd 0 0 {NFET}",
    f"xdetector_x8 vdd fb detector_bn vdd {PFET}",
    f"xdetector_x9 detector_an vdd vdd vdd {PFET}",
    f"xdetector_x11 0 sel detector_xgb_mid 0 {NFET}",
    "cdetector_cw0 0 detector_an 6.7e-16",
    "cdetector_cw2 detector_an refb 3.13e-16",
    "cdetector_cw3 detector_an 0 1.93e-15",
    "cdetector_cw5 detector_bn fb 3.04e-16",
    "cdetector_cw6 detector_bn sel 4.1e-16",
    "cdetector_cw7 fb refb 1.5e-17",
    "cdetector_cw8 refb vdd 9.24e-16",
    "cdetector_cw9 0 detector_xgb_mid 6.8e-17",
    "cdetector_cw10 0 detector_xga_mid 7.23e-16",
]


def flat_with(tmp_path, edit):
    """FLAT with EDIT applied to the lines of its detector body, written to a new file."""
    lines = FLAT.read_text().split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    end = lines.index(".ends detector")
    path = tmp_path / "detector.spice"
    path.write_text("\n".join(lines[:start + 1] + edit(lines[start + 1:end]) + lines[end:]))
    return path


def test_flat_inputs_known_devices_and_capacitors():
    lines = ring.detector_inputs(FLAT)
    assert lines[0].startswith("* ")
    assert lines[1:] == FLAT_INPUTS


def test_flat_inputs_leave_out_the_inverters_behind():
    text = "\n".join(ring.detector_inputs(FLAT))
    for name in ("x0", "x2", "x5", "x10", "x12", "cw1", "cw4"):
        assert f"detector_{name} " not in text
    assert "detector_a " not in text and "detector_b " not in text


def test_flat_inputs_rename_nets():
    for line in ring.detector_inputs(FLAT)[1:]:
        words = line.split()
        nets = words[1:5] if words[0].startswith("x") else words[1:3]
        assert set(nets) <= {"refb", "fb", "sel", "vdd", "0", "detector_an", "detector_bn",
                             "detector_xga_mid", "detector_xgb_mid"}


@pytest.mark.parametrize("order", [lambda lines: lines[::-1], lambda lines: lines[1::2] + lines[::2]])
def test_flat_inputs_do_not_follow_the_file_order(tmp_path, order):
    assert ring.detector_inputs(flat_with(tmp_path, order)) == ring.detector_inputs(FLAT)


def test_flat_inputs_go_into_the_deck():
    text = ring.deck(1.8, 27, ring.detector_inputs(FLAT))
    assert all(line in text.split("\n") for line in FLAT_INPUTS)
    assert "detector_nand2" not in text


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if " fb " not in line], "gated by fb"),
    (lambda lines: [line.replace(" refb ", " refb_x ") for line in lines], "gated by refb"),
    (lambda lines: [line.replace("6.7e-16", "") for line in lines], "capacitor line"),
    (lambda lines: [line.replace("6.7e-16", "big") for line in lines], "capacitor line"),
    (lambda lines: [line.replace("xga_mid vss", "xga_mid") for line in lines], "4 expected"),
    (lambda lines: [line.replace("X9 an vdd", "X9 an up") for line in lines], "floating"),
    (lambda lines: lines + ["R0 an an_1 12.5"], "no transistor or capacitor"),
    (lambda lines: lines + ["X20 a b vdd vss detector_nand2_x"], "neither"),
    (lambda lines: [], "neither"),
])
def test_flat_inputs_refuse_a_garbled_detector(tmp_path, edit, message):
    with pytest.raises(BenchError, match=message):
        ring.detector_inputs(flat_with(tmp_path, edit))


def test_detector_inputs_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        ring.detector_inputs(tmp_path / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(BenchError, match="no detector subckt"):
        ring.detector_inputs(empty)
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(FLAT.read_text().split("\n")[:12]))
    with pytest.raises(BenchError, match="no .ends"):
        ring.detector_inputs(cut)


def test_schematic_inputs_refuse_a_detector_without_the_fb_gate(tmp_path):
    cells = (Path(__file__).resolve().parents[1] / "cells" / "detector.spice").read_text()
    path = tmp_path / "detector.spice"
    path.write_text(cells.replace("xgb fb sel bn", "xgb fb_x sel bn"))
    with pytest.raises(BenchError, match="takes fb"):
        ring.detector_inputs(path)


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------
def test_cpu_times_known():
    text = log_of(known_grid()) + drift_log(known_drift(), [-40, 125])
    assert ring.cpu_times(text) == pytest.approx([410, 650])


def test_cpu_times_refuses_missing_time():
    with pytest.raises(BenchError, match="analysis times"):
        ring.cpu_times(log_of(known_grid()))


# ------------------------------------------------------------------------------
# Divider stand-in
# ------------------------------------------------------------------------------
DIVIDER = Path(__file__).resolve().parents[1] / "cells" / "divider.spice"


def instances(lines):
    """Cell and parameters of every instance, or the value of every capacitor, by name."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("x"):
            found[words[0]] = [[word for word in words if "=" not in word][-1], *(word for word in words if "=" in word)]
        elif words[0].startswith("c"):
            found[words[0]] = [words[-1]]
    return found


def test_divider_inputs_of_the_schematic():
    assert ring.divider_inputs(DIVIDER) == ring.DIVIDER_INPUTS


def test_divider_stand_in_copies_every_source_device():
    own = instances(ring.DIVIDER_INPUTS)
    source = instances(ring.DIVIDER_SOURCE["divider"])
    flop = instances(ring.DIVIDER_SOURCE["divider_dff"])
    assert len(own) == len(source)
    for name, cell in source.items():
        if name == "xc0":
            assert own["xdivider_c0_ck1"] == flop["xck1"]
        elif name == "csel":
            assert own["cdivider_sel"] == cell
        else:
            assert own["xdivider_" + name[1:]] == cell, name


def test_divider_stand_in_keeps_fb_and_sel():
    lines = {line.split()[0]: line.split() for line in ring.DIVIDER_INPUTS[1:]}
    assert lines["xdivider_fb"][1] == "fb"
    assert [name for name, words in lines.items() if "fb" in words[1:]] == ["xdivider_fb"]
    on_sel = sorted(name for name, words in lines.items() if "sel" in words[1:])
    assert on_sel == ["cdivider_sel", "xdivider_msn1", "xdivider_msn2", "xdivider_msn3", "xdivider_msp2",
                      "xdivider_ss3"]


def test_deck_holds_no_whole_divider():
    text = ring.deck(1.8, 27)
    assert " divider\n" not in text
    assert all(line in text.split("\n") for line in ring.DIVIDER_INPUTS)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xfb fb fbn vdd vss divider_inv wn=0.65 wp=1", "xfb fb fbn vdd vss divider_inv wn=1.3 wp=1"),
     "no longer holds 'xfb"),
    (lambda text: text.replace("csel sel vss 5f", "csel sel vss 10f"), "no longer holds 'csel"),
    (lambda text: text.replace("xck1 clk ckb vdd vss divider_inv", "xck1 clk ckb vdd vss divider_inv wn=1"),
     "divider_dff subckt no longer"),
    (lambda text: text.replace("xfr fbn fbr vdd vss divider_inv", "xfr fbn fbr vdd vss divider_inv\nxextra fbn spare vdd vss divider_inv"),
     "xextra fbn spare"),
    (lambda text: text.replace(".subckt divider_dff", ".subckt divider_flop"), "no divider_dff subckt"),
])
def test_divider_inputs_refuse_a_changed_divider(tmp_path, edit, message):
    changed = tmp_path / "divider.spice"
    changed.write_text(edit(DIVIDER.read_text()))
    with pytest.raises(BenchError, match=message):
        ring.divider_inputs(changed)


def test_divider_inputs_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        ring.divider_inputs(tmp_path / "missing.spice")


