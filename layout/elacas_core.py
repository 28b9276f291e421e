#!/usr/bin/env python3
# =============================================================================
# elacas_core.py  amplifier core layout drawn from its netlist
# =============================================================================

import argparse
import itertools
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
STRIP_TOP  = 80      # source/drain strips past the diffusion edge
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
LOW_TRACK  = 250     # first source/drain track under a diffusion
TAP_GAP    = 300     # diffusion to the tap under it (difftap.3)
MET1_GAP   = 140     # met1 spacing (m1.2)

WIDE       = {"vss": 4000, "vdd": 4000, "vout": 2000}   # spine widths
WIDE_TRACK = {"vout": 1500}
SUPPLY     = {"n": "vss", "p": "vdd"}
SUPPLIES   = ["vss", "vdd"]

# vout has its spine on the right, so that no track of x, v1 or v2 crosses it
RIGHT = ["vout"]

# Nets whose strips and tracks never meet: vout and the cascode sources of GMO
# and GMF. Two nets interleaved on one diffusion always cross when both reach
# tracks on the same side, so in the cascode's diffusion oo and fo rise to a
# short track on the gate side, joined to their lower track by one strip.
APART        = {"vout": ["oo", "fo"]}
APART_GAP    = 2000    # between the met2 tracks of two such nets
APART_WEIGHT = 10000   # one crossing of two such nets, against any other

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


def apart(net, other):
    return other in APART.get(net, []) or net in APART.get(other, [])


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
        self.regions = []                     # (x, net, diffusion height, segment)
        self.beside = {}                      # x -> gate lengths beside the region
        self.tie_strips = []                  # x of the supply's strips
        x = x_start
        for _, segments in self.groups:
            for segment in segments:
                self.segments.append((x, segment))
                x += SD + sum(f["l"] + SD for f in segment) + SEG_GAP
            x += GROUP_GAP - SEG_GAP
        self.x0, self.x1 = x_start, x - GROUP_GAP
        self.height_diff = max(f["w"] for _, s in self.segments for f in s)
        for number, (x, segment) in enumerate(self.segments):
            region = x
            for index in range(len(segment) + 1):
                net = segment[index]["left"] if index < len(segment) else segment[-1]["right"]
                if net != self.tie:
                    self.sd_vias.setdefault(net, []).append(region + SD // 2)
                    self.regions.append((region + SD // 2, net, segment[0]["w"], number))
                    self.beside[region + SD // 2] = [f["l"] for f in segment[max(index - 1, 0):index + 1]]
                else:
                    self.tie_strips.append(region + SD // 2)
                if index < len(segment):
                    finger = segment[index]
                    centre = region + SD + finger["l"] // 2
                    if finger["gate"] != self.tie:
                        self.gate_vias.setdefault(finger["gate"], []).append(centre)
                    region += SD + finger["l"]

    def raise_partners(self):
        # segment -> the APART partner that rises to the gate side in it
        held = {}
        for _, net, _, number in self.regions:
            held.setdefault(number, set()).add(net)
        raised = {}
        for number, nets in held.items():
            for key, partners in APART.items():
                rising = [p for p in partners if key in nets and p in nets]
                if len(rising) > 1:
                    raise LayoutError(f"{key} shares one diffusion with {' and '.join(rising)}")
                if rising:
                    raised[number] = rising[0]
                    for x, net, _, segment in self.regions:
                        if segment == number and net == rising[0] and not self.fits(x):
                            raise LayoutError(f"{net} at x = {x} nm: gates too short for a strip between their stubs")
        return raised

    def fits(self, x):
        # a strip can pass between the gate stubs beside it
        return all(SD // 2 + length // 2 - STRIP >= MET1_GAP for length in self.beside[x])

    def span(self, net, vias, spines=()):
        x0, x1 = min(vias) - 300, max(vias) + 300
        for side in spines:
            if net in side:
                x0, x1 = min(x0, side[net][0]), max(x1, side[net][1])
                break
        return x0, x1

    def stack(self, left, right):
        # Any strip of a risen net may join its lower and upper tracks. The
        # one that leaves the fewest crossings is kept.
        raised = self.raise_partners()
        nets = sorted(set(raised.values()))
        choices = [[x for x, net, _, _ in self.regions if net == risen and self.fits(x)] for risen in nets]
        best = None
        for joins in itertools.product(*choices):
            self.arrange(left, right, raised, dict(zip(nets, joins)))
            score = sum(APART_WEIGHT if apart(net, track) else 1 for _, net, track, _ in self.crossings())
            if best is None or score < best[0]:
                best = (score, joins)
        self.arrange(left, right, raised, dict(zip(nets, best[1])))

        crossed = [c for c in self.crossings() if apart(c[1], c[2])]
        if crossed:
            kind, net, track, x = crossed[0]
            raise LayoutError(f"a {kind} of {net} at x = {x} nm crosses the track of {track}")

    def arrange(self, left, right, raised, joins):
        # Local y: diffusion top at 0. Risen source/drain tracks, then gate
        # tracks, sit above the diffusion, the other source/drain tracks
        # under every diffusion that they pass, so that a strip runs from
        # its diffusion to its own track and crosses only tracks between.
        lower, upper, self.sides = {}, {}, {}
        for x, net, _, number in self.regions:
            side = "join" if joins.get(net) == x else "up" if raised.get(number) == net else "down"
            self.sides[x] = side
            if side != "up":
                lower.setdefault(net, []).append(x)
            if side != "down":
                upper.setdefault(net, []).append(x)
        self.lower_vias = lower
        self.spans = {net: self.span(net, vias, (left, right)) for net, vias in lower.items()}
        self.up_spans = {net: self.span(net, vias) for net, vias in upper.items()}
        self.gate_spans = {net: self.span(net, vias, (left, right)) for net, vias in self.gate_vias.items()}

        # gate side, each track as low as the tracks beside it allow
        self.up_tracks, self.gate_tracks, placed = {}, {}, []
        for table, spans in ((self.up_tracks, self.up_spans), (self.gate_tracks, self.gate_spans)):
            for net, (x0, x1) in spans.items():
                bottom = GATE_TRACK
                for u0, u1, high in placed:
                    if u0 < x1 + TRACK_GAP and x0 < u1 + TRACK_GAP:
                        bottom = max(bottom, high + TRACK_GAP)
                height = WIDE_TRACK.get(net, TRACK) if table is self.up_tracks else TRACK
                table[net] = (bottom, bottom + height)
                placed.append((x0, x1, bottom + height))
        gate_top = max([POLY_TOP] + [high for _, _, high in placed])

        # diffusion side, under every diffusion that a track passes
        self.sd_tracks, placed = {}, []
        for net in self.track_order(list(lower)):
            x0, x1 = self.spans[net]
            top = -max(s[0]["w"] for x, s in self.segments
                       if x < x1 and x0 < x + SD + sum(f["l"] + SD for f in s)) - LOW_TRACK
            for other, u0, u1, low in placed:
                gap = APART_GAP if apart(net, other) else TRACK_GAP
                if u0 < x1 + gap and x0 < u1 + gap:
                    top = min(top, low - gap)
            height = WIDE_TRACK.get(net, TRACK)
            self.sd_tracks[net] = (top - height, top)
            placed.append((net, x0, x1, top - height))

        # A tap under the diffusions keeps them within 15 um of a tap (LU.2)
        # while the tracks take the room down to the rail.
        self.under_tap = (-self.height_diff - TAP_GAP - TAP, -self.height_diff - TAP_GAP)
        self.zone_bottom = min([self.under_tap[0]] + [low for low, _ in self.sd_tracks.values()])
        self.rail_low = (self.zone_bottom - RAIL_GAP - RAIL, self.zone_bottom - RAIL_GAP)
        self.rail_high = (gate_top + RAIL_GAP, gate_top + RAIL_GAP + RAIL)
        self.bottom = self.rail_low[0] - (WELL if self.kind == "p" else 0)
        self.top = self.rail_high[1] + (WELL if self.kind == "p" else 0)

    def track_order(self, nets):
        # Order from the diffusion down with the fewest crossings, since a
        # strip crosses every track above its own that passes over it. A
        # crossing of two APART nets outweighs all the others together.
        if len(nets) > 14:
            raise LayoutError(f"{len(nets)} source/drain tracks in one row, at most 14 can be ordered")
        cost = [[0] * len(nets) for _ in nets]
        for a, above in enumerate(nets):
            x0, x1 = self.spans[above]
            for b, below in enumerate(nets):
                if a != b:
                    count = sum(1 for x in self.lower_vias[below] if x0 < x + STRIP // 2 and x - STRIP // 2 < x1)
                    cost[a][b] = count * (APART_WEIGHT if apart(above, below) else 1)

        best = {0: (0, ())}
        for mask in range(1 << len(nets)):
            if mask not in best:
                continue
            total, order = best[mask]
            for b in range(len(nets)):
                if not mask >> b & 1:
                    candidate = (total + sum(cost[a][b] for a in order), order + (b,))
                    if mask | 1 << b not in best or candidate < best[mask | 1 << b]:
                        best[mask | 1 << b] = candidate
        return [nets[b] for b in best[(1 << len(nets)) - 1][1]]

    def strips(self):
        # (x, net, low, high) of every source/drain strip off the supply, local y
        for x, net, width, _ in self.regions:
            side = self.sides[x]
            low = -width - STRIP_TOP if side == "up" else self.sd_tracks[net][0]
            high = STRIP_TOP if side == "down" else self.up_tracks[net][1]
            yield x, net, low, high

    def stubs(self):
        # (x, net, low, high) of every gate stub off the supply, local y
        for net, vias in self.gate_vias.items():
            for x in vias:
                yield x, net, STUB_FOOT, self.gate_tracks[net][1]

    def crossings(self):
        # (strip or stub, its net, net of the track crossed, x)
        tracks = [(net, spans[net], low, high)
                  for table, spans in ((self.sd_tracks, self.spans), (self.up_tracks, self.up_spans),
                                       (self.gate_tracks, self.gate_spans))
                  for net, (low, high) in table.items()]
        found = []
        for kind, shapes in (("strip", self.strips()), ("stub", self.stubs())):
            for x, net, low, high in shapes:
                for track, (x0, x1), t0, t1 in tracks:
                    if track != net and x0 < x + STRIP // 2 and x - STRIP // 2 < x1 and t0 < high and low < t1:
                        found.append((kind, net, track, x))
        return found

    def draw(self, canvas, y0):
        self.y0 = y0 - self.bottom
        dy = self.y0
        implant_diff = "nsdm" if self.kind == "n" else "psdm"
        implant_tap = "psdm" if self.kind == "n" else "nsdm"
        strips = {x: (net, low, high) for x, net, low, high in self.strips()}
        gates = []

        for x, segment in self.segments:
            width = segment[0]["w"]
            length = SD + sum(f["l"] + SD for f in segment)
            canvas.box("diff", x, dy - width, x + length, dy)
            region = x
            for index in range(len(segment) + 1):
                self.draw_region(canvas, region, width, strips.get(region + SD // 2))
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

        # tap under the diffusions, tied where the supply's strips cross it
        low, high = self.under_tap
        canvas.box("tap", self.x0, dy + low, self.x1, dy + high)
        canvas.box(implant_tap, self.x0 - IMPLANT, dy + low - IMPLANT, self.x1 + IMPLANT, dy + high + IMPLANT)
        centre = dy + (low + high) // 2
        canvas.cuts("licon", CUT, LICON_STEP, self.x0 + 120, dy + low, self.x1 - 120, dy + high)
        canvas.box("li", self.x0 + 40, centre - 165, self.x1 - 40, centre + 165)
        for x in self.tie_strips:
            canvas.box("mcon", x - CUT // 2, centre - CUT // 2, x + CUT // 2, centre + CUT // 2)

        if self.kind == "p":
            canvas.box("nwell", self.x0 - WELL, dy + self.bottom, self.x1 + WELL, dy + self.top)

    def draw_region(self, canvas, x, width, strip):
        dy = self.y0
        centre = x + SD // 2
        canvas.cuts("licon", CUT, LICON_STEP, centre - CUT // 2, dy - width + 60, centre + CUT // 2, dy - 60)
        li_bottom, li_top = dy - width - 20, dy + 20
        canvas.box("li", centre - CUT // 2, li_bottom, centre + CUT // 2, li_top)
        canvas.cuts("mcon", CUT, MCON_STEP, centre - CUT // 2, li_bottom, centre + CUT // 2, li_top)

        # the supply runs into its rail, every other strip ends at its track
        if strip is None:
            canvas.box("met1", centre - STRIP // 2, dy + self.rail_low[1] - 100, centre + STRIP // 2, dy + STRIP_TOP)
            return
        net, low, high = strip
        canvas.box("met1", centre - STRIP // 2, dy + low, centre + STRIP // 2, dy + high)
        side = self.sides[centre]
        for table, used in ((self.sd_tracks, side != "up"), (self.up_tracks, side != "down")):
            if used:
                t0, t1 = table[net]
                canvas.cuts("via1", VIA1, VIA1_STEP, centre - VIA1 // 2, dy + t0 + 55, centre + VIA1 // 2, dy + t1 - 55)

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
        # (net, x0, x1, low, high, whether it reaches the net's spine)
        for table, spans, spined in ((self.sd_tracks, self.spans, True), (self.up_tracks, self.up_spans, False),
                                     (self.gate_tracks, self.gate_spans, True)):
            for net, (low, high) in table.items():
                yield net, *spans[net], low + self.y0, high + self.y0, spined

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
    right = place_spines([n for n in RIGHT + SUPPLIES if n in spined], max(row.x1 for row in rows) + CHAN_GAP)
    for row in rows:
        row.stack(left, right)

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
        for net, x0, x1, low, high, spined in row.tracks():
            spine = left.get(net) or right.get(net)
            if spine and spined:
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
    spines = []
    for side in (left, right):
        for net, (s0, s1) in side.items():
            low, high = min(reach.get(net, [0])) - 300, max(reach.get(net, [0])) + 300
            canvas.box("met3", s0, low, s1, high)
            spines.append((net, s0, low, s1, high))
            if net in ports and (side is left or net not in left):
                canvas.box("m3pin", s0, high - 500, s1, high)
                canvas.text("m3txt", net, (s0 + s1) // 2, high - 250)

    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    bbox = top.bbox()
    return rows, spines, bbox.width() * layout.dbu, bbox.height() * layout.dbu


# -----------------------------------------------------------------------------
# Extracted coupling
# -----------------------------------------------------------------------------

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def farads(text, where):
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([munpfaMUNPFA]?)", text)
    if not match:
        raise LayoutError(f"{where}: cannot read the capacitance {text!r}")
    return float(match.group(1) + (match.group(2) or "")) * SCALE[match.group(3).lower()]


def coupling(path, cell, first, second):
    """Sum of the capacitors between two nets of a subcircuit, in F."""
    if first == second:
        raise LayoutError(f"coupling of {first} to itself")
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(raw, start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    nets, total, inside, closed = set(), 0.0, False, False
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        where = f"{path}, line {number}"
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            nets.update(w for w in words[2:] if "=" not in w)
            inside = True
        elif head == ".ends" and inside:
            inside, closed = False, True
        elif inside and head[0] == "c":
            if len(words) != 4:
                raise LayoutError(f"{where}: a capacitor needs two nets and a value")
            nets.update(words[1:3])
            value = farads(words[3], where)
            if {words[1], words[2]} == {first, second}:
                total += value
        elif inside:
            nodes = [w for w in words[1:] if "=" not in w]
            nets.update(nodes[:-1])
    if not closed:
        raise LayoutError(f"{path}: no complete subcircuit {cell}")
    for net in (first, second):
        if net not in nets:
            raise LayoutError(f"{path}: {cell} has no net {net}")
    return total


def main():
    parser = argparse.ArgumentParser(description="Draw elacas_core from its netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="elacas_core")
    args = parser.parse_args()
    try:
        rows, _, width, height = build(args.netlist, args.cell, args.gds)
    except (LayoutError, OSError) as error:
        sys.exit(f"elacas_core.py: {error}")
    extra = sorted({f["device"] for row in rows for name, segments in row.groups if name == "extra"
                    for segment in segments for f in segment if f["device"] != "dummy"})
    print(f"{args.gds}: {width:.2f} x {height:.2f} um, {len(rows)} rows")
    if extra:
        print(f"in the extra rows, outside every named group: {' '.join(extra)}")


if __name__ == "__main__":
    main()
