#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   channel model against the transistors at one corner
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import frames  # noqa: E402
import model_params  # noqa: E402
import thd  # noqa: E402

# schematic blocks around the drawn cells, which come from $SIGNOFF_NETLIST
# with the top level; the fixture brings the route loads
BLOCKS = ("cap_arrays.sp",)
DRAWN = ("network", "ota", "cmfb", "clockgen", "bias", "rangectl")
TOP = "dalia"

# transistor frames at range 40 (benches/block/model_transistor.sp): the
# first one settles
SETTLING_FRAMES = 1

# Both fall settings take 140 s of charge run at tt, which leaves no room
# in three minutes a corner, so the bench runs the nominal edge only.
CHARGE_FALLS = (1,)

# THD record on the model: 10000 cycles of 40 Hz at 2 kS/s, so that the
# kT/C noise in the four harmonic bins stays near -93 dB
SAMPLE_RATE = 2000.0
TONE_HZ = 40.0
THD_SAMPLES = 500000
OUTPUT_PEAK_V = 0.4
THD_SEED = 1

NGSPICE_ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                            r"no such vector|is not available|Unable to open|Undefined parameter")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def blocks_file(folder, netlist):
    """Every block but the drawn cells, and the top cell out of dalia.sp
    where the netlist does not hold it drawn. Its .include lines would
    bring in the schematics of the drawn cells, so they are dropped."""
    defined = netlist.read_text(errors="replace").lower()
    lines = []
    for name in BLOCKS:
        text = (ROOT / "spice" / name).read_text()
        if name == "cap_arrays.sp" and ".subckt cs_array" in defined:
            continue
        lines.append(f".include {ROOT / 'spice' / name}")
        if any(re.search(rf"(?im)^\.subckt\s+{cell}\b", text) for cell in DRAWN):
            raise BenchError(f"spice/{name} defines a drawn cell")
    if not re.search(rf"(?im)^\.subckt\s+{TOP}\b", defined):
        lines += [line for line in (ROOT / "spice" / f"{TOP}.sp").read_text().splitlines()
                  if not line.lower().startswith(".include")]
    lines.append(f".include {ROOT / 'benches' / 'fixture.sp'}")
    path = folder / "blocks.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def circuit_of(deck):
    """A block deck without its title, includes and .end."""
    lines = (ROOT / deck).read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not line.lower().startswith(".include") and line.strip().lower() != ".end")


def block_deck(deck, includes):
    """A plain block deck run on the given netlists."""
    title = (ROOT / deck).read_text().splitlines()[0]
    return f"{title}\n{includes}\n{circuit_of(deck)}\n.end\n"


def charge_deck(includes, falls):
    text = block_deck("benches/block/charge.sp", includes)
    if text.count("foreach f 1 4") != 1:
        raise BenchError("charge.sp: expected one 'foreach f 1 4'")
    return text.replace("foreach f 1 4", "foreach f " + " ".join(map(str, falls)))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    problems = NGSPICE_ERRORS.findall(text)
    if done.returncode != 0 or problems or "failed" in text.lower():
        lines = [line for line in text.splitlines() if NGSPICE_ERRORS.search(line) or "failed" in line.lower()]
        last = [line for line in text.splitlines() if line.strip()][-2:]
        detail = "; ".join(lines[:3] or last) or f"exit code {done.returncode}"
        raise BenchError(f"the {name} run failed ({detail}); see {log}")
    print(f"{name} run: {seconds:.1f} s")
    return text


def transistor_gain(folder):
    table = frames.read_frames(folder / "frames.txt")
    vin, vout, level = table[:, 1], table[:, 2], table[:, 3]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if np.any(frames.range_of(level, vdd) != 0):
        raise BenchError("a transistor frame ran at range 10")
    used = slice(SETTLING_FRAMES, None)
    gain, _ = frames.fit(vin[used], vout[used])
    return gain, vin


def icarus(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "dalia_model.sv"),
                           str(ROOT / "model" / "model_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return image


def run_model(folder, image, name, vin, params, plusargs):
    stimulus = folder / f"{name}.in"
    result = folder / f"{name}.out"
    stimulus.write_text("".join(f"{value:.12e} 0\n" for value in vin))
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+stimulus={stimulus}",
                           f"+out={result}", *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[:300]}")
    table = np.loadtxt(result, ndmin=2)
    if table.shape != (len(vin), 3):
        raise BenchError(f"the model run {name} wrote {table.shape[0]} frames, not {len(vin)}")
    return table[:, 2]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"Error: model.py: the signoff environment is incomplete ({error})")
        return 1
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        includes = f".include {header}\n.include {netlist}\n.include {blocks_file(folder, netlist)}"

        # block runs and the transistor frames
        ngspice(folder, "ota", block_deck("benches/block/ota_gain.sp", includes))
        ngspice(folder, "network", block_deck("benches/block/model_network.sp", includes))
        ngspice(folder, "charge", charge_deck(includes, CHARGE_FALLS))
        transistor = ngspice(folder, "transistor", block_deck("benches/block/model_transistor.sp", includes))
        gain_transistor, vin = transistor_gain(folder)
        inloop = model_params.figures(transistor, ("inloop_gain_db",), "transistor run")["inloop_gain_db"]

        # parameters
        ota_log = (folder / "ota.log").read_text()
        network_log = (folder / "network.log").read_text()
        values, charges = model_params.parameters(ota_log, network_log, (folder / "charge.log").read_text(), temperature)
        params = folder / "model.params"
        model_params.write_parameters(params, values, [f"corner {os.environ.get('SIGNOFF_CORNER', '')}, "
                                                       "written by benches/model.py", "q_inject at fall 1"])

        # model on the same sampled inputs, noise off
        image = icarus(folder)
        vout = run_model(folder, image, "gain", vin, params, ["+noise=0"])
        used = slice(SETTLING_FRAMES, None)
        gain_model, _ = frames.fit(vin[used], vout[used])

        # THD on the model alone, noise on
        sample = np.arange(THD_SAMPLES)
        cycles = int(round(TONE_HZ / SAMPLE_RATE * THD_SAMPLES))
        sine = OUTPUT_PEAK_V / gain_model * np.sin(2 * np.pi * cycles * sample / THD_SAMPLES)
        record = run_model(folder, image, "thd", sine, params, [f"+seed={THD_SEED}"])
        ratios = thd.harmonic_powers(record, cycles)
        floor = thd.noise_floor(record, cycles)
    except (BenchError, frames.FrameError, model_params.ParameterError, thd.DistortionError, OSError) as error:
        print(f"Error: model.py: {error}")
        return 1

    ota = model_params.figures(ota_log, ("a_secant_db",), "OTA run")
    network = model_params.figures(network_log, ("gx_network_ns",), "capacitance run")
    figures = {
        "gain_error_pct": 100 * (gain_model - gain_transistor) / gain_transistor,
        "gain40_model": gain_model,
        "gain40_transistor": gain_transistor,
        "inloop_gain_db": inloop,
        "ota_secant_db": ota["a_secant_db"],
        "cs_pf": values["cs"] * 1e12,
        "cf_ff": values["cf"] * 1e15,
        "cf2_ff": values["cf2"] * 1e15,
        "couple_ff": values["c_couple"] * 1e15,
        "cx_pf": (values["cx"] + values["c_ota"]) * 1e12,
        "gx_ns": values["g_x"] * 1e9,
        "gx_network_ns": network["gx_network_ns"],
        "ugf_khz": values["f_unity"] * 1e-3,
        "ktc_uv": values["ktc_rms"] * 1e6,
        **{f"q_inject_fall{fall}_fc": charge * 1e15 for fall, charge in sorted(charges.items())},
        **{f"h{h}_db": 10 * np.log10(max(ratios[h], 1e-30)) for h in thd.HARMONICS},
        "thd_floor_db": 10 * np.log10(floor),
        "thd_db": 10 * np.log10(sum(ratios[h] for h in thd.HARMONICS)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
