#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cap_arrays.py   writes the unit-capacitor arrays of the network
# ---------------------------------------------------------------------------
"""Types out spice/cap_arrays.sp: one cap_cmim per unit of each array, so
that every ratio is a ratio of unit counts, perimeter included, and each
unit draws its own mismatch."""

import sys
from pathlib import Path

UNIT = "cap_cmim w=10u l=10u"
ARRAYS = {
    "cs_array": (40, "sampling capacitor Cs, 40 Cu"),
    "cf2_array": (3, "range capacitor Cf2, 3 Cu"),
}


def text():
    lines = [
        "* " + "-" * 75,
        "* cap_arrays.sp   unit-capacitor arrays, written by scripts/cap_arrays.py",
        "* " + "-" * 75,
        "* Generated file: edit scripts/cap_arrays.py and run it again.",
    ]
    for name, (count, about) in ARRAYS.items():
        lines += ["", f"* {about}", f".subckt {name} TOP BOT"]
        lines += [f"xu{index:02d}    TOP  BOT  {UNIT}" for index in range(1, count + 1)]
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parents[1] / "spice" / "cap_arrays.sp"
    target.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
