#!/usr/bin/env python3
# ==============================================================================
# detector.py  --  detector cell layout, written as GDS
# ==============================================================================
"""Draws the detector cell from its schematic's device list.

Every transistor is drawn alone, nfets in the lower row and pfets in the upper row, in
the order of PLACEMENT, with the down side the mirror image of the up side. Sources and
drains on a rail run straight out to the tap strip. Every other terminal climbs into the
channel between the rows, a drain or source on metal 2 and a gate on local interconnect,
to its net's metal-1 track. Each net takes one track, given in net order by the left-edge
rule, and a net of the up side shares its track with its down-side twin.

    detector.py OUT.gds
"""
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "detector.spice"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, LVTN, BOUNDARY = (93, 44), (94, 20), (125, 44), (235, 4)
MET1_LABEL, MET1_PIN = (68, 5), (68, 16)

# ------------------------------------------------------------------------------
# Rules, um
# ------------------------------------------------------------------------------
CUT         = 0.17     # licon and mcon
VIA         = 0.15
CONTACT_END = 0.06     # diffusion past a contact, along the channel
CONTACT_GAP = 0.06     # contact to gate
SD          = CONTACT_END + CUT + CONTACT_GAP
DIFF_GAP    = 0.27
ENDCAP      = 0.13
PAD_GAP     = 0.35     # diffusion to gate contact, over the 0.19 and 0.235 rules
PAD         = 0.33     # poly around its contact
TRACK       = 0.26     # metal-1 track, encloses a via by 0.055
TRACK_PITCH = 0.60
VIA_PAD_X   = 0.26
VIA_PAD_Y   = 0.33
TAP_HEIGHT  = 0.41
RAIL_HEIGHT = 0.48
TAP_GAP     = 0.45     # diffusion to tap strip
LVT_MARGIN  = 0.18
LVT_CLEAR   = 0.60     # lvt group to its neighbours
STRAP_GAP   = 1.2      # rail strap to the first device


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The up side runs from its pump switches inward to its input gate; the centre holds the
# shared reset, arbiter and flags; the down side mirrors the up side instance by instance.
UP_SIDE = ["xga", "xia", "xffu", "xupb", "xdlu", "xudb", "xxr1", "xan1", "xub1", "xuv1", "xub2", "xuv2",
           "xsu1", "xsu2"]
DOWN_SIDE = ["xgb", "xib", "xffd", "xdnb", "xdld", "xddb", "xxr2", "xan2", "xdb1", "xdv1", "xdb2", "xdv2",
             "xsd1", "xsd2"]
CENTRE = ["xrs2", "xmf1p", "xmf1n", "xfb1", "xfb2", "xar1", "xrs1", "xor_w", "xar2", "xmf2p", "xmf2n", "xfb3",
          "xrs3", "xenb"]
LEFT_END = []
RIGHT_END = ["xcap_e", "xdw1", "xdw2", "xcap_w"]
PLACEMENT = LEFT_END + UP_SIDE + CENTRE + DOWN_SIDE[::-1] + RIGHT_END

# top-level nets of the up side and their down-side twins
TWINS = {"refb": "fb", "an": "bn", "a": "b", "up": "dn", "upq": "dnq", "upb": "dnb", "upd": "dnd",
         "updb": "dndb", "xor1": "xor2", "and1n": "and2n", "uv1": "dv1", "ub1": "db1",
         "gup_vctl": "gdn_vctl", "gup_vbuf": "gdn_vbuf", "isrc": "isnk"}
TWIN_INSTANCES = dict(zip(UP_SIDE, DOWN_SIDE))

PORTS = ["refb", "fb", "sel", "inject_en", "pump_en", "isrc", "isnk", "vctl", "vbuf", "both", "early",
         "wide", "vdd", "vss"]


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Subcircuit name -> (ports, defaults, element lines)."""
    lines, merged = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and merged:
            merged[-1] += " " + line[1:]
        else:
            merged.append(line)
    found, current = {}, None
    for line in merged:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = found.setdefault(words[1], (ports, defaults, []))
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return found


def value(text, params):
    text = text.strip("{}")
    return float(eval(text, {"__builtins__": {}}, dict(params)))


def flatten(cells, name, nets, params, path, devices):
    ports, _, body = cells[name]
    local = dict(zip(ports, nets))
    for words in body:
        if words[0][0].lower() == "c":
            continue
        terminals = [w for w in words[1:] if "=" not in w]
        assigns = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, terminals = terminals[-1], terminals[:-1]

        def resolve(net):
            return local.get(net, f"{path}{net}" if path else net)

        where = f"{path}{words[0]}"
        if model in cells:
            child = dict(cells[model][1])
            child.update({k: str(value(v, params)) for k, v in assigns.items()})
            child = {k: value(v, child) for k, v in child.items()}
            flatten(cells, model, [resolve(n) for n in terminals], child, f"{where}_", devices)
        else:
            drain, gate, source, body_net = (resolve(n) for n in terminals)
            devices.append({"name": where, "model": model, "d": drain, "g": gate, "s": source,
                            "b": body_net, "w": value(assigns["w"], params), "l": value(assigns["l"], params)})


def devices_by_instance():
    cells = subcircuits(SCHEMATIC.read_text())
    devices = []
    flatten(cells, "detector", cells["detector"][0], {}, "", devices)
    grouped = {}
    for device in devices:
        owner = max((i for i in PLACEMENT if device["name"] == i or device["name"].startswith(i + "_")),
                    key=len, default=device["name"])
        grouped.setdefault(owner, []).append(device)
    missing = set(grouped) ^ set(PLACEMENT)
    if missing:
        raise SystemExit(f"detector layout: placement and schematic differ in {sorted(missing)}")
    return grouped


def twin_net(net):
    for up, down in TWINS.items():
        if net == up:
            return down
        if net == down:
            return up
    for up, down in TWIN_INSTANCES.items():
        if net.startswith(up + "_"):
            return down + net[len(up):]
        if net.startswith(down + "_"):
            return up + net[len(down):]
    return None


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*MET1_LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.centred(MET1_PIN, x, y, 0.2, 0.2)


def snap(x):
    return round(x / 0.005) * 0.005


def contacts_along(length):
    """Centres of contacts along a diffusion edge of this length, from its start."""
    count = max(1, int((length - 2 * 0.04 + CUT) // (2 * CUT)))
    span = (count - 1) * 2 * CUT
    first = length / 2 - span / 2
    return [snap(first + k * 2 * CUT) for k in range(count)]


class Row:
    """One row of single transistors. sign = +1 for the nfet row, whose channel lies above it,
    and -1 for the pfet row, drawn downward from its rail."""

    def __init__(self, cell, kind, edge):
        self.cell, self.kind, self.edge = cell, kind, edge
        self.sign = 1 if kind == "n" else -1
        self.rail_net = "vss" if kind == "n" else "vdd"
        self.pins = []        # (net, x, layer, y where the stub starts)
        self.lvt = []
        self.extent = [None, None]

    def y(self, offset):
        return self.edge + self.sign * offset

    def transistor(self, device, x, mirrored):
        cell, w, l = self.cell, device["w"], device["l"]
        length = 2 * SD + l
        left, right = (device["s"], device["d"]) if not mirrored else (device["d"], device["s"])
        gate_x = x + SD + l / 2

        cell.box(DIFF, x, self.y(0), x + length, self.y(w))
        cell.box(POLY, x + SD, self.y(-ENDCAP), x + SD + l, self.y(w + PAD_GAP))

        # gate contact toward the channel
        pad_y = self.y(w + PAD_GAP + CUT / 2)
        cell.centred(POLY, gate_x, pad_y, max(PAD, l), PAD)
        cell.centred(LICON, gate_x, pad_y, CUT, CUT)
        cell.centred(NPC, gate_x, pad_y, CUT + 0.2, CUT + 0.2)
        self.pins.append((device["g"], gate_x, "li", self.y(w + PAD_GAP + CUT / 2 - CUT / 2 - 0.08)))

        # sources and drains
        for net, column in ((left, x + CONTACT_END + CUT / 2), (right, x + length - CONTACT_END - CUT / 2)):
            centres = [self.y(c) for c in contacts_along(w)]
            for centre in centres:
                cell.centred(LICON, column, centre, CUT, CUT)
            top, bottom = centres[-1], centres[0]
            if net == self.rail_net:
                cell.box(LI, column - CUT / 2, self.y(-TAP_GAP - TAP_HEIGHT / 2), column + CUT / 2,
                         top + self.sign * (CUT / 2 + 0.08))
            elif net in ("vdd", "vss"):
                raise SystemExit(f"detector layout: {device['name']} ties a diffusion to {net}")
            else:
                cell.box(LI, column - CUT / 2, bottom - self.sign * (CUT / 2 + 0.08), column + CUT / 2,
                         top + self.sign * (CUT / 2 + 0.08))
                cell.centred(MCON, column, top, CUT, CUT)
                cell.centred(VIA1, column, top, VIA, VIA)
                cell.centred(MET1, column, top, VIA_PAD_X, VIA_PAD_Y)
                cell.centred(MET2, column, top, VIA_PAD_X, VIA_PAD_Y)
                self.pins.append((net, column, "m2", top))
        if "lvt" in device["model"]:
            self.lvt.append((x, x + length, w))
        return length

    def lvt_implant(self):
        """One implant over each run of low-threshold devices."""
        runs = []
        for x1, x2, w in sorted(self.lvt):
            if runs and x1 - runs[-1][1] < LVT_CLEAR:
                runs[-1] = [runs[-1][0], x2, max(runs[-1][2], w)]
            else:
                runs.append([x1, x2, w])
        for x1, x2, w in runs:
            self.cell.box(LVTN, x1 - LVT_MARGIN, self.y(-ENDCAP - LVT_MARGIN), x2 + LVT_MARGIN,
                          self.y(w + LVT_MARGIN))

    def tap_strip(self, x1, x2):
        cell = self.cell
        centre = self.y(-TAP_GAP - TAP_HEIGHT / 2)
        cell.centred(TAP, (x1 + x2) / 2, centre, x2 - x1, TAP_HEIGHT)
        implant = PSDM if self.kind == "n" else NSDM
        cell.centred(implant, (x1 + x2) / 2, centre, x2 - x1 + 0.25, TAP_HEIGHT + 0.25)
        cell.centred(LI, (x1 + x2) / 2, centre, x2 - x1 - 0.1, CUT + 0.16)
        cell.centred(MET1, (x1 + x2) / 2, centre, x2 - x1, RAIL_HEIGHT)
        x = x1 + 0.25
        while x + 0.25 < x2:
            cell.centred(LICON, x, centre, CUT, CUT)
            cell.centred(MCON, x, centre, CUT, CUT)
            x += 0.5
        return centre


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
def assign_tracks(nets):
    """Left-edge tracks; a net and its twin take the same track where both fit."""
    tracks, taken = {}, []

    def free(track, span):
        return all(span[1] + 0.5 < lo or hi + 0.5 < span[0] for lo, hi in taken[track])

    for net in sorted(nets, key=lambda n: (nets[n][0], n)):
        if net in tracks:
            continue
        twin = twin_net(net)
        spans = [nets[net]] + ([nets[twin]] if twin in nets and twin not in tracks else [])
        if len(spans) == 2 and not (spans[0][1] + 0.5 < spans[1][0] or spans[1][1] + 0.5 < spans[0][0]):
            spans = spans[:1]
        track = 0
        while True:
            if track == len(taken):
                taken.append([])
            if all(free(track, span) for span in spans):
                break
            track += 1
        tracks[net] = track
        taken[track].append(spans[0])
        if len(spans) == 2:
            tracks[twin] = track
            taken[track].append(spans[1])
    return tracks, len(taken)


def build(out):
    grouped = devices_by_instance()
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "detector")

    max_n = max(d["w"] for ds in grouped.values() for d in ds if d["model"].startswith("sky130_fd_pr__nfet"))
    max_p = max(d["w"] for ds in grouped.values() for d in ds if d["model"].startswith("sky130_fd_pr__pfet"))
    nrow = Row(top, "n", 0.0)

    # the pfet row's edge is known once the channel is; draw it at a provisional edge, then move it
    prow_cell = Cell(layout, "detector_prow_tmp")
    prow = Row(prow_cell, "p", 0.0)

    # a device and its twin get the same slot, so that the two sides mirror exactly
    slots = {}
    for up, down in TWIN_INSTANCES.items():
        pairs = zip(grouped[up], grouped[down])
        for first, second in pairs:
            slots[first["name"]] = slots[second["name"]] = 2 * SD + max(first["l"], second["l"])

    x = STRAP_GAP
    down_side = set(DOWN_SIDE)
    previous_lvt = False
    for instance in PLACEMENT:
        devices = grouped[instance]
        mirrored = instance in down_side
        if mirrored:
            devices = devices[::-1]
        lvt = any("lvt" in d["model"] for d in devices)
        if lvt != previous_lvt and x > STRAP_GAP:
            x += LVT_CLEAR
        previous_lvt = lvt
        for device in devices:
            row = nrow if device["model"].startswith("sky130_fd_pr__nfet") else prow
            length = 2 * SD + device["l"]
            slot = slots.get(device["name"], length)
            x = snap(x)
            row.transistor(device, x + (slot - length if mirrored else 0), mirrored)
            x += slot + DIFF_GAP
    width = snap(x - DIFF_GAP + STRAP_GAP)
    nrow.lvt_implant()
    prow.lvt_implant()

    # channel nets and tracks
    channel_bottom = max_n + PAD_GAP + CUT + 0.6
    pins = [(n, px, layer, y, "n") for n, px, layer, y in nrow.pins] + \
           [(n, px, layer, y, "p") for n, px, layer, y in prow.pins]
    nets = {}
    for net, px, layer, y, kind in pins:
        key = net
        if net in ("vdd", "vss"):
            key = f"{net}_{'left' if px < width / 2 else 'right'}"
        lo, hi = nets.get(key, (px, px))
        nets[key] = (min(lo, px), max(hi, px))
    for key in list(nets):
        if key.startswith(("vdd_", "vss_")):
            lo, hi = nets[key]
            nets[key] = (0.3, hi) if key.endswith("left") else (lo, width - 0.3)
    counts = {}
    for net, *_ in pins:
        counts[net] = counts.get(net, 0) + 1
    nets = {k: v for k, v in nets.items() if counts.get(k, 2) > 1 or k in PORTS}
    tracks, used = assign_tracks(nets)
    channel_top = channel_bottom + (used - 1) * TRACK_PITCH
    p_edge = channel_top + 0.6 + PAD_GAP + CUT + max_p
    track_y = {net: channel_bottom + t * TRACK_PITCH for net, t in tracks.items()}

    # move the pfet row into place
    shift = db.DTrans(db.DVector(0, p_edge))
    top.cell.insert(db.DCellInstArray(prow_cell.cell.cell_index(), shift))
    prow.edge = p_edge

    # tracks and stubs
    for key, (lo, hi) in nets.items():
        y = track_y[key]
        top.box(MET1, lo - 0.16, y - TRACK / 2, hi + 0.16, y + TRACK / 2)
    for net, px, layer, y, kind in pins:
        key = net
        if net in ("vdd", "vss"):
            key = f"{net}_{'left' if px < width / 2 else 'right'}"
        if key not in track_y:
            continue
        if kind == "p":
            y += p_edge
        ty = track_y[key]
        if layer == "li":
            top.box(LI, px - CUT / 2, y, px + CUT / 2, ty + (CUT / 2 if kind == "n" else -CUT / 2))
            top.centred(MCON, px, ty, CUT, CUT)
        else:
            top.box(MET2, px - 0.07, y, px + 0.07, ty)
            top.centred(MET2, px, ty, VIA_PAD_X, VIA_PAD_Y)
            top.centred(VIA1, px, ty, VIA, VIA)

    # taps, rails and the straps that bring the rails into the channel
    vss_y = nrow.tap_strip(0.0, width)
    vdd_y = p_edge + TAP_GAP + TAP_HEIGHT / 2
    top.centred(TAP, width / 2, vdd_y, width, TAP_HEIGHT)
    top.centred(NSDM, width / 2, vdd_y, width + 0.25, TAP_HEIGHT + 0.25)
    top.centred(LI, width / 2, vdd_y, width - 0.1, CUT + 0.16)
    top.centred(MET1, width / 2, vdd_y, width, RAIL_HEIGHT)
    px = 0.25
    while px + 0.25 < width:
        top.centred(LICON, px, vdd_y, CUT, CUT)
        top.centred(MCON, px, vdd_y, CUT, CUT)
        px += 0.5
    top.box(NSDM, 0, -0.125, width, max_n + 0.125)
    top.box(PSDM, 0, p_edge - max_p - 0.125, width, p_edge + 0.125)
    top.box(NWELL, -0.2, channel_top + 0.6 - 0.18, width + 0.2, vdd_y + TAP_HEIGHT / 2 + 0.3)
    for side, sx in (("left", 0.4), ("right", width - 0.4)):
        for rail, ry, offset in (("vss", vss_y, 0.0), ("vdd", vdd_y, 0.45)):
            key = f"{rail}_{side}"
            if key not in track_y:
                continue
            strap_x = sx + (offset if side == "left" else -offset)
            top.box(MET2, strap_x - 0.13, ry, strap_x + 0.13, track_y[key])
            for y in (ry, track_y[key]):
                top.centred(VIA1, strap_x, y, VIA, VIA)
                top.centred(MET2, strap_x, y, VIA_PAD_X, VIA_PAD_Y)

    # ports
    for port in PORTS:
        if port == "vss":
            top.label(port, 0.5, vss_y)
        elif port == "vdd":
            top.label(port, 0.5, vdd_y)
        else:
            lo, _ = nets[port]
            top.label(port, lo, track_y[port])
    top.box(BOUNDARY, 0, vss_y - RAIL_HEIGHT / 2, width, vdd_y + RAIL_HEIGHT / 2)

    top.cell.flatten(True)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"detector layout: {width:.2f} x {vdd_y - vss_y + RAIL_HEIGHT:.2f} um, {used} tracks, "
          f"{sum(len(v) for v in grouped.values())} transistors")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    build(sys.argv[1])
