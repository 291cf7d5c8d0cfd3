"""Measures two IHP SG13G2 rules on a GDS, apart from the kit's deck.

LU.b: every part of an N+ area outside NWell (Activ not under pSD) lies within 20 um of a
substrate tie (Activ under pSD outside NWell, with a Cont on it).
Wide-line space (M1.e/f, Mn.e/f, TM2.bR): a line wider than the width needs the space to any
other shape beside it along a parallel run longer than the run. Notches within one shape are
not measured.

    python3 scripts/rules.py build/layout/column.gds [--cell column]

Prints lub_violations = N and wide_space_violations = N, lists each violation, and exits 1 on
a violation, 2 on a missing or unreadable input.
"""
import argparse
import sys
from pathlib import Path

import gdstk

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
LU_DISTANCE = 20.0
# layer: [(width above, space, run above)], um
WIDE = {
    "Metal1": ((8, 0), [(0.3, 0.22, 1.0), (10.0, 0.6, 10.0)]),
    "Metal2": ((10, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal3": ((30, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal4": ((50, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal5": ((67, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "TopMetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}
EPS = 1e-4   # below the 5 nm grid: a line exactly at a width is not wider


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def read(path, name):
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises several kinds on a broken stream
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    cells = {cell.name: cell for cell in lib.cells}
    if not cells:
        raise ValueError(f"{path}: holds no cell")
    if name is None:
        tops = lib.top_level()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    elif name in cells:
        cell = cells[name]
    else:
        raise ValueError(f"{path}: no cell {name}")
    layers = {}
    for polygon in cell.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers


def lu_b(layers):
    """[(x0, y0, x1, y1)] of each N+ part farther than LU_DISTANCE from every contacted tie."""
    activ, psd, nwell = (merged(layers.get(key, [])) for key in (ACTIV, PSD, NWELL))
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    if not nplus:
        return []
    pplus = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    cont = merged(layers.get(CONT, []))
    ties = [tie for tie in pplus if gdstk.boolean(tie, cont, "and")]
    reach = gdstk.offset(ties, LU_DISTANCE, join="round", tolerance=1e-4) if ties else []
    far = gdstk.boolean(nplus, reach, "not")
    return [tuple(part.bounding_box()[0]) + tuple(part.bounding_box()[1]) for part in far if part.area() > 1e-6]


def edges(polygon):
    """Axis-parallel edges as (axis, level, lo, hi, outward sign): axis 'x' for a vertical edge at x = level."""
    points = polygon.points
    xs, ys = points[:, 0], points[:, 1]
    area = (xs * (list(ys[1:]) + [ys[0]]) - (list(xs[1:]) + [xs[0]]) * ys).sum()
    sign = 1 if area > 0 else -1   # counter-clockwise: outward is to the right of travel
    out = []
    for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
        if abs(x0 - x1) < EPS and abs(y1 - y0) > EPS:
            out.append(("x", x0, min(y0, y1), max(y0, y1), sign if y1 > y0 else -sign))
        elif abs(y0 - y1) < EPS and abs(x1 - x0) > EPS:
            out.append(("y", y0, min(x0, x1), max(x0, x1), -sign if x1 > x0 else sign))
    return out


def wide_space(layers):
    """[(layer, space, run, (x, y))] for each pair of shapes too close beside a wide line."""
    found = []
    for name, (key, tiers) in WIDE.items():
        shapes = merged(layers.get(key, []))
        boxes = [shape.bounding_box() for shape in shapes]
        seen = set()
        for width, space, run in tiers:
            half = width / 2 + EPS
            for i, shape in enumerate(shapes):
                core = gdstk.offset(shape, -half, join="miter")
                wide = gdstk.boolean(gdstk.offset(core, half, join="miter"), shape, "and") if core else []
                for part in wide:
                    (px0, py0), (px1, py1) = part.bounding_box()
                    for j, other in enumerate(shapes):
                        (ox0, oy0), (ox1, oy1) = boxes[j]
                        if j == i or (i, j, space) in seen or ox0 > px1 + space or ox1 < px0 - space \
                                or oy0 > py1 + space or oy1 < py0 - space:
                            continue
                        hit = None
                        for axis, level, lo, hi, out in edges(part):
                            for axis2, level2, lo2, hi2, out2 in edges(other):
                                gap = (level2 - level) * out
                                overlap = min(hi, hi2) - max(lo, lo2)
                                if axis2 == axis and out2 == -out and EPS < gap < space - EPS and overlap > run + EPS:
                                    middle = (max(lo, lo2) + min(hi, hi2)) / 2
                                    hit = (round(gap, 4), round(overlap, 4),
                                           (level, middle) if axis == "x" else (middle, level))
                                    break
                            if hit:
                                break
                        if hit:
                            seen.update({(i, j, space), (j, i, space)})
                            found.append((name, width, space) + hit)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layers = read(args.gds, args.cell)
    except ValueError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    far, close = lu_b(layers), wide_space(layers)
    for x0, y0, x1, y1 in far:
        print(f"LU.b: N+ at ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) lies over {LU_DISTANCE:g} um from a substrate tie")
    for name, width, space, gap, overlap, (x, y) in close:
        print(f"{name}: {gap:g} um beside a line wider than {width:g} um over {overlap:g} um, needs {space:g}, at ({x:.3f}, {y:.3f})")
    print(f"lub_violations = {len(far)}")
    print(f"wide_space_violations = {len(close)}")
    return 1 if far or close else 0


if __name__ == "__main__":
    sys.exit(main())
