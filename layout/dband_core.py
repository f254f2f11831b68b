# Layout of the D-band core: the three cascode stages and the bias generator
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import floorplan
from sg13g2_shapes import LAYERS, METALS, Canvas, Rect, save_picture, snap

# Stage sizing
STAGE_UNITS = {"1": 2, "2": 2, "3": 3}   # CE units per side, with as many CB units above them
UNIT_MA = 1.2
VCAS_CAP_UM = 14.9        # side of each vcas bypass cap_cmim

# Bias generator, as in its schematic
# PMOS: drain, gate, source, w, l, ng; every bulk is vcc
PMOS = {
    "xminvp": ("enh", "enb", "vcc", 8, 0.45, 1),
    "xmpoff": ("pgate", "enh", "vcc", 2, 0.45, 1),
}
for k in "123":
    PMOS.update({
        f"xmpk{k}": (f"det{k}", "pgate", "vcc", 16, 0.5, 2),
        f"xmddio{k}": (f"det{k}", f"det{k}", "vcc", 3, 0.5, 1),
        f"xmclamp{k}": (f"vb{k}", f"det{k}", "vcc", 30, 0.5, 4),
        f"xmclampc{k}": (f"vcas{k}", f"det{k}", "vcc", 10, 0.5, 1),
        f"xmdoff{k}": (f"det{k}", "enh", "vcc", 1, 0.45, 1),
        f"xmvcl{k}": ("rep", "pgate", f"vcas{k}", 60, 0.5, 6),
    })
# PMOS mirror on pgate: drain, w, ng, drawn as ng units of one finger
MIRROR = {
    "xmpdio": ("pgate", 320, 32),
    "xmprep": ("rep", 130, 13),
    "xmpcas1": ("vcas1", 120, 12),
    "xmpcas2": ("vcas2", 120, 12),
    "xmpcas3": ("vcas3", 120, 12),
}
MIRROR_L = 0.5
MIRROR_DUMMIES = 2        # at each end of the mirror
# NMOS: drain, gate, source, flavour, w, l, ng; every bulk is gnd
NMOS = {
    "xmenb": ("enb", "en", "gnd", "hv", 4, 0.45, 1),
    "xminvn": ("enh", "enb", "gnd", "hv", 2, 0.45, 1),
    "xmcgh": ("cg", "cg", "cgl", "hv", 5, 0.45, 1),
    "xmcgl": ("cgl", "cgl", "gnd", "lv", 3, 0.5, 1),
    "xmref": ("iref", "iref", "gnd", "lv", 5, 0.5, 1),
    "xmgain": ("casc", "iref", "gnd", "lv", 50, 0.5, 10),
    "xmcasc": ("pgate", "cg", "casc", "hv", 100, 0.45, 10),
}
for k in "123":
    NMOS.update({
        f"xmtail{k}": (f"tail{k}", "iref", "gnd", "lv", 5, 0.5, 1),
        f"xmofs{k}": (f"ofs{k}", "iref", "gnd", "lv", 0.5, 0.5, 1),
        f"xmdin{k}": (f"din{k}", f"vb{k}", f"tail{k}", "lv", 10, 0.5, 2),
        f"xmdref{k}": (f"dref{k}", f"ofs{k}", f"tail{k}", "lv", 10, 0.5, 2),
        f"xmdcin{k}": ("vcc", "cg", f"din{k}", "hv", 4, 0.45, 1),
        f"xmdcref{k}": (f"det{k}", "cg", f"dref{k}", "hv", 4, 0.45, 1),
        f"xmpull{k}": (f"vb{k}", "enb", "gnd", "hv", 4, 0.45, 1),
    })
# rppd: end nets, w, l, bends; the bulk is gnd
RPPD = {
    "xrenb": ("vcc", "enb", 0.5, 180, 7),
    "xrcg": ("enh", "cg", 1, 19, 0),
    "xrcol": ("rep", "repc", 4, 2.5, 0),
    "xrbase": ("rep", "repb", 1, 7.5, 0),
    "xrf1": ("rep", "vb1", 2, 3.7, 0),
    "xrf2": ("rep", "vb2", 2, 3.7, 0),
    "xrf3": ("rep", "vb3", 3, 3.7, 0),
}
for k in "123":
    RPPD.update({
        f"xrv{k}": (f"vcas{k}", "rep", 1, 7.75, 0),
        f"xrofs{k}": ("rep", f"ofs{k}", 1, 25, 0),
    })
# cap_cmim: top plate, bottom plate, w, l
CMIM = {
    "xcret": ("iref", "pgate", 4.5, 4.5),
}

# Row order, left to right; "|" separates the hv and lv groups
LOWER_ROW = [
    "xrenb", "xmenb", "xminvn", "xmpull1", "xmpull2", "xmpull3", "xrcg", "xmcgh",
    "xmdcin1", "xmdcref1", "xmdcin3", "xmdcref3",
    "|", "xmcgl", "xmdin1", "xmdref1", "xmtail1", "xmofs1", "xmdin3", "xmdref3", "xmtail3", "xmofs3",
    "xmref", "xmgain", "xmofs2", "xmtail2", "xmdref2", "xmdin2",
    "|", "xmdcref2", "xmdcin2", "xmcasc", "xcret",
    "|", "xrofs1", "xrofs3", "xrv1", "xrv3", "xrf1", "xrf3", "xrbase", "xrcol", "xrf2", "xrv2", "xrofs2",
]
UPPER_LEFT = ["xminvp", "xmpoff", "xmdoff1", "xmddio1", "xmpk1", "xmclamp1", "xmclampc1", "xmvcl1",
              "xmvcl3", "xmclampc3"]
UPPER_RIGHT = ["xmvcl2", "xmclampc2", "xmclamp2", "xmpk2", "xmddio2", "xmdoff2",
               "xmclamp3", "xmpk3", "xmddio3", "xmdoff3"]

# Geometry, um
PITCH = 7.0               # npn unit pitch along a row
BUS_W = 0.3               # base buses and leads; 60 uA of base current
MBUS_W = 0.4              # CE-collector buses; each CE feeds its own CB, so they carry little
RISER_W = 0.8             # CE collector to CB emitter, and CB collector stubs; 1.4 mA each
CBUS_MIN_W = 0.8
CURRENT_DENSITY = 1.8     # mA/um, under the 2 mA/um of Metal2 to Metal5
STUB_W = 0.3
LEAD_MIN = 0.5            # core edge to the outer track
BASE_SPACE = 3.0          # base track to base track
BASE_CLEAR = 0.5          # inner base track to the base strips
M_SPACE = 3.0
M_CLEAR = 0.5
VCAS_CLEAR = 0.8          # upper CE-collector track to the vcas line
COLLECTOR_SPACE = 3.0
COLLECTOR_CLEAR = 0.6
AXIS_W = 0.4
TRACK_W = 0.5
TRACK_PITCH = 1.0
SPINE_W = 4.0
VCC_BAR_A = 4.0           # TopMetal2 vcc bars in the strips and up the stage-2 axis
VCC_BAR_B = 3.0
VCC_AXIS_W = 4.0
VCC_TRUNK_W = 4.0
LANE = 0.16               # the two halves of the mirror row meet at the unit pitch

# npn13G2 terminals, relative to the cell origin
NPN_BASE = Rect(-0.975, -1.26, 0.975, -1.02)
NPN_COLLECTOR = Rect(-0.925, 1.01, 0.925, 1.25)
NPN_EMITTER = Rect(-0.925, -0.785, 0.925, 0.77)
NPN_BOX = Rect(-3.35, -3.33, 3.35, 3.78)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
KIT_LAYERS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def common_centroid(count):
    """Side of the unit at each position 1..count right of the axis (+1 for p).

    The n side mirrors the p side, so the sign of one position fixes its mirror image;
    we take the signs whose weighted sum is smallest, with the most alternation."""
    best = None
    for code in range(1 << count):
        signs = [1 if code >> k & 1 else -1 for k in range(count)]
        if signs[0] != 1:
            continue
        offset = abs(sum(s * (k + 1) for k, s in enumerate(signs)))
        repeats = sum(1 for k in range(count - 1) if signs[k] == signs[k + 1])
        if best is None or (offset, repeats) < best[0]:
            best = ((offset, repeats), signs)
    return best[1]


class Core:
    def __init__(self, canvas):
        self.canvas = canvas
        self.npn = canvas.kit_cell(KIT_GDS, "npn13G2")
        self.wires = []

    def wire(self, name, layer, width, length):
        self.wires.append((name, layer, width, length))

    # stage parts

    def crossing(self, names, y_right, width, main, jump):
        """The middle of two buses that swap tracks at the axis. names[0] stays on the main
        layer and turns at x = 0, names[1] turns at x = +-gap and crosses on the jump layer."""
        c = self.canvas
        (a_right, b_right), (a_left, b_left) = y_right, y_right[::-1]
        half = width / 2
        gap = width + 0.25
        c.box(main, -half, min(a_right, a_left) - half, half, max(a_right, a_left) + half)
        middle = (b_right + b_left) / 2
        for sign, y in ((1, b_right), (-1, b_left)):
            c.stack(Rect(sign * gap - half, y - half, sign * gap + half, y + half), main, jump)
            c.box(jump, sign * gap - half, min(y, middle) - half, sign * gap + half, max(y, middle) + half)
        c.box(jump, -gap - half, middle - half, gap + half, middle + half)
        tracks = {names[0]: (a_right, a_left), names[1]: (b_right, b_left)}
        starts = {names[0]: 0.0, names[1]: gap}
        return tracks, starts, gap

    def bus(self, layer, y, start, lead, own, across, width_of, cap_end=0.0):
        """One side of a bus from its start at the crossing out to its last unit. Each piece
        is as wide as the units beyond it need; with the lead on this side, the piece inside
        it carries the units across the axis instead."""
        c = self.canvas
        sign = 1 if own[0] > 0 else -1
        points = [sign * start] + sorted(own, key=abs)
        pieces = []
        for k, (x1, x2) in enumerate(zip(points, points[1:])):
            count = len(own) - k
            if lead is not None and abs(x2) <= abs(lead):
                count = across
            pieces.append((x1, x2, count))
        drawn = []
        for k, (x1, x2, count) in enumerate(pieces):
            width = width_of(count)
            # the outer end covers the last via with room for the endcap rule
            end = max(width / 2, cap_end) if k == len(pieces) - 1 else width / 2
            c.box(layer, min(x1, x2) - (end if sign < 0 else width / 2), y - width / 2,
                  max(x1, x2) + (end if sign > 0 else width / 2), y + width / 2)
            drawn.append((abs(x2 - x1), width))
        return drawn

    def strip_via(self, x, y, width, up_to="Metal2", cuts=None):
        """One row of vias on a 0.24 um npn terminal strip, with thin pads."""
        c = self.canvas
        pad = Rect(x - width / 2, y - 0.1, x + width / 2, y + 0.1)
        count = cuts or int((width - 0.1 + 0.22) / 0.41)
        span = count * 0.19 + (count - 1) * 0.22
        x0 = snap(x - span / 2)
        layers = ["Via1"] + (["Via2"] if up_to == "Metal3" else [])
        for cut in layers:
            for k in range(count):
                c.box(cut, x0 + k * 0.41, y - 0.095, x0 + k * 0.41 + 0.19, y + 0.095)
        c.rect("Metal2", pad)
        if up_to == "Metal3":
            c.rect("Metal3", pad.grown(0, 0.05))
        return pad

    def terminal_stack(self, x, y, top):
        # the emitter strap is 0.24 um away, so the lower pads stay thin
        self.strip_via(x, y, 0.8, up_to="Metal3", cuts=1)
        self.canvas.stack(Rect(x - 0.3, y - 0.15, x + 0.3, y + 0.15), "Metal3", top)

    # stage

    def stage(self, tag, units, y0, base_strip=0.0, collector_strip=0.0, replica=False, jump="Metal4"):
        """One cascode stage centred on the axis, bases toward y0 and collectors away. The
        leads run on across the bias strips to the core edges that face the coils; jump is
        the layer on which the n collector bus crosses the p one."""
        c = self.canvas
        slots = []
        for k, sign in enumerate(common_centroid(units)):
            side, other = ("p", "n") if sign > 0 else ("n", "p")
            slots.append(((k + 1) * PITCH, side))
            slots.append((-(k + 1) * PITCH, other))
        slots.sort()
        half_row = units * PITCH + NPN_BOX.x2
        unit_ma = UNIT_MA

        def collector_width(count):
            # Metal2 to Metal5 carry 2 mA/um
            return max(CBUS_MIN_W, snap(math.ceil(count * unit_ma / CURRENT_DENSITY / 0.05) * 0.05))

        # tracks: p takes the outer track on the right, next to its lead
        y_base = (y0 + LEAD_MIN + BUS_W / 2, y0 + LEAD_MIN + BUS_W / 2 + BASE_SPACE)
        y_ce = y_base[1] + BUS_W / 2 + BASE_CLEAR - NPN_BASE.y1 + 0.02
        y_m = (y_ce + NPN_COLLECTOR.y2 + M_CLEAR + MBUS_W / 2,
               y_ce + NPN_COLLECTOR.y2 + M_CLEAR + MBUS_W / 2 + M_SPACE)
        y_cb = max(y_ce + NPN_BOX.height + 0.3, y_m[1] + MBUS_W / 2 + VCAS_CLEAR - NPN_BASE.y1)
        c_wide = collector_width(units)
        y_c = (y_cb + NPN_COLLECTOR.y2 + COLLECTOR_CLEAR + c_wide / 2,
               y_cb + NPN_COLLECTOR.y2 + COLLECTOR_CLEAR + c_wide / 2 + COLLECTOR_SPACE)
        lead_w = collector_width(units)
        y_top = y_c[1] + lead_w / 2 + LEAD_MIN
        # the collector leads reach past the vcas bypass plates, which stand higher than the buses
        y_out = max(y_top + collector_strip, y_cb + VCAS_CAP_UM / 2 + 0.6)
        cap_x = half_row + 3.0
        strap_outer = cap_x + VCAS_CAP_UM + 3.2

        # units, and the replica on the axis; pSD fills the 0.3 um between rings
        for x, _ in slots:
            c.place(self.npn, x, y_ce)
            c.place(self.npn, x, y_cb)
        if replica:
            c.place(self.npn, 0, y_ce)
        columns = sorted([x for x, _ in slots] + ([0.0] if replica else []))
        for y in (y_ce, y_cb):
            for left, right in zip(columns, columns[1:]):
                c.box("pSD", left + NPN_BOX.x2 - 0.05, y + NPN_BOX.y1, right + NPN_BOX.x1 + 0.05, y + NPN_BOX.y2)
        if y_cb + NPN_BOX.y1 - (y_ce + NPN_BOX.y2) < 0.31:
            c.box("pSD", -half_row, y_ce + NPN_BOX.y2 - 0.05, half_row, y_cb + NPN_BOX.y1 + 0.05)

        # ground: the emitter metal, a stack on each emitter and TopMetal1 over the row,
        # down to Metal4 at the row ends and out under the caps to the spines
        c.box("Metal2", -half_row - 2.0, y_ce + NPN_EMITTER.y1, half_row + 2.0, y_ce + NPN_EMITTER.y2)
        if replica:
            c.stack(Rect(-0.9, y_ce - 0.7, 0.9, y_ce + 0.7), "Metal2", "Metal3")
        for x, _ in slots:
            c.stack(Rect(x - 0.9, y_ce - 0.7, x + 0.9, y_ce + 0.7), "Metal2", "Metal4")
            c.stack(Rect(x - 1.5, y_ce - 0.85, x + 1.5, y_ce + 0.85), "Metal4", "TopMetal1")
        c.box("TopMetal1", -half_row - 1.3, y_ce - 0.9, half_row + 1.3, y_ce + 0.9)
        for sign in (1, -1):
            end = Rect(half_row - 1.0, y_ce - 2.6, half_row + 1.3, y_ce + 0.9)
            c.stack(end if sign > 0 else end.mirrored(), "Metal4", "TopMetal1")
            strap = Rect(half_row - 1.0, y_ce - 3.0, strap_outer, y_ce + 3.0)
            c.rect("Metal4", strap if sign > 0 else strap.mirrored())
            end = Rect(half_row + 0.2, y_ce - 0.6, half_row + 1.9, y_ce + 0.6)
            c.stack(end if sign > 0 else end.mirrored(), "Metal1", "Metal4")
            tie = c.pcell("ptap1", {"w": "1u", "l": "5u"})
            c.place(tie, sign * (half_row + 1.05) - 0.5, y_ce - 2.5)

        # base buses, a thin Metal2 stub down from each base
        sides = {"p": [x for x, s in slots if s == "p"], "n": [x for x, s in slots if s == "n"]}
        leads = {"p": PITCH, "n": -PITCH}
        bases, base_starts, base_gap = self.crossing((f"b{tag}p", f"b{tag}n"), y_base, BUS_W, "Metal3", "Metal2")
        drawn = {}
        for side in "pn":
            net = f"b{tag}{side}"
            for half in (1, -1):
                own = [x for x in sides[side] if x * half > 0]
                lead = leads[side] if leads[side] * half > 0 else None
                y_bus = bases[net][0 if half > 0 else 1]
                drawn[(net, half)] = self.bus("Metal3", y_bus, base_starts[net], lead, own, 0, lambda count: BUS_W, 0.2)
        for x, side in slots:
            y_bus = bases[f"b{tag}{side}"][0 if x > 0 else 1]
            self.strip_via(x, y_ce + NPN_BASE.cy, 0.6)
            c.box("Metal2", x - STUB_W / 2, y_bus - BUS_W / 2, x + STUB_W / 2, y_ce + NPN_BASE.y2 - 0.02)
            c.cut_array("Metal2", Rect(x - STUB_W / 2, y_bus - BUS_W / 2, x + STUB_W / 2, y_bus + BUS_W / 2))

        # CE collectors straight up into the CB emitters, joined on each side by a thin bus
        middles, middle_starts, _ = self.crossing((f"m{tag}p", f"m{tag}n"), y_m[::-1], MBUS_W, "Metal3", "Metal2")
        for side in "pn":
            net = f"m{tag}{side}"
            for half in (1, -1):
                own = [x for x in sides[side] if x * half > 0]
                y_bus = middles[net][0 if half > 0 else 1]
                drawn[(net, half)] = self.bus("Metal3", y_bus, middle_starts[net], None, own, 0, lambda count: MBUS_W, RISER_W / 2)
        for x, side in slots:
            self.strip_via(x, y_ce + NPN_COLLECTOR.cy, 1.6)
            c.box("Metal2", x - RISER_W / 2, y_ce + NPN_COLLECTOR.cy - 0.1, x + RISER_W / 2, y_cb)
            y_bus = middles[f"m{tag}{side}"][0 if x > 0 else 1]
            c.cut_array("Metal2", Rect(x - RISER_W / 2, y_bus - MBUS_W / 2, x + RISER_W / 2, y_bus + MBUS_W / 2))

        # vcas along the CB base strips, out to each side's bypass
        # The CB-base wire is a Metal1 plate from the base strips down to 0.3 um above the CE
        # collector strips, the widest the rules allow there: its resistance costs gain in every
        # stage. Past the last unit it narrows to clear the substrate tie.
        y_plate = y_ce + NPN_COLLECTOR.y2 + 0.3
        c.box("Metal1", -half_row - 0.33, y_plate, half_row + 0.33, y_cb + NPN_BASE.y2)
        c.box("Metal1", -half_row - 1.94, y_ce + 2.6, half_row + 1.94, y_cb + NPN_BASE.y2)
        plate_w = y_cb + NPN_BASE.y2 - y_plate

        # vcas bypass beside each side's CB bases, its bottom plate on the ground strap
        cap = c.pcell("cmim", {"w": f"{VCAS_CAP_UM}u", "l": f"{VCAS_CAP_UM}u"})
        feed = Rect(half_row + 0.3, y_cb + NPN_BASE.y2 - 1.64, half_row + 1.94, y_cb + NPN_BASE.y2)
        plate = Rect(cap_x - 0.6, y_cb - VCAS_CAP_UM / 2 - 0.6, cap_x + VCAS_CAP_UM + 0.6, y_cb + VCAS_CAP_UM / 2 + 0.6)
        top_strap = Rect(feed.x1, feed.y1, cap_x + 1.5, feed.y2)
        tab = Rect(plate.x2, plate.y1, strap_outer, plate.y2)
        for sign in (1, -1):
            mirror = (lambda r: r) if sign > 0 else (lambda r: r.mirrored())
            if sign > 0:
                c.place(cap, cap_x, y_cb - VCAS_CAP_UM / 2)
            else:
                c.place(cap, -cap_x, y_cb - VCAS_CAP_UM / 2, mirror=True, rotation=2)
            c.stack(mirror(feed), "Metal1", "TopMetal1")
            c.rect("TopMetal1", mirror(top_strap))
            c.rect("Metal5", mirror(tab))
            c.cut_array("Metal4", mirror(Rect(tab.x1 + 0.1, max(plate.y1, y_ce - 3.0) + 0.1, tab.x2 - 0.1, y_ce + 2.9)))

        # CB collector buses, tapered to the current they carry
        collectors, collector_starts, collector_gap = self.crossing(
            (f"c{tag}p", f"c{tag}n"), y_c[::-1], collector_width(len([x for x in sides["p"] if x < 0])), "Metal3", jump)
        for side in "pn":
            net = f"c{tag}{side}"
            for half in (1, -1):
                own = [x for x in sides[side] if x * half > 0]
                lead = leads[side] if leads[side] * half > 0 else None
                y_bus = collectors[net][0 if half > 0 else 1]
                across = len([x for x in sides[side] if x * half < 0])
                drawn[(net, half)] = self.bus("Metal3", y_bus, collector_starts[net], lead, own, across,
                                              collector_width, RISER_W / 2)
        for x, side in slots:
            self.strip_via(x, y_cb + NPN_COLLECTOR.cy, 1.6)
            y_bus = collectors[f"c{tag}{side}"][0 if x > 0 else 1]
            width = collector_width(1)
            c.box("Metal2", x - RISER_W / 2, y_cb + NPN_COLLECTOR.cy - 0.1, x + RISER_W / 2, y_bus + width / 2)
            c.cut_array("Metal2", Rect(x - RISER_W / 2, y_bus - width / 2, x + RISER_W / 2, y_bus + width / 2))

        # leads to the coil pins
        pins = {}
        for sign, side in ((1, "p"), (-1, "n")):
            x = sign * PITCH
            y_b = bases[f"b{tag}{side}"][0 if sign > 0 else 1]
            y_c_lead = collectors[f"c{tag}{side}"][0 if sign > 0 else 1]
            y_in = y0 - base_strip
            pins[f"b{tag}{side}"] = c.box("Metal3", x - BUS_W / 2, y_in, x + BUS_W / 2, y_b)
            pins[f"c{tag}{side}"] = c.box("Metal3", x - lead_w / 2, y_c_lead, x + lead_w / 2, y_out)

        # drawn wires, for the wire-inductance bench; n crosses p on the jump layer at the axis
        for sign, side in ((1, "p"), (-1, "n")):
            lead_x = sign * PITCH
            for kind, tracks, lead_length, lead_width in (
                    ("b", bases, pins[f"b{tag}{side}"].height, BUS_W),
                    ("c", collectors, pins[f"c{tag}{side}"].height, lead_w)):
                net = f"{kind}{tag}{side}"
                self.wire(f"{net} lead", "Metal3", lead_width, lead_length)
                gap = base_gap if kind == "b" else collector_gap
                rise = abs(tracks[net][0] - tracks[net][1])
                cross = rise + (2 * gap if side == "n" else 0.0)
                for x in sorted(sides[side], key=lambda u: (u * sign < 0, abs(u))):
                    if x * sign > 0:
                        length = abs(x - lead_x)
                        layer = "Metal3"
                    else:
                        length = abs(lead_x) + abs(x) + cross
                        jump_layer = jump if kind == "c" else "Metal2"
                        layer = "Metal3" + (f", {cross:.1f} um of it on {jump_layer}" if side == "n" else "")
                    self.wire(f"{net} lead to the unit at x={x:+.0f}", layer, BUS_W if kind == "b" else collector_width(1),
                              length)
            y_bus = bases[f"b{tag}{side}"]
            self.wire(f"b{tag}{side} stub to the outer track", "Metal2", STUB_W,
                      (y_ce + NPN_BASE.y2) - min(y_bus) + BUS_W / 2)
            self.wire(f"b{tag}{side} stub to the inner track", "Metal2", STUB_W, (y_ce + NPN_BASE.y2) - max(y_bus) + BUS_W / 2)
            self.wire(f"m{tag}{side} riser, each unit", "Metal2", RISER_W, (y_cb + NPN_EMITTER.y1) - (y_ce + NPN_COLLECTOR.y1))
            y_bus = collectors[f"c{tag}{side}"]
            self.wire(f"c{tag}{side} stub to the outer track", "Metal2", RISER_W, max(y_bus) - (y_cb + NPN_COLLECTOR.y1))
            self.wire(f"c{tag}{side} stub to the inner track", "Metal2", RISER_W, min(y_bus) - (y_cb + NPN_COLLECTOR.y1))
            self.wire(f"vcas{tag} {side} cap to feed stack", "TopMetal1", feed.height, cap_x + 0.33 - feed.cx)
            own = sorted(sides[side], key=lambda u: abs(u - sign * feed.cx))
            for x in (own[0], own[-1]):
                self.wire(f"vcas{tag} {side} feed stack to the CB base at x={x:+.0f}", "Metal1", plate_w,
                          abs(x - sign * feed.cx) - NPN_BASE.width / 2)
            nearest = min((x for x, s in slots if s != side), key=lambda u: abs(u - own[0]))
            self.wire(f"vcas{tag} {side} CB base at x={own[0]:+.0f} to the {'n' if side == 'p' else 'p'} CB base at x={nearest:+.0f}",
                      "Metal1", plate_w, abs(nearest - own[0]) - NPN_BASE.width)
            self.wire(f"e{tag}{side} emitter to the TopMetal1 strap, each unit", "Metal2 to TopMetal1 stack",
                      1.8, 0.0)

        return dict(pins=pins, strap_outer=strap_outer, half_row=half_row,
                    y_ce=y_ce, y_cb=y_cb, y_top=y_top, y_vcas=y_cb + NPN_BASE.cy,
                    y_in=y0 - base_strip, y_out=y_out)

    # bias devices

    def transistor(self, kind, w, l, ng, x, y, flip=False, dummy=False, gate_ext=0.8):
        """A MOS PCell with a contacted gate bar above the channel, a source bar below it
        and a drain bar at mid height; flip turns it upside down."""
        c = self.canvas
        cell_name = {"lv_nmos": "nmos", "hv_nmos": "nmosHV", "hv_pmos": "pmosHV"}[kind]
        cell = c.pcell(cell_name, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        sign = -1 if flip else 1
        c.place(cell, x, y, mirror=flip)
        h = w / ng
        pitch = l + 0.38
        right = ng * pitch + 0.3

        def box(layer, x1, y1, x2, y2):
            return c.box(layer, x + x1, y + sign * y1, x + x2, y + sign * y2)

        # gate
        for j in range(ng):
            px = 0.34 + j * pitch
            box("GatPoly", px, h + 0.1, px + l, h + 0.75)
            box("Cont", px + l / 2 - 0.08, h + 0.485, px + l / 2 + 0.08, h + 0.645)
        last_finger = 0.34 + (ng - 1) * pitch + l
        box("Metal1", 0.34 - (0 if dummy else gate_ext), h + 0.435, last_finger + (0.3 if dummy else 0), h + 0.695)

        # sources
        for i in range(0, ng + 1, 2):
            xs = 0.15 + i * pitch
            box("Metal1", xs - 0.08, -0.75, xs + 0.08, 0.05)
        box("Metal1", 0.07, -0.75, right + (0.0 if dummy else 0.8), -0.45)

        # drains; a dummy ties them to its gate and sources
        drains = [0.15 + i * pitch for i in range(1, ng + 1, 2)]
        if dummy:
            for xs in drains:
                box("Metal1", xs - 0.08, -0.75, xs + 0.08, h + 0.695)
        else:
            for xs in drains:
                box("Metal1", xs - 0.145, h / 2 - 0.145, xs + 0.145, h / 2 + 0.145)
                box("Via1", xs - 0.095, h / 2 - 0.095, xs + 0.095, h / 2 + 0.095)
            box("Metal2", drains[0] - 0.145, h / 2 - 0.15, drains[-1] + 0.145, h / 2 + 0.15)

        if kind.startswith("hv"):
            box("ThickGateOx", -1.0, -1.1, right + 1.1, h + 1.1)
        return {
            "g": (x - 0.3, y + sign * (h + 0.565), "Metal1"),
            "s": (x + right + 0.5, y + sign * -0.6, "Metal1"),
            "d": (x + drains[len(drains) // 2], y + sign * h / 2, "Metal2"),
            "gate_y": y + sign * (h + 0.565),
            "right": x + right,
            "top": y + sign * (h + 0.75),
        }

    def resistor(self, w, l, bends, x, y):
        """An rppd with its body upward from y and both pins reachable from above."""
        c = self.canvas
        # The PCell takes the length of one stripe, and each bend adds 2 w + 0.18 um to the
        # extracted length, so the stripes are shortened to keep the total at l.
        stripe = (l - bends * (2 * w + 0.18)) / (bends + 1)
        cell = c.pcell("rppd", {"w": f"{w}u", "l": f"{snap(stripe)}u", "b": str(bends)})
        c.place(cell, x, y)
        ends = sorted((b.moved(x, y) for b in c.shapes_of(cell, "Metal1")), key=lambda b: (b.y1, b.x1))
        if bends % 2:
            pins = [(b.cx, b.cy, "Metal1") for b in ends]
            top = y + stripe + 1.0
        else:
            low, high = ends
            c.box("Metal1", x - 0.75, low.y1, low.x1 + 0.1, low.y2)
            pins = [(x - 0.45, low.cy, "Metal1"), (high.cx, high.cy, "Metal1")]
            top = high.y2
        return {"pins": pins, "top": top}

    def capacitor(self, w, l, x, top):
        """A cap_cmim with both plates taken up to Metal3 pads at its top edge, which is
        at top; x is the left edge of the bottom plate."""
        c = self.canvas
        cell = c.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"})
        pad = 1.64                # TopMetal1 width rule
        y_pad = top - pad
        y = y_pad - 0.7 - 0.6 - l
        x += 0.6
        c.place(cell, x, y)

        # top plate: a TopMetal1 strap up to a stack beside the bottom plate
        top_pad = Rect(x + 0.36, y_pad, x + 0.36 + pad, top)
        c.box("TopMetal1", top_pad.x1, y + l / 2, top_pad.x2, top)
        c.stack(top_pad, "Metal3", "TopMetal1")

        # bottom plate: a Metal5 tab at the other corner
        bottom_pad = Rect(x + w + 0.6 - pad, y_pad, x + w + 0.6, top)
        c.box("Metal5", bottom_pad.x1, y + l, bottom_pad.x2, top)
        c.stack(bottom_pad, "Metal3", "Metal5")
        return {"pins": [(top_pad.cx, top_pad.cy, "Metal3"), (bottom_pad.cx, bottom_pad.cy, "Metal3")]}

    def lower_row(self, y):
        """NMOS, resistors and capacitors, gates and top ends toward the channel above."""
        items = []
        x = 0.0
        for name in LOWER_ROW:
            if name == "|":
                x += 1.4
                continue
            items.append((name, x))
            if name in NMOS:
                *_, w, l, ng = NMOS[name]
                x += ng * (l + 0.38) + 0.3 + 2.0
            elif name in CMIM:
                *_, w, l = CMIM[name]
                x += w + 1.2 + 2.0
            else:
                *_, w, l, bends = RPPD[name]
                x += (bends + 1) * w + bends * 0.18 + 2.0
        offset = -(x - 2.0) / 2
        pins, grounds, top = [], [], y
        for name, x in items:
            x += offset
            if name in CMIM:
                continue
            if name in NMOS:
                d, g, s, flavour, w, l, ng = NMOS[name]
                found = self.transistor(f"{flavour}_nmos", w, l, ng, x, y)
                pins += [(d, *found["d"]), (g, *found["g"])]
                if s == "gnd":
                    grounds.append((x + 0.07, found["right"] + 0.8))
                else:
                    pins.append((s, *found["s"]))
            else:
                a, b, w, l, bends = RPPD[name]
                found = self.resistor(w, l, bends, x, y)
                pins += [(net, *pin) for net, pin in zip((a, b), found["pins"])]
            top = max(top, found["top"])

        # capacitors at the top of the row, so their pins sit right under the channel
        for name, x in items:
            if name in CMIM:
                a, b, w, l = CMIM[name]
                found = self.capacitor(w, l, x + offset, top)
                pins += [(net, *pin) for net, pin in zip((a, b), found["pins"])]
        return pins, grounds, top, (offset - 1.5, -offset + 1.5)

    def mirror_order(self):
        counts = {name: fingers for name, (_, _, fingers) in MIRROR.items()}
        placed = dict.fromkeys(counts, 0)
        order = []
        for _ in range(sum(counts.values())):
            name = min(counts, key=lambda n: ((placed[n] + 0.5) / counts[n], -counts[n]))
            placed[name] += 1
            order.append(name)
        return order

    def upper_row(self, y):
        """PMOS hung from the vcc rail: the interdigitated mirror, split by the lane on
        the axis, with the other PMOS at both ends."""
        c = self.canvas
        order = self.mirror_order()
        half = len(order) // 2
        unit_pitch = MIRROR_L + 0.38 + 0.3 + 0.32
        unit_w = MIRROR["xmpdio"][1] / MIRROR["xmpdio"][2]
        left = ["dummy"] * MIRROR_DUMMIES + order[:half]
        right = order[half:] + ["dummy"] * MIRROR_DUMMIES
        units = [(name, -LANE - (k + 1) * unit_pitch + 0.32) for k, name in enumerate(reversed(left))]
        units += [(name, LANE + k * unit_pitch) for k, name in enumerate(right)]
        units.sort(key=lambda item: item[1])
        pins, gates = [], []
        for name, x in units:
            found = self.transistor("hv_pmos", unit_w, MIRROR_L, 1, x, y, flip=True,
                                    dummy=name == "dummy", gate_ext=0)
            if name != "dummy":
                pins.append((MIRROR[name][0], *found["d"]))
                gates.append((x, found["gate_y"]))
        (first, gate_y), (last, _) = gates[0], gates[-1]
        c.box("Metal1", first + 0.34, gate_y - 0.13, last + 0.34 + MIRROR_L, gate_y + 0.13)
        pins.append(("pgate", first + 0.34 + unit_pitch - 0.05, gate_y, "Metal1"))

        # A source off vcc leaves the rail through its own pin, so the rail's lower band
        # breaks over that device.
        breaks = []

        def draw(name, x):
            d, g, s, w, l, ng = PMOS[name]
            found = self.transistor("hv_pmos", w, l, ng, x, y, flip=True)
            pins.extend([(d, *found["d"]), (g, *found["g"])])
            if s != "vcc":
                pins.append((s, *found["s"]))
                breaks.append((x - 0.3, found["right"] + 1.1))
            return found

        x = units[0][1] - 2.0
        for name in reversed(UPPER_LEFT):
            _, _, _, w, l, ng = PMOS[name]
            x -= ng * (l + 0.38) + 0.3 + 1.7
            draw(name, x)
        row_left = x - 1.0
        x = units[-1][1] + unit_pitch + 2.0
        for name in UPPER_RIGHT:
            x = draw(name, x)["right"] + 1.7
        return pins, (row_left, x), sorted(breaks)

    def stubs(self, pins, layer, tracks):
        """A straight wire from each pin to its net's track, with the vias at both ends."""
        c = self.canvas
        drawn = []
        for net, x, y, pin_layer in pins:
            y_track = tracks[net]
            c.via_at(x, y, pin_layer, layer)
            c.vwire(layer, x, y, y_track, STUB_W)
            c.via_at(x, y_track, layer, "Metal4")
            drawn.append((x, min(y, y_track), max(y, y_track), net))
        drawn.sort()
        for (x1, low1, high1, net1), (x2, low2, high2, net2) in zip(drawn, drawn[1:]):
            if net1 != net2 and x2 - x1 < 0.61 and low2 < high1 + 0.3 and low1 < high2 + 0.3:
                raise RuntimeError(f"stubs of {net1} and {net2} collide at x = {x1:.2f}")

    # bias generator

    def bias(self, riser_nets):
        """The bias generator in its own frame: lower row on its ground rail at y = 0, the
        channel, the upper row under the vcc rail. Nets in riser_nets get their channel track
        carried to the left end, where the risers to the stages start."""
        c = self.canvas

        # lower row above its ground rail
        y_low = 2.8
        low_pins, grounds, low_top, (low_left, low_right) = self.lower_row(y_low)

        # channel: one Metal4 track a net
        # iref takes the lowest track, next to the lower row that holds all its pins, with a
        # grounded track above it. A neighbour that moves at the EN edge couples its charge
        # into the reference line and lifts every collector current.
        low_pins.append(("gnd", low_right + 1.0, 0.6, "Metal3"))
        quiet = ["iref", "gnd"]
        used = {p[0] for p in low_pins} | {v[0] for v in MIRROR.values()} | {"pgate", "vcc"}
        used |= {v[k] for v in PMOS.values() for k in range(3)}
        nets = quiet + sorted(used - set(quiet))
        y_track0 = low_top + 1.5
        tracks = {net: y_track0 + k * TRACK_PITCH for k, net in enumerate(nets)}

        # upper row below the vcc rail
        tallest = max([MIRROR["xmpdio"][1] / MIRROR["xmpdio"][2]] + [v[3] / v[5] for v in PMOS.values()])
        y_up = max(tracks.values()) + 1.5 + tallest + 0.75
        up_pins, (up_left, up_right), breaks = self.upper_row(y_up)
        up_pins.append(("vcc", up_left - 0.8, y_up + 1.9, "Metal1"))
        left = min(low_left, up_left) - 2.0
        right = max(low_right, up_right) + 2.0

        # ground rail with its substrate tie
        rail = Rect(left, 0.0, right, 1.2)
        for layer in ("Metal1", "Metal2", "Metal3"):
            c.rect(layer, rail)
        for x in range(int(left) + 2, int(right) - 1, 4):
            c.cut_array("Metal1", Rect(x - 1.5, rail.y1 + 0.05, x + 1.5, rail.y2 - 0.05))
            c.cut_array("Metal2", Rect(x - 1.5, rail.y1 + 0.05, x + 1.5, rail.y2 - 0.05))
        tie = c.pcell("ptap1", {"w": "1u", "l": f"{snap(low_right - low_left)}u"})
        c.place(tie, low_right, y_low - 2.7, rotation=1)
        for x1, x2 in grounds:
            c.box("Metal1", x1, rail.y2 - 0.1, x2, y_low - 0.45)

        # vcc rail with the well tie, and a stack up to TopMetal2 at its right end
        c.box("Metal1", left, y_up + 1.3, up_right + 1.0, y_up + 3.0)
        x = left
        for x1, x2 in breaks + [(up_right + 1.0, None)]:
            c.box("Metal1", x, y_up + 0.45, x1, y_up + 1.3)
            x = x2
        for layer in ("Metal2", "Metal3"):
            c.box(layer, left, y_up + 1.3, right + 4.0, y_up + 3.0)
        for x in range(int(up_left) + 1, int(up_right) - 1, 4):
            c.cut_array("Metal1", Rect(x - 1.5, y_up + 1.35, x + 1.5, y_up + 2.95))
            c.cut_array("Metal2", Rect(x - 1.5, y_up + 1.35, x + 1.5, y_up + 2.95))
        well_tie = c.pcell("ntap1", {"w": "1u", "l": f"{snap(up_right - up_left)}u"})
        c.place(well_tie, up_right, y_up + 1.9, rotation=1)
        c.box("NWell", up_left - 0.6, y_up - tallest - 1.8, up_right + 0.6, y_up + 3.4)
        c.box("ThickGateOx", up_left - 0.6, y_up - tallest - 1.8, up_right + 0.6, y_up + 1.2)
        vcc_stack = c.stack(Rect(right + 0.5, y_up - 0.2, right + 4.0, y_up + 3.3), "Metal3", "TopMetal2")

        # stubs into the channel
        self.stubs(low_pins, "Metal3", tracks)
        self.stubs(up_pins, "Metal5", tracks)

        # tracks; iref and en run out to the right edge, the stage nets to the left end
        spans = {}
        for net, x, *_ in low_pins + up_pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in ("iref", "en"):
            spans[net] = (spans[net][0], right + 4.0)
        spans["gnd"] = spans["iref"]
        risers = {}
        for k, net in enumerate(riser_nets):
            risers[net] = left - 1.0 - k * TRACK_PITCH
            spans[net] = (risers[net], spans[net][1])
        for net, (low, high) in spans.items():
            c.box("Metal4", low - 0.3, tracks[net] - TRACK_W / 2, high + 0.3, tracks[net] + TRACK_W / 2)

        # pins at the right edge
        for net in ("iref", "en"):
            c.label("Metal4", net, Rect(right + 2.5, tracks[net] - TRACK_W / 2, right + 4.0, tracks[net] + TRACK_W / 2))
        c.label("Metal3", "vcc", Rect(right + 2.5, y_up + 1.3, right + 4.0, y_up + 3.0))
        return dict(tracks=tracks, risers=risers, rail=rail, vcc_stack=vcc_stack,
                    left=min(risers.values()) - 1.0, right=right + 4.0, top=y_up + 3.4)

    def bias_frame(self, riser_nets):
        """The extent of the bias generator in its own frame, from a drawing on scratch."""
        scratch = pya.Layout()
        scratch.dbu = 0.001
        scratch.technology_name = "sg13g2"
        saved = self.canvas, self.wires
        self.canvas, self.wires = Canvas(scratch, scratch.create_cell("scratch")), []
        try:
            return self.bias(riser_nets)
        finally:
            self.canvas, self.wires = saved

    # strips between a stage and the interstage keep-out

    def strip(self, nets, y, step, x_left, x_right):
        """Metal4 tracks from x_left to x_right, the first net nearest y and the rest stepping
        away from it. They run past the far lead as far as past the near one, so both sides
        see the same crossings."""
        c = self.canvas
        tracks = {}
        for k, net in enumerate(nets):
            y_track = y + step * (0.75 + k * TRACK_PITCH)
            c.box("Metal4", x_left, y_track - TRACK_W / 2, x_right[net], y_track + TRACK_W / 2)
            tracks[net] = y_track
        return tracks

    # core

    def draw(self):
        c = self.canvas
        marks = floorplan.COILS

        # the column from the bottom: stage 1, interstage 1, stage 2 with the replica on its axis,
        # interstage 2, stage 3; a strip of bias tracks lies between each stage and an interstage
        # Stage 1 has the bias wires on Metal5 over its collector crossing, so its jump goes
        # under the bus rather than over it; on Metal4 they would load the n side alone.
        nets = {"a": ["vcas1", "vb1", "vb2"], "b": ["vcas2", "repb", "repc"], "c": ["vb3"], "d": ["vcas3"]}
        heights = {"a": max(3 * TRACK_PITCH, VCC_BAR_A) + 0.5, "b": 3 * TRACK_PITCH + 0.5,
                   "c": max(TRACK_PITCH, VCC_BAR_A) + 0.5, "d": max(TRACK_PITCH, VCC_BAR_B) + 0.5}
        gaps = {name: marks[name]["side"] + 2 * floorplan.KEEP_OUT for name in ("interstage1", "interstage2")}
        one = self.stage("1", STAGE_UNITS["1"], 0.0, collector_strip=heights["a"], jump="Metal2")
        y_a = one["y_out"]
        y_b = y_a + gaps["interstage1"]
        two = self.stage("2", STAGE_UNITS["2"], y_b + heights["b"], base_strip=heights["b"],
                         collector_strip=heights["c"], replica=True)
        y_c = two["y_out"]
        y_d = y_c + gaps["interstage2"]
        three = self.stage("3", STAGE_UNITS["3"], y_d + heights["d"], base_strip=heights["d"])
        stages = (one, two, three)

        # ground spines
        # The right spine joins the stages; the left one is slotted across each coil place, so
        # no ground loop encloses a coil (a closed loop is a shorted turn).
        reach = max(stage["strap_outer"] for stage in stages)
        spine = reach + 1.5 + SPINE_W / 2
        c.box("Metal5", spine - SPINE_W / 2, one["y_ce"] - 3.0, spine + SPINE_W / 2, three["y_ce"] + 3.0)
        for stage in stages:
            y = stage["y_ce"]
            for sign in (1, -1):
                band = Rect(sign * (spine - SPINE_W / 2), y - 3.0, sign * (spine + SPINE_W / 2), y + 3.0)
                c.rect("Metal5", band)
                c.box("Metal4", sign * stage["strap_outer"], y - 3.0, sign * (spine + SPINE_W / 2), y + 3.0)
                c.cut_array("Metal4", band.grown(0, -0.1))

        # vcc trunk on TopMetal2 over the right spine
        trunk = Rect(spine - VCC_TRUNK_W / 2, y_a - VCC_BAR_A, spine + VCC_TRUNK_W / 2, y_d + VCC_BAR_B)
        c.rect("TopMetal2", trunk)

        # bias generator beside the column, level with stage 2, its risers between it and the spine
        riser_nets = nets["a"] + nets["b"] + nets["c"] + nets["d"]
        x_riser = spine + SPINE_W / 2 + 1.5
        frame = self.bias_frame(riser_nets)
        x_bias = x_riser + len(riser_nets) * TRACK_PITCH + 1.0 - frame["left"]
        y_bias = snap(two["y_ce"] - frame["top"] / 2)
        with c.shifted(x_bias, y_bias):
            bias = self.bias(riser_nets)
        bias_tracks = {net: y + y_bias for net, y in bias["tracks"].items()}
        risers = {net: x + x_bias for net, x in bias["risers"].items()}

        # ground rail of the bias generator out to the right spine
        rail = bias["rail"].moved(x_bias, y_bias)
        for layer in ("Metal1", "Metal2", "Metal3"):
            c.box(layer, spine - SPINE_W / 2, rail.y1, rail.x1 + 0.5, rail.y2)
        c.stack(Rect(spine - SPINE_W / 2, rail.y1, spine + SPINE_W / 2, rail.y2), "Metal3", "Metal5")

        # vcc from the bias generator's stack to the trunk
        stack = bias["vcc_stack"].moved(x_bias, y_bias)
        c.box("TopMetal2", trunk.x1, stack.y1, stack.x2, stack.y2)

        # strips: below interstage 1 the stage-1 nets and its tap, above it the stage-2 nets,
        # below interstage 2 its tap, above it the stage-3 nets
        axis_reach = 10.0
        tracks = self.strip(nets["a"][::-1], y_a, -1, -axis_reach, risers)
        tracks.update(self.strip(nets["b"], y_b, 1, -axis_reach, risers))
        tracks.update(self.strip(nets["c"][::-1], y_c, -1, -axis_reach, risers))
        tracks.update(self.strip(nets["d"], y_d, 1, -axis_reach, risers))
        for net in riser_nets:
            x = risers[net]
            c.via_at(x, tracks[net], "Metal4", "Metal5")
            c.vwire("Metal5", x, tracks[net], bias_tracks[net], AXIS_W)
            c.via_at(x, bias_tracks[net], "Metal4", "Metal5")
            self.wire(f"{net} riser", "Metal5", AXIS_W, abs(bias_tracks[net] - tracks[net]))
            self.wire(f"{net} strip to the axis", "Metal4", TRACK_W, x)

        # wires along the axes: vcas of each stage, the replica's, and vb1 to its pin on both sides of the axis
        axis = []
        for stage, tag in zip(stages, "123"):
            c.via_at(0, stage["y_vcas"], "Metal1", "Metal5")
            axis.append((f"vcas{tag}", 0.0, stage["y_vcas"]))
        self.terminal_stack(-0.75, two["y_ce"] + NPN_BASE.cy, "Metal5")
        self.terminal_stack(0.75, two["y_ce"] + NPN_COLLECTOR.cy, "Metal5")
        axis += [("repb", -0.75, two["y_ce"] + NPN_BASE.cy), ("repc", 0.75, two["y_ce"] + NPN_COLLECTOR.cy)]
        axis += [("vb1", 1.6, 0.0), ("vb1", -1.6, 0.0)]
        for net, x, y in axis:
            c.vwire("Metal5", x, y, tracks[net], AXIS_W)
            c.via_at(x, tracks[net], "Metal4", "Metal5")
            self.wire(f"{net} axis wire at x={x:+.2f}", "Metal5", AXIS_W, abs(tracks[net] - y))
        c.box("Metal5", -1.6 - AXIS_W / 2, 0.0, 1.6 + AXIS_W / 2, AXIS_W)

        # vcc bars to the interstage taps, and up the stage-3 axis to the output coil's tap
        bar_a = c.box("TopMetal2", -axis_reach, y_a - VCC_BAR_A, trunk.x2, y_a)
        bar_c = c.box("TopMetal2", -axis_reach, y_c - VCC_BAR_A, trunk.x2, y_c)
        c.box("TopMetal2", -axis_reach, y_d, trunk.x2, y_d + VCC_BAR_B)
        c.box("TopMetal2", -VCC_AXIS_W / 2, y_d, VCC_AXIS_W / 2, three["y_out"])

        # pins at the edges that face the coils, each tap between its coil's end pins
        for stage in stages:
            for net, rect in stage["pins"].items():
                c.label("Metal3", net, rect)
        c.label("Metal5", "vb1", Rect(-1.6 - AXIS_W / 2, 0.0, 1.6 + AXIS_W / 2, AXIS_W))
        c.label("Metal4", "vb2", Rect(-0.5, tracks["vb2"] - TRACK_W / 2, 0.5, y_a))
        c.label("Metal4", "vb3", Rect(-0.5, tracks["vb3"] - TRACK_W / 2, 0.5, y_c))
        for bar in (bar_a, bar_c):
            c.label("TopMetal2", "vcc", Rect(-VCC_AXIS_W / 2, bar.y1, VCC_AXIS_W / 2, bar.y2))
        c.label("TopMetal2", "vcc", Rect(-VCC_AXIS_W / 2, three["y_out"] - 2.0, VCC_AXIS_W / 2, three["y_out"]))
        y_mid = (y_a + y_b) / 2
        c.label("Metal5", "gnd", Rect(spine - SPINE_W / 2, y_mid - 1.0, spine + SPINE_W / 2, y_mid + 1.0))

        # coil outlines and keep-outs
        for coil in marks.values():
            outline = Rect(*floorplan.outline(coil))
            for rect, width in ((outline, 0.5), (outline.grown(floorplan.KEEP_OUT), 0.25)):
                for side in (Rect(rect.x1, rect.y1, rect.x2, rect.y1 + width), Rect(rect.x1, rect.y2 - width, rect.x2, rect.y2),
                             Rect(rect.x1, rect.y1, rect.x1 + width, rect.y2), Rect(rect.x2 - width, rect.y1, rect.x2, rect.y2)):
                    c.rect("CoilMark", side)

        # the pins must be where the floor plan puts them
        drawn = {net: (rect.cx, rect.y1 if net.startswith("b") else rect.y2) for stage in stages for net, rect in stage["pins"].items()}
        drawn.update(vb1=(0.0, 0.0), vb2=(0.0, y_a), vcc_interstage1=(0.0, y_a),
                     vb3=(0.0, y_c), vcc_interstage2=(0.0, y_c), vcc_output=(0.0, three["y_out"]))
        floorplan.check(drawn)

        edge = spine + SPINE_W / 2 + 2.5
        self.blocks = {"stage 1": (0.0, one["y_ce"]), "stage 2": (0.0, two["y_ce"]), "stage 3": (0.0, three["y_ce"]),
                       "bias": (x_bias + (frame["left"] + frame["right"]) / 2, y_bias + frame["top"] / 2)}
        self.edges = {"a": y_a, "c": y_c, "top": three["y_out"]}
        return Rect(-edge, 0.0, x_bias + bias["right"], three["y_out"])


def build(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("dband_core")
    core = Core(Canvas(layout, top))
    outline = core.draw()

    # no core metal inside a coil's keep-out
    metal = pya.Region()
    for name in METALS:
        metal += pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    for name, coil in floorplan.COILS.items():
        x1, y1, x2, y2 = floorplan.keep_out(coil)
        inside = metal & pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        if not inside.is_empty():
            raise RuntimeError(f"core metal inside the keep-out of {name}: {inside.bbox().to_dtype(layout.dbu)}")

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"dband_core {outline.width:.1f} x {outline.height:.1f} um, {outline.width * outline.height:.0f} um2")
    for name, layer, width, length in core.wires:
        print(f"wire {name}: {layer}, {width:.2f} um wide, {length:.2f} um")


def picture(gds, png):
    # names of the blocks from a scratch drawing, of the pins from their labels
    scratch = pya.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    core = Core(Canvas(scratch, scratch.create_cell("dband_core")))
    core.draw()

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

    for name, (x, y) in core.blocks.items():
        write(name, x, y, 6.0)
    for name, coil in floorplan.COILS.items():
        x1, y1, x2, y2 = floorplan.outline(coil)
        write(name, (x1 + x2) / 2, (y1 + y2) / 2, 5.0)
    placed = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 2:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string not in ("gnd",):
                point = shape.text_dtrans.disp
                key = (shape.text_string, round(point.x), round(point.y))
                if key in placed:
                    continue
                placed.add(key)
                at_bottom = min(abs(point.y - edge) for edge in floorplan.BASE_EDGES) < 5.0
                # a tap's vb and vcc pins share their place, so vb is written beside it
                beside = abs(point.x) < 3 and shape.text_string in ("vb2", "vb3")
                write(shape.text_string, point.x + (3.5 if beside else 0.0), point.y + (-3.0 if at_bottom else 3.0), 2.0)

    save_picture(view, png, "layout/dband_core.py")


if __name__ == "__main__":
    if "png" in globals():
        picture(globals().get("gds", "build/gds/dband_core.gds"), png)
    else:
        build(globals().get("output", "build/gds/dband_core.gds"))
