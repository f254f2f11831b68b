"""S-parameters of the amplifier with the series L and R of the drawn core wires.

Run as the command of a bench: every block comes from $SIGNOFF_NETLIST, the core as extracted,
which holds capacitance alone (or its schematic, flattened to the same unit names). Each drawn wire
is put in series with the units it feeds, with an inductance from its length, and the figures are
those of dband.sparam. dband.kick builds on the same wired amplifier.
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
# side, where the virtual ground is; the CB bases of a stage share one wide Metal1 plate.
# A lead runs from the core edge onto its bus, and each piece of bus counts with the square of the
# share of the units beyond it, as its stored energy does: stages 1 and 2 feed one unit at the lead
# and one 24 um away across the axis, which makes 6.0 um; stage 3 feeds one unit at the lead, one
# 7 um to one side and one 31 um to the other, 4.2 um. The stage-1 and stage-2 collector leads cross
# the 4.5 um bias strip between their stage and the interstage keep-out, the stage-2 and stage-3
# base leads a 3.5 um one, and the stage-3 collector leads run past the vcas bypass plates.
WIRES = {
    "emitter1": [(7.0, 1.8, "TopMetal1")],
    "emitter2": [(7.0, 1.8, "TopMetal1")],
    "emitter3": [(7.0, 1.8, "TopMetal1")],
    "cbbase1": [(5.05, 4.84, "Metal1")],
    "cbbase2": [(5.05, 4.84, "Metal1")],
    "cbbase3": [(5.05, 4.84, "Metal1")],
    "lead_b1": [(0.65, 0.3, "Metal3"), (6.0, 0.3, "Metal3")],
    "lead_c1": [(5.68, 1.35, "Metal3"), (6.0, 0.8, "Metal3")],
    "lead_b2": [(4.15, 0.3, "Metal3"), (6.0, 0.3, "Metal3")],
    "lead_c2": [(5.67, 1.35, "Metal3"), (6.0, 0.8, "Metal3")],
    "lead_b3": [(4.15, 0.3, "Metal3"), (4.2, 0.3, "Metal3")],
    "lead_c3": [(3.90, 2.0, "Metal3"), (4.2, 0.8, "Metal3")],
}

# sheet resistance (ohm/sq) and thickness (um), SG13G2 Process Specification, sections 2.13 and 2.16
METALS = {"Metal1": (0.110, 0.42), "Metal2": (0.088, 0.49), "Metal3": (0.088, 0.49), "Metal4": (0.088, 0.49),
          "Metal5": (0.088, 0.49), "TopMetal1": (0.018, 2.0)}


# units a side in stages 1 to 3
UNITS = {"1": 2, "2": 2, "3": 3}

# core pins that reach their coil through a lead
LEADS = [f"{kind}{stage}{side}" for stage in UNITS for kind in "bc" for side in "pn"]


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight bar of rectangular section (Grover), sizes in um."""
    length_m, girth = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * length_m * (math.log(2 * length_m / girth) + 0.5 + girth / (3 * length_m))


def wire(name):
    if name not in WIRES:
        raise MeasurementError(f"no drawn wire {name} in the wire table")
    inductance = resistance = 0.0
    for length, width, metal in WIRES[name]:
        sheet, thickness = METALS[metal]
        inductance += bar_inductance(length, width, thickness)
        resistance += sheet * length / width
    return inductance, resistance


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist by name, as (ports, body lines)."""
    found, name = {}, None
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            name = fields[1].lower()
            found[name] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            name = None
        elif name and fields and not line.startswith("*"):
            found[name][1].append(fields)
    return found


def element_nodes(fields):
    """Index range of the nodes of an element line."""
    if fields[0][0].lower() == "x":
        named = [index for index, field in enumerate(fields) if "=" in field]
        return 1, (named[0] if named else len(fields)) - 1
    if fields[0][0].lower() in "rcl":
        return 1, 3
    raise MeasurementError(f"cannot flatten element line '{' '.join(fields)}'")


def flat_core(text):
    """dband_core with each stage instance replaced by its units, named as extraction names them
    (the inner node m1p of xs1 becomes xs1_m1p), so a schematic core gets its wires too."""
    cells = subcircuits(text)
    lines = []
    for line in joined_lines(core_text_of(text)):
        fields = line.split()
        model = fields[-1].lower() if fields else ""
        if not (fields and fields[0][:1].lower() == "x" and re.fullmatch(r"dband_stage\d", model) and model in cells):
            lines.append(line)
            continue
        instance = fields[0]
        ports, body = cells[model]
        if len(fields) - 2 != len(ports):
            raise MeasurementError(f"{instance} gives {len(fields) - 2} nodes to {model}, which has {len(ports)} ports")
        nodes = dict(zip(ports, fields[1:-1]))
        for element in body:
            first, stop = element_nodes(element)
            renamed = [nodes.get(node, f"{instance}_{node}") for node in element[first:stop]]
            name = f"{element[0][0]}{instance[1:]}_{element[0][1:]}"
            lines.append(" ".join([name, *renamed, *element[stop:]]))
    return "\n".join(lines) + "\n"


def wired_core(text):
    """The core with each side's emitter and CB-base wire in series with its units."""
    lines, found = [], {(kind, stage): 0 for kind in ("CE", "CB") for stage in UNITS}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[5].lower() == "npn13g2":
            collector, base, emitter = fields[1:4]
            inner = re.fullmatch(r"xs(\d)_m\1([pn])", collector)
            outer = re.fullmatch(r"c(\d)([pn])", collector)
            if inner and emitter == "gnd" and inner.group(1) in UNITS:
                fields[3] = f"wiree{inner.group(1)}{inner.group(2)}"
                found["CE", inner.group(1)] += 1
            elif outer and base == f"vcas{outer.group(1)}" and outer.group(1) in UNITS:
                fields[2] = f"wireb{outer.group(1)}{outer.group(2)}"
                found["CB", outer.group(1)] += 1
            line = " ".join(fields)
        elif fields[:1] == [".ends"]:
            for stage in UNITS:
                inductance_e, resistance_e = wire(f"emitter{stage}")
                inductance_b, resistance_b = wire(f"cbbase{stage}")
                for side in "pn":
                    lines += [f"lwe{stage}{side} wiree{stage}{side} mwe{stage}{side} {inductance_e:.4g}",
                              f"rwe{stage}{side} mwe{stage}{side} gnd {resistance_e:.4g}",
                              f"lwb{stage}{side} wireb{stage}{side} mwb{stage}{side} {inductance_b:.4g}",
                              f"rwb{stage}{side} mwb{stage}{side} vcas{stage} {resistance_b:.4g}"]
        lines.append(line)
    wrong = [f"{count} {kind} units in stage {stage}, not {2 * UNITS[stage]}"
             for (kind, stage), count in found.items() if count != 2 * UNITS[stage]]
    if wrong:
        raise MeasurementError(f"the core has {', '.join(wrong)}")
    return "\n".join(lines).replace(".subckt dband_core ", ".subckt dband_core_wires ") \
        .replace(".ends dband_core", ".ends dband_core_wires") + "\n"


def core_text_of(text, where="the netlist"):
    match = re.search(r"^\.subckt dband_core .*?^\.ends dband_core\s*$", text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"{where}: no dband_core subcircuit")
    return match.group(0)


def core_text(netlist):
    text = Path(netlist).read_text()
    core_text_of(text, netlist)
    return flat_core(text)


def leads():
    text = ""
    for pin in LEADS:
        inductance, resistance = wire(f"lead_{pin[:-1]}")
        text += (f"l{pin} {pin} m{pin} {inductance:.4g}\n"
                 f"r{pin} m{pin} k{pin} {resistance:.4g}\n")
    return text


def amplifier_wires(core_ports):
    """circuits/dband_amp.spice with the wired core, each lead between a core pin and its coil."""
    text = (ROOT / "circuits/dband_amp.spice").read_text()
    match = re.search(r"^\.subckt dband_amp .*?^\.ends dband_amp\s*$", text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError("circuits/dband_amp.spice: no dband_amp subcircuit")
    lines = []
    for line in joined_lines(match.group(0)):
        fields = line.split()
        if fields and fields[-1].lower() == "dband_core":
            if len(fields) - 2 != len(core_ports):
                raise MeasurementError(f"circuits/dband_amp.spice: {fields[0]} gives {len(fields) - 2} nodes to a "
                                       f"core of {len(core_ports)} ports")
            nodes = [f"k{node}" if port in LEADS else node for port, node in zip(core_ports, fields[1:-1])]
            lines.append(leads() + " ".join([fields[0], *nodes, "dband_core_wires"]))
        else:
            lines.append(line)
    if not any(line.endswith(" dband_core_wires") for line in lines):
        raise MeasurementError("circuits/dband_amp.spice: no instance of dband_core")
    missing = [port for port in LEADS if port not in core_ports]
    if missing:
        raise MeasurementError(f"the core has no pin {', '.join(missing)}")
    text = "\n".join(lines)
    return text.replace(".subckt dband_amp ", ".subckt dband_amp_wires ").replace(".ends dband_amp", ".ends dband_amp_wires")


def wired_amplifier(header, netlist):
    """Deck lines that include the kit and the blocks and define dband_amp_wires."""
    core = core_text(netlist)
    ports = core.split("\n", 1)[0].split()[2:]
    return f""".include {header}
.include {netlist}
{wired_core(core)}
{amplifier_wires(ports)}
"""


AMPLIFIER = "xamp rfin rfout vcc 0 iref en dband_amp\n"
COUPLING = "circuits/dband_coupling.spice"


def coupling_cards():
    """The coupling between the coils, at the scale a row sets (SIGNOFF_COUPLING), else as drawn."""
    text = (ROOT / COUPLING).read_text()
    scale = os.environ.get("SIGNOFF_COUPLING", "1")
    try:
        float(scale)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_COUPLING is '{scale}', not a number") from None
    text, count = re.subn(r"^\.param coupling=\S+$", f".param coupling={scale}", text, flags=re.M)
    if count != 1:
        raise MeasurementError(f"{COUPLING} sets its coupling {count} times, not once")
    return text


def sparam_bench():
    """benches/sparam.sp without its title, its circuits in place of its includes of them."""
    bench = (ROOT / "benches/sparam.sp").read_text()
    for line in (AMPLIFIER, "wrs2p sparam.s2p\n", f".include {COUPLING}\n"):
        if line not in bench:
            raise MeasurementError(f"benches/sparam.sp has no line '{line.strip()}'")
    bench = bench.replace(f".include {COUPLING}\n", coupling_cards())
    return re.sub(r"^\.include circuits/.*\n", "", bench.split("\n", 1)[1], flags=re.M)


def deck(header, netlist):
    """The sparam bench around the amplifier with the wired core."""
    bench = sparam_bench().replace(AMPLIFIER, "xamp rfin rfout vcc 0 iref en dband_amp_wires\n")
    return f"""* amplifier with the drawn core wires
{wired_amplifier(header, netlist)}{bench}"""


def bench_environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir() or not header or not netlist:
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by the bench")
    return folder, header, netlist


def main(arguments):
    folder, header, netlist = bench_environment()
    run_deck(folder, "wires", deck(header, netlist))
    return measure(read_touchstone(folder / "sparam.s2p"), 140e9, 1e9, 300e9)


if __name__ == "__main__":
    sys.exit(report(main))
