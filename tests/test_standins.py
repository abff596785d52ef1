# ==============================================================================
# test_standins.py  --  detector and divider stand-ins, mismatch draws
# ==============================================================================
import os
import subprocess
from pathlib import Path

import pytest

import standins
from spicerun import BenchError

ROOT = Path(__file__).resolve().parents[1]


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
    text = (ROOT / "cells" / "detector.spice").read_text().split("\n")
    start = next(index for index, line in enumerate(text) if line.startswith(".subckt detector refb "))
    end = next(index for index, line in enumerate(text) if index > start and line.startswith(".ends"))
    return text[start + 1:end]


def test_detector_inputs_match_the_detector():
    own = input_gates(detector_body(), "vss")
    assert len(own) == 2
    assert input_gates(standins.DETECTOR_INPUTS, "0") == own


def test_detector_input_check_sees_a_changed_gate():
    body = [line.replace("wn=1 wp=1", "wn=2 wp=1") if line.startswith("xgb ") else line for line in detector_body()]
    assert input_gates(standins.DETECTOR_INPUTS, "0") != input_gates(body, "vss")
    body = detector_body() + ["xgc fb vdd extra vdd vss detector_nand2 wn=1 wp=1"]
    assert input_gates(standins.DETECTOR_INPUTS, "0") != input_gates(body, "vss")


def test_detector_inputs_of_the_schematic():
    cells = ROOT / "cells" / "detector.spice"
    assert standins.detector_inputs(cells) == standins.DETECTOR_INPUTS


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
    lines = standins.detector_inputs(FLAT)
    assert lines[0].startswith("* ")
    assert lines[1:] == FLAT_INPUTS


def test_flat_inputs_leave_out_the_inverters_behind():
    text = "\n".join(standins.detector_inputs(FLAT))
    for name in ("x0", "x2", "x5", "x10", "x12", "cw1", "cw4"):
        assert f"detector_{name} " not in text
    assert "detector_a " not in text and "detector_b " not in text


def test_flat_inputs_rename_nets():
    for line in standins.detector_inputs(FLAT)[1:]:
        words = line.split()
        nets = words[1:5] if words[0].startswith("x") else words[1:3]
        assert set(nets) <= {"refb", "fb", "sel", "vdd", "0", "detector_an", "detector_bn",
                             "detector_xga_mid", "detector_xgb_mid"}


@pytest.mark.parametrize("order", [lambda lines: lines[::-1], lambda lines: lines[1::2] + lines[::2]])
def test_flat_inputs_do_not_follow_the_file_order(tmp_path, order):
    assert standins.detector_inputs(flat_with(tmp_path, order)) == standins.detector_inputs(FLAT)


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
        standins.detector_inputs(flat_with(tmp_path, edit))


def test_detector_inputs_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        standins.detector_inputs(tmp_path / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(BenchError, match="no detector subckt"):
        standins.detector_inputs(empty)
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(FLAT.read_text().split("\n")[:12]))
    with pytest.raises(BenchError, match="no .ends"):
        standins.detector_inputs(cut)


def test_schematic_inputs_refuse_a_detector_without_the_fb_gate(tmp_path):
    cells = (ROOT / "cells" / "detector.spice").read_text()
    path = tmp_path / "detector.spice"
    path.write_text(cells.replace("xgb fb sel bn", "xgb fb_x sel bn"))
    with pytest.raises(BenchError, match="takes fb"):
        standins.detector_inputs(path)


# ------------------------------------------------------------------------------
# Divider stand-in
# ------------------------------------------------------------------------------
DIVIDER = ROOT / "cells" / "divider.spice"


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
    assert standins.divider_inputs(DIVIDER) == standins.DIVIDER_INPUTS


def test_divider_stand_in_copies_every_source_device():
    own = instances(standins.DIVIDER_INPUTS)
    source = instances(standins.DIVIDER_SOURCE["divider"])
    flop = instances(standins.DIVIDER_SOURCE["divider_dff"])
    assert len(own) == len(source)
    for name, cell in source.items():
        if name == "xc0":
            assert own["xdivider_c0_ck1"] == flop["xck1"]
        elif name == "csel":
            assert own["cdivider_sel"] == cell
        else:
            assert own["xdivider_" + name[1:]] == cell, name


def test_divider_stand_in_keeps_fb_and_sel():
    lines = {line.split()[0]: line.split() for line in standins.DIVIDER_INPUTS[1:]}
    assert lines["xdivider_fb"][1] == "fb"
    assert [name for name, words in lines.items() if "fb" in words[1:]] == ["xdivider_fb"]
    on_sel = sorted(name for name, words in lines.items() if "sel" in words[1:])
    assert on_sel == ["cdivider_sel", "xdivider_msn1", "xdivider_msn2", "xdivider_msn3", "xdivider_msp2",
                      "xdivider_ss3"]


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
        standins.divider_inputs(changed)


def test_divider_inputs_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        standins.divider_inputs(tmp_path / "missing.spice")


# ------------------------------------------------------------------------------
# Draw cells
# ------------------------------------------------------------------------------
SIZE = ["w=0.5", "l=0.15", "ad=0.145", "as=0.145", "pd=1.58", "ps=1.58"]


@pytest.mark.parametrize("cell, expected", [("sky130_fd_pr__nfet_01v8", "mismatch_draws_4"),
                                            ("sky130_fd_pr__pfet_01v8_lvt", "mismatch_draws_3")])
def test_draws_cell_known(cell, expected):
    assert standins.draws_cell("detector", "x5", cell, SIZE) == expected


def test_draw_cells_hold_their_count():
    lines = standins.draw_cells()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt mismatch_draws_3", ".subckt mismatch_draws_4"]
    assert [line.count("agauss") for line in lines if line.startswith("r1 ")] == [3, 4]


@pytest.mark.parametrize("cell, parameters, message", [
    ("sky130_fd_pr__nfet_01v8_hvt", SIZE, "bench_driver device x5 is a sky130_fd_pr__nfet_01v8_hvt, whose"),
    ("sky130_fd_pr__nfet_01v8", ["w={0.5}", *SIZE[1:]], "bench_driver device x5 has a parameter"),
    ("sky130_fd_pr__nfet_01v8", ["w=0.5u", *SIZE[1:]], "not a plain number"),
])
def test_draws_cell_refuses_unknown_draws(cell, parameters, message):
    with pytest.raises(BenchError, match=message):
        standins.draws_cell("bench_driver", "x5", cell, parameters)


# ------------------------------------------------------------------------------
# Mismatch draws in ngspice
# ------------------------------------------------------------------------------
MODELS = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"]
PROBE = "sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
SIZES = {
    "sky130_fd_pr__nfet_01v8":     "ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15",
    "sky130_fd_pr__pfet_01v8":     "ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
    "sky130_fd_pr__nfet_01v8_lvt": "ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
    "sky130_fd_pr__pfet_01v8_lvt": "ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35",
}


def last_mismatch(tmp_path, middle):
    """delvto of a probe transistor that follows MIDDLE in a mismatch sample of the kit."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    deck = [
        "* mismatch draws",
        ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        *[f".include {kit}/continuous/{name}.spice" for name in MODELS],
        f".include {kit}/corners/tt.spice",
        ".option seed=1",
        "vdd vdd 0 1.8",
        *standins.draw_cells(),
        f"xfirst vdd vdd 0 0 {PROBE}",
        middle,
        f"xprobe vdd vdd 0 0 {PROBE}",
        ".control",
        "op",
        "print @m.xprobe.msky130_fd_pr__nfet_01v8[delvto]",
        ".endc",
        ".end",
    ]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    (tmp_path / "draws.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "draws.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = [line.split()[-1] for line in done.stdout.split("\n") if line.startswith("@m.xprobe")]
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found[0])


@pytest.mark.parametrize("cell", sorted(standins.DRAWS))
def test_draws_stand_for_a_kit_device(tmp_path, cell):
    device = last_mismatch(tmp_path, f"xmiddle vdd vdd vdd vdd {cell} {SIZES[cell]}")
    count = standins.DRAWS[cell]
    assert last_mismatch(tmp_path, f"xmiddle mismatch_draws_{count}") == device
    other = 7 - count
    assert last_mismatch(tmp_path, f"xmiddle mismatch_draws_{other}") != device
