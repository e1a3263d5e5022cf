"""Layout rule measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))

import layout_rules  # noqa: E402

# Layer pairs
ACTIV = layout_rules.LAYERS["Activ"]
PSD = layout_rules.LAYERS["pSD"]
METAL2 = layout_rules.LAYERS["Metal2"]


def draw(folder, shapes, name="cell.gds"):
    """Write a one-cell GDS file from (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def measure(path, capsys):
    """Run the script on path and return its exit code and figures."""
    code = layout_rules.main([str(path)])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, output


def tie(left, bottom, right, top):
    """Return the Activ and pSD boxes of a substrate tie."""
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)]


# Latch-up rule LU.b

@pytest.mark.parametrize("centre, exit_code", [(25.0, 1), (15.0, 0)])
def test_tie_distance(tmp_path, capsys, centre, exit_code):
    # Draw an N+ strip 0.5 um wide and a tie 2 um wide, centres apart by centre
    shapes = [(ACTIV, -0.25, 0.0, 0.25, 2.0)] + tie(centre - 1.0, 0.0, centre + 1.0, 2.0)
    code, figures, _ = measure(draw(tmp_path, shapes), capsys)

    # Expect the far side of the strip to the near side of the tie
    expected = centre + 0.25 - 1.0
    assert figures["lu_worst_um"] == pytest.approx(expected, abs=0.1)
    assert figures["lu_ok"] == 1 - exit_code
    assert code == exit_code


def test_tie_distance_is_euclidean(tmp_path, capsys):
    # Place the tie diagonally so that a square or Manhattan metric fails
    shapes = [(ACTIV, 0.0, 0.0, 1.0, 1.0)] + tie(13.0, 13.0, 14.0, 14.0)
    code, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert figures["lu_worst_um"] == pytest.approx(13.0 * math.sqrt(2), abs=0.05)
    assert code == 0


# Wide-line spacing

def metal2_lines(*lines):
    """Return Metal2 boxes from (left, right) pairs over a 5 um run."""
    return [(METAL2, left, 0.0, right, 5.0) for left, right in lines]


@pytest.mark.parametrize("gap, exit_code", [(0.20, 1), (0.30, 0)])
def test_space_between_wide_lines(tmp_path, capsys, gap, exit_code):
    shapes = metal2_lines((0.0, 1.0), (1.0 + gap, 2.0 + gap))
    code, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert figures["space_metal2_worst_um"] == pytest.approx(gap, abs=1e-6)
    assert figures["space_metal2_required_um"] == pytest.approx(0.24)
    assert figures["space_worst_margin_um"] == pytest.approx(gap - 0.24, abs=1e-6)
    assert figures["space_ok"] == 1 - exit_code
    assert code == exit_code


def test_narrow_lines_are_not_checked(tmp_path, capsys):
    shapes = metal2_lines((0.0, 0.2), (0.4, 0.6))
    code, figures, output = measure(draw(tmp_path, shapes), capsys)
    assert "metal2: no wide lines" in output
    assert "space_metal2_worst_um" not in figures
    assert figures["space_ok"] == 1
    assert code == 0


@pytest.mark.parametrize("left_gap, right_gap", [(0.25, 0.35), (0.35, 0.25)])
def test_worst_of_two_spaces(tmp_path, capsys, left_gap, right_gap):
    # Flank a wide line with narrow lines at two different spaces
    shapes = metal2_lines((-left_gap - 0.2, -left_gap), (0.0, 1.0), (1.0 + right_gap, 1.2 + right_gap))
    code, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert figures["space_metal2_worst_um"] == pytest.approx(0.25, abs=1e-6)
    assert code == 0


def test_space_beside_very_wide_lines(tmp_path, capsys):
    # Space two 11 um lines by 0.5 um, enough for 0.24 um but not for 0.6 um
    shapes = [(METAL2, 0.0, 0.0, 11.0, 12.0), (METAL2, 11.5, 0.0, 22.5, 12.0)]
    code, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert figures["space_metal2_worst_um"] == pytest.approx(0.5, abs=1e-6)
    assert figures["space_metal2_required_um"] == pytest.approx(0.6)
    assert code == 1


# Unusable files

def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 20)
    result = run_script(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_layout_without_cells(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert layout_rules.main([str(path)]) == 2
    assert "no top cell" in capsys.readouterr().err
