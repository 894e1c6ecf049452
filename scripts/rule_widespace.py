#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rule_widespace.py   metal spacing beside wide lines
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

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


def fail(message):
    print(f"rule_widespace: {message}", file=sys.stderr)
    sys.exit(2)


def load(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: rule_widespace.py LAYOUT.gds [CELL]")
    path = Path(arguments[0])
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if head != b"\x00\x06\x00\x02":
        fail(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path} is garbled: {error}")

    if len(arguments) == 2:
        cell = layout.cell(arguments[1])
        if cell is None:
            fail(f"no cell {arguments[1]} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        cell = layout.cell(tops[0])
    return layout, cell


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
    layout, cell = load(arguments)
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
