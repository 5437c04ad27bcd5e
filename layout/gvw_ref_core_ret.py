import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
from common import Block
from gvw_ref_core import Frame, Strips, ports, stack, ring, tall_stack, column, hbt_array, STRIP, UNIT, GAP, ROW_PITCH, TRACK

# SIZES
NX = 2                                # emitters a unit
MIRROR = dict(w=54.0, l=10.0, ng=6)   # M1 to M3, one device each
MIRROR_ROWS = ("VB", "VA", "R3TOP")   # M2, M1, M3 from the bias row down; M1 between its copies
BIAS = [("IB_OTA", 7.2, 2.0), ("IB_CMP", 7.2, 2.0), ("IB_SU", 5.4, 2.0), ("mbt", 10.0, 10.0), ("IB_TMR", 10.0, 10.0)]
R1_UNITS, R1_UNIT = 4, 146.0
R2_UNITS, R2_TAP = 36, 9              # units above VAS and VBS
R3_UNITS, R3_TAP = 21, 7              # units above VREF
R3_LEFT = 10                          # R3 units left of the R2 block, the rest on its right
CAPS = dict(CTA=36.0, CTB=36.0, CVA=26.0, CREF=20.0, CVG=40.0)
TRACKS = ("VQ8", "VA", "VB", "R3TOP", "VAS", "VBS", "VREF")


# RESISTOR ARRAY
def resistor_array(block, x0, y0):
    """Strips left to right: dummy, R3 0..R3_LEFT-1, R2A/R2B pairs with R1 in the middle, the rest of R3, dummy.
    Returns the exits (name, x, y, bottom metal) and the VSS bar ends."""
    frame = Frame(block, 0, 0)
    half = R2_UNITS // 2
    kinds = ["dummy"] + [("R3", index) for index in range(R3_LEFT)]
    for index in range(half):
        kinds += [("A", index), ("B", index)]
    kinds += [("R1", index) for index in range(R1_UNITS)]
    for index in range(half, R2_UNITS):
        kinds += [("B", index), ("A", index)]
    kinds += [("R3", index) for index in range(R3_LEFT, R3_UNITS)] + ["dummy"]

    strips = Strips(block, frame, kinds, x0, y0, R1_UNIT)
    where, centre, end = strips.where, strips.centre, strips.end
    adjacent, over, under = strips.adjacent, strips.over, strips.under

    # R2A over the B pads on Metal1, R2B under on Metal2; link k at the bottom for even k
    for index in range(R2_UNITS - 1):
        top = index % 2 == 1
        over(("A", index), ("A", index + 1), top)
        under(("B", index), ("B", index + 1), top)

    # R1
    for index in range(R1_UNITS - 1):
        adjacent(("R1", index), ("R1", index + 1), index % 2 == 1)

    # R3, crossing from its left part to its right part above the array on Metal2
    for index in range(R3_UNITS - 1):
        if index != R3_LEFT - 1:
            adjacent(("R3", index), ("R3", index + 1), index % 2 == 1)
    last_left, first_right = ("R3", R3_LEFT - 1), ("R3", R3_LEFT)
    crossing_top = (R3_LEFT - 1) % 2 == 1
    pad = end(last_left, crossing_top)
    crossing = pad + (1.6 if crossing_top else -1.6)
    for kind in (last_left, first_right):
        frame.vias("Metal1", "Metal2", centre(kind), pad)
        frame.vertical("Metal2", centre(kind), pad, crossing)
    frame.horizontal("Metal2", crossing, centre(last_left), centre(first_right))

    # dummies shorted along their length
    first, last = 0, len(kinds) - 1
    for strip in (first, last):
        x, lower, upper = where[("strip", strip)]
        block.box("Metal1", x - 0.2, lower - 0.13, x + 0.2, upper + 0.13)

    # VSS bars; the dummies join the two
    bottom = end(("A", 0), False)
    upper = end(("A", 0), True)
    ends = {"bottom": [where[("strip", first)][0], where[("strip", last)][0]], "top": [where[("strip", last)][0]]}
    for kind in (("A", R2_UNITS - 1), ("B", R2_UNITS - 1), ("R3", R3_UNITS - 1)):
        unit_top = kind[1] % 2 == 1 if kind[0] != "R3" else (R3_UNITS - 1) % 2 == 1
        ends["top" if unit_top else "bottom"].append(centre(kind))
    vss_bottom, vss_top = bottom - 2.4, upper + 2.4
    for x in ends["bottom"]:
        frame.vertical("Metal1", x, bottom, vss_bottom)
    frame.horizontal("Metal1", vss_bottom, min(ends["bottom"]), max(ends["bottom"]), 0.6)
    for x in ends["top"]:
        frame.vertical("Metal1", x, upper, vss_top)
    frame.horizontal("Metal1", vss_top, min(ends["top"]), max(ends["top"]), 0.6)

    # EXITS
    # Strip tops go up from a via stack; the taps sit on bottom links and rise over the strips on Metal3.
    exits = [("R3TOP", centre(("R3", 0)), end(("R3", 0), True)),
             ("VA", centre(("A", 0)), end(("A", 0), True)),
             ("VB", centre(("B", 0)), end(("B", 0), True)),
             ("VB", centre(("R1", 0)), end(("R1", 0), True)),
             ("VQ8", centre(("R1", R1_UNITS - 1)), end(("R1", R1_UNITS - 1), True))]
    for name, x, y in exits:
        stack(frame, x, y, landing=(0.6, 0.3))
    taps = []
    link_top = (R2_TAP - 1) % 2 == 1
    level = end(("A", R2_TAP - 1), link_top) + (0.78 if link_top else -0.78)
    x = centre(("B", R2_TAP - 1))
    stack(frame, x, level, landing=(0.6, 0.3))
    taps.append(("VAS", x, level))
    pad = end(("B", R2_TAP - 1), link_top)
    x = centre(("A", R2_TAP))
    frame.vias("Metal2", "Metal3", x, pad)
    taps.append(("VBS", x, pad))
    link_top = (R3_TAP - 1) % 2 == 1
    x = (centre(("R3", R3_TAP - 1)) + centre(("R3", R3_TAP))) / 2
    pad = end(("R3", R3_TAP - 1), link_top)
    stack(frame, x, pad, landing=(0.6, 0.3))
    taps.append(("VREF", x, pad))
    right = where[("strip", last)][0] + 0.7
    return exits + taps, vss_bottom, max(vss_top, crossing), right


# MIRROR AND BIAS COPIES
def gate_contact(frame, x, top, length):
    """A contact row on one gate finger of the given length starting at x, above Activ top."""
    frame.box("GatPoly", x + 0.34, top, x + 0.34 + length, top + 0.53)
    frame.vias("GatPoly", "Metal1", x + 0.34 + length / 2, top + 0.38, max(1, int(2.4 * length)), 1)


def mirror(block, x0, y0):
    """Drawn in a frame flipped upside down, so that the output channel faces the resistors below.
    Returns the frame, the x of the VG risers, the channel tracks, the bias outputs and the ring."""
    frame = Frame(block, x0, y0, flip=True)
    length, fingers = MIRROR["l"], MIRROR["ng"]
    finger_w = MIRROR["w"] / fingers
    finger_pitch = length + 0.38
    device_w = fingers * finger_pitch + 0.3
    dummy_w = length + 0.68
    dummy_left = 3.0
    main = dummy_left + dummy_w + GAP
    dummy_right = main + device_w + GAP
    ring_left = 0.5
    ring_right = dummy_right + dummy_w + 2.5
    gaps = (dummy_left + dummy_w + GAP / 2, dummy_right - GAP / 2)
    vdd_rail = ring_left + 0.5, ring_right - 0.5
    widest = max(width for _, width, _ in BIAS)
    bias_top = -1.6
    vdd_bar = bias_top - widest - 1.2
    ring_top = vdd_bar - 2.2
    ring_bottom = 2 * ROW_PITCH + finger_w + 2.2

    # NWELL AND TIES
    frame.box("NWell", ring_left - 0.5, ring_top - 0.5, ring_right + 0.5, ring_bottom + 0.5)
    ax, ay = frame.point(ring_left, ring_bottom)
    bx, by = frame.point(ring_right, ring_top)
    ring(block, "ntap1", ax, ay, bx, by)

    drains = {}
    for row, net in enumerate(MIRROR_ROWS):
        y = row * ROW_PITCH
        top = y + finger_w
        # dummies: every terminal on VDD
        for x in (dummy_left, dummy_right):
            frame.device("pmos", {"w": f"{finger_w:g}u", "l": f"{length:g}u", "ng": 1}, x, y)
            gate_contact(frame, x, top, length)
            for cx in (x + 0.15, x + dummy_w - 0.15):
                column(frame, cx, y - 0.38, top)
        frame.horizontal("Metal1", top + 0.38, vdd_rail[0], dummy_left + dummy_w - 0.3, 0.26)
        frame.horizontal("Metal1", top + 0.38, dummy_right + 0.3, vdd_rail[1], 0.26)
        frame.horizontal("Metal1", y - 0.38, vdd_rail[0], vdd_rail[1])

        # VG bar over the device
        frame.horizontal("Metal1", top + 0.38, gaps[0], gaps[1], 0.26)
        for x in gaps:
            stack(frame, x, top + 0.38, landing=(0.3, 0.6))

        params = {"w": f"{MIRROR['w']:g}u", "l": f"{length:g}u", "ng": fingers}
        frame.device("pmos", params, main, y)
        for finger in range(fingers):
            gate_contact(frame, main + finger * finger_pitch, top, length)
        for contact in range(0, fingers + 1, 2):
            column(frame, main + 0.15 + contact * finger_pitch, y - 0.38, y)

        # drains joined on Metal2, each row rising from its own drain column
        middle = y + finger_w / 2
        columns = [main + 0.15 + contact * finger_pitch for contact in range(1, fingers + 1, 2)]
        for cx in columns:
            frame.vias("Metal1", "Metal2", cx, middle)
        frame.horizontal("Metal2", middle, columns[0], columns[-1])
        drain = columns[row % len(columns)]
        frame.vias("Metal2", "Metal3", drain, middle)
        drains[net] = drain, middle

    # channel ties, so that no PMOS lies more than 20 um from an NWell tie
    for row in range(len(MIRROR_ROWS) - 1):
        y = row * ROW_PITCH + finger_w + 1.2
        ax, ay = frame.point(ring_left + 1.3, y + 1.0)
        block.device("ntap1", {"w": f"{ring_right - ring_left - 2.6:.3f}u", "l": "1u"}, ax, ay)
        frame.box("Metal1", ring_left, y + 0.03, ring_right, y + 0.97)

    # BIAS ROW
    # Top-aligned over row 0 in the frame, so one VG bar runs over every gate
    span = sum(width + 0.68 for _, _, width in BIAS)
    spacing = (gaps[1] - gaps[0] - 2.0 - span) / (len(BIAS) - 1)
    x = gaps[0] + 1.0
    outputs = {}
    previous_drain = None
    for name, width, gate in BIAS:
        y = bias_top - width
        device_w1 = gate + 0.68
        frame.device("pmos", {"w": f"{width:g}u", "l": f"{gate:g}u", "ng": 1}, x, y)
        gate_contact(frame, x, bias_top, gate)
        left, right = x + 0.15, x + device_w1 - 0.15
        if name == "IB_TMR":
            column(frame, left, y - 0.38, y)                 # mbt_1
            frame.horizontal("Metal1", y - 0.38, previous_drain, left, 0.2)
        else:
            column(frame, left, vdd_bar, y)
        if name == "mbt":
            column(frame, right, y - 0.38, y)
            previous_drain = right
        else:
            stack(frame, right, bias_top - width / 2, landing=(0.3, 0.6))
            outputs[name] = right, bias_top - width / 2
        x += device_w1 + spacing
    frame.horizontal("Metal1", vdd_bar, vdd_rail[0], vdd_rail[1])
    frame.horizontal("Metal1", bias_top + 0.38, gaps[0], gaps[1], 0.26)
    last_gate = (len(MIRROR_ROWS) - 1) * ROW_PITCH + finger_w + 0.38
    for x in gaps:
        stack(frame, x, bias_top + 0.38, landing=(0.3, 0.6))
        frame.vertical("Metal3", x, bias_top + 0.38, last_gate)

    # OUTPUT CHANNEL
    tracks = {name: ring_bottom + 1.0 + TRACK * index for index, name in enumerate(TRACKS)}
    for net, (x, y) in drains.items():
        frame.vertical("Metal3", x, y, tracks[net])
        frame.vias("Metal2", "Metal3", x, tracks[net])
    ring_box = (ring_left, ring_right, ring_top, ring_bottom)
    return frame, gaps, tracks, outputs, ring_box, {net: x for net, (x, _) in drains.items()}, finger_w


def capacitor(block, world, x, y, size, top_net, bottom_net, track_y, hbt_top):
    """A MIM with its top plate on a TopMetal1 tab up to its track and its bottom plate on a Metal5 tab,
    up to its own track or down to the array's ring (VSS). Returns the x of each tab."""
    block.device("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    top_tab = x + size / 4
    block.box("TopMetal1", top_tab - 1.0, y + size - 2.0, top_tab + 1.0, track_y[top_net] + 0.82)
    tall_stack(world, "Metal2", "TopMetal1", top_tab, track_y[top_net])
    bottom_tab = x + 3 * size / 4
    if bottom_net == "VSS":
        block.box("Metal5", bottom_tab - 1.0, hbt_top - 1.0, bottom_tab + 1.0, y)
        world.vias("Metal1", "Metal5", bottom_tab, hbt_top - 0.5, 2, 2)
    else:
        block.box("Metal5", bottom_tab - 1.0, y + size, bottom_tab + 1.0, track_y[bottom_net] + 0.6)
        tall_stack(world, "Metal2", "Metal5", bottom_tab, track_y[bottom_net])
    return {top_net: top_tab, bottom_net: bottom_tab}


def main():
    block = Block("gvw_ref_core_ret")
    world = Frame(block, 0, 0)

    # RESISTORS
    rx, ry = 2.0, 6.0
    exits, vss_bottom, resistors_top, resistors_right = resistor_array(block, rx, ry)

    # BIPOLAR ARRAY
    hx, hy = resistors_right + 6.8, 3.0
    (hl, hb, hr, ht), trunks = hbt_array(block, hx, hy, NX)
    block.box("Metal1", resistors_right - 0.5, vss_bottom - 0.3, hl + 0.5, vss_bottom + 0.3)

    # CAPACITORS
    # Left of the VA trunk the split's bypasses, right of it CVA and CREF
    cap_y = ht + 3.0
    trunk_x = trunks["VA"][0]
    place = {"CTA": hl + 4.0, "CTB": hl + 8.0 + CAPS["CTA"], "CVA": trunk_x + 4.0,
             "CREF": trunk_x + 8.0 + CAPS["CVA"]}
    assert place["CTB"] + CAPS["CTB"] < trunk_x - 2.0 and place["CREF"] + CAPS["CREF"] < hr
    caps_top = cap_y + max(CAPS[name] for name in place)

    # MIRROR
    ring_bottom_guess = 2 * ROW_PITCH + MIRROR["w"] / MIRROR["ng"] + 2.2
    lowest_track = ring_bottom_guess + 1.0 + TRACK * (len(TRACKS) - 1)
    my = max(caps_top, resistors_top + 0.3) + 2.0 + lowest_track
    frame, gaps, tracks, outputs, ring_box, drain_x, finger_w = mirror(block, rx, my)
    ring_left, ring_right, ring_top, ring_bottom = ring_box
    track_y = {name: my - y for name, y in tracks.items()}

    # resistor exits up to the channel
    reach = {name: [] for name in TRACKS}
    for name, x, y in exits:
        world.vertical("Metal3", x, y, track_y[name])
        world.vias("Metal2", "Metal3", x, track_y[name])
        reach[name].append(x)
    for net, x in drain_x.items():
        reach[net].append(rx + x)

    connections = {}
    connections.update(capacitor(block, world, place["CTA"], cap_y, CAPS["CTA"], "VA", "VAS", track_y, ht))
    tabs_b = capacitor(block, world, place["CTB"], cap_y, CAPS["CTB"], "VB", "VBS", track_y, ht)
    tabs_va = capacitor(block, world, place["CVA"], cap_y, CAPS["CVA"], "VA", "VSS", track_y, ht)
    tabs_ref = capacitor(block, world, place["CREF"], cap_y, CAPS["CREF"], "VREF", "VSS", track_y, ht)
    for tabs in (connections, tabs_b, tabs_va, tabs_ref):
        for net, x in tabs.items():
            if net != "VSS":
                reach[net].append(x)

    # TRACKS
    left_end = 0.0
    for name in ("VA", "VQ8"):
        reach[name].append(trunks[name][0])
    for name in ("VA", "VB", "VAS", "VBS", "VREF"):
        reach[name].append(left_end)
    for name in TRACKS:
        world.horizontal("Metal2", track_y[name], min(reach[name]), max(reach[name]))
    for name in ("VA", "VQ8"):
        x, y = trunks[name]
        tall_stack(world, "Metal2", "Metal4", x, track_y[name])
        world.vertical("Metal4", x, y, track_y[name])

    # GATE CAPACITOR
    cvg_x, cvg_y = rx + ring_right + 8.0, my - 30.0
    block.device("cmim", {"w": f"{CAPS['CVG']:g}u", "l": f"{CAPS['CVG']:g}u"}, cvg_x, cvg_y)
    gate_y = my - (ROW_PITCH + finger_w + 0.38)
    gx = rx + gaps[1]
    world.vias("Metal3", "Metal4", gx, gate_y)
    world.horizontal("Metal4", gate_y, gx, cvg_x - 1.0, 0.6)
    world.vias("Metal4", "Metal5", cvg_x - 1.0, gate_y)
    block.box("Metal5", cvg_x - 1.5, gate_y - 0.5, cvg_x, gate_y + 0.5)
    supply_y = cvg_y + CAPS["CVG"] / 2 + 2.0
    ring_x = rx + ring_right - 0.5
    tall_stack(world, "Metal1", "TopMetal1", ring_x, supply_y)
    block.box("TopMetal1", ring_x - 0.82, supply_y - 1.0, cvg_x + 2.0, supply_y + 1.0)

    ports(block, world, (rx, my, ring_top, hl, hb, left_end), gaps, outputs, track_y,
          ("VA", "VB", "VAS", "VBS", "VREF"))

    block.write(output)


main()
