#!/usr/bin/env python3
# =============================================================================
# elacas_core.py  amplifier core layout drawn from its netlist
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "m3pin": (70, 16),
    "m3txt": (70, 5),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
}

# -----------------------------------------------------------------------------
# Rules and pitches, in nm
# -----------------------------------------------------------------------------
# Every source and drain is 340 nm wide with one contact column: Magic's deck
# wants 280 nm between two gates (licon.11), the rest keeps met1 strips apart.

GRID       = 5
SD         = 340     # source or drain width
CUT        = 170     # licon and mcon size
LICON_STEP = 340
MCON_STEP  = 360
VIA1       = 150
VIA1_STEP  = 320
VIA2       = 200
VIA2_STEP  = 400
ENDCAP     = 130     # poly past diffusion
IMPLANT    = 125     # nsdm and psdm around diffusion and tap
WELL       = 500     # n-well around p diffusion and n tap
MAX_FINGER = 21000   # taller fingers are split, for taps within 15 um (LU.2)
STRIP      = 260     # met1 width of a source/drain strip or a gate stub
STRIP_TOP  = 80      # top of the source/drain strips, above the diffusion
GATE_CUT   = 300     # bottom of the gate contact, above the diffusion
STUB_FOOT  = 240     # bottom of the met1 gate stub
POLY_TOP   = 550
PAD        = 270     # poly pad across a gate contact
NPC_SPAN   = (200, 570)
TRACK      = 400     # met2 track height
TRACK_GAP  = 300
GATE_TRACK = 850     # bottom of the first gate track
RAIL       = 2000    # met1 tap rail height
TAP        = 500
RAIL_GAP   = 450     # strips and stubs to the rail
ROW_GAP    = 1200
SEG_GAP    = 600     # between two diffusions of a row
GROUP_GAP  = 2000
SPINE      = 400     # met3 spine width
SPINE_GAP  = 300
WIDE_GAP   = 400     # met3 beside a spine wider than 3 um
CHAN_GAP   = 1500    # spines to the device rows

WIDE       = {"vss": 4000, "vdd": 4000, "vout": 2000}   # spine widths
WIDE_TRACK = {"vout": 1500}
SUPPLY     = {"n": "vss", "p": "vdd"}
SUPPLIES   = ["vss", "vdd"]

# vout has its spine on the right, so that no track of x, v1 or v2 crosses it
RIGHT = ["vout"]

# Spines nearest the rows keep the tracks of x, v1 and v2 short. Each of them
# sits between two static nets, because a coupling from one stage's input to
# its output is multiplied by the stage gain.
CLOSE = ["vb3", "v2", "vbn", "v1", "vcmx", "x"]

# -----------------------------------------------------------------------------
# Floorplan, rows from the bottom
# -----------------------------------------------------------------------------
# Each group is (name, arrangement, device name patterns). "pair" draws two
# devices as interleaved ABBA fingers, "array" interleaves units of equal
# drain and source around one centroid by gate, "chain" abuts fingers in
# netlist order. "chain 1/2" draws the first half of the fingers only.

FLOORPLAN = [
    ("n", [("gmo_tail",    "chain 1/2", [r"XMOT"])]),
    ("n", [("gmo_tail",    "chain 2/2", [r"XMOT"])]),
    ("n", [("gmf_tail",    "chain 1/2", [r"XMFT"]),
           ("ota1_tail",   "chain",     [r"XM1T"]),
           ("ota2_tail",   "chain",     [r"XM2T"]),
           ("trim_switch", "chain",     [r"XMS\d+[PN]"])]),
    ("n", [("gmf_tail",    "chain 2/2", [r"XMFT"]),
           ("ota3_tail",   "array",     [r"XM3T\d+", r"XM3B\d+"])]),
    ("n", [("ota1_pair",   "pair",      [r"XM1A", r"XM1B"]),
           ("gmo_pair",    "pair",      [r"XMOA", r"XMOB"]),
           ("gmo_cascode", "chain",     [r"XMOCA", r"XMOCB"])]),
    ("n", [("ota2_pair",   "pair",      [r"XM2A", r"XM2B"]),
           ("gmf_pair",    "pair",      [r"XMFA", r"XMFB"]),
           ("ota3_pair",   "pair",      [r"XM3A", r"XM3B"]),
           ("gmf_cascode", "chain",     [r"XMFCA", r"XMFCB"])]),
    ("p", [("ota1_load",   "chain",     [r"XM1C", r"XM1D"]),
           ("ota2_load",   "chain",     [r"XM2C", r"XM2D"]),
           ("ota3_load",   "chain",     [r"XM3C", r"XM3D"]),
           ("gmf_load",    "chain",     [r"XMFPA", r"XMFPB"]),
           ("gmo_load",    "chain",     [r"XMOPA", r"XMOPB"])]),
]

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


class LayoutError(Exception):
    pass


def nm(value_um):
    return int(round(value_um * 1000.0 / GRID)) * GRID


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def number(text, device):
    # sizes are plain numbers in um, as the kit's models take them
    try:
        return float(text)
    except ValueError:
        raise LayoutError(f"{device}: cannot read the size {text!r}") from None


def read_netlist(path, cell):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            if head[0] not in "xm":
                raise LayoutError(f"{words[0]}: only MOS devices can be drawn")
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            params = {k.lower(): v for k, v in params.items()}
            if len(nodes) != 5 or nodes[4] not in MODELS or "w" not in params or "l" not in params:
                raise LayoutError(f"{words[0]}: not an nfet_01v8 or pfet_01v8 with four nodes, W and L")
            if number(params.get("m", params.get("mult", "1")), words[0]) != 1:
                raise LayoutError(f"{words[0]}: a multiplier is not drawn, repeat the instance")
            kind = MODELS[nodes[4]]
            if nodes[3] != SUPPLY[kind]:
                raise LayoutError(f"{words[0]}: body on {nodes[3]}, only {SUPPLY[kind]} can be drawn")
            devices.append({
                "name": words[0], "kind": kind,
                "d": nodes[0], "g": nodes[1], "s": nodes[2],
                "w": number(params["w"], words[0]), "l": number(params["l"], words[0]),
                "nf": int(round(number(params.get("nf", "1"), words[0]))),
            })
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise LayoutError(f"{path}: {cell} holds no device")
    return ports, devices


# -----------------------------------------------------------------------------
# Finger sequences
# -----------------------------------------------------------------------------
# A finger is a dict of its device, gate, the two nets beside it and its size.
# A segment is a run of fingers on one diffusion, each sharing its left net
# with its neighbour's right.
#
# A finger taller than MAX_FINGER is drawn as several in parallel, and so is
# each finger of a pair with an odd nf, which has no 1-D centroid. LVS merges
# them again. A piece under 7 um leaves the kit's widest model bin (7 to
# 100 um), so the extracted pair then differs from the schematic a little.

def fingers_of(device, split=1):
    count = device["nf"] * split
    count *= math.ceil(device["w"] / count * 1000 / MAX_FINGER)
    width = nm(device["w"] / count)
    return [{"device": device["name"], "gate": device["g"], "nets": (device["s"], device["d"]),
             "w": width, "l": nm(device["l"])} for _ in range(count)]


def pack(fingers):
    segments = []
    for index, finger in enumerate(fingers):
        a, b = finger["nets"]
        current = segments[-1] if segments else None
        if current and current[-1]["w"] == finger["w"] and current[-1]["right"] in (a, b):
            left = current[-1]["right"]
            current.append(dict(finger, left=left, right=b if left == a else a))
            continue
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        if following and following["w"] == finger["w"] and a in following["nets"] and b not in following["nets"]:
            left, right = b, a
        elif following and following["w"] == finger["w"] and b in following["nets"] and a not in following["nets"]:
            left, right = a, b
        else:
            left, right = a, b
        segments.append([dict(finger, left=left, right=right)])
    return segments


def prefer_tie(segments, tie):
    # start a segment on the supply where its fingers allow, so that the
    # end dummy can share the diffusion
    for segment in segments:
        if segment[0]["left"] != tie and segment[-1]["right"] == tie:
            segment.reverse()
            for finger in segment:
                finger["left"], finger["right"] = finger["right"], finger["left"]
    return segments


def pair_fingers(devices):
    first, second = devices
    split = 2 if first["nf"] % 2 or second["nf"] % 2 else 1
    a, b = fingers_of(first, split), fingers_of(second, split)
    order = []
    for step in range(max(len(a), len(b))):
        couple = [a, b] if step % 2 == 0 else [b, a]
        order.extend(side.pop() for side in couple if side)
    return order


def array_fingers(devices):
    classes = {}
    for device in devices:
        classes.setdefault(device["g"], []).extend(fingers_of(device))
    half, middle = [], []
    for rank, (gate, units) in enumerate(sorted(classes.items(), key=lambda c: -len(c[1]))):
        pairs = len(units) // 2
        half.extend(((k + 0.5) / pairs, rank, gate) for k in range(pairs))
        if len(units) % 2:
            middle.append(gate)
    half.sort()
    order = [gate for _, _, gate in reversed(half)] + middle + [gate for _, _, gate in half]
    return [classes[gate].pop() for gate in order]


def group_segments(arrangement, devices, tie):
    style, _, part = arrangement.partition(" ")
    if style == "pair" and len(devices) == 2:
        fingers = pair_fingers(devices)
    elif style == "array":
        fingers = array_fingers(devices)
    else:
        fingers = [finger for device in devices for finger in fingers_of(device)]
    if part:
        index, count = (int(n) for n in part.split("/"))
        fingers = fingers[(index - 1) * len(fingers) // count:index * len(fingers) // count]
    return prefer_tie(pack(fingers), tie)


def add_dummies(segments, tie):
    # one dummy finger at each end, every terminal on the supply of the row,
    # sharing the end diffusion where that is the supply already
    result = []
    for segment in segments:
        for end in (0, -1):
            edge = segment[end]
            dummy = {"device": "dummy", "gate": tie, "nets": (tie, tie), "w": edge["w"],
                     "l": edge["l"], "left": tie, "right": tie}
            shared = edge["left"] == tie if end == 0 else edge["right"] == tie
            if end == 0:
                if shared:
                    segment = [dummy] + segment
                else:
                    result.append([dummy])
            elif shared:
                segment = segment + [dummy]
            else:
                result.append(segment)
                segment = [dummy]
        result.append(segment)
    return result


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def text(self, layer, label, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(label, db.Trans(x, y)))

    def cuts(self, layer, size, step, x0, y0, x1, y1):
        # centre an array of cuts inside the box given
        columns = max(1, (x1 - x0 - size) // step + 1)
        rows = max(1, (y1 - y0 - size) // step + 1)
        left = snap((x0 + x1 - (columns - 1) * step - size) // 2)
        bottom = snap((y0 + y1 - (rows - 1) * step - size) // 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * step, bottom + row * step
                self.box(layer, x, y, x + size, y + size)


def snap(value):
    return (value // GRID) * GRID


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

class Row:
    def __init__(self, kind, groups):
        self.kind, self.tie = kind, SUPPLY[kind]
        self.segments = []                    # (x, fingers)
        self.sd_vias, self.gate_vias = {}, {}  # net -> [x]
        self.groups = groups

    def place(self, x_start):
        self.segments, self.sd_vias, self.gate_vias = [], {}, {}
        x = x_start
        for _, segments in self.groups:
            for segment in segments:
                self.segments.append((x, segment))
                x += SD + sum(f["l"] + SD for f in segment) + SEG_GAP
            x += GROUP_GAP - SEG_GAP
        self.x0, self.x1 = x_start, x - GROUP_GAP
        self.height_diff = max(f["w"] for _, s in self.segments for f in s)
        for x, segment in self.segments:
            region = x
            for index in range(len(segment) + 1):
                net = segment[index]["left"] if index < len(segment) else segment[-1]["right"]
                if net != self.tie:
                    self.sd_vias.setdefault(net, []).append(region + SD // 2)
                if index < len(segment):
                    finger = segment[index]
                    centre = region + SD + finger["l"] // 2
                    if finger["gate"] != self.tie:
                        self.gate_vias.setdefault(finger["gate"], []).append(centre)
                    region += SD + finger["l"]

    def stack(self):
        # local y: diffusion top at 0, source and drain tracks over and below
        # the diffusion, gate tracks above it, a tap rail at each edge
        self.sd_tracks, top = {}, -250
        for net in self.sd_vias:
            height = WIDE_TRACK.get(net, TRACK)
            self.sd_tracks[net] = (top - height, top)
            top -= height + TRACK_GAP
        self.zone_bottom = min(-self.height_diff - 100, top + TRACK_GAP)
        self.gate_tracks, bottom = {}, GATE_TRACK
        for net in self.gate_vias:
            self.gate_tracks[net] = (bottom, bottom + TRACK)
            bottom += TRACK + TRACK_GAP
        gate_top = max(POLY_TOP, bottom - TRACK_GAP)
        self.rail_low = (self.zone_bottom - RAIL_GAP - RAIL, self.zone_bottom - RAIL_GAP)
        self.rail_high = (gate_top + RAIL_GAP, gate_top + RAIL_GAP + RAIL)
        self.bottom = self.rail_low[0] - (WELL if self.kind == "p" else 0)
        self.top = self.rail_high[1] + (WELL if self.kind == "p" else 0)

    def draw(self, canvas, y0):
        self.y0 = y0 - self.bottom
        dy = self.y0
        implant_diff = "nsdm" if self.kind == "n" else "psdm"
        implant_tap = "psdm" if self.kind == "n" else "nsdm"
        gates = []

        for x, segment in self.segments:
            width = segment[0]["w"]
            length = SD + sum(f["l"] + SD for f in segment)
            canvas.box("diff", x, dy - width, x + length, dy)
            region = x
            for index in range(len(segment) + 1):
                net = segment[index]["left"] if index < len(segment) else segment[-1]["right"]
                self.draw_region(canvas, region, width, net)
                if index < len(segment):
                    finger = segment[index]
                    self.draw_gate(canvas, region + SD, finger)
                    gates.append((region + SD, region + SD + finger["l"]))
                    region += SD + finger["l"]

        left, right = self.segments[0][0], self.segments[-1][0] + SD + sum(f["l"] + SD for f in self.segments[-1][1])
        canvas.box(implant_diff, left - IMPLANT, dy - self.height_diff - IMPLANT, right + IMPLANT, dy + IMPLANT)
        canvas.box("npc", gates[0][0] - 200, dy + NPC_SPAN[0], gates[-1][1] + 200, dy + NPC_SPAN[1])

        for low, high in (self.rail_low, self.rail_high):
            centre = dy + (low + high) // 2
            canvas.box("tap", self.x0, centre - TAP // 2, self.x1, centre + TAP // 2)
            canvas.box(implant_tap, self.x0 - IMPLANT, centre - TAP // 2 - IMPLANT,
                       self.x1 + IMPLANT, centre + TAP // 2 + IMPLANT)
            canvas.cuts("licon", CUT, LICON_STEP, self.x0 + 120, centre - TAP // 2, self.x1 - 120, centre + TAP // 2)
            canvas.box("li", self.x0 + 40, centre - 165, self.x1 - 40, centre + 165)
            canvas.cuts("mcon", CUT, MCON_STEP, self.x0 + 40, centre - 165, self.x1 - 40, centre + 165)

        if self.kind == "p":
            canvas.box("nwell", self.x0 - WELL, dy + self.bottom, self.x1 + WELL, dy + self.top)

    def draw_region(self, canvas, x, width, net):
        dy = self.y0
        centre = x + SD // 2
        canvas.cuts("licon", CUT, LICON_STEP, centre - CUT // 2, dy - width + 60, centre + CUT // 2, dy - 60)
        li_bottom, li_top = dy - width - 20, dy + 20
        canvas.box("li", centre - CUT // 2, li_bottom, centre + CUT // 2, li_top)
        canvas.cuts("mcon", CUT, MCON_STEP, centre - CUT // 2, li_bottom, centre + CUT // 2, li_top)
        bottom = dy + (self.rail_low[1] - 100 if net == self.tie else self.zone_bottom)
        canvas.box("met1", centre - STRIP // 2, bottom, centre + STRIP // 2, dy + STRIP_TOP)
        if net != self.tie:
            low, high = self.sd_tracks[net]
            canvas.cuts("via1", VIA1, VIA1_STEP, centre - VIA1 // 2, dy + low + 55, centre + VIA1 // 2, dy + high - 55)

    def draw_gate(self, canvas, x, finger):
        dy = self.y0
        length, width = finger["l"], finger["w"]
        centre = x + length // 2
        canvas.box("poly", x, dy - width - ENDCAP, x + length, dy + POLY_TOP)
        if length < PAD:
            canvas.box("poly", centre - PAD // 2, dy + GATE_CUT - 80, centre + PAD // 2, dy + POLY_TOP)
        cut = (centre - CUT // 2, dy + GATE_CUT, centre + CUT // 2, dy + GATE_CUT + CUT)
        canvas.box("licon", *cut)
        canvas.box("li", cut[0], cut[1] - 80, cut[2], cut[3] + 80)
        canvas.box("mcon", *cut)
        if finger["gate"] == self.tie:
            top = self.rail_high[0] + 100
        else:
            low, top = self.gate_tracks[finger["gate"]]
            canvas.box("via1", centre - VIA1 // 2, dy + (low + top - VIA1) // 2,
                       centre + VIA1 // 2, dy + (low + top + VIA1) // 2)
        canvas.box("met1", centre - STRIP // 2, dy + STUB_FOOT, centre + STRIP // 2, dy + top)

    def tracks(self):
        for net, (low, high) in self.sd_tracks.items():
            yield net, self.sd_vias[net], low + self.y0, high + self.y0
        for net, (low, high) in self.gate_tracks.items():
            yield net, self.gate_vias[net], low + self.y0, high + self.y0

    def rails(self):
        for low, high in (self.rail_low, self.rail_high):
            yield self.tie, low + self.y0, high + self.y0


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

def place_spines(nets, x):
    spines, previous = {}, None
    for net in nets:
        width = WIDE.get(net, SPINE)
        if previous is not None:
            x += SPINE_GAP if max(width, previous) < 3000 else WIDE_GAP
        spines[net] = (x, x + width)
        x, previous = x + width, width
    return spines


def assign_groups(devices):
    claimed, rows = set(), []
    for kind, groups in FLOORPLAN:
        placed = []
        for name, arrangement, patterns in groups:
            shared = "/" in arrangement
            members = [d for pattern in patterns for d in devices
                       if re.fullmatch(pattern, d["name"], re.IGNORECASE) and (shared or d["name"] not in claimed)]
            claimed.update(m["name"] for m in members)
            if any(m["kind"] != kind for m in members):
                raise LayoutError(f"group {name} holds a device of the wrong type")
            if members:
                placed.append((name, arrangement, members))
        if placed:
            rows.append((kind, placed))

    # devices of no group go to one extra row of each type, in netlist order
    for kind in ("n", "p"):
        extra = [d for d in devices if d["name"] not in claimed and d["kind"] == kind]
        if extra:
            rows.append((kind, [("extra", "chain", extra)]))
    return rows


def build(netlist, cell, gds):
    ports, devices = read_netlist(netlist, cell)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    canvas = Canvas(layout, top)

    rows = []
    for kind, groups in assign_groups(devices):
        tie = SUPPLY[kind]
        drawn = [(name, add_dummies(group_segments(arrangement, members, tie), tie))
                 for name, arrangement, members in groups]
        rows.append(Row(kind, drawn))

    # nets that leave a row, and every port, get a met3 spine: vout and the
    # supplies in the right channel, the rest in the left one
    count = {}
    for row in rows:
        row.place(0)
        for net in list(row.sd_vias) + list(row.gate_vias):
            count[net] = count.get(net, 0) + 1
    spined = {n for n in count if count[n] > 1} | set(ports)
    left_order = SUPPLIES + sorted(spined - set(SUPPLIES) - set(RIGHT) - set(CLOSE)) + CLOSE
    left = place_spines([n for n in left_order if n in spined], 0)
    core_left = max(s1 for _, s1 in left.values()) + CHAN_GAP

    for row in rows:
        row.place(core_left)
        row.stack()
    right = place_spines([n for n in RIGHT + SUPPLIES if n in spined], max(row.x1 for row in rows) + CHAN_GAP)

    y = 0
    for below, row in zip([None] + rows, rows):
        row.draw(canvas, y)
        if below and below.kind == row.kind == "p":
            canvas.box("nwell", row.x0 - WELL, below.y0 + below.top - WELL,
                       min(row.x1, below.x1) + WELL, row.y0 + row.bottom + WELL)
        y = row.y0 + row.top + ROW_GAP

    # tracks and rails onto their spines
    reach = {}
    for row in rows:
        for net, vias, low, high in row.tracks():
            x0, x1 = min(vias) - 300, max(vias) + 300
            spine = left.get(net) or right.get(net)
            if spine:
                x0, x1 = min(x0, spine[0]), max(x1, spine[1])
                canvas.cuts("via2", VIA2, VIA2_STEP, spine[0] + 100, low + 100, spine[1] - 100, high - 100)
                reach.setdefault(net, []).extend([low, high])
            canvas.box("met2", x0, low, x1, high)
        for net, low, high in row.rails():
            canvas.box("met1", left[net][0], low, right[net][1], high)
            for s0, s1 in (left[net], right[net]):
                canvas.cuts("via1", VIA1, VIA1_STEP, s0 + 100, low + 100, s1 - 100, high - 100)
                canvas.box("met2", s0, low, s1, high)
                canvas.cuts("via2", VIA2, VIA2_STEP, s0 + 100, low + 100, s1 - 100, high - 100)
            reach.setdefault(net, []).extend([low, high])

    # spines, each port labelled at the top of one spine
    for side in (left, right):
        for net, (s0, s1) in side.items():
            low, high = min(reach.get(net, [0])) - 300, max(reach.get(net, [0])) + 300
            canvas.box("met3", s0, low, s1, high)
            if net in ports and (side is left or net not in left):
                canvas.box("m3pin", s0, high - 500, s1, high)
                canvas.text("m3txt", net, (s0 + s1) // 2, high - 250)

    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    bbox = top.bbox()
    return rows, bbox.width() * layout.dbu, bbox.height() * layout.dbu


def main():
    parser = argparse.ArgumentParser(description="Draw elacas_core from its netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="elacas_core")
    args = parser.parse_args()
    try:
        rows, width, height = build(args.netlist, args.cell, args.gds)
    except (LayoutError, OSError) as error:
        sys.exit(f"elacas_core.py: {error}")
    extra = sorted({f["device"] for row in rows for name, segments in row.groups if name == "extra"
                    for segment in segments for f in segment if f["device"] != "dummy"})
    print(f"{args.gds}: {width:.2f} x {height:.2f} um, {len(rows)} rows")
    if extra:
        print(f"in the extra rows, outside every named group: {' '.join(extra)}")


if __name__ == "__main__":
    main()
