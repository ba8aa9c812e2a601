#!/usr/bin/env python3
import argparse
from collections import defaultdict

import gdstk

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)
LVTN = (125, 44)
NPC = (95, 20)
RPM = (86, 20)
RES_MARK = (66, 13)
MET1_LABEL = (68, 5)

# RULES
GRID = 0.005
CUT = 0.17             # licon and mcon
CUT_PITCH = 0.34       # licon
MCON_PITCH = 0.36
END_STRIP = 0.31       # source or drain strip at the end of a row of fingers
MID_STRIP = 0.33       # strip shared by two fingers
GATE_TO_CUT = 0.08
PAD = 0.33             # poly and li around a gate contact
BAR_GAP = 0.34         # diffusion to a gate bar, so the bar clears other fingers' end caps
ENDCAP = 0.13
RAIL = 0.26            # met1 riser, and met2 track height
TRACK_PITCH = 0.40
TRACK_GAP = 0.6        # between the end vias of two nets on one track
PAD_OFFSET = 0.335     # diffusion edge to a side gate contact
DEVICE_GAP = 1.4       # diffusion to diffusion inside a row, so gate contacts keep npc spacing
GROUP_GAP = 3.0        # between an nfet group and an n-well group
TAP_GAP = 0.3          # far gate bar to the substrate or well tap
TAP_HEIGHT = 0.41
RES_WIDTH = 0.35
RES_HEAD = 2.08        # poly past the resistor marker at each end
RES_SLOT = 2.0
RES_PITCH = 0.6


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def poly_contact(self, x, y):
        """Poly pad with licon, npc, li and mcon, centred on (x, y)."""
        self.square(POLY, x, y, PAD)
        self.square(LICON, x, y, CUT)
        self.square(NPC, x, y, CUT + 0.2)
        self.square(LI, x, y, PAD)
        self.square(MCON, x, y, CUT)

    def write(self, path):
        self.library.write_gds(path)


class Spine:
    """Horizontal met2 tracks under a row; risers come down to them on met1.

    Nets whose extents do not overlap share a track. The packing comes from a first pass
    (plan=None, one track a net), since no x position depends on the tracks.
    """

    def __init__(self, layout, y_bottom, nets, plan=None):
        self.layout = layout
        self.nets = nets
        self.plan = plan or {net: i for i, net in enumerate(nets)}
        count = max(self.plan.values()) + 1
        self.top = y_bottom + TRACK_PITCH * count
        self.y = {net: self.top - 0.2 - TRACK_PITCH * self.plan[net] for net in nets}
        self.x = defaultdict(list)

    def riser(self, net, x, y_from):
        y = self.y[net]
        self.layout.box(MET1, x - RAIL / 2, y - 0.16, x + RAIL / 2, y_from)
        self.via(net, x)

    def via(self, net, x):
        self.layout.via1(x, self.y[net])
        self.x[net].append(x)

    def packed(self, bottom=()):
        """Left-edge packing of the nets' extents; the nets in bottom keep the lowest tracks.

        A channel line rises to its tracks from below, so no riser from the row may end under them.
        """
        ends = []
        plan = {}
        shared = [net for net in self.nets if net not in bottom]
        for net in sorted(shared, key=lambda n: (min(self.x[n]), self.nets.index(n))):
            start = min(self.x[net])
            track = next((i for i, end in enumerate(ends) if end + TRACK_GAP < start), len(ends))
            if track == len(ends):
                ends.append(0.0)
            ends[track] = max(self.x[net])
            plan[net] = track
        for net in bottom:
            plan[net] = len(ends)
            ends.append(max(self.x[net]))
        return plan

    def draw(self):
        for net, xs in self.x.items():
            y = self.y[net]
            self.layout.box(MET2, min(xs) - 0.16, y - RAIL / 2, max(xs) + 0.16, y + RAIL / 2)


class Row:
    """Devices standing on one baseline, near side down to their spine, taps along the far side."""

    def __init__(self, layout, spine, y, height):
        self.layout = layout
        self.spine = spine
        self.above = None       # the next row's spine, for strips that rise across the tap
        self.y = y
        self.tap_y = y + height + BAR_GAP + PAD + TAP_GAP
        self.top = self.tap_y + TAP_HEIGHT

    def tap_li_top(self):
        return self.tap_y + 0.37

    def tap(self, x0, x1, well, up=None):
        """Tap strip from x0 to x1; well is 'p' (substrate, gnd) or 'n' (vin).

        The riser goes down to the row's spine at x0 + 0.2, or, with up given, rises to that spine
        wherever it clears the spine's vias.
        """
        layout = self.layout
        y0, y1 = self.tap_y, self.tap_y + TAP_HEIGHT
        middle = (y0 + y1) / 2
        layout.box(TAP, x0, y0, x1, y1)
        layout.box(NSDM if well == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        count = int((x1 - x0 - 0.24 - CUT) / CUT_PITCH + 1e-6) + 1
        for i in range(count):
            layout.square(LICON, x0 + 0.12 + CUT / 2 + i * CUT_PITCH, middle, CUT)
        layout.box(LI, x0, y0 + 0.04, x1, y1 - 0.04)
        net = "vin" if well == "n" else "gnd"
        if up is None:
            riser_x = x0 + 0.2
            self.spine.riser(net, riser_x, middle + 0.145)
        else:
            riser_x = clear_x(up, x0 + 0.2, x1 - 0.2)
            up.riser(net, riser_x, middle - 0.145)
        layout.square(MCON, riser_x, middle, CUT)

    def mos(self, x, w, l, strips, gates, kind="n", lvt=False, routes=None, tapped=(), raised=()):
        """Fingers side by side from diffusion edge x; returns the right diffusion edge.

        strips are the source and drain nets left to right, gates the finger nets (None for a
        dummy, whose gate goes to the far tap). A gate net is contacted on the near side to the
        left or right of the device, or on a far bar whose contact hops on met2 to the right.
        Strips whose net is in tapped join the far tap on li instead of rising to the spine, and
        those in raised go up across the tap to the spine above.
        """
        layout, spine, y = self.layout, self.spine, self.y
        routes = routes or {}
        nf = len(gates)
        assert len(strips) == nf + 1

        # STRIPS AND FINGERS
        strip_x, gate_x = [], []
        cursor = x
        for i in range(nf + 1):
            width = END_STRIP if i in (0, nf) else MID_STRIP
            strip_x.append((cursor, cursor + width))
            cursor += width
            if i < nf:
                gate_x.append(cursor)
                cursor += l
        right = cursor
        layout.box(DIFF, x, y, right, y + w)
        layout.box(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
        if lvt:
            layout.box(LVTN, x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
        if kind == "p":
            layout.box(NWELL, x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

        # STRIP CONTACTS
        count = int((w - 0.12 - CUT) / CUT_PITCH + 1e-6) + 1
        first = y + (w - (count * CUT + (count - 1) * (CUT_PITCH - CUT))) / 2
        cut_y = [first + CUT / 2 + i * CUT_PITCH for i in range(count)]
        mcons = int((cut_y[-1] - cut_y[0]) / MCON_PITCH + 1e-6) + 1
        middle = (cut_y[0] + cut_y[-1]) / 2
        mcon_y = [middle + (i - (mcons - 1) / 2) * MCON_PITCH for i in range(mcons)]
        for i, net in enumerate(strips):
            if i == 0:
                cx = gate_x[0] - GATE_TO_CUT - CUT / 2
            elif i == nf:
                cx = gate_x[-1] + l + GATE_TO_CUT + CUT / 2
            else:
                cx = (strip_x[i][0] + strip_x[i][1]) / 2
            for cy in cut_y:
                layout.square(LICON, cx, cy, CUT)
            li_top = self.tap_li_top() if net in tapped else cut_y[-1] + 0.17
            layout.box(LI, cx - CUT / 2, cut_y[0] - 0.17, cx + CUT / 2, li_top)
            if net in tapped:
                continue
            for cy in mcon_y:
                layout.square(MCON, cx, cy, CUT)
            if net in raised:
                self.above.riser(net, cx, mcon_y[0] - 0.145)
            else:
                spine.riser(net, cx, mcon_y[-1] + 0.145)

        # FINGERS
        near_lo, near_hi = y - BAR_GAP - PAD, y - BAR_GAP
        far_lo, far_hi = y + w + BAR_GAP, y + w + BAR_GAP + PAD
        groups = defaultdict(list)
        for i, net in enumerate(gates):
            g0, g1 = gate_x[i], gate_x[i] + l
            if net is None:
                layout.box(POLY, g0, y - ENDCAP, g1, far_hi)
                cx, cy = (g0 + g1) / 2, (far_lo + far_hi) / 2
                layout.square(POLY, cx, cy, PAD)
                layout.square(LICON, cx, cy, CUT)
                layout.square(NPC, cx, cy, CUT + 0.2)
                layout.box(LI, cx - CUT / 2, cy - 0.165, cx + CUT / 2, self.tap_li_top())
                continue
            groups[net].append(i)
            if routes.get(net, "left") == "far":
                layout.box(POLY, g0, y - ENDCAP, g1, far_hi)
            else:
                layout.box(POLY, g0, near_lo, g1, y + w + ENDCAP)

        # GATE CONTACTS
        for net, fingers in groups.items():
            route = routes.get(net, "left")
            lo, hi = gate_x[min(fingers)], gate_x[max(fingers)] + l
            if route == "left":
                gx = x - PAD_OFFSET
                layout.box(POLY, gx - PAD / 2, near_lo, hi, near_hi)
            elif route == "right":
                gx = right + PAD_OFFSET
                layout.box(POLY, lo, near_lo, gx + PAD / 2, near_hi)
            if route in ("left", "right"):
                gy = (near_lo + near_hi) / 2
                layout.poly_contact(gx, gy)
                spine.riser(net, gx, gy + CUT / 2 + 0.06)
                continue

            # far bar, contact over its middle, hop on met2 to a riser right of the device
            layout.box(POLY, lo, far_lo, hi, far_hi)
            cx, cy = snap((lo + hi) / 2), (far_lo + far_hi) / 2
            layout.poly_contact(cx, cy)
            layout.box(MET1, cx - 0.16, cy - 0.145, cx + 0.16, cy + 0.145)
            gx = right + PAD_OFFSET
            layout.via1(cx, cy)
            layout.via1(gx, cy)
            layout.box(MET2, cx - 0.16, cy - RAIL / 2, gx + 0.16, cy + RAIL / 2)
            spine.riser(net, gx, cy + 0.16)
        return right


def resistor(layout, x0, yc, length):
    """A res_high_po_0p35 body from x0, with its two heads; returns the head pads' met1 x ranges."""
    half = RES_WIDTH / 2
    layout.box(POLY, x0 - RES_HEAD, yc - half, x0 + length + RES_HEAD, yc + half)
    layout.box(RES_MARK, x0, yc - half, x0 + length, yc + half)
    heads = []
    for edge, direction in ((x0, -1), (x0 + length, 1)):
        far = edge + direction * RES_SLOT
        layout.box(LICON, edge, yc - 0.095, far, yc + 0.095)
        layout.box(LI, edge, yc - half, edge + direction * RES_HEAD, yc + half)
        for i in range(6):
            layout.square(MCON, edge + direction * (0.1 + i * MCON_PITCH), yc, CUT)
        layout.box(MET1, edge - direction * 0.05, yc - 0.145, far + direction * 0.05, yc + 0.145)
        heads.append((edge, far))
    return heads


def resistor_implants(layout, x0, x1, y0, y1):
    """rpm, psdm and npc over resistor bodies whose heads span x0 to x1 and centre lines y0 to y1."""
    for layer in (RPM, PSDM, NPC):
        layout.box(layer, x0 - RES_HEAD - 0.2, y0 - 0.635, x1 + RES_HEAD + 0.2, y1 + 0.635)


# DIVIDER
# 15 units and two end dummies, one 40 um body a row, rows counted up from the bottom dummy.
# The three units above the 1.0 V tap sit on the centre row and five rows either side of it,
# the two between the taps four rows either side, so the units above and below each tap share
# the centre. Offsets of 5 and 4, rather than the closest 1 and 2, also cut the ratio error of
# a quadratic gradient seven to nine times.
DIVIDER_ROWS = [1, 2, 5, 6, 7, 9, 10, 11, 15, 14, 12, 4, 3, 8, 13]  # XR1 to XR15
DIVIDER_TAPS = {10: "tap_1v2", 12: "tap_1v0"}  # units below the tap
DIVIDER_LENGTH = 40.0
DIVIDER_X = 66.0


def divider_nodes():
    """(net, side, rows) of the node above each unit but the top one. The chain turns at every
    row, so even nodes join on the left."""
    nodes = []
    for unit in range(1, 15):
        net = DIVIDER_TAPS.get(unit, f"n{unit}")
        nodes.append((net, "left" if unit % 2 == 0 else "right", (DIVIDER_ROWS[unit - 1], DIVIDER_ROWS[unit])))
    return nodes


def divider_columns():
    """Column offset of each (net, side) from its side's heads, first fit by the lowest row.

    A tap's column runs on down to its track under the divider, so it counts from row -1.
    Ground takes the innermost column on the left and the outermost on the right.
    """
    offsets = {("gnd", "left"): 0}
    for side, first in (("left", 1), ("right", 0)):
        spans = sorted((-1 if net in DIVIDER_TAPS.values() else min(rows), max(rows), net)
                       for net, node_side, rows in divider_nodes() if node_side == side)
        ends = []
        for low, high, net in spans:
            column = next((i for i, end in enumerate(ends) if end < low), len(ends))
            if column == len(ends):
                ends.append(high)
            ends[column] = high
            offsets[(net, side)] = first + column
        if side == "right":
            offsets[("gnd", "right")] = len(ends)
    return offsets


def divider_tracks():
    """Nets of the switch row's spine. The tap whose column lies farther left takes the higher
    track, since the other tap's track passes under that column."""
    offsets = divider_columns()
    sides = {net: side for net, side, _ in divider_nodes()}
    reach = {net: (sides[net] == "right", offsets[(net, sides[net])] * (1 if sides[net] == "right" else -1))
             for net in DIVIDER_TAPS.values()}
    return ["fb", "lvlb", "lvl"] + sorted(DIVIDER_TAPS.values(), key=reach.get) + ["gnd"]


def divider(layout, spine, y0):
    """Returns the row centres and the x of the right ground column; taps and ground join spine."""
    length = DIVIDER_LENGTH
    yc = [y0 + i * RES_PITCH for i in range(len(DIVIDER_ROWS) + 2)]
    heads = [resistor(layout, DIVIDER_X, y, length) for y in yc]
    resistor_implants(layout, DIVIDER_X, DIVIDER_X + length, yc[0], yc[-1])

    # HEAD COLUMNS
    left = DIVIDER_X - RES_SLOT - 0.6
    right = DIVIDER_X + length + RES_SLOT + 0.6
    offsets = divider_columns()
    ground = ("gnd", "left", (0, DIVIDER_ROWS[0], len(yc) - 1)), ("gnd", "right", (0, len(yc) - 1))
    for net, side, rows in divider_nodes() + list(ground):
        offset = offsets[(net, side)]
        x = right + offset * 0.5 if side == "right" else left - offset * 0.5
        for row in rows:
            edge, far = heads[row][1] if side == "right" else heads[row][0]
            layout.box(MET1, x + (0.16 if side == "right" else -0.16), yc[row] - 0.145, far, yc[row] + 0.145)
            layout.via1(x, yc[row])
        bottom = yc[min(rows)] - 0.16
        if net in DIVIDER_TAPS.values():
            bottom = spine.y[net] - RAIL / 2
            spine.x[net].append(x)
        layout.box(MET2, x - RAIL / 2, bottom, x + RAIL / 2, yc[max(rows)] + 0.16)

    # The left ground column comes down on met1, since the tap tracks may pass under it.
    spine.riser("gnd", left, yc[0])
    ground_x = right + offsets[("gnd", "right")] * 0.5
    spine.x["gnd"].append(ground_x)
    top = DIVIDER_ROWS[-1]
    layout.label("vout", heads[top][1][1] - 0.3, yc[top])
    return yc, ground_x


# CORE
PORTS = ["vin", "gnd", "vfb", "vref", "ibias", "out", "mir", "nbias", "on", "cal", "calb",
         "t0", "t1", "t2", "t3", "t4", "fb", "lvl"]
BITS = [f"{prefix}{bit}" for prefix in "cs" for bit in [0, 1, 2, 3, 4, "h"]]
LOWER_NETS = BITS[:6] + ["cd", "dbias", "gmref", "ibias", "vin", "gnd"]
MIDDLE_NETS = BITS[:6] + ["cd", "dbias", "rt", "ra", "rx", "gmref", "ibias", "ibd", "nbias", "vin", "gnd"]
UPPER_NETS = ["tail", "g1", "vref", "vfb", "calb", "cal", "ibd", "on", "onb",
              "t0", "t1", "t2", "t3", "t4", "t0b", "t1b", "t2b", "t3b", "t4b"] + BITS[6:] + \
             ["mir", "out", "nbias", "vin", "gnd"]
CHANNEL = ["gnd", "gmref", "dbias", "cd"] + BITS[:6] + ["nbias", "vin", "ibd", "ibias"]
CASCODES = [(0, 2.0, 1), (1, 4.0, 1), (2, 4.0, 2), (3, 4.0, 4), (4, 4.0, 8), ("h", 2.0, 1)]  # bit, width, fingers
STEP_LENGTH = 99.0
SWITCH_X = 50.0


def dac_array():
    """Strip nets of the 32 unit sinks: bit k drains 2**k units, pairs placed about the centre."""
    pair_bit = {8: "c1", 4: "c2", 12: "c2"}
    drains = ["c0"] + [pair_bit.get(p, "c3" if p % 4 == 2 else "c4") for p in range(1, 16)] + ["ch"]
    strips = ["c0"]
    for i, net in enumerate(drains):
        strips.append(net)
        if i < len(drains) - 1:
            strips.append("gnd")
    strips.append("ch")
    gates = [None] + ["dbias"] * 32 + [None]
    return strips, gates


def cascode_strips(bit, fingers):
    """Sources on the unit side at both ends, drains to the steering switches between them."""
    return [f"c{bit}" if i % 2 == 0 else f"s{bit}" for i in range(fingers + 1)]


def clear_x(spine, lo, hi, clearance=0.5):
    """Rightmost x from hi down to lo that keeps clearance from every via on the spine."""
    taken = [x for xs in spine.x.values() for x in xs]
    x = snap(hi)
    while x >= lo:
        if all(abs(x - other) > clearance - GRID / 2 for other in taken):
            return x
        x = snap(x - GRID)
    raise ValueError(f"no clear x from {lo} to {hi}")


def draw(plans=None):
    plans = plans or [None, None, None]
    layout = Layout("odila_core")

    # DIVIDER AND STEP RESISTOR
    # The switch row's tracks run under the divider to its tap columns and ground. The step
    # resistor lies one pitch above the divider's top dummy, flush with its right end.
    spine0 = Spine(layout, 0.0, divider_tracks())
    yc, ground_x = divider(layout, spine0, spine0.top - 0.9)
    step_y = yc[-1] + RES_PITCH
    step_x = DIVIDER_X + DIVIDER_LENGTH - STEP_LENGTH
    step_heads = resistor(layout, step_x, step_y, STEP_LENGTH)
    resistor_implants(layout, step_x, step_x + STEP_LENGTH, step_y, step_y)

    # LOWER ROW: DAC UNIT SINKS
    spine1 = Spine(layout, step_y + 0.635 + 1.0, LOWER_NETS, plans[0])
    row1 = Row(layout, spine1, spine1.top + 0.97, 0.5)
    strips, gates = dac_array()
    x = row1.mos(2.0, 0.5, 2.0, strips, gates, tapped=("gnd",)) + DEVICE_GAP
    # the unit reference's four diode units, between grounded dummies like the row's
    right1 = row1.mos(x, 0.5, 2.0, ["gnd", "gnd", "cd", "gnd", "cd", "gnd", "gnd"],
                      [None, "dbias", "dbias", "dbias", "dbias", None], tapped=("gnd",))
    row1.tap(2.0 - 1.1, right1 + 0.6, "p")

    # the divider's right ground column runs on met2 from the switch row's ground track to this one
    spine1.x["gnd"].append(ground_x)
    layout.box(MET2, ground_x - RAIL / 2, spine0.y["gnd"], ground_x + RAIL / 2, spine1.y["gnd"])

    # MIDDLE ROW: CASCODES AND UNIT REFERENCE
    spine2 = Spine(layout, row1.top + 0.6, MIDDLE_NETS, plans[1])
    row2 = Row(layout, spine2, spine2.top + 0.97, 4.0)
    spine3 = Spine(layout, row2.top + 0.6, UPPER_NETS, plans[2])
    row2.above = spine3

    # The cascodes' drains rise straight to the upper spine's lowest tracks. They sit under
    # the tail, whose risers all end on the top track, so nothing comes down to meet them.
    x = 2.0
    for bit, w, fingers in CASCODES:
        x = row2.mos(x, w, 0.5, cascode_strips(bit, fingers), ["nbias"] * fingers, lvt=True,
                     raised=(f"s{bit}",)) + DEVICE_GAP
    x = row2.mos(x, 2.5, 2.0, ["gnd", "rt"], ["nbias"], tapped=("gnd",)) + DEVICE_GAP
    x = row2.mos(x, 2.5, 7.5, ["ra", "rt", "rx"], ["gmref", "ibias"], lvt=True,
                 routes={"ibias": "right"}) + DEVICE_GAP
    row2.tap(2.0 - 1.1, x - DEVICE_GAP + 0.6, "p")

    x += GROUP_GAP - DEVICE_GAP
    group = x
    x = row2.mos(x, 4.0, 8.0, ["ra", "vin", "rx", "vin", "dbias", "vin"], ["ra", "ra", "rx", "rx", "rx"],
                 kind="p", lvt=True, routes={"rx": "right"}, tapped=("vin",))
    row2.tap(group - 1.1, x + 0.6, "n")
    layout.box(NWELL, group - 1.1 - 0.18, row2.y - 0.18, x + 0.6 + 0.18, row2.top + 0.18)

    x += GROUP_GAP
    group = x
    x = row2.mos(x, 4.0, 0.5, ["dbias", "cd", "dbias"], ["nbias", "nbias"], lvt=True) + DEVICE_GAP
    right2 = row2.mos(x, 4.0, 1.0, ["ibd", "gmref", "ibd"], ["gmref", "gmref"], lvt=True)
    row2.tap(group - 1.1, right2 + 0.6, "p")

    # UPPER ROW: OTA, DAC SWITCHES, LOADS
    row3 = Row(layout, spine3, spine3.top + 0.97, 5.0)
    x = 2.0
    tail_strips = ["tail"] + [("tail" if i % 2 == 0 else "gnd") for i in range(16)] + ["gnd"]
    x = row3.mos(x, 5.0, 2.0, tail_strips, [None] + ["nbias"] * 15 + [None], tapped=("gnd",)) + DEVICE_GAP
    x = row3.mos(x, 5.0, 1.0, ["mir", "mir", "tail", "out", "tail", "mir", "mir"],
                 [None, "g1", "vref", "vref", "g1", None], lvt=True, routes={"vref": "far"}) + DEVICE_GAP
    x = row3.mos(x, 0.84, 0.15, ["vfb", "g1", "vref"], ["calb", "cal"], lvt=True,
                 routes={"cal": "right"}) + DEVICE_GAP
    x = row3.mos(x, 2.5, 2.0, ["ibd", "gnd"], ["ibd"], tapped=("gnd",)) + DEVICE_GAP
    x = row3.mos(x, 0.42, 0.15, ["ibd", "nbias", "gnd"], ["on", "onb"], routes={"onb": "right"},
                 tapped=("gnd",)) + DEVICE_GAP
    x = row3.mos(x, 0.42, 0.15, ["onb", "gnd"], ["on"], tapped=("gnd",)) + DEVICE_GAP
    for bit in range(5):
        w = 0.84 if bit == 4 else 0.42
        x = row3.mos(x, w, 0.15, ["out", f"s{bit}", "mir"], [f"t{bit}", f"t{bit}b"],
                     routes={f"t{bit}b": "right"}) + DEVICE_GAP
    x = row3.mos(x, 0.42, 0.15, ["mir", "sh"], ["cal"]) + DEVICE_GAP
    for bit in range(5):
        x = row3.mos(x, 0.42, 0.15, [f"t{bit}b", "gnd"], [f"t{bit}"], tapped=("gnd",)) + DEVICE_GAP
    row3.tap(2.0 - 1.1, x - DEVICE_GAP + 0.6, "p")

    x += GROUP_GAP - DEVICE_GAP
    group = x
    x = row3.mos(x, 0.42, 0.15, ["onb", "vin"], ["on"], kind="p", tapped=("vin",)) + DEVICE_GAP
    for bit in range(5):
        x = row3.mos(x, 0.42, 0.15, [f"t{bit}b", "vin"], [f"t{bit}"], kind="p", tapped=("vin",)) + DEVICE_GAP
    x = row3.mos(x, 3.5, 0.25, ["mir", "mir", "vin", "out", "vin", "mir", "vin", "out", "out"],
                 [None] + ["mir"] * 6 + [None], kind="p", tapped=("vin",))
    right3 = x
    row3.tap(group - 1.1, right3 + 0.6, "n")
    layout.box(NWELL, group - 1.1 - 0.18, row3.y - 0.18, right3 + 0.6 + 0.18, row3.top + 0.18)

    # CHANNEL
    # right of the two lower rows, joining every spine that carries the net
    spines = [spine1, spine2, spine3]
    channel_x = max(right1, right2) + 1.5
    for i, net in enumerate(CHANNEL):
        cx = channel_x + i * 0.5
        ys = []
        for spine in spines:
            if net in spine.nets:
                spine.via(net, cx)
                ys.append(spine.y[net])
        layout.box(MET1, cx - RAIL / 2, min(ys) - 0.16, cx + RAIL / 2, max(ys) + 0.16)

    # DIVIDER SWITCHES AND INVERTER
    # The row stands left of the divider. Its n-tap rises to the lower spine's vin track, so it
    # is drawn once that spine's vias are in place.
    row0 = Row(layout, spine0, spine0.top + 0.97, 1.0)
    group = SWITCH_X
    x = row0.mos(group, 0.42, 0.15, ["lvlb", "vin"], ["lvl"], kind="p", tapped=("vin",))
    row0.tap(group - 1.1, x + 0.6, "n", up=spine1)
    layout.box(NWELL, group - 1.1 - 0.18, row0.y - 0.18, x + 0.6 + 0.18, row0.top + 0.18)
    x += GROUP_GAP
    group = x
    x = row0.mos(x, 0.42, 0.15, ["lvlb", "gnd"], ["lvl"], tapped=("gnd",)) + DEVICE_GAP
    x = row0.mos(x, 0.84, 0.15, ["tap_1v2", "fb", "tap_1v0"], ["lvlb", "lvl"], lvt=True, routes={"lvl": "right"})
    row0.tap(group - 1.1, x + 0.6, "p")

    # step resistor heads rise to the lower spine between the unit row's risers
    for net, (edge, far) in zip(["gmref", "ibias"], step_heads):
        spine1.riser(net, clear_x(spine1, min(edge, far) + 0.2, max(edge, far) - 0.2), step_y)

    for spine in [spine0] + spines:
        spine.draw()

    # PORT LABELS
    for net in PORTS:
        spine = next(s for s in spines + [spine0] if s.x.get(net))
        layout.label(net, spine.x[net][0], spine.y[net])
    return layout, spines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    _, spines = draw()
    # the steering nodes come up from the cascodes, so they take the very lowest tracks
    bottom = [net for net in CHANNEL if net in spines[2].nets] + BITS[6:]
    layout, _ = draw([spines[0].packed(), spines[1].packed(), spines[2].packed(bottom=bottom)])
    layout.write(parser.parse_args().gds)


if __name__ == "__main__":
    main()
