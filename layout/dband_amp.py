# Layout of the whole amplifier: the drawn core, its four transformers and their capacitors
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import coil_geometry as geometry
import floorplan
from sg13g2_shapes import LAYERS, METALS, PIN_LAYERS, Canvas, Rect, save_picture, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = {"balun_in": "circuits/dband_balun_in.spice", "interstage1": "circuits/dband_interstage1.spice",
          "interstage2": "circuits/dband_interstage2.spice", "balun_out": "circuits/dband_balun_out.spice"}
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LAYERS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# spacing of each metal, and the pad of a stack that ends on a top metal, um
SPACE = {"Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64, "TopMetal2": 2.0}
PAD = {"TopMetal1": 1.9, "TopMetal2": 2.2}
TOP_METAL1_WIDTH = 1.64

PLATE = geometry.CAP_PLATE
EDGE_CLEAR = geometry.CAP_CLEAR
# core edge to the Metal5 of a bypass row beside the near leads: the core's vcas bypass plates,
# 16.1 um wide, reach its stage-3 collector edge, and Metal5 beside a line wider than 10 um over
# a run of more than 10 um keeps 0.6 um (M5.f)
CORE_WIDE_CLEAR = 0.6
LINK_W = 0.6              # Metal4 and Metal5 feed and ground lines
GROUND_X = -52.5          # ground line left of the column, joined to each stage's left spine band


def parse_block(path):
    """Every cap_cmim and rppd of a block: name -> (nodes, model, w, l) in um."""
    devices = {}
    for line in open(os.path.join(ROOT, path)):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model not in ("cap_cmim", "rppd"):
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        size = {key: float(re.fullmatch(r"([0-9.]+)u", params[key]).group(1)) for key in ("w", "l")}
        devices[words[0]] = (nodes, model, size["w"], size["l"])
    if not devices:
        raise RuntimeError(f"{path}: no cap_cmim or rppd")
    return devices


class Amplifier:
    def __init__(self, layout, top, core):
        self.layout = layout
        self.top = top
        self.core = core
        self.c = Canvas(layout, top)
        # Each transformer's windings, leads, tap stubs and underpass vias form a cell of their own,
        # which the loop and terminal checks leave out: a winding joins its end and tap nets.
        self.coil = {}
        for name in geometry.TABLE:
            cell = layout.create_cell(f"coil_{name}")
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
            self.coil[name] = Canvas(layout, cell)
        self.notes = []
        self.stack_reach = {}
        self.stack_inner = {}
        self.tap_leads = {}
        self.region = {name: pya.Region(core.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in METALS}
        self.pins = self.read_pins()

    # core

    def read_pins(self):
        """net -> [(metal, Rect)] of the core's pin shapes, named by their labels."""
        pins = {}
        for metal, (layer, datatype) in PIN_LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = list(self.core.shapes(index).each())
            boxes = [shape.dbbox() for shape in shapes if shape.is_box()]
            for shape in shapes:
                if shape.is_text():
                    point = shape.text_dtrans.disp
                    for box in boxes:
                        if box.contains(point):
                            pins.setdefault(shape.text_string, []).append((metal, Rect(box.left, box.bottom, box.right, box.top)))
        return pins

    def pin(self, net, metal, near):
        found = [rect for layer, rect in self.pins.get(net, []) if layer == metal]
        if not found:
            raise RuntimeError(f"no {metal} pin {net} in the core")
        return min(found, key=lambda rect: math.dist((rect.cx, rect.cy), near))

    def blocked(self, metal, rect, clear):
        box = pya.DBox(rect.x1 - clear, rect.y1 - clear, rect.x2 + clear, rect.y2 + clear).to_itype(self.layout.dbu)
        return not (self.region[metal] & pya.Region(box)).is_empty()

    # shapes

    def path(self, metal, points, width, coil=None):
        path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, 0, 0, False)
        canvas = self.c if coil is None else self.coil[coil]
        canvas.cell.shapes(canvas.index[metal]).insert(path)
        return path

    def cap(self, w, l, x, y):
        """A cap_cmim with its MIM's lower left corner at (x, y); its Metal5, top-plate TopMetal1
        and MIM rects."""
        w, l, x, y = snap(w), snap(l), snap(x), snap(y)
        cell = self.c.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"})
        self.c.place(cell, x, y)
        top = self.c.shapes_of(cell, "TopMetal1")[0].moved(x, y)
        # The PCell's top plate of a small capacitor is narrower than TopMetal1 may be drawn.
        least = TOP_METAL1_WIDTH + 0.06
        if top.width < least or top.height < least:
            grown = Rect(top.cx - max(top.width, least) / 2, top.cy - max(top.height, least) / 2,
                         top.cx + max(top.width, least) / 2, top.cy + max(top.height, least) / 2)
            top = self.c.rect("TopMetal1", grown)
        return {"metal5": Rect(x - PLATE, y - PLATE, x + w + PLATE, y + l + PLATE), "top": top,
                "mim": Rect(x, y, x + w, y + l)}

    def via2_on(self, plate, rect):
        """TopVia2 cuts where rect lies on a capacitor's top plate."""
        overlap = Rect(max(rect.x1, plate.x1), max(rect.y1, plate.y1), min(rect.x2, plate.x2), min(rect.y2, plate.y2))
        self.c.cut_array("TopMetal1", overlap)

    def resistor(self, w, l, x, y):
        """An rppd standing upright with its body from y; x is its left edge. Returns the two Metal1
        terminal strips (left, right)."""
        cell = self.c.pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
        # turned by 90 degrees, the strips run along y
        shift = cell.dbbox().top
        self.c.place(cell, x + shift, y, rotation=1)
        strips = self.c.shapes_of(cell, "Metal1")
        placed = [Rect(x + shift - b.y2, y + b.x1, x + shift - b.y1, y + b.x2) for b in strips]
        return sorted(placed, key=lambda rect: rect.x1)

    def strip_stack(self, strip, top="Metal5", count=5):
        """Via stacks along a resistor's Metal1 strip, up to a Metal5 bar beside it."""
        for k in range(count):
            y = strip.y1 + (k + 0.5) * strip.height / count
            self.c.via_at(strip.cx, y, "Metal1", top)

    # windings

    def windings(self):
        for name in geometry.TABLE:
            for role in ("primary", "secondary"):
                width = geometry.TABLE[name][role]["width"]
                for half in geometry.pieces(name, role):
                    for metal, points in half:
                        self.path(metal, points, width, name)
                    for (metal_a, points_a), (metal_b, points_b) in zip(half[:-1], half[1:]):
                        self.joint(self.coil[name], points_a[-1], metal_a, metal_b,
                                   points_a if metal_a == "Metal5" else points_b, width)

    def joint(self, canvas, point, metal_a, metal_b, under, width):
        """Fill the joint of two pieces with a square of the upper metal, and cut an array in its
        overlap with the underpass."""
        upper = max((metal_a, metal_b), key=METALS.index)
        lower = min((metal_a, metal_b), key=METALS.index)
        x, y = point
        square = Rect(x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        canvas.rect(upper, square)
        body = pya.Region(pya.DPath([pya.DPoint(*p) for p in under], width, 0, 0).polygon().to_itype(self.layout.dbu))
        box = (body & pya.Region(pya.DBox(square.x1, square.y1, square.x2, square.y2).to_itype(self.layout.dbu))).bbox()
        overlap = Rect(box.left * self.layout.dbu, box.bottom * self.layout.dbu, box.right * self.layout.dbu, box.top * self.layout.dbu)
        level = METALS.index(lower)
        while METALS[level] != upper:
            if METALS[level + 1] != upper:
                canvas.rect(METALS[level + 1], overlap)
            canvas.cut_array(METALS[level], overlap)
            level += 1

    # end leads

    def end_leads(self):
        for name in geometry.TABLE:
            for role in ("primary", "secondary"):
                for net, metal, points in geometry.end_leads(name, role):
                    self.end_lead(name, net, metal, points)
        # the port lead is an inductor of the schematic too
        net, metal, points = geometry.port_lead()
        self.path(metal, points, geometry.PORT_LEAD["width"], "balun_out")

    def end_lead(self, name, net, metal, points):
        dbu = self.layout.dbu
        body = pya.Region(pya.DPath([pya.DPoint(*p) for p in points], geometry.LEAD_WIDTH, 0, 0).polygon().to_itype(dbu))
        near = self.region[metal].sized(round(SPACE[metal] / dbu))
        clipped = body & near
        if not clipped.is_empty():
            box = clipped.bbox().to_dtype(dbu)
            self.notes.append(f"{name} {net} lead stops {SPACE[metal]:.2f} um short of the core's {metal} at {box}")
            body -= near
            self.coil[name].cell.shapes(self.coil[name].index[metal]).insert(body)
        else:
            self.path(metal, points, geometry.LEAD_WIDTH, name)
        if net not in floorplan.COILS[name]["ends"]:
            return
        x, edge = points[0]
        pin = self.pin(net, "Metal3", (x, edge))
        inward = 1 if abs(pin.y1 - edge) < abs(pin.y2 - edge) else -1
        stack = self.inside_stack(pin, metal)
        if stack is None:
            clear = SPACE[metal] if not clipped.is_empty() else EDGE_CLEAR
            half = PAD.get(metal, 1.4) / 2
            y_near, y_far = edge - inward * clear, edge - inward * (clear + 2.4)
            stack = Rect(pin.cx - half, min(y_near, y_far), pin.cx + half, max(y_near, y_far))
            self.stack_reach[name] = y_far
            self.c.box("Metal3", pin.x1, min(edge, y_near), pin.x2, max(edge, y_near))
            # lead metal from the pad across to the lead's run out to the winding
            run = points[1][0]
            self.c.box(metal, min(run, stack.cx), stack.y1, max(run, stack.cx), stack.y2)
        else:
            # lead metal from the stack up to the lead's run along the edge, at least a pad wide
            half = max(stack.width, PAD[metal]) / 2
            self.c.box(metal, stack.cx - half, min(stack.y1, edge), stack.cx + half, max(stack.y2, edge))
            self.stack_inner[name] = min(self.stack_inner.get(name, 1e9), abs(stack.cx - half - floorplan.COILS[name]["centre"][0]),
                                         abs(stack.cx + half - floorplan.COILS[name]["centre"][0]))
        self.c.stack(stack, "Metal3", metal)

    def inside_stack(self, pin, metal):
        """The largest stack within the pin's extent clear of the core's other metal, or None."""
        if pin.width < 1.3 or pin.height < 1.5:
            return None
        levels = METALS[METALS.index("Metal4"):METALS.index(metal) + 1]
        step = 0.05
        free = []
        y = pin.y1
        while y <= pin.y2 + 1e-9:
            probe = Rect(pin.x1, y, pin.x2, y + step)
            free.append(not any(self.blocked(level, probe, SPACE[level] + 0.02) for level in levels))
            y += step
        best, start = None, None
        for k, ok in enumerate(free + [False]):
            if ok and start is None:
                start = k
            if not ok and start is not None:
                if best is None or k - start > best[1] - best[0]:
                    best = (start, k)
                start = None
        if best is None or (best[1] - best[0]) * step < 1.5:
            return None
        return Rect(pin.x1, snap(pin.y1 + best[0] * step + 0.05), pin.x2, snap(pin.y1 + (best[1] - 1) * step))

    # capacitors beside the leads

    def lead_runs(self, name, role):
        """net -> (metal, x of the lead's run, y of its pin end)."""
        return {net: (metal, points[-1][0], points[0][1]) for net, metal, points in geometry.end_leads(name, role)}

    def diff_cap(self, name, role, device, clear, link_metal):
        """A capacitor across the two end leads of a winding: beside the lead of its top plate's
        net, the bottom plate taken under both leads to the other one."""
        nodes, _, w, l = device
        runs = self.lead_runs(name, role)
        metal, run_top, edge = runs[nodes[0]]
        run_bottom = runs[nodes[1]][1]
        centre_x, centre_y = floorplan.COILS[name]["centre"]
        toward = 1 if edge > centre_y else -1
        side = 1 if run_top > centre_x else -1
        if side != 1:
            self.notes.append(f"{name}: the top plate of {nodes} faces -x, drawn beside the +x lead")
            run_top, run_bottom = run_bottom, run_top
        outer = run_top + geometry.LEAD_WIDTH / 2
        x = outer + 0.6
        y = edge + clear + PLATE if toward < 0 else edge - clear - PLATE - l
        cap = self.cap(w, l, x, y)
        top = cap["top"]
        height = max(top.height, geometry.TOP_VIA2_PAD + 0.1)
        strap = Rect(run_top - geometry.LEAD_WIDTH / 2, top.cy - height / 2, top.x2, top.cy + height / 2)
        self.c.rect("TopMetal1", strap)
        if metal == "TopMetal2":
            self.c.cut_array("TopMetal1", Rect(run_top - geometry.LEAD_WIDTH / 2, strap.y1, run_top + geometry.LEAD_WIDTH / 2, strap.y2))
        far = Rect(run_bottom - geometry.LEAD_WIDTH / 2, 0, run_bottom + geometry.LEAD_WIDTH / 2, 0)
        plate = cap["metal5"]
        if link_metal == "Metal5":
            span = min(plate.height, 2.6)
            y1 = plate.y1 if toward < 0 else plate.y2 - span
            self.c.box("Metal5", far.x1, y1, plate.x1 + 0.1, y1 + span)
            self.c.stack(Rect(far.x1, y1, far.x2, y1 + span), "Metal5", metal)
        else:
            # on Metal4 under the centre piece, beside the feed line of the secondary's tap
            y1 = edge - toward * 2.2 if toward < 0 else edge - toward * 2.8
            self.c.box("Metal4", far.x1, y1, plate.x1 + 0.6, y1 + LINK_W)
            self.c.cut_array("Metal4", Rect(plate.x1, y1, plate.x1 + 0.6, y1 + LINK_W))
            y_stack = edge - toward * 1.75 if toward < 0 else edge - toward * 3.1
            self.c.stack(Rect(far.x1, y_stack, far.x2, y_stack + 1.35), "Metal4", metal)
        return cap

    def damping(self, x, y, device, toward_plate, plate_x, ground_x):
        """The damping rppd upright from y at x, its plate end joined across to plate_x and its
        ground end to ground_x, both on Metal5."""
        _, _, w, l = device
        strips = self.resistor(w, l, x, y)
        plate_strip, ground_strip = strips if toward_plate < 0 else strips[::-1]
        for strip in strips:
            self.strip_stack(strip)
        if toward_plate < 0:
            self.c.box("Metal5", plate_x, plate_strip.y1, plate_strip.cx + 0.2, plate_strip.y2)
        else:
            self.c.box("Metal5", plate_strip.cx - 0.2, plate_strip.y1, plate_x, plate_strip.y2)
        self.c.box("Metal5", ground_strip.cx - 0.2, ground_strip.y1, ground_strip.cx + 0.2, ground_strip.y2)
        self.c.box("Metal5", min(ground_x, ground_strip.cx), ground_strip.cy - 1.0, max(ground_x, ground_strip.cx), ground_strip.cy + 1.0)
        return Rect(min(s.x1 for s in strips), min(s.y1 for s in strips), max(s.x2 for s in strips), max(s.y2 for s in strips))

    def pieces(self, area, first, rows):
        """Split area over the first piece (drawn) and then rows of (x1, x2, y1, y2 limit): each
        row's MIM fills its width, up to its height limit, until the area is used."""
        caps = [first]
        left = area - first["mim"].width * first["mim"].height
        for x1, x2, y1, y2 in rows:
            if left <= 1e-6:
                break
            width = snap(x2 - x1)
            height = snap(min(y2 - y1, max(left / width, 1.2)))
            if left / width < 1.2:
                width = snap(left / height)
            caps.append(self.cap(width, height, x1, y1))
            left -= width * height
        if left > 0.01 * area:
            raise RuntimeError(f"{left:.1f} um2 of a bypass does not fit")
        return caps

    # grounds

    def bands(self):
        """The core's Metal5 ground bands at the left end of each stage, lowest first."""
        left = pya.DBox(-1e4, -1e4, 1e4, 1e4)
        boxes = [b.to_dtype(self.layout.dbu) for b in (p.bbox() for p in self.region["Metal5"].each())]
        spine_x = min(b.left for b in boxes)
        return sorted((b for b in boxes if abs(b.left - spine_x) < 1e-3 and b.height() < 10), key=lambda b: b.bottom)

    def spine(self):
        boxes = [b.to_dtype(self.layout.dbu) for b in (p.bbox() for p in self.region["Metal5"].each())]
        return max(boxes, key=lambda b: b.height())

    def ground_line(self, y1, y2, band):
        """Metal5 line left of the column from y1 to y2, joined to one stage's left band."""
        low, high = min(y1, y2, band.center().y), max(y1, y2, band.center().y)
        self.c.box("Metal5", GROUND_X - LINK_W, low, GROUND_X + LINK_W, high)
        self.c.box("Metal5", GROUND_X - LINK_W, band.bottom + 1.0, band.left + 0.5, band.top - 1.0)

    # coils facing the core with their taps

    def near_side(self, name):
        coil = floorplan.COILS[name]
        x1, y1, x2, y2 = floorplan.outline(coil)
        centre_x = coil["centre"][0]
        devices = parse_block(BLOCKS[name])
        near = [role for role in ("primary", "secondary") if geometry.TABLE[name][role]["ends"] == "near"][0]
        runs = self.lead_runs(name, near)
        edge = list(runs.values())[0][2]
        if edge > y1:
            raise RuntimeError(f"{name}: the near leads do not end below the outline")
        run = max(abs(x - centre_x) for _, x, _ in runs.values())
        pin_x = min(abs(x - centre_x) for x, _ in coil["ends"].values())
        outer = run + geometry.LEAD_WIDTH / 2
        inner = run - geometry.LEAD_WIDTH / 2
        x_right = x2 + floorplan.KEEP_OUT + 6.0
        x_left = x1 - floorplan.KEEP_OUT - 6.0
        mim_low = edge + EDGE_CLEAR + PLATE
        mim_high = y1 - EDGE_CLEAR - PLATE
        near_nets = set(geometry.TABLE[name][near]["nets"])
        bypass = {nodes[0]: (key, (nodes, model, w, l)) for key, (nodes, model, w, l) in devices.items()
                  if model == "cap_cmim" and nodes[0] in ("vcc", "vb1", "vb2", "vb3")}
        dampers = {nodes[0]: (nodes, model, w, l) for key, (nodes, model, w, l) in devices.items() if model == "rppd"}

        # tuning capacitor across the collectors, right of the +x lead
        diff = [device for device in devices.values() if device[1] == "cap_cmim" and set(device[0]) <= near_nets]
        right_start = x2
        for device in diff:
            cap = self.diff_cap(name, near, device, EDGE_CLEAR, "Metal4")
            right_start = max(cap["metal5"].x2 + 0.21 + PLATE, cap["top"].x2 + SPACE["TopMetal1"] + 0.1)
        right_start = max(right_start, centre_x + outer + 1.66)

        # supply bypass: the centre piece under the tap, then pieces right of the lead
        net, metal, points = geometry.tap_lead(name, near)
        key, (nodes, _, w, l) = bypass[net]
        half = snap(min(self.stack_inner.get(name, pin_x), inner) - 1.64 - 0.1)
        first = self.cap(2 * half, snap(points[-1][1] - mim_low), centre_x - half, mim_low)
        self.draw_tap(name, near, points, 1.0)
        self.tap_leads[(name, near)] = (net, metal, points)
        row_low = edge + CORE_WIDE_CLEAR + PLATE
        low_rows = [(right_start, x_right, row_low, mim_high), (x2 + EDGE_CLEAR + PLATE, x_right, mim_high + 2 * PLATE, mim_high + 60.0)]
        caps = self.pieces(w * l, first, low_rows)
        top = first["top"]
        # The kit's top plate lies up to 0.56 um inside the MIM at some heights, more than
        # CAP_TOP_INSET, so the bridge reaches a full via pad onto the plate as drawn.
        bridge_top = snap(max(edge + EDGE_CLEAR + PLATE + geometry.CAP_TOP_INSET, top.y1) + geometry.TOP_VIA2_PAD)
        reach = max(cap["top"].x1 + 3.5 for cap in caps[1:2]) if len(caps) > 1 else centre_x + 2.0
        self.c.box("TopMetal2", centre_x - 2.0, edge, reach, bridge_top)
        self.via2_on(top, Rect(centre_x - 2.0, edge, centre_x + 2.0, bridge_top))
        if len(caps) > 1:
            second = caps[1]["top"]
            self.via2_on(second, Rect(second.x1 + 0.5, edge, second.x1 + 3.5, bridge_top))
            plate = first["metal5"]
            self.c.box("Metal5", plate.x2 - 0.5, plate.y1, caps[1]["metal5"].x1 + 0.5, plate.y1 + 1.0)
        # The top plate's inset (above) moves with the MIM's length, so two stacked pieces' plates
        # may lie closer than the TopMetal1 space: join them across their common width.
        for lower, upper in zip(caps[1:-1], caps[2:]):
            left = max(upper["top"].x1, lower["top"].x1)
            right = min(upper["top"].x2, lower["top"].x2)
            self.c.box("TopMetal1", left, lower["top"].y2 - 0.5, right, upper["top"].y1 + 0.5)
        spine = self.spine()
        damper = dampers[nodes[1]]
        x_damp = x_right + 2.0
        body = self.damping(x_damp, mim_low - PLATE + 0.2, damper, -1, x_right + PLATE - 0.1, spine.left + 0.5)
        if body.y2 > spine.top - 1.0:
            self.c.box("Metal5", spine.left + 0.5, spine.top - 1.0, spine.right - 0.5, body.y2)
        self.report(name, net, key, caps, body)

        # bias bypass of the secondary's tap, left of the -x lead
        other = "secondary" if near == "primary" else "primary"
        if geometry.TABLE[name][other]["tap"] is None:
            return
        net, metal, points = geometry.tap_lead(name, other)
        key, (nodes, _, w, l) = bypass[net]
        corner_x = points[-1][0]
        q_low = edge + 3.2
        first = self.cap(snap(corner_x - x_left), snap(mim_high - q_low), x_left, q_low)
        rows = [(x_left, x1 - EDGE_CLEAR - PLATE, mim_high + 2 * PLATE, mim_high + 60.0)]
        caps = self.pieces(w * l, first, rows)
        self.draw_tap(name, other, points, 4.0)
        self.tap_leads[(name, other)] = (net, metal, points)
        turn = points[-1][1]
        self.via2_on(first["top"], Rect(corner_x - 4.0, turn - 2.0, corner_x, turn + 2.0))
        for lower, upper in zip(caps[:-1], caps[1:]):
            x = max(upper["top"].x1, lower["top"].x1)
            self.c.box("TopMetal1", x, lower["top"].y2 - 0.5, x + 2.0, upper["top"].y1 + 0.5)

        # its feed on Metal4 from the core pin, under the pieces, up at the left end
        pin = self.pin(net, "Metal4", (centre_x, edge))
        self.c.box("Metal4", pin.cx - 0.3, edge - 0.2, pin.cx + 0.3, edge + 1.5)
        self.c.box("Metal4", x_left - 3.9, edge + 0.9, pin.cx + 0.3, edge + 1.5)
        stack = Rect(x_left - 3.9, edge + 0.5, x_left - 1.9, edge + 2.5)
        self.c.stack(stack, "Metal4", "TopMetal1")
        self.c.box("TopMetal1", stack.x1, stack.y1, stack.x2, first["top"].y1 + 2.0)
        self.c.box("TopMetal1", stack.x1, first["top"].y1, first["top"].x1 + 2.0, first["top"].y1 + 2.0)

        band = [b for b in self.bands() if b.top < edge][-1]
        damper = dampers[nodes[1]]
        body = self.damping(x_left - 6.6, q_low, damper, 1, x_left - PLATE + 0.1, GROUND_X)
        self.ground_line(body.y1, body.y2, band)
        self.report(name, net, key, caps, body)

    def draw_tap(self, name, role, points, into):
        """The RF tap lead, run on past the first plate's edge by into so that it lands on the plate."""
        (xa, ya), (xb, yb) = points[-2], points[-1]
        length = math.dist((xa, ya), (xb, yb))
        end = (xb + (xb - xa) / length * into, yb + (yb - ya) / length * into)
        metal = geometry.TABLE[name][role]["metal"]
        self.path(metal, points[:-1] + [end], geometry.TAP_WIDTH, name)

    def report(self, name, net, key, caps, body):
        pieces = ", ".join(f"{c['mim'].width:.2f} x {c['mim'].height:.2f} at ({c['mim'].x1:.2f}, {c['mim'].y1:.2f})" for c in caps)
        self.notes.append(f"{name} {key} ({net}): {pieces}; rppd at ({body.x1:.2f}, {body.y1:.2f})")

    # input balun: its tap faces away from the core, its primary ends at rfin and gnd below

    def input_side(self):
        name = "balun_in"
        coil = floorplan.COILS[name]
        x1, y1, x2, y2 = floorplan.outline(coil)
        centre_x = coil["centre"][0]
        devices = parse_block(BLOCKS[name])
        dampers = {nodes[0]: (nodes, model, w, l) for key, (nodes, model, w, l) in devices.items() if model == "rppd"}
        role = [r for r in ("primary", "secondary") if geometry.TABLE[name][r]["tap"]][0]
        other = "secondary" if role == "primary" else "primary"
        net, metal, points = geometry.tap_lead(name, role)
        key, (nodes, _, w, l) = [(k, d) for k, d in devices.items() if d[1] == "cap_cmim" and d[0][0] == net][0]
        outward = 1 if points[-1][1] > coil["centre"][1] else -1
        if outward != -1:
            raise RuntimeError(f"{name}: the tap is drawn only below the coil")

        # bypass in one piece under the tap
        cap = self.cap(w, l, centre_x - w / 2, points[-1][1] - l)
        self.draw_tap(name, role, points, 1.0)
        self.tap_leads[(name, role)] = (net, metal, points)
        plate = cap["metal5"]
        damper = dampers[nodes[1]]
        x_damp = plate.x1 - 3.0
        body = self.damping(x_damp, plate.y2 - damper[2] - 0.4, damper, 1, plate.x1 + 0.1, GROUND_X)
        self.report(name, net, key, [cap], body)

        # its feed: TopMetal1 to a stack beside the outline, Metal4 up and along the core edge to the pin
        pin = self.pin(net, "Metal5", (centre_x, 0.0))
        x_feed = x2 + 2.0
        top = cap["top"]
        stack = Rect(x_feed - 1.0, top.y2 - 2.0, x_feed + 1.0, top.y2)
        self.c.box("TopMetal1", top.x2 - 1.0, top.y2 - 2.0, stack.x2, top.y2)
        self.c.stack(stack, "Metal4", "TopMetal1")
        edge = pin.y1
        self.c.box("Metal4", x_feed - 0.3, stack.y1, x_feed + 0.3, edge - 3.4)
        self.c.box("Metal4", pin.cx - 0.3, edge - 4.0, x_feed + 0.3, edge - 3.4)
        self.c.box("Metal4", pin.cx - 0.3, edge - 4.0, pin.cx + 0.3, edge - 0.5)
        self.c.stack(Rect(pin.cx - 0.5, edge - 0.9, pin.cx + 0.5, edge), "Metal4", "Metal5")

        # base tuning across the leads to the core
        for device in devices.values():
            if device[1] == "cap_cmim" and set(device[0]) <= set(geometry.TABLE[name][role]["nets"]):
                self.diff_cap(name, role, device, abs(self.stack_reach[name]) + 2.0, "Metal5")

        # rfin on to the cell's lower edge, gnd left to the ground line
        runs = self.lead_runs(name, other)
        port = [n for n in runs if n != "gnd"][0]
        _, x_port, y_end = runs[port]
        _, x_gnd, _ = runs["gnd"]
        half = geometry.LEAD_WIDTH / 2
        self.c.box("TopMetal2", GROUND_X - LINK_W, y_end - half, x_gnd - half, y_end + half)
        self.c.stack(Rect(GROUND_X - LINK_W, y_end - half, GROUND_X - LINK_W + 2.2, y_end + half), "Metal5", "TopMetal2")

        # input tuning to gnd, right of the rfin lead below the bypass
        tune = [d for d in devices.values() if d[1] == "cap_cmim" and "gnd" in d[0] and port in d[0]][0]
        _, _, tw, tl = tune
        low = min(plate.y1, body.y1) - 0.6
        tcap = self.cap(tw, tl, x_port + half + 0.6, low - PLATE - tl)
        ttop = tcap["top"]
        height = max(ttop.height, geometry.TOP_VIA2_PAD + 0.1)
        strap = Rect(x_port - half, ttop.cy - height / 2, ttop.x2, ttop.cy + height / 2)
        self.c.rect("TopMetal1", strap)
        self.c.cut_array("TopMetal1", Rect(x_port - half, strap.y1, x_port + half, strap.y2))
        tplate = tcap["metal5"]
        self.c.box("Metal5", GROUND_X - LINK_W, tplate.y1, tplate.x1 + 0.1, tplate.y1 + 1.0)
        bottom = tplate.y1 - 1.0
        self.c.box("TopMetal2", x_port - half, bottom, x_port + half, y_end)
        self.c.label("TopMetal2", port, Rect(x_port - half, bottom, x_port + half, bottom + 2.0))

        band = self.bands()[0]
        self.ground_line(bottom + 1.0, y_end, band)
        self.c.label("Metal5", "gnd", Rect(GROUND_X - LINK_W, bottom + 1.0, GROUND_X + LINK_W, bottom + 3.0))

    # tuning across the leads of a far winding

    def far_tuning(self, name):
        devices = parse_block(BLOCKS[name])
        far = [role for role in ("primary", "secondary") if geometry.TABLE[name][role]["ends"] == "far"][0]
        nets = set(geometry.TABLE[name][far]["nets"])
        for device in devices.values():
            if device[1] == "cap_cmim" and set(device[0]) <= nets:
                runs = self.lead_runs(name, far)
                edge = list(runs.values())[0][2]
                # clear of the stacks that drop the leads to the pins
                self.diff_cap(name, far, device, abs(edge - self.stack_reach[name]) + 2.0, "Metal5")

    # output balun: secondary to the port lead and gnd

    def output_side(self):
        name = "balun_out"
        devices = parse_block(BLOCKS[name])
        coil = floorplan.COILS[name]
        x1, y1, x2, y2 = floorplan.outline(coil)
        role = [r for r in ("primary", "secondary") if geometry.TABLE[name][r]["ends"] == "far"][0]
        runs = self.lead_runs(name, role)
        half = geometry.LEAD_WIDTH / 2
        port_net, port_metal, port_points = geometry.port_lead()
        sec = [n for n in runs if n != "gnd"][0]
        _, x_sec, y_end = runs[sec]
        _, x_gnd, _ = runs["gnd"]
        spine = self.spine()
        x_route = spine.left

        # gnd along the upper keep-out edge and down beside the coil to the spine
        top_y = max(p[1] for p in port_points)
        self.c.box("TopMetal2", x_gnd + half, y_end - half, x_route + 4.0, y_end + half)
        self.c.box("TopMetal2", x_route, y1 - floorplan.KEEP_OUT + 1.0, x_route + 4.0, y_end + half)
        self.c.stack(Rect(x_route, y1 - floorplan.KEEP_OUT + 1.0, x_route + 4.0, y1 - floorplan.KEEP_OUT + 3.4), "Metal5", "TopMetal2")
        self.c.box("Metal5", spine.left + 0.5, spine.top - 1.0, spine.right - 0.5, y1 - floorplan.KEEP_OUT + 3.4)

        # return lines beside the port lead, the far one joined to gnd under the leads
        returns = geometry.port_returns()
        ground_width = geometry.PORT_LEAD["ground_width"]
        for net, metal, points in returns:
            self.path(metal, points, ground_width)
        near_return = None
        for net, metal, points in returns:
            x, y = points[0]
            if abs(x - x_gnd) <= half + ground_width / 2:
                near_return = x
                continue
            span = Rect(min(x, x_gnd) - ground_width / 2, y, max(x, x_gnd) + ground_width / 2, y + 2.4)
            self.c.box("Metal5", span.x1, span.y1, span.x2, span.y2)
            self.c.stack(Rect(x - ground_width / 2, span.y1, x + ground_width / 2, span.y2), "Metal5", metal)
            self.c.stack(Rect(x_gnd - half, span.y1, x_gnd + half, span.y2), "Metal5", metal)

        # secondary tuning left of its lead, bottom plate under both leads to gnd
        tune = [d for d in devices.values() if d[1] == "cap_cmim" and sec in d[0] and "gnd" in d[0]][0]
        _, _, tw, tl = tune
        outer = x_sec - half if x_sec < x_gnd else x_sec + half
        tcap = self.cap(tw, tl, outer - 0.6 - tw, y2 + EDGE_CLEAR + PLATE)
        ttop = tcap["top"]
        height = max(ttop.height, geometry.TOP_VIA2_PAD + 0.1)
        strap = Rect(ttop.x1, ttop.cy - height / 2, x_sec + half, ttop.cy + height / 2)
        self.c.rect("TopMetal1", strap)
        self.c.cut_array("TopMetal1", Rect(x_sec - half, strap.y1, x_sec + half, strap.y2))
        tplate = tcap["metal5"]
        self.c.box("Metal5", tplate.x2 - 0.1, tplate.y1, x_gnd + half, tplate.y2)
        self.c.stack(Rect(x_gnd - half, tplate.y1, x_gnd + half, tplate.y2), "Metal5", "TopMetal2")

        # pad capacitance at the rfout end of the port lead, its bottom plate up to the return line
        _, _, pw, pl = [d for d in devices.values() if d[1] == "cap_cmim" and port_net in d[0] and "gnd" in d[0]][0]
        px = port_points[0][0]
        pcap = self.cap(pw, pl, px + half + 0.6, top_y - 4.0 - PLATE - pl)
        ptop = pcap["top"]
        height = max(ptop.height, geometry.TOP_VIA2_PAD + 0.1)
        strap = Rect(px - half, ptop.cy - height / 2, ptop.x2, ptop.cy + height / 2)
        self.c.rect("TopMetal1", strap)
        self.c.cut_array("TopMetal1", Rect(px - half, strap.y1, px + half, strap.y2))
        pplate = pcap["metal5"]
        if near_return is None:
            raise RuntimeError("no return line beside the port lead for the pad capacitance")
        stack = Rect(ptop.x2 + 1.64, pplate.y1, near_return + ground_width / 2, pplate.y2)
        self.c.box("Metal5", pplate.x2 - 0.1, pplate.y1, stack.x2, pplate.y2)
        self.c.stack(stack, "Metal5", "TopMetal2")
        self.c.label("TopMetal2", port_net, Rect(px - half, top_y - 2.0, px + half, top_y))

    # pins at the cell's edge

    def edge_pins(self, right):
        for net, metal in (("iref", "Metal4"), ("en", "Metal4"), ("vcc", "TopMetal2")):
            rects = [rect for layer, rect in self.pins.get(net, []) if rect.x2 > right - 5.0]
            if not rects:
                raise RuntimeError(f"no {net} pin at the core's right edge")
            rect = rects[0]
            # the core's own stack under the pin reaches TopMetal2 for vcc
            found = [b.to_dtype(self.layout.dbu) for b in (p.bbox() for p in self.region[metal].each())
                     if b.to_dtype(self.layout.dbu).contains(pya.DPoint(rect.cx, rect.cy))]
            if not found:
                raise RuntimeError(f"no {metal} under the {net} pin")
            shape = max(found, key=lambda b: b.right)
            if shape.right < right - 1e-6:
                self.c.box(metal, shape.right - 0.5, shape.bottom, right, shape.top)
            self.c.label(metal, net, Rect(right - 0.5, shape.bottom, right, shape.top))


def build(output, core_gds):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    layout.read(core_gds)
    core = layout.cell("dband_core")
    if core is None:
        raise RuntimeError(f"{core_gds}: no cell dband_core")
    top = layout.create_cell("dband_amp")
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))

    amp = Amplifier(layout, top, core)
    amp.windings()
    amp.end_leads()
    amp.input_side()
    for name in ("interstage1", "interstage2", "balun_out"):
        amp.near_side(name)
    for name in ("interstage1", "interstage2"):
        amp.far_tuning(name)
    amp.output_side()
    box = top.dbbox()
    amp.edge_pins(box.right)
    if abs(top.dbbox().right - box.right) > 1e-6:
        raise RuntimeError("the edge pins moved the cell's right edge")

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(output, options)
    box = top.dbbox()
    print(f"dband_amp {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    for (name, role), (net, metal, points) in amp.tap_leads.items():
        print(f"tap lead {name} {role} {net}: {metal}, {geometry.TAP_WIDTH:.1f} um wide, {geometry.path_length(points):.2f} um")
    for note in amp.notes:
        print(note)


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT_LAYERS)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    names = layout.layer(250, 0)
    font = pya.TextGenerator.default_generator()

    def write(text, x, y, height):
        region = font.text(text, layout.dbu, height / font.dheight())
        box = region.bbox()
        region.move(round(x / layout.dbu) - box.center().x, round(y / layout.dbu) - box.center().y)
        top.shapes(names).insert(region)

    for name, coil in floorplan.COILS.items():
        x, y = coil["centre"]
        write(name, x + coil["side"] / 2 + 45.0, y, 5.0)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 2:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text_dtrans.disp
                write(shape.text_string, point.x - 6.0, point.y, 3.0)

    save_picture(view, png, "layout/dband_amp.py")


if __name__ == "__main__":
    if "png" in globals():
        picture(globals().get("gds", "build/gds/dband_amp.gds"), png)
    else:
        build(globals().get("output", "build/gds/dband_amp.gds"), globals().get("core", "build/gds/dband_core.gds"))
