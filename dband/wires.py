"""S-parameters of the amplifier with the series L and R of the drawn core wires.

Run as the command of a bench: the passive blocks come from $SIGNOFF_NETLIST, the stages and the
bias generator from their schematics with each drawn wire put in series, and the figures are those
of dband.sparam. Extraction gives capacitance only, so this run is where wire inductance is seen.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from dband.io import MeasurementError, read_touchstone, report
from dband.sparam import measure

ROOT = Path(__file__).resolve().parent.parent

# Drawn wires of one side, from layout/dband_core.py: length, width in um and sheet resistance in
# ohm/sq. The emitter strap is shared by the units of one side, the CB-base wire runs from the
# side's vcas bypass to its CB bases, and the lead runs from the core edge to the device.
WIRES = {
    "emitter1": (6.0, 6.0, 0.021),
    "emitter2": (6.0, 6.0, 0.021),
    "cbbase1": (12.0, 2.0, 0.021),
    "cbbase2": (12.0, 2.0, 0.021),
    "lead_b1": (15.0, 2.0, 0.021),
    "lead_c1": (15.0, 2.0, 0.021),
    "lead_b2": (15.0, 2.0, 0.021),
    "lead_c2": (15.0, 2.0, 0.021),
}
THICKNESS = 0.49


def bar_inductance(length, width, thickness=THICKNESS):
    """Partial self-inductance of a straight bar in H (Grover, rectangular cross-section), lengths in um."""
    length_m, girth = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * length_m * (math.log(2 * length_m / girth) + 0.5 + girth / (3 * length_m))


def wire(name):
    length, width, sheet = WIRES[name]
    return bar_inductance(length, width), sheet * length / width


def wired_stage(text, stage):
    """The stage subcircuit with each side's emitter strap and CB-base wire in series."""
    inductance_e, resistance_e = wire(f"emitter{stage}")
    inductance_b, resistance_b = wire(f"cbbase{stage}")
    lines, extra = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[5] == "Nx=1" and fields[4] == "npn13G2":
            unit, collector, base, emitter, substrate = fields[:5]
            side = unit.split("_")[1][0]
            if unit.startswith("xqce"):
                emitter = f"e{side}"
            else:
                base = f"cb{side}"
            line = " ".join([unit, collector, base, emitter, substrate, "npn13G2", "Nx=1"])
        elif fields[:1] and fields[0] in ("xcvcas_p", "xcvcas_n"):
            side = fields[0][-1]
            line = " ".join([fields[0], f"cbt{side}"] + fields[2:])
        elif fields[:1] == [".ends"]:
            for side in "pn":
                extra += [f"lwe{side} e{side} we{side} {inductance_e:.4g}", f"rwe{side} we{side} gnd {resistance_e:.4g}",
                          f"lwb{side} cb{side} wb{side} {inductance_b:.4g}", f"rwb{side} wb{side} cbt{side} {resistance_b:.4g}",
                          f"rtie{side} cbt{side} vcas{stage} 0.01"]
            lines += extra
        lines.append(line)
    return "\n".join(lines).replace(f".subckt dband_stage{stage} ", f".subckt dband_stage{stage}_wires ") \
        .replace(f".ends dband_stage{stage}", f".ends dband_stage{stage}_wires") + "\n"


def lead(name, node_from, node_to):
    inductance, resistance = wire(name)
    return f"l{name}{node_to} {node_from} m{node_to} {inductance:.4g}\nr{name}{node_to} m{node_to} {node_to} {resistance:.4g}\n"


def deck(header, netlist):
    stage1 = wired_stage((ROOT / "circuits/dband_stage1.spice").read_text(), 1)
    stage2 = wired_stage((ROOT / "circuits/dband_stage2.spice").read_text(), 2)
    bias = (ROOT / "circuits/dband_bias.spice").read_text()
    leads = "".join(lead(f"lead_{name}", f"{name}{side}", f"k{name}{side}")
                    for name in ("b1", "c1", "b2", "c2") for side in "pn")
    return f"""* amplifier with drawn core wires
.include {header}
.include {netlist}
{stage1}
{stage2}
{bias}
.subckt dband_amp_wires rfin rfout vcc gnd iref en
xin rfin b1p b1n vb1 gnd dband_balun_in
xis c1p c1n b2p b2n vcc vb2 gnd dband_interstage
xout c2p c2n rfout vcc gnd dband_balun_out
{leads}xs1 kb1p kb1n kc1p kc1n vcas1 gnd dband_stage1_wires
xs2 kb2p kb2n kc2p kc2n vcas2 gnd dband_stage2_wires
xbias iref en vcc gnd vb1 vb2 vcas1 vcas2 dband_bias
.ends dband_amp_wires
xamp rfin rfout vcc 0 iref en dband_amp_wires
vdd vcc 0 {{vdd}}
vrail rail 0 1.5
iiref rail iref 100u
ven ensrc 0 {{ven}}
ren ensrc en 1k
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.options method=gear reltol=1e-4
.control
op
sp lin 300 1e9 300e9
let Rbase = 50
wrs2p sparam_wires.s2p
.endc
.end
"""


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not netlist:
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by the bench")
    (folder / "wires.sp").write_text(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", "wires.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "wires.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
        raise MeasurementError(f"ngspice failed on the wired deck; see {folder / 'wires.log'}")
    return measure(read_touchstone(folder / "sparam_wires.s2p"), 140e9, 1e9, 300e9)


if __name__ == "__main__":
    sys.exit(report(main))
