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

# quad i sits under the left tail risers, its tp lead under ip; quad q mirrors it
QUAD_X = (TAIL_X["ip"] + TAIL_X["in"]) / 2
QUAD_TOP = -0.6
QUAD_Y = QUAD_TOP - donvec_quad.TOP

EDGE = 10.14
VSS_TAP = (-0.91, -0.61)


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

    # tails carried straight down from the risers to the quads' leads
    for net, x in TAIL_X.items():
        rect(core, M1, x - 0.07, QUAD_TOP - 0.1, x + 0.07, TAIL_TRACK[net])

    # lo lines out to the core's edges
    for net, side in (("lop", "p"), ("lon", "n")):
        y = QUAD_Y + donvec_quad.LO_UPPER[net]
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
    top = QUAD_Y + donvec_quad.TOP - 0.6
    for x0, x1 in (VSS_TAP, (mirror(VSS_TAP[1]), mirror(VSS_TAP[0]))):
        rect(core, M1, x0, top, x1, 0.3)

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
