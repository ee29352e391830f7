"""donvec_output, the loads, shaping capacitors, followers and sinks, drawn with gdstk for donvec_core."""

import gdstk

from donvec_dac import DIFF, TAP, NSDM, PSDM, POLY, LICON, NPC, LI, MCON, M1, VIA, M2, M1_LABEL, rect, via

POLY_RES, RPM = (66, 13), (86, 20)
NWELL, DNWELL = (64, 20), (64, 18)
VIA2, M3, VIA3, M4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
M2_LABEL, M3_LABEL = (69, 5), (70, 5)

LOAD_W, LOAD_L = 2.85, 6.2
CAP_W, CAP_L = 13.0, 12.5
FOLLOWER_W, FOLLOWER_L, FOLLOWER_FINGERS = 48.0, 0.5, 6
SINK_W, SINK_L, SINK_COUNT = 2.0, 1.0, 24

STRIP = 0.29  # contacted diffusion between gates
HEAD = 2.08  # resistor end beyond its body, one row of 2 um contact slots
SPINE = 0.4  # met3 risers
PIN_X = 2.32  # op and on risers, off the axis
RING_OUT, RING_IN = 0.4, 1.03  # n-well beyond and within the deep n-well's edge
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    rect(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def column(x0, x1, size, pitch, margin):
    count = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    start = snap((x0 + x1 - (count - 1) * pitch) / 2)
    return [start + k * pitch for k in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, pitch, margin):
    for x in column(x0, x1, size, pitch, margin):
        for y in column(y0, y1, size, pitch, margin):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low=M1):
    """met3 down to met1 (or to met2) at one point."""
    rect(cell, M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if low == M1:
        via(cell, x, y)


def tap(cell, x0, y0, x1, y1, implant=PSDM):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, LI, x0, y0, x1, y1)
    cuts(cell, LICON, x0, y0, x1, y1, 0.17, 0.34, 0.12)
    cuts(cell, MCON, x0, y0, x1, y1, 0.17, 0.36, 0.12)
    rect(cell, M1, x0, y0, x1, y1)


def fingers(cell, x0, y0, count, w, l, gate_up):
    """A row of count gates from x0, y0. Returns the strips' centres and the y where
    a via lands on the gate bus."""
    pitch = l + STRIP
    x1, y1 = x0 + count * pitch + STRIP, y0 + w
    rect(cell, DIFF, x0, y0, x1, y1)
    rect(cell, NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    edge, sign = (y1, 1) if gate_up else (y0, -1)
    bus = edge + sign * 0.275
    gates = [x0 + STRIP + k * pitch for k in range(count)]
    for g in gates:
        box(cell, POLY, g, edge - sign * (w + 0.13), g + l, edge + sign * 0.44)
        cuts(cell, LICON, g, bus - 0.085, g + l, bus + 0.085, 0.17, 0.34, 0.05)
        cuts(cell, MCON, g, bus - 0.085, g + l, bus + 0.085, 0.17, 0.36, 0.05)
    rect(cell, NPC, gates[0] - 0.1, bus - 0.185, gates[-1] + l + 0.1, bus + 0.185)
    rect(cell, LI, gates[0] - 0.05, bus - 0.085, gates[-1] + l + 0.05, bus + 0.085)
    # the bus is widened away from the diffusion to take vias
    box(cell, M1, gates[0] - 0.05, bus - sign * 0.115, gates[-1] + l + 0.05, bus + sign * 0.2)

    strips = [x0 + STRIP / 2 + k * pitch for k in range(count + 1)]
    for x in strips:
        rect(cell, LI, x - 0.085, y0, x + 0.085, y1)
        for y in column(y0, y1, 0.17, 0.36, 0.06):
            rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, M1, x - 0.13, y0, x + 0.13, y1)
    return strips, bus + sign * 0.04


def load(cell, x0, y0):
    """One res_high_po from x0, y0. Returns the met1 of both heads, bottom first."""
    x1, y1 = x0 + LOAD_W, y0 + LOAD_L + 2 * HEAD
    rect(cell, POLY, x0, y0, x1, y1)
    rect(cell, POLY_RES, x0, y0 + HEAD, x1, y1 - HEAD)
    rect(cell, NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    heads = []
    for outer, body in ((y0, y0 + HEAD), (y1, y1 - HEAD)):
        for x in column(x0, x1, 0.19, 0.71, 0.2):
            box(cell, LICON, x - 0.095, body, x + 0.095, body - (HEAD - 0.08) * (1 if outer < body else -1))
        box(cell, LI, x0, outer, x1, body + (0.08 if outer < body else -0.08))
        cuts(cell, MCON, x0, min(outer, body), x1, max(outer, body), 0.17, 0.36, 0.14)
        heads.append((x0 + 0.02, min(outer, body) + 0.06, x1 - 0.02, max(outer, body) - 0.06))
        rect(cell, M1, *heads[-1])
    return heads


def capacitor(cell, x0, y0):
    """One cap_mim_m3_1 with its capm corner at x0, y0, met4 top plate, met3 bottom plate."""
    x1, y1 = x0 + CAP_W, y0 + CAP_L
    rect(cell, CAPM, x0, y0, x1, y1)
    rect(cell, M4, x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    cuts(cell, VIA3, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.4, 0)


def draw():
    half = gdstk.Cell("half")  # outp's side, mirrored onto outn's
    top = gdstk.Cell("donvec_output")

    # sinks across the axis, two rows, drains ABBA and swapped between rows
    drains = SINK_COUNT // 2
    pattern = ("ABBA" * drains)[:drains]
    assert 2 * pattern.count("A") == drains, "sinks must split evenly in a row"
    sink_x0 = snap(-(SINK_COUNT * SINK_L + (SINK_COUNT + 1) * STRIP) / 2)
    lower_y0 = 0.6
    rail_y0 = lower_y0 + SINK_W + 0.45
    rail_y1 = rail_y0 + 0.6
    upper_y0 = rail_y1 + 0.45

    tracks, gate_vias = {}, []
    for row, y0, gate_up, order in (("lower", lower_y0, False, pattern.translate(str.maketrans("AB", "BA"))),
                                    ("upper", upper_y0, True, pattern)):
        strips, gate_via = fingers(top, sink_x0, y0, SINK_COUNT, SINK_W, SINK_L, gate_up)
        gate_vias.append(gate_via)
        tracks[row, "op"] = y0 + SINK_W / 2 + 0.5
        tracks[row, "on"] = y0 + SINK_W / 2 - 0.5
        for k, x in enumerate(strips):
            if k % 2 == 0:
                box(top, M1, x - 0.13, y0 + (0 if gate_up else SINK_W), x + 0.13, rail_y1 if gate_up else rail_y0)
            else:
                via(top, x, tracks[row, "op" if order[k // 2] == "A" else "on"])
        for net in ("op", "on"):
            y = tracks[row, net]
            rect(top, M2, sink_x0, y - 0.15, -sink_x0, y + 0.15)

    # followers, each in its own p-well over one deep n-well across the axis
    finger_w = FOLLOWER_W / FOLLOWER_FINGERS
    follower_y0 = upper_y0 + SINK_W + 0.34 + RING_OUT + RING_IN + 0.34
    follower_x1 = -1.0
    follower_x0 = snap(follower_x1 - FOLLOWER_FINGERS * (FOLLOWER_L + STRIP) - STRIP)
    strips, follower_gate = fingers(half, follower_x0, follower_y0, FOLLOWER_FINGERS, finger_w, FOLLOWER_L, False)
    source_y = snap(follower_y0 + finger_w / 2)
    vdd_y0 = follower_y0 + finger_w + 0.4
    vdd_y1 = vdd_y0 + 1.0
    for k, x in enumerate(strips):
        if k % 2:
            rect(half, M1, x - 0.13, follower_y0, x + 0.13, vdd_y1)
            via(half, x, vdd_y0 + 0.2)
        else:
            via(half, x, source_y)

    # body tap on the source
    body_x1 = follower_x0 - 0.4
    body_x0 = body_x1 - 0.5
    tap(half, body_x0, follower_y0, body_x1, follower_y0 + finger_w)
    rect(half, PSDM, body_x1, follower_y0 - 0.125, follower_x0 - 0.125, follower_y0 + finger_w + 0.125)
    body_x = (body_x0 + body_x1) / 2
    via(half, body_x, source_y)
    rect(half, M2, body_x - 0.2, source_y - 0.15, follower_x1 + 0.05, source_y + 0.15)

    # p-well opening, deep n-well and its n-well ring, tapped to vdd under the rail
    well = (body_x0 - 0.3, follower_y0 - 0.34, follower_x1 + 0.34, follower_y0 + finger_w + 0.34)
    deep = (well[0] - RING_IN, well[1] - RING_IN, 0, well[3] + RING_IN)
    ring = gdstk.rectangle((deep[0] - RING_OUT, deep[1] - RING_OUT), (0, deep[3] + RING_OUT))
    for polygon in gdstk.boolean(ring, gdstk.rectangle(well[:2], well[2:]), "not", layer=NWELL[0], datatype=NWELL[1]):
        half.add(polygon)
    rect(half, DNWELL, *deep)
    tap(half, well[0], well[3] + 0.3, 0, well[3] + 0.8, NSDM)

    # loads: dummy, then outp's load next to the axis
    load_y0 = vdd_y1 + 0.6
    load_y1 = load_y0 + LOAD_L + 2 * HEAD
    pitch = LOAD_W + 0.48
    dummy_x0, load_x0 = -2 * pitch + 0.24, -pitch + 0.24
    dummy_heads = load(half, dummy_x0, load_y0)
    bottom, head = load(half, load_x0, load_y0)
    rect(half, RPM, dummy_x0 - 0.2, load_y0 - 0.2, 0, load_y1 + 0.2)
    load_tap_x1 = dummy_x0 - 0.48
    load_tap_x0 = load_tap_x1 - 0.5
    tap(half, load_tap_x0, load_y0, load_tap_x1, load_y1)
    rect(half, PSDM, load_tap_x0 - 0.125, load_y0 - 0.2, 0, load_y1 + 0.2)
    for x0, y0, x1, y1 in dummy_heads:
        rect(half, M1, load_tap_x1 - 0.1, y0, x1, y1)
    # the head's vias keep above the drain strips' vias in the same rail
    rect(half, M1, bottom[0], vdd_y0, bottom[2], bottom[3])
    cuts(half, VIA, bottom[0], vdd_y0 + 0.45, bottom[2], vdd_y1, 0.15, 0.32, 0.085)

    # outp riser: top head, capacitor and follower gates
    spine_x = load_tap_x0 - 0.6 - SPINE / 2
    rect(half, M3, spine_x - SPINE / 2, follower_gate - 0.2, spine_x + SPINE / 2, head[3])
    rect(half, M2, spine_x - SPINE / 2, head[1], head[2] - 0.2, head[3])
    cuts(half, VIA, head[0] + 0.2, head[1], head[2] - 0.2, head[3], 0.15, 0.32, 0.085)
    cuts(half, VIA2, spine_x - SPINE / 2, head[1], spine_x + SPINE / 2, head[3], 0.2, 0.4, 0.1)
    stack(half, spine_x, follower_gate)
    box(half, M1, spine_x - 0.2, follower_gate - 0.2, follower_x0 + STRIP, follower_gate + 0.155)

    # capacitor, tops level with the loads; capm keeps 1.34 um from the riser
    cap_x1 = spine_x - SPINE / 2 - 1.4
    cap_x0, cap_y0 = cap_x1 - CAP_W, load_y1 - CAP_L
    capacitor(half, cap_x0, cap_y0)
    rect(half, M3, cap_x0 - 1.2, cap_y0 - 0.2, cap_x1 + 0.2, load_y1 + 0.2)
    rect(half, M4, cap_x1 - 1.0, head[1], spine_x + SPINE / 2, head[3])
    cuts(half, VIA3, spine_x - SPINE / 2, head[1], spine_x + SPINE / 2, head[3], 0.2, 0.4, 0.1)

    # vss at the cell's edge, joined to the bottom plate, the taps and the sinks' rail
    edge = cap_x0 - 1.2
    top_y = load_y1 + 0.2
    rect(half, M1, edge, 0, edge + 0.8, top_y)
    tap(half, edge + 0.125, 0.125, edge + 0.675, top_y - 0.125)
    plate_y0 = max(vdd_y1 + 0.4, cap_y0)
    rect(half, M2, edge, plate_y0, edge + 0.8, load_y1)
    cuts(half, VIA2, edge, plate_y0, edge + 0.8, load_y1, 0.2, 0.4, 0.1)
    cuts(half, VIA, edge, plate_y0, edge + 0.8, load_y1, 0.15, 0.32, 0.1)
    tap(half, edge + 0.675, rail_y0, 0, rail_y1)
    rect(half, M2, edge, vdd_y0, 0, vdd_y1)
    # to the loads' tap: met2 under the bottom plate (vss too), as met1 must not cross a capm's
    # edge, then met1 from between the capacitor and the riser, as far below the riser as before
    middle = snap(load_y0 + HEAD + LOAD_L / 2)
    drop_x = snap((cap_x1 + spine_x - SPINE / 2) / 2)
    rect(half, M2, edge + 0.8, middle - 0.3, drop_x + 0.3, middle + 0.3)
    cuts(half, VIA, drop_x - 0.3, middle - 0.3, drop_x + 0.3, middle + 0.3, 0.15, 0.32, 0.085)
    rect(half, M1, drop_x - 0.3, middle - 0.3, load_tap_x0, middle + 0.3)
    follower_tap_x1 = deep[0] - RING_OUT - 0.5
    tap(half, follower_tap_x1 - 0.5, follower_y0, follower_tap_x1, follower_y0 + finger_w)
    rect(half, M1, edge + 0.8, source_y - 0.3, follower_tap_x1 - 0.5, source_y + 0.3)

    for polygon in half.polygons:
        top.add(polygon.copy(), polygon.copy().mirror((0, 0), (0, 1)))

    # op and on risers to the bottom edge, vbf down the axis from the top edge
    op_x = -PIN_X
    for x, net in ((op_x, "op"), (-op_x, "on")):
        rect(top, M3, x - SPINE / 2, 0, x + SPINE / 2, source_y + 0.2)
        stack(top, x, source_y, M2)
        for row in ("lower", "upper"):
            stack(top, x, tracks[row, net], M2)
    rect(top, M3, -SPINE / 2, gate_vias[0] - 0.2, SPINE / 2, top_y)
    for y in gate_vias:
        stack(top, 0, y)

    # outp and outn leave upwards from their load heads
    pin_x0, pin_x1 = head[0] + 0.2, head[2] - 0.2
    for x0, x1 in ((pin_x0, pin_x1), (-pin_x1, -pin_x0)):
        rect(top, M2, x0, head[1], x1, top_y)

    labels = [("outp", M2_LABEL, (pin_x0 + pin_x1) / 2, top_y - 0.15), ("outn", M2_LABEL, -(pin_x0 + pin_x1) / 2, top_y - 0.15),
              ("vbf", M3_LABEL, 0, top_y - 0.15), ("op", M3_LABEL, op_x, 0.15), ("on", M3_LABEL, -op_x, 0.15),
              ("vdd", M2_LABEL, edge + 0.4, (vdd_y0 + vdd_y1) / 2), ("vss", M1_LABEL, edge + 0.4, top_y / 2)]
    for net, layer, x, y in labels:
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))
    return top

