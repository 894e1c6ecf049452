# ---------------------------------------------------------------------------
# test_frames.py   frame table measurement of the amp bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frames  # noqa: E402

VDD = 1.2


def table(rows):
    return np.array([[index, *row] for index, row in enumerate(rows)], dtype=float)


def amplifier(vin, level, gain40=40.0, gain10=10.0, offset=0.0):
    gain = gain40 if level == 0 else gain10
    return [vin, gain * (vin + offset), VDD * level]


def test_known_gains_and_offsets():
    rows = [amplifier(v, 0, 39.6, 10.05, 150e-6) for v in (9e-3, -9e-3, 4e-3)]
    rows += [amplifier(v, 1, 39.6, 10.05, 150e-6) for v in (36e-3, -36e-3)]
    result = frames.figures(table(rows), VDD)
    assert result["gain40"] == pytest.approx(39.6, rel=1e-6)
    assert result["gain10"] == pytest.approx(10.05, rel=1e-6)
    assert result["offset40_uv"] == pytest.approx(150, abs=0.01)
    assert result["offset10_uv"] == pytest.approx(150, abs=0.01)


def test_inverting_amplifier_reads_negative():
    rows = [amplifier(v, 0, -40.0, -10.0) for v in (9e-3, -9e-3)]
    rows += [amplifier(v, 1, -40.0, -10.0) for v in (36e-3, -36e-3)]
    result = frames.figures(table(rows), VDD)
    assert result["gain40"] == pytest.approx(-40.0)
    assert result["gain10"] == pytest.approx(-10.0)
    assert result["error_pct"] == pytest.approx(2 * 0.36 / 0.8 * 100)


def test_frame_error_takes_the_worst_frame_in_either_order():
    good = [amplifier(v, 0) for v in (9e-3, -9e-3)] + [amplifier(v, 1) for v in (36e-3, -36e-3)]
    small, large = list(good[0]), list(good[2])
    small[1] += 4e-3
    large[1] -= 12e-3
    first = frames.figures(table([small, good[1], large, good[3]]), VDD)
    second = frames.figures(table([large, good[3], small, good[1]]), VDD)
    assert first["error_pct"] == pytest.approx(12e-3 / 0.8 * 100)
    assert second["error_pct"] == pytest.approx(12e-3 / 0.8 * 100)


def test_range_follows_the_pin_at_sampling():
    rows = [amplifier(v, 0) for v in (9e-3, -9e-3, 4e-3)] + [amplifier(v, 1) for v in (36e-3, -36e-3)]
    assert frames.figures(table(rows), VDD)["error_pct"] == pytest.approx(0.0, abs=1e-9)
    rows[2][2] = VDD
    assert frames.figures(table(rows), VDD)["error_pct"] == pytest.approx((40 - 10) * 4e-3 / 0.8 * 100)


def test_one_sign_only_fails():
    rows = [amplifier(v, 0) for v in (9e-3, 4e-3)] + [amplifier(v, 1) for v in (36e-3, -36e-3)]
    with pytest.raises(frames.FrameError):
        frames.figures(table(rows), VDD)


def test_range_between_levels_fails():
    rows = [amplifier(v, 0) for v in (9e-3, -9e-3)] + [amplifier(v, 1) for v in (36e-3, -36e-3)]
    rows[1][2] = VDD / 2
    with pytest.raises(frames.FrameError):
        frames.figures(table(rows), VDD)


def write(path, text):
    path.write_text(text)
    return path


def test_reads_a_written_table(tmp_path):
    text = "frame vin vout range\n0 9e-3 0.36 0\n1 -9e-3 -0.36 0\n2 36e-3 0.36 1.2\n3 -36e-3 -0.36 1.2\n"
    result = frames.figures(frames.read_frames(write(tmp_path / "frames.txt", text)), VDD)
    assert result["gain40"] == pytest.approx(40.0)
    assert result["gain10"] == pytest.approx(10.0)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(frames.FrameError):
        frames.read_frames(tmp_path / "absent.txt")
    assert frames.main(["frames.py", str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("text", [
    "",
    "frame vin vout\n0 1 2\n",
    "frame vin vout range\n0 9e-3 0.36\n",
    "frame vin vout range\n0 9e-3 abc 0\n",
    "frame vin vout range\n0 9e-3 nan 0\n",
    "frame vin vout range\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(frames.FrameError):
        frames.read_frames(write(tmp_path / "frames.txt", text))
