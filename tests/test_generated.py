# ---------------------------------------------------------------------------
# test_generated.py: committed generated netlists match their generators
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

from tsense import trim

ROOT = Path(__file__).resolve().parent.parent


def test_trim_string_is_generated(tmp_path):
    target = tmp_path / "trim_string.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_trim_string.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "circuits/trim_string.sp").read_text()


def test_trim_string_units_and_taps():
    text = (ROOT / "circuits/trim_string.sp").read_text()
    units = re.findall(r"(?m)^x\w+\s+\S+\s+\S+\s+vss\s+rppd\s+w=2u\s+l=1.5u", text)
    assert len(units) == trim.FIXED_UNITS + trim.CODE_MAX
    gates = re.findall(r"(?m)^xg\d+_\d+\s.*trim_gate\s*$", text)
    assert len(gates) == 64 + 32 + 16 + 8 + 4 + 2
