#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_params.py   channel model parameters from the block runs
# ---------------------------------------------------------------------------
"""Reads the logs of the OTA gain run, the network capacitance run and the
charge run at one corner and writes the parameter file of
model/dalia_model.sv, one 'name value' line each, in SI units."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SECANT_LEVEL_V = 0.36      # differential output of the OTA run's secant, each sign
GAIN_TERMS = 5             # 1/A as a power series in the differential output
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

OTA_FIGURES = ("a_secant_db", "ugf_khz", "cx_loop_pf", "gx_loop_ns")
NETWORK_FIGURES = ("cs_ff", "couple_ff", "cfb40_ff", "cfb10_ff", "cx_sample_ff", "cx_amplify_ff")


class ParameterError(Exception):
    pass


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no log at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ParameterError(f"{path} is empty")
    return text


def figures(text, names, source):
    """The last 'name = number' of each name; a missing or non-numeric one fails."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not lines:
            raise ParameterError(f"{source}: no line '{name} = number'")
        try:
            value = float(lines[-1])
        except ValueError:
            raise ParameterError(f"{source}: {name} reads '{lines[-1]}', not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{source}: {name} is {value}")
        found[name] = value
    return found


def gain_profile(text, source):
    """(differential output in V, gain in dB) from the 'profile swing S gain_db G' lines.

    S is one output against VCM, so the differential output is 2 S."""
    rows = [line for line in text.splitlines() if line.strip().startswith("profile")]
    pattern = re.compile(rf"\s*profile swing ({NUMBER}) gain_db ({NUMBER})\s*$")
    points = []
    for line in rows:
        match = pattern.match(line)
        if not match:
            raise ParameterError(f"{source}: unreadable profile line: {line.strip()}")
        points.append((2 * float(match[1]), float(match[2])))
    if len(points) < GAIN_TERMS:
        raise ParameterError(f"{source}: {len(points)} profile points, at least {GAIN_TERMS} needed")
    output, gain_db = np.array(points).T
    if not (np.any(output > 0) and np.any(output < 0)):
        raise ParameterError(f"{source}: the profile needs outputs of both signs")
    if len(set(output)) != len(output):
        raise ParameterError(f"{source}: a profile output appears twice")
    return output, gain_db


def charge_lines(text, source):
    """{fall: {cx_pf, q_xn_fc, q_xp_fc}} from the charge run's 'fall F: ...' lines."""
    pattern = re.compile(rf"\s*fall (\d+): cx_pf ({NUMBER}) q_xn_fc ({NUMBER}) q_xp_fc ({NUMBER})\s*$")
    result = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip().startswith("fall "):
            continue
        match = pattern.match(line)
        if not match:
            raise ParameterError(f"{source}:{number}: unreadable charge line, expected "
                                 f"'fall F: cx_pf C q_xn_fc Q q_xp_fc Q', read: {line.strip()}")
        fall = int(match[1])
        if fall in result:
            raise ParameterError(f"{source}:{number}: fall {fall} is printed twice")
        result[fall] = {"cx_pf": float(match[2]), "q_xn_fc": float(match[3]), "q_xp_fc": float(match[4])}
    if not result:
        raise ParameterError(f"{source} holds no 'fall F: cx_pf ... q_xn_fc ... q_xp_fc ...' line")
    return result


def injected_charges(text, source):
    """{fall: Q(XP) - Q(XN) in C} from the charge run's 'fall F: ...' lines."""
    return {fall: (row["q_xp_fc"] - row["q_xn_fc"]) * 1e-15 for fall, row in charge_lines(text, source).items()}


# ---------------------------------------------------------------------------
# Gain against output
# ---------------------------------------------------------------------------

def power_integral(coefficients, low, high):
    return sum(c * (high ** (k + 1) - low ** (k + 1)) / (k + 1) for k, c in enumerate(coefficients))


def fit_inverse_gain(output, gain_db, secant_db, level=SECANT_LEVEL_V):
    """Power series of 1/A against differential output.

    A least-squares fit of the profile gives the shape. Its constant term
    is then moved so that the integral of 1/A from -level to +level equals
    2 level / A_secant, the summing-node step that the OTA run measured
    between the two signs."""
    output = np.asarray(output, dtype=float)
    inverse = 10 ** (-np.asarray(gain_db, dtype=float) / 20)
    coefficients = np.polynomial.polynomial.polyfit(output, inverse, GAIN_TERMS - 1)
    target = 2 * level * 10 ** (-secant_db / 20)
    coefficients[0] += (target - power_integral(coefficients, -level, level)) / (2 * level)
    span = np.linspace(output.min(), output.max(), 201)
    if np.any(np.polynomial.polynomial.polyval(span, coefficients) <= 0):
        raise ParameterError("the fitted 1/A is not positive over the profile")
    return [float(c) for c in coefficients]


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def parameters(ota_text, network_text, charge_text, temperature_c, fall=1):
    """The model's parameters, in the order of the file."""
    ota = figures(ota_text, OTA_FIGURES, "OTA run")
    network = {name: value * 1e-15 for name, value in figures(network_text, NETWORK_FIGURES, "capacitance run").items()}
    charges = injected_charges(charge_text, "charge run")
    if fall not in charges:
        raise ParameterError(f"charge run: no charge at fall {fall} (has {sorted(charges)})")
    output, gain_db = gain_profile(ota_text, "OTA run")

    cs = network["cs_ff"]
    couple = network["couple_ff"]
    cf = network["cfb40_ff"] - couple
    cf2 = network["cfb10_ff"] - network["cfb40_ff"]
    cx = network["cx_amplify_ff"]
    c_ota = ota["cx_loop_pf"] * 1e-12 - cx
    for name, value in (("cs", cs), ("cf", cf), ("cf2", cf2), ("cx", cx)):
        if value <= 0:
            raise ParameterError(f"capacitance run: {name} comes out at {value:.4g} F")
    if abs(couple) > cf / 10:
        raise ParameterError(f"capacitance run: the coupling to the outputs ({couple:.4g} F) is not small against Cf")
    if c_ota < -0.01 * cx:
        raise ParameterError(f"the OTA run reads {c_ota:.4g} F less on X than the network alone")
    if ota["ugf_khz"] <= 0 or ota["gx_loop_ns"] < 0:
        raise ParameterError("OTA run: ugf_khz must be positive and gx_loop_ns not negative")

    kelvin = temperature_c + KELVIN
    if kelvin <= 0:
        raise ParameterError(f"temperature {temperature_c} C is below absolute zero")
    ktc_rms = math.sqrt(2 * BOLTZMANN * kelvin * (network["cx_sample_ff"] + c_ota)) / cs

    values = {"cs": cs, "cf": cf, "cf2": cf2, "c_couple": couple, "cx": cx, "c_ota": c_ota}
    for k, c in enumerate(fit_inverse_gain(output, gain_db, ota["a_secant_db"])):
        values[f"inv_gain_{k}"] = c
    values |= {
        "f_unity": ota["ugf_khz"] * 1e3,
        "g_x": ota["gx_loop_ns"] * 1e-9,
        "q_inject": charges[fall],
        "temperature": temperature_c,
        "ktc_rms": ktc_rms,
    }
    return values, charges


def write_parameters(path, values, heading):
    lines = [f"# {line}" for line in heading]
    lines += [f"{name:<12} {value:.9e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ota", required=True, help="log of the OTA gain run")
    parser.add_argument("--caps", required=True, help="log of the network capacitance run")
    parser.add_argument("--charge", required=True, help="log of the charge run")
    parser.add_argument("--temp", required=True, type=float, help="corner temperature in C")
    parser.add_argument("--fall", type=int, default=1, help="fall setting whose charge the model takes")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv[1:])
    try:
        values, charges = parameters(read_log(args.ota), read_log(args.caps), read_log(args.charge), args.temp, args.fall)
    except ParameterError as error:
        print(f"Error: model_params.py: {error}")
        return 1
    heading = [f"written by scripts/model_params.py from {args.ota}, {args.caps} and {args.charge}",
               f"q_inject at fall {args.fall}"]
    write_parameters(args.out, values, heading)
    for fall, charge in sorted(charges.items()):
        print(f"q_inject_fall{fall}_fc = {charge * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
