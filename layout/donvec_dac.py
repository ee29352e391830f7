"""donvec_dac, the i and q unit arrays, drawn with gdstk.

    python3 layout/donvec_dac.py build/layout/donvec_dac.gds [--png doc/donvec_dac_layout.png]
"""

import sys

import gdstk

DIFF, TAP, NSDM, PSDM, POLY, LICON, NPC = (65, 20), (65, 44), (93, 44), (94, 20), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA, M2, M1_LABEL = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (68, 5)

W, H = 4.4, 17.4
COLUMNS = 11

# top row first; i0..i3 steer0..11, q0..q3 steer12..23, -- dummy
PLACEMENT = """
    -- -- -- -- -- -- -- -- -- -- --
    -- i1 q0 q2 i0 q3 i2 q1 i0 q0 --
    -- q1 i2 q1 i0 -- q0 i1 q2 i1 --
    -- i0 q0 i1 q2 i3 q0 i2 i0 q1 --
    -- -- -- -- -- -- -- -- -- -- --
"""
# every group's centroid is the centre dummy's, but for i3 and q3, one unit each,
# which sit one row pitch (17.4 um) below and above it

# pin: column x, contact y
PINS = {"vbn": (1.33, 0.855), "vbc": (2.93, 7.075), "to_p": (1.73, 4.575), "to_n": (3.73, 7.075),
        "to_d": (2.13, 2.075), "tp": (2.53, 3.8), "tn": (4.13, 6.3), "vd": (3.33, 1.3)}

# met2 tracks of a row. each tail has its twin 0.54 um away and a quiet net 1.44 um away,
# and every pin that crosses a tail crosses its i or q twin too; the second vdd shields
# tails and bias from the steering lines above
TRACKS = [("vbn", 0.9), ("vbc", 1.3), ("vdd", 1.7), ("ip", 3.4), ("qp", 4.2), ("in", 5.9), ("qn", 6.7), ("vdd", 8.4)]
STEER_Y = 8.8

# met1 risers, from the array outwards; the q side mirrors the i side, "" is a free track
LEFT = ["vss", "vdd", "", "ip", "", "in", "", "vbc", "vbn", ""] + [f"steer{j}" for j in range(12)]
RIGHT = ["vss", "vdd", "", "qp", "", "qn", "", "vbc", "vbn", ""] + [f"steer{j}" for j in range(12, 24)]
WIDE = {"vss": 1.0, "vdd": 1.0}

PORTS = ["vbn", "vbc", "ip", "in", "qp", "qn", "vdd", "vss"] + [f"steer{j}" for j in range(24)]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, x, y):
    rect(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw_unit():
    u = gdstk.Cell("donvec_unit")
    # source and cascode share one diffusion, and the cascode drain runs on into the
    # three switch fingers: mid and common have no contact
    rect(u, DIFF, 0.3, 1.3, 2.29, 6.3)
    rect(u, DIFF, 2.29, 0.8, 3.34, 6.8)
    fingers = (0.8, 3.3, 5.8)  # dump, p, n
    for y in fingers:
        rect(u, DIFF, 3.34, y, 4.08, y + 1.0)
        rect(u, POLY, 3.64, y - 0.13, 3.79, y + 1.19)
        rect(u, POLY, 3.58, y + 1.11, 3.85, y + 1.44)
        rect(u, LICON, 3.63, y + 1.19, 3.8, y + 1.36)
        rect(u, NPC, 3.53, y + 1.09, 3.9, y + 1.46)
        rect(u, LICON, 3.845, y + 0.415, 4.015, y + 0.585)
    rect(u, NSDM, 0, 0.675, W, 6.925)
    rect(u, POLY, 0.59, 0.69, 2.09, 6.43)
    rect(u, POLY, 2.54, 0.67, 3.04, 7.24)
    for k in range(4):
        rect(u, LICON, 0.78 + 0.34 * k, 0.77, 0.95 + 0.34 * k, 0.94)
    rect(u, NPC, 0.68, 0.67, 2.07, 1.04)
    rect(u, LICON, 2.705, 6.99, 2.875, 7.16)
    rect(u, NPC, 2.605, 6.89, 2.975, 7.26)
    for k in range(14):
        rect(u, LICON, 0.36, 1.505 + 0.34 * k, 0.53, 1.675 + 0.34 * k)
    rect(u, LI, 0.36, 0.13, 0.53, 6.175)
    # tap and vss rail, joined along the row
    rect(u, TAP, 0, 0.13, W, 0.43)
    rect(u, PSDM, 0, 0.005, W, 0.555)
    rect(u, LI, 0, 0.13, W, 0.43)
    for k in range(12):
        rect(u, LICON, 0.245 + 0.34 * k, 0.195, 0.415 + 0.34 * k, 0.365)
    for k in range(11):
        rect(u, MCON, 0.315 + 0.38 * k, 0.195, 0.485 + 0.38 * k, 0.365)
    rect(u, M1, 0, 0.07, W, 0.55)
    for x0, y0, x1 in ((0.7, 0.77, 2.05), (2.625, 6.99, 3.015), (3.245, 1.215, 4.095), (2.045, 1.99, 3.88),
                       (2.445, 3.715, 4.095), (1.645, 4.49, 3.88), (3.765, 6.215, 4.215), (3.5, 6.99, 3.88)):
        rect(u, LI, x0, y0, x1, y0 + 0.17)
    for x, y in PINS.values():
        rect(u, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(u, M1, x - 0.13, y - 0.145, x + 0.13, y + 0.2)
    return u


def risers():
    """x of every met1 riser centre by net, the i side first."""
    riser_x, edge = {}, 0.0
    for a, b in zip(LEFT, RIGHT):
        half = WIDE.get(a, 0.26) / 2
        edge += half + (0.14 if edge else 0)
        riser_x.setdefault(a, []).append(-edge)
        riser_x.setdefault(b, []).append(COLUMNS * W + edge)
        edge += half
    return riser_x


def units():
    rows = [line.split() for line in PLACEMENT.strip().splitlines()]
    return [(c, r, name) for r, row in enumerate(reversed(rows)) for c, name in enumerate(row)]


def nets_of(name):
    if name == "--":
        return {pin: "vss" for pin in PINS} | {"vd": "vdd"}
    side, first = name[0], 3 * int(name[1]) + (12 if name[0] == "q" else 0)
    return {"vbn": "vbn", "vbc": "vbc", "to_p": f"steer{first}", "to_n": f"steer{first + 1}",
            "to_d": f"steer{first + 2}", "tp": side + "p", "tn": side + "n", "vd": "vdd"}


def draw():
    unit, top = draw_unit(), gdstk.Cell("donvec_dac")
    placement = units()
    rows = 5
    span = COLUMNS * W

    tracks = []  # (row, net, y)
    for r in range(rows):
        names = {name for c, rr, name in placement if rr == r}
        steer = sorted({n for name in names for n in nets_of(name).values() if n.startswith("steer")}, key=lambda n: int(n[5:]))
        row = TRACKS if names != {"--"} else TRACKS[2:3]
        tracks += [(r, net, r * H + y) for net, y in row + [(n, STEER_Y + 0.4 * k) for k, n in enumerate(steer)]]
    track_y = {(r, net): y for r, net, y in reversed(tracks)}

    for c, r, name in placement:
        x0, y0 = c * W, r * H
        top.add(gdstk.Reference(unit, (x0, y0)))
        for pin, net in nets_of(name).items():
            x, y = x0 + PINS[pin][0], y0 + PINS[pin][1]
            if net == "vss":
                rect(top, M1, x - 0.13, y0 + 0.5, x + 0.13, y)
                continue
            ty = track_y[r, net]
            rect(top, M1, x - 0.13, min(y, ty - 0.16), x + 0.13, max(y, ty + 0.16))
            via(top, x, ty)

    riser_x = risers()

    for r, net, ty in tracks:
        xs = riser_x[net]
        if net in ("ip", "in"):
            lo, hi = xs[0], span - W
        elif net in ("qp", "qn"):
            lo, hi = W, xs[0]
        else:
            pins = [c * W + PINS[pin][0] for c, rr, name in placement if rr == r for pin, n in nets_of(name).items() if n == net]
            lo, hi = min(xs + pins), max(xs + pins)
        dxs = (-0.2, 0.2) if net == "vdd" else (0,)
        rect(top, M2, lo + dxs[0] - 0.16, ty - 0.13, hi + dxs[-1] + 0.16, ty + 0.13)
        for x in xs:
            for dx in dxs:
                via(top, x + dx, ty)

    for net, xs in riser_x.items():
        ys = [ty for r, n, ty in tracks if n == net] if net != "vss" else [0.23, (rows - 1) * H + 0.39]
        half = WIDE.get(net, 0.26) / 2
        for x in xs if net else ():
            rect(top, M1, x - half, min(ys) - 0.16, x + half, max(ys) + 0.16)
    for r in range(rows):
        rect(top, M1, -1.0, r * H + 0.07, span + 1.0, r * H + 0.55)
        # the row's tap ends at the array's edges: psdm encloses it there by 0.125 um
        rect(top, PSDM, -0.125, r * H + 0.005, 0, r * H + 0.555)
        rect(top, PSDM, span, r * H + 0.005, span + 0.125, r * H + 0.555)

    for net in PORTS:
        y = 2 * H + 0.3 if net == "vss" else min(ty for r, n, ty in tracks if n == net)
        top.add(gdstk.Label(net, (riser_x[net][0], y), layer=M1_LABEL[0], texttype=M1_LABEL[1]))
    return top


def figure(cell, layers, size, dpi):
    """A figure of the cell's polygons on each of layers, given as (layer, colour, alpha)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    fig, ax = plt.subplots(figsize=size, dpi=dpi)
    polygons = cell.get_polygons()
    for layer, colour, alpha in layers:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    return fig, ax


def save(fig, ax, title, path):
    ax.autoscale_view()
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def picture(top, path):
    fig, ax = figure(top, ((TAP, "tab:brown", 0.6), (DIFF, "tab:green", 0.6), (POLY, "tab:red", 0.6),
                           (LI, "tab:purple", 0.3), (M1, "tab:blue", 0.4), (M2, "tab:orange", 0.4)), (6.4, 7.0), 100)
    for c, r, name in units():
        ax.text((c + 0.5) * W, r * H + 3.8, name.replace("--", "d"), ha="center", va="center", fontsize=7,
                bbox={"facecolor": "white", "edgecolor": "none", "pad": 0.5})
    save(fig, ax, "donvec_dac: each unit's group (d: dummy); met1 blue, met2 orange", path)


def write(cell, picture):
    """The cell's GDS to the first argument, and its picture after --png."""
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(sys.argv[1])
    if "--png" in sys.argv:
        picture(cell, sys.argv[sys.argv.index("--png") + 1])


def main():
    write(draw(), picture)


if __name__ == "__main__":
    main()
