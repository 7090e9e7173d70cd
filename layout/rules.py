"""Our own measurement of two kit rules on a drawn GDS: LU.b and the wide-metal spacing rules.

Usage: python3 layout/rules.py LAYOUT.gds [CELL]. Prints one line a rule and one a violation, and
exits 1 on any violation, 2 when the layout can't be read or holds nothing to check.
"""

import math
import os
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)

# name, layer, spacing, width that the line must exceed, parallel run that must be exceeded (um)
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
] + [
    (f"M{n}.e", f"Metal{n}", layer, 0.24, 0.39, 1.0) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
] + [
    (f"M{n}.f", f"Metal{n}", layer, 0.6, 10.0, 10.0) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
] + [
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name the one to check")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_dbu):
    # inscribed polygon with vertices on both axes: exact along x and y, 0.1% short on diagonals
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, cell):
    """N+ active outside NWell farther than 20 um from every pSD substrate tie outside NWell."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell - region(layout, cell, GATPOLY)
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None, []
    reach = ties.minkowski_sum(disc(TIE_REACH_UM / layout.dbu)).merged() if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return len(nplus), [polygon.bbox() for polygon in far.each()]


def _overlap(a, b):
    """Length over which two axis-parallel edges face each other; 0 for other pairs."""
    if a.dy() == 0 and b.dy() == 0:
        lo = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        hi = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
    elif a.dx() == 0 and b.dx() == 0:
        lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
    else:
        return 0
    return max(0, hi - lo)


def wide_spacing(metal, space_um, width_um, run_um, dbu):
    """Pairs of facing metal edges closer than space_um, run above run_um, one side wider than width_um."""
    space, run = round(space_um / dbu), round(run_um / dbu)
    half = round(width_um / 2 / dbu)
    # opening by half the width keeps exactly the parts wider than width_um
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)
    found = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([near]) & wide_edges).each():
                if _overlap(part, far) > run:
                    found.append((pair.bbox(), pair.distance() * dbu))
                    break
            else:
                continue
            break
    return found


def check(path, cell_name=None):
    """Lines of the report and the number of violations."""
    layout, cell = load(path, cell_name)
    lines, count, checked = [], 0, 0
    dbu = layout.dbu

    nplus, far = latchup(layout, cell)
    if nplus is None:
        lines.append("LU.b: no N+ active outside NWell")
    else:
        checked += 1
        lines.append(f"LU.b: {len(far)} violations ({nplus} N+ areas, ties reach {TIE_REACH_UM:g} um)")
        for box in far:
            lines.append(f"  LU.b N+ farther than {TIE_REACH_UM:g} um from a tie at {box.to_dtype(dbu)}")
        count += len(far)

    for name, layer_name, layer, space, width, run in SPACING_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            lines.append(f"{name}: no {layer_name}")
            continue
        checked += 1
        found = wide_spacing(metal, space, width, run, dbu)
        lines.append(f"{name}: {len(found)} violations ({layer_name} wider than {width:g} um, "
                     f"run above {run:g} um, space {space:g} um)")
        for box, distance in found:
            lines.append(f"  {name} space {distance:.3f} um at {box.to_dtype(dbu)}")
        count += len(found)

    if checked == 0:
        raise LayoutError(f"{path}: no N+ active and no metal of the checked layers")
    return lines, count


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 layout/rules.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        lines, count = check(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"rules: {count} violations" if count else "rules: clean")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
