# Drawing primitives on SG13G2 for the core script
import contextlib
import math
import struct
import zlib

import pya

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
    # coil outlines and keep-outs; neither the DRC deck nor Magic reads this layer
    "CoilMark": (189, 4),
}
PIN_LAYERS = {
    "Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
    "Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, size, space, space in large arrays, lower and upper metal enclosure
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 1.06, 0.50, 0.50),
}


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


class Rect:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = min(x1, x2), max(x1, x2)
        self.y1, self.y2 = min(y1, y2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def mirrored(self):
        return Rect(-self.x2, self.y1, -self.x1, self.y2)

    def __repr__(self):
        return f"Rect({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pin_index = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
        self.kit_cells = {}
        self.pcells = {}
        self.dx = self.dy = 0.0

    @contextlib.contextmanager
    def shifted(self, dx, dy):
        """Draw in a frame moved by (dx, dy); keep the move on the grid so the cuts stay on it."""
        old = self.dx, self.dy
        self.dx, self.dy = old[0] + snap(dx), old[1] + snap(dy)
        try:
            yield
        finally:
            self.dx, self.dy = old

    # plain shapes

    def box(self, layer, x1, y1, x2, y2):
        x1, x2, y1, y2 = x1 + self.dx, x2 + self.dx, y1 + self.dy, y2 + self.dy
        rect = Rect(snap(x1), snap(y1), snap(x2), snap(y2))
        if rect.width <= 0 or rect.height <= 0:
            raise ValueError(f"empty {layer} box {rect}")
        self.cell.shapes(self.index[layer]).insert(pya.DBox(rect.x1, rect.y1, rect.x2, rect.y2))
        return rect.moved(-self.dx, -self.dy)

    def rect(self, layer, rect):
        return self.box(layer, rect.x1, rect.y1, rect.x2, rect.y2)

    def vwire(self, layer, x, y1, y2, width):
        return self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def label(self, layer, name, rect):
        self.rect(layer, rect)
        rect = rect.moved(self.dx, self.dy)
        pin = self.pin_index[layer]
        self.cell.shapes(pin).insert(pya.DBox(snap(rect.x1), snap(rect.y1), snap(rect.x2), snap(rect.y2)))
        text = pya.DText(name, pya.DTrans(snap(rect.cx), snap(rect.cy)))
        text.size = 0.5
        self.cell.shapes(pin).insert(text)

    # cuts

    def cut_array(self, lower, rect):
        """Fill rect with cuts between lower and the metal above; rect is the overlap of both metals."""
        cut, size, space, wide_space, enclose_low, enclose_up = CUTS[lower]
        margin = max(enclose_low, enclose_up)
        width = rect.width - 2 * margin
        height = rect.height - 2 * margin
        if width < size - 1e-9 or height < size - 1e-9:
            raise ValueError(f"no room for {cut} in {rect}")
        columns = int((width + space) / (size + space) + 1e-9)
        rows = int((height + space) / (size + space) + 1e-9)
        if columns > 3 and rows > 3 and wide_space > space:
            space = wide_space
            columns = int((width + space) / (size + space) + 1e-9)
            rows = int((height + space) / (size + space) + 1e-9)
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        x0 = snap_down(rect.cx - span_x / 2)
        y0 = snap_down(rect.cy - span_y / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def stack(self, rect, bottom, top):
        """Metal pads on every level from bottom to top over rect, with cuts between."""
        low = METALS.index(bottom)
        high = METALS.index(top)
        if low > high:
            low, high = high, low
        for level in range(low, high + 1):
            self.rect(METALS[level], rect)
            if level < high:
                self.cut_array(METALS[level], rect)
        return rect

    def via_at(self, x, y, bottom, top, size=0.4):
        rect = Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return self.stack(rect, bottom, top)

    # kit cells

    def kit_cell(self, library_path, name):
        if name not in self.kit_cells:
            source = pya.Layout()
            source.read(library_path)
            source_cell = source.cell(name)
            target = self.layout.create_cell(name)
            target.copy_tree(source_cell)
            self.kit_cells[name] = target
        return self.kit_cells[name]

    def place(self, cell, x, y, mirror=False, rotation=0):
        trans = pya.DTrans(rotation, mirror, snap(x + self.dx), snap(y + self.dy))
        return self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must name the kit's klayout folder")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer]))
        return [Rect(b.left * self.layout.dbu, b.bottom * self.layout.dbu,
                     b.right * self.layout.dbu, b.top * self.layout.dbu)
                for b in (p.bbox() for p in region.each())]


def save_picture(view, png, script):
    """The view as a 1400 px PNG with the coil marks and block names on top, its generator noted."""
    # text layers only clutter a picture of this size
    for layer in view.each_layer():
        if layer.source_layer in (63, 51, 52) or layer.source_datatype in (2, 25):
            layer.visible = False
    for source, colour in (("189/4", 0x00ffff), ("250/0", 0xffffff)):
        props = pya.LayerPropertiesNode()
        props.source = source
        props.frame_color = props.fill_color = colour
        props.dither_pattern = 0
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 1400, 1400)

    # note the generator in a tEXt chunk right after the header
    data = open(png, "rb").read()
    text = f"Comment\0Generated by make layout-png from {script}".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(png, "wb") as file:
        file.write(data[:33] + chunk + data[33:])
