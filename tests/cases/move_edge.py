import argparse
import sys

import klayout.db as db

BOUNDARY = (189, 4)


def fail(message):
    print(f"move_edge: {message}", file=sys.stderr)
    sys.exit(1)


def facing(polygon, edge):
    p1, p2 = edge.p1, edge.p2
    if edge.dy() == 0:
        middle = (p1.x + p2.x) // 2
        if polygon.inside(db.Point(middle, p1.y + 1)):
            return "bottom"
        return "top"
    middle = (p1.y + p2.y) // 2
    if polygon.inside(db.Point(p1.x - 1, middle)):
        return "right"
    return "left"


def pick_edges(polygon, wanted, x):
    points = list(polygon.each_point_hull())
    edges = []
    for index, point in enumerate(points):
        edge = db.Edge(point, points[(index + 1) % len(points)])
        if facing(polygon, edge) != wanted:
            continue
        if wanted in ("bottom", "top") and min(edge.x1, edge.x2) <= x <= max(edge.x1, edge.x2):
            edges.append(index)
        elif wanted in ("left", "right"):
            edges.append(index)
    if wanted in ("left", "right") and edges:
        nearest = min(abs(points[index].x - x) for index in edges)
        edges = [index for index in edges if abs(points[index].x - x) == nearest]
    return points, edges


parser = argparse.ArgumentParser(description="Move one edge of a shape at a cell side.")
parser.add_argument("source")
parser.add_argument("target")
parser.add_argument("cell")
parser.add_argument("layer", help="layer/datatype, e.g. 14/0")
parser.add_argument("side", choices=["left", "right"])
parser.add_argument("edge", choices=["bottom", "top", "left", "right"])
parser.add_argument("shift", type=float, help="um, positive is up or right")
parser.add_argument("--at", type=float, help="y in um inside the shape, when several shapes cross the side")
args = parser.parse_args()

layout = db.Layout()
layout.read(args.source)
cell = layout.cell(args.cell)
if cell is None:
    fail(f"cell {args.cell} not in {args.source}")
layer, datatype = (int(part) for part in args.layer.split("/"))
index = layout.find_layer(layer, datatype)
outline = layout.find_layer(*BOUNDARY)
if index is None or outline is None:
    fail(f"layer {args.layer} or the boundary is not in {args.source}")

# SHAPES AT THE SIDE
boundary = db.Region(cell.begin_shapes_rec(outline)).bbox()
x = boundary.left if args.side == "left" else boundary.right
probe = db.Box(x - 1, boundary.bottom - boundary.height(), x + 1, boundary.top + boundary.height())
at = None if args.at is None else round(args.at / layout.dbu)
shift = round(args.shift / layout.dbu)

found = []
for shape in cell.shapes(index).each():
    if not (shape.is_box() or shape.is_polygon() or shape.is_simple_polygon()):
        continue
    polygon = shape.polygon
    if not polygon.touches(probe):
        continue
    if at is not None and not polygon.bbox().bottom <= at <= polygon.bbox().top:
        continue
    found.append((shape, polygon))
if len({str(polygon) for _, polygon in found}) != 1:
    fail(f"{len(found)} shapes of {args.layer} at the {args.side} side of {args.cell}, give --at")

# MOVE
points, edges = pick_edges(found[0][1], args.edge, x)
if len(edges) != 1:
    fail(f"{len(edges)} {args.edge} edges at the {args.side} side of {args.cell}")
moved = []
for number, point in enumerate(points):
    if number in (edges[0], (edges[0] + 1) % len(points)):
        if args.edge in ("bottom", "top"):
            point = db.Point(point.x, point.y + shift)
        else:
            point = db.Point(point.x + shift, point.y)
    moved.append(point)
replacement = db.Polygon(moved)

# Duplicated shapes are moved together, or the merged layer would not change.
for shape, _ in found:
    cell.shapes(index).replace(shape, replacement)
layout.write(args.target)
