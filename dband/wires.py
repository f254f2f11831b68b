"""S-parameters of the amplifier with the series L and R of the drawn core wires.

Run as the command of a bench: every block comes from $SIGNOFF_NETLIST, the core as extracted,
which holds capacitance alone. Each drawn wire is put in series with the units it feeds, with an
inductance from its length, and the figures are those of dband.sparam.
"""

import math
import os
import re
import sys
from pathlib import Path

from dband.io import MeasurementError, read_touchstone, report, run_deck
from dband.sparam import measure

ROOT = Path(__file__).resolve().parent.parent

# Drawn wires from layout/dband_core.py as (length um, width um, metal) pieces in series. The
# emitter and CB-base wires carry the differential current to the neighbouring unit of the other
# side, where the virtual ground is. A lead runs from the core edge onto its bus, and each piece
# of bus counts with the square of the share of the units beyond it, as its stored energy does:
# stage 1 feeds one unit at the lead, one 7 um to one side and one 31 um to the other, which
# makes 4.2 um; stage 2 feeds units at 0 and 21 um one way and 24 and 31 um the other, 7.75 um.
# The stage-1 collector leads and the stage-2 base leads cross the bias strip between their
# stage and the interstage keep-out, so they start 5.5 and 3.5 um further out.
WIRES = {
    "emitter1": [(7.0, 1.8, "TopMetal1")],
    "emitter2": [(7.0, 1.8, "TopMetal1")],
    "cbbase1": [(5.05, 0.24, "Metal1")],
    "cbbase2": [(5.05, 0.24, "Metal1")],
    "lead_b1": [(0.65, 0.3, "Metal3"), (4.2, 0.3, "Metal3")],
    "lead_c1": [(7.18, 2.35, "Metal3"), (4.2, 0.8, "Metal3")],
    "lead_b2": [(4.15, 0.3, "Metal3"), (7.75, 0.3, "Metal3")],
    "lead_c2": [(2.08, 3.15, "Metal3"), (7.75, 1.2, "Metal3")],
}

# sheet resistance (ohm/sq) and thickness (um), SG13G2 Process Specification, sections 2.13 and 2.16
METALS = {"Metal1": (0.110, 0.42), "Metal2": (0.088, 0.49), "Metal3": (0.088, 0.49), "Metal4": (0.088, 0.49),
          "Metal5": (0.088, 0.49), "TopMetal1": (0.018, 2.0)}


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight bar of rectangular section (Grover), sizes in um."""
    length_m, girth = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * length_m * (math.log(2 * length_m / girth) + 0.5 + girth / (3 * length_m))


def wire(name):
    inductance = resistance = 0.0
    for length, width, metal in WIRES[name]:
        sheet, thickness = METALS[metal]
        inductance += bar_inductance(length, width, thickness)
        resistance += sheet * length / width
    return inductance, resistance


def wired_core(text):
    """The extracted core with each side's emitter and CB-base wire in series with its units."""
    lines, found = [], {"ce": 0, "cb": 0}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[5].lower() == "npn13g2":
            collector, base, emitter = fields[1:4]
            inner = re.fullmatch(r"xs(\d)_m\1([pn])", collector)
            outer = re.fullmatch(r"c(\d)([pn])", collector)
            if inner and emitter == "gnd":
                fields[3] = f"wiree{inner.group(1)}{inner.group(2)}"
                found["ce"] += 1
            elif outer and base == f"vcas{outer.group(1)}":
                fields[2] = f"wireb{outer.group(1)}{outer.group(2)}"
                found["cb"] += 1
            line = " ".join(fields)
        elif fields[:1] == [".ends"]:
            for stage in "12":
                inductance_e, resistance_e = wire(f"emitter{stage}")
                inductance_b, resistance_b = wire(f"cbbase{stage}")
                for side in "pn":
                    lines += [f"lwe{stage}{side} wiree{stage}{side} mwe{stage}{side} {inductance_e:.4g}",
                              f"rwe{stage}{side} mwe{stage}{side} gnd {resistance_e:.4g}",
                              f"lwb{stage}{side} wireb{stage}{side} mwb{stage}{side} {inductance_b:.4g}",
                              f"rwb{stage}{side} mwb{stage}{side} vcas{stage} {resistance_b:.4g}"]
        lines.append(line)
    if found["ce"] != 14 or found["cb"] != 14:
        raise MeasurementError(f"found {found['ce']} CE and {found['cb']} CB units in the extracted core, not 14 each")
    return "\n".join(lines).replace(".subckt dband_core ", ".subckt dband_core_wires ") \
        .replace(".ends dband_core", ".ends dband_core_wires") + "\n"


def core_text(netlist):
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt dband_core .*?^\.ends dband_core\s*$", text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"{netlist}: no dband_core subcircuit")
    return match.group(0)


def leads():
    text = ""
    for name in ("b1", "c1", "b2", "c2"):
        inductance, resistance = wire(f"lead_{name}")
        for side in "pn":
            text += (f"l{name}{side} {name}{side} m{name}{side} {inductance:.4g}\n"
                     f"r{name}{side} m{name}{side} k{name}{side} {resistance:.4g}\n")
    return text


AMPLIFIER = "xamp rfin rfout vcc 0 iref en dband_amp\n"


def sparam_bench():
    """benches/sparam.sp without its title and its includes of the circuits."""
    bench = (ROOT / "benches/sparam.sp").read_text()
    for line in (AMPLIFIER, "wrs2p sparam.s2p\n"):
        if line not in bench:
            raise MeasurementError(f"benches/sparam.sp has no line '{line.strip()}'")
    return re.sub(r"^\.include circuits/.*\n", "", bench.split("\n", 1)[1], flags=re.M)


def deck(header, netlist):
    """The sparam bench around the amplifier with the wired core."""
    bench = sparam_bench().replace(AMPLIFIER, "xamp rfin rfout vcc 0 iref en dband_amp_wires\n")
    return f"""* amplifier with the drawn core wires
.include {header}
.include {netlist}
{wired_core(core_text(netlist))}
.subckt dband_amp_wires rfin rfout vcc gnd iref en
xin rfin b1p b1n vb1 gnd dband_balun_in
xis c1p c1n b2p b2n vcc vb2 gnd dband_interstage
xout c2p c2n rfout vcc gnd dband_balun_out
{leads()}xcore kb1p kb1n kc1p kc1n kb2p kb2n kc2p kc2n vb1 vb2 iref en vcc gnd dband_core_wires
.ends dband_amp_wires
{bench}"""


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not netlist:
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by the bench")
    run_deck(folder, "wires", deck(header, netlist))
    return measure(read_touchstone(folder / "sparam.s2p"), 140e9, 1e9, 300e9)


if __name__ == "__main__":
    sys.exit(report(main))
