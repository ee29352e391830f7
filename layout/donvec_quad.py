"""donvec_quad, one switching quad with its squelch switches, drawn with gdstk for donvec_core."""

import math

import gdstk

from donvec_dac import DIFF, TAP, NSDM, PSDM, POLY, LICON, NPC, LI, MCON, M1, M2, M1_LABEL, rect, via
from donvec_output import VIA2, M3, VIA3, M4

M2_LABEL = (69, 5)
LABEL = {M3: (70, 5), M4: (71, 5)}

# quad switches, two fingers each
SWITCH_WIDTH = 12.0

# squelch switches: the marker layers that make them nfet_03v3_nvt
HVI, LVTN, LVID, HVNTM = (75, 20), (125, 44), (81, 60), (125, 20)
NATIVE_MARKERS = (HVI, LVTN, LVID, HVNTM)

# diffusion columns of both rows, left to right; the gates sit between them
COLUMNS = (-0.88, -0.44, 0.0, 0.44, 0.88)
REGION, GATE = 0.29, 0.15

# the tails come down from the arrays at +-0.4 and land on their diffusion straps at +-0.44
LEAD_X = 0.4

# every shape that couples an lo line to a tail or a summing node has its image under a half turn
# about the origin, which keeps lop and lon and swaps tp with tn and outp with outn. so each tail and
# each summing node sees the same lop minus lon coupling as its twin
FINGER = SWITCH_WIDTH / 2
GAP = 1.41
ROW_T = (GAP, GAP + FINGER)       # outn drains, tn between lon gates, tp between lop gates
ROW_B = (-GAP - FINGER, -GAP)     # outp drains, tn between lop gates, tp between lon gates
TOP = ROW_T[1] + 0.14
BOTTOM = -TOP

# the gates are contacted between the rows, so that no lo shape lies near the tail leads or the arrays
GATE_CONTACT = 1.5
BAR_Y = ROW_T[0] - 0.31

# lo rings between the rows: lop's on met3 through its gate contacts, lon's wider on met4 and
# stacked over it at the top and bottom
RING_W = 0.34
RING = {"lop": (GATE_CONTACT, M3), "lon": (GATE_CONTACT + 0.8, M4)}

LEFT, RIGHT = -2.6, 2.9
# lo feeds on the rings' own layers, one over the other on the axis midway between the summing nodes
LO = {"lop": 0.0, "lon": 0.0}
DRAIN_Y = {"outn": ROW_T[0] + 0.34, "outp": ROW_B[1] - 0.34}
TIE_Y = 0.0

TAP_X = (-2.6, -2.3)


def pad(cell, x, y):
    """met1 pad that takes a via on a 0.23 um strap"""
    rect(cell, M1, x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    via(cell, x, y)


def contacts(cell, x, y0, y1, pitch, layer):
    count = int((y1 - y0 - 0.17) / pitch) + 1
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        y = start + k * pitch
        rect(cell, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def strap(cell, x, y0, y1, metal):
    """one source or drain column of a row: licons and li, and on the tails mcons and a met1 strap"""
    contacts(cell, x, y0 + 0.14, y1 - 0.14, 0.34, LICON)
    rect(cell, LI, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
    if metal:
        contacts(cell, x, y0 + 0.13, y1 - 0.13, 0.36, MCON)
        rect(cell, M1, x - 0.115, y0 + 0.07, x + 0.115, y1 - 0.07)


def gate_contact(cell, x, y0, y1):
    """licon, li, mcon and met1 on a poly bar from y0 to y1"""
    ym = (y0 + y1) / 2
    rect(cell, LICON, x - 0.085, ym - 0.085, x + 0.085, ym + 0.085)
    rect(cell, NPC, x - 0.185, ym - 0.185, x + 0.185, ym + 0.185)
    rect(cell, LI, x - 0.085, ym - 0.18, x + 0.085, ym + 0.18)
    rect(cell, MCON, x - 0.085, ym - 0.085, x + 0.085, ym + 0.085)
    rect(cell, M1, x - 0.115, ym - 0.145, x + 0.115, ym + 0.145)


def draw_row(cell, y0, y1, left_gate, right_gate, gate_side, contact_x):
    """one row: drain, two gates, tail, drain shared in the middle, two gates, tail, drain"""
    half = COLUMNS[-1] + REGION / 2
    rect(cell, DIFF, -half, y0, half, y1)
    rect(cell, NSDM, -half - 0.125, y0 - 0.125, half + 0.125, y1 + 0.125)
    gate_edge = COLUMNS[-1] - REGION / 2
    rect(cell, LVTN, -gate_edge - 0.18, y0 - 0.18, gate_edge + 0.18, y1 + 0.18)
    # the drains stay on li, so the tail straps have no met1 beside them
    for k, x in enumerate(COLUMNS):
        strap(cell, x, y0, y1, k % 2 == 1)

    # gates joined in pairs by a poly bar, contacted outside the row
    bars = {}
    for side, net in ((-1, left_gate), (1, right_gate)):
        gates = [side * (COLUMNS[1] + s * (REGION + GATE) / 2) for s in (-1, 1)]
        for x in gates:
            rect(cell, POLY, x - GATE / 2, y0 - 0.13, x + GATE / 2, y1 + 0.13)
        if gate_side > 0:
            by0, by1 = y1 + 0.13, y1 + 0.49
        else:
            by0, by1 = y0 - 0.49, y0 - 0.13
        inner, outer = side * (min(abs(x) for x in gates) - GATE / 2), side * (contact_x + 0.165)
        rect(cell, POLY, min(inner, outer), by0, max(inner, outer), by1)
        gate_contact(cell, side * contact_x, by0, by1)
        bars[net] = (side * contact_x, (by0 + by1) / 2)
    return bars


def draw_squelch(cell):
    """outn, tn, tp and outp on one native strip under three gates on tie"""
    diff_x, diff_y = 1.33, 0.21
    rect(cell, DIFF, -diff_x, -diff_y, diff_x, diff_y)
    rect(cell, NSDM, -diff_x - 0.125, -diff_y - 0.125, diff_x + 0.125, diff_y + 0.125)
    gates = (-0.79, 0.0, 0.79)
    for x in gates:
        rect(cell, POLY, x - 0.25, -0.71, x + 0.25, 0.71)
    for sign in (-1, 1):
        rect(cell, POLY, -1.04, sign * 0.34, 1.04, sign * 0.71)

    # native and thick-oxide markers
    markers = {HVI: (diff_x + 0.185, diff_y + 0.21), HVNTM: (diff_x + 0.185, diff_y + 0.185),
               LVTN: (1.04 + 0.18, diff_y + 0.18), LVID: (1.04 + 0.1, diff_y + 0.1)}
    for layer in NATIVE_MARKERS:
        dx, dy = markers[layer]
        rect(cell, layer, -dx, -dy, dx, dy)

    for x in (-1.185, -0.395, 0.395, 1.185):
        rect(cell, LICON, x - 0.085, -0.085, x + 0.085, 0.085)
        rect(cell, LI, x - 0.085, -diff_y, x + 0.085, diff_y)
        rect(cell, MCON, x - 0.085, -0.085, x + 0.085, 0.085)
        rect(cell, M1, x - 0.115, -0.145, x + 0.115, 0.145)

    # outer ends to the drain straps of the rows, outn up to row T, outp down to row B
    rect(cell, M1, -1.3, -0.145, -0.765, 0.145)
    rect(cell, M1, 0.765, -0.145, 1.3, 0.145)
    rect(cell, M1, -1.21, -0.145, -0.98, DRAIN_Y["outn"])
    rect(cell, M1, 0.98, DRAIN_Y["outp"], 1.21, 0.145)

    # tie contacts on both poly bars, so that tie sits midway between the summing nodes
    for sign in (-1, 1):
        y0, y1 = sorted((sign * 0.34, sign * 0.71))
        ym = sign * 0.525
        rect(cell, LICON, -0.085, ym - 0.085, 0.085, ym + 0.085)
        rect(cell, NPC, -0.185, y0, 0.185, y1)
        rect(cell, LI, -0.085, y0, 0.085, y1)
        rect(cell, MCON, -0.085, ym - 0.085, 0.085, ym + 0.085)
        rect(cell, M1, -0.145, y0 + 0.01, 0.145, y1 - 0.01)
        via(cell, 0, ym)
        rect(cell, M2, -0.13, ym - 0.165, 0.13, ym + 0.165)
    rect(cell, M2, -0.07, -0.525, 0.07, 0.525)
    rect(cell, M2, -RIGHT, TIE_Y - 0.07, RIGHT, TIE_Y + 0.07)


def stack(cell, x, y, top):
    """met2 up to the met3 or met4 of a ring"""
    rect(cell, M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if top == M4:
        rect(cell, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def half_turn(x0, y0, x1, y1):
    return -x1, -y1, -x0, -y0


def draw(labels=True):
    cell = gdstk.Cell("donvec_quad")
    upper = draw_row(cell, *ROW_T, "lon", "lop", -1, GATE_CONTACT)
    lower = draw_row(cell, *ROW_B, "lop", "lon", 1, GATE_CONTACT)
    draw_squelch(cell)

    # tails: a lead from the top edge, a strap through each row and a narrow one between them
    for side in (-1, 1):
        x = side * COLUMNS[3]
        rect(cell, M1, side * LEAD_X - 0.07, ROW_T[1] - 0.07, side * LEAD_X + 0.07, TOP)
        rect(cell, M1, x - 0.115, ROW_T[0], x + 0.115, ROW_T[1] - 0.07)
        rect(cell, M1, x - 0.07, ROW_B[1], x + 0.07, ROW_T[0])
        rect(cell, M1, x - 0.115, ROW_B[0] + 0.07, x + 0.115, ROW_B[1])

    # drains joined on met2 and taken out to the right. each line also runs out to the left edge, past
    # the other lo line's contact, so that it passes one lop and one lon contact
    for net, y in DRAIN_Y.items():
        for x in COLUMNS[::2]:
            rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            pad(cell, x, y)
        rect(cell, M2, -RIGHT, y - 0.14, RIGHT, y + 0.14)

    # lo rings
    half = RING_W / 2
    for net, (x, layer) in RING.items():
        y = BAR_Y
        rect(cell, layer, -x - half, -y - half, x + half, -y + half)
        rect(cell, layer, -x - half, y - half, x + half, y + half)
        rect(cell, layer, -x - half, -y, -x + half, y)
        rect(cell, layer, x - half, -y, x + half, y)

    # gate contacts out to their rings' corners on met2
    for bars in (upper, lower):
        for net, (x, y) in bars.items():
            corner = math.copysign(RING[net][0], x)
            pad(cell, x, y)
            rect(cell, M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            rect(cell, M2, min(x, corner), y - 0.14, max(x, corner), y + 0.14)
            stack(cell, corner, y, RING[net][1])

    # lo feeds from the left edge, each with its image as a stub to the right edge
    for net, (x, layer) in RING.items():
        feed = (LEFT, LO[net] - RING_W / 2, -x, LO[net] + RING_W / 2)
        for box in (feed, half_turn(*feed)):
            rect(cell, layer, *box)

    # substrate tap on the outer side
    x0, x1 = TAP_X
    rect(cell, TAP, x0, BOTTOM + 0.5, x1, TOP - 0.5)
    rect(cell, PSDM, x0 - 0.125, BOTTOM + 0.375, x1 + 0.125, TOP - 0.375)
    xm = (x0 + x1) / 2
    contacts(cell, xm, BOTTOM + 0.62, TOP - 0.62, 0.34, LICON)
    rect(cell, LI, xm - 0.085, BOTTOM + 0.5, xm + 0.085, TOP - 0.5)
    contacts(cell, xm, BOTTOM + 0.6, TOP - 0.6, 0.36, MCON)
    rect(cell, M1, xm - 0.145, BOTTOM + 0.5, xm + 0.145, TOP - 0.5)

    if labels:
        ports = {"tp": (LEAD_X, TOP - 0.1, M1_LABEL), "tn": (-LEAD_X, TOP - 0.1, M1_LABEL),
                 "lop": (LEFT + 0.1, LO["lop"], LABEL[M3]), "lon": (LEFT + 0.1, LO["lon"], LABEL[M4]),
                 "tie": (RIGHT - 0.1, TIE_Y, M2_LABEL), "outp": (RIGHT - 0.1, DRAIN_Y["outp"], M2_LABEL),
                 "outn": (RIGHT - 0.1, DRAIN_Y["outn"], M2_LABEL), "vss": (xm, 0.0, M1_LABEL)}
        for net, (x, y, layer) in ports.items():
            cell.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=layer[1]))
    return cell

