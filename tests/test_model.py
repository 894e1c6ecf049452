# ---------------------------------------------------------------------------
# test_model.py   model parameters, THD and the channel model
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402
import thd  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------------
# Logs as the block runs print them
# ---------------------------------------------------------------------------

def profile_lines(inverse):
    lines = []
    for swing in (0.05, 0.1, 0.15, 0.2, -0.05, -0.1, -0.15, -0.2):
        gain_db = -20 * math.log10(inverse(2 * swing))
        lines.append(f"a_profile           =  {1 / inverse(2 * swing):.6e}")
        lines.append(f"profile swing {swing} gain_db {gain_db:.12g}")
    return lines


def secant_db(coefficients, level=0.36):
    integral = sum(c * (level ** (k + 1) - (-level) ** (k + 1)) / (k + 1) for k, c in enumerate(coefficients))
    return 20 * math.log10(2 * level / integral)


def ota_log(coefficients, secant=None, cx_loop_pf=6.910, gx_loop_ns=0.58, ugf_khz=392.5):
    inverse = lambda v: sum(c * v ** k for k, c in enumerate(coefficients))  # noqa: E731
    lines = ["i_ota_na = 5.2778e+02", *profile_lines(inverse),
             f"a_secant_db = {secant if secant is not None else secant_db(coefficients):.12e}",
             "a_min_db = 8.47e+01", f"ugf_khz = {ugf_khz}",
             f"cx_loop_pf = {cx_loop_pf}", f"gx_loop_ns = {gx_loop_ns}", "cfb_loop_ff = 152.6"]
    return "\n".join(lines) + "\n"


NETWORK_LOG = """\
vcm_v = 0.6166
cs_ff = 6100.0
couple_ff = 0.05
cfb40_ff = 152.55
cfb10_ff = 610.35
cx_sample_ff = 6820.0
cx_amplify_ff = 6822.0
gx_network_ns = 0.063
"""

CHARGE_LOG = """\
xn_before           =  5.558509e-01
fall 1: cx_pf 3.50324 q_xn_fc 0.125 q_xp_fc 0.096
fall 4: cx_pf 3.53482 q_xn_fc 0.150 q_xp_fc 0.118
"""

FLAT = [1 / 20000, 0, 0, 0, 0]


# ---------------------------------------------------------------------------
# Gain against output
# ---------------------------------------------------------------------------

def test_gain_fit_recovers_a_known_curve():
    known = [4.5e-5, 0, 5e-4, 0, 0]
    output, gain_db = model_params.gain_profile(ota_log(known), "test")
    fitted = model_params.fit_inverse_gain(output, gain_db, secant_db(known))
    assert fitted == pytest.approx(known, abs=1e-11)


def test_gain_fit_keeps_the_sign_of_an_odd_term():
    known = [4.5e-5, 3e-5, 5e-4, 0, 0]
    output, gain_db = model_params.gain_profile(ota_log(known), "test")
    fitted = model_params.fit_inverse_gain(output, gain_db, secant_db(known))
    assert fitted[1] == pytest.approx(3e-5, rel=1e-6)
    mirrored = [4.5e-5, -3e-5, 5e-4, 0, 0]
    output, gain_db = model_params.gain_profile(ota_log(mirrored), "test")
    assert model_params.fit_inverse_gain(output, gain_db, secant_db(mirrored))[1] == pytest.approx(-3e-5, rel=1e-6)


def test_secant_sets_the_mean_of_the_curve():
    output, gain_db = model_params.gain_profile(ota_log(FLAT), "test")
    fitted = model_params.fit_inverse_gain(output, gain_db, 80.0)
    assert fitted[0] == pytest.approx(1e-4, rel=1e-9)
    assert fitted[2] == pytest.approx(0, abs=1e-12)


def test_profile_output_is_twice_the_swing():
    output, _ = model_params.gain_profile(ota_log(FLAT), "test")
    assert sorted(output) == pytest.approx([-0.4, -0.3, -0.2, -0.1, 0.1, 0.2, 0.3, 0.4])


# ---------------------------------------------------------------------------
# Capacitances, charge and kT/C
# ---------------------------------------------------------------------------

def test_parameters_from_made_up_logs():
    values, charges = model_params.parameters(ota_log(FLAT), NETWORK_LOG, CHARGE_LOG, 27.0)
    assert values["cs"] == pytest.approx(6100e-15)
    assert values["c_couple"] == pytest.approx(0.05e-15)
    assert values["cf"] == pytest.approx(152.5e-15)
    assert values["cf2"] == pytest.approx(457.8e-15)
    assert values["cx"] == pytest.approx(6822e-15)
    assert values["c_ota"] == pytest.approx(88e-15)
    assert values["f_unity"] == pytest.approx(392.5e3)
    assert values["g_x"] == pytest.approx(0.58e-9)
    assert values["q_inject"] == pytest.approx(-0.029e-15)
    assert charges[4] == pytest.approx(-0.032e-15)
    assert values["ktc_rms"] == pytest.approx(math.sqrt(2 * BOLTZMANN * 300.15 * 6908e-15) / 6100e-15)
    assert values["ktc_rms"] == pytest.approx(39.2e-6, rel=2e-3)


def test_charge_follows_the_chosen_fall_and_sign():
    values, _ = model_params.parameters(ota_log(FLAT), NETWORK_LOG, CHARGE_LOG, 27.0, fall=4)
    assert values["q_inject"] == pytest.approx(-0.032e-15)
    swapped = CHARGE_LOG.replace("q_xn_fc 0.125 q_xp_fc 0.096", "q_xn_fc 0.096 q_xp_fc 0.125")
    values, _ = model_params.parameters(ota_log(FLAT), NETWORK_LOG, swapped, 27.0)
    assert values["q_inject"] == pytest.approx(0.029e-15)


def test_ktc_follows_temperature():
    cold, _ = model_params.parameters(ota_log(FLAT), NETWORK_LOG, CHARGE_LOG, 0.0)
    hot, _ = model_params.parameters(ota_log(FLAT), NETWORK_LOG, CHARGE_LOG, 70.0)
    assert hot["ktc_rms"] / cold["ktc_rms"] == pytest.approx(math.sqrt(343.15 / 273.15))


def test_written_file_reads_back(tmp_path):
    values, _ = model_params.parameters(ota_log(FLAT), NETWORK_LOG, CHARGE_LOG, 27.0)
    path = tmp_path / "model.params"
    model_params.write_parameters(path, values, ["test"])
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert {name: float(value) for name, value in rows} == pytest.approx(values)


@pytest.mark.parametrize("network, ota, charge, message", [
    (NETWORK_LOG.replace("cs_ff = 6100.0\n", ""), None, CHARGE_LOG, "cs_ff"),
    (NETWORK_LOG.replace("cfb10_ff = 610.35", "cfb10_ff = failed"), None, CHARGE_LOG, "cfb10_ff"),
    (NETWORK_LOG.replace("cfb40_ff = 152.55", "cfb40_ff = 0.04"), None, CHARGE_LOG, "cf"),
    (NETWORK_LOG, "no_secant", CHARGE_LOG, "a_secant_db"),
    (NETWORK_LOG, "bad_profile", CHARGE_LOG, "profile"),
    (NETWORK_LOG, "no_profile", CHARGE_LOG, "profile"),
    (NETWORK_LOG, None, "xn_before = 0.5\n", "fall"),
    (NETWORK_LOG, None, CHARGE_LOG.replace("q_xp_fc 0.096", "q_xp_fc nan"), "charge line"),
])
def test_garbled_logs_fail(network, ota, charge, message):
    text = ota_log(FLAT)
    if ota == "no_secant":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("a_secant_db"))
    elif ota == "bad_profile":
        text = text.replace("profile swing 0.1 gain_db", "profile swing 0.1 gain")
    elif ota == "no_profile":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("profile"))
    with pytest.raises(model_params.ParameterError, match=message):
        model_params.parameters(text, network, charge, 27.0)


def test_missing_log_fails_with_a_message(tmp_path, capsys):
    (tmp_path / "ota.log").write_text(ota_log(FLAT))
    (tmp_path / "charge.log").write_text(CHARGE_LOG)
    status = model_params.main(["model_params.py", "--ota", str(tmp_path / "ota.log"), "--caps", str(tmp_path / "none.log"),
                                "--charge", str(tmp_path / "charge.log"), "--temp", "27", "--out", str(tmp_path / "p")])
    assert status == 1
    assert "none.log" in capsys.readouterr().out
    assert not (tmp_path / "p").exists()


def test_command_line_writes_the_file(tmp_path, capsys):
    for name, text in (("ota.log", ota_log(FLAT)), ("caps.log", NETWORK_LOG), ("charge.log", CHARGE_LOG)):
        (tmp_path / name).write_text(text)
    status = model_params.main(["model_params.py", "--ota", str(tmp_path / "ota.log"), "--caps", str(tmp_path / "caps.log"),
                                "--charge", str(tmp_path / "charge.log"), "--temp", "27", "--out", str(tmp_path / "p")])
    assert status == 0
    assert "q_inject_fall1_fc = -0.029" in capsys.readouterr().out
    assert "cf2" in (tmp_path / "p").read_text()


# ---------------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------------

def tone(cycles=37, samples=4096, h2_db=None, h3_db=None):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = 0.4 * np.sin(phase)
    if h2_db is not None:
        record += 0.4 * 10 ** (h2_db / 20) * np.cos(2 * phase)
    if h3_db is not None:
        record += 0.4 * 10 ** (h3_db / 20) * np.sin(3 * phase + 0.3)
    return record


def test_known_second_and_third_harmonics():
    ratios = thd.harmonic_powers(tone(h2_db=-50, h3_db=-62))
    assert 10 * np.log10(ratios[2]) == pytest.approx(-50, abs=0.01)
    assert 10 * np.log10(ratios[3]) == pytest.approx(-62, abs=0.01)
    expected = 10 * np.log10(10 ** -5 + 10 ** -6.2)
    assert thd.thd_db(tone(h2_db=-50, h3_db=-62)) == pytest.approx(expected, abs=0.01)


def test_harmonics_in_either_order():
    assert thd.thd_db(tone(h2_db=-62, h3_db=-50)) == pytest.approx(thd.thd_db(tone(h2_db=-50, h3_db=-62)), abs=0.01)


def test_pure_sine_has_no_distortion():
    assert thd.thd_db(tone()) < -200


def test_noise_floor_of_white_noise():
    generator = np.random.default_rng(1)
    samples = 20000
    record = tone(cycles=400, samples=samples) + generator.normal(0, 1e-3, samples)
    # noise power a bin against the tone: 4 sigma^2 / (N A^2), four bins
    expected = 4 * 4 * 1e-6 / (samples * 0.16)
    assert thd.noise_floor(record, 400) == pytest.approx(expected, rel=0.1)


def test_record_that_is_not_coherent_fails():
    phase = 2 * np.pi * 37.5 * np.arange(4096) / 4096
    with pytest.raises(thd.DistortionError, match="coherent"):
        thd.harmonic_powers(np.sin(phase))


def test_harmonic_above_nyquist_fails():
    with pytest.raises(thd.DistortionError, match="Nyquist"):
        thd.harmonic_powers(tone(cycles=450, samples=4096))


def test_wrong_expected_cycles_fail():
    with pytest.raises(thd.DistortionError, match="bin"):
        thd.harmonic_powers(tone(cycles=37), cycles=38)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "record.txt"
    path.write_text("".join(f"0.0 0 {value:.12e}\n" for value in tone(h2_db=-50)))
    assert thd.main(["thd.py", str(path), "--column", "3", "--cycles", "37"]) == 0
    out = capsys.readouterr().out
    assert "thd_db = -50.00" in out


@pytest.mark.parametrize("text", ["", "0.1 0 abc\n", "0.1 0\n" * 100])
def test_garbled_record_fails(tmp_path, capsys, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    assert thd.main(["thd.py", str(path), "--column", "3"]) == 1
    assert "Error: thd.py" in capsys.readouterr().out


def test_missing_record_fails(tmp_path, capsys):
    assert thd.main(["thd.py", str(tmp_path / "none.txt")]) == 1
    assert "no record" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Channel model in Icarus
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model" / "dalia_model.sv"),
                    str(ROOT / "model" / "model_tb.sv")], check=True)
    return path


def run(image, tmp_path, frames, *plusargs):
    stimulus = tmp_path / "stimulus.txt"
    out = tmp_path / "out.txt"
    stimulus.write_text("".join(f"{vin:.12e} {level}\n" for vin, level in frames))
    done = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+out={out}", *plusargs],
                          capture_output=True, text=True)
    return done, (np.loadtxt(out, ndmin=2) if done.returncode == 0 else None)


FRAMES = [(9e-3, 0), (-9e-3, 0), (4.5e-3, 0), (36e-3, 1), (-36e-3, 1)]


def test_ideal_ota_gives_the_capacitor_ratio(image, tmp_path):
    done, table = run(image, tmp_path, FRAMES, f"+params={CASES / 'model_ideal.params'}", "+noise=0")
    assert done.returncode == 0, done.stdout
    assert table[:, 0] == pytest.approx([vin for vin, _ in FRAMES])
    assert table[:, 1].tolist() == [0, 0, 0, 1, 1]
    gains = np.where(table[:, 1] == 0, 40.0, 10.0)
    assert table[:, 2] == pytest.approx(gains * table[:, 0], rel=1e-12)


def test_finite_gain_gives_the_closed_loop_error(image, tmp_path):
    done, table = run(image, tmp_path, FRAMES, f"+params={CASES / 'model_finite_gain.params'}", "+noise=0")
    assert done.returncode == 0, done.stdout
    gain40 = 40 / (1 + 6.6e-12 / (1e4 * 1.5e-13))
    gain10 = 10 / (1 + 6.6e-12 / (1e4 * 6.0e-13))
    gains = np.where(table[:, 1] == 0, gain40, gain10)
    assert table[:, 2] == pytest.approx(gains * table[:, 0], rel=1e-9)
    assert gain40 == pytest.approx(39.825, abs=1e-3)


def test_gain_curve_is_integrated_over_the_swing(image, tmp_path):
    done, table = run(image, tmp_path, FRAMES[:2], f"+params={CASES / 'model_curved.params'}", "+noise=0")
    assert done.returncode == 0, done.stdout
    for vin, vout in zip(table[:, 0], table[:, 2]):
        # 1.5e-13 v + 6.6e-12 (1e-4 v + 2.5e-5 v^2 + 1e-3 v^3 / 3) = 6e-12 vin
        cubic = [6.6e-12 * 1e-3 / 3, 6.6e-12 * 2.5e-5, 1.5e-13 + 6.6e-12 * 1e-4, -6e-12 * vin]
        roots = [r.real for r in np.roots(cubic) if abs(r.imag) < 1e-12 and abs(r.real) < 1]
        assert vout == pytest.approx(roots[0], rel=1e-9)
    assert table[0, 2] != pytest.approx(-table[1, 2], rel=1e-6)


def test_leak_of_the_summing_node_lowers_the_gain(image, tmp_path):
    done, table = run(image, tmp_path, FRAMES[:2], f"+params={CASES / 'model_leak.params'}", "+noise=0")
    assert done.returncode == 0, done.stdout
    loss = 1e-9 / (2 * np.pi * 1.5e-13 * 1e6)
    assert table[:, 2] == pytest.approx(40 * (1 - loss) * table[:, 0], rel=1e-9)
    assert loss == pytest.approx(1.061e-3, rel=1e-3)


def test_noise_follows_ktc_and_seed(image, tmp_path):
    frames = [(0.0, 0)] * 4000
    params = f"+params={CASES / 'model_noise.params'}"
    done, first = run(image, tmp_path, frames, params, "+seed=3")
    assert done.returncode == 0, done.stdout
    assert np.std(first[:, 2]) == pytest.approx(40 * 100e-6, rel=0.05)
    _, again = run(image, tmp_path, frames, params, "+seed=3")
    _, other = run(image, tmp_path, frames, params, "+seed=4")
    _, quiet = run(image, tmp_path, frames, params, "+seed=3", "+noise=0")
    assert np.array_equal(first[:, 2], again[:, 2])
    assert not np.array_equal(first[:, 2], other[:, 2])
    assert np.all(quiet[:, 2] == 0)


def test_defaults_run_without_a_parameter_file(image, tmp_path):
    done, table = run(image, tmp_path, FRAMES, "+noise=0")
    assert done.returncode == 0, done.stdout
    gains = np.where(table[:, 1] == 0, 40.0, 10.0)
    assert table[:, 2] == pytest.approx(gains * table[:, 0], rel=1e-3)


@pytest.mark.parametrize("text, message", [
    ("cs 6e-12\nbogus 1\n", "unknown parameter bogus"),
    ("cs 6e-12 pF\n", "expected 'name value'"),
    ("cs 0\n", "must be positive"),
])
def test_bad_parameter_file_fails(image, tmp_path, text, message):
    path = tmp_path / "bad.params"
    path.write_text(text)
    done, _ = run(image, tmp_path, FRAMES, f"+params={path}")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_missing_parameter_file_fails(image, tmp_path):
    done, _ = run(image, tmp_path, FRAMES, f"+params={tmp_path / 'none.params'}")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_garbled_stimulus_fails(image, tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("9e-3 0\nabc 1\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+out={tmp_path / 'out.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "expected 'vin range'" in done.stdout + done.stderr

# ---------------------------------------------------------------------------
# Capacitance reads of the model bench, on a known network in ngspice
# ---------------------------------------------------------------------------

def network_read(name):
    """The control lines of one read of the model bench's network deck."""
    lines = (ROOT / "benches" / "block" / "model_network.sp").read_text().splitlines()
    start = lines.index(f"* read {name}")
    end = lines.index("", start)
    return "\n".join(lines[start:end])


def read_cs(tmp_path, lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / "cs_behind_switch.sp").read_text().replace("READ", lines)
    (tmp_path / "read.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(tmp_path)})
    return done.returncode, done.stdout


def test_series_read_gives_cs_behind_a_weak_switch(tmp_path):
    code, out = read_cs(tmp_path, network_read("cs"))
    value = [line for line in out.splitlines() if line.startswith("cs_ff")]
    assert code == 0 and value, out
    # 6 pF within 0.1 %: a factor of 2 or a swapped sign shows at once
    assert float(value[0].split("=")[1]) == pytest.approx(6000, rel=1e-3)


def test_admittance_read_of_cs_behind_a_weak_switch_is_not_flat(tmp_path):
    # the admittance read of the feedback capacitance, driven from the pins
    lines = network_read("cfb40").replace("voutp", "vinp").replace("voutn", "vinn").replace("cfb40", "cs")
    code, out = read_cs(tmp_path, lines)
    assert code != 0
    assert "cs is not flat from 100 Hz to 2 kHz" in out


def test_model_bench_includes_every_block_of_the_top_cell():
    included = {line.split()[1] for line in (ROOT / "spice" / "dalia.sp").read_text().splitlines()
                if line.lower().startswith(".include")}
    assert included == set(model_bench.BLOCKS) | {f"{cell}.sp" for cell in model_bench.DRAWN}
