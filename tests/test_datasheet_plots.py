# ---------------------------------------------------------------------------
# test_datasheet_plots.py   readers of the datasheet plot script
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402
from datasheet_plots import DataError  # noqa: E402

VDD = 1.2


# ---------------------------------------------------------------------------
# Run logs
# ---------------------------------------------------------------------------

def test_noise_terms_from_a_run_log():
    terms = plots.read_figures(CASES / "noise_run.log", list(plots.NOISE_TERMS))
    assert terms == {"reset_plate_uv": 180.121, "reset_node_uv": 205.995, "reset_uv": 61.9497,
                     "amplify_uv": 25.0824, "noise_uv": 66.834812185}


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(DataError, match=r"noise_garbled.log:6: noise_uv is not a number"):
        plots.read_figures(CASES / "noise_garbled.log", list(plots.NOISE_TERMS))


def test_a_figure_printed_twice_with_two_values_fails():
    with pytest.raises(DataError, match="noise_uv is printed twice"):
        plots.read_figures(CASES / "noise_twice.log", ["noise_uv"])


def test_a_figure_that_is_not_printed_fails():
    with pytest.raises(DataError, match="prints no offset_uv"):
        plots.read_figures(CASES / "noise_run.log", ["noise_uv", "offset_uv"])


def test_a_missing_run_log_fails():
    with pytest.raises(DataError, match="nothing.log is missing"):
        plots.read_figures(CASES / "nothing.log", ["noise_uv"])


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_loop_curve_and_its_phase_at_unity_gain():
    table = plots.read_table(CASES / "loop_0.txt", ("frequency", "loopdb", "loopdeg"))
    assert table.shape == (5, 3)
    phase = plots.wrapped_phase(table[:, 1], table[:, 2])
    # 270 deg at the crossing is -90 deg, so the margin is 90 deg, not 450
    assert phase[2] == pytest.approx(-90)
    assert phase[0] == pytest.approx(170.70876835 - 360)


def test_a_short_table_row_fails():
    with pytest.raises(DataError, match=r"loop_garbled.txt:3: expected 3 numbers"):
        plots.read_table(CASES / "loop_garbled.txt", ("frequency", "loopdb", "loopdeg"))


def test_a_table_with_other_columns_fails():
    with pytest.raises(DataError, match="must name the columns time vout"):
        plots.read_table(CASES / "loop_0.txt", ("time", "vout"))


def test_a_loop_that_never_reaches_unity_gain_fails():
    table = plots.read_table(CASES / "loop_no_crossing.txt", ("frequency", "loopdb", "loopdeg"))
    with pytest.raises(DataError, match="never falls through 0 dB"):
        plots.wrapped_phase(table[:, 1], table[:, 2])


def test_a_missing_table_fails():
    with pytest.raises(DataError, match="settle_wave.txt is missing"):
        plots.read_table(CASES / "settle_wave.txt", ("time", "vout"))


# ---------------------------------------------------------------------------
# Frames
# ---------------------------------------------------------------------------

def test_gain_and_frame_error_of_each_range():
    result = plots.range_figures(plots.read_table(CASES / "frames.txt"), VDD)
    assert result[40]["gain"] == pytest.approx(0.006444 / 1.62e-4)
    assert result[40]["error_pct"] == pytest.approx(0.5)
    assert result[10]["gain"] == pytest.approx(10.1)
    assert result[10]["error_pct"] == pytest.approx(0.45)


@pytest.mark.parametrize("errors", [(4e-3, 1e-3), (-1e-3, -4e-3)])
def test_the_worst_frame_of_a_range_is_taken_in_either_order(errors):
    rows = [[0, 9e-3, 0.36 + errors[0], 0], [1, -9e-3, -0.36 + errors[1], 0],
            [2, 36e-3, 0.36, VDD], [3, -36e-3, -0.36, VDD]]
    result = plots.range_figures(np.array(rows), VDD)
    assert result[40]["error_pct"] == pytest.approx(0.5)
    assert result[10]["error_pct"] == pytest.approx(0)


def test_a_range_without_frames_of_both_signs_fails():
    rows = [[0, 9e-3, 0.36, 0], [1, -9e-3, -0.36, 0], [2, 36e-3, 0.36, VDD]]
    with pytest.raises(DataError, match="both signs"):
        plots.range_figures(np.array(rows), VDD)


def test_a_missing_frame_table_fails():
    with pytest.raises(DataError, match="nothing.txt is missing"):
        plots.read_table(CASES / "nothing.txt")


# ---------------------------------------------------------------------------
# Charge, values and cells
# ---------------------------------------------------------------------------

def test_charge_left_on_each_summing_node():
    charge = plots.read_charge(CASES / "charge_run.log")
    assert charge == {1: {"cx_pf": 3.50324, "q_xn_fc": 0.125416, "q_xp_fc": 0.0959888},
                      4: {"cx_pf": 3.53482, "q_xn_fc": -0.15023, "q_xp_fc": 0.118416}}


def test_a_garbled_charge_line_fails():
    with pytest.raises(DataError, match=r"charge_garbled.log:2: unreadable charge line, expected 'fall F:"):
        plots.read_charge(CASES / "charge_garbled.log")


def test_a_log_without_charge_lines_fails():
    with pytest.raises(DataError, match="noise_run.log holds no 'fall F:"):
        plots.read_charge(CASES / "noise_run.log")


def test_offset_bounds_in_either_order():
    bounds = plots.offset_bounds(plots.read_values(CASES / "values.csv"))
    assert bounds == {("tt", 1): (-89.8, 96.8), ("ff_hot", 4): (-572.6, 637.5)}


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(DataError, match=r"values_garbled.csv:3: expected 5 fields with a number third"):
        plots.read_values(CASES / "values_garbled.csv")


def test_values_without_an_offset_row_fail():
    rows = [row for row in plots.read_values(CASES / "values.csv") if row[0] != "offset"]
    with pytest.raises(DataError, match="no offset row"):
        plots.offset_bounds(rows)


def test_extracted_and_schematic_cells():
    extracted = plots.read_cells(CASES / "cells_extracted.spice")
    schematic = plots.read_cells(CASES / "cells_schematic.spice")
    assert extracted == [("ota", True), ("network", True)]
    assert plots.describe_cells(extracted) == "OTA and network extracted"
    assert plots.describe_cells(schematic) == "schematic"
    assert plots.describe_cells([("ota", False), ("network", True)]) == "network extracted"


def test_a_garbled_cell_comment_fails():
    with pytest.raises(DataError, match=r"cells_garbled.spice:2: expected '\* CELL'"):
        plots.read_cells(CASES / "cells_garbled.spice")


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_limits_with_their_included_file():
    corners, rows = plots.read_limits(CASES / "config.toml")
    assert corners["tt"]["vdd"] == 1.2
    assert corners["ff_hot"]["vdd"] == 1.32
    assert rows["gain40"] == {"min": 39.2, "max": 40.8}
    assert plots.bound(rows, "noise", "max") == 120
    with pytest.raises(DataError, match="no min bound for the row noise"):
        plots.bound(rows, "noise", "min")


def test_project_limits_hold_every_bound_the_plots_draw():
    _, rows = plots.read_limits(plots.LIMITS)
    for name, key in (("gain40", "min"), ("gain10", "max"), ("function", "max"), ("offset", "max"),
                      ("offset_stretch", "max"), ("settle40", "max"), ("pm40", "min"), ("noise", "max")):
        plots.bound(rows, name, key)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def test_settling_error_leaves_the_drift_out():
    start, length, tau, final, rate = 750e-6, 1000e-6, 20e-6, 0.36, -120.0
    time = np.arange(2000) * 1e-6
    inside = time >= start
    vout = np.where(inside, final * (1 - np.exp(-(time - start) / tau)) + rate * (time - start), 0.0)
    elapsed, error = plots.settling_error(time, vout, start, length)
    at_end = final + rate * (length - 1e-6)
    assert elapsed[0] == pytest.approx(0)
    assert error[100] == pytest.approx(100 * final * np.exp(-100e-6 / tau) / at_end, rel=1e-6)
    assert error[250] == pytest.approx(100 * final * np.exp(-250e-6 / tau) / at_end, rel=1e-4)
    assert error[600] < 1e-7


def test_settling_error_outside_the_waveform_fails():
    time = np.arange(0, 1000e-6, 1e-6)
    with pytest.raises(DataError, match="does not cover"):
        plots.settling_error(time, np.zeros_like(time), 750e-6, 1000e-6)


def test_clock_rises_and_not_falls():
    index = np.arange(1000)
    time = index * 2e-6
    clock = np.where(index % 250 < 125, VDD, 0.0)
    rises = plots.clock_rises(time, clock, VDD)
    assert rises == pytest.approx([500e-6, 1000e-6, 1500e-6])


def test_model_record_pairs_each_output_with_the_frame_before():
    data = plots.model_data(CASES / "record.txt")
    assert data["frame_end_ms"] == pytest.approx([0.750001, 1.250001, 1.750001])
    assert data["gain"] == pytest.approx([40, 40, 10])
    assert list(data["valid"]) == [False, True, False]


def test_a_garbled_model_record_fails():
    with pytest.raises(DataError, match=r"record_garbled.txt:3: expected 6 numbers"):
        plots.model_data(CASES / "record_garbled.txt")


def test_a_missing_model_record_names_its_make_target():
    with pytest.raises(DataError, match="make build/logic/range_record.txt"):
        plots.model_data(CASES / "range_record.txt")


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def spec_folder(tmp_path):
    spec = tmp_path / "spec"
    for name in ("tt", "ss_cold", "ff_hot"):
        folder = spec / "noise" / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / "noise_run.log", folder / "run.log")
        shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")
    for name in ("tt_fall_1.0_sample_2", "tt_fall_1.0_sample_1", "tt_fall_4_sample_1"):
        folder = spec / "offset" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("offset_uv = 1.5\n")
    return spec


def test_bench_folders_by_corner_fall_and_sample(tmp_path):
    runs = plots.Runs([tmp_path / "other", spec_folder(tmp_path)])
    offset = runs.bench("offset")
    assert sorted(run[:3] for run in offset.runs) == [("tt", 1, 1), ("tt", 1, 2), ("tt", 4, 1)]
    noise = runs.bench("noise")
    assert noise.source("ss_cold") == "OTA and network extracted"
    assert noise.label() == f"signoff sim, {tmp_path}"


def test_a_missing_bench_names_the_commands_that_make_it(tmp_path):
    runs = plots.Runs([spec_folder(tmp_path)])
    with pytest.raises(DataError) as caught:
        runs.bench("settle")
    assert "signoff run signoff/dalia.toml" in str(caught.value)
    assert "signoff sim signoff/dalia.toml settle --corner tt" in str(caught.value)


def test_a_missing_corner_or_file_fails(tmp_path):
    noise = plots.Runs([spec_folder(tmp_path)]).bench("noise")
    with pytest.raises(DataError, match="no noise run at ff_cold"):
        noise.folder("ff_cold")
    with pytest.raises(DataError, match=r"tt/waves.txt is missing; .*signoff run"):
        noise.file("tt", "waves.txt")


def test_a_missing_sweep_names_its_command(tmp_path):
    with pytest.raises(DataError, match="signoff sim signoff/network.toml balance --corner tt,ss_cold,ff_hot"):
        plots.sweep_runs("balance", tmp_path, "balance")


def test_terminal_capacitance_over_the_band():
    band = plots.read_band(CASES / "band")
    assert band["band_mhz"] == (20, 1000)
    assert band["balance_pct"] == -4.5
    assert list(band["freq_mhz"]) == [20, 100, 1000]
    # X first, then the output: a swap would put 250 fF first
    assert list(band["cx_ff"]) == [260, 255, 238.75]
    assert list(band["cout_ff"]) == [250, 250, 250]


def test_a_band_table_that_starts_off_the_printed_band_fails():
    with pytest.raises(DataError, match="not the band of 10 to 1000 MHz"):
        plots.read_band(CASES / "band_wrong_end")


def test_a_band_table_whose_frequencies_do_not_rise_fails():
    with pytest.raises(DataError, match="the frequencies do not rise"):
        plots.read_band(CASES / "band_falling")


def test_a_band_without_its_table_fails(tmp_path):
    shutil.copy(CASES / "band" / "run.log", tmp_path / "run.log")
    with pytest.raises(DataError, match="balance_band.txt is missing"):
        plots.read_band(tmp_path)


# ---------------------------------------------------------------------------
# The script
# ---------------------------------------------------------------------------

def test_readers_load_without_matplotlib():
    code = ("import sys; sys.path.insert(0, 'scripts'); import datasheet_plots; "
            "assert 'matplotlib' not in sys.modules")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_missing_run_folder_fails_and_writes_no_plot(tmp_path):
    done = subprocess.run([sys.executable, "scripts/datasheet_plots.py", "--runs", str(tmp_path / "spec"),
                           "--only", "gain_error,noise", "--plots", str(tmp_path / "plots")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "gain_error: no amp bench run" in done.stderr
    assert "noise: no noise bench run" in done.stderr
    assert "signoff run signoff/dalia.toml" in done.stderr
    assert not (tmp_path / "plots").exists()


def test_an_unknown_plot_is_refused(tmp_path):
    done = subprocess.run([sys.executable, "scripts/datasheet_plots.py", "--only", "bode"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no plot bode" in done.stderr
