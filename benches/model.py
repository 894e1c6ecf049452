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
BLOCKS = ("bias.sp", "cmfb.sp", "rangectl.sp", "clockgen.sp", "cap_arrays.sp", "routes.sp")
DRAWN = ("network", "ota")

# transistor frames at range 40: input on each electrode, one a frame
ELECTRODE_STEPS_V = (0.0, 4.5e-3, -4.5e-3, 2.25e-3, -2.25e-3)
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
    """Every block but the drawn cells, with the top cell taken out of
    dalia.sp. Its .include lines would bring in the schematics of the drawn
    cells, so they are dropped."""
    defined = netlist.read_text(errors="replace").lower()
    lines = []
    for name in BLOCKS:
        text = (ROOT / "spice" / name).read_text()
        if name == "cap_arrays.sp" and ".subckt cs_array" in defined:
            continue
        lines.append(f".include {ROOT / 'spice' / name}")
        if any(re.search(rf"(?im)^\.subckt\s+{cell}\b", text) for cell in DRAWN):
            raise BenchError(f"spice/{name} defines a drawn cell")
    top = [line for line in (ROOT / "spice" / "dalia.sp").read_text().splitlines()
           if not line.lower().startswith(".include")]
    lines += top
    lines.append(f".include {ROOT / 'benches' / 'fixture.sp'}")
    path = folder / "blocks.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def circuit_of(deck):
    """A block deck without its title, includes and .end."""
    lines = (ROOT / deck).read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not line.lower().startswith(".include") and line.strip().lower() != ".end")


def insert_once(text, anchor, addition, deck):
    if text.count(anchor) != 1:
        raise BenchError(f"{deck}: expected one '{anchor.strip()}', found {text.count(anchor)}")
    return text.replace(anchor, addition + anchor)


OTA_HOLD = """\
* Output holds for the loop capacitances: 1 aF until altered to 1 F, so
* the gain sweeps above see no load from them.
chop    outp  hop  1e-18
chon    outn  hon  1e-18
vhop    hop   0    dc 0 ac 0
vhon    hon   0    dc 0 ac 0

"""

OTA_LOOP = """
* ---------------------------------------------------------------------------
* summing-node capacitance and conductance with the outputs held
* ---------------------------------------------------------------------------
* Values pass between analyses as variables, since each analysis makes a
* plot of its own.
alter chop = 1
alter chon = 1
alter vdiff ac = 1
ac dec 10 1k 20k
let c_each = imag(i(einn) - i(einp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e12
let c_spread = (vecmax(c_each) - vecmin(c_each))/mean(c_each)*100
set cx_loop = "$&c_mean"
set spread = "$&c_spread"
if $spread > 1
  echo "the summing-node capacitance is not flat from 1 kHz to 20 kHz ($spread %)"
  quit 1
end

* Re(Y) = G + R (w C)^2 through the switches, so G is taken at f -> 0
ac lin 4 100 400
let g_each = real(i(einn) - i(einp))
let g_zero = (4*g_each[0] - g_each[1])/3*1e9
set gx_loop = "$&g_zero"

alter vdiff ac = 0
alter vhop ac = 0.5
alter vhon ac = -0.5
ac dec 10 1k 20k
let c_each = imag(i(einn) - i(einp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e15
set cfb_loop = "$&c_mean"
echo "cx_loop_pf = $cx_loop"
echo "gx_loop_ns = $gx_loop"
echo "cfb_loop_ff = $cfb_loop"
"""


def ota_deck(includes):
    text = circuit_of("benches/block/ota_gain.sp")
    text = insert_once(text, ".nodeset", OTA_HOLD, "ota_gain.sp")
    text = insert_once(text, ".endc", OTA_LOOP, "ota_gain.sp")
    return f"* Dalia model: OTA gain over the swing, as benches/block/ota_gain.sp\n{includes}\n{text}\n.end\n"


NETWORK_DECK = """\
* Dalia model: capacitances of the network in use
{includes}

* VCM at the level of the bias cell, set once the operating point is known
vdd     vdd    0 {{vdd}}
ibias   vdd    ibias 50n
xbias   ibias  vbp vbpc vbn vbt vcmbias vdd 0 bias
vvcm    vcm    0 {{vdd/2}}

* phases just after the P1 fall: S_R open, dummy on, S_I and S_F on VCM
vp1     p1     0 0
vp1b    p1b    0 {{vdd}}
vp1d    p1d    0 {{vdd}}
vp1db   p1db   0 0
vp2     p2     0 0
vp2b    p2b    0 {{vdd}}
vgo     go     0 0
vgob    gob    0 {{vdd}}
vgv     gv     0 {{vdd}}
vgvb    gvb    0 0

* every port held at VCM, each one driven in turn
vinp    inp    vcm dc 0 ac 0
vinn    inn    vcm dc 0 ac 0
vxp     xp     vcm dc 0 ac 0
vxn     xn     vcm dc 0 ac 0
voutp   outp   vcm dc 0 ac 0
voutn   outn   vcm dc 0 ac 0
xnet    inp inn xp xn outp outn vcm go gob gv gvb p1 p1b p1d p1db p2 p2b vdd 0 network

* The input plates float while S_S is on: 1e15 H gives them their DC
* level and is open at every frequency read here. The reads run from
* 100 Hz to 2 kHz, where S_I (up to 0.7 MOhm) still holds the plates it
* closes.
ldcap   vcm    xnet.ap 1e15
ldcan   vcm    xnet.an 1e15

.control
set num_threads=1
op
let level = v(vcmbias)
set level = "$&level"
let high = v(vdd)
set high = "$&high"
alter vvcm dc = $level

* Each figure is the differential charge Q(XP) - Q(XN) per volt of a
* differential drive, read from the currents into the held summing nodes.
* Values pass between analyses as variables, since each analysis makes a
* plot of its own.

* ---------------------------------------------------------------------------
* Sample: input pins, outputs and X itself
* ---------------------------------------------------------------------------
{cs}

* only a fraction of a fF, so its flatness is not checked
{couple}

{cx_sample}

* ---------------------------------------------------------------------------
* Amplify at range 40: Cf on the outputs, input plates shorted
* ---------------------------------------------------------------------------
alter vp1d dc = 0
alter vp1db dc = $high
alter vp2 dc = $high
alter vp2b dc = 0

{cfb40}

{cx_amplify}

* Re(Y) = G + R (w C)^2 through the switches, so G is taken at f -> 0
ac lin 4 100 400
let g_each = real(i(vxn) - i(vxp))
let g_zero = (4*g_each[0] - g_each[1])/3*1e9
set gx_network = "$&g_zero"
alter vxp ac = 0
alter vxn ac = 0

* ---------------------------------------------------------------------------
* Amplify at range 10: Cf2 joins Cf
* ---------------------------------------------------------------------------
alter vgo dc = $high
alter vgob dc = 0
alter vgv dc = 0
alter vgvb dc = $high
{cfb10}

echo "vcm_v = $level"
echo "cs_ff = $cs"
echo "couple_ff = $couple"
echo "cfb40_ff = $cfb40"
echo "cfb10_ff = $cfb10"
echo "cx_sample_ff = $cx_sample"
echo "cx_amplify_ff = $cx_amplify"
echo "gx_network_ns = $gx_network"
.endc
.end
"""


def capacitance(name, plus, minus, flat=True, release=True, series=False):
    """Control lines that read one differential capacitance into a variable.

    series reads it from the imaginary part of the impedance instead of the
    admittance, which is exact for a capacitor behind a series resistance
    and a shunt capacitance at the node between them, such as Cs behind S_I.
    """
    read = ("-1/(2*pi*real(frequency)*imag(1/(i(vxn) - i(vxp))))" if series
            else "imag(i(vxn) - i(vxp))/(2*pi*real(frequency))")
    lines = [
        f"alter {plus} ac = 0.5",
        f"alter {minus} ac = -0.5",
        "ac dec 10 100 2k",
        f"let c_each = {read}",
        "let c_mean = mean(c_each)*1e15",
        f'set {name} = "$&c_mean"',
    ]
    if flat:
        lines += [
            "let c_spread = abs(vecmax(c_each) - vecmin(c_each))/abs(mean(c_each))*100",
            'set spread = "$&c_spread"',
            "if $spread > 1",
            f'  echo "{name} is not flat from 100 Hz to 2 kHz ($spread %)"',
            "  quit 1",
            "end",
        ]
    if release:
        lines += [f"alter {plus} ac = 0", f"alter {minus} ac = 0"]
    return "\n".join(lines)


def network_deck(includes):
    return NETWORK_DECK.format(
        includes=includes,
        # S_I (up to 0.7 MOhm) is not small against Cs at 2 kHz
        cs=capacitance("cs", "vinp", "vinn", series=True),
        couple=capacitance("couple", "voutp", "voutn", flat=False),
        cx_sample=capacitance("cx_sample", "vxp", "vxn"),
        cfb40=capacitance("cfb40", "voutp", "voutn"),
        cx_amplify=capacitance("cx_amplify", "vxp", "vxn", release=False),
        cfb10=capacitance("cfb10", "voutp", "voutn", release=False),
    )


def charge_deck(includes, falls):
    text = circuit_of("benches/block/charge.sp")
    if text.count("foreach f 1 4") != 1:
        raise BenchError("charge.sp: expected one 'foreach f 1 4'")
    text = text.replace("foreach f 1 4", "foreach f " + " ".join(map(str, falls)))
    return f"* Dalia model: charge left on the summing nodes, as benches/block/charge.sp\n{includes}\n{text}\n.end\n"


TRANSISTOR_DECK = """\
* Dalia model: transistor gain at range 40
{includes}
.param fall=1

* supplies and bias
vdd     vdd  0    {{vdd}}
vss     vss  0    0
ibias   vdd  ibias 50n

* amplifier on its board
xh      sigp sign clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={{fall}}

* electrodes; the input of a frame steps in the amplify phase before it
vsigp   sigp 0 pwl({steps})
esign   sign 0 sigp 0 -1

* next-stage phases, clock and range pins as in the amp bench
vhold   hold  0 pulse(0 {{vdd}} 500u 5n 5n 100u 500u)
vholdb  holdb 0 pulse({{vdd}} 0 500u 5n 5n 100u 500u)
vclk    clks 0 pulse({{vdd}} 0 250u 5n 5n 250u 500u)
vrange  ranges 0 0

.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6
.nodeset v(xh.xdut.p1)={{vdd}} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={{vdd}} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={{vdd}}

.control
set num_threads=1
save xh.inp xh.inn outp outn xh.range xh.xdut.xp xh.xdut.xn
tran 20n {stop} 0 1u
let t_end = time[length(time) - 1]
if t_end < {stop_check}
  echo "the transient stopped early"
  quit 1
end
let vdiffin = v(xh.inp) - v(xh.inn)
let vdiffout = v(outp) - v(outn)
let vdiffx = v(xh.xdut.xp) - v(xh.xdut.xn)

let frames = {count}
let fin = vector(frames)
let fout = vector(frames)
let frange = vector(frames)
let k = 0
while k < frames
  let tsample = 500u*k + 250u
  let tend = 500u*(k + 1) - 50n
  meas tran vin_k find vdiffin at=$&tsample
  meas tran vout_k find vdiffout at=$&tend
  meas tran range_k find v(xh.range) at=$&tsample
  let fin[k] = vin_k
  let fout[k] = vout_k
  let frange[k] = range_k
  let k = k + 1
end

* in-loop OTA gain between the first two frames of opposite sign
meas tran out_pos find vdiffout at=999.95u
meas tran out_neg find vdiffout at=1499.95u
meas tran x_pos find vdiffx at=999.95u
meas tran x_neg find vdiffx at=1499.95u
let inloop_gain_db = db((out_pos - out_neg)/(x_pos - x_neg))
print inloop_gain_db

set table = $curplot
setplot new
let frame = vector({count})
setscale frame
let vin = {{$table}}.fin
let vout = {{$table}}.fout
let range = {{$table}}.frange
set wr_singlescale
set wr_vecnames
wrdata frames.txt vin vout range
.endc
.end
"""


def transistor_deck(includes):
    points = ["0 0"]
    for frame, level in enumerate(ELECTRODE_STEPS_V[1:], start=1):
        start = 500 * frame - 100
        points.append(f"{start - 1}u {points[-1].split()[1]}")
        points.append(f"{start}u {level}")
    steps = "  ".join(points)
    stop = 500 * len(ELECTRODE_STEPS_V)
    return TRANSISTOR_DECK.format(includes=includes, steps=steps, count=len(ELECTRODE_STEPS_V),
                                  stop=f"{stop}u", stop_check=f"{stop - 0.01}u")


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
        ngspice(folder, "ota", ota_deck(includes))
        ngspice(folder, "network", network_deck(includes))
        ngspice(folder, "charge", charge_deck(includes, CHARGE_FALLS))
        transistor = ngspice(folder, "transistor", transistor_deck(includes))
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
