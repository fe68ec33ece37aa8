"""Measures two of the kit's rules on a GDS file: latch-up tie distance (LU.b) and wide-line spacing."""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

TIE_REACH = 20.0
SAMPLE_STEP = 0.25

# (layer, wider than, run above, space) from the kit's layout rules, sections 5.16, 5.17 and 5.25
SPACING = [
    ("Metal1", 0.3, 1.0, 0.22, "M1.e"),
    ("Metal1", 10.0, 10.0, 0.6, "M1.f"),
    *[rule for n in range(2, 6) for rule in ((f"Metal{n}", 0.39, 1.0, 0.24, f"M{n}.e"), (f"Metal{n}", 10.0, 10.0, 0.6, f"M{n}.f"))],
    ("TopMetal2", 5.0, 50.0, 5.0, "TM2.bR"),
]
LATCHUP_LAYERS = ("Activ", "pSD", "NWell")


class Unreadable(Exception):
    pass


def kit_layers(path):
    """{name: (layer, datatype)} of the drawing purpose, from KLayout's layer properties file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"cannot read the layer file {path}: {error.strerror}")
    found = {}
    for name, number, datatype in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)", text):
        found[name] = (int(number), int(datatype))
    return found


def needed_layers(layers):
    names = sorted({*LATCHUP_LAYERS, *(rule[0] for rule in SPACING)})
    missing = [name for name in names if name not in layers]
    if missing:
        raise Unreadable(f"the layer file lacks {', '.join(missing)}")
    return {name: layers[name] for name in names}


def read_shapes(path, cell_name, layers):
    if not Path(path).is_file():
        raise Unreadable(f"no GDS file at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise Unreadable(f"cannot read {path} as GDS: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if cell_name:
        if cell_name not in cells:
            raise Unreadable(f"{path} has no cell {cell_name}")
        top = cells[cell_name]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    shapes = {}
    for name, (layer, datatype) in layers.items():
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        shapes[name] = gdstk.boolean(polygons, [], "or") if polygons else []
    if not any(shapes.values()):
        raise Unreadable(f"{path} holds none of the layers that the rules measure")
    return shapes


# latch-up

def point_distance(point, polygon):
    best = math.inf
    px, py = point
    points = polygon.points
    for (ax, ay), (bx, by) in zip(points, [*points[1:], points[0]]):
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
        best = min(best, math.hypot(px - ax - t * dx, py - ay - t * dy))
    return 0.0 if polygon.contain(point) else best


def samples(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    columns = max(1, math.ceil((x1 - x0) / SAMPLE_STEP))
    rows = max(1, math.ceil((y1 - y0) / SAMPLE_STEP))
    grid = [(x0 + (x1 - x0) * i / columns, y0 + (y1 - y0) * j / rows) for i in range(columns + 1) for j in range(rows + 1)]
    inside = [point for point, within in zip(grid, polygon.contain(*grid)) if within]
    return inside + [tuple(point) for point in polygon.points]


def latchup(shapes):
    """N+ active outside the wells, farther than the reach from every substrate tie: [(distance, x, y)]."""
    active, implant, wells = shapes["Activ"], shapes["pSD"], shapes["NWell"]
    ntype = gdstk.boolean(gdstk.boolean(active, implant, "not"), wells, "not")
    ties = gdstk.boolean(gdstk.boolean(active, implant, "and"), wells, "not")
    if not ntype:
        return []
    covered = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.001) if ties else []
    found = []
    for piece in gdstk.boolean(ntype, covered, "not"):
        worst = None
        for point in samples(piece):
            distance = min((point_distance(point, tie) for tie in ties), default=math.inf)
            if worst is None or distance > worst[0]:
                worst = (distance, *point)
        if worst[0] > TIE_REACH:
            found.append(worst)
    return found


# wide-line spacing

def edges_of(polygon):
    points = polygon.points
    area = sum(ax * by - bx * ay for (ax, ay), (bx, by) in zip(points, [*points[1:], points[0]])) / 2
    sign = 1.0 if area > 0 else -1.0
    for a, b in zip(points, [*points[1:], points[0]]):
        dx, dy = b[0] - a[0], b[1] - a[1]
        length = math.hypot(dx, dy)
        if length > 0:
            # the outward normal of a counter-clockwise outline points to the right of each edge
            yield (a[0], a[1], b[0], b[1], dx / length, dy / length, sign * dy / length, -sign * dx / length, length)


def wide_parts(polygon, width):
    shrunk = gdstk.offset(polygon, -(width / 2 + 1e-4), join="miter")
    return gdstk.offset(shrunk, width / 2 + 1e-4, join="miter") if shrunk else []


def spacing(shapes, layer, width, run, space, name, bucket=10.0):
    """Pairs of facing edges closer than space, one on a part wider than width, over a run longer than run."""
    polygons = shapes[layer]
    grid = defaultdict(list)
    for index, polygon in enumerate(polygons):
        for edge in edges_of(polygon):
            x0, x1 = sorted((edge[0], edge[2]))
            y0, y1 = sorted((edge[1], edge[3]))
            for i in range(int(math.floor(x0 / bucket)), int(math.floor(x1 / bucket)) + 1):
                for j in range(int(math.floor(y0 / bucket)), int(math.floor(y1 / bucket)) + 1):
                    grid[(i, j)].append((index, edge))
    found = {}
    for index, polygon in enumerate(polygons):
        for part in wide_parts(polygon, width):
            for edge in edges_of(part):
                ax, ay, bx, by, ux, uy, nx, ny, length = edge
                x0, x1 = sorted((ax, bx))
                y0, y1 = sorted((ay, by))
                x0, x1 = x0 - space, x1 + space
                y0, y1 = y0 - space, y1 + space
                for i in range(int(math.floor(x0 / bucket)), int(math.floor(x1 / bucket)) + 1):
                    for j in range(int(math.floor(y0 / bucket)), int(math.floor(y1 / bucket)) + 1):
                        for other, facing in grid.get((i, j), ()):
                            if other == index:
                                continue
                            cx, cy, dx_, dy_, vx, vy, mx, my, _ = facing
                            if abs(vx + ux) > 1e-6 or abs(vy + uy) > 1e-6:
                                continue
                            distance = (cx - ax) * nx + (cy - ay) * ny
                            if not 1e-6 < distance < space - 1e-6:
                                continue
                            start, end = sorted(((cx - ax) * ux + (cy - ay) * uy, (dx_ - ax) * ux + (dy_ - ay) * uy))
                            low, high = max(0.0, start), min(length, end)
                            if high - low <= run + 1e-6:
                                continue
                            middle = (low + high) / 2
                            x = ax + ux * middle + nx * distance / 2
                            y = ay + uy * middle + ny * distance / 2
                            key = (round(x, 3), round(y, 3))
                            found[key] = (distance, high - low, x, y)
    return [(name, layer, space, *value) for value in found.values()]


def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog="exit status: 0 when both rules hold, 1 on a violation, "
                                     "2 when the GDS or a layer cannot be read")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--layers", default=str(KIT_LAYERS), help="KLayout layer properties file of the kit")
    options = parser.parse_args()

    try:
        layers = needed_layers(kit_layers(options.layers))
        shapes = read_shapes(options.gds, options.cell, layers)
    except Unreadable as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    failed = False
    ties = latchup(shapes)
    for distance, x, y in sorted(ties, reverse=True):
        print(f"LU.b: N+ active at ({x:.3f}, {y:.3f}) lies {distance:.2f} um from the nearest substrate tie (at most {TIE_REACH:g})")
    if ties:
        worst = max(ties)
        print(f"LU.b: FAIL, {len(ties)} areas, worst {worst[0]:.2f} um at ({worst[1]:.3f}, {worst[2]:.3f})")
        failed = True
    else:
        print(f"LU.b: pass, every N+ active area outside the wells lies within {TIE_REACH:g} um of a substrate tie")

    for layer, width, run, space, name in SPACING:
        found = spacing(shapes, layer, width, run, space, name)
        for rule, _, limit, distance, length, x, y in sorted(found, key=lambda item: item[3]):
            print(f"{rule}: {layer} space {distance:.3f} um (at least {limit:g}) beside a line wider than {width:g} um"
                  f" over a {length:.2f} um run at ({x:.3f}, {y:.3f})")
        if found:
            worst = min(found, key=lambda item: item[3])
            print(f"{name}: FAIL, {len(found)} places, worst {worst[3]:.3f} um at ({worst[5]:.3f}, {worst[6]:.3f})")
            failed = True
        else:
            print(f"{name}: pass, {len(shapes[layer])} {layer} shapes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
