# ---------------------------------------------------------------------------
# test_cap_arrays.py   generated capacitor arrays match their generator
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_arrays_are_generated(tmp_path):
    target = tmp_path / "cap_arrays.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "cap_arrays.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "spice" / "cap_arrays.sp").read_text()


def test_unit_counts():
    text = (ROOT / "spice" / "cap_arrays.sp").read_text()
    counts = {name: len(re.findall(r"(?m)^xu\d+ ", body)) for name, body in re.findall(r"(?ms)^\.subckt (\w+).*?$(.*?)^\.ends", text)}
    assert counts == {"cs_array": 40, "cf2_array": 3}
