"""Drawn windings read back from a GDS and compared with the geometry table, coil by coil."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import coil_geometry as geometry  # noqa: E402
import floorplan  # noqa: E402

LAYERS = {"Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
MIM = (36, 0)

# A supply bypass piece sits in a two-turn winding's port gap, right under its tap. Its plates and
# their Metal5 and TopMetal1 margins are no winding metal, so this much round its MIM is left out
# of both sides of the comparison; the winding keeps a TopMetal1 space from it all round.
CAPACITOR_MARGIN = 1.2

# Largest XOR area of a coil that passes. The drawing and this read-back render the same table
# coordinates in the GDS's 1 nm units, so an exact drawing reads back with no XOR at all, and
# 0.05 um2 allows one unit of rounding along 50 um of edge. A slip of one 5 nm grid step along one
# side of a winding (40 um x 5 nm = 0.2 um2) is already over it, and a missing piece is tens of um2.
TOLERANCE_UM2 = 0.05


def segment_boxes(points, width):
    """Boxes of a Manhattan path with flat ends: each segment runs on by half the width at every
    bend, so the corners come out square."""
    boxes = []
    last = len(points) - 2
    for k, ((x1, y1), (x2, y2)) in enumerate(zip(points[:-1], points[1:])):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        if (x1, y1) == (x2, y2):
            continue
        half = width / 2
        start = half if k > 0 else 0.0
        end = half if k < last else 0.0
        if y1 == y2:
            sign = 1 if x2 > x1 else -1
            boxes.append(db.DBox(x1 - sign * start, y1 - half, x2 + sign * end, y1 + half))
        else:
            sign = 1 if y2 > y1 else -1
            boxes.append(db.DBox(x1 - half, y1 - sign * start, x1 + half, y2 + sign * end))
    return boxes


def region_of(boxes, dbu):
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(dbu))
    return region.merged()


def expected(name, dbu):
    """Metal -> Region of one coil as the table gives it, inside its outline: the winding paths
    with their joints filled on the upper metal, and the end and tap leads."""
    boxes = {metal: [] for metal in LAYERS}
    order = list(LAYERS)
    for role in ("primary", "secondary"):
        winding = geometry.TABLE[name][role]
        width = winding["width"]
        for half in geometry.pieces(name, role):
            for metal, points in half:
                boxes[metal] += segment_boxes(points, width)
            for (metal_a, points_a), (metal_b, _) in zip(half[:-1], half[1:]):
                x, y = points_a[-1]
                upper = max(metal_a, metal_b, key=order.index)
                boxes[upper].append(db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
        for _, metal, points in geometry.end_leads(name, role):
            boxes[metal] += segment_boxes(points, geometry.LEAD_WIDTH)
        if winding["tap"] is not None:
            _, metal, points = geometry.tap_lead(name, role)
            boxes[metal] += segment_boxes(points, geometry.TAP_WIDTH)
    outline = db.Region(db.DBox(*floorplan.outline(floorplan.COILS[name])).to_itype(dbu))
    return {metal: region_of(shapes, dbu) & outline for metal, shapes in boxes.items()}


def read(path):
    """Layout and metal -> merged Region of the whole flattened top cell."""
    if not os.path.isfile(path):
        raise OSError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path}: no top cell")
    drawn = {}
    for metal, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise ValueError(f"{path}: no {metal} ({layer}/{datatype})")
        drawn[metal] = db.Region(top.begin_shapes_rec(index)).merged()
    index = layout.find_layer(*MIM)
    capacitors = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return layout, drawn, capacitors.sized(round(CAPACITOR_MARGIN / layout.dbu))


def xor_areas(path):
    """Coil -> metal -> XOR area in um2 between the drawing and the table inside the outline."""
    layout, drawn, capacitors = read(path)
    dbu = layout.dbu
    areas = {}
    for name in geometry.TABLE:
        outline = db.Region(db.DBox(*floorplan.outline(floorplan.COILS[name])).to_itype(dbu)) - capacitors
        inside = {metal: region & outline for metal, region in drawn.items()}
        if all(region.is_empty() for region in inside.values()):
            raise ValueError(f"{name}: no metal inside the outline")
        table = expected(name, dbu)
        areas[name] = {metal: (inside[metal] ^ (table[metal] & outline)).area() * dbu * dbu for metal in LAYERS}
    return areas


def main(arguments):
    # 1 for a coil over the tolerance, 2 for a GDS that cannot be read back
    if len(arguments) != 1:
        print("usage: readback.py GDS", file=sys.stderr)
        return 2
    try:
        areas = xor_areas(arguments[0])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 2
    over = []
    for name, by_metal in areas.items():
        total = sum(by_metal.values())
        parts = ", ".join(f"{metal} {area:.3f}" for metal, area in by_metal.items())
        print(f"readback: {name} xor {total:.3f} um2 ({parts})")
        if total > TOLERANCE_UM2:
            over.append(name)
    if over:
        print(f"readback: {', '.join(over)} over {TOLERANCE_UM2} um2 in {arguments[0]}")
        return 1
    print(f"readback: all {len(areas)} coils within {TOLERANCE_UM2} um2 of the geometry table in {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
