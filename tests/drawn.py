"""Shapes of a drawn cell, for the tests of its layout rules."""

SLIVER_UM2 = 1e-4  # below a 0.01 um square: rounding of offsets and booleans, not a shape


def by_layer(cell):
    """The cell's flattened polygons, grouped by (layer, datatype)."""
    layers = {}
    for p in cell.get_polygons():
        layers.setdefault((p.layer, p.datatype), []).append(p)
    return layers


def box(polygon):
    """The polygon's bounding box as (x0, y0, x1, y1), rounded to 1 nm."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
