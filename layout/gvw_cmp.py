import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block

WIRE = 0.3                # routing width on Metal2 and Metal3
BAR = 0.2                 # Metal1 bars that join gate contacts or columns
REACH = 0.38              # Activ edge to the centre of a gate contact
COLUMN = 0.16             # Metal1 width of a PCell's contact column


class Row:
    """One MOS PCell with ng fingers, its columns and gates in block coordinates."""

    def __init__(self, block, kind, finger, length, fingers, x, y):
        block.device(kind, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
        self.block, self.bottom, self.top = block, y, y + finger
        pitch = length + 0.38
        self.columns = [x + 0.15 + index * pitch for index in range(fingers + 1)]
        self.gates = [(x + 0.34 + index * pitch, x + 0.34 + index * pitch + length) for index in range(fingers)]
        self.right = x + fingers * pitch + 0.3

    def middle(self):
        return (self.bottom + self.top) / 2

    def contact(self, gate, side):
        """A poly contact past the Activ edge on side -1 (below) or +1 (above); returns its centre."""
        x1, x2 = self.gates[gate]
        edge = self.top if side > 0 else self.bottom
        far = edge + side * (REACH + 0.15)
        self.block.box("GatPoly", x1, min(edge, far), x2, max(edge, far))
        centre = ((x1 + x2) / 2, edge + side * REACH)
        self.block.vias("GatPoly", "Metal1", *centre)
        return centre

    def column(self, index, y):
        """Stretches a contact column's Metal1 from the Activ to y."""
        x = self.columns[index]
        self.block.box("Metal1", x - COLUMN / 2, min(y, self.bottom), x + COLUMN / 2, max(y, self.top))

    def bar_y(self, side):
        return (self.top + REACH) if side > 0 else (self.bottom - REACH)


def bar(block, x1, x2, y):
    block.box("Metal1", min(x1, x2) - 0.13, y - BAR / 2, max(x1, x2) + 0.13, y + BAR / 2)


def stack(block, x, y):
    """Metal1 up to Metal3, with a Metal2 landing large enough for the area rule."""
    block.vias("Metal1", "Metal3", x, y)
    block.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(block, metal, points):
    block.path(metal, points, WIRE)


def main():
    block = Block("gvw_cmp")
    width = 44.0

    # SUBSTRATE RING
    # Four ptap1 strips abut at the corners, and Metal1 along the side strips
    # joins their metal into one ring.
    ring = 0.5
    ring_top = 12.4
    block.device("ptap1", {"w": f"{width:g}u", "l": f"{ring:g}u"}, 0, 0)
    block.device("ptap1", {"w": f"{width:g}u", "l": f"{ring:g}u"}, 0, ring_top)
    block.device("ptap1", {"w": f"{ring:g}u", "l": f"{ring_top - ring:g}u"}, 0, ring)
    block.device("ptap1", {"w": f"{ring:g}u", "l": f"{ring_top - ring:g}u"}, width - ring, ring)
    ring_metal = ring / 2
    for x in (ring_metal, width - ring_metal):
        block.box("Metal1", x - COLUMN / 2, ring_metal - COLUMN / 2, x + COLUMN / 2, ring_top + ring_metal + COLUMN / 2)

    # MIRROR FAMILY
    # XM6, XMB and XMT share L = 4 um and 0.5 um fingers on one pitch, so
    # every gate of the three rows lines up. XMB sits between its copies and
    # shares the gate contacts of XM6 below it.
    x_family = 3.0
    sink = Row(block, "nmos", 0.5, 4.0, 8, x_family, 1.6)
    bias_y = sink.bar_y(+1)
    diode = Row(block, "nmos", 0.5, 4.0, 4, x_family, bias_y + REACH)
    ground_y = diode.top + REACH
    tail = Row(block, "nmos", 0.5, 4.0, 5, x_family, ground_y + REACH)
    upper_bias_y = tail.bar_y(+1)

    for index in range(0, 9, 2):
        sink.column(index, ring_metal)
    contacts = [sink.contact(gate, +1) for gate in range(8)]
    for gate in range(4):
        x1, x2 = diode.gates[gate]
        block.box("GatPoly", x1, bias_y - 0.15, x2, diode.bottom)
    bias_x = 2.0
    bar(block, bias_x, contacts[-1][0], bias_y)
    for index in (1, 3):
        diode.column(index, bias_y)
    for index in (0, 2, 4):
        diode.column(index, ground_y)
        tail.column(index, ground_y)
    bar(block, ring_metal, diode.columns[4], ground_y)
    contacts = [tail.contact(gate, +1) for gate in range(5)]
    bar(block, bias_x, contacts[-1][0], upper_bias_y)

    # IBIAS
    block.vias("Metal1", "Metal2", bias_x, bias_y)
    block.vias("Metal1", "Metal2", bias_x, upper_bias_y)
    wire(block, "Metal2", [(bias_x, bias_y), (bias_x, upper_bias_y)])
    wire(block, "Metal2", [(0, bias_y), (bias_x, bias_y)])
    block.pin("IBIAS", "Metal2", 0, bias_y - WIRE / 2, 0.6, bias_y + WIRE / 2)

    # INPUT PAIR
    # ABBA: INP on the outer fingers, INN on the inner two, the tail on the
    # columns between them and the stage1 drain in the centre. INP is
    # contacted below the row and INN above it, mirror images of each other.
    centre = 24.0
    pair_bottom = upper_bias_y + 1.8 + REACH
    pair = Row(block, "nmos", 3.0, 4.0, 4, centre - 8.91, pair_bottom)
    inp_y, inn_y = pair.bar_y(-1), pair.bar_y(+1)
    positive = [pair.contact(gate, -1) for gate in (0, 3)]
    negative = [pair.contact(gate, +1) for gate in (1, 2)]
    entry = positive[0][0]
    bar(block, positive[0][0], positive[1][0], inp_y)
    bar(block, entry, negative[1][0], inn_y)
    for y, name in ((inp_y, "INP"), (inn_y, "INN")):
        block.vias("Metal1", "Metal2", entry, y)
        wire(block, "Metal2", [(0, y), (entry, y)])
        block.pin(name, "Metal2", 0, y - WIRE / 2, 0.6, y + WIRE / 2)

    tail_y, mirror_y, stage1_y = pair.bottom + 0.7, pair.middle(), pair.top - 0.7
    for index in (1, 3):
        block.vias("Metal1", "Metal2", pair.columns[index], tail_y)
    wire(block, "Metal2", [(pair.columns[1], tail_y), (pair.columns[3], tail_y)])
    for index in (0, 4):
        block.vias("Metal1", "Metal2", pair.columns[index], mirror_y)
    wire(block, "Metal2", [(pair.columns[0], mirror_y), (pair.columns[4], mirror_y)])
    stack(block, centre, stage1_y)

    # DUMMIES
    # Full gates at both ends of the pair, every terminal on VSS, contacted
    # above and below like the pair so that INP and INN see the same
    # neighbours. Each is tied out to the ring at the pair's mid-height.
    gap = 0.3
    dummies = [Row(block, "nmos", 3.0, 4.0, 1, pair.columns[0] - 0.15 - gap - 4.68, pair_bottom),
               Row(block, "nmos", 3.0, 4.0, 1, pair.right + gap, pair_bottom)]
    for dummy in dummies:
        for side in (-1, +1):
            dummy.contact(0, side)
            y = dummy.bar_y(side)
            bar(block, dummy.columns[0], dummy.columns[1], y)
            dummy.column(0, y)
            dummy.column(1, y)
    tie_y = pair.middle()
    block.box("Metal1", ring_metal, tie_y - BAR / 2, dummies[0].columns[0], tie_y + BAR / 2)
    block.box("Metal1", dummies[1].columns[1], tie_y - BAR / 2, 39.0, tie_y + BAR / 2)
    block.vias("Metal1", "Metal2", 39.0, tie_y)
    wire(block, "Metal2", [(39.0, tie_y), (width - ring_metal, tie_y)])
    block.vias("Metal1", "Metal2", width - ring_metal, tie_y)

    # TAIL
    for index in (1, 3, 5):
        block.vias("Metal1", "Metal2", tail.columns[index], tail.middle())
    wire(block, "Metal2", [(tail.columns[1], tail.middle()), (tail.columns[5], tail.middle())])
    block.vias("Metal2", "Metal3", centre, tail.middle())
    block.vias("Metal2", "Metal3", centre, tail_y)
    wire(block, "Metal3", [(centre, tail.middle()), (centre, tail_y)])

    # WELL RING AND PMOS ROW
    well_bottom, well_top, tap = 13.6, 19.2, 1.0
    block.device("ntap1", {"w": f"{width:g}u", "l": f"{tap:g}u"}, 0, well_bottom)
    block.device("ntap1", {"w": f"{width:g}u", "l": f"{tap:g}u"}, 0, well_top)
    block.device("ntap1", {"w": f"{tap:g}u", "l": f"{well_top - well_bottom - tap:g}u"}, 0, well_bottom + tap)
    block.device("ntap1", {"w": f"{tap:g}u", "l": f"{well_top - well_bottom - tap:g}u"}, width - tap, well_bottom + tap)
    block.box("NWell", -0.24, well_bottom - 0.24, width + 0.24, well_top + tap + 0.24)
    vdd_y = well_top + tap / 2
    for x in (tap / 2, width - tap / 2):
        block.box("Metal1", x - 0.42, well_bottom + 0.08, x + 0.42, well_top + tap - 0.08)

    # XM3 and XM4 are two R0 instances overlapping on their shared source column.
    p_bottom = 15.68
    gate_y = p_bottom - REACH
    load = Row(block, "pmos", 2.0, 10.0, 1, centre - 10.53, p_bottom)
    copy = Row(block, "pmos", 2.0, 10.0, 1, centre - 0.15, p_bottom)
    starver = Row(block, "pmos", 1.0, 10.0, 1, load.columns[0] - 0.15 - 1.0 - 10.68, p_bottom)
    second = Row(block, "pmos", 1.28, 2.0, 1, copy.right + 1.0, p_bottom)
    switch = Row(block, "pmos", 0.5, 0.13, 1, second.right + 1.0, p_bottom)

    for row in (starver, copy, second):
        row.column(0, vdd_y)
    mirror = [row.contact(0, -1) for row in (starver, load, copy)]
    bar(block, mirror[0][0], mirror[-1][0], gate_y)
    load.column(0, gate_y)
    stage1 = second.contact(0, -1)
    copy.column(1, gate_y)
    bar(block, copy.columns[1], stage1[0], gate_y)
    stage2 = switch.contact(0, -1)
    second.column(1, gate_y)
    bar(block, second.columns[1], stage2[0], gate_y)

    # STARVE
    starve_y = 18.4
    starver.column(1, starve_y)
    switch.column(0, starve_y)
    for x in (starver.columns[1], switch.columns[0]):
        block.vias("Metal1", "Metal2", x, starve_y)
    wire(block, "Metal2", [(starver.columns[1], starve_y), (switch.columns[0], starve_y)])

    # MIRROR AND STAGE1 UP TO THE LOADS
    jog_y = 13.0
    block.vias("Metal2", "Metal3", pair.columns[0], mirror_y)
    stack(block, pair.columns[0], gate_y)
    wire(block, "Metal3", [(pair.columns[0], mirror_y), (pair.columns[0], gate_y)])
    stack(block, copy.columns[1], gate_y)
    wire(block, "Metal3", [(centre, stage1_y), (centre, jog_y), (copy.columns[1], jog_y), (copy.columns[1], gate_y)])

    # OUTPUT
    # XM10 stands on end at the right side, its gate and sources on a Metal1
    # spine tied to the ring. XM9 sits above it on the OUT line.
    out_x, stage2_x = switch.columns[1], 38.5
    pull_right, pull_bottom = 42.1, 1.6
    block.device("nmos", {"w": "5u", "l": "4u", "ng": 2}, pull_right, pull_bottom, rotation=1)
    sides = [pull_bottom + 0.15 + index * 4.38 for index in range(3)]
    spine = pull_right + REACH
    for index in range(2):
        y1 = pull_bottom + 0.34 + index * 4.38
        block.box("GatPoly", pull_right, y1, spine + 0.15, y1 + 4.0)
        block.vias("GatPoly", "Metal1", spine, y1 + 2.0)
    block.box("Metal1", spine - BAR / 2, sides[0] - COLUMN / 2, spine + BAR / 2, sides[2] + COLUMN / 2)
    for y in (sides[0], sides[2]):
        block.box("Metal1", pull_right - 2.5, y - COLUMN / 2, width - ring_metal + 0.08, y + COLUMN / 2)

    keeper = Row(block, "nmos", 0.5, 0.13, 1, out_x - 0.15, 11.4)
    keeper_gate = keeper.contact(0, -1)
    block.box("Metal1", keeper.columns[1] - COLUMN / 2, keeper.middle() - COLUMN / 2, width - ring_metal + 0.08, keeper.middle() + COLUMN / 2)
    bar(block, stage2_x, keeper_gate[0], keeper_gate[1])

    for y in (switch.middle(), keeper.middle(), sides[1]):
        stack(block, out_x, y)
    wire(block, "Metal3", [(out_x, switch.middle()), (out_x, sides[1])])
    wire(block, "Metal3", [(out_x, sides[1]), (width, sides[1])])
    block.pin("OUT", "Metal3", width - 0.6, sides[1] - WIRE / 2, width, sides[1] + WIRE / 2)

    # STAGE2
    for index in (1, 3, 5, 7):
        block.vias("Metal1", "Metal2", sink.columns[index], sink.middle())
    wire(block, "Metal2", [(sink.columns[1], sink.middle()), (stage2_x, sink.middle())])
    block.vias("Metal2", "Metal3", stage2_x, sink.middle())
    stack(block, stage2_x, keeper_gate[1])
    stack(block, stage2_x, gate_y)
    wire(block, "Metal3", [(stage2_x, sink.middle()), (stage2_x, gate_y)])

    # SUPPLY PINS
    block.pin("VDD", "Metal1", 20.0, vdd_y - 0.3, 24.0, vdd_y + 0.3)
    block.pin("VSS", "Metal1", 20.0, ring_metal - 0.08, 24.0, ring_metal + 0.08)

    block.write(output)


main()
