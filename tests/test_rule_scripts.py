# ---------------------------------------------------------------------------
# test_rule_scripts.py   LU.b and wide-line spacing rule scripts
# ---------------------------------------------------------------------------
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LUB = ROOT / "scripts" / "rule_lub.py"
WIDESPACE = ROOT / "scripts" / "rule_widespace.py"

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOP2   = (134, 0)


# ---------------------------------------------------------------------------
# Layout and run helpers
# ---------------------------------------------------------------------------

def write_gds(path, shapes, name="top"):
    """shapes: (layer, box in um) or (layer, list of points in um)"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, shape in shapes:
        if isinstance(shape, list):
            shape = db.DPolygon([db.DPoint(x, y) for x, y in shape])
        else:
            shape = db.DBox(*shape)
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def run(script, *arguments):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)],
                            capture_output=True, text=True)
    figures = {name: float(value)
               for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result, figures


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("distance, code", [(19.99, 0), (20.01, 1)])
def test_lub_limit(tmp_path, distance, code):
    # Far edge of the N+ area at the distance from the tie edge at x = 1
    gds = write_gds(tmp_path / "lub.gds", tie(0, 0, 1, 10) + nplus(3, 4, 1 + distance, 6))
    result, figures = run(LUB, gds)
    assert result.returncode == code, result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(distance, abs=0.001)
    assert figures["lub_farthest_x_um"] == pytest.approx(1 + distance, abs=0.01)


def test_lub_distance_is_euclidean(tmp_path):
    # Corner at 14.5 um on both axes: 20.506 um, not 14.5 um
    gds = write_gds(tmp_path / "lub.gds", tie(0, 0, 1, 1) + nplus(14, 14, 15.5, 15.5))
    result, figures = run(LUB, gds)
    assert result.returncode == 1
    assert figures["lub_max_distance_um"] == pytest.approx(14.5 * math.sqrt(2), abs=0.002)


def test_lub_ignores_nplus_in_nwell(tmp_path):
    shapes = tie(0, 0, 1, 10) + nplus(3, 4, 6, 6)
    shapes += nplus(60, 4, 70, 6) + [(NWELL, (58, 0, 72, 10))]
    result, figures = run(LUB, write_gds(tmp_path / "lub.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(5.0, abs=0.001)


@pytest.mark.parametrize("left, right", [(8.0, 15.0), (15.0, 8.0)])
def test_lub_picks_the_farthest_area(tmp_path, left, right):
    shapes = tie(0, 0, 1, 10) + nplus(-2 - left / 2, 4, -left, 6) + nplus(3, 4, 1 + right, 6)
    result, figures = run(LUB, write_gds(tmp_path / "lub.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(15.0, abs=0.001)


def test_lub_without_nplus_is_clean(tmp_path):
    gds = write_gds(tmp_path / "lub.gds", tie(0, 0, 1, 1) + [(METAL1, (0, 0, 5, 1))])
    result, figures = run(LUB, gds)
    assert result.returncode == 0, result.stderr
    assert "no N+ Activ" in result.stdout
    assert figures["lub_nplus_area_um2"] == 0


def test_lub_without_ties_fails(tmp_path):
    result, figures = run(LUB, write_gds(tmp_path / "lub.gds", nplus(0, 0, 2, 2)))
    assert result.returncode == 1
    assert figures["lub_max_distance_um"] == math.inf
    assert "no substrate tie" in result.stderr


def test_lub_reads_the_named_cell(tmp_path):
    gds = write_gds(tmp_path / "lub.gds", tie(0, 0, 1, 10) + nplus(3, 4, 8, 6), name="network")
    result, figures = run(LUB, gds, "network")
    assert result.returncode == 0, result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(7.0, abs=0.001)


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

# layer, name, wide line width, other line width, parallel run, required space
CLASSES = [
    (METAL1, "Metal1",     0.50, 0.20,  5.0, 0.22),
    (METAL2, "Metal2",     0.50, 0.20,  5.0, 0.24),
    (METAL5, "Metal5",     0.50, 0.20,  5.0, 0.24),
    (METAL1, "Metal1",    12.00, 0.50, 20.0, 0.60),
    (METAL3, "Metal3",    12.00, 0.50, 20.0, 0.60),
    (TOP2,   "TopMetal2",  6.00, 2.00, 60.0, 5.00),
]


def pair(layer, wide, other, length, space, x=0.0, y=0.0):
    """A wide line and a second line of the same length to its right"""
    return [(layer, (x, y, x + wide, y + length)),
            (layer, (x + wide + space, y, x + wide + space + other, y + length))]


@pytest.mark.parametrize("layer, name, wide, other, length, limit", CLASSES)
def test_widespace_at_limit_passes(tmp_path, layer, name, wide, other, length, limit):
    gds = write_gds(tmp_path / "wide.gds", pair(layer, wide, other, length, limit))
    result, figures = run(WIDESPACE, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["widespace_violations"] == 0


@pytest.mark.parametrize("layer, name, wide, other, length, limit", CLASSES)
def test_widespace_short_by_10nm_fails(tmp_path, layer, name, wide, other, length, limit):
    space = round(limit - 0.01, 3)
    gds = write_gds(tmp_path / "wide.gds", pair(layer, wide, other, length, space))
    result, figures = run(WIDESPACE, gds)
    assert result.returncode == 1
    assert figures["widespace_violations"] == 1
    assert figures["widespace_worst_shortfall_um"] == pytest.approx(0.01, abs=1e-6)
    line = next(line for line in result.stdout.splitlines() if line.startswith(name))
    x, y, measured, required = map(float, re.findall(r"-?\d+\.\d+", line))
    assert (x, y) == pytest.approx((wide + space / 2, length / 2), abs=0.001)
    assert (measured, required) == pytest.approx((space, limit), abs=1e-6)


@pytest.mark.parametrize("layer, width, space", [(METAL1, 0.30, 0.19), (METAL2, 0.39, 0.21)])
def test_widespace_narrow_lines_need_ordinary_space(tmp_path, layer, width, space):
    gds = write_gds(tmp_path / "wide.gds", pair(layer, width, width, 5.0, space))
    result, figures = run(WIDESPACE, gds)
    assert result.returncode == 0, result.stdout
    assert figures["widespace_violations"] == 0

    wider = round(width + 0.01, 3)
    gds = write_gds(tmp_path / "wider.gds", pair(layer, wider, width, 5.0, space))
    assert run(WIDESPACE, gds)[0].returncode == 1


@pytest.mark.parametrize("layer, wide, overlap, space", [
    (METAL1, 0.50, 1.0, 0.20),
    (METAL2, 0.50, 1.0, 0.20),
    (METAL3, 12.0, 10.0, 0.50),
    (TOP2,    6.0, 50.0, 4.00),
])
def test_widespace_run_at_limit_is_not_counted(tmp_path, layer, wide, overlap, space):
    # Second line offset along the wide one so that they overlap by exactly the run
    shapes = [(layer, (0, 0, wide, 2 * overlap)),
              (layer, (wide + space, overlap, wide + space + 2.0, 3 * overlap))]
    result, figures = run(WIDESPACE, write_gds(tmp_path / "wide.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert figures["widespace_violations"] == 0

    shapes[1] = (layer, (wide + space, overlap - 0.01, wide + space + 2.0, 3 * overlap))
    result, figures = run(WIDESPACE, write_gds(tmp_path / "longer.gds", shapes))
    assert result.returncode == 1
    assert figures["widespace_violations"] == 1


def test_widespace_two_wide_lines_count_once(tmp_path):
    gds = write_gds(tmp_path / "wide.gds", pair(METAL2, 0.5, 0.5, 5.0, 0.23))
    result, figures = run(WIDESPACE, gds)
    assert result.returncode == 1
    assert figures["widespace_violations"] == 1


def test_widespace_notch_in_one_polygon(tmp_path):
    # Wide body with a narrow arm folded back beside it at 0.20 um
    outline = [(0, 0), (0, 5), (0.5, 5), (0.5, 0.3), (0.7, 0.3), (0.7, 5), (0.9, 5), (0.9, 0)]
    result, figures = run(WIDESPACE, write_gds(tmp_path / "wide.gds", [(METAL1, outline)]))
    assert result.returncode == 1
    assert figures["widespace_violations"] == 1
    assert figures["widespace_worst_shortfall_um"] == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("hidden, shortfall", [(60.0, 3.0), (40.0, 0.5)])
def test_widespace_line_behind_another(tmp_path, hidden, shortfall):
    # A 2 um TopMetal2 line 2 um from the wide one, a third line 4.5 um away.
    # Hidden over its whole run, the third line is not reported. Hidden over
    # part of it, it is reported with its whole run, while the 40 um line in
    # front is below the run of the rule.
    shapes = [(TOP2, (0, 0, 6, 60)), (TOP2, (8, 0, 10, hidden)), (TOP2, (10.5, 0, 12.5, 60))]
    result, figures = run(WIDESPACE, write_gds(tmp_path / "wide.gds", shapes))
    assert result.returncode == 1
    assert figures["widespace_violations"] == 1
    assert figures["widespace_worst_shortfall_um"] == pytest.approx(shortfall, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.21, 0.18), (0.18, 0.21)])
def test_widespace_picks_the_worst_gap(tmp_path, first, second):
    shapes = pair(METAL1, 0.5, 0.2, 5.0, first) + pair(METAL1, 0.5, 0.2, 5.0, second, x=10.0)
    result, figures = run(WIDESPACE, write_gds(tmp_path / "wide.gds", shapes))
    assert result.returncode == 1
    assert figures["widespace_violations"] == 2
    assert figures["widespace_worst_shortfall_um"] == pytest.approx(0.04, abs=1e-6)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("script", [LUB, WIDESPACE])
def test_missing_file(tmp_path, script):
    result, figures = run(script, tmp_path / "network.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("script", [LUB, WIDESPACE])
def test_random_bytes(tmp_path, script):
    garbled = tmp_path / "network.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    result, figures = run(script, garbled)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("script", [LUB, WIDESPACE])
def test_other_format(tmp_path, script):
    # KLayout reads several formats, so a text layout must still be refused
    text = tmp_path / "network.gds"
    text.write_text("DS 1 1 1;\n9 top;\nL 8;\nB 100 100 50 50;\nDF;\nC 1;\nE\n")
    result, figures = run(script, text)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


@pytest.mark.parametrize("script", [LUB, WIDESPACE])
def test_truncated_gds(tmp_path, script):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0, 1, 10) + pair(METAL1, 0.5, 0.2, 5.0, 0.3))
    cut = tmp_path / "network.gds"
    cut.write_bytes(whole.read_bytes()[:100])
    result, figures = run(script, cut)
    assert result.returncode == 2
    assert "garbled" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("script", [LUB, WIDESPACE])
def test_missing_cell(tmp_path, script):
    gds = write_gds(tmp_path / "network.gds", tie(0, 0, 1, 10), name="network")
    result, figures = run(script, gds, "ota")
    assert result.returncode == 2
    assert "no cell ota" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("script", [LUB, WIDESPACE])
def test_two_top_cells_need_a_name(tmp_path, script):
    layout = db.Layout()
    for name in ("network", "ota"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "both.gds"
    layout.write(str(gds))
    result, figures = run(script, gds)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr
    assert run(script, gds, "ota")[0].returncode in (0, 1)
