# =============================================================================
# test_layout_rules.py  Tests of the tie-distance and wide-spacing script
# =============================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rules.layout_rules import main, measure

SCRIPT = Path(__file__).resolve().parents[1] / "rules" / "layout_rules.py"

# Typed in from the kit's layer map, apart from the script's own table.
KIT = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Far from every case, so that Metal1 is always present.
PAD = ("Metal1", (-500, -500, -499, -499))

ORDERS = ("wide_first", "wide_second")
PLACEMENTS = ("right", "left", "above")


# -----------------------------------------------------------------------------
# Layout building
# -----------------------------------------------------------------------------
def write(path, shapes, cell="top", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for layer, (x1, y1, x2, y2) in shapes:
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        top.shapes(layout.layer(*KIT[layer])).insert(box)
    layout.write(str(path))
    return str(path)


def run(tmp_path, shapes, dbu=0.001):
    return measure(write(tmp_path / "case.gds", [*shapes, PAD], dbu=dbu), "top")


def tie(x1, y1, x2, y2, contact=True):
    shapes = [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    if contact:
        shapes.append(("Cont", (x1 + 0.3, y1 + 0.3, x1 + 0.46, y1 + 0.46)))
    return shapes


def latchup(results):
    (result,) = [result for result in results if result.rule == "LU.b"]
    return result


def spacing(results, layer, width):
    (result,) = [result for result in results if result.layer == layer and result.width == width]
    return result


def placed(box, placement):
    x1, y1, x2, y2 = box
    if placement == "left":
        return (-x2, y1, -x1, y2)
    if placement == "above":
        return (y1, x1, y2, x2)
    return box


def line_pair(layer, wide, narrow, space, run_length, order, placement):
    """A wide line with a narrow one beside it over run_length."""
    wide_line = (layer, placed((0, -1, wide, run_length + 1), placement))
    neighbour = (layer, placed((wide + space, 0, wide + space + narrow, run_length), placement))
    return [wide_line, neighbour] if order == "wide_first" else [neighbour, wide_line]


# -----------------------------------------------------------------------------
# Substrate-tie distance
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("gap, violations", [(19.0, 0), (21.0, 1)])
def test_tie_distance_passes_at_19_and_fails_at_21(tmp_path, gap, violations):
    result = latchup(run(tmp_path, [*tie(0, -10, 1, 12), ("Activ", (gap - 1, 0, gap + 1, 2))]))
    assert result.violations == violations
    assert result.worst == pytest.approx(gap, abs=0.002)


@pytest.mark.parametrize("offset, distance, violations", [(14.0, 19.799, 0), (15.0, 21.213, 1)])
def test_tie_distance_is_euclidean_on_the_diagonal(tmp_path, offset, distance, violations):
    corner = 1 + offset
    result = latchup(run(tmp_path, [*tie(0, 0, 1, 1), ("Activ", (corner - 1, corner - 1, corner, corner))]))
    assert result.violations == violations
    assert result.worst == pytest.approx(distance, abs=0.003)


def test_gate_over_activ_stays_in_the_n_plus_area(tmp_path):
    shapes = [*tie(0, -10, 1, 12), ("Activ", (17, 0, 22, 2)), ("GatPoly", (20.5, -0.5, 22.5, 2.5))]
    result = latchup(run(tmp_path, shapes))
    assert result.violations == 1
    assert result.worst == pytest.approx(21.0, abs=0.002)


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [*tie(0, -10, 1, 12), *tie(10, -10, 11, 12, contact=False), ("Activ", (24, 0, 26, 2))]
    result = latchup(run(tmp_path, shapes))
    assert result.violations == 1
    assert result.worst == pytest.approx(25.0, abs=0.002)


def test_well_shapes_are_neither_n_plus_nor_ties(tmp_path):
    well_tap = [("NWell", (8, -12, 13, 14)), *tie(10, -10, 11, 12)]
    far_n_tap = [("NWell", (58, -2, 64, 4)), ("Activ", (60, 0, 62, 2))]
    shapes = [*tie(0, -10, 1, 12), *well_tap, *far_n_tap, ("Activ", (24, 0, 26, 2))]
    result = latchup(run(tmp_path, shapes))
    assert result.violations == 1
    assert result.worst == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("far_side", ["right", "left"])
def test_largest_distance_in_either_order_and_side(tmp_path, order, far_side):
    right = {"right": 21.0, "left": 19.0}[far_side]
    left = 40.0 - right
    areas = [("Activ", (right - 1, 0, right + 1, 2)), ("Activ", (-left, 0, -left + 2, 2))]
    result = latchup(run(tmp_path, [*tie(0, -10, 1, 12), *areas[::order]]))
    assert result.violations == 1
    assert result.worst == pytest.approx(21.0, abs=0.002)


def test_no_n_plus_area_is_a_legal_zero(tmp_path, capsys):
    path = write(tmp_path / "metal.gds", [PAD])
    assert main([path, "top"]) == 0
    assert "no N+ area" in capsys.readouterr().out
    assert latchup(measure(path, "top")).violations == 0


def test_n_plus_without_any_tie_fails(tmp_path, capsys):
    path = write(tmp_path / "untied.gds", [("Activ", (0, 0, 2, 2)), PAD])
    assert main([path, "top"]) == 1
    assert "no contacted substrate tie" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------
# layer, wide line, neighbour, space, run, width of the rule, violations, smallest
SPACING_CASES = [
    ("Metal1",    0.31,  0.16, 0.21, 1.1, 0.30, 1, 0.21),
    ("Metal1",    0.31,  0.16, 0.23, 1.1, 0.30, 0, 0.23),
    ("Metal1",    0.31,  0.16, 0.21, 0.9, 0.30, 0, None),
    ("Metal1",    0.31,  0.16, 0.23, 0.9, 0.30, 0, None),
    ("Metal1",    0.29,  0.16, 0.21, 1.1, 0.30, 0, None),
    *[(layer,     0.40,  0.20, 0.23, 1.1, 0.39, 1, 0.23) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(layer,     0.40,  0.20, 0.25, 1.1, 0.39, 0, 0.25) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")],
    ("Metal3",    0.38,  0.20, 0.23, 1.1, 0.39, 0, None),
    ("Metal1",    10.1,  0.16, 0.59, 11,  10,   1, 0.59),
    ("Metal1",    10.1,  0.16, 0.61, 11,  10,   0, 0.61),
    ("Metal4",    10.1,  0.20, 0.59, 11,  10,   1, 0.59),
    ("Metal4",    10.1,  0.20, 0.61, 11,  10,   0, 0.61),
    ("Metal1",    10.1,  0.16, 0.59, 9.9, 10,   0, None),
    ("Metal1",    9.9,   0.16, 0.59, 11,  10,   0, None),
    ("TopMetal2", 5.1,   2.0,  4.9,  51,  5,    1, 4.9),
    ("TopMetal2", 5.1,   2.0,  5.1,  51,  5,    0, 5.1),
    ("TopMetal2", 5.1,   2.0,  4.9,  49,  5,    0, None),
    ("TopMetal2", 4.9,   2.0,  4.9,  51,  5,    0, None),
]


@pytest.mark.parametrize("placement", PLACEMENTS)
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("layer, wide, narrow, space, run_length, width, violations, smallest", SPACING_CASES)
def test_space_beside_wide_line(tmp_path, layer, wide, narrow, space, run_length, width, violations,
                                smallest, order, placement):
    results = run(tmp_path, line_pair(layer, wide, narrow, space, run_length, order, placement))
    result = spacing(results, layer, width)
    assert result.violations == violations
    if smallest is None:
        assert result.worst is None
    else:
        assert result.worst == pytest.approx(smallest, abs=1e-4)
    assert sum(other.violations for other in results) == violations


def test_two_wide_lines_count_once(tmp_path):
    shapes = [("Metal1", (0, 0, 0.31, 2)), ("Metal1", (0.52, 0, 0.83, 2))]
    result = spacing(run(tmp_path, shapes), "Metal1", 0.30)
    assert result.violations == 1
    assert result.worst == pytest.approx(0.21, abs=1e-4)


def test_notch_of_one_shape_counts(tmp_path):
    shapes = [("Metal1", (0, 0, 0.31, 2)), ("Metal1", (0.52, 0, 0.68, 2)), ("Metal1", (0, 0, 0.68, 0.5))]
    result = spacing(run(tmp_path, shapes), "Metal1", 0.30)
    assert result.violations == 1
    assert result.worst == pytest.approx(0.21, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_space_in_either_order(tmp_path, order):
    pairs = [line_pair("Metal2", 0.40, 0.20, 0.20, 1.1, "wide_first", "right"),
             [(layer, (x1 + 20, y1, x2 + 20, y2)) for layer, (x1, y1, x2, y2)
              in line_pair("Metal2", 0.40, 0.20, 0.22, 1.1, "wide_first", "right")]]
    result = spacing(run(tmp_path, [shape for pair in pairs[::order] for shape in pair]), "Metal2", 0.39)
    assert result.violations == 2
    assert result.worst == pytest.approx(0.20, abs=1e-4)


@pytest.mark.parametrize("dbu", [0.0005, 0.005])
def test_other_database_units(tmp_path, dbu):
    shapes = [*tie(0, -10, 1, 12), ("Activ", (20, 0, 22, 2)),
              *line_pair("Metal1", 0.31, 0.16, 0.21, 1.1, "wide_first", "right")]
    results = run(tmp_path, shapes, dbu=dbu)
    assert latchup(results).worst == pytest.approx(21.0, abs=0.006)
    assert spacing(results, "Metal1", 0.30).worst == pytest.approx(0.21, abs=1e-4)


# -----------------------------------------------------------------------------
# Inputs that cannot be measured
# -----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds"), "top"]) == 2
    assert "no such file" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(512))
    assert main([str(path), "top"]) == 2
    assert "unreadable" in capsys.readouterr().out


def test_truncated_file_fails(tmp_path, capsys):
    path = Path(write(tmp_path / "whole.gds", [PAD]))
    path.write_bytes(path.read_bytes()[:-40])
    assert main([str(path), "top"]) == 2
    assert "unreadable" in capsys.readouterr().out


def test_missing_cell_fails(tmp_path, capsys):
    assert main([write(tmp_path / "case.gds", [PAD]), "cdac"]) == 2
    assert "no cell cdac" in capsys.readouterr().out


def test_missing_metal1_fails(tmp_path, capsys):
    path = write(tmp_path / "case.gds", [("Metal2", (0, 0, 1, 1))])
    assert main([path, "top"]) == 2
    assert "no Metal1" in capsys.readouterr().out


def test_missing_required_layer_fails(tmp_path, capsys):
    assert main([write(tmp_path / "case.gds", [PAD]), "top", "--require", "Activ"]) == 2
    assert "no Activ" in capsys.readouterr().out


def test_command_line_exit_status(tmp_path):
    clean = write(tmp_path / "clean.gds", [*tie(0, -10, 1, 12), ("Activ", (5, 0, 7, 2)), PAD])
    passed = subprocess.run([sys.executable, str(SCRIPT), clean, "top"], capture_output=True, text=True)
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds"), "top"],
                             capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout
    assert "PASS" in passed.stdout
    assert missing.returncode != 0
