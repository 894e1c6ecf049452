#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rule_lub.py   LU.b substrate-tie distance of N+ areas
# ---------------------------------------------------------------------------
import math
import sys

import klayout.db as db

from gds_input import load

LIMIT_UM = 20.0
CIRCLE_POINTS = 512

# IHP SG13G2 GDS layers
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)


def grown(ties, radius):
    # The polygon is drawn around the circle with its edges tangent on the
    # axes and diagonals, so distances along them come out exact and others
    # at most 0.4 nm short at 20 um.
    reach = radius / math.cos(math.pi / CIRCLE_POINTS)
    angles = [(k + 0.5) * 2 * math.pi / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    circle = db.Polygon([db.Point(round(reach * math.cos(a)), round(reach * math.sin(a))) for a in angles])
    return ties.minkowski_sum(circle)


def main(arguments):
    layout, cell = load("rule_lub", arguments)
    dbu = layout.dbu

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    # Derived layers as in the kit deck
    activ = region(ACTIV)
    no_pwell = region(NWELL) + region(PWELL_BLOCK)
    nplus = (activ - region(PSD) - region(NSD_BLOCK)) - no_pwell
    ties = (activ & region(PSD)) - no_pwell

    area = nplus.area() * dbu**2
    print(f"lub_nplus_area_um2 = {area:.3f}")
    print(f"lub_ties = {ties.merged().count()}")
    if nplus.is_empty():
        print(f"no N+ Activ outside NWell in {cell.name}, LU.b is met")
        print("lub_max_distance_um = 0.000")
        return 0
    if ties.is_empty():
        print("lub_max_distance_um = inf")
        print(f"rule_lub: {cell.name} has N+ Activ and no substrate tie", file=sys.stderr)
        return 1

    # Bisection on the tie radius
    span = (nplus + ties).bbox()
    near, far = 0, math.ceil(math.hypot(span.width(), span.height())) + 1
    farthest = nplus
    while far - near > 1:
        middle = (near + far) // 2
        uncovered = nplus - grown(ties, middle)
        if uncovered.is_empty():
            far = middle
        else:
            near, farthest = middle, uncovered

    distance = far * dbu
    place = next(farthest.each()).bbox().center()
    print(f"lub_max_distance_um = {distance:.3f}")
    print(f"lub_farthest_x_um = {place.x * dbu:.3f}")
    print(f"lub_farthest_y_um = {place.y * dbu:.3f}")
    if distance > LIMIT_UM:
        print(f"rule_lub: N+ Activ {distance:.3f} um from a substrate tie, limit {LIMIT_UM} um",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
