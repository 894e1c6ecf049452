# ---------------------------------------------------------------------------
# gds_input.py   reads one cell of a GDS file for the rule scripts
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db


def fail(program, message):
    print(f"{program}: {message}", file=sys.stderr)
    sys.exit(2)


def load(program, arguments):
    if len(arguments) not in (1, 2):
        fail(program, f"usage: {program}.py LAYOUT.gds [CELL]")
    path = Path(arguments[0])
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        fail(program, f"cannot read {path}: {error.strerror}")
    if head != b"\x00\x06\x00\x02":
        fail(program, f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(program, f"{path} is garbled: {error}")

    if len(arguments) == 2:
        cell = layout.cell(arguments[1])
        if cell is None:
            fail(program, f"no cell {arguments[1]} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail(program, f"{path} has {len(tops)} top cells, name one")
        cell = layout.cell(tops[0])
    return layout, cell
