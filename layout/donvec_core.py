"""donvec_core, the arrays and both quads as one cell, drawn with gdstk.

    python3 layout/donvec_core.py build/layout/donvec_core.gds
"""

import math
import sys

import gdstk

import donvec_dac
import donvec_quad
from donvec_dac import M1, M2, M1_LABEL, rect
from donvec_quad import M2_LABEL

AXIS = 24.2

# the tail risers of the arrays, i on the left and q on the right
TAIL_X = {"ip": -2.81, "in": -3.61, "qp": 2 * AXIS + 2.81, "qn": 2 * AXIS + 3.61}

# each riser starts at its own met2 track in the arrays' lowest row of units
TAIL_TRACK = {net: donvec_dac.H + y for net, y in donvec_dac.TRACKS}

# quad i stands beside the dummy row, under the bias risers and one spacing left of the dump riser.
# below the arrays each tail would need 21 to 24 um more riser, 1.5 fF, which is over the budget.
DUMP_RISER_EDGE = -2.14
QUAD_X = DUMP_RISER_EDGE - 0.14 - (donvec_quad.GATE_CONTACT["T"] + 0.145)
QUAD_TOP = 17.25
QUAD_Y = QUAD_TOP - donvec_quad.TOP
LEAD = {"ip": QUAD_X + donvec_quad.LEAD_X, "in": QUAD_X - donvec_quad.LEAD_X}

# each tail steps left onto its lead under the lowest bias riser (vbn, from 18.14 um), in above ip
STEP_Y = {"ip": 17.4, "in": 17.85}

EDGE = 10.14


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
        inner = QUAD_X + donvec_quad.LEFT + 0.1
        rect(core, M2, -EDGE, y - 0.14, inner, y + 0.14)
        rect(core, M2, mirror(inner), y - 0.14, mirror(-EDGE), y + 0.14)
        ports += [(f"lo_i{side}", (-EDGE + 0.1, y)), (f"lo_q{side}", (mirror(-EDGE + 0.1), y))]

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

    names = {"vdd": "vdump"}
    for net, (x, y) in ports:
        layer = M2_LABEL if net.startswith(("lo_", "tie", "out")) else M1_LABEL
        core.add(gdstk.Label(names.get(net, net), (x, y), layer=layer[0], texttype=layer[1]))
    return core


def main():
    core = draw()
    lib = gdstk.Library()
    lib.add(core, *core.dependencies(True))
    lib.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
