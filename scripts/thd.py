#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py   total harmonic distortion of a coherent sampled record
# ---------------------------------------------------------------------------
"""THD of a record that holds a whole number of cycles of one sine.

The harmonics taken are the 2nd to the 5th, and each must lie below the
Nyquist frequency. The record is used as it is, with no window, so it must
be coherent: a fundamental that leaks into its neighbouring bins fails."""

import argparse
import sys
from pathlib import Path

import numpy as np

HARMONICS = (2, 3, 4, 5)
LEAKAGE_DB = -80       # largest neighbour of the fundamental bin, against it


class DistortionError(Exception):
    pass


def spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16:
        raise DistortionError("the record needs at least 16 samples")
    if not np.all(np.isfinite(record)):
        raise DistortionError("the record holds a value that is not a number")
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def fundamental_bin(power):
    return int(np.argmax(power[1:]) + 1)


def harmonic_powers(record, cycles=None):
    """{harmonic: power against the fundamental}, harmonic 1 included."""
    power = spectrum(record)
    found = fundamental_bin(power)
    if cycles is not None and found != cycles:
        raise DistortionError(f"the largest tone is in bin {found}, not in bin {cycles}")
    cycles = found
    if HARMONICS[-1] * cycles >= len(record) / 2:
        raise DistortionError(f"harmonic {HARMONICS[-1]} of bin {cycles} is above the Nyquist frequency of {len(record)} samples")
    neighbours = [power[bin] for bin in (cycles - 1, cycles + 1) if bin > 0]
    if max(neighbours) > power[cycles] * 10 ** (LEAKAGE_DB / 10):
        raise DistortionError("the fundamental leaks into its neighbouring bins: the record is not coherent")
    return {h: power[h * cycles] / power[cycles] for h in (1, *HARMONICS)}


def noise_floor(record, cycles):
    """Noise in the harmonic bins against the fundamental, from the mean of
    every other bin above DC."""
    power = spectrum(record)
    taken = {0, *(h * cycles for h in (1, *HARMONICS))}
    others = [p for bin, p in enumerate(power) if bin not in taken]
    return len(HARMONICS) * np.mean(others) / power[cycles]


def thd_db(record, cycles=None):
    ratios = harmonic_powers(record, cycles)
    return 10 * np.log10(sum(ratios[h] for h in HARMONICS))


def read_record(path, column):
    path = Path(path)
    if not path.is_file():
        raise DistortionError(f"no record at {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise DistortionError(f"{path} is empty")
    try:
        return np.array([float(row[column]) for row in rows])
    except (ValueError, IndexError):
        raise DistortionError(f"{path}: every line needs a number in column {column + 1}") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="one sample a line")
    parser.add_argument("--column", type=int, default=1, help="column of the samples, from 1")
    parser.add_argument("--cycles", type=int, help="expected cycles in the record")
    args = parser.parse_args(argv[1:])
    try:
        record = read_record(args.record, args.column - 1)
        ratios = harmonic_powers(record, args.cycles)
    except DistortionError as error:
        print(f"Error: thd.py: {error}")
        return 1
    for h in HARMONICS:
        print(f"h{h}_db = {10 * np.log10(max(ratios[h], 1e-30)):.4f}")
    print(f"floor_db = {10 * np.log10(max(noise_floor(record, fundamental_bin(spectrum(record))), 1e-30)):.4f}")
    print(f"thd_db = {10 * np.log10(sum(ratios[h] for h in HARMONICS)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
