# Layout rule checks: LU.b and wide-line metal spacing

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"

spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def layout(tmp_path, shapes, name="case.gds", transpose=False):
    """Write rectangles (layer, (x0, y0), (x1, y1)) in um into one top cell."""
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    for layer, corner0, corner1 in shapes:
        if transpose:
            corner0, corner1 = corner0[::-1], corner1[::-1]
        cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))
    path = tmp_path / name
    library.write_gds(path)
    return path


def tie(x0, y0, x1, y1):
    """A substrate tie: P+ active outside NWell."""
    return [(ACTIV, (x0, y0), (x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1), (x1 + 0.1, y1 + 0.1))]


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True, timeout=300)
    print(f"  exit {result.returncode}: {result.stdout.strip().splitlines()[-1:]}")
    return result


def rules(violations):
    return sorted(item.rule for item in violations)


# A layout with an N+ area 15 um from a tie, and wide lines at exactly the legal spaces
CLEAN = [
    (ACTIV, (0, 0), (2, 2)),
    *tie(17, 0, 19, 2),
    (METAL1, (0, 20), (5, 20.31)),
    (METAL1, (0, 20.53), (5, 20.69)),
    (METAL2, (0, 30), (5, 30.4)),
    (METAL2, (0, 30.64), (5, 30.84)),
    (METAL3, (0, 40), (11, 50.5)),
    (METAL3, (0, 51.1), (11, 51.6)),
    (TOPMETAL2, (0, 60), (51, 65.1)),
    (TOPMETAL2, (0, 70.1), (51, 72.1)),
]


def test_clean_layout(tmp_path):
    print("clean layout")
    path = layout(tmp_path, CLEAN)
    assert rule_check.check(path) == []
    result = run(path)
    assert result.returncode == 0
    assert "LU.b violations = 0" in result.stdout
    assert "wide_space violations = 0" in result.stdout


def test_lu_b_far_area(tmp_path):
    print("LU.b: N+ area 25 um from the tie")
    path = layout(tmp_path, [(ACTIV, (25, 0), (27, 2)), *tie(-2, 0, 0, 2)])
    violations = rule_check.check(path)
    assert rules(violations) == ["LU.b"]
    assert violations[0].bbox == pytest.approx((25, 0, 27, 2), abs=1e-6)
    result = run(path)
    assert result.returncode == 1
    assert "LU.b violations = 1" in result.stdout
    assert "wide_space violations = 0" in result.stdout
    assert "LU.b Activ (25.000, 0.000) to (27.000, 2.000) um" in result.stdout


def test_lu_b_part_of_an_area(tmp_path):
    print("LU.b: only the far part of a long N+ strip")
    path = layout(tmp_path, [(ACTIV, (10, 0), (30, 1)), *tie(-2, 0, 0, 1)])
    violations = rule_check.check(path)
    assert rules(violations) == ["LU.b"]
    x0, y0, x1, y1 = violations[0].bbox
    assert x0 == pytest.approx(20, abs=0.002)
    assert (y0, x1, y1) == pytest.approx((0, 30, 1), abs=1e-6)


def test_lu_b_diagonal_distance(tmp_path):
    # The corner lies 14.5 um from the tie along each axis, 20.5 um along the diagonal.
    print("LU.b: N+ area 20.5 um from the tie along a diagonal")
    corner = 14.496
    assert math.hypot(corner, corner) == pytest.approx(20.5, abs=0.001)
    path = layout(tmp_path, [(ACTIV, (corner, corner), (corner + 0.3, corner + 0.3)),
                             *tie(-2, -2, 0, 0)])
    assert rules(rule_check.check(path)) == ["LU.b"]


def test_lu_b_diagonal_inside(tmp_path):
    # Every point lies within 19.5 um (Euclidean), though 27.6 um away in Manhattan distance.
    print("LU.b: N+ area within 19.5 um along a diagonal")
    far = 13.789
    assert math.hypot(far, far) == pytest.approx(19.5, abs=0.001)
    path = layout(tmp_path, [(ACTIV, (far - 0.3, far - 0.3), (far, far)), *tie(-2, -2, 0, 0)])
    assert rule_check.check(path) == []


def test_lu_b_exactly_at_the_limit(tmp_path):
    # The far corner (12, 16) lies exactly 20 um from the tie's corner: still legal.
    print("LU.b: N+ corner exactly 20 um from the tie along a slant")
    path = layout(tmp_path, [(ACTIV, (11.5, 15.5), (12, 16)), *tie(-2, -2, 0, 0)])
    assert rule_check.check(path) == []
    path = layout(tmp_path, [(ACTIV, (11.5, 15.5), (12.01, 16)), *tie(-2, -2, 0, 0)])
    assert rules(rule_check.check(path)) == ["LU.b"]


def test_lu_b_inside_nwell_ignored(tmp_path):
    print("LU.b: N+ inside NWell is ignored")
    path = layout(tmp_path, [(NWELL, (20, -5), (60, 10)), (ACTIV, (30, 0), (32, 2)),
                             *tie(-2, 0, 0, 2)])
    assert rule_check.check(path) == []


def test_lu_b_tie_inside_nwell_is_no_tie(tmp_path):
    print("LU.b: P+ inside NWell is no substrate tie")
    path = layout(tmp_path, [(NWELL, (-5, -5), (2, 5)), *tie(-2, 0, 0, 2),
                             (ACTIV, (5, 0), (7, 2))])
    assert rules(rule_check.check(path)) == ["LU.b"]


def test_lu_b_no_tie(tmp_path):
    print("LU.b: N+ area with no tie at all")
    path = layout(tmp_path, [(ACTIV, (0, 0), (1, 1))])
    assert rules(rule_check.check(path)) == ["LU.b"]


# (rule, layer, wide line, other line): one violation each, spaces and widths in um
SPACING_CASES = [
    # Metal1: 0.21 um beside a 0.31 um line over 1.2 um
    ("M1.e", METAL1, ((0, 0), (1.2, 0.31)), ((0, 0.52), (1.2, 0.68))),
    # Metal2: 0.23 um beside a 0.4 um line over 2 um
    ("M2.e", METAL2, ((0, 0), (2, 0.4)), ((0, 0.63), (2, 0.83))),
    # Metal3: 0.5 um beside a 10.5 um wide, 11 um long line
    ("M3.f", METAL3, ((0, 0), (11, 10.5)), ((0, 11), (11, 11.5))),
    # TopMetal2: 4.9 um beside a 5.1 um line over 51 um
    ("TM2.bR", TOPMETAL2, ((0, 0), (51, 5.1)), ((0, 10), (51, 12))),
]


@pytest.mark.parametrize("transpose", [False, True], ids=["horizontal", "vertical"])
@pytest.mark.parametrize("rule, layer, wide, other", SPACING_CASES,
                         ids=[case[0] for case in SPACING_CASES])
def test_spacing_violation(tmp_path, rule, layer, wide, other, transpose):
    print(f"{rule}: one violation, {'vertical' if transpose else 'horizontal'} lines")
    path = layout(tmp_path, [(layer, *wide), (layer, *other)], transpose=transpose)
    violations = rule_check.check(path)
    assert rules(violations) == [rule]
    assert violations[0].check == "wide_space"
    result = run(path)
    assert result.returncode == 1
    assert "wide_space violations = 1" in result.stdout
    assert "LU.b violations = 0" in result.stdout
    assert f"{rule} {rule_check.LAYER_NAMES[layer]} (" in result.stdout


def test_spacing_violation_location(tmp_path):
    print("M1.e: the reported box is the gap")
    path = layout(tmp_path, [(METAL1, (0, 0), (1.2, 0.31)), (METAL1, (0.1, 0.52), (1.2, 0.68))])
    [violation] = rule_check.check(path)
    assert violation.bbox == pytest.approx((0.1, 0.31, 1.2, 0.52), abs=1e-6)
    assert "space 0.210 um" in violation.detail


# Cases just inside a threshold: no violation
INSIDE_CASES = {
    "M1 run 0.9": [(METAL1, (0, 0), (5, 0.31)), (METAL1, (2, 0.52), (2.9, 0.68))],
    "M1 width 0.29": [(METAL1, (0, 0), (5, 0.29)), (METAL1, (0, 0.5), (5, 0.66))],
    "M1 width 0.30": [(METAL1, (0, 0), (5, 0.3)), (METAL1, (0, 0.51), (5, 0.67))],
    "M2 run 0.9": [(METAL2, (0, 0), (5, 0.4)), (METAL2, (2, 0.63), (2.9, 0.83))],
    "M2 width 0.39": [(METAL2, (0, 0), (5, 0.39)), (METAL2, (0, 0.62), (5, 0.82))],
    "M3 run 9.9": [(METAL3, (0, 0), (11, 10.5)), (METAL3, (0, 11), (9.9, 11.5))],
    "M3 width 10.0": [(METAL3, (0, 0), (11, 10)), (METAL3, (0, 10.5), (11, 11))],
    "TM2 run 49.9": [(TOPMETAL2, (0, 0), (51, 5.1)), (TOPMETAL2, (0, 10), (49.9, 12))],
    "TM2 width 5.0": [(TOPMETAL2, (0, 0), (51, 5)), (TOPMETAL2, (0, 9.9), (51, 12))],
    # A narrow stub on a wide block is no wide line
    "M1 narrow stub": [(METAL1, (0, 0), (2, 2)), (METAL1, (2, 0.9), (5, 1.1)),
                       (METAL1, (2.2, 1.3), (5, 1.46))],
}


@pytest.mark.parametrize("name", list(INSIDE_CASES))
def test_inside_threshold(tmp_path, name):
    print(f"inside a threshold: {name}")
    assert rule_check.check(layout(tmp_path, INSIDE_CASES[name])) == []


def test_notch_in_one_shape(tmp_path):
    print("M1.e: 0.2 um notch between two wide arms of one shape")
    path = layout(tmp_path, [(METAL1, (0, 0), (0.82, 0.31)), (METAL1, (0, 0), (0.31, 2.31)),
                             (METAL1, (0.51, 0), (0.82, 2.31))])
    violations = rule_check.check(path)
    assert rules(violations) == ["M1.e"]
    assert violations[0].bbox == pytest.approx((0.31, 0.31, 0.51, 2.31), abs=1e-6)


def test_island_in_a_ring(tmp_path):
    print("M1.e: island 0.2 um inside a wide ring, one violation per side")
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((3, 3), (7, 7)),
                         "not", layer=8)
    cell.add(*ring)
    path = tmp_path / "ring.gds"
    library.write_gds(path)
    assert rule_check.check(path) == []
    cell.add(gdstk.rectangle((3.2, 3.2), (6.8, 6.8), layer=8))
    library.write_gds(path)
    assert rules(rule_check.check(path)) == ["M1.e"] * 4


def test_thin_bar_of_a_ring(tmp_path):
    # gdstk draws the hole as a slit from the hole's corner to the outline, here across
    # the 0.2 um bar under the left arm; the 3 um arm down to y = 0 is still wide.
    print("M1.e: wide ring arm beside a line, across the hole's slit")
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    cell.add(*gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)),
                            gdstk.rectangle((3, 0.2), (7, 7)), "not", layer=8))
    cell.add(gdstk.rectangle((0, -0.37), (2.5, -0.21), layer=8))
    path = tmp_path / "bar.gds"
    library.write_gds(path)
    violations = rule_check.check(path)
    assert rules(violations) == ["M1.e"]
    assert violations[0].bbox == pytest.approx((0, -0.21, 2.5, 0), abs=1e-6)


def test_metal_between_shields(tmp_path):
    # The thin line shields the far line from the wide one over 5 to 14 um, which leaves
    # runs of 5 and 6 um: no M3.f, only M3.e between the wide and the thin line.
    print("M3.f: metal between two lines shields the far one")
    path = layout(tmp_path, [(METAL3, (0, 0), (20, 10.5)), (METAL3, (5, 10.7), (14, 10.8)),
                             (METAL3, (0, 10.9), (20, 11.2))])
    violations = rule_check.check(path)
    assert rules(violations) == ["M3.e"]
    assert violations[0].bbox == pytest.approx((5, 10.5, 14, 10.7), abs=1e-6)


def test_hierarchy_is_flattened(tmp_path):
    print("M1.e: violation between two placements of one cell, one of them rotated")
    library = gdstk.Library()
    line = library.new_cell("LINE")
    line.add(gdstk.rectangle((0, 0), (0.31, 3), layer=8))
    top = library.new_cell("TOP")
    top.add(gdstk.Reference(line, (0, 0)))
    top.add(gdstk.Reference(line, (0.52, 0)))
    path = tmp_path / "hierarchy.gds"
    library.write_gds(path)
    assert rules(rule_check.check(path)) == ["M1.e"]
    top.remove(*top.references)
    top.add(gdstk.Reference(line, (0, 0)))
    top.add(gdstk.Reference(line, (3, 0.52), rotation=math.pi / 2))
    library.write_gds(path)
    assert rule_check.check(path) == []
    top.add(gdstk.Reference(line, (3, 0.52 + 0.31 + 0.21), rotation=math.pi / 2))
    library.write_gds(path)
    assert rules(rule_check.check(path)) == ["M1.e"]


def test_nanometre_units(tmp_path):
    print("M1.e: a file drawn in nanometre user units")
    library = gdstk.Library(unit=1e-9, precision=1e-9)
    cell = library.new_cell("TOP")
    cell.add(gdstk.rectangle((0, 0), (1200, 310), layer=8))
    cell.add(gdstk.rectangle((0, 520), (1200, 680), layer=8))
    path = tmp_path / "nm.gds"
    library.write_gds(path)
    violations = rule_check.check(path)
    assert rules(violations) == ["M1.e"]
    assert violations[0].bbox == pytest.approx((0, 0.31, 1.2, 0.52), abs=1e-6)


def test_named_cell(tmp_path):
    print("--cell picks one of two top cells")
    library = gdstk.Library()
    bad = library.new_cell("BAD")
    bad.add(gdstk.rectangle((0, 0), (1.2, 0.31), layer=8),
            gdstk.rectangle((0, 0.52), (1.2, 0.68), layer=8))
    good = library.new_cell("GOOD")
    good.add(gdstk.rectangle((0, 0), (1.2, 0.31), layer=8))
    path = tmp_path / "two.gds"
    library.write_gds(path)
    assert run(path, "--cell", "GOOD").returncode == 0
    result = run(path, "--cell", "BAD")
    assert result.returncode == 1
    assert "M1.e violations" not in result.stdout
    assert "wide_space violations = 1 (M1.e 1)" in result.stdout
    result = run(path)
    assert result.returncode == 2
    assert "several top cells" in result.stderr
    result = run(path, "--cell", "ABSENT")
    assert result.returncode == 2
    assert "violations =" not in result.stdout


def test_non_manhattan_rejected(tmp_path):
    print("non-Manhattan Metal2 is rejected, on an unchecked layer it is not")
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    cell.add(gdstk.Polygon([(0, 0), (1, 0), (2, 1), (0, 1)], layer=10))
    path = tmp_path / "slanted.gds"
    library.write_gds(path)
    with pytest.raises(rule_check.RuleCheckError, match="non-Manhattan"):
        rule_check.check(path)
    result = run(path)
    assert result.returncode == 2
    assert "non-Manhattan" in result.stderr
    assert "violations =" not in result.stdout
    cell.remove(*cell.polygons)
    cell.add(gdstk.Polygon([(0, 0), (1, 0), (2, 1), (0, 1)], layer=5))
    library.write_gds(path)
    assert run(path).returncode == 0


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 40)
    return path


def truncated(tmp_path):
    path = layout(tmp_path, CLEAN, name="whole.gds")
    data = path.read_bytes()
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(data[:len(data) // 2])
    return cut


def no_cells(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(path)
    return path


BAD_FILES = {
    "missing": lambda tmp_path: tmp_path / "absent.gds",
    "garbled": garbled,
    "truncated": truncated,
    "no cells": no_cells,
    "directory": lambda tmp_path: tmp_path,
}


@pytest.mark.parametrize("name", list(BAD_FILES))
def test_bad_file(tmp_path, name):
    print(f"bad file: {name}")
    path = BAD_FILES[name](tmp_path)
    with pytest.raises(rule_check.RuleCheckError):
        rule_check.check(path)
    result = run(path)
    assert result.returncode == 2
    assert "error" in result.stderr
    assert "violations =" not in result.stdout
