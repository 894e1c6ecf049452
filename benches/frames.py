#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frames.py   gain, offset and frame error from sampled amplifier frames
# ---------------------------------------------------------------------------
"""Reads the frame table that the amp bench writes and prints its figures.

Each row of the table is one frame: the differential input on the pins
when the reset switch opens, the differential output at the end of the
amplify phase, and the RANGE pin at the same sampling instant (which the
range latch holds for that frame).
"""

import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_V = 0.8
NOMINAL_GAIN = {0: 40.0, 1: 10.0}
COLUMNS = ("frame", "vin", "vout", "range")


class FrameError(Exception):
    pass


def read_frames(path, columns=COLUMNS):
    """A wrdata table whose first line names its columns, one row of numbers a line."""
    path = Path(path)
    if not path.is_file():
        raise FrameError(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines or tuple(lines[0][1]) != tuple(columns):
        raise FrameError(f"{path}: the first line must name the columns {' '.join(columns)}")
    rows = []
    for number, words in lines[1:]:
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(columns) or not np.all(np.isfinite(row)):
            raise FrameError(f"{path}:{number}: expected {len(columns)} numbers, read: {' '.join(words)}")
        rows.append(row)
    if not rows:
        raise FrameError(f"{path} holds no rows")
    return np.array(rows)


def range_of(level, vdd):
    """The RANGE pin as a logic level, refusing anything near mid-supply."""
    if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
        raise FrameError("RANGE was sampled between its logic levels")
    return (level > vdd / 2).astype(int)


def fit(vin, vout):
    """Gain and input-referred offset of vout = gain (vin + offset)."""
    if len(vin) < 2 or not (np.any(vin > 0) and np.any(vin < 0)):
        raise FrameError("a range needs frames with inputs of both signs")
    gain, intercept = np.polyfit(vin, vout, 1)
    return gain, intercept / gain


def figures(table, vdd):
    vin, vout = table[:, 1], table[:, 2]
    ranges = range_of(table[:, 3], vdd)
    result = {}
    for level, nominal in NOMINAL_GAIN.items():
        chosen = ranges == level
        gain, offset = fit(vin[chosen], vout[chosen])
        result[f"gain{int(nominal)}"] = gain
        result[f"offset{int(nominal)}_uv"] = offset * 1e6
    expected = np.array([NOMINAL_GAIN[level] for level in ranges]) * vin
    result["error_pct"] = float(np.max(np.abs(vout - expected))) / FULL_SCALE_V * 100
    return result


def main(argv, columns=COLUMNS, measure=figures):
    """Prints the figures of the frame table named in argv, or of the run's."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "frames.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        values = measure(read_frames(path, columns), vdd)
    except FrameError as error:
        print(f"Error: {Path(argv[0]).name}: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
