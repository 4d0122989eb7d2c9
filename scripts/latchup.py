"""Latch-up rule LU.b"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rotac.layout_rules import LayoutError, db, report, run  # noqa: E402

REACH = 20.0
SIDES = 256


def pwell(design):
    """Substrate outside NWell, PWell block and the digiSub boundary, as the kit derives it."""
    digisub = design.region("digiSub")
    gap = digisub - digisub.sized(-design.units(0.001))
    return design.extent() - design.region("PWell.block") - design.region("NWell") - gap


def disc(design):
    """A polygon of many sides with its corners on a circle of the rule's distance."""
    radius = design.units(REACH)
    corners = [db.Point(round(radius * math.cos(2 * math.pi * side / SIDES)),
                        round(radius * math.sin(2 * math.pi * side / SIDES))) for side in range(SIDES)]
    return db.Polygon(corners)


def reach(ties, design):
    """Everything within the rule's distance of a tie."""
    # Grow by a near-circle rather than by the kit's octagon steps, which reach up to 21.6 um on a slant.
    return ties.minkowski_sum(disc(design)).merged()


def check(design):
    activ = design.region("Activ")
    if activ.is_empty():
        raise LayoutError("no Activ in the layout, so latch-up can't be judged")

    # derive N+ active and ptap
    psd = design.region("pSD")
    substrate = pwell(design)
    nplus = (activ - (psd + design.region("nSD.block"))) & substrate
    ties = activ & psd & substrate
    print(f"N+ active outside NWell: {nplus.count()} area(s), {nplus.area() * design.dbu ** 2:.2f} um2; "
          f"substrate ties: {ties.count()}", flush=True)

    # keep what lies beyond the reach of every tie
    print(f"growing the ties by {REACH:g} um", flush=True)
    beyond = (nplus - reach(ties, design)).merged()
    for polygon in beyond.each():
        box = polygon.bbox()
        report(design, "LU.b", box, f"{box.width() * design.dbu:.3f} x {box.height() * design.dbu:.3f} um "
               f"of N+ active more than {REACH:g} um from a substrate tie")
    return beyond.count()


if __name__ == "__main__":
    run("latchup", check)
