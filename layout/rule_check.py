#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

# Layers as (layer, datatype), from the kit's layer table (SG13G2 layer map).
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# SG13G2 layout rules, section 7.2 Latch-up, LU.b: max. space from any portion of N+Activ
# inside PWell to a pSD-PWell tie, um.
LU_B_DISTANCE = 20.0

# The ties grow this far past the rule, in database units, so that the polygon standing
# in for the round join covers the whole disc; points less far past the limit pass.
LU_B_SLACK_DBU = 1.0

# Boolean and offset operations run in database units, rounded to this fraction of one.
PRECISION = 1e-3


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer_name: str
    layer: tuple
    width: float  # applies beside a line wider than this, um
    run: float  # where the parallel run is more than this, um
    space: float  # min. space, um


# SG13G2 layout rules, sections 5.16 Metal1 (M1.e, M1.f), 5.17 Metaln (Mn.e, Mn.f) and
# 5.25 TopMetal2 (TM2.bR).
SPACE_RULES = (
    SpaceRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    SpaceRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    SpaceRule("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24),
    SpaceRule("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.6),
    SpaceRule("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24),
    SpaceRule("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.6),
    SpaceRule("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24),
    SpaceRule("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.6),
    SpaceRule("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24),
    SpaceRule("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.6),
    # The kit exempts IND regions from TM2.bR; this check reads no IND layer and applies
    # everywhere.
    SpaceRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
)

LAYER_NAMES = {
    ACTIV: "Activ",
    PSD: "pSD",
    NWELL: "NWell",
    **{rule.layer: rule.layer_name for rule in SPACE_RULES},
}

CHECKS = ("LU.b", "wide_space")


class RuleCheckError(Exception):
    """The check cannot run on this input."""


@dataclass(frozen=True)
class Violation:
    check: str  # "LU.b" or "wide_space"
    rule: str  # kit rule name
    layer: str
    bbox: tuple  # (x0, y0, x1, y1), um
    detail: str

    def __str__(self):
        x0, y0, x1, y1 = self.bbox
        return (f"{self.rule} {self.layer} ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um: "
                f"{self.detail}")


def _quiet(message):
    pass


# File reading

GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = 0x04


def validate_gds(path):
    """Walk the GDS record stream up to ENDLIB, raising RuleCheckError on anything else."""
    path = Path(path)
    if not path.exists():
        raise RuleCheckError(f"{path}: no such file")
    if not path.is_file():
        raise RuleCheckError(f"{path}: not a file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RuleCheckError(f"{path}: cannot read: {error.strerror or error}") from None
    if not data.startswith(GDS_HEADER):
        raise RuleCheckError(f"{path}: not a GDS file (no HEADER record)")
    offset = 0
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length == 0 and offset > 0 and not any(data[offset:]):
            break  # zero padding after the records
        if length < 4 or length % 2 or offset + length > len(data):
            raise RuleCheckError(f"{path}: corrupt or truncated GDS record at byte {offset}")
        if data[offset + 2] == GDS_ENDLIB:
            return
        offset += length
    raise RuleCheckError(f"{path}: truncated GDS file (no ENDLIB record)")


def load_cell(path, cell=None):
    """Return (cell, dbu_per_unit, um_per_dbu) for the named or the only top cell."""
    validate_gds(path)
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuleCheckError(f"{path}: unreadable GDS file: {error}") from None
    if not library.cells:
        raise RuleCheckError(f"{path}: the file has no cells")
    if cell is None:
        tops = [top for top in library.top_level() if isinstance(top, gdstk.Cell)]
        if not tops:
            raise RuleCheckError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RuleCheckError(f"{path}: several top cells ({names}); name one with --cell")
        chosen = tops[0]
    else:
        found = [item for item in library.cells
                 if isinstance(item, gdstk.Cell) and item.name == cell]
        if not found:
            raise RuleCheckError(f"{path}: no cell named {cell}")
        chosen = found[0]
    if library.unit <= 0 or library.precision <= 0:
        raise RuleCheckError(f"{path}: bad units in the GDS header")
    return chosen, library.unit / library.precision, library.precision / 1e-6


# Geometry helpers. Everything below works in database units.

def layer_polygons(cell, layer, dbu_per_unit, um_per_dbu):
    """Flattened polygons of one layer, snapped to the database grid.

    Raises RuleCheckError on an edge that is neither horizontal nor vertical.
    """
    polygons = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        points = np.round(polygon.points * dbu_per_unit)
        keep = np.any(points != np.roll(points, 1, axis=0), axis=1)
        points = points[keep]
        if len(points) < 3:
            continue
        step = np.roll(points, -1, axis=0) - points
        slanted = (step[:, 0] != 0) & (step[:, 1] != 0)
        if slanted.any():
            x, y = points[np.argmax(slanted)] * um_per_dbu
            name = LAYER_NAMES.get(layer, f"{layer[0]}/{layer[1]}")
            raise RuleCheckError(
                f"non-Manhattan edge on {name} ({layer[0]}/{layer[1]}) at ({x:.3f}, {y:.3f}) um; "
                f"this check handles axis-aligned geometry only")
        polygons.append(points)
    return polygons


def _points(polygons):
    # Results lie on the operations' 1e-3 grid; rounding makes equal coordinates compare equal.
    return [np.round(polygon.points, 3) for polygon in polygons]


def merge(polygons):
    if not polygons:
        return []
    return _points(gdstk.boolean(polygons, [], "or", precision=PRECISION))


def boolean(first, second, operation):
    if not first:
        return []
    if not second:
        return merge(first) if operation in ("or", "not") else []
    return _points(gdstk.boolean(first, second, operation, precision=PRECISION))


def grow(polygons, distance, join="miter", tolerance=2):
    if not polygons:
        return []
    grown = gdstk.offset(polygons, distance, join=join, tolerance=tolerance,
                         precision=PRECISION, use_union=True)
    return merge([polygon.points for polygon in grown])


def bounding_box(polygons):
    points = np.vstack(polygons)
    return (points[:, 0].min(), points[:, 1].min(), points[:, 0].max(), points[:, 1].max())


def opening(polygons, half):
    """Parts of a merged Manhattan region that a 2*half square can sweep.

    The erosion is taken as the complement of the grown complement: gdstk draws a hole
    as a zero-width slit, and shrinking the region directly would open every slit.
    """
    if not polygons:
        return []
    x0, y0, x1, y1 = bounding_box(polygons)
    margin = 2 * half + 10
    frame = [np.array([[x0 - margin, y0 - margin], [x1 + margin, y0 - margin],
                       [x1 + margin, y1 + margin], [x0 - margin, y1 + margin]])]
    outside = boolean(frame, polygons, "not")
    eroded = boolean(polygons, grow(outside, half), "not")
    return grow(eroded, half)


def signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y))


def _sweep(coordinate, start, end, sign):
    """Merge collinear edges on each line, cancelling opposite directions (hole slits).

    Returns rows (coordinate, low, high, direction) of maximal boundary segments.
    """
    low = np.minimum(start, end)
    high = np.maximum(start, end)
    coordinates = np.concatenate([coordinate, coordinate])
    positions = np.concatenate([low, high])
    deltas = np.concatenate([sign, -sign])
    order = np.lexsort((positions, coordinates))
    coordinates, positions, deltas = coordinates[order], positions[order], deltas[order]
    rows = []
    count = len(order)
    index = 0
    while index < count:
        line = coordinates[index]
        level = 0
        begin = None
        while index < count and coordinates[index] == line:
            position = positions[index]
            new = level
            while (index < count and coordinates[index] == line
                   and positions[index] == position):
                new += deltas[index]
                index += 1
            if abs(new) > 1:
                raise RuleCheckError("overlapping polygons after merge")
            if new != level:
                if level != 0:
                    rows.append((line, begin, position, level))
                begin = position
                level = new
    return np.array(rows, dtype=float).reshape(-1, 4)


def boundary_edges(polygons):
    """Boundary of a merged Manhattan region as horizontal and vertical edge tables.

    Each row is (line, low, high, face): for a horizontal edge, line is y and face is +1
    where the region lies below (the edge faces +y); for a vertical edge, line is x and
    face is +1 where the region lies to the left (the edge faces +x).
    """
    horizontal, vertical = [], []
    for points in polygons:
        if signed_area(points) < 0:
            points = points[::-1]
        following = np.roll(points, -1, axis=0)
        step = following - points
        across = (step[:, 1] == 0) & (step[:, 0] != 0)
        along = (step[:, 0] == 0) & (step[:, 1] != 0)
        horizontal.append(np.column_stack([points[across, 1], points[across, 0],
                                           following[across, 0], np.sign(step[across, 0])]))
        vertical.append(np.column_stack([points[along, 0], points[along, 1],
                                         following[along, 1], np.sign(step[along, 1])]))
    tables = []
    for parts, face_sign in ((horizontal, -1.0), (vertical, 1.0)):
        edges = np.vstack(parts) if parts else np.zeros((0, 4))
        merged = _sweep(edges[:, 0], edges[:, 1], edges[:, 2], edges[:, 3])
        # Counter-clockwise outline: the region lies left of the direction of travel.
        merged[:, 3] *= face_sign
        tables.append(merged)
    return tables


def facing_pairs(wide, metal, space, run):
    """Pairs of a wide edge and a facing metal edge closer than space over more than run.

    Returns rows (near line, far line, run low, run high) with near < far.
    """
    pairs = set()
    for face in (1.0, -1.0):
        sources = wide[wide[:, 3] == face]
        targets = metal[metal[:, 3] == -face]
        if not len(sources) or not len(targets):
            continue
        targets = targets[np.argsort(targets[:, 0], kind="stable")]
        lines = targets[:, 0]
        for line, low, high, _ in sources:
            if face > 0:
                first = np.searchsorted(lines, line, "right")
                last = np.searchsorted(lines, line + space, "left")
            else:
                first = np.searchsorted(lines, line - space, "right")
                last = np.searchsorted(lines, line, "left")
            candidates = targets[first:last]
            if not len(candidates):
                continue
            lows = np.maximum(candidates[:, 1], low)
            highs = np.minimum(candidates[:, 2], high)
            for other, run_low, run_high in zip(candidates[:, 0], lows, highs):
                if run_high - run_low > run:
                    pairs.add((min(line, other), max(line, other), run_low, run_high))
    return sorted(pairs)


def free_runs(near, far, low, high, horizontal, polygons, boxes, run):
    """Stretches of the gap between two facing edges with no metal across it."""
    if horizontal:
        box = (low, near, high, far)
    else:
        box = (near, low, far, high)
    inside = ((boxes[:, 0] < box[2]) & (boxes[:, 2] > box[0])
              & (boxes[:, 1] < box[3]) & (boxes[:, 3] > box[1]))
    blocked = []
    if inside.any():
        rectangle = gdstk.rectangle(box[:2], box[2:])
        pieces = gdstk.boolean([polygons[index] for index in np.flatnonzero(inside)],
                               rectangle, "and", precision=PRECISION)
        axis = 0 if horizontal else 1
        for piece in pieces:
            if piece.area() > 0:
                blocked.append((piece.points[:, axis].min(), piece.points[:, axis].max()))
    runs = []
    position = low
    for start, stop in sorted(blocked):
        if start > position and start - position > run:
            runs.append((position, start))
        position = max(position, stop)
    if high - position > run:
        runs.append((position, high))
    return runs


# The checks

def check_lu_b(activ, psd, nwell, um_per_dbu, log=_quiet):
    """LU.b on flattened, grid-snapped polygons (database units)."""
    nplus = boolean(activ, psd + nwell, "not")
    ties = boolean(boolean(activ, psd, "and"), nwell, "not")
    log(f"LU.b: {len(nplus)} N+ areas and {len(ties)} substrate ties outside NWell")
    if not nplus:
        return []
    distance = LU_B_DISTANCE / um_per_dbu
    radius = distance + LU_B_SLACK_DBU
    # Points per full circle so that the polygon's chords stay outside the rule radius.
    points = math.ceil(math.pi / math.acos(distance / radius)) + 4
    reach = grow(ties, radius, join="round", tolerance=points)
    violations = []
    for piece in boolean(nplus, reach, "not"):
        area = abs(signed_area(piece)) * um_per_dbu ** 2
        x0, y0, x1, y1 = (value * um_per_dbu for value in bounding_box([piece]))
        violations.append(Violation(
            "LU.b", "LU.b", "Activ", (x0, y0, x1, y1),
            f"N+ area of {area:.4g} um2 farther than {LU_B_DISTANCE:g} um from a substrate tie"))
    return sorted(violations, key=lambda item: item.bbox)


def check_wide_space(metal, rule, um_per_dbu, log=_quiet):
    """One wide-line spacing rule on flattened, grid-snapped polygons (database units)."""
    metal = merge(metal)
    if not metal:
        log(f"{rule.name}: {rule.layer_name} is empty")
        return []
    width = rule.width / um_per_dbu
    space = rule.space / um_per_dbu
    run = rule.run / um_per_dbu
    wide = opening(metal, width / 2)
    log(f"{rule.name}: {len(metal)} {rule.layer_name} shapes, {len(wide)} parts wider "
        f"than {rule.width:g} um")
    if not wide:
        return []
    metal_edges = boundary_edges(metal)
    wide_edges = boundary_edges(wide)
    boxes = np.array([bounding_box([polygon]) for polygon in metal])
    found = set()
    for horizontal, wide_table, metal_table in zip((True, False), wide_edges, metal_edges):
        for near, far, low, high in facing_pairs(wide_table, metal_table, space, run):
            for start, stop in free_runs(near, far, low, high, horizontal, metal, boxes, run):
                if horizontal:
                    box = (start, near, stop, far)
                else:
                    box = (near, start, far, stop)
                found.add((box, far - near, stop - start))
    violations = []
    for box, gap, length in sorted(found):
        violations.append(Violation(
            "wide_space", rule.name, rule.layer_name,
            tuple(value * um_per_dbu for value in box),
            f"space {gap * um_per_dbu:.3f} um < {rule.space:g} um over a run of "
            f"{length * um_per_dbu:.3f} um beside a line wider than {rule.width:g} um"))
    return violations


def check_cell(cell, dbu_per_unit, um_per_dbu, log=_quiet):
    """Run every check on a cell; returns the list of violations."""
    layers = {}
    for layer in (ACTIV, PSD, NWELL) + tuple(dict.fromkeys(rule.layer for rule in SPACE_RULES)):
        layers[layer] = layer_polygons(cell, layer, dbu_per_unit, um_per_dbu)
        log(f"read {LAYER_NAMES[layer]} ({layer[0]}/{layer[1]}): {len(layers[layer])} polygons")
    violations = check_lu_b(layers[ACTIV], layers[PSD], layers[NWELL], um_per_dbu, log)
    for rule in SPACE_RULES:
        violations += check_wide_space(layers[rule.layer], rule, um_per_dbu, log)
    return violations


def check(path, cell=None, log=_quiet):
    """Check a GDS file; returns the list of violations, raises RuleCheckError."""
    log(f"reading {path}")
    top, dbu_per_unit, um_per_dbu = load_cell(path, cell)
    log(f"cell {top.name}, database unit {um_per_dbu * 1000:g} nm")
    return check_cell(top, dbu_per_unit, um_per_dbu, log)


def summary(violations):
    """Summary lines, one per check."""
    lines = []
    for name in CHECKS:
        found = [item for item in violations if item.check == name]
        line = f"{name} violations = {len(found)}"
        if name == "wide_space" and found:
            counts = {}
            for item in found:
                counts[item.rule] = counts.get(item.rule, 0) + 1
            line += " (" + ", ".join(f"{rule} {count}" for rule, count in counts.items()) + ")"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and wide-line metal spacing on a GDS file.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    def log(message):
        print(message, flush=True)

    try:
        violations = check(args.gds, args.cell, log)
    except RuleCheckError as error:
        print(f"rule_check: error: {error}", file=sys.stderr, flush=True)
        return 2
    except Exception as error:
        # Exit 1 means violations: a failure inside the check must not look like one.
        print(f"rule_check: error: check failed: {type(error).__name__}: {error}",
              file=sys.stderr, flush=True)
        return 2
    for violation in violations:
        print(violation)
    for line in summary(violations):
        print(line)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
