import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, um  # noqa: E402

# GRID
# Every 10 um device sits in a column of one pitch, so the rows line up and
# the vertical wires on Metal3 can run past all of them.
PITCH = 11.4
X0 = 2.2
FINGER = 10.38          # strip pitch of a multi-finger PCell
LEFT, RIGHT = 0.15, 10.53   # strip centres within a one-finger device


def column(index):
    return X0 + PITCH * index


def left(index):
    return column(index) + LEFT


def right(index):
    return column(index) + RIGHT


# RING AND ROW HEIGHTS
RING_LEFT, RING_RIGHT = 1.0, 116.7
PTAP_BOTTOM, PTAP_TOP = 1.0, 18.7
NTAP_BOTTOM, NTAP_TOP = 20.3, 28.3

BIAS_Y = 2.2            # XMN5, XMN4, XMN3: drains up, gates down
SENSE_Y = 7.7           # sense pair: drains down, gates up
PAIR_Y = 11.3           # input pair: drains up, gates down
LOAD_Y = 22.6           # PMOS loads and sense mirror: drains down, gates up

# Metal2 tracks, by net
TAIL_B, IBIAS_B, VSS_B, STAIL_B, SMIR_B, MIR_B = 3.3, 4.0, 4.7, 5.4, 6.1, 6.8
INN_A, INP_A = 9.6, 10.3
T1, T2, OUT_T, LGATE_T = 15.9, 16.6, 17.3, 18.0
STACK_P, MP1_P = 21.0, 21.7

block = Block("gvw_ota")


# DRAWING HELPERS
def box(layer, x1, y1, x2, y2):
    block.box(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def snap(value):
    return round(um(value) / 5) * 0.005


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x1, x2, y, width=0.3):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def stub(x, y1, y2):
    vwire("Metal1", x, y1, y2, 0.2)


def via1(x, y):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, 0.29)
    square("Metal2", x, y, 0.38)


def via2(x, y):
    square("Via2", x, y, 0.19)
    square("Metal2", x, y, 0.38)
    square("Metal3", x, y, 0.38)


def stack(x, y):
    """Metal1 to Metal3, with the lone Metal2 pad stretched to its minimum area."""
    via1(x, y)
    via2(x, y)
    box("Metal2", x - 0.19, y - 0.24, x + 0.19, y + 0.24)


def mos(kind, x, y, width, fingers=1):
    """Places a 10 um long PCell and returns the centres of its strips."""
    params = {"w": f"{width:g}u", "l": "10u", "ng": fingers}
    block.device(kind, params, x, y)
    return [x + LEFT + FINGER * k for k in range(fingers + 1)]


def gate_bar(x, y, width, fingers, side, m1_from=None, m1_to=None):
    """Poly head with contacts beside the active area, under a Metal1 bar."""
    poly_left = x + 0.34
    poly_right = x + 0.34 + FINGER * (fingers - 1) + 10.0
    if side == "below":
        edge, sign = y, -1
    else:
        edge, sign = y + width, 1
    near, far = edge + sign * 0.18, edge + sign * 0.70
    box("GatPoly", poly_left, near, poly_right, far)
    centre = edge + sign * 0.44
    contact = poly_left + 0.3
    while contact < poly_right - 0.3:
        square("Cont", contact + 0.08, centre, 0.16)
        contact += 1.0
    box("Metal1", m1_from if m1_from is not None else poly_left, centre - 0.13,
        m1_to if m1_to is not None else poly_right, centre + 0.13)
    return centre


def bridge(x1, x2, edge, side):
    """Joins two neighbouring strips just outside the active area."""
    sign = 1 if side == "above" else -1
    near, far = edge, edge + sign * 0.55
    stub(x1, near, far)
    stub(x2, near, far)
    box("Metal1", x1 - 0.1, edge + sign * 0.25, x2 + 0.1, far)
    return edge + sign * 0.4


def ring(x1, y1, x2, y2, tap):
    """A tap ring (tap "p" or "n") centred on the rectangle's outline."""
    half = 0.18
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        box("Activ", bx1 - half, by1 - half, bx2 + half, by2 + half)
        box("Metal1", bx1 - 0.15, by1 - 0.15, bx2 + 0.15, by2 + 0.15)
        if tap == "p":
            box("pSD", bx1 - half - 0.1, by1 - half - 0.1, bx2 + half + 0.1, by2 + half + 0.1)
    steps = int(round((x2 - x1) / 0.5))
    for k in range(steps + 1):
        for y in (y1, y2):
            square("Cont", x1 + (x2 - x1) * k / steps, y, 0.16)
    steps = int(round((y2 - y1) / 0.5))
    for k in range(1, steps):
        for x in (x1, x2):
            square("Cont", x, y1 + (y2 - y1) * k / steps, 0.16)


# GUARD RINGS AND WELL
ring(RING_LEFT, PTAP_BOTTOM, RING_RIGHT, PTAP_TOP, "p")
ring(RING_LEFT, NTAP_BOTTOM, RING_RIGHT, NTAP_TOP, "n")
box("NWell", RING_LEFT - 0.6, NTAP_BOTTOM - 0.6, RING_RIGHT + 0.6, NTAP_TOP + 0.6)

# BIAS ROW
# XMN5 (sense tail), XMN4 (bias diode) and XMN3 (tail) share one gate line.
bias_top = BIAS_Y + 0.5
x5, x4 = column(0), column(1)
x3 = x4 + 3 * FINGER + 10.68 + 0.78
mn5 = mos("nmos", x5, BIAS_Y, 0.5)
mn4 = mos("nmos", x4, BIAS_Y, 2.0, 4)
mn3 = mos("nmos", x3, BIAS_Y, 2.5, 5)
bias_gate = gate_bar(x5, BIAS_Y, 0.5, 1, "below", m1_to=x3 + 0.34 + 4 * FINGER + 10.0)
gate_bar(x4, BIAS_Y, 0.5, 4, "below")
gate_bar(x3, BIAS_Y, 0.5, 5, "below")

for x in [mn5[0]] + mn4[0::2] + mn3[0::2]:
    stub(x, bias_top, VSS_B)
    via1(x, VSS_B)
hwire("Metal2", RING_LEFT, RING_RIGHT, VSS_B)
via1(RING_LEFT, VSS_B)
via1(RING_RIGHT, VSS_B)

for x in mn4[1::2]:
    stub(x, bias_top, IBIAS_B)
    via1(x, IBIAS_B)
hwire("Metal2", 0.0, mn4[3], IBIAS_B)
ibias_x = x4 + 15.4
via2(ibias_x, IBIAS_B)
vwire("Metal3", ibias_x, bias_gate, IBIAS_B)
stack(ibias_x, bias_gate)

for x in mn3[1::2]:
    stub(x, bias_top, TAIL_B)
    via1(x, TAIL_B)
hwire("Metal2", mn3[1], mn3[5], TAIL_B)

stub(mn5[1], bias_top, STAIL_B)
via1(mn5[1], STAIL_B)

# SENSE PAIR
# Columns 1 to 4 hold XMS1A..D (gate INP) and columns 5 to 8 hold XMS2D..A
# (gate INN), so every inner node of both stacks is a bridge between neighbours.
for index in range(1, 9):
    mos("nmos", column(index), SENSE_Y, 0.6)
for index in range(1, 8):
    middle = bridge(right(index), left(index + 1), SENSE_Y, "below")
    if index == 4:
        stub((right(4) + left(5)) / 2, middle, STAIL_B)
        via1((right(4) + left(5)) / 2, STAIL_B)
hwire("Metal2", mn5[1], (right(4) + left(5)) / 2, STAIL_B)

stub(left(1), SENSE_Y, MIR_B)
via1(left(1), MIR_B)
stub(right(8), SENSE_Y, SMIR_B)
via1(right(8), SMIR_B)

for index in range(1, 9):
    joined = column(index + 1) + 0.34 if index not in (4, 8) else None
    sense_gate = gate_bar(column(index), SENSE_Y, 0.6, 1, "above", m1_from=column(index) + 0.34, m1_to=joined)
stub(column(2) + 7.0, sense_gate, INP_A)
via1(column(2) + 7.0, INP_A)
stub(column(6) + 7.0, sense_gate, INN_A)
via1(column(6) + 7.0, INN_A)

# INPUT PAIR
# One row, dummy A B B A A B B A dummy: side 1 (XMN1A..D, gate INP) sits in
# columns 1, 4, 5, 8 and side 2 (XMN2A..D, gate INN) in 2, 3, 6, 7, so both
# stacks share the centroid between columns 4 and 5. Every device conducts from
# its left strip to its right one.
pair_top = PAIR_Y + 3.5
for index in range(10):
    mos("nmos", column(index), PAIR_Y, 3.5)

for index in (0, 9):
    for x in (left(index), right(index)):
        stub(x, pair_top, PTAP_TOP)
gate_bar(column(0), PAIR_Y, 3.5, 1, "below", m1_from=RING_LEFT)
gate_bar(column(9), PAIR_Y, 3.5, 1, "below", m1_to=RING_RIGHT)

for index in range(1, 9):
    centre = gate_bar(column(index), PAIR_Y, 3.5, 1, "below")
    track = INP_A if index in (1, 4, 5, 8) else INN_A
    stub(column(index) + 3.0, centre, track)
    via1(column(index) + 3.0, track)
hwire("Metal2", 0.0, column(8) + 3.0, INP_A)
hwire("Metal2", 0.0, column(8) + 3.0, INN_A)

for x1, x2 in ((right(2), left(3)), (right(4), left(5)), (right(6), left(7))):
    bridge(x1, x2, pair_top, "above")

pair_nets = [(right(1), T1), (left(4), T1), (right(5), T1), (left(8), T1),
             (right(3), T2), (left(6), T2), (right(7), T2), (right(8), T2),
             (left(2), OUT_T), (left(1), LGATE_T)]
for x, track in pair_nets:
    stub(x, pair_top, track)
    via1(x, track)
hwire("Metal2", right(1), left(4), T1)
hwire("Metal2", right(5), left(8), T1)
hwire("Metal2", right(3), left(6), T2)
hwire("Metal2", right(7), right(8), T2)
hwire("Metal2", 0.0, right(3), OUT_T)
hwire("Metal2", left(1), right(4), LGATE_T)

# One tail line from both stacks down to the XMN3 drains
tail_x = column(8) + 6.6
via2(tail_x, T2)
via2(tail_x, TAIL_B)
vwire("Metal3", tail_x, TAIL_B, T2)

# PMOS LOADS AND SENSE MIRROR
# Columns 1 to 4 hold XMP1A, XMP2A, XMP2B, XMP1B (A B B A, dummies in 0 and
# 5); columns 6 to 9 hold XMPS1A, XMPS1B, XMPS2B, XMPS2A.
for index in range(10):
    mos("pmos", column(index), LOAD_Y, 1.0 if index >= 6 else 4.0)
box("pSD", column(0) - 0.18, LOAD_Y - 0.3, column(9) + 10.86, LOAD_Y + 5.0)

for x in (left(0), right(0), left(1), left(2), left(5), right(5), left(6), right(9)):
    stub(x, LOAD_Y, NTAP_BOTTOM)
for x1, x2 in ((right(2), left(3)), (right(6), left(7)), (right(8), left(9))):
    bridge(x1, x2, LOAD_Y, "below")
for x in (right(1), left(4)):
    stub(x, LOAD_Y, MP1_P)
    via1(x, MP1_P)
hwire("Metal2", right(1), left(4), MP1_P)

for x in (right(3), right(4), right(7), left(8)):
    stub(x, LOAD_Y, STACK_P)
    stack(x, STACK_P)

for index in (0, 5):
    centre = gate_bar(column(index), LOAD_Y, 4.0, 1, "above")
    stub(column(index) + 5.34, centre, NTAP_TOP)
lgate_bar = gate_bar(column(1), LOAD_Y, 4.0, 1, "above", m1_to=right(4) + 0.17)
for index in (2, 3, 4):
    gate_bar(column(index), LOAD_Y, 4.0, 1, "above")
mir_bar = gate_bar(column(6), LOAD_Y, 1.0, 1, "above", m1_to=right(7) + 0.17)
gate_bar(column(7), LOAD_Y, 1.0, 1, "above")
gate_bar(column(8), LOAD_Y, 1.0, 1, "above", m1_from=left(8) - 0.17)
gate_bar(column(9), LOAD_Y, 1.0, 1, "above", m1_from=column(8) + 10.0)

# VERTICALS ON METAL3
vwire("Metal3", right(3), OUT_T, STACK_P)
via2(right(3), OUT_T)
vwire("Metal3", right(4), LGATE_T, lgate_bar)
via2(right(4), LGATE_T)
stack(right(4), lgate_bar)
vwire("Metal3", right(7), MIR_B, mir_bar)
via2(right(7), MIR_B)
stack(right(7), mir_bar)
vwire("Metal3", left(8), SMIR_B, mir_bar)
via2(left(8), SMIR_B)
stack(left(8), mir_bar)
hwire("Metal2", left(1), RING_RIGHT + 1.2, MIR_B)
hwire("Metal2", left(8), right(8), SMIR_B)

# PINS
edge = RING_RIGHT + 1.2
block.pin("INP", "Metal2", 0.0, INP_A - 0.15, 0.6, INP_A + 0.15)
block.pin("INN", "Metal2", 0.0, INN_A - 0.15, 0.6, INN_A + 0.15)
block.pin("OUT", "Metal2", 0.0, OUT_T - 0.15, 0.6, OUT_T + 0.15)
block.pin("IBIAS", "Metal2", 0.0, IBIAS_B - 0.15, 0.6, IBIAS_B + 0.15)
block.pin("MIR", "Metal2", edge - 0.6, MIR_B - 0.15, edge + 0.15, MIR_B + 0.15)
block.pin("VDD", "Metal1", 50.0, NTAP_TOP - 0.15, 52.0, NTAP_TOP + 0.15)
block.pin("VSS", "Metal1", 50.0, PTAP_BOTTOM - 0.15, 52.0, PTAP_BOTTOM + 0.15)

block.write(globals().get("output", ""))
