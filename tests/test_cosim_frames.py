# ---------------------------------------------------------------------------
# test_cosim_frames.py   frame table measurement of the cosim bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cosim_frames  # noqa: E402
from frames import FrameError  # noqa: E402

VDD = 1.2

# RANGE_REQ before each CLK rise, as the cosim bench steps it
REQUEST = [0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0]
INPUT = [9e-3, -9e-3, 9e-3, -9e-3, 36e-3, -36e-3, 36e-3, -9e-3, 9e-3, 9e-3,
         -9e-3, 36e-3, 36e-3, -9e-3, 9e-3, 36e-3, -36e-3, 9e-3, -9e-3]


def controller(request):
    """RANGE and VALID of a correct controller, frame by frame."""
    ranges = [0, 0] + list(request[1:-1])
    valid = [0] * 9 + [int(ranges[k] == ranges[k - 1]) for k in range(9, len(request))]
    return ranges, valid


def table(ranges=None, valid=None, gain40=40.0, gain10=10.0, errors=None):
    want_ranges, want_valid = controller(REQUEST)
    ranges = want_ranges if ranges is None else ranges
    valid = want_valid if valid is None else valid
    rows = []
    for frame, vin in enumerate(INPUT):
        gain = gain40 if ranges[frame] == 0 else gain10
        vout = gain * vin + (errors or {}).get(frame, 0.0)
        rows.append([frame, vin, vout, VDD * ranges[frame], VDD * valid[frame], VDD * REQUEST[frame]])
    return np.array(rows)


def write(path, rows, header=" ".join(cosim_frames.COLUMNS)):
    lines = [header] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_correct_controller_has_no_errors():
    result = cosim_frames.figures(table(), VDD)
    assert result["valid_errors"] == 0
    assert result["range_errors"] == 0
    assert result["valid_frames"] == 6
    assert result["error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["gain40"] == pytest.approx(40.0)
    assert result["gain10"] == pytest.approx(10.0)


def test_valid_a_frame_early_after_reset_counts_one():
    _, valid = controller(REQUEST)
    valid[8] = 1
    assert cosim_frames.figures(table(valid=valid), VDD)["valid_errors"] == 1


def test_valid_kept_high_in_a_range_change_frame_counts_one():
    _, valid = controller(REQUEST)
    assert valid[11] == 0
    valid[11] = 1
    assert cosim_frames.figures(table(valid=valid), VDD)["valid_errors"] == 1


def test_single_flop_latency_moves_every_range_change():
    result = cosim_frames.figures(table(ranges=list(REQUEST)), VDD)
    assert result["range_errors"] == 6


def test_frame_error_is_the_worst_marked_frame_in_either_order():
    small, large = 0.8e-3, 4.0e-3
    first = cosim_frames.figures(table(errors={9: large, 18: small}), VDD)
    second = cosim_frames.figures(table(errors={9: small, 18: -large}), VDD)
    assert first["error_pct"] == pytest.approx(0.5)
    assert second["error_pct"] == pytest.approx(0.5)


def test_error_in_an_unmarked_frame_is_not_judged():
    result = cosim_frames.figures(table(errors={11: 0.1}), VDD)
    assert result["error_pct"] == pytest.approx(0, abs=1e-9)


def test_valid_never_high_fails():
    with pytest.raises(FrameError, match="VALID never rose"):
        cosim_frames.figures(table(valid=[0] * len(INPUT)), VDD)


def test_too_few_frames_fail():
    with pytest.raises(FrameError, match="leave none"):
        cosim_frames.figures(table()[:9], VDD)


def test_missing_file_fails(tmp_path):
    assert cosim_frames.main(["cosim_frames.py", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path, capsys):
    rows = table()
    path = write(tmp_path / "frames.txt", rows)
    path.write_text(path.read_text().replace(f"{rows[3][2]:.9g}", "nan?", 1))
    assert cosim_frames.main(["cosim_frames.py", str(path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "frames.txt", table(), header="frame vin vout range")
    assert cosim_frames.main(["cosim_frames.py", str(path)]) == 1


def test_good_file_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "frames.txt", table())
    assert cosim_frames.main(["cosim_frames.py", str(path)]) == 0
    assert "valid_errors = 0" in capsys.readouterr().out
