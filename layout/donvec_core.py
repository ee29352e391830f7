"""donvec_core, the arrays, both quads and the output stage as one cell, drawn with gdstk.

    python3 layout/donvec_core.py build/layout/donvec_core.gds [--png doc/donvec_core_layout.png]
"""

import math

import gdstk

import donvec_dac
import donvec_output
import donvec_quad
from donvec_dac import DIFF, TAP, POLY, M1, M2, M1_LABEL, rect
from donvec_output import POLY_RES, VIA2, M3, M4, CAPM
from donvec_quad import M2_LABEL

AXIS = donvec_dac.COLUMNS * donvec_dac.W / 2
RISERS = donvec_dac.risers()

# the i tail risers of the arrays; the q side is their mirror
TAIL_X = {net: RISERS[net][0] for net in ("ip", "in")}

# each riser starts at its own met2 track in the arrays' lowest row of units
TAIL_TRACK = {net: donvec_dac.H + y for net, y in donvec_dac.TRACKS}

# quad i stands beside the dummy row, under the bias risers and one spacing left of the dump riser.
# below the arrays each tail would need 21 to 24 um more riser, 1.5 fF, which is over the budget.
DUMP_RISER_EDGE = RISERS["vdd"][0] - donvec_dac.WIDE["vdd"] / 2
QUAD_X = DUMP_RISER_EDGE - 0.14 - (donvec_quad.GATE_CONTACT + 0.145)
QUAD_TOP = 17.25
QUAD_Y = QUAD_TOP - donvec_quad.TOP
LEAD = {"ip": QUAD_X + donvec_quad.LEAD_X, "in": QUAD_X - donvec_quad.LEAD_X}

# each tail steps left onto its lead under the lowest bias riser (vbn, from 18.14 um), in above ip
STEP_Y = {"ip": 17.4, "in": 17.85}

# the core's left edge, the outer side of the outermost steering riser
EDGE = 0.13 - min(x for xs in RISERS.values() for x in xs)

# top edge of the output stage, whose select implant keeps 0.38 um from the arrays' bottom tap implant
OUTPUT_TOP = -0.4

# outn's riser must cross outp's line on its way down, so outp's riser runs on past outn's line
# and both summing nodes see the same crossing
RISER_W = 0.4
RISER_TOP = donvec_quad.DRAIN_Y["outn"] + 0.2


def mirror(x):
    return 2 * AXIS - x


def draw():
    dac = donvec_dac.draw()
    ports = [(label.text, label.origin) for label in dac.labels]
    dac.remove(*dac.labels)
    quad = donvec_quad.draw(labels=False)

    core = gdstk.Cell("donvec_core")
    core.add(gdstk.Reference(dac, (0, 0)))
    core.add(gdstk.Reference(quad, (QUAD_X, QUAD_Y)))
    core.add(gdstk.Reference(quad, (mirror(QUAD_X), QUAD_Y), rotation=math.pi, x_reflection=True))

    # tails carried down from the risers to the quads' leads
    for net, twin in (("ip", "qp"), ("in", "qn")):
        path = [(TAIL_X[net], STEP_Y[net]), (LEAD[net], STEP_Y[net]), (LEAD[net], QUAD_TOP - 0.1)]
        for top, points in ((TAIL_TRACK[net], path), (TAIL_TRACK[twin], [(mirror(x), y) for x, y in path])):
            points = [(points[0][0], top)] + points
            core.add(gdstk.FlexPath(points, 0.14, layer=M1[0], datatype=M1[1], ends=(0.07, 0.07)))

    # lo lines out to the core's edges
    for net, side in (("lop", "p"), ("lon", "n")):
        y = QUAD_Y + donvec_quad.LO[net]
        layer = donvec_quad.RING[net][1]
        inner = QUAD_X + donvec_quad.LEFT + 0.1
        rect(core, layer, -EDGE, y - 0.17, inner, y + 0.17)
        rect(core, layer, mirror(inner), y - 0.17, mirror(-EDGE), y + 0.17)
        label = donvec_quad.LABEL[layer]
        ports += [(f"lo_i{side}", (-EDGE + 0.1, y), label), (f"lo_q{side}", (mirror(-EDGE + 0.1), y), label)]

    # tie, outp and outn cross over the dummy row between the quads' inner edges and meet on the axis
    inner = QUAD_X + donvec_quad.RIGHT - 0.1
    for net, y in [("tie", donvec_quad.TIE_Y)] + list(donvec_quad.DRAIN_Y.items()):
        rect(core, M2, inner, QUAD_Y + y - 0.14, mirror(inner), QUAD_Y + y + 0.14)
        ports.append((net, (AXIS, QUAD_Y + y)))

    # the arrays' bottom vss rail runs on under the quads to their taps
    tap = QUAD_X + sum(donvec_quad.TAP_X) / 2
    bottom = QUAD_Y + donvec_quad.BOTTOM + 0.6
    for x in (tap, mirror(tap)):
        rect(core, M1, x - 0.145, 0.07, x + 0.145, bottom)
    rect(core, M1, tap - 0.145, 0.07, -0.9, 0.55)
    rect(core, M1, mirror(-0.9), 0.07, mirror(tap) + 0.145, 0.55)

    # output stage centred on the axis below the arrays
    output = donvec_output.draw()
    (_, _), (half, height) = output.bounding_box()
    output_y = OUTPUT_TOP - height
    pins = {label.text: (label.origin, (label.layer, label.texttype)) for label in output.labels}
    output.remove(*output.labels)
    core.add(gdstk.Reference(output, (AXIS, output_y)))

    # outp and outn down to the output stage on met3, mirrored
    pin_y = output_y + pins["outp"][0][1]
    for net in ("outp", "outn"):
        x = AXIS + pins[net][0][0]
        line_y = QUAD_Y + donvec_quad.DRAIN_Y[net]
        rect(core, M3, x - RISER_W / 2, pin_y - 1.0, x + RISER_W / 2, QUAD_Y + RISER_TOP)
        for y in (line_y, pin_y - 0.2, pin_y - 0.6):
            rect(core, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # the output stage's vss rails up to the arrays' bottom vss rail, which runs on out to them
    # when the output stage is the wider
    for x in (AXIS - half, AXIS + half - 0.8):
        rect(core, M1, x, OUTPUT_TOP - 0.2, x + 0.8, 0.3)
    rect(core, M1, min(AXIS - half, -1.0), 0.07, -1.0, 0.55)
    rect(core, M1, mirror(-1.0), 0.07, max(AXIS + half, mirror(-1.0)), 0.55)

    names = {"vdd": "vdump"}
    for net, (x, y), *label in ports:
        layer = label[0] if label else M2_LABEL if net.startswith(("tie", "out")) else M1_LABEL
        core.add(gdstk.Label(names.get(net, net), (x, y), layer=layer[0], texttype=layer[1]))
    for net in ("vbf", "op", "on", "vdd"):
        (x, y), layer = pins[net]
        core.add(gdstk.Label(net, (AXIS + x, output_y + y), layer=layer[0], texttype=layer[1]))
    return core


def picture(core, path):
    fig, ax = donvec_dac.figure(core, ((TAP, "tab:brown", 0.6), (DIFF, "tab:green", 0.6), (POLY, "tab:red", 0.5),
                                       (POLY_RES, "tab:pink", 0.8), (M1, "tab:blue", 0.35), (M2, "tab:orange", 0.4),
                                       (M3, "tab:cyan", 0.6), (M4, "tab:purple", 0.5), (CAPM, "tab:gray", 0.5)),
                                (5.6, 8.0), 110)

    (_, bottom), _ = core.bounding_box()
    names = [("donvec_dac\nI and Q arrays", AXIS, 44, 0), ("quad I", QUAD_X, 9, 90), ("quad Q", mirror(QUAD_X), 9, 90),
             ("loads", AXIS, bottom + 24, 0), ("shaping\ncapacitors", AXIS - 16, bottom + 22, 0),
             ("shaping\ncapacitors", AXIS + 16, bottom + 22, 0), ("followers", AXIS, bottom + 12, 0),
             ("sinks", AXIS, bottom + 3.4, 0)]
    for text, x, y, angle in names:
        ax.text(x, y, text, ha="center", va="center", fontsize=7, rotation=angle,
                bbox={"facecolor": "white", "edgecolor": "none", "pad": 0.6, "alpha": 0.85})
    donvec_dac.save(fig, ax, "donvec_core: met1 blue, met2 orange, met3 cyan, met4 purple, MIM grey", path)


def main():
    donvec_dac.write(draw(), picture)


if __name__ == "__main__":
    main()
