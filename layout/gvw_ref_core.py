import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(here, "..", "xschem"))
from common import Block
from hbt_array import ROWS, COLS, Q1_ROWS, Q1_COLS

WIRE = 0.3
COLUMN = 0.16


class Frame:
    """Block coordinates shifted by (x0, y0), optionally flipped upside down."""

    def __init__(self, block, x0, y0, flip=False):
        self.block, self.x0, self.y0, self.flip = block, x0, y0, flip

    def point(self, x, y):
        return self.x0 + x, (self.y0 - y) if self.flip else (self.y0 + y)

    def box(self, layer, x1, y1, x2, y2):
        ax, ay = self.point(x1, y1)
        bx, by = self.point(x2, y2)
        self.block.box(layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def vias(self, bottom, top, x, y, columns=1, rows=1):
        self.block.vias(bottom, top, *self.point(x, y), columns, rows)

    def device(self, pcell, params, x, y):
        self.block.device(pcell, params, *self.point(x, y), 0, self.flip)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def horizontal(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def stack(frame, x, y, top="Metal3", landing=(0.6, 0.3)):
    """Metal1 up to top, with a Metal2 landing large enough for the area rule."""
    frame.vias("Metal1", top, x, y)
    width, height = landing
    frame.box("Metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def ring(block, kind, x1, y1, x2, y2, width=1.0):
    """Four tap strips round a rectangle (outer edge given), their Metal1 joined."""
    # The side strips stop short of the others, so that no two contact rows
    # meet at a corner; Metal1 drawn over the PCell's own closes the ring.
    gap = 0.3
    block.device(kind, {"w": f"{x2 - x1:.3f}u", "l": f"{width:g}u"}, x1, y1)
    block.device(kind, {"w": f"{x2 - x1:.3f}u", "l": f"{width:g}u"}, x1, y2 - width)
    side = y2 - y1 - 2 * width - 2 * gap
    block.device(kind, {"w": f"{width:g}u", "l": f"{side:.3f}u"}, x1, y1 + width + gap)
    block.device(kind, {"w": f"{width:g}u", "l": f"{side:.3f}u"}, x2 - width, y1 + width + gap)
    block.box("Metal1", x1 + 0.08, y1 + 0.03, x2 - 0.08, y1 + width - 0.03)
    block.box("Metal1", x1 + 0.08, y2 - width + 0.03, x2 - 0.08, y2 - 0.03)
    block.box("Metal1", x1 + 0.08, y1 + 0.03, x1 + width - 0.08, y2 - 0.03)
    block.box("Metal1", x2 - width + 0.08, y1 + 0.03, x2 - 0.08, y2 - 0.03)
    if kind == "ptap1":
        for x in (x1, x2 - width):
            block.box("pSD", x - 0.03, y1 - 0.03, x + width + 0.03, y2 + 0.03)


def tall_stack(frame, bottom, top, x, y):
    """A via stack with 0.6 um landings on every metal between, for the area rule."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    frame.vias(bottom, top, x, y)
    for metal in metals[metals.index(bottom) + 1:metals.index(top)]:
        if metal != "Metal5":
            frame.box(metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# BIPOLAR ARRAY
PITCH_X, PITCH_Y = 6.7, 7.11         # npn13G2 outlines abut
EMITTER_PITCH = 1.85                 # each emitter past the first widens the PCell by this
UNIT_LEFT, UNIT_BOTTOM = 3.35, 3.33  # PCell origin from its outline
COLLECTOR_Y, BASE_Y = 1.13, -1.14    # Metal1 bars of the PCell
COLLECTOR_Y_WIDE = 1.24              # the collector bar of Nx = 2 and more is wider
TIE_ROWS = (4, ROWS - 6)             # a ptap strip above each, symmetric about the centre


def rises(row, net):
    """Whether a unit joins the row boundary above it (from its collector) or the one below (from its base)."""
    # VQ8 shares one track between rows 2k - 1 and 2k, and rows 0 and ROWS - 1 have one each;
    # none lies on a tie strip. VA takes the free boundaries inside the Q1 block.
    upward = row == 0 or (row % 2 == 1 and row != ROWS - 1)
    return upward if net == "VQ8" else not upward


def hbt_array(block, x0, y0, nx=1):
    """Returns the outline of the array with its dummies, and for VA and VQ8 the x of the trunk and the y of
    its lowest track."""
    frame = Frame(block, 0, 0)
    stretch = (nx - 1) * EMITTER_PITCH
    pitch_x = PITCH_X + stretch
    collector_y = COLLECTOR_Y if nx == 1 else COLLECTOR_Y_WIDE
    ring_gap, ring_width = 0.6, 1.0
    tie_pitch = 2 * ring_gap + ring_width
    width = (COLS + 2) * pitch_x
    height = (ROWS + 2) * PITCH_Y + len(TIE_ROWS) * tie_pitch
    left, right = x0 - ring_gap - ring_width, x0 + width + ring_gap + ring_width
    bottom, top = y0 - ring_gap - ring_width, y0 + height + ring_gap + ring_width
    ring(block, "ptap1", left, bottom, right, top, ring_width)
    ring_left, ring_right = left + ring_width / 2, right - ring_width / 2
    trunk_x = {"VA": x0 + width / 2, "VQ8": left - 3.0}

    def unit_y(row):
        return y0 + UNIT_BOTTOM + (row + 1) * PITCH_Y + tie_pitch * sum(row > above for above in TIE_ROWS)

    # TIE STRIPS
    # A unit's N+ is its collector Activ, 2.5 um under the top of its outline.
    # Two strips leave six rows between ties, the farthest N+ 19.4 um from one.
    gap = 0.3
    for above in TIE_ROWS:
        y = unit_y(above) - UNIT_BOTTOM + PITCH_Y + ring_gap
        block.device("ptap1", {"w": f"{right - left - 2 * ring_width - 2 * gap:.3f}u", "l": f"{ring_width:g}u"},
                     left + ring_width + gap, y)
        block.box("pSD", left - 0.03, y - 0.03, right + 0.03, y + ring_width + 0.03)
        block.box("Metal1", left + 0.08, y + 0.03, right - 0.08, y + ring_width - 0.03)

    # UNITS
    # Tracks run on Metal3 along row boundaries, clear of the emitter rails.
    tracks = {}
    for row in range(-1, ROWS + 1):
        cy = unit_y(row)
        for col in range(-1, COLS + 1):
            cx = x0 + UNIT_LEFT + (col + 1) * pitch_x
            block.device("npn13G2", {"Nx": nx}, cx, cy)
            # dummies: every terminal on VSS
            if row in (-1, ROWS) or col in (-1, COLS):
                for side in (-1, 1):
                    block.box("Metal1", cx + side * 0.6, cy - 1.26, cx + side * 0.9, cy + 1.25)
                    block.vias("Metal1", "Metal2", cx + side * 0.75, cy)
                continue
            # Collector to base by one short outside the emitter Metal2. A short under it,
            # where the dummies keep theirs, adds about 0.4 fF of wiring to every unit.
            block.box("Metal1", cx + stretch + 0.9, cy - 1.26, cx + stretch + 1.2, cy + 1.25)
            net = "VA" if row in Q1_ROWS and col in Q1_COLS else "VQ8"
            if rises(row, net):
                y, track = cy + collector_y, cy - UNIT_BOTTOM + PITCH_Y
            else:
                y, track = cy + BASE_Y, cy - UNIT_BOTTOM
            frame.vias("Metal1", "Metal3", cx, y)
            frame.vertical("Metal2", cx, y, y + (0.6 if track > y else -0.6), 0.2)    # landing away from the rail
            frame.vertical("Metal3", cx, y, track)
            span = tracks.setdefault((net, round(track, 3)), [cx, cx])
            span[0], span[1] = min(span[0], cx), max(span[1], cx)

        # emitter rail on VSS, tied to the ring at both ends, narrow between the PCells' own Metal2
        block.box("Metal2", ring_left, cy - 0.3, ring_right, cy + 0.3)
        for x in (ring_left, ring_right):
            block.vias("Metal1", "Metal2", x, cy, 1, 3)

    # TRACKS
    lowest = {}
    for (net, y), (x1, x2) in tracks.items():
        frame.horizontal("Metal3", y, min(x1, trunk_x[net]), max(x2, trunk_x[net]))
        frame.vias("Metal3", "Metal4", trunk_x[net], y)
        lowest[net] = min(lowest.get(net, y), y)
    trunks = {net: (trunk_x[net], lowest[net]) for net in trunk_x}
    return (left, bottom, right, top), trunks


# RESISTOR ARRAY
STRIP = 2.0                           # strip pitch
UNIT, R1_UNIT = 162.25, 156.46


class Strips:
    """rhigh strips left to right at the strip pitch, and the links between their pads."""

    def __init__(self, block, frame, kinds, x0, y0, r1_length):
        self.frame, self.where = frame, {}
        for strip, kind in enumerate(kinds):
            x = x0 + strip * STRIP
            length = r1_length if kind != "dummy" and kind[0] == "R1" else UNIT
            block.device("rhigh", {"w": "1u", "l": f"{length:g}u", "b": 0}, x, y0)
            self.where[kind] = strip
            self.where[("strip", strip)] = (x + 0.5, y0 - 0.28, y0 + length + 0.28)

    def centre(self, kind):
        return self.where[("strip", self.where[kind])][0]

    def end(self, kind, top):
        _, bottom, upper = self.where[("strip", self.where[kind])]
        return upper if top else bottom

    def adjacent(self, first, second, top):
        y = self.end(first, top)
        self.frame.box("Metal1", self.centre(first) - 0.48, y - 0.13, self.centre(second) + 0.48, y + 0.13)

    def over(self, first, second, top):
        # Metal1 around the pad of the strip between
        y = self.end(first, top)
        level = y + (0.78 if top else -0.78)
        for kind in (first, second):
            self.frame.vertical("Metal1", self.centre(kind), y, level)
        self.frame.horizontal("Metal1", level, self.centre(first), self.centre(second))

    def under(self, first, second, top):
        y = self.end(first, top)
        for kind in (first, second):
            self.frame.vias("Metal1", "Metal2", self.centre(kind), y)
        self.frame.box("Metal2", self.centre(first) - 0.145, y - 0.13, self.centre(second) + 0.145, y + 0.13)


def resistor_array(block, x0, y0):
    """Strips left to right: dummy, R3 S0..S6, R2A/R2B with R1 in the middle, R3 S7 and P0..P3, dummy.
    Returns the exits (name, x, y) at the top ends and the VSS bar ends."""
    frame = Frame(block, 0, 0)
    kinds = ["dummy"] + [("R3", index) for index in range(7)]
    left_half = []
    for index in range(9):
        left_half += [("A", index), ("B", index)]
    right_half = []
    for index in range(9, 18):
        right_half += [("B", index), ("A", index)]
    kinds += left_half + [("R1", 0), ("R1", 1)] + right_half
    kinds += [("P", 0), ("R3", 7), ("P", 1), ("P", 2), ("P", 3), "dummy"]

    strips = Strips(block, frame, kinds, x0, y0, R1_UNIT)
    where, centre, end = strips.where, strips.centre, strips.end
    adjacent, over, under = strips.adjacent, strips.over, strips.under

    # R2A over the B pads on Metal1, R2B under on Metal2; link k at the bottom for even k
    for index in range(17):
        top = index % 2 == 1
        over(("A", index), ("A", index + 1), top)
        under(("B", index), ("B", index + 1), top)

    # R1
    adjacent(("R1", 0), ("R1", 1), False)

    # R3: S0..S6 on the left, the crossing to S7 under the array on Metal2
    for index in range(6):
        adjacent(("R3", index), ("R3", index + 1), index % 2 == 1)
    bottom = end(("R3", 0), False)
    crossing = bottom - 1.6
    for kind in (("R3", 6), ("R3", 7)):
        frame.vias("Metal1", "Metal2", centre(kind), bottom)
        frame.vertical("Metal2", centre(kind), bottom, crossing)
    frame.horizontal("Metal2", crossing, centre(("R3", 6)), centre(("R3", 7)))
    adjacent(("P", 0), ("P", 1), True)           # P0, S7, P1 tops on r3_8
    adjacent(("P", 1), ("P", 2), False)
    adjacent(("P", 2), ("P", 3), True)

    # dummies shorted along their length
    first, last = 0, len(kinds) - 1
    for strip in (first, last):
        x, lower, upper = where[("strip", strip)]
        block.box("Metal1", x - 0.2, lower - 0.13, x + 0.2, upper + 0.13)

    # VSS bars
    vss_bottom = bottom - 2.4
    for x in (where[("strip", first)][0], centre(("P", 0)), centre(("P", 3)), where[("strip", last)][0]):
        frame.vertical("Metal1", x, bottom, vss_bottom)
    frame.horizontal("Metal1", vss_bottom, where[("strip", first)][0], where[("strip", last)][0], 0.6)
    upper = end(("A", 17), True)
    vss_top = upper + 2.4
    for x in (centre(("B", 17)), centre(("A", 17)), where[("strip", last)][0]):
        frame.vertical("Metal1", x, upper, vss_top)
    frame.horizontal("Metal1", vss_top, centre(("B", 17)), where[("strip", last)][0], 0.6)

    exits = [("VREF", centre(("R3", 0)), end(("R3", 0), True)),
             ("VA", centre(("A", 0)), end(("A", 0), True)),
             ("VB", centre(("B", 0)), end(("B", 0), True)),
             ("VB", centre(("R1", 0)), end(("R1", 0), True)),
             ("VQ8", centre(("R1", 1)), end(("R1", 1), True))]
    right = where[("strip", last)][0] + 0.7
    return exits, vss_bottom, right


# MIRROR AND BIAS COPIES
FINGER_L = 10.0
DEVICE_W2 = 2 * (FINGER_L + 0.38) + 0.3     # Activ of an ng=2 device, 21.06
DEVICE_W1 = FINGER_L + 0.38 + 0.3           # ng=1, 10.68
GAP = 2.0
ROW_PITCH = 12.8
TRACK = 0.8
STAGES = "ABC"


def gate_contact(frame, x, top):
    """A contact row on one 10 um gate finger starting at x, above Activ top."""
    frame.box("GatPoly", x + 0.34, top, x + 0.34 + FINGER_L, top + 0.53)
    frame.vias("GatPoly", "Metal1", x + 0.34 + FINGER_L / 2, top + 0.38, 24, 1)


def column(frame, x, y1, y2):
    frame.box("Metal1", x - COLUMN / 2, min(y1, y2), x + COLUMN / 2, max(y1, y2))


def mirror(block, x0, y0):
    """Drawn in a frame flipped upside down, so that the output channel faces the resistors below.
    Returns the frame, the x of the output drains and the channel track y."""
    frame = Frame(block, x0, y0, flip=True)
    ring_left, ring_right = 0.5, 98.04
    ring_top, ring_bottom = -10.2, 36.8                  # frame y
    dummy_left = 3.0
    columns = [dummy_left + DEVICE_W1 + GAP + index * (DEVICE_W2 + GAP) for index in range(3)]
    dummy_right = columns[2] + DEVICE_W2 + GAP
    gaps = (dummy_left + DEVICE_W1 + GAP / 2, dummy_right - GAP / 2)
    vdd_rail = ring_left + 0.5, ring_right - 0.5

    # NWELL AND TIES
    frame.box("NWell", ring_left - 0.5, ring_top - 0.5, ring_right + 0.5, ring_bottom + 0.5)
    ax, ay = frame.point(ring_left, ring_bottom)
    bx, by = frame.point(ring_right, ring_top)
    ring(block, "ntap1", ax, ay, bx, by)

    drains = {}
    for row in range(3):
        y = row * ROW_PITCH
        top = y + 9.0
        # dummies: every terminal on VDD
        for x in (dummy_left, dummy_right):
            frame.device("pmos", {"w": "9u", "l": "10u", "ng": 1}, x, y)
            gate_contact(frame, x, top)
            for cx in (x + 0.15, x + DEVICE_W1 - 0.15):
                column(frame, cx, y - 0.38, top)
        frame.horizontal("Metal1", top + 0.38, vdd_rail[0], dummy_left + DEVICE_W1 - 0.3, 0.26)
        frame.horizontal("Metal1", top + 0.38, dummy_right + 0.3, vdd_rail[1], 0.26)
        if row == 0:
            frame.horizontal("Metal1", y - 0.38, vdd_rail[0], vdd_rail[1])
        else:
            frame.horizontal("Metal1", y - 0.38, vdd_rail[0], dummy_left + DEVICE_W1 - 0.15)
            frame.horizontal("Metal1", y - 0.38, dummy_right + 0.15, vdd_rail[1])

        # VG bar over the three devices
        frame.horizontal("Metal1", top + 0.38, gaps[0], gaps[1], 0.26)
        for x in gaps:
            stack(frame, x, top + 0.38, landing=(0.3, 0.6))

        for position in range(3):
            stage = row
            branch = (position - row) % 3          # M1, M2, M3 on a Latin square
            x = columns[position]
            frame.device("pmos", {"w": "18u", "l": "10u", "ng": 2}, x, y)
            gate_contact(frame, x, top)
            gate_contact(frame, x + FINGER_L + 0.38, top)
            for cx in (x + 0.15, x + DEVICE_W2 - 0.15):
                column(frame, cx, y - 0.38, y)
            if row > 0:
                frame.horizontal("Metal1", y - 0.38, x + 0.15, x + DEVICE_W2 - 0.15, 0.2)
            drain = x + DEVICE_W2 / 2
            stack(frame, drain, y + 4.5, landing=(0.3, 0.6))
            drains[(branch, stage)] = drain
            drains[("source", branch, stage)] = x + 5.0

    # channel ties, so that no PMOS lies more than 20 um from an NWell tie
    for row in range(2):
        y = row * ROW_PITCH + 9.0 + 1.2
        ax, ay = frame.point(ring_left + 1.3, y + 1.0)
        block.device("ntap1", {"w": f"{ring_right - ring_left - 2.6:.3f}u", "l": "1u"}, ax, ay)
        frame.box("Metal1", ring_left, y + 0.03, ring_right, y + 0.97)

    # STACK LINKS
    # Drain of stage s to source of stage s + 1 over the channel above the row
    for row in range(2):
        channel = row * ROW_PITCH + 9.0
        for branch in range(3):
            track = channel + 1.0 + TRACK * branch
            x_from, x_to = drains[(branch, row)], drains[("source", branch, row + 1)]
            bar_y = (row + 1) * ROW_PITCH - 0.38
            frame.vertical("Metal3", x_from, row * ROW_PITCH + 4.5, track)
            frame.vias("Metal2", "Metal3", x_from, track)
            frame.horizontal("Metal2", track, x_from, x_to)
            frame.vias("Metal2", "Metal3", x_to, track)
            frame.vertical("Metal3", x_to, track, bar_y)
            stack(frame, x_to, bar_y, landing=(0.6, 0.3))

    # BIAS ROW
    # Top-aligned under row A in the frame, so one VG bar runs over every gate
    bias_top = -1.6
    vdd_bar = bias_top - 6.0 - 0.38
    pitch = round((dummy_right - dummy_left) / 6 / 0.005) * 0.005
    bias = [("dummy", 6.0), ("IB_OTA", 6.0), ("IB_CMP", 3.0), ("IB_SU", 3.0), ("mbt", 1.04), ("IB_TMR", 1.04),
            ("dummy", 6.0)]
    outputs = {}
    for index, (name, width) in enumerate(bias):
        x = dummy_left + index * pitch
        y = bias_top - width
        frame.device("pmos", {"w": f"{width:g}u", "l": "10u", "ng": 1}, x, y)
        gate_contact(frame, x, bias_top)
        left, right = x + 0.15, x + DEVICE_W1 - 0.15
        if name == "dummy":
            column(frame, left, vdd_bar, bias_top)
            column(frame, right, vdd_bar, bias_top)
            frame.horizontal("Metal1", bias_top + 0.38, x + 0.34 if index else vdd_rail[0],
                             vdd_rail[1] if index else x + DEVICE_W1 - 0.3, 0.26)
            continue
        if name == "IB_TMR":
            column(frame, left, y - 0.38, y)                 # mbt_1
        else:
            column(frame, left, vdd_bar, y)
        if name == "mbt":
            column(frame, right, y - 0.38, y)
            frame.horizontal("Metal1", y - 0.38, right, right + pitch - DEVICE_W1 + 0.3, 0.2)
            continue
        stack(frame, right, bias_top - width / 2, landing=(0.3, 0.6))
        outputs[name] = right, bias_top - width / 2
    frame.horizontal("Metal1", vdd_bar, vdd_rail[0], vdd_rail[1])
    frame.horizontal("Metal1", bias_top + 0.38, gaps[0], gaps[1], 0.26)
    for x in gaps:
        stack(frame, x, bias_top + 0.38, landing=(0.3, 0.6))
        frame.vertical("Metal3", x, bias_top + 0.38, 2 * ROW_PITCH + 9.38)

    # OUTPUT CHANNEL
    tracks = {}
    for index, name in enumerate(("VQ8", "VA", "VB", "VREF")):
        tracks[name] = ring_bottom + 1.0 + TRACK * index
    for branch, name in enumerate(("VA", "VB", "VREF")):
        x = drains[(branch, 2)]
        frame.vertical("Metal3", x, 2 * ROW_PITCH + 4.5, tracks[name])
        frame.vias("Metal2", "Metal3", x, tracks[name])
    return frame, gaps, tracks, outputs, (ring_left, ring_right, ring_top, ring_bottom)


def ports(block, world, place, gaps, outputs, track_y, left_pins):
    """Bias outputs and VG up to the top edge on Metal3, left_pins on their tracks at the left edge, and the supplies."""
    rx, my, ring_top, hl, hb, left_end = place
    top_edge = my - ring_top + 1.5
    for name, (x, y) in outputs.items():
        wx = rx + x
        world.vertical("Metal3", wx, my - y, top_edge - 0.15)
        block.pin(name, "Metal3", wx - 0.15, top_edge - 0.6, wx + 0.15, top_edge)
    gx_left = rx + gaps[0]
    world.vertical("Metal3", gx_left, my + 1.22, top_edge - 0.15)
    block.pin("VG", "Metal3", gx_left - 0.15, top_edge - 0.6, gx_left + 0.15, top_edge)
    for name in left_pins:
        y = track_y[name]
        block.pin(name, "Metal2", left_end - 0.15, y - 0.15, left_end + 0.6, y + 0.15)
    vdd_y = my - ring_top - 0.5
    block.pin("VDD", "Metal1", rx + 20.0, vdd_y - 0.3, rx + 24.0, vdd_y + 0.3)
    block.pin("VSS", "Metal1", hl + 20.0, hb + 0.2, hl + 24.0, hb + 0.8)


def main():
    block = Block("gvw_ref_core")

    # RESISTORS
    rx, ry = 2.0, 6.0
    exits, vss_bottom, resistors_right = resistor_array(block, rx, ry)

    # BIPOLAR ARRAY
    hx, hy = 112.0, 3.0
    (hl, hb, hr, ht), trunks = hbt_array(block, hx, hy)
    block.box("Metal1", resistors_right - 0.5, vss_bottom - 0.3, hl + 0.5, vss_bottom + 0.3)

    # MIRROR
    my = 212.7
    frame, gaps, tracks, outputs, (ring_left, ring_right, ring_top, ring_bottom) = mirror(block, rx, my)
    world = Frame(block, 0, 0)
    track_y = {name: my - y for name, y in tracks.items()}

    # resistor exits up to the channel
    for name, x, y in exits:
        stack(world, x, y, landing=(0.6, 0.3))
        world.vertical("Metal3", x, y, track_y[name])
        world.vias("Metal2", "Metal3", x, track_y[name])

    # CAPACITORS
    cap_y = ht + 3.0
    cva_x, cref_x = 128.0, 165.0
    block.device("cmim", {"w": "26u", "l": "26u"}, cva_x, cap_y)
    block.device("cmim", {"w": "25.8u", "l": "25.8u"}, cref_x, cap_y)
    for x, size, name in ((cva_x, 26.0, "VA"), (cref_x, 25.8, "VREF")):
        # top plate up to the channel, bottom plate down to the ring
        tab = x + size / 2
        block.box("TopMetal1", tab - 1.0, cap_y + size - 2.0, tab + 1.0, track_y[name] + 0.82)
        tall_stack(world, "Metal2", "TopMetal1", tab, track_y[name])
        block.box("Metal5", tab - 1.0, ht - 1.0, tab + 1.0, cap_y)
        world.vias("Metal1", "Metal5", tab, ht - 0.5, 2, 2)

    # TRACKS
    left_end = 0.0
    spans = {"VQ8": (exits[4][1], trunks["VQ8"][0]),
             "VA": (left_end, trunks["VA"][0]),
             "VB": (left_end, exits[3][1]),
             "VREF": (left_end, cref_x + 12.9)}
    for name, (x1, x2) in spans.items():
        world.horizontal("Metal2", track_y[name], x1, x2)
    for name in ("VA", "VQ8"):
        x, y = trunks[name]
        tall_stack(world, "Metal2", "Metal4", x, track_y[name])
        world.vertical("Metal4", x, y, track_y[name])

    # GATE CAPACITOR
    cvg_x, cvg_y = 112.0, my - 30.0
    block.device("cmim", {"w": "20u", "l": "20u"}, cvg_x, cvg_y)
    gate_y = my - (ROW_PITCH + 9.38)
    gx = rx + gaps[1]
    world.vias("Metal3", "Metal4", gx, gate_y)
    world.horizontal("Metal4", gate_y, gx, cvg_x - 1.0, 0.6)
    world.vias("Metal4", "Metal5", cvg_x - 1.0, gate_y)
    block.box("Metal5", cvg_x - 1.5, gate_y - 0.5, cvg_x, gate_y + 0.5)
    supply_y = cvg_y + 12.0
    ring_x = rx + ring_right - 0.5
    tall_stack(world, "Metal1", "TopMetal1", ring_x, supply_y)
    block.box("TopMetal1", ring_x - 0.82, supply_y - 1.0, cvg_x + 2.0, supply_y + 1.0)

    ports(block, world, (rx, my, ring_top, hl, hb, left_end), gaps, outputs, track_y, ("VA", "VB", "VREF"))

    block.write(output)


if __name__ == "__main__":
    main()
