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

# under the bias risers both tails step out, ip away from the dump riser and in further out,
# so that the long runs down to the quad couple less to vdump and to each other
TAIL_STEP = {"ip": (17.4, -3.41), "in": (17.85, -4.81)}

QUAD_X = (TAIL_STEP["ip"][1] + TAIL_STEP["in"][1]) / 2
QUAD_TOP = -0.6
QUAD_Y = QUAD_TOP - donvec_quad.TOP
LEAD = {"ip": QUAD_X + donvec_quad.LEAD_X, "in": QUAD_X - donvec_quad.LEAD_X}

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
        step_y, step_x = TAIL_STEP[net]
        path = [(TAIL_X[net], step_y), (step_x, step_y), (step_x, QUAD_TOP + 0.3),
                (LEAD[net], QUAD_TOP + 0.3), (LEAD[net], QUAD_TOP - 0.1)]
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

    # tie, outp and outn run between the quads' inner edges and meet on the axis
    inner = QUAD_X + donvec_quad.RIGHT - 0.1
    for net, y in [("tie", donvec_quad.TIE_Y)] + list(donvec_quad.DRAIN_Y.items()):
        rect(core, M2, inner, QUAD_Y + y - 0.14, mirror(inner), QUAD_Y + y + 0.14)
        ports.append((net, (AXIS, QUAD_Y + y)))

    # the quads' taps join the arrays' vss risers
    top = QUAD_Y + donvec_quad.TOP - 0.5
    tap = QUAD_X + donvec_quad.TAP_X[0]
    for x0, x1 in ((tap, -1.0), (mirror(-1.0), mirror(tap))):
        rect(core, M1, x0, top - 0.3, x1, top)
    for x0, x1 in ((-1.0, 0.0), (mirror(0.0), mirror(-1.0))):
        rect(core, M1, x0, top - 0.3, x1, 0.3)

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
