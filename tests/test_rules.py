# ---------------------------------------------------------------------------
# test_rules.py: known-answer cases for the rule measurement script
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/check_rules.py"

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOP2   = (134, 0)


def write(folder, name, boxes, base=True):
    """A one-cell GDS of rectangles (layer, x0, y0, x1, y1); base adds a
    harmless N+ area with a tie beside it and a Metal1 square far away."""
    library = gdstk.Library()
    cell = library.new_cell("case")
    if base:
        boxes = boxes + [(ACTIV, -100, -100, -99, -99), (ACTIV, -98, -100, -97, -99), (PSD, -98.2, -100.2, -96.8, -98.8),
                         (METAL1, -100, -120, -99, -119)]
    for layer, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figure(text, name):
    found = re.search(rf"^{name} = (\S+)", text, re.M)
    assert found, text
    return found.group(1)


def ptap(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("gap, passes", [(18.9, True), (19.1, False)])
def test_tie_distance_limit(tmp_path, gap, passes):
    path = write(tmp_path, "lu", [(ACTIV, 0, 0, 1, 1)] + ptap(1 + gap, 0, 2 + gap, 1))
    code, text = run(path)
    assert float(figure(text, "lu_b_worst_um")) == pytest.approx(1 + gap, abs=1e-3)
    assert (code == 0) == passes, text


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_area_picked_in_both_orders(tmp_path, far_first):
    near = [(ACTIV, 0, 0, 1, 1)]
    far = [(ACTIV, 0, 30, 1, 31)]
    tie = ptap(2, 0, 3, 1) + ptap(2, 30, 3, 31)
    far_tie_only = [(ACTIV, 0, 60, 1, 61)] + ptap(23, 60, 24, 61)
    areas = (far_tie_only + near) if far_first else (near + far_tie_only)
    code, text = run(write(tmp_path, "order", areas + far + tie))
    assert float(figure(text, "lu_b_worst_um")) == pytest.approx(23.0, abs=1e-3)
    assert code == 1


@pytest.mark.parametrize("near_first", [True, False])
def test_nearest_tie_counts_in_both_orders(tmp_path, near_first):
    ties = ptap(5, 0, 6, 1) + ptap(40, 0, 41, 1)
    if not near_first:
        ties = ties[2:] + ties[:2]
    code, text = run(write(tmp_path, "ties", [(ACTIV, 0, 0, 1, 1)] + ties))
    assert float(figure(text, "lu_b_worst_um")) == pytest.approx(5.0, abs=1e-3)
    assert code == 0


def test_distance_is_euclidean(tmp_path):
    code, text = run(write(tmp_path, "diagonal", [(ACTIV, 0, 0, 1, 1)] + ptap(13, 13, 14, 14)))
    assert float(figure(text, "lu_b_worst_um")) == pytest.approx(13 * 2 ** 0.5, abs=1e-3)
    assert code == 0


@pytest.mark.parametrize("far_tie, passes", [(39.3, True), (39.7, False)])
def test_worst_point_inside_a_strip(tmp_path, far_tie, passes):
    boxes = [(ACTIV, 0, 0, 36, 1)] + ptap(-1.5, 0, -0.5, 1) + ptap(far_tie, 0, far_tie + 1, 1)
    code, text = run(write(tmp_path, "strip", boxes))
    assert float(figure(text, "lu_b_worst_um")) == pytest.approx((far_tie + 0.5) / 2, abs=1e-3)
    assert (code == 0) == passes, text


def test_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1)] + ptap(3, 0, 4, 1) + [(NWELL, 2, -1, 5, 2), (METAL1, -100, -120, -99, -119)]
    code, text = run(write(tmp_path, "well", boxes, base=False))
    assert code == 1, text
    assert figure(text, "lu_b_worst_um") == "inf"


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("layer, width, gap, margin", [
    (METAL1, 0.40, 0.23, 0.01), (METAL1, 0.40, 0.21, -0.01),
    (METAL2, 0.50, 0.25, 0.01), (METAL2, 0.50, 0.23, -0.01),
    (METAL5, 12.0, 0.61, 0.01), (METAL5, 12.0, 0.59, -0.01),
    (TOP2, 6.0, 5.10, 0.10), (TOP2, 6.0, 4.90, -0.10),
])
@pytest.mark.parametrize("across", ["x", "y"])
def test_wide_spacing_margin(tmp_path, layer, width, gap, margin, across):
    length = 60.0 if layer == TOP2 else 12.0 if layer == METAL5 else 5.0
    boxes = [(layer, 0, 0, width, length), (layer, width + gap, 0, width + gap + 0.2 + (width if layer in (METAL5, TOP2) else 0), length)]
    if across == "y":
        boxes = [(layer, y0, x0, y1, x1) for layer, x0, y0, x1, y1 in boxes]
    code, text = run(write(tmp_path, "wide", boxes))
    assert float(figure(text, "wide_spacing_margin_um")) == pytest.approx(margin, abs=1e-3)
    assert (code == 0) == (margin >= 0), text


@pytest.mark.parametrize("close_first", [True, False])
def test_closest_neighbour_in_both_orders(tmp_path, close_first):
    wide = (METAL2, 0, 0, 1, 5)
    close = (METAL2, 1.22, 0, 1.42, 5)
    far = (METAL2, -0.5, 0, -0.3, 5)
    boxes = [wide, close, far] if close_first else [far, wide, close]
    code, text = run(write(tmp_path, "neighbours", boxes))
    assert float(figure(text, "wide_spacing_margin_um")) == pytest.approx(-0.02, abs=1e-3)
    assert code == 1


@pytest.mark.parametrize("width, run_length, counted", [(0.39, 5.0, False), (0.40, 5.0, True),
                                                        (0.50, 1.0, False), (0.50, 1.1, True)])
def test_width_and_run_thresholds(tmp_path, width, run_length, counted):
    boxes = [(METAL2, 0, 0, width, 5), (METAL2, width + 0.22, 0, width + 0.42, run_length)]
    code, text = run(write(tmp_path, "threshold", boxes))
    if counted:
        assert float(figure(text, "wide_spacing_margin_um")) == pytest.approx(-0.02, abs=1e-3)
        assert code == 1
    else:
        assert figure(text, "wide_spacing_margin_um") == "none"
        assert code == 0


# ---------------------------------------------------------------------------
# Files that can't be judged
# ---------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    code, text = run(tmp_path / "absent.gds")
    assert code == 2 and "Error" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, text = run(path)
    assert code == 2 and "Error" in text


def test_truncated_file_fails(tmp_path):
    whole = write(tmp_path, "whole", [(METAL2, 0, 0, 1, 1)]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, text = run(path)
    assert code == 2 and "Error" in text


def test_missing_layers_fail(tmp_path):
    code, text = run(write(tmp_path, "bare", [(METAL2, 0, 0, 1, 1)], base=False))
    assert code == 2 and "lacks the layers" in text
