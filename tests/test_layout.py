# ==============================================================================
# test_layout.py  --  detector layout script
# ==============================================================================
import importlib.util
from pathlib import Path

import klayout.db as klayout
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("detector_layout", ROOT / "layout" / "detector.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_every_device_is_placed_once():
    grouped = layout.devices_by_instance()
    assert sum(len(devices) for devices in grouped.values()) == 196
    assert sorted(grouped) == sorted(layout.PLACEMENT)
    assert len(set(layout.PLACEMENT)) == len(layout.PLACEMENT)


def test_twins_hold_the_same_devices_where_the_circuit_is_the_same():
    grouped = layout.devices_by_instance()
    for up, down in layout.TWIN_INSTANCES.items():
        assert len(grouped[up]) == len(grouped[down])
    for up, down in (("xffu", "xffd"), ("xdlu", "xdld"), ("xxr1", "xxr2"), ("xan1", "xan2")):
        sizes = [(d["model"], d["w"], d["l"]) for d in grouped[up]]
        assert sizes == [(d["model"], d["w"], d["l"]) for d in grouped[down]]


def test_twin_nets_map_both_ways():
    assert layout.twin_net("upd") == "dnd" and layout.twin_net("dnd") == "upd"
    assert layout.twin_net("xffu_m") == "xffd_m" and layout.twin_net("xffd_m") == "xffu_m"
    assert layout.twin_net("rstn") is None


def test_flatten_reads_sizes_from_instance_parameters():
    grouped = layout.devices_by_instance()
    nand3 = {d["name"]: d for d in grouped["xan1"]}
    assert nand3["xan1_xmna"]["w"] == pytest.approx(3.0)
    assert nand3["xan1_xmpa"]["w"] == pytest.approx(1.0)
    switch = {d["name"]: d for d in grouped["xsu1"]}["xsu1"]
    assert (switch["model"], switch["w"], switch["l"]) == ("sky130_fd_pr__pfet_01v8_lvt", 3.0, 0.35)


def test_every_port_is_labelled_on_metal_one(tmp_path):
    out = tmp_path / "detector.gds"
    layout.build(out)
    read = klayout.Layout()
    read.read(str(out))
    labels = set()
    for shape in read.top_cell().shapes(read.layer(*layout.MET1_LABEL)).each():
        if shape.is_text():
            labels.add(shape.text.string)
    assert labels == set(layout.PORTS)


def test_a_missing_instance_stops_the_script(monkeypatch):
    monkeypatch.setattr(layout, "PLACEMENT", [name for name in layout.PLACEMENT if name != "xenb"])
    with pytest.raises(SystemExit, match="xenb"):
        layout.devices_by_instance()
