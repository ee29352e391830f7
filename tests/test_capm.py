"""MIM capacitors in the drawn cells against the kit's rule capm.10.

capm must not straddle nwell, diff, tap, poly, li1 or met1: every merged shape
of those layers lies wholly under a capm or wholly outside it. The kit's
KLayout deck that the sign-off command runs (sky130A_mr.drc) and Magic's full
rules, as the command runs them, have no such rule.
"""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import donvec_core  # noqa: E402
import donvec_dac  # noqa: E402
from donvec_dac import DIFF, LI, M1, POLY, TAP  # noqa: E402
from donvec_output import CAPM, NWELL  # noqa: E402
from drawn import SLIVER_UM2, box, by_layer  # noqa: E402

RULE_LAYERS = {"nwell": NWELL, "diff": DIFF, "tap": TAP, "poly": POLY, "li1": LI, "met1": M1}


def straddles(cell):
    """(capm bounding box, layer name, shape's bounding box) for every merged shape
    of the rule's layers that lies partly under a capm and partly outside it."""
    layers = by_layer(cell)
    shapes = {name: gdstk.boolean(layers.get(layer, []), [], "or") for name, layer in RULE_LAYERS.items()}
    found = []
    for cap in gdstk.boolean(layers.get(CAPM, []), [], "or"):
        for name, merged in shapes.items():
            for shape in merged:
                under = sum(p.area() for p in gdstk.boolean(shape, cap, "and"))
                outside = sum(p.area() for p in gdstk.boolean(shape, cap, "not"))
                if under > SLIVER_UM2 and outside > SLIVER_UM2:
                    found.append((box(cap), name, box(shape)))
    return found


@pytest.mark.parametrize("module", [donvec_dac, donvec_core], ids=["donvec_dac", "donvec_core"])
def test_capm_straddles_nothing(module):
    assert straddles(module.draw()) == []


def test_straddling_met1_is_found():
    """A met1 strap that runs into a capm from outside is a straddle; one wholly under it is not."""
    cell = gdstk.Cell("straddle")
    donvec_dac.rect(cell, CAPM, 0, 0, 10, 10)
    donvec_dac.rect(cell, M1, -2, 4, 5, 4.6)
    donvec_dac.rect(cell, M1, 2, 7, 8, 7.6)
    assert straddles(cell) == [((0, 0, 10, 10), "met1", (-2, 4, 5, 4.6))]
