#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rule_widespace.py   metal spacing beside wide lines
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from gds_input import load

# name, GDS layer, a line is wide above (um), parallel run above (um), space (um)
CLASSES = [
    ("Metal1",    (8, 0),     0.30,   1.0,  0.22),
    ("Metal1",    (8, 0),    10.00,  10.0,  0.60),
    ("Metal2",    (10, 0),    0.39,   1.0,  0.24),
    ("Metal2",    (10, 0),   10.00,  10.0,  0.60),
    ("Metal3",    (30, 0),    0.39,   1.0,  0.24),
    ("Metal3",    (30, 0),   10.00,  10.0,  0.60),
    ("Metal4",    (50, 0),    0.39,   1.0,  0.24),
    ("Metal4",    (50, 0),   10.00,  10.0,  0.60),
    ("Metal5",    (67, 0),    0.39,   1.0,  0.24),
    ("Metal5",    (67, 0),   10.00,  10.0,  0.60),
    ("TopMetal2", (134, 0),   5.00,  50.0,  5.00),
]


def violations(metal, half_width, run, space):
    wide = metal.sized(-half_width).sized(half_width)
    wide_edges = wide.edges()

    # The run is the part of the gap that lies along the wide part of the
    # line, not the whole gap, because a line can narrow along one side.
    # KLayout drops a gap only when another line hides all of it, so a line
    # partly hidden behind another counts with its whole run.
    found = []
    for pair in metal.space_check(space, metrics=db.Metrics.Projection).interacting(wide).each():
        beside = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if beside > run:
            found.append(pair)
    return found


def main(arguments):
    layout, cell = load("rule_widespace", arguments)
    dbu = layout.dbu

    def units(length):
        return round(length / dbu)

    # Gaps of every class
    report = []
    for name, layer, width, run, space in CLASSES:
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        for pair in violations(metal, units(width / 2), units(run), units(space)):
            place = pair.bbox().center()
            report.append((name, place.x * dbu, place.y * dbu, pair.distance() * dbu, space))

    for name, x, y, measured, space in sorted(report):
        print(f"{name:<10} x {x:10.3f}  y {y:10.3f}  space {measured:.3f}  required {space:.3f}")
    shortfall = max((space - measured for *_, measured, space in report), default=0.0)
    print(f"widespace_violations = {len(report)}")
    print(f"widespace_worst_shortfall_um = {shortfall:.3f}")
    return 1 if report else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
