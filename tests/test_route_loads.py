# ---------------------------------------------------------------------------
# test_route_loads.py   route loads from the top and leaf extractions
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "route_loads"
SCRIPT = ROOT / "scripts" / "route_loads.py"
sys.path.insert(0, str(ROOT / "scripts"))
import route_loads  # noqa: E402

# top.spice less left.spice and right.spice, by hand, fF: A-B couples by
# 3 fF in the top level and 1 fF in the left leaf, B-C by 0.5 fF
EXPECTED = {"A": 3.5, "B": 8.0, "C": 5.5}
COUPLED = {("A", "B"): 2.0, ("B", "C"): 0.5}
OLD = "* the routes written before\n"


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def case(tmp_path, edits=()):
    """The case copied to tmp_path, with (file, old, new) edits, and its command line."""
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    for name, old, new in edits:
        path = folder / name
        text = path.read_text()
        assert old in text, f"{old!r} is not in {name}"
        path.write_text(text.replace(old, new))
    out = tmp_path / "routes_out.sp"
    out.write_text(OLD)
    return ["route_loads.py", "--top", str(folder / "top.spice"), "--leaves", str(folder / "leaves"),
            "--schematic", str(folder / "top.sp"), "--routes", str(folder / "routes.sp"),
            "--out", str(out)], out


def loads(out):
    found = {}
    for line in out.read_text().splitlines():
        match = re.match(r"cw\w+\s+(\w+)\s+VSS\s+(\S+)f\s+\$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def couplings(out):
    found = {}
    for line in out.read_text().splitlines():
        match = re.match(r"cw\w+\s+(\w+)\s+(\w+)\s+(\S+)f\s+\$", line)
        if match and match[2] != "VSS":
            found[tuple(sorted((match[1], match[2])))] = float(match[3])
    return found


def fails(tmp_path, capsys, edits, message):
    argv, out = case(tmp_path, edits)
    assert route_loads.main(argv) == 1
    error = capsys.readouterr().err
    assert "Error: route_loads.py:" in error
    assert re.search(message, error), error
    assert out.read_text() == OLD
    assert [path.name for path in tmp_path.iterdir() if path.is_file()] == ["routes_out.sp"]


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_known_answer(tmp_path):
    argv, out = case(tmp_path)
    run = subprocess.run([sys.executable, str(SCRIPT), *argv[1:]], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert loads(out) == pytest.approx(EXPECTED, abs=1e-3)
    assert couplings(out) == pytest.approx(COUPLED, abs=1e-3)
    text = out.read_text()
    assert ".subckt routes B A C VSS\n" in text
    assert "generated" in text.splitlines()[1]
    assert "python3 scripts/route_loads.py --top " + argv[2] in text
    for name in ("top.spice", "leaves/left.spice", "leaves/right.spice"):
        assert f"*   {tmp_path / 'case' / name}\n" in text
    assert "16.500f in top.spice less 9.000f in left.spice, 2.000f in right.spice, 2.000f kept as coupling" in text
    assert "3.000f in top.spice less 1.000f in left.spice" in text


def test_self_capacitor_is_skipped(tmp_path):
    argv, out = case(tmp_path, [("top.spice", "Cw5 B VSS 20f\n", "Cw5 B VSS 20f\nCw14 B B 40f\nCw15 C C 9f\n")])
    assert route_loads.main(argv) == 0
    assert loads(out) == pytest.approx(EXPECTED, abs=1e-3)


def test_coupling_counts_on_both_nets(tmp_path):
    argv, out = case(tmp_path, [("top.spice", "Cw1 A B 3e-15", "Cw1 A B 5e-15")])
    assert route_loads.main(argv) == 0
    assert loads(out) == pytest.approx(EXPECTED, abs=1e-3)
    assert couplings(out) == pytest.approx({("A", "B"): 4.0, ("B", "C"): 0.5}, abs=1e-3)


def test_small_coupling_stays_on_ground(tmp_path):
    argv, out = case(tmp_path, [("top.spice", "Cw7 B C 500a", "Cw7 B C 40a")])
    assert route_loads.main(argv) == 0
    assert loads(out) == pytest.approx({"A": 3.5, "B": 8.04, "C": 5.54}, abs=1e-3)
    assert couplings(out) == pytest.approx({("A", "B"): 2.0}, abs=1e-3)


@pytest.mark.parametrize("text, farads", [
    ("1.2f", 1.2e-15), ("3e-15", 3e-15), ("0.5p", 0.5e-12), ("4F", 4e-15),
    ("500a", 5e-16), (".25n", 2.5e-10), ("2meg", 2e6), ("7", 7.0),
])
def test_values(text, farads):
    assert route_loads.farads(text, "here") == pytest.approx(farads, rel=1e-12)


# ---------------------------------------------------------------------------
# Disagreeing extractions
# ---------------------------------------------------------------------------

def test_small_negative_is_zero(tmp_path, capsys):
    argv, out = case(tmp_path, [("leaves/right.spice", "Cw3 R VSS 1f", "Cw3 R VSS 6.7f")])
    assert route_loads.main(argv) == 0
    assert loads(out) == pytest.approx({"A": 3.5, "B": 8.0, "C": 0.0}, abs=1e-3)
    assert "written as 0 from -0.200f" in out.read_text()
    assert "note: C" in capsys.readouterr().err


def test_large_negative_fails(tmp_path, capsys):
    fails(tmp_path, capsys, [("leaves/right.spice", "Cw3 R VSS 1f", "Cw3 R VSS 7.6f")], r"C: .*extractions disagree")


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_missing_net(tmp_path, capsys):
    edits = [("top.spice", old, old.replace(" C ", " net_3_7 ")) for old in
             ("Cw7 B C 500a\n", "Cw8 C VSS 5.2e-15\n", "Cw9 C VDD 1.3f\n")]
    fails(tmp_path, capsys, edits, r"no wiring capacitor on C, a net of the routes ports")


@pytest.mark.parametrize("file, old, new, message", [
    ("top.spice", "Cw3 A VDD 0.0015p", "Cw3 A VDD", r"top\.spice:8: .*has 3 fields"),
    ("top.spice", "Cw3 A VDD 0.0015p", "Cw3 A VDD 1.5 f", r"top\.spice:8: .*has 5 fields"),
    ("top.spice", "Cw3 A VDD 0.0015p", "Cw3 A VDD 1.5x", r"top\.spice:8: cannot read the value '1\.5x'"),
    ("top.spice", "Cw3 A VDD 0.0015p", "Cw3 A VDD 1,5f", r"top\.spice:8: cannot read the value"),
    ("leaves/left.spice", "Cw3 OUT2 VSS 4f", "Cw3 OUT2 VSS -4f", r"left\.spice:7: negative"),
    ("top.spice", "Cw3 A VDD 0.0015p", "Rw0 A A.n1 12\nCw3 A VDD 0.0015p", r"top\.spice:8: a wire resistor"),
])
def test_garbled_line(tmp_path, capsys, file, old, new, message):
    fails(tmp_path, capsys, [(file, old, new)], message)


@pytest.mark.parametrize("missing, message", [
    ("top.spice", r"cannot read .*top\.spice"),
    ("leaves/right.spice", r"cannot read .*right\.spice"),
    ("top.sp", r"cannot read .*top\.sp:"),
    ("routes.sp", r"cannot read .*routes\.sp"),
])
def test_missing_file(tmp_path, capsys, missing, message):
    argv, out = case(tmp_path)
    (tmp_path / "case" / missing).unlink()
    assert route_loads.main(argv) == 1
    assert re.search(message, capsys.readouterr().err)
    assert out.read_text() == OLD


@pytest.mark.parametrize("file, old, new, message", [
    ("leaves/left.spice", ".subckt left IN OUT1 OUT2 VDD VSS", ".subckt left IN OUT1 OUT2 VDD",
     r"xleft has 5 nodes, but \.subckt left .* has 4 ports"),
    ("routes.sp", ".subckt routes B A C VSS", ".subckt routes B A C D VSS",
     r"the routes port D is no net of \.subckt top"),
    ("routes.sp", ".subckt routes B A C VSS", ".subckt routes B A C",
     r"\.subckt routes has no VSS port"),
    ("leaves/right.spice", ".subckt right", ".subckt rite", r"right\.spice holds \.subckt rite, not right"),
    ("routes.sp", ".subckt routes B A C VSS", ".subckt routes B A A VSS", r"the routes port A is listed twice"),
])
def test_port_mismatch(tmp_path, capsys, file, old, new, message):
    fails(tmp_path, capsys, [(file, old, new)], message)
