"""Terminals of the drawn coils: every winding end, tap and port-lead end lands on its own net."""

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import coil_geometry as geometry  # noqa: E402
import loops  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["circuits/dband_balun_in.spice", "circuits/dband_balun_out.spice"]
# nets with no core pin, told by a capacitor's top plate as well as by a label
PORT_NETS = ("rfin", "rfsec", "rfout")
LAYERS = {"TopMetal1": (126, 0), "TopMetal2": (134, 0)}
MIM = (36, 0)

# How far past the end of a tap lead in the table its stub may run on to land on its plate
LANDING = 5.0


def lead_body(points, width, landing=0.0):
    """Polygon in um of a lead from its far end (first point) to the winding, flat at both ends
    but for landing more at the far end."""
    return db.DPath([db.DPoint(*point) for point in points], width, landing, 0.0).polygon()


def table():
    """(coil, role, net, metal, lead polygon in um) of every terminal in the geometry table."""
    found = []
    for name, entry in geometry.TABLE.items():
        for role in ("primary", "secondary"):
            for net, metal, points in geometry.end_leads(name, role):
                found.append((name, role, net, metal, lead_body(points, geometry.LEAD_WIDTH)))
            if entry[role]["tap"] is not None:
                net, metal, points = geometry.tap_lead(name, role)
                found.append((name, role, net, metal, lead_body(points[::-1], geometry.TAP_WIDTH, LANDING)))
    net, metal, points = geometry.port_lead()
    found.append(("balun_out", "port lead", net, metal, lead_body(points, geometry.PORT_LEAD["width"])))
    return found


def capacitors():
    """Every cap_cmim of the port blocks with its top plate on a port net, as (name, net, w, l) in um."""
    found = []
    for path in BLOCKS:
        for line in open(os.path.join(ROOT, path)):
            words = line.split()
            if not words or not words[0].lower().startswith("x") or "cap_cmim" not in words:
                continue
            nodes = words[1:words.index("cap_cmim")]
            if nodes[0] not in PORT_NETS:
                continue
            size = dict(word.split("=", 1) for word in words if "=" in word)
            w, l = (float(re.fullmatch(r"([0-9.]+)u", size[key]).group(1)) for key in ("w", "l"))
            found.append((f"{os.path.basename(path)} {words[0]}", nodes[0], w, l))
    if not found:
        raise ValueError("no cap_cmim on a port net in the port blocks")
    return found


class Nets:
    """The amplifier's nets with the coil_ cells left out, and the coil_ cells' own metal."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise OSError(f"{path}: no such file")
        whole = db.Layout()
        whole.read(path)
        top = whole.top_cell()
        if top is None:
            raise ValueError(f"{path}: no top cell")
        self.dbu = whole.dbu
        self.coil = {}
        for metal, spec in LAYERS.items():
            index = whole.find_layer(*spec)
            if index is None:
                raise ValueError(f"{path}: no {metal} ({spec[0]}/{spec[1]})")
            shapes = top.begin_shapes_rec(index)
            shapes.unselect_all_cells()
            shapes.select_cells(loops.COIL_PREFIX + "*")
            self.coil[metal] = db.Region(shapes).merged()
        if all(region.is_empty() for region in self.coil.values()):
            raise ValueError(f"{path}: no metal in a {loops.COIL_PREFIX} cell")
        index = whole.find_layer(*MIM)
        self.mims = [] if index is None else [box.to_dtype(self.dbu) for box in
                                              (polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(index)).merged().each())]

        self.layout, self.top = loops.read_flat(path)
        self.extractor, metals, cuts = loops.extract(self.layout, self.top)
        self.circuit = self.extractor.netlist().circuit_by_name(self.top.name)
        self.metal = {metal: metals[loops.METALS.index(spec)] for metal, spec in LAYERS.items()}
        # the cut below and above each metal
        self.cuts = {metal: [cuts[k] for k in (loops.METALS.index(spec) - 1, loops.METALS.index(spec))
                             if 0 <= k < len(cuts)] for metal, spec in LAYERS.items()}

    def at(self, layer, polygon):
        """The net under a point inside the polygon (in database units) on an extracted layer."""
        corner = polygon.decompose_trapezoids()[0].bbox().center()
        return self.extractor.probe_net(layer, corner)

    def touching(self, metal, body):
        """Nets of the metal and of the cuts next to it that touch the coil metal within body."""
        probe = self.coil[metal] & db.Region(body.to_itype(self.dbu))
        nets = {}
        if probe.is_empty():
            return probe, nets
        for layer in [self.metal[metal]] + self.cuts[metal]:
            for polygon in layer.interacting(probe).each():
                net = self.at(layer, polygon)
                if net is not None:
                    nets[net.cluster_id] = net
        return probe, nets

    def labelled(self, name):
        """Nets whose pin labels include name."""
        return {net.cluster_id: net for net in self.circuit.each_net() if name in names(net)}

    def plate(self, w, l):
        """The net of the top plate of the only MIM of w by l, or None when there is none."""
        found = [box for box in self.mims if abs(box.width() - w) < 0.01 and abs(box.height() - l) < 0.01]
        if len(found) > 1:
            raise ValueError(f"{len(found)} MIMs of {w} x {l} um, none to tell the port capacitor by")
        if not found:
            return None
        return self.extractor.probe_net(self.metal["TopMetal1"], found[0].center().to_itype(self.dbu))


def names(net):
    return set(net.expanded_name().split(","))


class Joined:
    """Union of nets: each lead is a wire that joins every net it touches."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def check(path):
    """(count of terminals, misses as sentences)."""
    nets = Nets(path)
    terminals = table()
    names_of_terminals = sorted({terminal[2] for terminal in terminals})
    misses = []

    # the nets each terminal's name stands for: its pin labels, and its capacitors' top plates
    wanted = {}
    for name in names_of_terminals:
        found = set(nets.labelled(name))
        for device, top, w, l in capacitors():
            if top == name:
                net = nets.plate(w, l)
                if net is None:
                    misses.append(f"{name}: no MIM of {w} x {l} um for {device}")
                else:
                    found.add(net.cluster_id)
        if not found:
            misses.append(f"{name}: no pin label and no capacitor on this net")
        wanted[name] = found

    # each lead lands on its own net, and joins every net it touches
    joined = Joined()
    for coil, role, name, metal, body in terminals:
        probe, touched = nets.touching(metal, body)
        where = f"{coil} {role} {name}"
        if probe.is_empty():
            misses.append(f"{where}: no {metal} of the coil cell at its lead")
            continue
        if not set(touched) & wanted[name]:
            misses.append(f"{where}: lands on no metal of {name}")
        for key in touched:
            joined.join(("net", key), ("name", name))

    # one net for each name, and no net for two
    for name in names_of_terminals:
        apart = {joined.find(("net", key)) for key in wanted[name]} - {joined.find(("name", name))}
        if apart:
            misses.append(f"{name}: {len(apart)} of its pins or capacitors are on nets that no {name} lead reaches")
    for name in names_of_terminals:
        for key in wanted[name]:
            joined.join(("net", key), ("name", name))
    groups = {}
    for name in names_of_terminals:
        groups.setdefault(joined.find(("name", name)), []).append(name)
    for group in groups.values():
        if len(group) > 1:
            misses.append(f"{' and '.join(group)} are one net")
    return len(terminals), misses


def main(arguments):
    # 1 for a miss, 2 for a GDS that cannot be checked
    if len(arguments) != 1:
        print("usage: terminals.py GDS", file=sys.stderr)
        return 2
    try:
        count, misses = check(arguments[0])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"terminals: {miss}")
    print(f"terminals: {count} terminals checked, {len(misses)} misses in {arguments[0]}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
