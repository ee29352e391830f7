"""Implant enclosure in the drawn cells.

psdm and nsdm reach 0.125 um past every edge of the diffusion and tap that they
cover, as the kit's rules psd.5a and nsd.5a ask, but where the other implant's
diffusion or tap continues across the edge (a butting junction). The kit's
KLayout deck that the sign-off command runs (sky130A_mr.drc) has no implant
enclosure rule, and Magic's full rules, as the command runs them, pass a tap
that ends flush with its psdm. The test exempts the part of the other implant
within 0.125 um of the other implant's diffusion, so an implant edge between
two diffusions closer than that is left to the spacing rules.
"""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import donvec_core  # noqa: E402
import donvec_dac  # noqa: E402
from donvec_dac import DIFF, NSDM, PSDM, TAP  # noqa: E402
from drawn import SLIVER_UM2, box, by_layer  # noqa: E402

ENCLOSURE = 0.125


def misses(cell):
    """(layer name, implant, bounding box) of every place where an implant encloses
    its diffusion or tap by less than ENCLOSURE."""
    layers = by_layer(cell)
    diff, tap = layers.get(DIFF, []), layers.get(TAP, [])
    found = []
    for implant, other in ((PSDM, NSDM), (NSDM, PSDM)):
        own, opposite = layers.get(implant, []), layers.get(other, [])
        butting = gdstk.boolean(diff + tap, opposite, "and")
        exempt = gdstk.boolean(gdstk.offset(butting, ENCLOSURE, join="round", tolerance=1e-3), opposite, "and")
        for name, layer in (("diff", diff), ("tap", tap)):
            covered = gdstk.boolean(layer, own, "and")
            if not covered:
                continue
            reach = gdstk.offset(covered, ENCLOSURE, join="round", tolerance=1e-3)
            for p in gdstk.boolean(reach, own + exempt, "not"):
                if p.area() > SLIVER_UM2:
                    found.append((name, implant, box(p)))
    return found


@pytest.mark.parametrize("module", [donvec_dac, donvec_core], ids=["donvec_dac", "donvec_core"])
def test_implant_encloses_diffusion_and_tap(module):
    assert misses(module.draw()) == []


def test_flush_tap_end_is_found():
    """A tap that ends where its psdm ends, with nothing butting it, is a miss."""
    cell = gdstk.Cell("flush_tap")
    donvec_dac.rect(cell, TAP, 0, 0.13, 4.4, 0.43)
    donvec_dac.rect(cell, PSDM, 0, 0.005, 4.525, 0.555)
    assert [(name, box) for name, _, box in misses(cell)] == [("tap", (-0.125, 0.005, 0.0, 0.555))]


def test_butting_junction_is_exempt():
    """An n+ diffusion that butts a p+ tap, each implant ending on the shared edge."""
    cell = gdstk.Cell("butting")
    donvec_dac.rect(cell, DIFF, 0, 0, 1.0, 0.5)
    donvec_dac.rect(cell, NSDM, -0.125, -0.125, 1.0, 0.625)
    donvec_dac.rect(cell, TAP, 1.0, 0, 1.5, 0.5)
    donvec_dac.rect(cell, PSDM, 1.0, -0.125, 1.625, 0.625)
    assert misses(cell) == []
