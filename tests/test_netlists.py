# ---------------------------------------------------------------------------
# test_netlists.py   the blocks are transistors on the kit's devices
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
PORTS = {
    "ota": "INP INN OUTP OUTN CMC VBP VBPC VBT VDD VSS",
    "cmfb": "OUTP OUTN CMC VCM VBN P1D P1DB P2 P2B VDD VSS",
    "network": "INP INN XP XN OUTP OUTN VCM GO GOB GV GVB P1 P1B P1D P1DB P2 P2B VDD VSS",
    "rangectl": "RANGE P1D P1DB P2 GO GOB GV GVB VDD VSS",
    "clockgen": "CLK EDGE P1 P1B P1D P1DB P2 P2B VDD VSS",
    "bias": "IBIAS VBP VBPC VBN VBT VCM VDD VSS",
    "dalia": "INP INN OUTP OUTN VCM CLK EDGE RANGE IBIAS VDD VSS",
}


def logical_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [re.sub(r"\s+[$;].*", "", line).strip() for line in text.split("\n") if line.strip() and not line.startswith("*")]


def subcircuits():
    found = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        name, body = None, []
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                name, body = words[1], []
                ports = " ".join(word for word in re.split(r"\s+params:", line)[0].split()[2:] if "=" not in word)
                found[name] = {"ports": ports, "body": body, "file": path.name,
                               "params": [word for word in words[2:] if "=" in word]}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                body.append(line)
    return found


CELLS = subcircuits()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_has_the_planned_ports(cell):
    assert CELLS[cell]["ports"] == PORTS[cell]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cell_has_no_parameters(cell):
    # an extracted cell is a subcircuit without parameters
    assert CELLS[cell]["params"] == [], f"{cell} takes {CELLS[cell]['params']}"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cell_holds_only_kit_devices_and_wire_loads(cell):
    for line in CELLS[cell]["body"]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            assert words[0].lower().startswith("cw"), f"{cell}: {line} is a capacitor that is not a wire load"
            continue
        assert kind == "x", f"{cell}: {line} is an ideal element"
        models = [word for word in words[1:] if word in KIT or word in CELLS]
        assert len(models) == 1, f"{cell}: {line} instantiates no kit device or cell"
        if models[0] in CELLS:
            assert not re.search(r"(?i)\bm\s*=", line), f"{cell}: {line} puts m= on a subcircuit of the project"


def test_every_mos_names_its_size():
    for cell, entry in CELLS.items():
        for line in entry["body"]:
            if re.search(r"\bsg13_lv_[np]mos\b", line):
                assert re.search(r"\bw=", line) and re.search(r"\bl=", line), f"{cell}: {line}"


WHOLE = ["amp", "offset", "settle", "power", "startup"]


def test_testbed_holds_the_top_cell_electrodes_next_stage_and_pin_resistors():
    text = (ROOT / "benches" / "fixture.sp").read_text()
    testbed = text[text.index(".subckt testbed"):text.index(".ends testbed")]
    assert re.search(r"(?m)^xdut\s+inp\s+inn\s+OUTP OUTN VCM clk edge range IBIAS VDD VSS dalia\s*$", testbed)
    assert len(re.findall(r"(?m)^xe[pn]\s+SIG[PN] in[pn]\s+VCM electrode\b", testbed)) == 2
    assert len(re.findall(r"(?m)^xns[pn]\s+OUT[PN] HOLD HOLDB VDD VSS nextstage", testbed)) == 2
    assert re.search(r"(?m)^rclk\s+CLKS clk\s+1k", testbed)
    assert re.search(r"(?m)^xedge\s+edge VSS\s+edgepin fall=\{fall\}", testbed)
    pin = text[text.index(".subckt edgepin"):text.index(".ends edgepin")]
    assert re.search(r"(?m)^redge\s+level EDGE\s+1k", pin)


@pytest.mark.parametrize("bench", WHOLE)
def test_whole_circuit_benches_use_the_top_cell_and_fixture(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include spice/dalia.sp" in text
    assert ".include benches/fixture.sp" in text
    assert re.search(r"(?m)^xh\s+\w+ \w+ clks ranges hold holdb ibias outp outn vcm vdd vss testbed\b", text)
    assert "set num_threads=1" in text


def drawn_cells():
    text = (ROOT / "signoff" / "dalia.toml").read_text()
    return re.findall(r'(?m)^\[\[cell\]\]\s*\nname\s*=\s*"(\w+)"', text)


def test_network_is_drawn():
    assert "network" in drawn_cells()


@pytest.mark.parametrize("cell", drawn_cells())
def test_drawn_cell_has_no_estimated_wire_loads(cell):
    loads = [line for line in CELLS[cell]["body"] if line.split()[0].lower().startswith("cw")]
    assert loads == [], f"{cell} is drawn and still carries {loads}"
