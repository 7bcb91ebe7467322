#!/usr/bin/env python3
"""Draw the ring cell of spice/ring.spice as GDS."""

import math
import sys

import gdstk

# stage devices, listed from the top rail down to the bottom rail, a list
# standing for devices side by side in one band, in the order of their gate
# tracks; (name, model, w, l, fingers, upper net, gate net, lower net)
STAGE = [
    ("pkeep", "pfet_01v8_hvt", 0.42, 1.0, 1, "VDD", "KEEPB", "prail"),
    ("prun", "pfet_01v8", 16.0, 0.15, 4, "VDD", "RUNB", "prail"),
    ("pstarve", "pfet_01v8_lvt", 19.8, 0.35, 4, "prail", "PBIAS", "pupper"),
    [("ptapb", "pfet_01v8_hvt", 0.42, 0.15, 1, "VDD", "TAPEN", "tapb"),
     ("ptapout", "pfet_01v8_hvt", 0.42, 0.15, 1, "VDD", "tapb", "TAP")],
    [("preset", "pfet_01v8_hvt", 0.42, 0.15, 1, "VDD", "RESETB", "OUT"),
     ("ptapa", "pfet_01v8_hvt", 0.42, 0.15, 1, "VDD", "OUT", "tapb")],
    ("pinv", "pfet_01v8", 3.78, 0.15, 2, "pupper", "IN", "OUT"),
    ("ninv", "nfet_01v8_lvt", 1.89, 0.15, 2, "OUT", "IN", "nlower"),
    [("nreset", "nfet_01v8", 0.42, 0.15, 1, "OUT", "RESET", "VSS"),
     ("ntapa", "nfet_01v8", 0.42, 0.15, 1, "tapb", "OUT", "tapmid")],
    [("ntapb", "nfet_01v8", 0.42, 0.15, 1, "tapmid", "TAPEN_N", "VSS"),
     ("ntapout", "nfet_01v8", 0.42, 0.15, 1, "TAP", "tapb", "VSS")],
    ("nstarve", "nfet_01v8", 9.0, 0.42, 3, "nlower", "NBIAS", "nrail"),
    ("nrun", "nfet_01v8_lvt", 6.0, 0.15, 2, "nrail", "ENABLE", "VSS"),
    ("nkeep", "nfet_01v8", 0.42, 1.0, 1, "VSS", "KEEP", "nrail"),
]

# met2 tracks of a stage, in the direction of the wave; nets sharing a track
# must not overlap in height. The reset and tap-enable lanes reach their met3
# rows through short stubs, the input shares the rail track, whose pieces end
# beyond the inverters, and the empty place keeps the output track apart.
STAGE_TRACKS = [["VDD", "VSS", "IN", "RESETB", "RESET"], ["TAPEN", "TAPEN_N"], ["OUT"], [],
                ["prail", "pupper", "nlower", "nrail"], ["tapb"], ["TAP"]]

# nets whose pieces above and below the nwell edge each reach their own met3 row
SPLIT_NETS = {"tapen"}

# stage nets drawn as one met1 lane along the whole line
LINE_NETS = {"KEEPB", "RUNB", "ENABLE", "KEEP", "PBIAS", "NBIAS"}

# stages that hold their pMOS keeper off; the gate is tied to VDD in li, below
# the keeper line, which passes on without a contact
KEEPER_OFF = {1}

# shared devices, in a column left of the line, the same order rules as STAGE;
# side by side, the left device's tracks must lie left of the right device
CONTROL = [
    [("pclamp", "pfet_01v8", 1.0, 0.15, 1, "PB", "pdb", "VDD"),
     ("preset", "pfet_01v8", 0.84, 0.15, 1, "reset", "resetb", "VDD")],
    [("ppd", "pfet_01v8_hvt", 0.84, 0.15, 1, "pdb", "PD", "VDD"),
     ("pcenb", "pfet_01v8_hvt", 0.84, 0.15, 1, "cenb", "CEN", "VDD"),
     ("pkeep", "pfet_01v8_hvt", 0.84, 0.15, 1, "keep", "keepb", "VDD")],
    ("prunb", "pfet_01v8", 4.0, 0.15, 2, "VDD", "RUN", "runb"),
    [("penable", "pfet_01v8_hvt", 3.0, 0.15, 2, "enable", "runb", "VDD"),
     ("presetb", "pfet_01v8_hvt", 0.84, 0.15, 1, "resetb", "RST", "VDD")],
    ("ptapen", "pfet_01v8_hvt", 2.0, 0.15, 1, "tapen", "cenb", "VDD"),
    [("pkeepb_pd", "pfet_01v8_hvt", 0.84, 0.15, 1, "keepb", "pdb", "VDD"),
     ("pkeepb", "pfet_01v8_hvt", 0.84, 0.15, 1, "keepb", "RST", "VDD")],
    [("npd", "nfet_01v8", 0.42, 0.15, 1, "pdb", "PD", "VSS"),
     ("ncenb", "nfet_01v8", 0.42, 0.15, 1, "cenb", "CEN", "VSS"),
     ("nkeep", "nfet_01v8", 0.42, 0.15, 1, "keep", "keepb", "VSS")],
    [("nclamp", "nfet_01v8", 1.0, 0.15, 1, "NB", "PD", "VSS"),
     ("nresetb", "nfet_01v8", 0.42, 0.15, 1, "resetb", "RST", "VSS")],
    [("nenable", "nfet_01v8", 1.5, 0.15, 1, "enable", "runb", "VSS"),
     ("nreset", "nfet_01v8", 0.42, 0.15, 1, "reset", "resetb", "VSS")],
    ("ntapen", "nfet_01v8", 1.0, 0.15, 1, "tapen", "cenb", "VSS"),
    ("nrunb", "nfet_01v8", 2.0, 0.15, 1, "runb", "RUN", "VSS"),
    # the two keep-bar pull-downs in adjacent bands share their middle lane
    ("nkeepb", "nfet_01v8", 0.84, 0.15, 1, "keepb", "RST", "keepmid"),
    ("nkeepb_pd", "nfet_01v8", 0.84, 0.15, 1, "keepmid", "pdb", "VSS"),
]

CONTROL_TRACKS = [["VDD", "VSS"], ["PB"], ["NB"], ["PD"], ["pdb"], ["RUN"],
                  ["runb"], ["enable"], ["CEN"], ["cenb"], ["tapen"], ["RST"],
                  ["resetb"], ["reset"], ["keepb"], ["keep"]]
CONTROL_PORTS = ["PB", "NB", "PD", "RUN", "CEN", "RST"]

# stage devices that get a dummy finger beyond each end of the line, as far
# from the line as their own diffusion lies from their column's edge
LINE_END_DUMMIES = ["pstarve", "nstarve"]

# bias diodes, each a set of columns of UNITS devices in series, one column to
# a band in the end columns, listed from the nwell edge outward as (name,
# drain, gate, source) for the left and the right end. The n diode's columns
# and its mirror's alternate in common-centroid order, and the p diode's are
# split between the two ends so that its centre is the line's centre.
UNITS = 4
NUNIT = ("nfet_01v8", 0.5, 0.42)
PUNIT = ("pfet_01v8_lvt", 1.1, 0.35)
NCOLUMNS = (
    [(f"n{name}", drain, "NB", "VSS")
     for name, drain in [("bias0", "NB"), ("mirror0", "PB"), ("mirror1", "PB"),
                         ("bias1", "NB"), ("bias2", "NB"), ("mirror2", "PB"),
                         ("mirror3", "PB"), ("bias3", "NB")]],
    [])
PCOLUMNS = ([("pbias0", "PB", "PB", "VDD"), ("pbias1", "PB", "PB", "VDD")],
            [("pbias2", "PB", "PB", "VDD"), ("pbias3", "PB", "PB", "VDD")])
# the last place takes the via stacks of the line nets' jumps
BIAS_TRACKS = [["VDD", "VSS"], ["PB"], ["NB"], []]

STAGES = 15

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvtp": (78, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
CONTACT = 0.17
DEVICE_X = 0.6
LANE = 0.29
GAP = 0.14
EDGE = 0.53
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
TRACK_MARGIN = 0.45
BRIDGE = 1.6
CHANNEL = 1.2
WIRE = 0.34
WIRE_TRIM = {0: 0.6, 6: 0.6, 7: 2.0, 14: 2.6}
SERIES_GAP = 0.21


def snap(value):
    return round(value / GRID) * GRID


def ceil_to(value, step):
    return math.ceil(round(value / step, 6)) * step


class Drawing:
    """Rectangles and labels; x0 = x1 = None marks a box across the whole column."""

    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        if x0 is not None:
            x0, x1 = min(x0, x1), max(x0, x1)
        self.shapes.append((layer, x0, min(y0, y1), x1, max(y0, y1)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def place(self, other, dx=0.0, dy=0.0, width=None, mirror=False, span=None):
        """Boxes across the column reach span, or the whole width."""
        for layer, x0, y0, x1, y1 in other.shapes:
            if x0 is None and width is None:
                self.shapes.append((layer, None, y0 + dy, None, y1 + dy))
                continue
            if x0 is None:
                x0, x1 = 0.0, width if span is None else span
            if mirror:
                x0, x1 = width - x1, width - x0
            self.shapes.append((layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        for layer, text, x, y in other.labels:
            if mirror:
                x = width - x
            self.labels.append((layer, text, x + dx, y + dy))


def via1(d, x, y):
    d.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(d, x, y):
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met3", x - 0.165, y - WIRE / 2, x + 0.165, y + WIRE / 2)


def via3(d, x, y):
    via2(d, x, y)
    d.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met4", x - 0.165, y - WIRE / 2, x + 0.165, y + WIRE / 2)


# mos device

def finger_width(w, fingers):
    width = snap(w / fingers)
    if abs(width * fingers - w) > 0.005 * w:
        raise ValueError(f"w={w} does not split into {fingers} fingers")
    return width


def band_height(w, fingers):
    return finger_width(w, fingers) + 1.39


def mos(model, w, l, fingers, mirror, series=1, tie=None):
    """One device band with its bottom at y=0.

    Even diffusion columns reach the upper lane and odd columns the lower
    one, and the gate lane lies between the diffusion and the lower lane;
    mirroring turns all of it upside down. Each finger is series gates on
    one diffusion. tie="gate" ties the gate to the first column in li and
    leaves its contact off the gate lane; tie="all" ties every column and
    the gate to the upper lane, for a dummy. Returns the drawing, its lanes
    and the width that the device needs.
    """
    wf = finger_width(w, fingers)
    height = wf + 1.39
    gates = series * l + (series - 1) * SERIES_GAP
    pitch = gates + 2 * 0.06 + CONTACT
    d = Drawing()
    x0, y0 = DEVICE_X, 0.9
    right = x0 + fingers * pitch + 0.29
    d.box("diff", x0, y0, right, y0 + wf)

    count = max(1, math.floor((wf - 0.12 + CONTACT) / (2 * CONTACT) + 1e-6))
    stack = (2 * count - 1) * CONTACT
    first = y0 + snap((wf - stack) / 2)
    for column in range(fingers + 1):
        cx = x0 + 0.06 + column * pitch
        for i in range(count):
            cy = first + i * 2 * CONTACT
            d.box("licon", cx, cy, cx + CONTACT, cy + CONTACT)
        if column % 2 == 0 or tie == "all":
            bottom = 0.41 if tie and column == 0 else first - 0.08
            d.box("li", cx, bottom, cx + CONTACT, height - 0.06)
            d.box("mcon", cx, height - 0.23, cx + CONTACT, height - 0.06)
        else:
            d.box("li", cx, 0.06, cx + CONTACT, first + stack + 0.08)
            d.box("mcon", cx, 0.06, cx + CONTACT, 0.23)
    for finger in range(fingers):
        for unit in range(series):
            gx = x0 + 0.29 + finger * pitch + unit * (l + SERIES_GAP)
            d.box("poly", gx, 0.42, gx + l, y0 + wf + 0.13)

    # gate bar and contact
    last_gate = x0 + 0.29 + (fingers - 1) * pitch + gates
    d.box("poly", x0 - 0.47, 0.42, last_gate, 0.75)
    d.box("licon", x0 - 0.42, 0.50, x0 - 0.25, 0.67)
    d.box("npc", 0.0, 0.40, x0 - 0.15, 0.77)
    d.box("li", x0 - 0.42, 0.41, x0 - 0.25, 0.76)
    if tie:
        d.box("li", x0 - 0.42, 0.41, x0 + 0.06 + CONTACT, 0.76)
    else:
        d.box("mcon", x0 - 0.42, 0.50, x0 - 0.25, 0.67)

    # implants across the column
    d.box("psdm" if model.startswith("pfet") else "nsdm",
          None, y0 - 0.125, None, y0 + wf + 0.125)
    if model.endswith("lvt"):
        d.box("lvtn", None, y0 - 0.18, None, y0 + wf + 0.18)
    if model.endswith("hvt"):
        d.box("hvtp", None, y0 - 0.18, None, y0 + wf + 0.18)

    end = x0 + 0.06 + fingers * pitch + CONTACT + 0.06
    even = x0 + 0.06 + (fingers // 2 * 2) * pitch
    odd = x0 + 0.06 + ((fingers - 1) // 2 * 2 + 1) * pitch
    lanes = {"upper": (height - LANE, height, x0, even + CONTACT + 0.06),
             "gate": (0.44, 0.73, x0 - 0.48, x0 - 0.19),
             "lower": (0.0, LANE, x0 + pitch, odd + CONTACT + 0.06)}
    if tie == "all":
        lanes = {"upper": (height - LANE, height, x0, end)}
    if mirror:
        flipped = Drawing()
        for layer, a, b, c, e in d.shapes:
            flipped.shapes.append((layer, a, height - e, c, height - b))
        d = flipped
        swap = {"upper": "lower", "lower": "upper"}
        lanes = {swap.get(lane, lane): (height - top, height - bottom, a, b)
                 for lane, (bottom, top, a, b) in lanes.items()}
    return d, lanes, right + 0.3


def tap_strip(d, kind, x0, x1, y0, rail):
    """A row of substrate or well ties from x0 to x1, bottom at y0."""
    d.box("tap", x0, y0, x1, y0 + 0.41)
    d.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125,
          x1 + 0.125, y0 + 0.535)
    d.box("li", x0 + 0.04, y0 + 0.12, x1 - 0.04, y0 + 0.29)
    x = x0 + 0.12
    while x + CONTACT <= x1 - 0.12:
        d.box("licon", x, y0 + 0.12, x + CONTACT, y0 + 0.29)
        d.box("mcon", x, y0 + 0.12, x + CONTACT, y0 + 0.29)
        x += 0.5
    if rail:
        d.box("met1", x0, y0, x1, y0 + 0.41)
    else:
        d.box("met1", x0, y0 + 0.06, x1, y0 + 0.35)


# column of bands

class Column:
    """The bands of one stage, or of the shared devices, between the rails.

    y=0 is the bottom edge of the nwell; p bands stack up from it and n bands
    down from it, each with its gate lane toward y=0.
    """

    def __init__(self, devices, tracks=(), tied=(), strips=True):
        self.track_x = {net: TRACK_MARGIN + index * TRACK_PITCH
                        for index, group in enumerate(tracks) for net in group}
        self.tied = set(tied)
        self.bands = []
        self.lanes = []
        self.band_y = {}
        self.width = 0.0
        rows = [row if isinstance(row, list) else [row] for row in devices]
        y = EDGE + GAP
        for row in reversed([r for r in rows if r[0][1].startswith("pfet")]):
            y += self.add_row(row, y, False) + GAP
        self.p_top = y - GAP
        y = -EDGE - GAP
        for row in [r for r in rows if r[0][1].startswith("nfet")]:
            height = max(band_height(dev[2], dev[4]) for dev in row)
            self.add_row(row, y - height, True)
            y -= height + GAP
        self.n_bottom = y + GAP
        # the ties along the nwell edge reach the rail tracks of the columns
        # that ask for them
        if strips:
            self.lanes.append(("VDD", EDGE - LANE, EDGE, None, None))
            self.lanes.append(("VSS", -EDGE, LANE - EDGE, None, None))
        self.lanes.sort(key=lambda lane: lane[1])

    def add_row(self, row, y, mirror):
        """Devices side by side in one band; returns the band's height.

        A device beside others starts where its gate contact comes to lie
        just left of its gate track, or where its neighbour ends if that is
        farther; the devices' own margins keep them apart.
        """
        x = 0.0
        for dev in row:
            # implant stripes span the column, so a band keeps one model
            assert dev[1] == row[0][1], f"{dev[0]} is not a {row[0][1]}"
            if len(row) > 1 and dev[6] in self.track_x:
                x = max(x, self.track_x[dev[6]] - 0.68)
            x += self.add(dev, y, mirror, x)
        self.width = max(self.width, x)
        return max(band_height(dev[2], dev[4]) for dev in row)

    def add(self, dev, y, mirror, x=0.0, series=1, tie=None):
        name, model, w, l, fingers, upper, gate, lower = dev
        if name in self.tied:
            tie = "gate"
        drawing, lanes, width = mos(model, w, l, fingers, mirror, series, tie)
        # a tied gate keeps its lane only where a line passes over it
        if tie == "gate" and gate not in LINE_NETS:
            del lanes["gate"]
        self.width = max(self.width, width)
        self.band_y[name] = (y, mirror)
        self.bands.append((drawing, x, y))
        for lane, net in (("upper", upper), ("gate", gate), ("lower", lower)):
            if lane in lanes:
                y0, y1, x0, x1 = lanes[lane]
                self.lanes.append((net, y + y0, y + y1, x0 + x, x1 + x))
        return width

    @classmethod
    def end(cls, side):
        """One end of the line: diode columns, one to a band, from the nwell
        edge outward, each between two dummies tied to the rail."""
        column = cls([])
        for model, w, l, columns, up in ((*PUNIT, PCOLUMNS[side], True),
                                         (*NUNIT, NCOLUMNS[side], False)):
            rail = "VDD" if up else "VSS"
            dummy = ("dummy", model, w, l, 1, rail, rail, rail)
            height = band_height(w, 1)
            y = EDGE + GAP if up else -EDGE - GAP - height
            for name, drain, gate, source in columns:
                # the source takes the lane that the dummies are tied to
                unit = (name, model, w, l, 1) + (
                    (source, gate, drain) if up else (drain, gate, source))
                x = column.add(dummy, y, not up, 0.0, tie="all")
                x += column.add(unit, y, not up, x, series=UNITS)
                x += column.add(dummy, y, not up, x, tie="all")
                column.width = max(column.width, x)
                y += height + GAP if up else -height - GAP
            if up:
                column.p_top = max(column.p_top, y - GAP)
            else:
                column.n_bottom = min(column.n_bottom, y + height + GAP)
        column.lanes.sort(key=lambda lane: lane[1])
        return column

    @classmethod
    def line_end(cls, stage):
        """Dummy fingers at the heights of the stage's bands, right-aligned."""
        column = cls([])
        rows = {dev[0]: dev for row in STAGE
                for dev in (row if isinstance(row, list) else [row])}
        dummies = []
        for name in LINE_END_DUMMIES:
            model, w, l, fingers = rows[name][1:5]
            rail = "VDD" if model.startswith("pfet") else "VSS"
            dummies.append((f"{name}_dummy", model, finger_width(w, fingers), l,
                            1, rail, rail, rail))
        diffusion = {dev[0]: DEVICE_X + dev[3] + 2 * 0.06 + CONTACT + 0.29
                     for dev in dummies}
        column.width = max(diffusion.values()) + DEVICE_X
        for dev, name in zip(dummies, LINE_END_DUMMIES):
            y, mirror = stage.band_y[name]
            column.add(dev, y, mirror, column.width - DEVICE_X - diffusion[dev[0]],
                       tie="all")
        column.lanes.sort(key=lambda lane: lane[1])
        return column

    def lane_y(self, net):
        return [(lane[1] + lane[2]) / 2 for lane in self.lanes if lane[0] == net]


def draw_column(column, width, nets, tracks, line_nets, extra, rails,
                split=()):
    """Devices, lanes, met2 tracks and their vias of one column.

    nets maps the table's names to the nets of this column, extra lists
    (net, y) points where a track must reach met3, rails gives the centres
    of the VDD and VSS rails, and a net in split gets one piece of track on
    each side of the nwell edge.
    """
    d = Drawing()
    for drawing, x, y in column.bands:
        d.place(drawing, dx=x, dy=y)

    x_of = {}
    for index, group in enumerate(tracks):
        x, group = group if isinstance(group, tuple) else (
            TRACK_MARGIN + index * TRACK_PITCH, group)
        for generic in group:
            net = nets(generic)
            if net in ("VDD", "VSS") and generic not in ("VDD", "VSS"):
                continue
            x_of[net] = x

    # lanes reach from their contacts to their track; line nets span the column
    lanes = []
    for net, y0, y1, x0, x1 in column.lanes:
        net, generic = nets(net), net
        if generic in line_nets or x0 is None:
            x0, x1 = 0.0, width
        elif net in x_of:
            x0 = min(x0, x_of[net] - 0.16)
            x1 = max(x1, x_of[net] + 0.16)
        lanes.append([net, generic, y0, y1, x0, x1])
    # lanes of one net in neighbouring bands merge into one piece of metal
    pairs = [(a, b) for a in lanes for b in lanes
             if a[0] == b[0] and 0 < b[2] - a[3] < 0.2]
    for _ in range(2):
        for a, b in pairs:
            if a[0] not in x_of:
                a[4] = b[4] = min(a[4], b[4])
                a[5] = b[5] = max(a[5], b[5])
    for net, generic, y0, y1, x0, x1 in lanes:
        d.box("met1", x0, y0, x1, y1)
    pieces = {}
    for net, generic, *rest in lanes:
        pieces[net] = pieces.get(net, 0) + 1
    for a, b in pairs:
        d.box("met1", max(a[4], b[4]), a[3], min(a[5], b[5]), b[2])
        pieces[a[0]] -= 1
    for net, count in pieces.items():
        if count > 1 and net not in x_of:
            raise ValueError(f"{net} lies on {count} separate lanes and needs a track")

    points = {}

    def mark(net, y, kind):
        piece = (net, y > 0 if net in split else None)
        points.setdefault(piece, []).append((y, kind))
    # a lane joined to its neighbour nearer the nwell edge needs no via
    joined = {id(b if abs(b[2]) > abs(a[2]) else a) for a, b in pairs}
    for lane in lanes:
        net, generic, y0, y1, x0, x1 = lane
        if net in x_of and id(lane) not in joined:
            mark(net, (y0 + y1) / 2, "via")
    for net, y, *kind in extra:
        mark(net, y, kind[0] if kind else "via2")
    mark("VDD", rails[0], "via")
    mark("VSS", rails[1], "via")
    drawn = []
    for (net, half), marks in points.items():
        if net not in x_of or len(marks) < 2:
            continue
        x = x_of[net]
        ys = [y for y, kind in marks]
        for other, y0, y1 in drawn:
            assert other != x or min(ys) - 0.6 > y1 or max(ys) + 0.6 < y0, \
                f"tracks of {net} and another net overlap"
        drawn.append((x, min(ys), max(ys)))
        d.box("met2", x - TRACK_WIDTH / 2, min(ys) - 0.2,
              x + TRACK_WIDTH / 2, max(ys) + 0.2)
        for y, kind in marks:
            {"via": via1, "via2": via2, "via3": via3}[kind](d, x, y)
    return d, x_of


def stage_nets(k):
    reset_low = k < 2 or k % 2 == 1
    names = {
        "IN": f"N{(k - 1) % STAGES}", "OUT": f"N{k}",
        "PBIAS": "PG", "NBIAS": "NG", "RUNB": "runb", "ENABLE": "enable",
        "TAPEN": "tapen", "TAPEN_N": "tapen" if k < 2 else "VSS",
        "RESET": "reset" if reset_low else "VSS",
        "RESETB": "VDD" if reset_low else "resetb",
        "TAP": {0: "CKA", 1: "CKB"}.get(k, f"tap{k}"),
        "KEEP": "keep", "KEEPB": "keepb", "VDD": "VDD", "VSS": "VSS",
    }
    return lambda net: names.get(net, f"x{k}_{net}")


def tied_devices(k):
    """Devices of stage k whose gate is tied in li to their own rail source."""
    nets = stage_nets(k)
    devices = {"pkeep"} if k in KEEPER_OFF else set()
    if nets("RESETB") == "VDD":
        devices.add("preset")
    if nets("RESET") == "VSS":
        devices.add("nreset")
    if nets("TAPEN_N") == "VSS":
        devices.add("ntapb")
    return devices


def slot(k):
    """Slot along the line: stages 0 to 7 run right, 8 to 14 run back between them."""
    if k <= STAGES // 2:
        return 2 * k, False
    return 2 * STAGES - 1 - 2 * k, True


def wire_channel(k):
    """Met4 channel of the node that stage k drives."""
    return CHANNEL if k < STAGES // 2 else -CHANNEL


def ring():
    top = Drawing()
    stage = Column(STAGE, STAGE_TRACKS)
    control = Column(CONTROL, CONTROL_TRACKS)
    pitch = ceil_to(max(stage.width,
                        2 * TRACK_MARGIN + (len(STAGE_TRACKS) - 1) * TRACK_PITCH),
                    0.1)
    control_width = ceil_to(max(
        control.width,
        2 * TRACK_MARGIN + (len(CONTROL_TRACKS) - 1) * TRACK_PITCH), 0.1)
    ends = [Column.end(side) for side in (0, 1)]
    end_width = ceil_to(max(end.width for end in ends) + TRACK_MARGIN
                        + (len(BIAS_TRACKS) - 2) * TRACK_PITCH + 0.2, 0.1)
    end_tracks = [(TRACK_MARGIN, BIAS_TRACKS[0])] + [
        (end_width - TRACK_MARGIN - (len(BIAS_TRACKS) - 1 - i) * TRACK_PITCH, group)
        for i, group in enumerate(BIAS_TRACKS) if i > 0]
    dummies = Column.line_end(stage)
    dummy_width = ceil_to(dummies.width, 0.1)
    line_right = STAGES * pitch
    end_x = -dummy_width - end_width
    bridge_x = end_x
    control_x = bridge_x - BRIDGE - control_width
    right = line_right + dummy_width + end_width

    # rails, ties and well
    rail_top = max(stage.p_top, control.p_top) + GAP
    rail_bottom = min(stage.n_bottom, control.n_bottom) - GAP - 0.41
    rails = (rail_top + 0.205, rail_bottom + 0.205)
    tap_strip(top, "n", control_x, right, rail_top, True)
    tap_strip(top, "p", control_x, right, rail_bottom, True)
    tap_strip(top, "n", control_x, right, EDGE - 0.35, False)
    tap_strip(top, "p", control_x, right, 0.35 - 0.41 - EDGE, False)
    top.box("nwell", control_x - 0.3, 0.0, right + 0.3, rail_top + 0.71)

    # met3 rows for the shared lines and four jumps, beside the met3 pads of
    # the two met4 node channels; the tap enable has a row on each side
    buses = [("tapen", y) for y in stage.lane_y("TAPEN") + stage.lane_y("TAPEN_N")] + [
        ("resetb", stage.lane_y("RESETB")[0]),
        ("reset", stage.lane_y("RESET")[0]),
        ("PB", stage.lane_y("PBIAS")[0]),
        ("NB", stage.lane_y("NBIAS")[0])]
    bus_y = dict(buses[2:])
    jump_y = {"keepb": stage.lane_y("KEEPB")[0],
              "runb": stage.lane_y("RUNB")[0],
              "enable": stage.lane_y("ENABLE")[0],
              "keep": stage.lane_y("KEEP")[0]}
    rows = sorted([(y, WIRE / 2) for net, y in buses + list(jump_y.items())]
                  + [(CHANNEL, 0.25), (-CHANNEL, 0.25)])
    for (a, half_a), (b, half_b) in zip(rows, rows[1:]):
        assert b - a >= half_a + half_b + 0.3, "met3 rows too close"

    # stages
    pins = {}
    for k in range(STAGES):
        position, mirrored = slot(k)
        nets = stage_nets(k)
        extra = [(nets("OUT"), wire_channel(k), "via3"),
                 (nets("IN"), wire_channel((k - 1) % STAGES), "via3")]
        extra += buses[:2]
        if nets("RESETB") == "resetb":
            extra.append(("resetb", bus_y["resetb"]))
        if nets("RESET") == "reset":
            extra.append(("reset", bus_y["reset"]))
        column = Column(STAGE, STAGE_TRACKS, tied_devices(k), strips=False)
        d, x_of = draw_column(column, pitch, nets, STAGE_TRACKS, LINE_NETS,
                              extra, rails, SPLIT_NETS)
        if k < 2:
            tap = nets("TAP")
            ys = stage.lane_y("TAP")
            d.label("met2", tap, x_of[tap], sum(ys) / len(ys))
        x = position * pitch

        def absolute(local):
            return x + (pitch - local if mirrored else local)
        pins[k] = (absolute(x_of[nets("OUT")]), absolute(x_of[nets("IN")]))
        top.place(d, dx=x, width=pitch, mirror=mirrored)

    # node wires, each drawn to the length of the longest
    wires = []
    for k in range(STAGES):
        start = pins[k][0]
        stop = pins[(k + 1) % STAGES][1]
        wires.append((k, min(start, stop), max(start, stop)))
    longest = max(b - a for k, a, b in wires)
    runs = {CHANNEL: [], -CHANNEL: []}
    for k, a, b in wires:
        runs[wire_channel(k)].append((k, a, b))

    def clear(k, a, b):
        return all(b + 0.63 <= c or d + 0.63 <= a
                   for j, c, d in runs[wire_channel(k)] if j != k)

    # a short wire grows a stub past one of its ends, where the channel is free;
    # the nodes near the ends of the line see less of their neighbours and get
    # WIRE_TRIM more, set from the extracted netlist
    for k, a, b in wires:
        extend = longest - (b - a) + WIRE_TRIM.get(k, 0.0)
        if clear(k, a, b + extend):
            b += extend
        else:
            a -= extend
        assert clear(k, a, b), "no room to lengthen a node wire"
        y = wire_channel(k)
        top.box("met4", a - 0.165, y - WIRE / 2, b + 0.165, y + WIRE / 2)
        top.label("met4", f"N{k}", pins[k][0], y)

    # ends of the line
    identity = lambda net: net
    extra = [("PB", bus_y["PB"]), ("NB", bus_y["NB"])]
    # their implants stop short of the line's, which lie at other heights
    for side, end in enumerate(ends):
        d, x_of = draw_column(end, end_width, identity, end_tracks,
                              set(), extra, rails)
        span = end.width + 0.2
        if side == 0:
            top.place(d, dx=end_x, width=end_width, span=span)
        else:
            top.place(d, dx=line_right + dummy_width, width=end_width,
                      mirror=True, span=span)
    # a bias line reaches the farthest end that uses it
    bias_x = {}
    for x, group in end_tracks[1:]:
        for net in group:
            if ends[0].lane_y(net):
                bias_x[net] = end_x + x
            if ends[1].lane_y(net):
                bias_x[net] = right - x

    # dummy fingers beyond the line's ends
    d, x_of = draw_column(dummies, dummy_width, identity, [["VDD", "VSS"]],
                          set(), [], rails)
    top.place(d, dx=-dummy_width, width=dummy_width)
    top.place(d, dx=line_right, width=dummy_width, mirror=True)

    # shared devices
    extra = buses + list(jump_y.items())
    d, x_of = draw_column(control, control_width, identity, CONTROL_TRACKS,
                          {"VDD", "VSS"}, extra, rails)
    for net in CONTROL_PORTS:
        ys = control.lane_y(net)
        d.label("met2", net, x_of[net], sum(ys) / len(ys))
    top.place(d, dx=control_x, width=control_width)

    # shared lines, and jumps to the line's lanes
    for net, y in buses:
        stop = bias_x.get(net, line_right - 0.2)
        top.box("met3", control_x + x_of[net] - 0.165, y - WIRE / 2,
                stop + 0.165, y + WIRE / 2)
    for net, y in jump_y.items():
        x = end_x + end_tracks[-1][0]
        top.box("met1", x - 0.16, y - LANE / 2, 0.0, y + LANE / 2)
        top.box("met2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        via1(top, x, y)
        via2(top, x, y)
        top.box("met3", control_x + x_of[net] - 0.165, y - WIRE / 2,
                x, y + WIRE / 2)

    # port labels
    top.label("met1", "VDD", 0.5, rails[0])
    top.label("met1", "VSS", 0.5, rails[1])
    top.label("met1", "PG", 0.05, stage.lane_y("PBIAS")[0])
    top.label("met1", "NG", 0.05, stage.lane_y("NBIAS")[0])
    top.box("met1", bridge_x - 1.2, 1.8, bridge_x - 0.8, 2.2)
    top.label("met1", "IB", bridge_x - 1.0, 2.0)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
    top = ring()
    lib = gdstk.Library("bulwark_ring")
    cell = lib.new_cell("ring")
    for layer, x0, y0, x1, y1 in top.shapes:
        number, kind = LAYER[layer]
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                 layer=number, datatype=kind))
    for layer, text, x, y in top.labels:
        number, kind = LABEL[layer]
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number,
                             texttype=kind))
    lib.write_gds(out)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"ring: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
