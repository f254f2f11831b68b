"""Geometry table of the four transformers, read by the drawing and by budget/coils.py.

Plain Python, since KLayout's interpreter and the coil computation both import it. Every
length is in um, in the core's own frame (the amplifier places the core at the origin).
"""

import math

import floorplan

DOUBLE_SPACE = 2.0
SINGLE_GAP = 4.0
LEAD_WIDTH = 4.0
DOUBLE_GAP = 2 * (SINGLE_GAP / 2 + LEAD_WIDTH + DOUBLE_SPACE)

# RF length of each tap lead, from the tap to its bypass capacitor; the line from there to the
# core pin carries DC and the bias feed
TAP_LEAD = 3.0

# Each winding: turns, metal, width, inset of its outline inside the coil's, and where its ends
# face. "near" ends face the pins of the coil's own stage edge (the local -y side), "far" ends
# the opposite edge. Ends named (on +x, on -x) in the drawn amplifier; tap None for an untapped
# winding. The output balun's secondary ends at the port lead and at gnd.
#
# rotation turns the coil about its centre (180 for the input balun, which sits below the core);
# mirror reflects it across the axis of the column. The windings are symmetric but for the
# crossover of a two-turn winding, so a mirror only moves its underpass to the other side.
TABLE = {
    "balun_in": {
        "outer": 39.9, "rotation": 180, "mirror": False,
        "primary": {"turns": 1, "metal": "TopMetal2", "width": 7.5, "inset": 0.5, "ends": "far",
                    "nets": ("rfin", "gnd"), "tap": None},
        "secondary": {"turns": 1, "metal": "TopMetal1", "width": 8.0, "inset": 0.0, "ends": "near",
                      "nets": ("b1p", "b1n"), "tap": "vb1"},
    },
    "interstage1": {
        "outer": 40.6, "rotation": 0, "mirror": True,
        "primary": {"turns": 2, "metal": "TopMetal1", "width": 7.0, "inset": 6.5, "ends": "near",
                    "nets": ("c1p", "c1n"), "tap": "vcc"},
        "secondary": {"turns": 1, "metal": "TopMetal2", "width": 9.5, "inset": 0.0, "ends": "far",
                      "nets": ("b2p", "b2n"), "tap": "vb2"},
    },
    "interstage2": {
        "outer": 43.0, "rotation": 0, "mirror": False,
        "primary": {"turns": 2, "metal": "TopMetal1", "width": 8.0, "inset": 5.0, "ends": "near",
                    "nets": ("c2p", "c2n"), "tap": "vcc"},
        "secondary": {"turns": 1, "metal": "TopMetal2", "width": 12.0, "inset": 0.0, "ends": "far",
                      "nets": ("b3p", "b3n"), "tap": "vb3"},
    },
    "balun_out": {
        "outer": 33.9, "rotation": 0, "mirror": False,
        "primary": {"turns": 2, "metal": "TopMetal1", "width": 5.0, "inset": 0.0, "ends": "near",
                    "nets": ("c3p", "c3n"), "tap": "vcc"},
        "secondary": {"turns": 1, "metal": "TopMetal2", "width": 12.0, "inset": 1.0, "ends": "far",
                      "nets": ("gnd", "rfsec"), "tap": None},
    },
}

# TopMetal2 lead from the output balun's secondary to the rfout pin, which with the pad
# capacitance gives the output match its second resonance. Ground lines run beside it on both
# sides and carry its return current, so its field stays between them and does not reach the
# input balun, 250 um away, with the amplifier's whole gain behind it.
PORT_LEAD = {"length": 82.0, "width": 4.0, "metal": "TopMetal2", "gap": 4.0, "ground_width": 4.0}


def gap_of(turns):
    return SINGLE_GAP if turns == 1 else DOUBLE_GAP


def crossover(width, space):
    """Offsets of the crossover of a two-turn winding from the axis: the link between the turns
    (at -link) and the underpass's ends, on the inner turn at +link and on the outer turn at -reach."""
    link = (width + space) / 2
    return link, 3 * link


def least_two_turn(width, space):
    """Least outline of a two-turn winding whose inner turn holds the crossover."""
    link, _ = crossover(width, space)
    return 2 * (link + width + space) + width


def single_turn(half_side, gap):
    """Halves of a single turn with its ends at -y and its tap at +y, each as [(metal, points)]."""
    a = half_side
    return ([(None, [(-gap / 2, -a), (-a, -a), (-a, a), (0.0, a)])],
            [(None, [(0.0, a), (a, a), (a, -a), (gap / 2, -a)])])


def two_turn(outer, inner, gap, width, space):
    """Halves of a symmetric two-turn winding, ends at -y, tap on the inner turn at -y.

    At the top the halves swap turns. Half 1 steps from the inner turn to the outer one on its own
    metal at x = -link. Half 0 leaves the outer turn at x = -reach, past that step, and runs on a
    Metal5 underpass under the outer turn to x = +link, then down to the inner turn.
    """
    link, reach = crossover(width, space)
    half0 = [(None, [(-gap / 2, -outer), (-outer, -outer), (-outer, outer), (-reach, outer)]),
             ("Metal5", [(-reach, outer), (link, outer), (link, inner)]),
             (None, [(link, inner), (inner, inner), (inner, -inner), (0.0, -inner)])]
    half1 = [(None, [(0.0, -inner), (-inner, -inner), (-inner, inner), (-link, inner), (-link, outer),
                     (outer, outer), (outer, -outer), (gap / 2, -outer)])]
    return half0, half1


class Placed:
    """Local-to-amplifier transform of one coil: rotation, then mirror, then the move to its place."""

    def __init__(self, name):
        entry = TABLE[name]
        self.centre = floorplan.COILS[name]["centre"]
        self.rotation, self.mirror = entry["rotation"], entry["mirror"]

    def point(self, point):
        x, y = point
        if self.rotation == 180:
            x, y = -x, -y
        elif self.rotation != 0:
            raise ValueError(f"rotation {self.rotation} is not drawn")
        if self.mirror:
            x = -x
        return (round(self.centre[0] + x, 6), round(self.centre[1] + y, 6))

    def path(self, points):
        return [self.point(point) for point in points]


def winding_outer(name, role):
    entry = TABLE[name]
    return entry["outer"] - entry[role]["inset"]


def local_halves(name, role):
    """Both halves of a winding in the coil's frame, half 0 from its first end to the tap."""
    winding = TABLE[name][role]
    outer = winding_outer(name, role)
    width, turns = winding["width"], winding["turns"]
    centre = (outer - width) / 2
    if turns == 1:
        halves = single_turn(centre, gap_of(1))
    else:
        halves = two_turn(centre, centre - width - DOUBLE_SPACE, gap_of(2), width, DOUBLE_SPACE)
    if winding["ends"] == "far":
        # mirrored across the x axis, so half 0 stays on the same side as the other winding's
        halves = tuple([(metal, [(x, -y) for x, y in points]) for metal, points in half] for half in halves)
    return halves


def pieces(name, role):
    """Halves of a placed winding: [(metal, points)] each, with the winding's metal filled in."""
    placed = Placed(name)
    metal = TABLE[name][role]["metal"]
    return tuple([(piece_metal or metal, placed.path(points)) for piece_metal, points in half]
                 for half in local_halves(name, role))


def end_points(name, role):
    """Placed end points (first end, second end) and the tap of a winding, on the track's centre line."""
    halves = pieces(name, role)
    return halves[0][0][1][0], halves[1][-1][1][-1], halves[0][-1][1][-1]


def ends_by_net(name, role):
    """The nets at the first and second end: the table names them by their side in x."""
    first, second = end_points(name, role)[:2]
    positive, negative = TABLE[name][role]["nets"]
    if abs(first[0] - floorplan.COILS[name]["centre"][0]) < 1e-9:
        raise ValueError(f"{name} {role}: an end on the axis")
    on_positive = first[0] > floorplan.COILS[name]["centre"][0]
    return (positive, negative) if on_positive else (negative, positive)


def lead_target(name, role, net, end):
    """Where an end lead stops: the core pin of its net, or for an end with no core pin the edge
    of the coil's keep-out straight out from the end."""
    pins = floorplan.COILS[name]["ends"]
    if net in pins:
        return pins[net]
    x1, y1, x2, y2 = floorplan.keep_out(floorplan.COILS[name])
    centre_y = floorplan.COILS[name]["centre"][1]
    return (end[0], y2 if end[1] > centre_y else y1)


def end_leads(name, role):
    """Both end leads of a winding as (net, metal, points) from the pin to the winding's end.

    Each lead leaves the end of the track beside the port gap and runs straight out to the level
    of its pin, then along the core edge to the pin.
    """
    winding = TABLE[name][role]
    width = winding["width"]
    placed = Placed(name)
    gap = gap_of(winding["turns"])
    outer = winding_outer(name, role)
    half_side = (outer - width) / 2
    nets = ends_by_net(name, role)
    leads = []
    for net, end in zip(nets, end_points(name, role)[:2]):
        # lead centre beside the gap, starting at the outer edge of the track
        side = 1 if end[0] > placed.centre[0] else -1
        outward = 1 if end[1] > placed.centre[1] else -1
        x = placed.centre[0] + side * (gap / 2 + LEAD_WIDTH / 2)
        start = (round(x, 6), round(placed.centre[1] + outward * (half_side + width / 2), 6))
        target = lead_target(name, role, net, end)
        points = [target]
        if abs(target[0] - x) > 1e-9:
            points.append((x, target[1]))
        points.append(start)
        leads.append((net, winding["metal"], points))
    return leads


def port_lead():
    """The output balun's port lead, from the rfout pin down to the end of the secondary's lead."""
    lead = [entry for entry in end_leads("balun_out", "secondary") if entry[0] == "rfsec"][0]
    x, y = lead[2][0]
    return ("rfout", PORT_LEAD["metal"], [(x, y + PORT_LEAD["length"]), (x, y)])


def port_returns():
    """The ground lines beside the port lead, each from its top end down, as (net, metal, points)."""
    _, metal, points = port_lead()
    offset = PORT_LEAD["width"] / 2 + PORT_LEAD["gap"] + PORT_LEAD["ground_width"] / 2
    return [("gnd", metal, [(x + side * offset, y) for x, y in points[::-1]]) for side in (1, -1)]


def path_length(points):
    return sum(math.dist(p, q) for p, q in zip(points[:-1], points[1:]))


# Tap leads as drawn
# The first bypass piece of a tap sits just outside the outline. A TopMetal1 tap runs straight out
# to that piece's top plate. A TopMetal2 tap on the side that faces the core runs out past the
# TopMetal2 strap of the centre piece and then sideways to a piece beside the primary's end lead.
CAP_CLEAR = 0.3           # outline or core edge to a capacitor's Metal5
CAP_PLATE = 0.6           # Metal5 round the MIM
CAP_TOP_INSET = 0.5       # most a cap_cmim's top plate lies inside its MIM
TAP_WIDTH = 4.0
TOP_VIA2_PAD = 1.9
TOP_METAL1_SPACE = 1.64
TOP_METAL2_SPACE = 2.0


def faces_core(name, outward):
    coil = floorplan.COILS[name]
    centre_y = coil["centre"][1]
    return any((y - centre_y) * outward > 0 for _, y in list(coil["ends"].values()) + list(coil["taps"].values()))


def tap_lead(name, role):
    """The RF part of a tap lead, (net, metal, points) from the tap to the MIM edge of its first
    bypass piece; the line on from there carries DC only."""
    winding = TABLE[name][role]
    if winding["tap"] is None:
        raise ValueError(f"{name} {role} has no tap")
    coil = floorplan.COILS[name]
    tap = end_points(name, role)[2]
    x1, y1, x2, y2 = floorplan.outline(coil)
    outward = 1 if tap[1] > coil["centre"][1] else -1
    side = y2 if outward > 0 else y1
    reach = CAP_CLEAR + CAP_PLATE
    if winding["metal"] == "TopMetal1":
        # The first bypass piece sits in the outer turn's port gap right under the tap, one
        # TopMetal1 space from the inner turn's track: the common-mode inductance of a longer
        # lead unbalanced the stage-3 collectors by about 1 dB and 11 degrees.
        track = tap[1] + outward * winding["width"] / 2
        plate = track + outward * TOP_METAL1_SPACE
        return winding["tap"], "TopMetal1", [tap, (tap[0], round(plate, 6))]
    if winding["metal"] != "TopMetal2" or not faces_core(name, outward):
        raise ValueError(f"{name} {role}: no drawing for a {winding['metal']} tap on this side")
    near = [entry for entry in ("primary", "secondary") if TABLE[name][entry]["ends"] == "near"][0]
    run = max(abs(points[-1][0] - coil["centre"][0]) for _, _, points in end_leads(name, near))
    edge = side + outward * floorplan.KEEP_OUT
    turn = edge - outward * (reach + CAP_TOP_INSET + TOP_VIA2_PAD + TOP_METAL2_SPACE + TAP_WIDTH / 2)
    corner = coil["centre"][0] - (run + LEAD_WIDTH / 2 + TOP_METAL1_SPACE)
    return winding["tap"], "TopMetal2", [tap, (tap[0], round(turn, 6)), (round(corner, 6), round(turn, 6))]
