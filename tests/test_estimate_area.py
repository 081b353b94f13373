# ---------------------------------------------------------------------------
# test_estimate_area.py: known-answer cases for the area estimate
# ---------------------------------------------------------------------------
import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/estimate_area.py"
CASES = ROOT / "tests/cases"
BLOCKS = CASES / "area_blocks.sp"

spec = importlib.util.spec_from_file_location("estimate_area", SCRIPT)
estimate_area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(estimate_area)


def write_gds(folder, cell_name, width, height):
    library = gdstk.Library()
    cell = library.new_cell(cell_name)
    cell.add(gdstk.rectangle((3, -2), (3 + width, -2 + height), layer=8))
    path = Path(folder) / "drawn.gds"
    library.write_gds(str(path))
    return path


def run(gds, block="area_estimated", netlist=BLOCKS, drawn=f"{BLOCKS}:area_drawn"):
    command = [sys.executable, str(SCRIPT), str(gds), "--drawn", drawn, "--block", f"{netlist}:{block}"]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def row(text, name):
    found = re.search(rf"^{name}\s+(\w+)\s+(\d+)\s+(\S+)\s+(\S+)$", text, re.M)
    assert found, text
    return found.group(1), int(found.group(2)), float(found.group(3)), float(found.group(4))


def figure(text, name):
    found = re.search(rf"^{name} = (\S+)", text, re.M)
    assert found, text
    return float(found.group(1))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("width, packing", [(20, 5.0), (40, 10.0)])
def test_known_areas(tmp_path, width, packing):
    code, text = run(write_gds(tmp_path, "area_drawn", width, 25))
    assert code == 0, text
    assert row(text, "area_drawn") == ("drawn", 4, pytest.approx(100.0, abs=0.05), pytest.approx(width * 25, abs=0.5))
    assert row(text, "area_estimated") == ("estimate", 3, pytest.approx(10.0, abs=0.05), pytest.approx(10 * packing, abs=0.5))
    assert figure(text, "packing_factor") == pytest.approx(packing, abs=1e-3)
    assert figure(text, "total_area_um2") == pytest.approx(width * 25 + 10 * packing, abs=0.5)
    assert "ESTIMATES" in text


def test_npn_footprint_from_kit_pcell(tmp_path):
    code, text = run(write_gds(tmp_path, "area_drawn", 20, 25), block="area_npn")
    assert code == 0, text
    assert "npn13G2 Nx=1 footprint: 6.700 x 7.110 um" in text
    assert row(text, "area_npn")[2] == pytest.approx(6.7 * 7.11, abs=0.05)


@pytest.mark.parametrize("kind, params, layer, across, expected", [
    ("nmosHV", {"w": "4u", "l": "1u", "ng": 1}, [1, 0], "width", 1.0 + 2 * estimate_area.MOS_EXTENSION),
    ("rppd", {"w": "2u", "l": "1.5u"}, [5, 0], "height", 1.5 + 2 * estimate_area.RPPD_HEAD),
    ("rhigh", {"w": "0.5u", "l": "20u"}, [5, 0], "height", 20.0 + 2 * estimate_area.RPPD_HEAD),
])
def test_extensions_match_kit_pcells(kind, params, layer, across, expected):
    python = os.environ.get("PYTHON_EXE", "python3")
    done = subprocess.run([python, str(SCRIPT), "--pcell", kind, json.dumps(params), json.dumps(layer)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert json.loads(done.stdout.splitlines()[-1])[across] == pytest.approx(expected, abs=1e-3)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("area_unknown.sp", "model rsil is not known"),
    ("area_garbled_value.sp", "cannot read the number '2x'"),
    ("area_garbled_parameter.sp", "unparsable parameter 'l='"),
    ("area_missing_length.sp", "missing ['l']"),
    ("area_no_ends.sp", "has no .ends"),
    ("area_element.sp", "cannot size element r1"),
    ("area_stray_line.sp", "unparsable line"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    code, text = run(write_gds(tmp_path, "area_drawn", 20, 25), netlist=CASES / case)
    assert code == 2, text
    assert message in text
    assert "total_area_um2" not in text


def test_missing_netlist_fails(tmp_path):
    code, text = run(write_gds(tmp_path, "area_drawn", 20, 25), netlist=tmp_path / "none.sp")
    assert code == 2 and "no netlist" in text, text


def test_missing_subcircuit_fails(tmp_path):
    code, text = run(write_gds(tmp_path, "area_drawn", 20, 25), block="area_absent")
    assert code == 2 and "no subcircuit area_absent" in text, text


def test_missing_gds_fails(tmp_path):
    code, text = run(tmp_path / "none.gds")
    assert code == 2 and "no GDS" in text, text


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    code, text = run(path)
    assert code == 2 and "not a readable GDS" in text, text


def test_gds_without_drawn_cell_fails(tmp_path):
    code, text = run(write_gds(tmp_path, "other", 20, 25))
    assert code == 2 and "no single top cell area_drawn" in text, text
