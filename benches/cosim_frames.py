#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cosim_frames.py   frame error, RANGE and VALID of the cosim bench
# ---------------------------------------------------------------------------
"""Reads the frame table of the cosim bench and prints its figures.

Frame 0 holds the reset pulse, and frame k >= 1 starts at the k-th CLK
rise after it. The controller's rules give the expected RANGE and VALID
of every frame from RANGE_REQ as it stood before each CLK rise: RANGE in
frame k is RANGE_REQ before the rise of frame k - 1, and VALID is high
from frame 9 on, except in a frame whose RANGE differs from the frame
before. The frame error is judged on the frames that VALID marks.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frames  # noqa: E402
from frames import FULL_SCALE_V, NOMINAL_GAIN, FrameError, fit, range_of  # noqa: E402

COLUMNS = ("frame", "vin", "vout", "range", "valid", "request")
SETTLE_FRAMES = 8


def expected(request_level):
    """RANGE and VALID that the controller must give in each frame."""
    frames = len(request_level)
    if frames <= SETTLE_FRAMES + 1:
        raise FrameError(f"{frames} frames leave none after the {SETTLE_FRAMES} that follow reset")
    ranges = np.zeros(frames, dtype=int)
    ranges[2:] = request_level[1:-1]
    valid = np.zeros(frames, dtype=int)
    for frame in range(SETTLE_FRAMES + 1, frames):
        valid[frame] = int(ranges[frame] == ranges[frame - 1])
    return ranges, valid


def figures(table, vdd):
    vin, vout = table[:, 1], table[:, 2]
    ranges = range_of(table[:, 3], vdd)
    valid = range_of(table[:, 4], vdd)
    request = range_of(table[:, 5], vdd)
    want_ranges, want_valid = expected(request)

    marked = valid == 1
    if not np.any(marked):
        raise FrameError("VALID never rose, so no frame can be judged")
    gains = np.array([NOMINAL_GAIN[level] for level in ranges])
    error = np.abs(vout - gains * vin)[marked] / FULL_SCALE_V * 100

    result = {
        "error_pct": float(np.max(error)),
        "valid_errors": int(np.sum(valid != want_valid)),
        "range_errors": int(np.sum(ranges != want_ranges)),
        "valid_frames": int(np.sum(marked)),
    }
    for level, nominal in NOMINAL_GAIN.items():
        chosen = marked & (ranges == level)
        gain, _ = fit(vin[chosen], vout[chosen])
        result[f"gain{int(nominal)}"] = gain
    return result


def main(argv):
    return frames.main(argv, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
