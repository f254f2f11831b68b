"""Places of the four coils around the drawn core, in the core's own um.

layout/dband_core.py draws the outlines and keep-outs from this table and stops when a drawn
pin is not where the table puts it. Plain Python, so the coil computation can import it.
"""

KEEP_OUT = 10.0           # ring round each outline that no core metal enters
GRID = 0.005

# outline side of each coil place (um)
SIDES = {"balun_in": 40.0, "interstage1": 50.0, "interstage2": 50.0, "balun_out": 45.0}

# core edges that face the coils (y, um): each stage's height with its bias strips, as drawn,
# and a coil's place with its keep-out between the stages
STAGE1_BASES = 0.0
STAGE1_COLLECTORS = STAGE1_BASES + 24.19
STAGE2_BASES = STAGE1_COLLECTORS + SIDES["interstage1"] + 2 * KEEP_OUT
STAGE2_COLLECTORS = STAGE2_BASES + 27.69
STAGE3_BASES = STAGE2_COLLECTORS + SIDES["interstage2"] + 2 * KEEP_OUT
STAGE3_COLLECTORS = STAGE3_BASES + 24.54
BASE_EDGES = (STAGE1_BASES, STAGE2_BASES, STAGE3_BASES)


def below(edge, side):
    return (0.0, edge - KEEP_OUT - side / 2)


def above(edge, side):
    return (0.0, edge + KEEP_OUT + side / 2)


# Each coil is an outline square (centre, side) with its end pins and its tap pins on the
# core. The winding ends face their pins, and a two-turn winding has its centre tap on the
# inner turn beside its ends; an interstage's single turn has its tap on the far side,
# which faces the stage below as well.
COILS = {
    "balun_in": {
        "centre": below(STAGE1_BASES, SIDES["balun_in"]),
        "side": SIDES["balun_in"],
        "ends": {"b1p": (7.0, STAGE1_BASES), "b1n": (-7.0, STAGE1_BASES)},
        "taps": {"vb1": (0.0, STAGE1_BASES)},
    },
    "interstage1": {
        "centre": above(STAGE1_COLLECTORS, SIDES["interstage1"]),
        "side": SIDES["interstage1"],
        "ends": {"c1p": (7.0, STAGE1_COLLECTORS), "c1n": (-7.0, STAGE1_COLLECTORS),
                 "b2p": (7.0, STAGE2_BASES), "b2n": (-7.0, STAGE2_BASES)},
        "taps": {"vcc_interstage1": (0.0, STAGE1_COLLECTORS), "vb2": (0.0, STAGE1_COLLECTORS)},
    },
    "interstage2": {
        "centre": above(STAGE2_COLLECTORS, SIDES["interstage2"]),
        "side": SIDES["interstage2"],
        "ends": {"c2p": (7.0, STAGE2_COLLECTORS), "c2n": (-7.0, STAGE2_COLLECTORS),
                 "b3p": (7.0, STAGE3_BASES), "b3n": (-7.0, STAGE3_BASES)},
        "taps": {"vcc_interstage2": (0.0, STAGE2_COLLECTORS), "vb3": (0.0, STAGE2_COLLECTORS)},
    },
    "balun_out": {
        "centre": above(STAGE3_COLLECTORS, SIDES["balun_out"]),
        "side": SIDES["balun_out"],
        "ends": {"c3p": (7.0, STAGE3_COLLECTORS), "c3n": (-7.0, STAGE3_COLLECTORS)},
        "taps": {"vcc_output": (0.0, STAGE3_COLLECTORS)},
    },
}


def outline(coil):
    """x1, y1, x2, y2 of the outline square."""
    (x, y), half = coil["centre"], coil["side"] / 2
    return x - half, y - half, x + half, y + half


def keep_out(coil):
    x1, y1, x2, y2 = outline(coil)
    return x1 - KEEP_OUT, y1 - KEEP_OUT, x2 + KEEP_OUT, y2 + KEEP_OUT


def terminal(coil, pin):
    """The point of the outline nearest the pin, where the winding's lead leaves it."""
    x1, y1, x2, y2 = outline(coil)
    x, y = pin
    return min(max(x, x1), x2), min(max(y, y1), y2)


def lead(coil, pin):
    """Routed length in um from a pin to its terminal, along x and then y."""
    x, y = pin
    tx, ty = terminal(coil, pin)
    return abs(tx - x) + abs(ty - y)


def leads():
    """End-lead and tap-lead lengths of each coil in um, the longest of each kind."""
    return {name: {"end": max(lead(coil, pin) for pin in coil["ends"].values()),
                   "tap": max(lead(coil, pin) for pin in coil["taps"].values())}
            for name, coil in COILS.items()}


def check(drawn):
    """Stop when a drawn pin (net: (x, y) at the core edge) is not where the table puts it."""
    wrong = []
    for coil in COILS.values():
        for net, (x, y) in {**coil["ends"], **coil["taps"]}.items():
            if net not in drawn:
                wrong.append(f"{net} is not drawn")
            elif abs(drawn[net][0] - x) > GRID or abs(drawn[net][1] - y) > GRID:
                wrong.append(f"{net} is drawn at ({drawn[net][0]:.3f}, {drawn[net][1]:.3f}), the floor plan has ({x:.3f}, {y:.3f})")
    if wrong:
        raise RuntimeError("layout/floorplan.py does not match the drawing: " + "; ".join(wrong))


if __name__ == "__main__":
    for name, lengths in leads().items():
        print(f"{name}: end lead {lengths['end']:.2f} um, tap lead {lengths['tap']:.2f} um")
