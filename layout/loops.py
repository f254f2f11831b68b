"""Closed metal loops round the coil places of a GDS, each a shorted turn of its coil."""

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

import floorplan

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
MARKER = (189, 4)
COIL_PREFIX = "coil_"


def coil_places(layout, cell):
    """Inner squares of the marker rings, as boxes in database units; of an outline and its
    keep-out only the outline counts."""
    marks = db.Region(cell.begin_shapes_rec(layout.layer(*MARKER)))
    boxes = sorted({polygon.bbox() for polygon in marks.merged().each()}, key=lambda box: box.area())
    return [box for k, box in enumerate(boxes) if not any(box.contains(inner.p1) and box.contains(inner.p2)
                                                          for inner in boxes[:k])]


def read_flat(path):
    """The layout and its flattened top cell without the subcells named coil_...

    A transformer's own winding joins its end and tap nets, so with the capacitors across its ends
    it would close a loop round its own place.
    """
    layout = db.Layout()
    layout.read(path)
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(COIL_PREFIX)]:
        if layout.is_valid_cell_index(index):
            layout.prune_cell(index, -1)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path}: no top cell")
    top.flatten(True)
    return layout, top


def read(path):
    """The layout, its flattened top cell and the coil places marked anywhere in its hierarchy."""
    layout, top = read_flat(path)
    places = coil_places(layout, top)
    if not places:
        raise ValueError(f"{path}: no coil place on layer {MARKER[0]}/{MARKER[1]}")
    return layout, top, places


def unmarked(layout, places):
    """Coils of the floor plan whose outline matches no marked place within the drawing grid."""
    marked = [place.to_dtype(layout.dbu) for place in places]
    return [name for name, coil in floorplan.COILS.items()
            if not any(all(abs(drawn - planned) <= floorplan.GRID
                           for drawn, planned in zip((box.left, box.bottom, box.right, box.top), floorplan.outline(coil)))
                       for box in marked)]


def loops(path):
    return closed_loops(*read(path))


def extract(layout, top):
    """Nets through the metal stack of the flattened top cell, named by the pin labels: the
    extractor, its metal layers and its cut layers, each from the lowest up."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [extractor.make_layer(layout.layer(*spec), f"metal{k}") for k, spec in enumerate(METALS)]
    cuts = [extractor.make_layer(layout.layer(*spec), f"cut{k}") for k, spec in enumerate(CUTS)]
    for k, metal in enumerate(metals):
        extractor.connect(metal)
        labels = extractor.make_text_layer(layout.layer(METALS[k][0], 2), f"label{k}")
        extractor.connect(metal, labels)
    for k, cut in enumerate(cuts):
        extractor.connect(cut)
        extractor.connect(metals[k], cut)
        extractor.connect(cut, metals[k + 1])
    extractor.extract_netlist()
    if extractor.netlist().circuit_by_name(top.name) is None:
        raise ValueError(f"no metal outside the {COIL_PREFIX} cells")
    return extractor, metals, cuts


def closed_loops(layout, top, places):
    """(net, hole box, place box) in um for every hole of a net's metal that overlaps a coil
    place. A net's metal is merged over all layers, joined through its vias."""
    extractor, metals, _ = extract(layout, top)

    found = []
    dbu = layout.dbu
    for net in extractor.netlist().circuit_by_name(top.name).each_net():
        shapes = db.Region()
        for metal in metals:
            shapes += extractor.shapes_of_net(net, metal, True)
        for polygon in shapes.merged().each():
            for k in range(polygon.holes()):
                hole = db.Region(db.Polygon(list(polygon.each_point_hole(k))))
                for place in places:
                    if not (hole & db.Region(place)).is_empty():
                        found.append((net.expanded_name(), hole.bbox().to_dtype(dbu), place.to_dtype(dbu)))
    return found


def main(arguments):
    # 1 for a loop or an unmarked coil place, 2 for a GDS that cannot be read or holds no coil place
    if len(arguments) != 1:
        print("usage: loops.py GDS", file=sys.stderr)
        return 2
    try:
        layout, top, places = read(arguments[0])
        missing = unmarked(layout, places)
        found = closed_loops(layout, top, places)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 2
    for name in missing:
        x1, y1, x2, y2 = floorplan.outline(floorplan.COILS[name])
        print(f"loops: coil place {name} ({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f}) is not marked on layer {MARKER[0]}/{MARKER[1]}")
    for net, hole, place in found:
        print(f"loops: net {net} closes a {hole.width():.1f} x {hole.height():.1f} um loop {hole} round the coil place {place}")
    if missing or found:
        return 1
    print(f"loops: all {len(floorplan.COILS)} coil places marked, no closed metal loop round a coil place in {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
