"""Geometry of the four transformers and the dband_xfmr parameters that follow from it."""

import functools
import math
import sys
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import floorplan  # noqa: E402

# Both windings of a coil share one outline, stacked on TopMetal2 and TopMetal1, so the inductances
# follow from the outline and the tuning capacitors take up the ratio. After a retune the targets
# are edited and the script is run again, and it searches for the geometry that meets them.
TARGETS = {
    # name: primary, secondary at 140 GHz (pH)
    "balun_in": (45.2, 46.8),
    "interstage1": (59.9, 40.4),
    "interstage2": (66.7, 36.2),
    "balun_out": (84.8, 18.5),
}
TOLERANCE = 0.015

STYLES = {
    # name: primary, secondary as (turns, metal, tapped)
    "balun_in": ((1, "TopMetal2", False), (1, "TopMetal1", True)),     # rfin to b1p b1n (tap vb1)
    "interstage1": ((2, "TopMetal1", True), (1, "TopMetal2", True)),   # c1p c1n (tap vcc) to b2p b2n (tap vb2)
    "interstage2": ((2, "TopMetal1", True), (1, "TopMetal2", True)),   # c2p c2n (tap vcc) to b3p b3n (tap vb3)
    "balun_out": ((2, "TopMetal1", True), (1, "TopMetal2", False)),    # c3p c3n (tap vcc) to rfout
}

# Search grid (um). The coupling keeps rising with the single turn's width, but at 140 GHz its
# current crowds to the inner edge, which the segment sums leave out, so the widths stop at 12 um.
WIDTHS = tuple(2.0 + 0.5 * step for step in range(21))
INSET_STEP = 0.5
OUTER_STEP = 0.1

# metals (SG13G2 Process Specification rev. 1.2: sheet resistance 2.13, via resistance 2.14,
# thickness 2.16 and Fig. 1.1.1; widths and spaces from the SG13G2 Layout Rules rev. 0.4, 5.21 to 5.25)
METALS = {
    "TopMetal2": {"bottom": 11.23, "thickness": 3.0, "sheet": 0.011, "min_width": 2.0, "min_space": 2.0},
    "TopMetal1": {"bottom": 6.43, "thickness": 2.0, "sheet": 0.018, "min_width": 1.64, "min_space": 1.64},
}
METAL5_SHEET = 0.088
TOPVIA1_OHM = 2.2
TOPVIA1_SIZE = 0.42
TOPVIA1_SPACE = 0.42
TOPVIA1_ENCLOSURE = 0.42
OXIDE_ER = 4.1
PASSIVATION = [(1.5, 4.1), (0.4, 6.6)]

# drawn choices
# Each tap's bypass capacitor sits beside the tap, so only this much lead carries RF there; the line
# from the tap on to its core pin carries DC and the bias feed.
TAP_LEAD = 3.0
DOUBLE_SPACE = 2.0
SINGLE_GAP = 4.0
LEAD_WIDTH = 4.0
DOUBLE_GAP = 2 * (SINGLE_GAP / 2 + LEAD_WIDTH + DOUBLE_SPACE)

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
UM = 1e-6


class Filaments:
    """Straight axis-aligned filaments with a group index, for Greenhouse's sum."""

    def __init__(self):
        self.rows = []

    def add(self, points, metal, width, group):
        layer = METALS[metal]
        height = layer["bottom"] + layer["thickness"] / 2
        for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
            if abs(x1 - x0) < 1e-9 and abs(y1 - y0) < 1e-9:
                continue
            # wide traces become side-by-side bars no narrower than the metal is thick
            count = max(1, round(width / layer["thickness"]))
            for index in range(count):
                offset = ((index + 0.5) / count - 0.5) * width
                if abs(y1 - y0) < 1e-9:
                    axis, across, start, stop = 0, y0 - offset * math.copysign(1, x1 - x0), x0, x1
                else:
                    axis, across, start, stop = 1, x0 + offset * math.copysign(1, y1 - y0), y0, y1
                self.rows.append((axis, across, start, stop, height, width / count, layer["thickness"],
                                  1.0 / count, group))
        return self


def grover(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def inductance_matrix(filaments, groups):
    """Partial inductances between groups: Grover's bar and parallel-filament formulas (Greenhouse's method)."""
    table = np.array([row[:8] for row in filaments.rows], float)
    group = np.array([row[8] for row in filaments.rows])
    matrix = np.zeros((groups, groups))
    for axis in (0, 1):
        pick = table[:, 0] == axis
        if not pick.any():
            continue
        across, start, stop, height, width, thickness, share = table[pick, 1:].T
        members = group[pick]
        sign = np.sign(stop - start) * share
        low, high = np.minimum(start, stop), np.maximum(start, stop)
        distance = np.hypot(across[:, None] - across[None, :], height[:, None] - height[None, :])
        own = 0.2235 * (width + thickness)
        distance = np.where(distance < 1e-9, own[:, None], distance)
        mutual = (grover(high[None, :] - low[:, None], distance) - grover(high[None, :] - high[:, None], distance)
                  - grover(low[None, :] - low[:, None], distance) + grover(low[None, :] - high[:, None], distance))
        mutual *= np.outer(sign, sign) * MU0 / (4 * math.pi) * UM
        for first in range(groups):
            for second in range(groups):
                matrix[first, second] += mutual[np.ix_(members == first, members == second)].sum()
    return matrix


def least_outer(turns, width, space=None, gap=None):
    space = (DOUBLE_SPACE if turns > 1 else 0.0) if space is None else space
    gap = (SINGLE_GAP if turns == 1 else DOUBLE_GAP) if gap is None else gap
    return max(2 * turns * width + 2 * (turns - 1) * space, gap + 2 * width) + 1.0


def single_turn(half_side, gap, ports_up=False):
    # port gap at the bottom, tap at the top; halves from each port to the tap
    a = half_side
    halves = ([(-gap / 2, -a), (-a, -a), (-a, a), (0.0, a)],
              [(0.0, a), (a, a), (a, -a), (gap / 2, -a)])
    if ports_up:
        return tuple([(-x, -y) for x, y in half] for half in halves)
    return halves


def two_turn(outer, inner, gap, width):
    # Symmetric two turns: crossover at the top, tap at the bottom of the inner turn. The two
    # crossover links run side by side, one width apart, as a diagonal crossing does on average.
    link = width / 2
    return ([(-gap / 2, -outer), (-outer, -outer), (-outer, outer), (-link, outer), (-link, inner),
             (inner, inner), (inner, -inner), (0.0, -inner)],
            [(0.0, -inner), (-inner, -inner), (-inner, inner), (link, inner), (link, outer),
             (outer, outer), (outer, -outer), (gap / 2, -outer)])


def path_length(points):
    return sum(math.dist(p, q) for p, q in zip(points[:-1], points[1:]))


class Winding:
    def __init__(self, outer, turns, metal, width, tapped, end_lead, space=DOUBLE_SPACE):
        self.outer, self.turns, self.metal, self.width, self.tapped = outer, turns, metal, width, tapped
        self.space = space if turns > 1 else 0.0
        self.gap = SINGLE_GAP if turns == 1 else DOUBLE_GAP
        self.end_lead = end_lead

        # An untapped single turn is a balun's single-ended side. Its ports face the RF pad, away
        # from the core, so both ends of the other winding sit under its midpoint and the
        # interwinding capacitance loads the differential side evenly.
        self.ports_up = turns == 1 and not tapped
        rules = METALS[metal]
        if width < rules["min_width"] or (turns > 1 and self.space < rules["min_space"]):
            raise SystemExit(f"coils: {width:g} um wide, {self.space:g} um apart breaks the {metal} rules")
        if outer < self.least_outer():
            raise SystemExit(f"coils: a {turns}-turn winding {width:g} um wide does not fit in {outer:g} um")
        self.inductance_140 = self.inductance()

    def halves(self, outer=None):
        outer = self.outer if outer is None else outer
        centre = (outer - self.width) / 2
        if self.turns == 1:
            return single_turn(centre, self.gap, self.ports_up)
        return two_turn(centre, centre - self.width - self.space, self.gap, self.width)

    def filaments(self, filaments, first_group, outer=None):
        for offset, half in enumerate(self.halves(outer)):
            filaments.add(half, self.metal, self.width, first_group + offset)
        return filaments

    def inductance(self, outer=None):
        return inductance_matrix(self.filaments(Filaments(), 0, outer), 2).sum()

    def least_outer(self):
        return least_outer(self.turns, self.width, self.space, self.gap)

    def mohan(self):
        # current-sheet expression of Mohan et al. (IEEE JSSC 1999), square coefficients
        inner = self.outer - 2 * (self.turns * self.width + (self.turns - 1) * self.space)
        average, fill = (self.outer + inner) / 2, (self.outer - inner) / (self.outer + inner)
        return (MU0 * self.turns**2 * average * UM * 1.27 / 2
                * (math.log(2.07 / fill) + 0.18 * fill + 0.13 * fill**2))

    def rings(self):
        centre = (self.outer - self.width) / 2
        if self.turns == 1:
            return [centre]
        return [centre, centre - self.width - self.space]

    def resistance(self):
        sheet = METALS[self.metal]["sheet"]
        length = sum(path_length(half) for half in self.halves())
        if self.turns == 1:
            return sheet * length / self.width
        # one crossover link drops to a Metal5 underpass through a TopVia1 array at each end
        link = self.width + self.space
        per_row = int((self.width - 2 * TOPVIA1_ENCLOSURE + TOPVIA1_SPACE) / (TOPVIA1_SIZE + TOPVIA1_SPACE))
        underpass = (METAL5_SHEET * (2 * self.width + self.space) / self.width
                     + 2 * TOPVIA1_OHM / per_row**2)
        return sheet * (length - link) / self.width + underpass

    def leads(self):
        pitch = self.gap + LEAD_WIDTH
        pair = Filaments()
        pair.add([(-pitch / 2, 0.0), (-pitch / 2, self.end_lead)], self.metal, LEAD_WIDTH, 0)
        pair.add([(pitch / 2, 0.0), (pitch / 2, self.end_lead)], self.metal, LEAD_WIDTH, 1)
        matrix = inductance_matrix(pair, 2)
        tap = inductance_matrix(Filaments().add([(0.0, 0.0), (0.0, TAP_LEAD)], self.metal, LEAD_WIDTH, 0), 1)
        return matrix[0, 0], matrix[0, 1] / matrix[0, 0], tap[0, 0]


def field_solve(strips, step=0.1, width=60.0, top=30.0):
    """Maxwell capacitance matrix per metre of 2-D strips over a grounded substrate (finite differences)."""
    columns, levels = int(round(width / step)) + 1, int(round(top / step)) + 1
    x = np.linspace(-width / 2, width / 2, columns)
    z = np.linspace(0.0, top, levels)
    centres = (z[:-1] + z[1:]) / 2
    permittivity = np.ones(levels - 1)
    permittivity[centres < METALS["TopMetal2"]["bottom"] + METALS["TopMetal2"]["thickness"]] = OXIDE_ER
    floor = METALS["TopMetal2"]["bottom"] + METALS["TopMetal2"]["thickness"]
    for thickness, constant in PASSIVATION:
        permittivity[(centres >= floor) & (centres < floor + thickness)] = constant
        floor += thickness

    owner = -np.ones((columns, levels), int)
    for index, (left, right, bottom, upper) in enumerate(strips):
        owner[np.ix_((x >= left - 1e-9) & (x <= right + 1e-9), (z >= bottom - 1e-9) & (z <= upper + 1e-9))] = index

    node = np.arange(columns * levels).reshape(columns, levels)
    cells = np.tile(permittivity, (columns - 1, 1))
    padded = np.pad(cells, ((0, 0), (1, 1)), mode="edge")
    across = (padded[:, :-1] + padded[:, 1:]) / 2
    padded = np.pad(cells, ((1, 1), (0, 0)), mode="edge")
    upward = (padded[:-1, :] + padded[1:, :]) / 2
    first = np.concatenate([node[:-1, :].ravel(), node[:, :-1].ravel()])
    second = np.concatenate([node[1:, :].ravel(), node[:, 1:].ravel()])
    weight = np.concatenate([across.ravel(), upward.ravel()])
    laplace = scipy.sparse.csr_matrix(
        (np.concatenate([weight, weight, -weight, -weight]),
         (np.concatenate([first, second, first, second]), np.concatenate([first, second, second, first]))),
        shape=(node.size, node.size))

    fixed = (owner.ravel() >= 0) | (np.tile(np.arange(levels), columns) == 0)
    free = ~fixed
    solver = scipy.sparse.linalg.splu(laplace[free][:, free].tocsc())
    coupling = laplace[free][:, fixed]
    capacitance = np.zeros((len(strips), len(strips)))
    for driven in range(len(strips)):
        potential = np.zeros(node.size)
        potential[owner.ravel() == driven] = 1.0
        potential[free] = solver.solve(-(coupling @ potential[fixed]))
        charge = laplace @ potential
        for index in range(len(strips)):
            capacitance[index, driven] = charge[owner.ravel() == index].sum() * EPS0
    return capacitance


def pieces(halves, step=0.25):
    """Short pieces along a winding: centre, length, path fraction (0 at one port, 0.5 at the tap) and segment."""
    total = sum(path_length(half) for half in halves)
    result, travelled = [], 0.0
    for half in halves:
        for start, stop in zip(half[:-1], half[1:]):
            length = math.dist(start, stop)
            count = max(1, int(length / step))
            for index in range(count):
                along = (index + 0.5) / count
                point = (start[0] + (stop[0] - start[0]) * along, start[1] + (stop[1] - start[1]) * along)
                result.append((point, length / count, (travelled + length * along) / total, start, stop))
            travelled += length
    return result


def fraction_at(point, halves):
    total = sum(path_length(half) for half in halves)
    best, travelled = None, 0.0
    for half in halves:
        for start, stop in zip(half[:-1], half[1:]):
            length = math.dist(start, stop)
            if length > 1e-9:
                along = ((point[0] - start[0]) * (stop[0] - start[0])
                         + (point[1] - start[1]) * (stop[1] - start[1])) / length**2
                along = min(1.0, max(0.0, along))
                foot = (start[0] + (stop[0] - start[0]) * along, start[1] + (stop[1] - start[1]) * along)
                distance = math.dist(point, foot)
                if best is None or distance < best[0]:
                    best = (distance, (travelled + length * along) / total)
            travelled += length
    return best[1]


def hat(fraction):
    # weights of the end, tap and other end for a potential linear along the winding
    return np.array([max(0.0, 1 - 2 * fraction), 1 - abs(2 * fraction - 1), max(0.0, 2 * fraction - 1)])


def interwinding(single, double):
    """Capacitance between the windings, lumped onto their ends and taps (rows single, columns double)."""
    def strip(metal, centre, width):
        layer = METALS[metal]
        return (centre - width / 2, centre + width / 2, layer["bottom"], layer["bottom"] + layer["thickness"])

    # per-length coupling of the single turn to each ring of the other winding, one side in cross-section
    radius = single.rings()[0]
    middle = (radius + sum(double.rings()) / 2) / 2
    strips = [strip(single.metal, radius - middle, single.width)]
    strips += [strip(double.metal, ring - middle, double.width) for ring in double.rings()]
    per_metre = -field_solve(strips)[0, 1:]

    # each piece of the two-turn winding couples to the single turn right above it
    rings = double.rings()
    lumped = np.zeros((3, 3))
    for point, length, fraction, start, stop in pieces(double.halves()):
        if abs(start[0] - stop[0]) < 1e-9 and abs(start[0]) <= double.width / 2 + 1e-9:
            continue
        if (point[1] > 0) == single.ports_up and abs(point[0]) < single.gap / 2:
            continue
        side = max(abs(point[0]), abs(point[1]))
        ring = int(np.argmin([abs(side - ring) for ring in rings]))
        above = fraction_at(point, single.halves())
        lumped += per_metre[ring] * length * UM * np.outer(hat(above), hat(fraction))
    return (lumped + lumped[::-1, ::-1]) / 2


def couple(single, double):
    filaments = single.filaments(Filaments(), 0)
    double.filaments(filaments, 2)
    matrix = inductance_matrix(filaments, 4)
    own_single, own_double = matrix[:2, :2].sum(), matrix[2:, 2:].sum()
    k = matrix[:2, 2:].sum() / math.sqrt(own_single * own_double)
    same = matrix[0, 2] / math.sqrt(matrix[0, 0] * matrix[2, 2])
    cross = matrix[0, 3] / math.sqrt(matrix[0, 0] * matrix[3, 3])
    return {"k": k, "kr": cross / same,
            "kh_single": matrix[0, 1] / matrix[0, 0], "kh_double": matrix[2, 3] / matrix[2, 2]}


def design(name, outer, primary, secondary, capacitance=True):
    place = floorplan.COILS[name]
    if outer > place["side"] + 1e-9:
        raise SystemExit(f"coils: {name} is {outer:g} um across, its place in the floor plan {place['side']:g} um")
    # the coil sits centred in its place, so each end lead also crosses the slack to the winding
    slack = (place["side"] - outer) / 2
    windings = {role: Winding(outer - inset, turns, metal, width, tapped,
                              floorplan.leads()[name]["end"] + slack + inset)
                for role, (turns, metal, width, tapped, inset) in (("primary", primary), ("secondary", secondary))}
    top_role = "primary" if windings["primary"].metal == "TopMetal2" else "secondary"
    top, bottom = windings[top_role], windings["secondary" if top_role == "primary" else "primary"]
    if top.metal != "TopMetal2" or bottom.metal != "TopMetal1" or top.turns != 1:
        raise SystemExit(f"coils: {name} must be a single turn on TopMetal2 over a winding on TopMetal1")

    result = couple(top, bottom)
    kh = {top_role: result["kh_single"], ("secondary" if top_role == "primary" else "primary"): result["kh_double"]}
    coil = {"name": name, "outer": outer, "windings": windings, "kh": kh, "k": result["k"], "kr": result["kr"]}
    if capacitance:
        # rows primary, columns secondary: end, tap, other end
        lumped = interwinding(top, bottom)
        if top_role == "secondary":
            lumped = lumped.T
        coil.update(cps=lumped.sum(), lumped=lumped)
    return coil


class TargetMissed(Exception):
    def __init__(self, name, targets, nearest):
        self.name, self.targets, self.nearest = name, targets, nearest
        super().__init__(f"coils: {name} does not reach {targets[0]:g} and {targets[1]:g} pH within "
                         f"{TOLERANCE:.1%} on its {floorplan.COILS[name]['side']:g} um place")


@functools.lru_cache(maxsize=None)
def self_inductance(turns, metal, width, steps):
    """Inductance in pH of one winding on an outline of steps times OUTER_STEP."""
    return Winding(round(steps * OUTER_STEP, 3), turns, metal, width, True, 0.0).inductance_140 * 1e12


def insets(styles, widths):
    # only a single turn goes inside the other winding, and never past that winding's inner edge
    yield None, 0
    unit = round(INSET_STEP / OUTER_STEP)
    for index, (turns, _, _) in enumerate(styles):
        other_turns, other_width = styles[1 - index][0], widths[1 - index]
        band = other_turns * other_width + (other_turns - 1) * DOUBLE_SPACE
        if turns == 1:
            for inset in range(unit, round(band / OUTER_STEP) + 1, unit):
                yield index, inset


def search(name, targets, side=None):
    """Geometries within TOLERANCE of both targets on outlines up to side, and the nearest one.

    A geometry is (outer steps, (primary width, secondary width), inset winding index, inset steps).
    """
    styles = STYLES[name]
    top = round((floorplan.COILS[name]["side"] if side is None else side) / OUTER_STEP)
    found, nearest = [], None
    for widths in ((first, second) for first in WIDTHS for second in WIDTHS):
        for role, inset in insets(styles, widths):
            shifts = [inset if index == role else 0 for index in (0, 1)]
            bottom = max(math.ceil(least_outer(turns, width) / OUTER_STEP - 1e-9) + shift
                         for (turns, _, _), width, shift in zip(styles, widths, shifts))
            if bottom > top:
                continue

            def error(steps):
                return max(abs(self_inductance(turns, metal, width, steps - shift) / target - 1)
                           for (turns, metal, _), width, shift, target in zip(styles, widths, shifts, targets))

            # Both inductances rise with the outline, so the larger error falls and then rises.
            low, high = bottom, top
            while high - low > 2:
                first, second = low + (high - low) // 3, high - (high - low) // 3
                if error(first) < error(second):
                    high = second - 1
                elif error(first) > error(second):
                    low = first + 1
                else:
                    low, high = first, second
            best = min(range(low, high + 1), key=error)
            if nearest is None or error(best) < nearest[0]:
                nearest = (error(best), (best, widths, role, inset))

            # every outline step within tolerance on either side of the best
            steps = best
            while steps >= bottom and error(steps) <= TOLERANCE:
                found.append((error(steps), (steps, widths, role, inset)))
                steps -= 1
            steps = best + 1
            while steps <= top and error(steps) <= TOLERANCE:
                found.append((error(steps), (steps, widths, role, inset)))
                steps += 1
    return found, nearest


def layout_of(name, geometry):
    """Outer side and the design() tuples of both windings."""
    steps, widths, role, inset = geometry
    primary, secondary = ((turns, metal, width, tapped, round(inset * OUTER_STEP, 3) if index == role else 0.0)
                          for index, ((turns, metal, tapped), width) in enumerate(zip(STYLES[name], widths)))
    return round(steps * OUTER_STEP, 3), primary, secondary


def choose(name, targets):
    """The geometry with the highest k of those within TOLERANCE of both targets in the coil's place."""
    found, nearest = search(name, targets)
    if not found:
        raise TargetMissed(name, targets, nearest)
    ranked = [(design(name, *layout_of(name, geometry), capacitance=False)["k"], -error, geometry)
              for error, geometry in found]
    return design(name, *layout_of(name, max(ranked)[2]))


def needed_side(name, targets, reach=2.0):
    """Least outline side that meets both targets, searched up to reach times the place, or None."""
    found, _ = search(name, targets, reach * floorplan.COILS[name]["side"])
    return min(round(geometry[0] * OUTER_STEP, 3) for _, geometry in found) if found else None


def pico(value):
    return f"{value * 1e12:.2f}p"


def femto(value):
    return f"{value * 1e15:.2f}f"


def xt_parameters(coil):
    primary, secondary = coil["windings"]["primary"], coil["windings"]["secondary"]
    lumped = coil["lumped"]
    lead_p, pair_p, tap_p = primary.leads()
    lead_s, pair_s, tap_s = secondary.leads()
    return (f"lp={pico(primary.inductance_140)} ls={pico(secondary.inductance_140)} k={coil['k']:.3f} kr={coil['kr']:.3f}"
            f" khp={coil['kh']['primary']:.3f} khs={coil['kh']['secondary']:.3f}"
            f" rdcp={primary.resistance():.3f} rdcs={secondary.resistance():.3f}"
            f" cee={femto(lumped[0, 0])} cex={femto(lumped[0, 2])} cet={femto(lumped[0, 1])}"
            f" cte={femto(lumped[1, 0])} ctt={femto(lumped[1, 1])}"
            f" llp={pico(lead_p)} lls={pico(lead_s)} klp={pair_p:.3f} kls={pair_s:.3f}"
            f" ltp={pico(tap_p)} lts={pico(tap_s)}")


def main():
    coils, misses = [], []
    for name, targets in TARGETS.items():
        try:
            coils.append(choose(name, targets))
        except TargetMissed as miss:
            coils.append(design(name, *layout_of(name, miss.nearest[1])))
            misses.append((miss, needed_side(name, targets)))

    print("| Coil | Winding | Target (pH) | L (pH) | Turns | Metal | Width, space (um) | Outer side (um) "
          "| Mohan L (pH) | R_dc (ohm) | kh | End lead (pH), pair k | Tap lead (pH) | k | kr | C_ps (fF) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for coil in coils:
        for index, role in enumerate(("primary", "secondary")):
            winding = coil["windings"][role]
            lead, pair, tap = winding.leads()
            spacing = f"{winding.width:g}" if winding.turns == 1 else f"{winding.width:g}, {winding.space:g}"
            shared = (f"{coil['k']:.3f} | {coil['kr']:.3f} | {coil['cps'] * 1e15:.1f}" if role == "primary"
                      else " | | ")
            print(f"| {coil['name'] if role == 'primary' else ''} | {role}{'' if winding.tapped else ' (no tap)'}"
                  f" | {TARGETS[coil['name']][index]:.1f} | {winding.inductance_140 * 1e12:.1f} | {winding.turns}"
                  f" | {winding.metal} | {spacing} | {winding.outer:.2f} | {winding.mohan() * 1e12:.1f}"
                  f" | {winding.resistance():.3f} | {coil['kh'][role]:.3f} | {lead * 1e12:.2f}, {pair:.3f}"
                  f" | {tap * 1e12:.2f} | {shared} |")

    print()
    for coil in coils:
        print(f"{coil['name']}: {xt_parameters(coil)}")

    # A missed target still prints its nearest geometry above, and the run fails.
    for miss, side in misses:
        place = floorplan.COILS[miss.name]["side"]
        needed = (f"a {side:.1f} um outline would meet both" if side is not None
                  else f"no outline up to {2 * place:g} um meets both")
        print(f"{miss}; the nearest is {miss.nearest[0]:.1%} off, and {needed}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
