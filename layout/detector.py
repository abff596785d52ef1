#!/usr/bin/env python3
# ==============================================================================
# detector.py  --  detector cell layout, written as GDS
# ==============================================================================
"""Draws the detector cell from its schematic's device list.

The cell is five bands stacked bottom to top: the early flag, the up side, the shared
reset and arbiter, the down side and the window flag. The down band is the up band
mirrored about the middle one, and the arbiter's two halves mirror each other. In a band every transistor is drawn alone, nfets in one
row and pfets in the other, in the order of BANDS. Sources and drains on a rail run
straight out to the tap strip. Every other terminal climbs into the channel between the
rows, a drain or source on metal 2 and a gate on local interconnect, to its net's metal-1
track. A net takes one track in each band that it reaches, given by the left-edge rule in
net order, and a down-band net takes its up-band twin's track where that is free. A net
in more than one band joins its tracks by a metal-3 strap in one of two lanes of a gap
left free of devices every GAP_PERIOD.

    detector.py OUT.gds
"""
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
VIA2, MET3 = (69, 44), (70, 20)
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
TRACK       = 0.14     # metal-1 track, widened to a pad at each contact
TRACK_PAD_X = 0.32     # encloses a via by 0.085 along the track
TRACK_PAD_Y = 0.26     # and by 0.055 across it
TRACK_PITCH = 0.60
VIA_PAD_X   = 0.26
VIA_PAD_Y   = 0.33
TAP_HEIGHT  = 0.41
RAIL_HEIGHT = 0.48
TAP_GAP     = 0.45     # diffusion to tap strip
LVT_MARGIN  = 0.18
LVT_CLEAR   = 0.60     # lvt group to its neighbours
VIA2_CUT    = 0.20
STACK_PAD   = 0.37     # metal 2 and 3 around a via2, 0.085 each side
STRAP       = 0.30
GAP         = 1.50     # free column for two strap lanes
LANE        = 0.35     # lane offset from the gap's centre
GAP_PERIOD  = 6.0
EDGE        = 1.80     # cell edge to the first device, room for the supply lanes
BAND_GAP    = 1.00


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Bands from the bottom; the down band mirrors the up band about the centre band, and a
# flipped band has its pfet row below its nfet row.
UP_SIDE = ["xga", "xia", "xffu", "xupb", "xdlu", "xudb", "xxr1", "xan1", "xub1", "xuv1", "xub2", "xuv2",
           "xsu1", "xsu2"]
DOWN_SIDE = ["xgb", "xib", "xffd", "xdnb", "xdld", "xddb", "xxr2", "xan2", "xdb1", "xdv1", "xdb2", "xdv2",
             "xsd1", "xsd2"]
# The arbiter's halves mirror each other about a gap, in whose two lanes a and b arrive.
ARBITER = (["xfb1", "xmf1n", "xmf1p", "xar1"], ["xar2", "xmf2p", "xmf2n", "xfb3"])
CENTRE = ["xrs2", "xrs1", "xfb2", ARBITER, "xor_w", "xrs3", "xenb"]
MIRRORED_NETS = {"a": "b"}
BANDS = [
    ("early", ["xcap_e"], False),
    ("up", UP_SIDE, False),
    ("centre", CENTRE, False),
    ("down", DOWN_SIDE, True),
    ("wide", ["xdw1", "xdw2", "xcap_w"], False),
]


def instances_of(entries):
    for entry in entries:
        if isinstance(entry, tuple):
            yield from entry[0]
            yield from entry[1]
        else:
            yield entry


PLACEMENT = [instance for _, entries, _ in BANDS for instance in instances_of(entries)]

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
    """One row of single transistors, in a band's own frame. sign = +1 for the nfet row, whose
    channel lies above it, and -1 for the pfet row, drawn downward from its rail."""

    def __init__(self, cell, kind, edge, depth):
        self.cell, self.kind, self.edge, self.depth = cell, kind, edge, depth
        self.sign = 1 if kind == "n" else -1
        self.rail_net = "vss" if kind == "n" else "vdd"
        self.pins = []        # (net, x, layer, y where the stub starts)
        self.lvt = []
        self.extent = [None, None]

    def y(self, offset):
        return self.edge + self.sign * offset

    def transistor(self, device, x, mirrored=False):
        cell, w, l = self.cell, device["w"], device["l"]
        length = 2 * SD + l
        depth = self.depth
        base = depth - w        # every device's channel-side edge on one line, for short stubs
        left, right = (device["d"], device["s"]) if mirrored else (device["s"], device["d"])
        gate_x = x + SD + l / 2

        cell.box(DIFF, x, self.y(base), x + length, self.y(depth))
        cell.box(POLY, x + SD, self.y(base - ENDCAP), x + SD + l, self.y(depth + PAD_GAP))

        # gate contact toward the channel
        pad_y = self.y(depth + PAD_GAP + CUT / 2)
        cell.centred(POLY, gate_x, pad_y, max(PAD, l), PAD)
        cell.centred(LICON, gate_x, pad_y, CUT, CUT)
        cell.centred(NPC, gate_x, pad_y, CUT + 0.2, CUT + 0.2)
        self.pins.append((device["g"], gate_x, "li", self.y(depth + PAD_GAP - 0.08)))

        # sources and drains
        for net, column in ((left, x + CONTACT_END + CUT / 2), (right, x + length - CONTACT_END - CUT / 2)):
            centres = [self.y(base + c) for c in contacts_along(w)]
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
            self.lvt.append((x, x + length, base))
        return length

    def lvt_implant(self):
        """One implant over each run of low-threshold devices."""
        runs = []
        for x1, x2, base in sorted(self.lvt):
            if runs and x1 - runs[-1][1] < LVT_CLEAR:
                runs[-1] = [runs[-1][0], x2, min(runs[-1][2], base)]
            else:
                runs.append([x1, x2, base])
        for x1, x2, base in runs:
            self.cell.box(LVTN, x1 - LVT_MARGIN, self.y(base - ENDCAP - LVT_MARGIN), x2 + LVT_MARGIN,
                          self.y(self.depth + LVT_MARGIN))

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
def left_edge(nets, fixed=None):
    """Left-edge tracks for net spans; nets in fixed keep the track given where it is free."""
    tracks, taken = {}, []

    def free(track, span):
        while track >= len(taken):
            taken.append([])
        return all(span[1] + 0.5 < lo or hi + 0.5 < span[0] for lo, hi in taken[track])

    for net, track in (fixed or {}).items():
        if net in nets and free(track, nets[net]):
            tracks[net] = track
            taken[track].append(nets[net])
    for net in sorted(nets, key=lambda n: (nets[n][0], n)):
        if net in tracks:
            continue
        track = 0
        while not free(track, nets[net]):
            track += 1
        tracks[net] = track
        taken[track].append(nets[net])
    return tracks, max(1, len(taken))


class Band:
    """One band: an nfet row, the channel and a pfet row, in its own frame."""

    def __init__(self, layout, name, entries, grouped, slots, flipped):
        self.name, self.flipped = name, flipped
        self.cell = Cell(layout, f"detector_{name}")
        self.axes = []
        devices = [d for i in instances_of(entries) for d in grouped[i]]
        self.max_n = max([d["w"] for d in devices if "nfet" in d["model"]], default=0.42)
        self.max_p = max([d["w"] for d in devices if "pfet" in d["model"]], default=0.42)
        self.nrow = Row(self.cell, "n", 0.0, self.max_n)
        self.prow_cell = Cell(layout, f"detector_{name}_pfets")
        self.prow = Row(self.prow_cell, "p", 0.0, self.max_p)

        x, previous_lvt = EDGE, False
        for entry in entries:
            if isinstance(entry, tuple):
                x = self.mirrored_pair(entry, grouped, x)
                continue
            lvt = any("lvt" in d["model"] for d in grouped[entry])
            if lvt != previous_lvt and x > EDGE:
                x += LVT_CLEAR
            previous_lvt = lvt
            for device in grouped[entry]:
                length = 2 * SD + device["l"]
                slot = slots.get(device["name"], length)
                x = skip_gaps(snap(x), slot)
                self.row_of(device).transistor(device, x)
                x += slot + DIFF_GAP
        self.width = x - DIFF_GAP
        self.nrow.lvt_implant()
        self.prow.lvt_implant()
        self.pins = [(n, px, layer, y, "n") for n, px, layer, y in self.nrow.pins] + \
                    [(n, px, layer, y, "p") for n, px, layer, y in self.prow.pins]

    def row_of(self, device):
        return self.nrow if "nfet" in device["model"] else self.prow

    def mirrored_pair(self, entry, grouped, x):
        """Left instances in order, then the right ones as their mirror image about the next gap."""
        left, right = entry
        placed = []
        for instance in left:
            for device in grouped[instance]:
                length = 2 * SD + device["l"]
                x = skip_gaps(snap(x), length)
                self.row_of(device).transistor(device, x)
                placed.append((x, length))
                x += length + DIFF_GAP
        axis = next(c for c in gap_centres(x + GAP_PERIOD) if c - GAP / 2 >= x - DIFF_GAP)
        self.axes.append(axis)
        counterparts = [d for instance in right[::-1] for d in grouped[instance]]
        end = x
        for (left_x, length), device in zip(placed, counterparts):
            position = snap(2 * axis - left_x - (2 * SD + device["l"]))
            self.row_of(device).transistor(device, position, mirrored=True)
            end = max(end, position + 2 * SD + device["l"] + DIFF_GAP)
        return end

    def key(self, net, x, width):
        if net in ("vdd", "vss"):
            return f"{net}_{'left' if x < width / 2 else 'right'}"
        return net

    def spans(self, width, lanes):
        """Channel spans: its pins, the strap lane of a net that leaves the band, the supply lanes."""
        nets = {}
        for net, px, *_ in self.pins:
            key = self.key(net, px, width)
            lo, hi = nets.get(key, (px, px))
            nets[key] = (min(lo, px), max(hi, px))
        for key, (lo, hi) in list(nets.items()):
            if key in lanes:
                nets[key] = (min(lo, lanes[key]), max(hi, lanes[key]))
            elif key.startswith(("vdd_", "vss_")):
                nets[key] = (min(lo, supply_lane(key, width)), max(hi, supply_lane(key, width)))
        counts = {}
        for net, px, *_ in self.pins:
            key = self.key(net, px, width)
            counts[key] = counts.get(key, 0) + 1
        return {k: v for k, v in nets.items() if counts[k] > 1 or k in lanes or k in PORTS or k[:4] in ("vdd_", "vss_")}

    def draw(self, width, lanes, fixed=None):
        """Tracks, stubs, taps and wells; the band's local track heights."""
        self.nets = self.spans(width, lanes)
        self.tracks, used = left_edge(self.nets, fixed)
        cell = self.cell
        bottom = self.max_n + PAD_GAP + CUT + 0.6
        top = bottom + (used - 1) * TRACK_PITCH
        self.p_edge = top + 0.6 + PAD_GAP + CUT + self.max_p
        self.track_y = {net: bottom + t * TRACK_PITCH for net, t in self.tracks.items()}
        cell.cell.insert(db.DCellInstArray(self.prow_cell.cell.cell_index(), db.DTrans(db.DVector(0, self.p_edge))))

        for key, (lo, hi) in self.nets.items():
            y = self.track_y[key]
            cell.box(MET1, lo - 0.185, y - TRACK / 2, hi + 0.185, y + TRACK / 2)

        for net, px, layer, y, kind in self.pins:
            key = self.key(net, px, width)
            if key not in self.track_y:
                continue
            if kind == "p":
                y += self.p_edge
            ty = self.track_y[key]
            if layer == "li":
                cell.box(LI, px - CUT / 2, y, px + CUT / 2, ty + (CUT / 2 if kind == "n" else -CUT / 2))
                cell.centred(MCON, px, ty, CUT, CUT)
                cell.centred(MET1, px, ty, TRACK_PAD_X, TRACK_PAD_Y)
            else:
                cell.box(MET2, px - 0.07, y, px + 0.07, ty)
                cell.centred(MET2, px, ty, VIA_PAD_X, VIA_PAD_Y)
                cell.centred(VIA1, px, ty, VIA, VIA)
                cell.centred(MET1, px, ty, TRACK_PAD_X, TRACK_PAD_Y)

        # taps, rails and wells
        self.vss_y = self.nrow.tap_strip(0.0, width)
        self.vdd_y = self.p_edge + TAP_GAP + TAP_HEIGHT / 2
        cell.centred(TAP, width / 2, self.vdd_y, width, TAP_HEIGHT)
        cell.centred(NSDM, width / 2, self.vdd_y, width + 0.25, TAP_HEIGHT + 0.25)
        cell.centred(LI, width / 2, self.vdd_y, width - 0.1, CUT + 0.16)
        cell.centred(MET1, width / 2, self.vdd_y, width, RAIL_HEIGHT)
        x = 0.25
        while x + 0.25 < width:
            cell.centred(LICON, x, self.vdd_y, CUT, CUT)
            cell.centred(MCON, x, self.vdd_y, CUT, CUT)
            x += 0.5
        cell.box(NSDM, 0, -0.125, width, self.max_n + 0.125)
        cell.box(PSDM, 0, self.p_edge - self.max_p - 0.125, width, self.p_edge + 0.125)
        cell.box(NWELL, -0.2, top + 0.6 - 0.18, width + 0.2, self.vdd_y + TAP_HEIGHT / 2 + 0.18)
        self.low = self.vss_y - RAIL_HEIGHT / 2
        self.high = self.vdd_y + RAIL_HEIGHT / 2

    def place(self, base):
        """Offset of the band in the cell, from the lower edge it sits on; local y to cell y."""
        if self.flipped:
            self.offset = base + self.high
            self.to_cell = lambda y: self.offset - y
            self.trans = db.DTrans(db.DTrans.M0, db.DVector(0, self.offset))
        else:
            self.offset = base - self.low
            self.to_cell = lambda y: self.offset + y
            self.trans = db.DTrans(db.DVector(0, self.offset))
        return base + self.high - self.low


def gap_centres(limit):
    centre, found = EDGE + GAP_PERIOD, []
    while centre < limit:
        found.append(centre)
        centre += GAP_PERIOD
    return found


def skip_gaps(x, slot):
    """First place at or after x for a slot that keeps out of every gap column."""
    for centre in gap_centres(x + slot + GAP):
        lo, hi = centre - GAP / 2, centre + GAP / 2
        if x < hi and x + slot > lo:
            x = snap(hi)
    return x


def supply_lane(key, width):
    rail, side = key.split("_")
    offset = LANE if rail == "vss" else 3 * LANE
    return offset if side == "left" else width - offset


def stack(cell, x, y):
    """Metal-1 track up to a metal-3 strap."""
    cell.centred(MET1, x, y, TRACK_PAD_X, TRACK_PAD_Y)
    cell.centred(VIA1, x, y, VIA, VIA)
    cell.centred(MET2, x, y, STACK_PAD, STACK_PAD)
    cell.centred(VIA2, x, y, VIA2_CUT, VIA2_CUT)
    cell.centred(MET3, x, y, STACK_PAD, STACK_PAD)


def choose_lanes(bands, width):
    """Strap lane of every net in more than one band; twins take the two lanes of one gap, and
    the arbiter's inputs those of its axis."""
    axes = [axis for band in bands for axis in band.axes]
    reach, where = {}, {}
    for index, band in enumerate(bands):
        for net, px, *_ in band.pins:
            if net in ("vdd", "vss"):
                continue
            reach.setdefault(net, set()).add(index)
            where.setdefault(net, []).append(px)
    crossing = {net: (min(b), max(b)) for net, b in reach.items() if len(b) > 1}
    gaps = gap_centres(width - EDGE)
    used = {(centre, side): [] for centre in gaps for side in (-1, 1)}
    chosen = {}

    def fits(lane, net):
        return all(crossing[net][1] < lo or hi < crossing[net][0] for lo, hi in used[lane])

    first = set(MIRRORED_NETS) | set(MIRRORED_NETS.values())
    for net in sorted(crossing, key=lambda n: (n not in first, crossing[n][0] - crossing[n][1], n)):
        if net in chosen:
            continue
        mean = sum(where[net]) / len(where[net])
        twin = twin_net(net)
        group = [net] + ([twin] if twin in crossing and twin not in chosen else [])
        if net in MIRRORED_NETS or net in MIRRORED_NETS.values():
            group = sorted(group, key=lambda n: n not in MIRRORED_NETS)
            mean = axes[0]
        for centre in sorted(gaps, key=lambda c: (abs(c - mean), c)):
            sides = [side for side in (-1, 1) if fits((centre, side), group[0])]
            if len(group) == 2:
                picks = [(side, -side) for side in sides if fits((centre, -side), group[1])]
                if picks:
                    for n, side in zip(group, picks[0]):
                        chosen[n] = centre + side * LANE
                        used[(centre, side)].append(crossing[n])
                    break
            elif sides:
                chosen[net] = centre + sides[0] * LANE
                used[(centre, sides[0])].append(crossing[net])
                break
        else:
            raise SystemExit(f"detector layout: no strap lane is free for {net}")
    return chosen, crossing


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(out):
    grouped = devices_by_instance()
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "detector")

    # a device and its twin get the same slot, so that the two sides mirror exactly
    slots = {}
    for up, down in TWIN_INSTANCES.items():
        for first, second in zip(grouped[up], grouped[down]):
            slots[first["name"]] = slots[second["name"]] = 2 * SD + max(first["l"], second["l"])

    bands = [Band(layout, name, instances, grouped, slots, flipped) for name, instances, flipped in BANDS]
    width = snap(max(band.width for band in bands) + EDGE)
    chosen, crossing = choose_lanes(bands, width)

    # the up band first, so that the down band can copy its tracks
    order = sorted(range(len(bands)), key=lambda i: BANDS[i][0] != "up")
    for index in order:
        band = bands[index]
        fixed = None
        if band.name == "down":
            up = bands[[b.name for b in bands].index("up")]
            fixed = {twin_net(net) or net: track for net, track in up.tracks.items()}
        band.draw(width, chosen, fixed)

    base = 0.0
    for band in bands:
        base = band.place(base) + BAND_GAP
        top.cell.insert(db.DCellInstArray(band.cell.cell.cell_index(), band.trans))
    height = base - BAND_GAP

    # facing pfet rows share one well
    for lower, upper in zip(bands, bands[1:]):
        if not lower.flipped and upper.flipped:
            top.box(NWELL, -0.2, lower.to_cell(lower.vdd_y), width + 0.2, upper.to_cell(upper.vdd_y))

    # straps between bands
    for net, lane in chosen.items():
        heights = [band.to_cell(band.track_y[net]) for band in bands if net in band.track_y]
        top.box(MET3, lane - STRAP / 2, min(heights), lane + STRAP / 2, max(heights))
        for y in heights:
            stack(top, lane, y)

    # supplies: a metal-3 lane each side for each rail, joined to every rail and tie track
    for rail in ("vss", "vdd"):
        for side in ("left", "right"):
            lane = supply_lane(f"{rail}_{side}", width)
            points = [band.to_cell(band.vss_y if rail == "vss" else band.vdd_y) for band in bands]
            points += [band.to_cell(band.track_y[f"{rail}_{side}"]) for band in bands
                       if f"{rail}_{side}" in band.track_y]
            top.box(MET3, lane - STRAP / 2, min(points), lane + STRAP / 2, max(points))
            for y in points:
                stack(top, lane, y)

    # ports, on the track of the first band that holds them
    for port in PORTS:
        if port in ("vdd", "vss"):
            band = bands[0]
            top.label(port, width / 2, band.to_cell(band.vss_y if port == "vss" else band.vdd_y))
            continue
        band = next(b for b in bands if port in b.track_y)
        top.label(port, band.nets[port][0], band.to_cell(band.track_y[port]))
    top.box(BOUNDARY, 0, 0, width, height)

    top.cell.flatten(True)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"detector layout: {width:.2f} x {height:.2f} um, "
          f"tracks {' '.join(str(len(set(b.tracks.values()))) for b in bands)}, {len(chosen)} straps, "
          f"{sum(len(v) for v in grouped.values())} transistors")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    build(sys.argv[1])
