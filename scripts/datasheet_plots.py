#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py   datasheet plots from the sign-off and sweep runs
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import frames  # noqa: E402
import model_params  # noqa: E402

WHOLE_RUN = Path("build/signoff/dalia/spec")
SWEEP_FOLDER = Path("build/datasheet")
PLOT_FOLDER = Path("doc/plots")
LIMITS = ROOT / "signoff" / "dalia.limits.toml"
NETWORK_CONFIG = ROOT / "signoff" / "network.toml"
WHOLE_RUN_COMMAND = "signoff run signoff/dalia.toml"
MODEL_RECORD = Path("build/logic/range_record.txt")
MODEL_RECORD_COMMAND = f"make {MODEL_RECORD}"

CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_CORNERS = ("tt", "ff_hot")
FALLS = (1, 4)
COSIM_COLUMNS = ("frame", "vin", "vout", "range", "valid", "request")
RECORD_COLUMNS = ("time_us", "range_req", "range", "valid", "vin", "vout")

# sign-off benches: corners, and a signoff sim that makes the same folders
BENCHES = {
    "amp":    "signoff sim signoff/dalia.toml amp --corner tt,ss_cold,ff_hot",
    "offset": "signoff sim signoff/dalia.toml offset --corner tt,ff_hot --samples 20 --at fall=1,4",
    "settle": "signoff sim signoff/dalia.toml settle --corner tt",
    "loop":   "signoff sim signoff/dalia.toml loop --corner tt",
    "noise":  "signoff sim signoff/dalia.toml noise --corner tt,ss_cold,ff_hot",
    "cosim":  "signoff sim signoff/dalia.toml cosim --corner tt",
}

# sweeps that sign-off does not make, each into build/datasheet/NAME
SWEEPS = {
    "balance": ("signoff/network.toml", "balance", "--corner", "tt,ss_cold,ff_hot", "-j", "2"),
    "charge":  ("benches/crossings.toml", "charge", "--corner", "tt", "-j", "1"),
}

# held amplify phases of benches/settle.sp: start and length in seconds
SETTLE_PHASES = {40: 750e-6, 10: 2500e-6}
SETTLE_LENGTH = 1000e-6
SETTLE_SAMPLE = 250e-6

LOOP_CASES = {0: "range 40", 1: "range 10", 2: "reset"}
LOOP_MARGINS = {0: "pm40_deg", 1: "pm10_deg", 2: "pm_reset_deg"}
NOISE_TERMS = {
    "reset_plate_uv": "reset, plates",
    "reset_node_uv":  "reset, summing nodes",
    "reset_uv":       "reset, sampled",
    "amplify_uv":     "amplify",
    "noise_uv":       "total",
}

NUMBER = model_params.NUMBER
RUN_NAME = re.compile(r"(?P<corner>.+?)(?:_fall_(?P<fall>\d+)(?:\.0+)?)?(?:_sample_(?P<sample>\d+))?$")
OFFSET_WHERE = re.compile(r"(?P<corner>\S+) fall=(?P<fall>\d+)(?:\.0+)?, 3sigma of (?P<samples>\d+) samples$")


class DataError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_figures(path, names):
    """Figures printed as 'name = number' in a run log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2).strip()
        if not re.fullmatch(NUMBER, text):
            raise DataError(f"{path}:{number}: {name} is not a number: {line.strip()}")
        value = float(text)
        if name in found and found[name] != value:
            raise DataError(f"{path}: {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path} prints no {', '.join(missing)}")
    return found


def read_table(path, columns=frames.COLUMNS):
    """A wrdata table with its vector names on the first line."""
    try:
        return frames.read_frames(path, columns)
    except frames.FrameError as error:
        raise DataError(str(error)) from None


def read_charge(path):
    """Charge left on each summing node, from the charge deck's 'fall F:' lines."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        return model_params.charge_lines(path.read_text(errors="replace"), str(path))
    except model_params.ParameterError as error:
        raise DataError(str(error)) from None


def read_values(path):
    """Rows of a spec/values.csv: (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise DataError(f"{path}: the first line must be {','.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        try:
            if len(fields) != len(header):
                raise ValueError
            rows.append((fields[0], fields[1], float(fields[2]), fields[3], fields[4]))
        except ValueError:
            raise DataError(f"{path}:{number}: expected {len(header)} fields with a number third, "
                            f"read: {','.join(fields)}") from None
    return rows


def offset_bounds(rows, path="values.csv"):
    """Mean - 3 sigma and mean + 3 sigma of the offset row, by corner and fall."""
    bounds = {}
    for row, where, value, _, _ in rows:
        if row != "offset":
            continue
        match = OFFSET_WHERE.fullmatch(where)
        if not match:
            raise DataError(f"{path}: offset row at '{where}' is not 'CORNER fall=F, 3sigma of N samples'")
        bounds.setdefault((match["corner"], int(match["fall"])), []).append(value)
    if not bounds:
        raise DataError(f"{path} holds no offset row")
    for key, values in bounds.items():
        if len(values) != 2:
            raise DataError(f"{path}: offset at {key[0]} fall {key[1]} has {len(values)} values, not 2")
        bounds[key] = (min(values), max(values))
    return bounds


def read_cells(path):
    """Cells of a run as (name, extracted), from the comment above each subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DataError(f"{path}: the first line must be '* The cells of bench NAME'")
    cells = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.startswith("* "):
            continue
        match = re.fullmatch(r"\* (\w+)(, extracted by \w+)?\s*", line)
        if not match:
            raise DataError(f"{path}:{number}: expected '* CELL' or '* CELL, extracted by TOOL', read: {line}")
        cells.append((match.group(1), match.group(2) is not None))
    return cells


def describe_cells(cells):
    names = {"ota": "OTA"}
    drawn = [names.get(name, name) for name, extracted in cells if extracted]
    if not drawn:
        return "schematic"
    return " and ".join(drawn) + " extracted"


def read_limits(path):
    """Corners and row bounds of a configuration, with its included files."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    corners, rows = {}, {}
    if "include" in data:
        corners, rows = read_limits(ROOT / data["include"])
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    for row in data.get("spec", []):
        rows[row["name"]] = {key: row[key] for key in ("min", "max") if key in row}
    return corners, rows


def bound(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise DataError(f"no {key} bound for the row {name}")
    return rows[name][key]


# ---------------------------------------------------------------------------
# Measurements on the data
# ---------------------------------------------------------------------------

def range_figures(table, vdd):
    """Gain and frame error of each range, as benches/frames.py reads them."""
    vin, vout = table[:, 1], table[:, 2]
    try:
        ranges = frames.range_of(table[:, 3], vdd)
        result = {}
        for level, nominal in frames.NOMINAL_GAIN.items():
            chosen = ranges == level
            gain, _ = frames.fit(vin[chosen], vout[chosen])
            error = np.max(np.abs(vout[chosen] - nominal * vin[chosen])) / frames.FULL_SCALE_V * 100
            result[int(nominal)] = {"gain": gain, "error_pct": float(error)}
    except frames.FrameError as error:
        raise DataError(str(error)) from None
    return result


def settling_error(time, vout, start, length):
    """Error against the final value over one held amplify phase, in % of it.

    The output drifts with the leakage into the summing nodes, so the final
    value is a line through the samples at half and at the end of the
    phase, as benches/settle.sp takes it."""
    step = np.median(np.diff(time))
    middle, final = start + length / 2, start + length - step
    if time[0] > start or time[-1] < final:
        raise DataError(f"the waveform does not cover {start * 1e6:g} us to {final * 1e6:g} us")
    at_middle, at_final = np.interp([middle, final], time, vout)
    rate = (at_final - at_middle) / (final - middle)
    inside = (time >= start) & (time <= final)
    line = at_final + rate * (time[inside] - final)
    return time[inside] - start, np.abs(vout[inside] - line) / abs(at_final) * 100


def unity_crossing(magnitude_db):
    falling = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if len(falling) == 0:
        raise DataError("the loop gain never falls through 0 dB")
    index = falling[0]
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    return index, share


def wrapped_phase(magnitude_db, phase_deg):
    """The phase shifted by whole turns so that it lies in (-360, 0] at unity gain."""
    index, share = unity_crossing(magnitude_db)
    at_unity = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return phase_deg - 360 * np.ceil(at_unity / 360)


def clock_rises(time, clock, vdd):
    high = clock > vdd / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    return time[rising + 1]


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

class Runs:
    """Bench folders of one or more signoff spec folders, the first holding a bench wins."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]

    def hint(self, bench):
        folders = ", ".join(str(folder) for folder in self.folders)
        return (f"searched {folders}; it is made by `{WHOLE_RUN_COMMAND}` into {WHOLE_RUN}, or by "
                f"`{BENCHES[bench]} --out FOLDER` and given here as --runs FOLDER/spec")

    def bench(self, bench):
        for folder in self.folders:
            if (folder / bench).is_dir():
                return BenchRuns(folder, bench, self.hint(bench))
        raise DataError(f"no {bench} bench run; {self.hint(bench)}")


class BenchRuns:
    def __init__(self, spec, bench, hint):
        self.spec = spec
        self.bench = bench
        self.hint = hint
        self.runs = []
        for folder in sorted((spec / bench).iterdir()):
            match = RUN_NAME.fullmatch(folder.name)
            if folder.is_dir() and match:
                fall = int(match["fall"]) if match["fall"] else None
                sample = int(match["sample"]) if match["sample"] else None
                self.runs.append((match["corner"], fall, sample, folder))

    def label(self):
        report = self.spec.parent / "report.json"
        if report.is_file():
            try:
                name = json.loads(report.read_text())["name"]
            except (ValueError, KeyError):
                raise DataError(f"{report} names no run") from None
            return f"sign-off run {name}"
        return f"signoff sim, {self.spec.parent}"

    def folders(self, corner, fall=None):
        chosen = [run for run in self.runs if run[0] == corner and run[1] == fall]
        if not chosen:
            where = corner if fall is None else f"{corner} fall {fall}"
            raise DataError(f"no {self.bench} run at {where} in {self.spec / self.bench}; {self.hint}")
        return chosen

    def folder(self, corner, fall=None):
        return self.folders(corner, fall)[0][3]

    def file(self, corner, name, fall=None):
        path = self.folder(corner, fall) / name
        if not path.is_file():
            raise DataError(f"{path} is missing; {self.hint}")
        return path

    def source(self, corner, fall=None):
        return describe_cells(read_cells(self.file(corner, "cells.spice", fall)))


def sweep(name, folder, reuse):
    """Runs one sweep with signoff sim into its own folder and returns its spec folder."""
    out = folder / name
    command = ["signoff", "sim", *SWEEPS[name], "--out", str(out)]
    if reuse and (out / "spec").is_dir():
        return out / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    print(f"datasheet: {' '.join(command)}", flush=True)
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise DataError("signoff is not installed") from None
    if done.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise DataError(f"`{' '.join(command)}` failed ({'; '.join(tail)}); see {log}")
    return out / "spec"


def sweep_runs(name, folder, bench):
    spec = folder / name / "spec"
    command = f"signoff sim {' '.join(SWEEPS[name])} --out {folder / name}"
    if not (spec / bench).is_dir():
        raise DataError(f"no {bench} run in {spec}; it is made by `{command}` (this script without --reuse)")
    return BenchRuns(spec, bench, f"it is made by `{command}`")


# ---------------------------------------------------------------------------
# Data of each plot
# ---------------------------------------------------------------------------

def gain_data(runs, corners, rows):
    amp = runs.bench("amp")
    result = {}
    for corner in CORNERS:
        path = amp.file(corner, "frames.txt")
        try:
            result[corner] = range_figures(read_table(path), corners[corner]["vdd"])
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
    return {
        "figures": result,
        "gain_limits": {nominal: (bound(rows, f"gain{nominal}", "min"), bound(rows, f"gain{nominal}", "max"))
                        for nominal in (40, 10)},
        "error_limit": bound(rows, "function", "max"),
        "title": f"amp bench, {amp.label()}, {amp.source('tt')}",
    }


def offset_data(runs, rows):
    offset = runs.bench("offset")
    samples = {}
    for corner in OFFSET_CORNERS:
        for fall in (1, 4):
            chosen = [run for run in offset.runs if run[0] == corner and run[1] == fall and run[2] is not None]
            if not chosen:
                raise DataError(f"no offset sample at {corner} fall {fall} in {offset.spec / 'offset'}; {offset.hint}")
            samples[(corner, fall)] = np.array([read_figures(run[3] / "run.log", ["offset_uv"])["offset_uv"]
                                                for run in sorted(chosen, key=lambda run: run[2])])
    values = offset.spec / "values.csv"
    bounds = offset_bounds(read_values(values), values)
    for key in samples:
        if key not in bounds:
            raise DataError(f"{values} has no offset row at {key[0]} fall {key[1]}; {offset.hint}")
    source = describe_cells(read_cells(offset.folders("tt", 1)[0][3] / "cells.spice"))
    return {
        "samples": samples,
        "bounds": bounds,
        "limit": bound(rows, "offset", "max"),
        "stretch": bound(rows, "offset_stretch", "max"),
        "title": f"offset bench, {offset.label()}, {source}",
    }


def settle_data(runs, rows):
    settle = runs.bench("settle")
    table = read_table(settle.file("tt", "settle_wave.txt"), ("time", "vout"))
    curves = {}
    for nominal, start in SETTLE_PHASES.items():
        curves[nominal] = settling_error(table[:, 0], table[:, 1], start, SETTLE_LENGTH)
    figures = read_figures(settle.file("tt", "run.log"), ["error40_pct", "error10_pct"])
    return {
        "curves": curves,
        "figures": figures,
        "limit": bound(rows, "settle40", "max"),
        "title": f"settle bench at tt, {settle.label()}, {settle.source('tt')}",
    }


def loop_data(runs, rows):
    loop = runs.bench("loop")
    margins = read_figures(loop.file("tt", "run.log"), list(LOOP_MARGINS.values()))
    curves = {}
    for case in LOOP_CASES:
        path = loop.file("tt", f"loop_{case}.txt")
        table = read_table(path, ("frequency", "loopdb", "loopdeg"))
        try:
            phase = wrapped_phase(table[:, 1], table[:, 2])
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
        curves[case] = (table[:, 0], table[:, 1], phase)
    return {
        "curves": curves,
        "margins": {case: margins[name] for case, name in LOOP_MARGINS.items()},
        "limit": bound(rows, "pm40", "min"),
        "title": f"loop bench at tt, {loop.label()}, {loop.source('tt')}",
    }


def noise_data(runs, rows):
    noise = runs.bench("noise")
    terms = {corner: read_figures(noise.file(corner, "run.log"), list(NOISE_TERMS)) for corner in CORNERS}
    return {
        "terms": terms,
        "limit": bound(rows, "noise", "max"),
        "title": f"noise bench, {noise.label()}, {noise.source('tt')}",
    }


def cosim_data(runs, corners):
    cosim = runs.bench("cosim")
    vdd = corners["tt"]["vdd"]
    waves = read_table(cosim.file("tt", "waves.txt"), ("time", "vout", "clk", "request", "range", "valid"))
    table = read_table(cosim.file("tt", "frames.txt"), COSIM_COLUMNS)
    starts = np.concatenate([[waves[0, 0]], clock_rises(waves[:, 0], waves[:, 2], vdd)])
    if len(starts) < len(table):
        raise DataError(f"{cosim.folder('tt') / 'waves.txt'} holds {len(starts)} frame starts for "
                        f"{len(table)} frames")
    return {
        "waves": waves,
        "frames": table,
        "starts": starts[:len(table)],
        "vdd": vdd,
        "title": f"cosim bench at tt, {cosim.label()}, {cosim.source('tt')}",
    }


def model_data(path):
    """The controller bench's record on the model, one line a CLK rise.

    RANGE and VALID on a line belong to the frame that the rise starts, vin
    and vout to the frame that it ends, so each output is judged with the
    RANGE and VALID of the line before."""
    if not Path(path).is_file():
        raise DataError(f"{path} is missing; it is made by `{MODEL_RECORD_COMMAND}`")
    table = read_table(path, RECORD_COLUMNS)
    if len(table) < 2:
        raise DataError(f"{path} holds {len(table)} CLK rise, too few for a frame")
    levels = table[:, 1:4]
    if np.any((levels != 0) & (levels != 1)):
        raise DataError(f"{path}: range_req, range and valid must be 0 or 1")
    ended = table[1:]
    measured = ended[:, 4] != 0
    return {
        "time_ms": table[:, 0] * 1e-3,
        "levels": levels,
        "frame_end_ms": ended[measured, 0] * 1e-3,
        "gain": ended[measured, 5] / ended[measured, 4],
        "valid": table[:-1, 3][measured] == 1,
        "title": f"model dalia_model and dalia_ctrl in Icarus, noise off, record {path}",
    }


BAND_COLUMNS = ("frequency", "freq_mhz", "cx", "cout", "imbalance")


def read_band(folder):
    """Capacitance of both terminals of S_R over its band, from one balance run folder."""
    folder = Path(folder)
    ends = read_figures(folder / "run.log", ["band_lo_mhz", "band_hi_mhz", "balance_pct"])
    table = read_table(folder / "balance_band.txt", BAND_COLUMNS)
    freq_mhz = table[:, 1]
    if np.any(np.diff(freq_mhz) <= 0):
        raise DataError(f"{folder / 'balance_band.txt'}: the frequencies do not rise")
    low, high = ends["band_lo_mhz"], ends["band_hi_mhz"]
    if abs(freq_mhz[0] / low - 1) > 1e-3 or freq_mhz[-1] > high * (1 + 1e-3):
        raise DataError(f"{folder / 'balance_band.txt'} spans {freq_mhz[0]:g} to {freq_mhz[-1]:g} MHz, "
                        f"not the band of {low:g} to {high:g} MHz that its run log prints")
    return {"freq_mhz": freq_mhz, "cx_ff": table[:, 2], "cout_ff": table[:, 3],
            "band_mhz": (low, high), "balance_pct": ends["balance_pct"]}


def balance_data(folder, rows):
    balance = sweep_runs("balance", folder, "balance")
    bands = {corner: read_band(balance.folder(corner)) for corner in CORNERS}
    charge = sweep_runs("charge", folder, "charge")
    charges = read_charge(charge.file("tt", "run.log"))
    return {
        "bands": bands,
        "charge": charges,
        "limits": (bound(rows, "balance", "min"), bound(rows, "balance", "max")),
        "title_balance": f"balance bench, {balance.source('tt')}\n{balance.label()}",
        "title_charge": f"charge deck at tt, {charge.source('tt')}\n{charge.label()}",
    }


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {40: "tab:blue", 10: "tab:orange"}


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DataError("matplotlib is not installed; `make datasheet-deps` installs it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.color": "0.88", "grid.linewidth": 0.6})
    return plt


def save(plt, figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"datasheet: {path}, {path.stat().st_size // 1000} kB")


def plot_gain(data, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    positions = np.arange(len(CORNERS))
    for shift, nominal in ((-0.08, 40), (0.08, 10)):
        gains = [data["figures"][corner][nominal]["gain"] for corner in CORNERS]
        errors = [data["figures"][corner][nominal]["error_pct"] for corner in CORNERS]
        left.plot(positions + shift, (np.array(gains) / nominal - 1) * 100, "o", color=COLOURS[nominal],
                  label=f"range {nominal}")
        right.plot(positions + shift, errors, "o", color=COLOURS[nominal], label=f"range {nominal}")
    for low, high in {(round((low / nominal - 1) * 100, 9), round((high / nominal - 1) * 100, 9))
                      for nominal, (low, high) in data["gain_limits"].items()}:
        for level in (low, high):
            left.axhline(level, color="tab:red", linewidth=1)
    left.set_ylim(-2.5, 2.5)
    left.set_ylabel("gain against nominal (%)")
    left.set_title("Closed-loop gain (limit in red)")
    right.axhline(data["error_limit"], color="tab:red", linewidth=1)
    right.set_yscale("log")
    right.set_ylim(0.01, 5)
    right.set_ylabel("largest frame error (% of 0.8 V full scale)")
    right.set_title("Frame error (limit in red)")
    for axes in (left, right):
        axes.set_xticks(positions, CORNERS)
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.legend(loc="lower left")
    figure.suptitle(f"Gain and frame error per range\n{data['title']}")
    figure.tight_layout()
    save(plt, figure, path)


def plot_offset(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    keys = [(corner, fall) for corner in OFFSET_CORNERS for fall in (1, 4)]
    for position, key in enumerate(keys):
        values = data["samples"][key]
        spread = np.linspace(-0.15, 0.15, len(values))
        axes.plot(position + spread, values, "o", markersize=3, color="tab:blue",
                  label="samples" if position == 0 else None)
        low, high = data["bounds"][key]
        axes.plot([position + 0.25] * 2, [low, high], color="black", linewidth=2,
                  label="mean +- 3 sigma" if position == 0 else None)
    for sign in (-1, 1):
        axes.axhline(sign * data["limit"], color="tab:red", linewidth=1,
                     label=f"limit +-{data['limit'] / 1000:g} mV" if sign > 0 else None)
        axes.axhline(sign * data["stretch"], color="tab:red", linewidth=1, linestyle="--",
                     label=f"stretch +-{data['stretch'] / 1000:g} mV" if sign > 0 else None)
    axes.set_xticks(range(len(keys)), [f"{corner}, fall {fall}" for corner, fall in keys])
    axes.set_xlim(-0.5, len(keys) - 0.5)
    axes.set_ylim(-1.25 * data["limit"], 1.25 * data["limit"])
    axes.set_ylabel("input-referred offset at gain 40 (uV)")
    count = len(data["samples"][keys[0]])
    axes.legend(loc="lower left", ncol=2)
    figure.suptitle(f"Offset over {count} mismatch samples\n{data['title']}")
    figure.tight_layout()
    save(plt, figure, path)


def plot_settle(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for nominal, (time, error) in data["curves"].items():
        figure_name = f"error{nominal}_pct"
        axes.semilogy(time * 1e6, error, color=COLOURS[nominal],
                      label=f"range {nominal} ({data['figures'][figure_name]:.2g} % at 250 us)")
    axes.axhline(data["limit"], color="tab:red", linewidth=1, label=f"limit {data['limit']:g} %")
    axes.axvline(SETTLE_SAMPLE * 1e6, color="0.3", linewidth=1, linestyle="--",
                 label="end of a 2 kS/s amplify phase")
    axes.set_xlim(0, SETTLE_LENGTH * 1e6)
    axes.set_ylim(1e-5, 200)
    axes.set_xlabel("time into the amplify phase (us)")
    axes.set_ylabel("error against the final value (%)")
    axes.legend(loc="upper right")
    figure.suptitle(f"Settling of the output in a held amplify phase\n{data['title']}")
    figure.tight_layout()
    save(plt, figure, path)


def plot_loop(data, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    colours = {0: COLOURS[40], 1: COLOURS[10], 2: "tab:green"}
    for case, (frequency, magnitude, phase) in data["curves"].items():
        label = f"{LOOP_CASES[case]}, margin {data['margins'][case]:.1f} deg"
        upper.semilogx(frequency, magnitude, color=colours[case], label=label)
        lower.semilogx(frequency, phase, color=colours[case])
    upper.axhline(0, color="0.3", linewidth=1)
    lower.axhline(-180, color="0.3", linewidth=1)
    lower.axhline(-180 + data["limit"], color="tab:red", linewidth=1,
                  label=f"-180 deg + {data['limit']:g} deg margin")
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylim(-360, 0)
    lower.set_yticks(range(-360, 1, 90))
    upper.legend(loc="lower left")
    lower.legend(loc="lower left")
    figure.suptitle(f"Differential loop gain\n{data['title']}")
    figure.tight_layout()
    save(plt, figure, path)


def plot_noise(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.16
    positions = np.arange(len(CORNERS))
    for index, (name, label) in enumerate(NOISE_TERMS.items()):
        values = [data["terms"][corner][name] for corner in CORNERS]
        axes.bar(positions + (index - 2) * width, values, width, label=label)
    axes.axhline(data["limit"], color="tab:red", linewidth=1, label=f"limit {data['limit']:g} uV")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("input-referred noise at gain 40 (uV rms)")
    axes.legend(loc="upper left", ncol=3)
    axes.set_ylim(0, 1.35 * max(max(terms.values()) for terms in data["terms"].values()))
    figure.suptitle(f"Noise estimate (.noise of both phases, no periodic analysis)\n{data['title']}")
    figure.tight_layout()
    save(plt, figure, path)


def plot_cosim(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(4, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1, 1, 3]})
    waves, table, starts = data["waves"], data["frames"], data["starts"]
    time = waves[:, 0] * 1e3
    for row, (column, name) in enumerate(((3, "RANGE_REQ"), (4, "RANGE"), (5, "VALID"))):
        axes[row].plot(time, waves[:, column], color="black", linewidth=1)
        axes[row].set_ylim(-0.2 * data["vdd"], 1.3 * data["vdd"])
        axes[row].set_yticks([0, data["vdd"]], ["0", f"{data['vdd']:g}"])
        axes[row].set_ylabel(name, rotation=0, ha="right", va="center")
    axes[3].plot(time, waves[:, 1], color="tab:blue", linewidth=1, label="OUTP - OUTN")
    ends = np.append(starts[1:], waves[-1, 0]) * 1e3
    valid = table[:, 4] > data["vdd"] / 2
    axes[3].plot(ends[valid], table[valid, 2], "o", color="tab:green", markersize=4,
                 label="sampled, VALID high")
    axes[3].plot(ends[~valid], table[~valid, 2], "o", markerfacecolor="none", color="tab:red", markersize=4,
                 label="sampled, VALID low")
    top = np.max(np.abs(waves[:, 1]))
    axes[3].set_ylim(-1.7 * top, 1.25 * top)
    axes[3].set_ylabel("output (V)")
    axes[3].set_xlabel("time (ms)")
    axes[3].set_xlim(time[0], time[-1])
    axes[3].legend(loc="lower center", ncol=3)
    for axis in axes:
        axis.grid(False)
        for start in starts[1:] * 1e3:
            axis.axvline(start, color="0.85", linewidth=0.6, zorder=0)
    for frame, (start, end) in enumerate(zip(starts * 1e3, ends)):
        axes[0].text((start + end) / 2, 1.35 * data["vdd"], str(frame), ha="center", va="bottom", fontsize=6)
    figure.suptitle(f"Range changes with dalia_ctrl on transistors, frames 0 to {len(table) - 1}\n{data['title']}")
    figure.tight_layout(h_pad=0.2)
    save(plt, figure, path)


def plot_model(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(4, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1, 1, 3]})
    for row, name in enumerate(("RANGE_REQ", "RANGE", "VALID")):
        axes[row].step(data["time_ms"], data["levels"][:, row], where="post", color="black", linewidth=1)
        axes[row].set_ylim(-0.3, 1.3)
        axes[row].set_yticks([0, 1])
        axes[row].set_ylabel(name, rotation=0, ha="right", va="center")
    valid = data["valid"]
    axes[3].plot(data["frame_end_ms"][valid], data["gain"][valid], "o", color="tab:green", markersize=3,
                 label="VALID high")
    axes[3].plot(data["frame_end_ms"][~valid], data["gain"][~valid], "o", markerfacecolor="none",
                 color="tab:red", markersize=3, label="VALID low")
    for nominal in frames.NOMINAL_GAIN.values():
        axes[3].axhline(nominal, color="0.6", linewidth=0.8, zorder=0)
    axes[3].set_ylim(0, 50)
    axes[3].set_ylabel("vout / vin (V/V)")
    axes[3].set_xlabel("time (ms), one sample a frame at the CLK rise that ends it")
    axes[3].set_xlim(data["time_ms"][0], data["time_ms"][-1])
    axes[3].legend(loc="center right")
    for axis in axes:
        axis.grid(False)
    count = len(data["time_ms"]) - 1
    figure.suptitle(f"Range changes on the model over {count} frames\n{data['title']}")
    figure.tight_layout(h_pad=0.2)
    save(plt, figure, path)


CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def plot_balance(data, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    low, high = data["limits"]
    tops = []
    for corner, band in data["bands"].items():
        colour = CORNER_COLOURS[corner]
        left.semilogx(band["freq_mhz"], band["cx_ff"], "-", color=colour,
                      label=f"{corner}: X side (XN), worst {band['balance_pct']:+.1f} %")
        left.semilogx(band["freq_mhz"], band["cout_ff"], "--", color=colour, label=f"{corner}: output side (OUTP)")
        for end in band["band_mhz"]:
            left.axvline(end, color=colour, linestyle=":", linewidth=1)
        tops.extend([max(band["cx_ff"]), max(band["cout_ff"])])
    left.set_xlabel("frequency (MHz); dotted: band ends, 1/(2 pi t_r) at fall 4 to 10/(2 pi t_r) at fall 1")
    left.set_ylabel("capacitance (fF)")
    left.set_ylim(0, 1.4 * max(tops))
    left.set_title(f"{data['title_balance']}\nrow: {low:g} % to +{high:g} % over the band", fontsize=7)
    left.legend(loc="lower left", fontsize=6)
    charge_falls = sorted(data["charge"])
    for name, label, marker in (("q_xn_fc", "XN", "o-"), ("q_xp_fc", "XP", "s-")):
        right.plot(charge_falls, [data["charge"][fall][name] for fall in charge_falls], marker, label=label)
    right.axhline(0, color="0.3", linewidth=1)
    right.set_ylabel("charge left on the summing node (fC)")
    right.set_title(data["title_charge"], fontsize=7)
    right.set_xticks(FALLS)
    right.set_xlim(0.7, 4.3)
    right.set_xlabel("edge setting of the P1B driver")
    right.legend(loc="lower right")
    charges = [values[name] for values in data["charge"].values() for name in ("q_xn_fc", "q_xp_fc")]
    right.set_ylim(1.3 * min(0, *charges), 1.3 * max(0, *charges))
    figure.suptitle("Reset switch S_R: terminal capacitance over its turn-off band, and charge left")
    figure.tight_layout()
    save(plt, figure, path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# data and drawing of each plot, by the name of its file
PLOTS = {
    "gain_error":               (lambda run: gain_data(run.runs, run.corners, run.rows), plot_gain),
    "offset":                   (lambda run: offset_data(run.runs, run.rows), plot_offset),
    "settling":                 (lambda run: settle_data(run.runs, run.rows), plot_settle),
    "loop":                     (lambda run: loop_data(run.runs, run.rows), plot_loop),
    "noise":                    (lambda run: noise_data(run.runs, run.rows), plot_noise),
    "range_change_transistors": (lambda run: cosim_data(run.runs, run.corners), plot_cosim),
    "range_change_model":       (lambda run: model_data(MODEL_RECORD), plot_model),
    "technique":                (lambda run: balance_data(run.sweeps, run.balance_rows), plot_balance),
}


def within(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path.resolve()


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots into doc/plots.")
    parser.add_argument("--runs", action="append", type=Path,
                        help=f"spec folder of signoff runs, searched in order (default {WHOLE_RUN})")
    parser.add_argument("--sweeps", type=Path, help=f"folder of the sweeps' runs (default {SWEEP_FOLDER})")
    parser.add_argument("--reuse", action="store_true", help="read the sweeps' last runs instead of running them")
    parser.add_argument("--only", help="these plots, with commas between them: " + ", ".join(PLOTS))
    parser.add_argument("--plots", type=Path, help=f"folder of the PNG files (default {PLOT_FOLDER})")
    args = parser.parse_args(argv[1:])

    # paths from here on are taken from the project's root
    args.runs = [within(folder) for folder in args.runs] if args.runs else [WHOLE_RUN]
    args.sweeps = within(args.sweeps) if args.sweeps else SWEEP_FOLDER
    args.plots = within(args.plots) if args.plots else PLOT_FOLDER
    os.chdir(ROOT)

    names = list(PLOTS) if args.only is None else args.only.split(",")
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    runs = Runs(args.runs)

    try:
        corners, rows = read_limits(LIMITS)
        _, balance_rows = read_limits(NETWORK_CONFIG)
    except DataError as error:
        print(f"Error: datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    context = SimpleNamespace(runs=runs, sweeps=args.sweeps, corners=corners, rows=rows,
                              balance_rows=balance_rows)

    # sweeps first, one at a time
    failures = []
    if "technique" in names:
        try:
            for sweep_name in SWEEPS:
                sweep(sweep_name, args.sweeps, args.reuse)
        except DataError as error:
            failures.append(f"technique: {error}")
            names.remove("technique")

    # every plot's data before the first plot
    gathered = {}
    for name in names:
        try:
            gathered[name] = PLOTS[name][0](context)
        except DataError as error:
            failures.append(f"{name}: {error}")

    if gathered:
        try:
            pyplot()
            args.plots.mkdir(parents=True, exist_ok=True)
            for name, data in gathered.items():
                PLOTS[name][1](data, args.plots / f"{name}.png")
        except DataError as error:
            failures.append(str(error))
    for failure in failures:
        print(f"Error: datasheet_plots.py: {failure}", file=sys.stderr)
    return 1 if failures else 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
