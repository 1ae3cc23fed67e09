import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

# typed from the PDK's layer table, apart from the script's own copy
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell_name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    spaces = [float(value) for value in re.findall(r"space ([0-9.]+) um", result.stderr)]
    return result.returncode, figures, spaces


def measure(tmp_path, shapes):
    returncode, figures, spaces = run(write_gds(tmp_path / "case.gds", shapes))
    assert returncode == 0
    assert set(figures) == {"lu_b_max_um", "wide_space_violations"}
    return figures, spaces


# LU.b

def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie_distance(tmp_path, shapes):
    return measure(tmp_path, shapes)[0]["lu_b_max_um"]


@pytest.mark.parametrize("far_end, distance", [(15, 15.0), (25, 25.0)])
def test_tie_distance_to_far_end_of_strip(tmp_path, far_end, distance):
    measured = tie_distance(tmp_path, tie(0, 0) + n_plus(3, 0, 1 + far_end, 1))
    assert measured == pytest.approx(distance, abs=0.005)
    assert (measured <= 20) == (distance <= 20)


def test_tie_distance_is_euclidean(tmp_path):
    measured = tie_distance(tmp_path, tie(0, 0) + n_plus(10, 10, 12, 11))
    assert measured == pytest.approx(14.866, abs=0.005)


@pytest.mark.parametrize("shapes", [
    tie(0, 0) + n_plus(-6, 0, -5, 0.5) + n_plus(14, 0, 15, 0.5),
    tie(0, 0) + n_plus(-14, 0, -13, 0.5) + n_plus(6, 0, 7, 0.5),
    tie(0, 0) + n_plus(6, 0, 7, 0.5) + n_plus(-14, 0, -13, 0.5),
])
def test_tie_distance_takes_farthest_area(tmp_path, shapes):
    assert tie_distance(tmp_path, shapes) == pytest.approx(14.0, abs=0.005)


def test_nearest_of_two_ties(tmp_path):
    shapes = tie(0, 0) + tie(30, 0) + n_plus(18, 0, 19, 1)
    assert tie_distance(tmp_path, shapes) == pytest.approx(12.0, abs=0.005)


def test_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + n_plus(10, 0, 11, 1) + tie(13, 0) + [(NWELL, (12, -1, 15, 2))]
    assert tie_distance(tmp_path, shapes) == pytest.approx(10.0, abs=0.005)


def test_uncontacted_p_plus_does_not_count(tmp_path):
    shapes = tie(0, 0) + n_plus(8, 0, 9, 0.5) + [(ACTIV, (9.5, 0, 10.5, 1)), (PSD, (9.4, -0.1, 10.6, 1.1))]
    assert tie_distance(tmp_path, shapes) == pytest.approx(8.0, abs=0.005)


def test_n_plus_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + n_plus(8, 0, 9, 0.5) + n_plus(40, 0, 41, 0.5) + [(NWELL, (39, -1, 42, 1.5))]
    assert tie_distance(tmp_path, shapes) == pytest.approx(8.0, abs=0.005)


def test_n_plus_without_tie_fails(tmp_path):
    assert run(write_gds(tmp_path / "untied.gds", n_plus(0, 0, 1, 1)))[0] != 0


# wide-line spacing

def beside(layer, width, length, space, neighbour_length=None):
    """A wide line and a narrow neighbour, their bottoms aligned."""
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + 0.2, neighbour_length or length))]


def violations(tmp_path, shapes):
    figures, spaces = measure(tmp_path, shapes)
    return int(figures["wide_space_violations"]), spaces


@pytest.mark.parametrize("width, space, run, expected", [
    (0.5, 0.23, 5, 0),
    (0.5, 0.21, 5, 1),
    (0.30, 0.2, 5, 0),
    (0.31, 0.2, 5, 1),
    (0.5, 0.2, 0.99, 0),
    (0.5, 0.2, 1.0, 0),
    (0.5, 0.2, 1.01, 1),
])
def test_metal1(tmp_path, width, space, run, expected):
    count, spaces = violations(tmp_path, beside(METAL1, width, 5, space, run))
    assert count == expected
    if expected:
        assert spaces == [pytest.approx(space, abs=0.001)]


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("width, space, run, expected", [
    (0.5, 0.25, 5, 0),
    (0.5, 0.23, 5, 1),
    (0.39, 0.23, 5, 0),
    (0.40, 0.23, 5, 1),
    (0.5, 0.23, 0.99, 0),
    (0.5, 0.23, 1.01, 1),
])
def test_metal2_to_metal5(tmp_path, layer, width, space, run, expected):
    count, spaces = violations(tmp_path, beside(layer, width, 5, space, run))
    assert count == expected
    if expected:
        assert spaces == [pytest.approx(space, abs=0.001)]


@pytest.mark.parametrize("layer", [METAL1, METAL3])
@pytest.mark.parametrize("width, space, run, expected", [
    (12, 0.62, 12, 0),
    (12, 0.5, 12, 1),
    (10, 0.5, 12, 0),
    (10.1, 0.5, 12, 1),
    (12, 0.5, 9.99, 0),
    (12, 0.5, 10.01, 1),
])
def test_wider_than_10um(tmp_path, layer, width, space, run, expected):
    count, spaces = violations(tmp_path, beside(layer, width, 20, space, run))
    assert count == expected
    if expected:
        assert spaces == [pytest.approx(space, abs=0.001)]


@pytest.mark.parametrize("width, space, run, expected", [
    (6, 5.2, 60, 0),
    (6, 4.8, 60, 1),
    (5, 4.8, 60, 0),
    (5.1, 4.8, 60, 1),
    (6, 4.8, 49.9, 0),
    (6, 4.8, 50.1, 1),
])
def test_topmetal2(tmp_path, width, space, run, expected):
    shapes = [(TOPMETAL2, (0, 0, width, 60)), (TOPMETAL2, (width + space, 0, width + space + 2, run))]
    count, spaces = violations(tmp_path, shapes)
    assert count == expected
    if expected:
        assert spaces == [pytest.approx(space, abs=0.001)]


def test_narrow_lines_are_not_checked(tmp_path):
    shapes = [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.4, 0, 0.6, 5))]
    assert violations(tmp_path, shapes)[0] == 0


def test_two_wide_lines_count_one_space(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5))]
    assert violations(tmp_path, shapes) == (1, [pytest.approx(0.2, abs=0.001)])


@pytest.mark.parametrize("left, right", [(0.1, 0.2), (0.2, 0.1)])
def test_both_sides_of_a_wide_line(tmp_path, left, right):
    shapes = [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.2 + left, 0, 0.7 + left, 5)),
              (METAL1, (0.7 + left + right, 0, 0.9 + left + right, 5))]
    count, spaces = violations(tmp_path, shapes)
    assert count == 2
    assert sorted(spaces) == [pytest.approx(0.1, abs=0.001), pytest.approx(0.2, abs=0.001)]


def test_space_through_a_line_is_not_counted(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.52, 0, 0.56, 5)), (METAL1, (0.6, 0, 0.8, 5))]
    assert violations(tmp_path, shapes) == (1, [pytest.approx(0.02, abs=0.001)])


@pytest.mark.parametrize("bottom, top, expected", [(0, 1.5, 1), (0, 3.5, 0), (5, 6, 0)])
def test_partly_shielded_run(tmp_path, bottom, top, expected):
    shapes = [(METAL2, (0, 0, 12, 12)), (METAL2, (12.5, 0, 12.7, 12)), (METAL2, (12.25, bottom, 12.3, top))]
    assert violations(tmp_path, shapes)[0] == expected


def test_notch_beside_wide_arm(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0, 5, 1.0, 5.5)), (METAL1, (0.7, 0, 1.0, 5))]
    assert violations(tmp_path, shapes) == (1, [pytest.approx(0.2, abs=0.001)])


# inputs

def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds")[0] != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    assert run(path)[0] != 0


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", tie(0, 0) + n_plus(3, 0, 4, 1))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    assert run(path)[0] != 0


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert run(path)[0] != 0


def test_no_rule_layers_fails(tmp_path):
    assert run(write_gds(tmp_path / "other.gds", [((63, 0), (0, 0, 1, 1))]))[0] != 0


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", tie(0, 0) + n_plus(3, 0, 4, 1))
    assert run(path, "--cell", "sram_column")[0] != 0
    assert run(path, "--cell", "top")[0] == 0


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run(path)[0] != 0
    assert run(path, "--cell", "second")[0] == 0


@pytest.mark.parametrize("shapes, code", [
    (tie(0, 0) + n_plus(3, 0, 16, 1), 0),
    (tie(0, 0) + n_plus(3, 0, 26, 1), 3),
    (tie(0, 0) + n_plus(3, 0, 4, 1) + beside(METAL1, 0.5, 5, 0.21, 5), 3),
])
def test_check_fails_a_broken_rule(tmp_path, shapes, code):
    path = write_gds(tmp_path / "cell.gds", shapes)
    assert run(path)[0] == 0
    assert run(path, "--check")[0] == code
