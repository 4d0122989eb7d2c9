"""Wide-metal spacing rules"""

import math
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rotac.layout_rules import LayoutError, db, report, run  # noqa: E402

Rule = namedtuple("Rule", "name layer space width run")

RULES = [Rule("M1.e", "Metal1", 0.22, 0.3, 1.0), Rule("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    RULES += [Rule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
              Rule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


def wide_part(metal, width, design):
    """The parts of a metal wider than width, found by shrinking and growing by half of it."""
    half = design.units(width / 2)
    return metal.sized(-half).sized(half)


def line(edge):
    """The line an edge lies on, the same for either direction, and the edge's span along it."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    ends = sorted(point.x * dx + point.y * dy for point in (edge.p1, edge.p2))
    return (dx, dy, dx * edge.p1.y - dy * edge.p1.x), ends


def boundary_index(wide):
    """The edges of the wide parts, kept by the line they lie on."""
    index = defaultdict(list)
    for edge in wide.edges().each():
        key, span = line(edge)
        index[key].append(span)
    return index


def overlap(low, high, key, edge):
    """The length of the projection onto an edge of the part of a line between two positions."""
    dx, dy, offset = key
    square = dx * dx + dy * dy
    ux, uy = edge.dx() / edge.length(), edge.dy() / edge.length()
    ends = []
    for position in (low, high):
        x = (position * dx - offset * dy) / square
        y = (position * dy + offset * dx) / square
        ends.append((x - edge.p1.x) * ux + (y - edge.p1.y) * uy)
    return max(0.0, min(max(ends), edge.length()) - max(min(ends), 0.0))


def run_beside_wide(edge, other, index):
    """How far the part of an edge that bounds a wide part runs along the opposite edge."""
    if edge.is_degenerate() or other.is_degenerate():
        return 0.0
    key, (low, high) = line(edge)
    runs = [overlap(max(low, start), min(high, end), key, other)
            for start, end in index.get(key, []) if min(high, end) > max(low, start)]
    return max(runs, default=0.0)


def markers(metal, wide, rule, design):
    """Gaps below the rule's space that face a wide part over more than the rule's run, one region each."""
    # Check the metal against itself and keep the gaps with a wide side. The kit's deck checks the metal
    # against its wide parts with shielding on, and there the metal's own edges shield every gap between
    # two wide lines, so the deck misses them.
    limit = design.units(rule.run)
    index = boundary_index(wide)
    pairs = metal.space_check(design.units(rule.space), metrics=db.Metrics.Euclidian).interacting(wide)
    kept = db.EdgePairs()
    for pair in pairs.each():
        run = max(run_beside_wide(pair.first, pair.second, index), run_beside_wide(pair.second, pair.first, index))
        if run > limit:
            kept.insert(pair)
    return kept.polygons().merged()


def check(design):
    metals = {name: design.region(name) for name in sorted({rule.layer for rule in RULES})}
    drawn = [name for name, metal in metals.items() if not metal.is_empty()]
    if not drawn:
        raise LayoutError(f"none of {', '.join(metals)} in the layout, so wide-metal spacing can't be judged")
    print(f"metal layers drawn: {', '.join(drawn)}", flush=True)

    # keep inductors out of the wide TopMetal2
    inductor = design.region("IND")

    count = 0
    for rule in RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            continue
        wide = wide_part(metal - inductor if rule.layer == "TopMetal2" else metal, rule.width, design)
        found = markers(metal, wide, rule, design)
        print(f"{rule.name}: {rule.space:g} um beside {rule.layer} wider than {rule.width:g} um over more than "
              f"{rule.run:g} um, {wide.count()} wide part(s), {found.count()} violation(s)", flush=True)
        for polygon in found.each():
            report(design, rule.name, polygon.bbox(), f"{rule.layer} closer than {rule.space:g} um to a line "
                   f"wider than {rule.width:g} um")
        count += found.count()
    return count


if __name__ == "__main__":
    run("wide_metal", check)
