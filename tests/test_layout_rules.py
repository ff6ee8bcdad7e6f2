import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "layout_rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", TOOL)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
LOWER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


# HELPERS

def write_gds(tmp_path, shapes, name="top", children=None):
    """Write boxes in um, given as {(layer, datatype): [(x1, y1, x2, y2), ...]}, to a GDS with one top cell.

    children maps a child cell name to its own shapes, and every child is placed once at the origin.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for cell_name, cell_shapes in [(None, shapes), *(children or {}).items()]:
        cell = top if cell_name is None else layout.create_cell(cell_name)
        for layer, boxes in cell_shapes.items():
            index = layout.layer(*layer)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
        if cell_name is not None:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def loaded(path):
    layout = layout_rules.load_layout(path)
    return layout, layout_rules.find_cell(layout)


def latchup(path):
    return layout_rules.check_latchup(*loaded(path))


def spacing(path):
    return layout_rules.check_wide_spacing(*loaded(path))


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True,
                          timeout=120)


def nplus(box):
    return {ACTIV: [box]}


def tie(box):
    x1, y1, x2, y2 = box
    return {ACTIV: [box], PSD: [(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]}


def line_pair(layer, wide, space, run, narrow=0.2, order="wide left"):
    """A wide line and a narrow one beside it, the narrow one centred on the wide one and run long."""
    length = run + 2.0
    if order == "wide left":
        boxes = [(0, 0, wide, length), (wide + space, 1.0, wide + space + narrow, 1.0 + run)]
    elif order == "narrow left":
        boxes = [(0, 0, wide, length), (-space - narrow, 1.0, -space, 1.0 + run)]
    elif order == "wide above":
        boxes = [(0, 0, length, wide), (1.0, -space - narrow, 1.0 + run, -space)]
    elif order == "narrow above":
        boxes = [(0, 0, length, wide), (1.0, wide + space, 1.0 + run, wide + space + narrow)]
    return {METAL[layer]: boxes}


def only(violations, rule):
    return [violation for violation in violations if violation.rule == rule]


# LATCH-UP, LU.b

def test_tie_at_19_um_from_the_far_end_passes(tmp_path):
    path = write_gds(tmp_path, merge(nplus((0, 0, 10, 2)), tie((-10, 0, -9, 2))))
    assert latchup(path) == []


def test_tie_at_21_um_from_the_far_end_fails(tmp_path):
    path = write_gds(tmp_path, merge(nplus((0, 0, 10, 2)), tie((-12, 0, -11, 2))))
    violations = latchup(path)
    assert len(violations) == 1
    violation = violations[0]
    assert violation.rule == "LU.b"
    assert violation.value == pytest.approx(21.0, abs=0.005)
    assert violation.limit == 20.0
    assert violation.x == pytest.approx(10.0, abs=0.05)
    assert 0 <= violation.y <= 2


def test_every_part_of_a_long_area_counts(tmp_path):
    # The near end touches the tie, the far end is 31 um from it.
    path = write_gds(tmp_path, merge(nplus((0, 0, 30, 1)), tie((-2, 0, -1, 1))))
    violations = latchup(path)
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(31.0, abs=0.005)
    assert violations[0].x == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("offset, distance", [(13, 14 * math.sqrt(2)), (14, 15 * math.sqrt(2))])
def test_distance_is_euclidean(tmp_path, offset, distance):
    # The tie sits off a corner, so the distance runs diagonally from corner to corner.
    path = write_gds(tmp_path, merge(nplus((0, 0, 1, 1)), tie((-offset - 1, -offset - 1, -offset, -offset))))
    violations = latchup(path)
    if distance <= 20:
        assert violations == []
    else:
        assert len(violations) == 1
        assert violations[0].value == pytest.approx(distance, abs=0.005)


def test_farthest_point_between_two_ties_is_found(tmp_path):
    # Every corner is 23 um from a tie, the middle line of the strip 23.5 um.
    shapes = merge(nplus((0, 0, 10, 1)), tie((0, -24, 10, -23)), tie((0, 24, 10, 25)))
    violations = latchup(write_gds(tmp_path, shapes))
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(23.5, abs=0.005)
    assert violations[0].y == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("inner, reported", [(19.5, False), (26.0, True)])
def test_guard_ring_measured_from_its_inner_edge(tmp_path, inner, reported):
    outer = inner + 4
    ring = [(-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
            (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)]
    shapes = merge(nplus((-1, -1, 1, 1)), *[tie(box) for box in ring])
    violations = latchup(write_gds(tmp_path, shapes))
    if not reported:
        assert violations == []
        return
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(inner, abs=0.005)
    assert (violations[0].x, violations[0].y) == pytest.approx((0, 0), abs=0.05)


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    shapes = merge(nplus((0, 0, 10, 2)), {NWELL: [(-2, -2, 12, 4)]}, tie((60, 0, 61, 2)))
    assert latchup(write_gds(tmp_path, shapes)) == []


def test_pplus_inside_nwell_is_no_tie(tmp_path):
    shapes = merge(nplus((0, 0, 10, 2)), tie((5, 5, 6, 6)), {NWELL: [(3, 3, 8, 8)]})
    violations = latchup(write_gds(tmp_path, shapes))
    assert len(violations) == 1
    assert violations[0].value is None


def test_nplus_in_a_child_cell_is_checked_flat(tmp_path):
    path = write_gds(tmp_path, tie((-12, 0, -11, 2)), children={"device": nplus((0, 0, 10, 2))})
    violations = latchup(path)
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(21.0, abs=0.005)


# WIDE-METAL SPACING

@pytest.mark.parametrize("layer, rule, limit, width, space, reported", [
    ("Metal1", "M1.e", 0.22, 0.5, 0.21, True),
    ("Metal1", "M1.e", 0.22, 0.5, 0.23, False),
    ("Metal1", "M1.e", 0.22, 0.5, 0.22, False),
    *[(layer, f"M{layer[-1]}.e", 0.24, 0.5, space, reported)
      for layer in LOWER_METALS for space, reported in [(0.23, True), (0.25, False)]],
    *[(layer, f"M{layer[-1]}.f", 0.6, 12.0, space, reported)
      for layer in ["Metal1", *LOWER_METALS] for space, reported in [(0.59, True), (0.61, False)]],
    ("TopMetal2", "TM2.bR", 5.0, 6.0, 4.9, True),
    ("TopMetal2", "TM2.bR", 5.0, 6.0, 5.1, False),
])
def test_space_beside_a_wide_line(tmp_path, layer, rule, limit, width, space, reported):
    run = 60.0 if layer == "TopMetal2" else 12.0
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    violations = spacing(write_gds(tmp_path, line_pair(layer, width, space, run, narrow)))
    if not reported:
        assert violations == []
        return
    assert [violation.rule for violation in violations] == [rule]
    violation = violations[0]
    assert violation.layer == layer
    assert violation.value == pytest.approx(space, abs=1e-6)
    assert violation.limit == limit
    assert violation.run == pytest.approx(run, abs=1e-6)
    assert violation.x == pytest.approx(width + space / 2, abs=1e-6)
    assert violation.y == pytest.approx(1.0 + run / 2, abs=1e-6)


@pytest.mark.parametrize("layer, space", [("Metal1", 0.21), *[(layer, 0.23) for layer in LOWER_METALS]])
def test_small_space_beside_a_very_wide_line_breaks_both_rules(tmp_path, layer, space):
    violations = spacing(write_gds(tmp_path, line_pair(layer, 12.0, space, 12.0)))
    number = layer[-1]
    assert sorted(violation.rule for violation in violations) == [f"M{number}.e", f"M{number}.f"]
    assert all(violation.value == pytest.approx(space, abs=1e-6) for violation in violations)


@pytest.mark.parametrize("layer, width, space, run", [
    ("Metal1", 0.5, 0.21, 0.9),
    ("Metal1", 0.5, 0.21, 1.0),
    ("Metal3", 0.5, 0.23, 0.9),
    ("Metal1", 12.0, 0.59, 10.0),
    ("Metal1", 10.0, 0.59, 12.0),
    ("Metal4", 10.0, 0.59, 12.0),
    ("TopMetal2", 6.0, 4.9, 50.0),
    ("TopMetal2", 5.0, 4.9, 60.0),
])
def test_run_or_width_not_above_the_threshold_is_not_checked(tmp_path, layer, width, space, run):
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    assert spacing(write_gds(tmp_path, line_pair(layer, width, space, run, narrow))) == []


@pytest.mark.parametrize("layer, rule, space, run", [
    ("Metal1", "M1.e", 0.21, 1.1),
    ("Metal3", "M3.e", 0.23, 1.1),
    ("Metal1", "M1.f", 0.59, 10.1),
    ("TopMetal2", "TM2.bR", 4.9, 51.0),
])
def test_run_just_above_the_threshold_is_checked(tmp_path, layer, rule, space, run):
    width = {"M1.f": 12.0, "TM2.bR": 6.0}.get(rule, 0.5)
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    violations = only(spacing(write_gds(tmp_path, line_pair(layer, width, space, run, narrow))), rule)
    assert len(violations) == 1
    assert violations[0].run == pytest.approx(run, abs=1e-6)


@pytest.mark.parametrize("order", ["wide left", "narrow left", "wide above", "narrow above"])
def test_wide_line_is_caught_on_either_side(tmp_path, order):
    violations = spacing(write_gds(tmp_path, line_pair("Metal1", 0.5, 0.21, 2.0, order=order)))
    assert [violation.rule for violation in violations] == ["M1.e"]
    assert violations[0].value == pytest.approx(0.21, abs=1e-6)
    assert violations[0].run == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.3, 0.19), ("Metal2", 0.39, 0.22)])
def test_line_at_the_width_threshold_is_not_wide(tmp_path, layer, width, space):
    assert spacing(write_gds(tmp_path, line_pair(layer, width, space, 4.0))) == []


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.31, 0.19), ("Metal2", 0.4, 0.22)])
def test_line_just_over_the_width_threshold_is_wide(tmp_path, layer, width, space):
    violations = spacing(write_gds(tmp_path, line_pair(layer, width, space, 4.0)))
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(space, abs=1e-6)


def test_narrow_line_of_medium_width_is_not_wide(tmp_path):
    # Wider than the space limit, narrower than the width threshold.
    assert spacing(write_gds(tmp_path, line_pair("Metal1", 0.25, 0.2, 4.0, narrow=0.25))) == []


def test_two_wide_lines_give_one_violation(tmp_path):
    path = write_gds(tmp_path, {METAL["Metal2"]: [(0, 0, 0.5, 5), (0.73, 0, 1.23, 5)]})
    violations = spacing(path)
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(0.23, abs=1e-6)
    assert violations[0].run == pytest.approx(5.0, abs=1e-6)


def test_run_counts_only_beside_the_wide_part(tmp_path):
    # A 0.5 um line narrows to 0.2 um along the same left edge, with a neighbour 0.2 um to its left.
    line = [(0, 0, 0.5, 3), (0, 3, 0.2, 8)]
    beside_narrow = {METAL["Metal1"]: [*line, (-0.4, 3.5, -0.2, 8)]}
    assert spacing(write_gds(tmp_path, beside_narrow, name="narrow")) == []

    beside_both = {METAL["Metal1"]: [*line, (-0.4, 1, -0.2, 8)]}
    violations = spacing(write_gds(tmp_path, beside_both, name="both"))
    assert len(violations) == 1
    assert violations[0].run == pytest.approx(2.0, abs=1e-6)
    assert violations[0].value == pytest.approx(0.2, abs=1e-6)


def test_notch_of_one_polygon_counts(tmp_path):
    # A narrow finger bends back beside the wide line it hangs from.
    shapes = {METAL["Metal1"]: [(0, 0, 0.5, 5.2), (0.5, 5, 0.91, 5.2), (0.71, 1, 0.91, 5.2)]}
    violations = spacing(write_gds(tmp_path, shapes))
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(0.21, abs=1e-6)
    assert violations[0].run == pytest.approx(4.0, abs=1e-6)


def test_line_behind_a_nearer_one_is_shielded(tmp_path):
    # The second narrow line is 0.58 um from the wide one, but the first stands in between.
    shapes = {METAL["Metal1"]: [(0, 0, 12, 14), (12.2, 1, 12.4, 13), (12.58, 1, 12.78, 13)]}
    violations = spacing(write_gds(tmp_path, shapes))
    assert sorted((violation.rule, round(violation.value, 6)) for violation in violations) == [
        ("M1.e", 0.2), ("M1.f", 0.2)]


def test_wide_line_in_a_child_cell_is_checked_flat(tmp_path):
    path = write_gds(tmp_path, {METAL["Metal1"]: [(0.71, 1, 0.91, 3)]},
                     children={"strap": {METAL["Metal1"]: [(0, 0, 0.5, 4)]}})
    violations = spacing(path)
    assert [violation.rule for violation in violations] == ["M1.e"]


# UNCHECKABLE INPUT

def no_cells(tmp_path):
    path = tmp_path / "nocells.gds"
    db.Layout().write(str(path))
    return path


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no GDSII stream\n" * 20)
    return path


def empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path


def truncated(tmp_path):
    whole = write_gds(tmp_path, {METAL["Metal1"]: [(x, 0, x + 0.5, 50) for x in range(200)]}, name="whole")
    path = tmp_path / "truncated.gds"
    data = whole.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def missing(tmp_path):
    return tmp_path / "missing.gds"


@pytest.mark.parametrize("make", [missing, garbled, empty, truncated, no_cells])
def test_unreadable_input_cannot_be_checked(tmp_path, make):
    path = make(tmp_path)
    with pytest.raises(layout_rules.LayoutError):
        loaded(path)
    result = run_tool(path)
    assert result.returncode == 2
    assert "could not check" in result.stderr
    assert result.stdout == ""


def test_cell_without_checked_shapes_cannot_be_checked(tmp_path):
    path = write_gds(tmp_path, {(99, 0): [(0, 0, 10, 10)]})
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check_layout(*loaded(path))
    assert run_tool(path).returncode == 2


def test_several_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    for name in ["first", "second"]:
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(layout_rules.LayoutError):
        loaded(path)
    assert run_tool(path).returncode == 2
    assert run_tool(path, "--cell", "second").returncode == 0
    assert run_tool(path, "--cell", "third").returncode == 2


# WHOLE COMMAND

def test_clean_layout_exits_0(tmp_path):
    shapes = merge(nplus((0, 0, 10, 2)), tie((-6, 0, -5, 2)),
                   {METAL["Metal1"]: [(0, 0, 0.5, 4), (0.72, 0, 0.92, 4)]})
    result = run_tool(write_gds(tmp_path, shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clean, 0 violations" in result.stdout


def test_violating_layout_exits_1_with_figures(tmp_path):
    shapes = merge(nplus((0, 0, 10, 2)), tie((-12, 0, -11, 2)),
                   {METAL["Metal1"]: [(0, 0, 0.5, 4), (0.71, 1, 0.91, 3)]})
    result = run_tool(write_gds(tmp_path, shapes))
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert any(line.startswith("LU.b N+Activ at (10.0") and "21.000 um > 20.000 um" in line for line in lines)
    assert any(line.startswith("M1.e Metal1 at (0.605, 2.000) um") and "space 0.210 um < 0.220 um" in line
               and "run of 2.000 um" in line for line in lines)
    assert "2 violations (LU.b 1, M1.e 1)" in lines[-1]
