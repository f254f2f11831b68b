"""Block runs that the model is fitted from, and the whole amplifier that it is compared with."""

import math
import re
from pathlib import Path

import numpy as np

from dband.io import MeasurementError, read_table, read_touchstone, run_deck
from dband.tone import stepped, step_fundamentals
from dband.wires import sparam_bench

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = 140e9
STAGES = (1, 2, 3)

# AC grid of the fit, 0.5 GHz steps with 140 GHz on it
SWEEP = "ac lin 161 100e9 180e9"

# bias turn-on windows after the EN edge; each run has the same number of steps
BIAS_WINDOWS = [200e-9, 20e-6]
BIAS_STEPS = 2000
BIAS_EDGE = 100e-9

# large-signal drive: periods a step, periods read at its end
LARGE_STEP_PERIODS = 12
LARGE_FIT_PERIODS = 4

# Gear at 40 steps a period damps the 140 GHz tanks by about 0.5 dB, at 80 by 0.1 dB
LARGE_STEPS = 80

SUPPLY = """\
vdd vcc 0 {vdd}
vrail rail 0 1.5
iiref rail iref 100u
cref iref 0 10p
vlevel ensrc 0 {ven}
ren ensrc en 1k
"""

CORE = "xcore b1p b1n c1p c1n b2p b2n c2p c2n b3p b3n c3p c3n vb1 vb2 vb3 iref en vcc 0 dband_core\n"

CONTROL = """.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def head(title, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def bases_on_bias(stage):
    return f"vb{stage}p vb{stage} b{stage}p 0\nvb{stage}n vb{stage} b{stage}n 0\n"


def collectors_on_supply(stage):
    """Collectors on vcc through ammeters, so i(vcNp) is the current into the collector."""
    return f"vc{stage}p vcc c{stage}p 0\nvc{stage}n vcc c{stage}n 0\n"


def resting(*stages):
    return "".join(bases_on_bias(stage) + collectors_on_supply(stage) for stage in stages)


def complex_columns(path, *names):
    """Complex vectors from a table written as NAME_re NAME_im columns."""
    columns, data = read_table(path)
    values = []
    for name in names:
        if f"{name}_re" not in columns or f"{name}_im" not in columns:
            raise MeasurementError(f"{path}: no columns {name}_re and {name}_im")
        values.append(data[:, columns.index(f"{name}_re")] + 1j * data[:, columns.index(f"{name}_im")])
    return data[:, 0], values


def write_complex(vectors, table):
    lets = "".join(f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})\n"
                   for name, expression in vectors.items())
    columns = " ".join(f"{name}_re {name}_im" for name in vectors)
    return f"{lets}wrdata {table} {columns}\n"


def differential(stage):
    return f"(i(vc{stage}p) - i(vc{stage}n)) / 2"


def stage1(folder, header, netlist):
    """Stage 1 with the input network: input impedance and the stage-1 collector current per volt at rfin.

    The collectors sit on vcc through ammeters, so the current is the stage's short-circuit current.
    Stages 2 and 3 rest with their bases on the bias lines and their collectors on vcc.
    """
    text = head("Stage 1 with its input network", header, netlist) + f"""\
xin rfin b1p b1n vb1 0 dband_balun_in
{CORE}{collectors_on_supply(1)}{resting(2, 3)}{SUPPLY}
vsource source 0 dc 0 ac 1
rsource source rfin 50
{CONTROL}op
{SWEEP}
{write_complex({"vin": "v(rfin)", "iin": "i(vsource)", "id": differential(1)}, "stage1.txt")}.endc
.end
"""
    run_deck(folder, "stage1", text)
    frequency, (vin, iin, current) = complex_columns(Path(folder) / "stage1.txt", "vin", "iin", "id")

    # i(vsource) is the current into its plus node, which comes back out of rfin
    zin = -vin / iin
    return {"frequency": frequency, "zin": zin, "transfer": current / vin, "vin_per_source": vin}


# The drive pulls 1 A out of the p collector and pushes 1 A into the n collector of the stage
# ahead, which rests with its bases on its bias line, so its collector admittance loads the
# interstage as in the amplifier.
def pull(stage):
    return f"ipullp c{stage}p 0 dc 0 ac 1\nipulln c{stage}n 0 dc 0 ac -1\n"


def stage2(folder, header, netlist):
    """Interstage 1 and stage 2: stage-2 collector current per unit of differential pull current at
    the stage-1 collectors, with the stage-2 collectors on vcc through ammeters."""
    text = head("Interstage 1 and stage 2", header, netlist) + f"""\
xis1 c1p c1n b2p b2n vcc vb2 0 dband_interstage1
{CORE}{bases_on_bias(1)}{collectors_on_supply(2)}{resting(3)}{SUPPLY}{pull(1)}{CONTROL}op
{SWEEP}
{write_complex({"id": differential(2)}, "stage2.txt")}.endc
.end
"""
    run_deck(folder, "stage2", text)
    frequency, (current,) = complex_columns(Path(folder) / "stage2.txt", "id")
    return {"frequency": frequency, "transfer": current}


OUTPUT_STAGE = f"""\
xis2 c2p c2n b3p b3n vcc vb3 0 dband_interstage2
xout c3p c3n rfout vcc 0 dband_balun_out
{CORE}{resting(1)}{bases_on_bias(2)}{SUPPLY}"""


def stage3(folder, header, netlist):
    """Interstage 2, stage 3 and the output network: rfout per unit of differential pull current at
    the stage-2 collectors, and then the output impedance with the drive and the load taken off."""
    text = head("Interstage 2, stage 3 and output network", header, netlist) + f"""\
{OUTPUT_STAGE}{pull(2)}rload rfout 0 50
itest 0 rfout dc 0 ac 0
{CONTROL}op
{SWEEP}
{write_complex({"vout": "v(rfout)"}, "stage3.txt")}
alter @ipullp[acmag] = 0
alter @ipulln[acmag] = 0
alter @itest[acmag] = 1
alter @rload[resistance] = 1e12
{SWEEP}
{write_complex({"zout": "v(rfout)"}, "output.txt")}.endc
.end
"""
    run_deck(folder, "stage3", text)
    frequency, (vout,) = complex_columns(Path(folder) / "stage3.txt", "vout")
    output_frequency, (zout,) = complex_columns(Path(folder) / "output.txt", "zout")
    if not np.array_equal(frequency, output_frequency):
        raise MeasurementError("stage3.txt and output.txt have different frequency grids")
    return {"frequency": frequency, "transfer": vout, "zout": zout}


def bypass_lines(netlist_text, cell, tap, suffix):
    """The instances of a passive block that hang off its bias tap: everything reached from the tap
    through nodes other than gnd, without passing through the transformer."""
    match = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no subcircuit {cell} in the block netlist")
    ports = match.group(1).split()
    if tap not in ports or "gnd" not in ports:
        raise MeasurementError(f"{cell} has no port {tap} or gnd")
    instances = []
    for line in match.group(2).replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() != "x":
            continue
        named = [field for field in fields if "=" not in field]
        if not re.fullmatch(r"dband_xfmr|dband_coil_\w+", named[-1].lower()):
            instances.append((fields, named[1:-1]))

    reached, found, frontier = {tap}, [], [tap]
    while frontier:
        node = frontier.pop()
        for fields, nodes in instances:
            if node in nodes and (fields, nodes) not in found:
                found.append((fields, nodes))
                for other in nodes:
                    if other not in reached and other != "gnd":
                        reached.add(other)
                        frontier.append(other)
    if not found:
        raise MeasurementError(f"{cell}: nothing hangs off {tap}")

    def rename(node):
        return {"gnd": "0", tap: tap}.get(node, f"{node}_{suffix}")

    return [" ".join([f"{fields[0]}_{suffix}"] + [rename(node) for node in nodes] + fields[1 + len(nodes):])
            for fields, nodes in found]


# passive block, its bias tap and the suffix of its copied instances
BYPASSES = [("dband_balun_in", "vb1", "in"), ("dband_interstage1", "vb2", "is1"), ("dband_interstage2", "vb3", "is2")]


def bias(folder, header, netlist):
    """Turn-on of the bias generator with the base bypass capacitors of the passive blocks.

    The stages are its load, with their bases on the bias lines and their collectors on vcc through
    ammeters. Returns the EN-high operating point's stage currents and, for the first window that
    ends with the gain proxy within 0.5 dB of final, time from the EN edge and the gain proxy: the
    product of the stages' currents over their final values, since each stage's gain follows its gm.
    """
    text = Path(netlist).read_text()
    bypass = [line for cell, tap, suffix in BYPASSES for line in bypass_lines(text, cell, tap, suffix)]
    currents = "".join(f"let stage{stage} = i(vc{stage}p) + i(vc{stage}n)\n" for stage in STAGES)
    names = " ".join(f"stage{stage}" for stage in STAGES)
    for window in BIAS_WINDOWS:
        step = window / BIAS_STEPS
        stop = BIAS_EDGE + window
        deck = head("Bias turn-on with the base bypass capacitors", header, netlist) + f"""\
{chr(10).join(bypass)}
{CORE}{resting(*STAGES)}
* supply ramp with EN low; vddop and venop lift the supply and EN for the final operating point
vdd vramp 0 pwl(0 0 20n {{vdd}})
vddop vcc vramp 0
vsupply supply 0 {{vdd}}
rsupply supply 0 1meg
vrail rail 0 1.5
iiref rail iref 100u
cref iref 0 10p
vlevel level 0 {{ven}}
rlevel level 0 1meg
ven ensrc 0 pwl(0 0 {BIAS_EDGE:.6g} 0 {BIAS_EDGE + 0.1e-9:.6g} {{ven}})
venop ensrc2 ensrc 0
ren ensrc2 en 1k
{CONTROL}op
let en_level = v(level)
let vdd_level = v(supply)
alter venop dc = $&en_level
alter vddop dc = $&vdd_level
op
{currents}wrdata bias_final.txt {names}
alter venop dc = 0
alter vddop dc = 0
tran {step:.6g} {stop:.10g} 0 {step:.6g}
{currents}wrdata bias_tran.txt v(en) {names}
.endc
.end
"""
        run_deck(folder, "bias", deck)
        columns, final = read_table(Path(folder) / "bias_final.txt")
        finals = np.array([final[-1, columns.index(f"stage{stage}")] for stage in STAGES])
        if np.any(finals <= 0):
            raise MeasurementError(f"bias_final.txt: stage currents {finals} A, not all positive")
        columns, data = read_table(Path(folder) / "bias_tran.txt")
        time, en = data[:, 0], data[:, columns.index("v(en)")]
        high = np.flatnonzero(en >= 0.5 * en.max())
        if high.size == 0:
            raise MeasurementError("bias_tran.txt: EN never goes high")
        edge = time[high[0]]
        after = time >= edge
        proxy = np.prod([data[after, columns.index(f"stage{stage}")] / final
                         for stage, final in zip(STAGES, finals)], axis=0)
        if abs(20 * math.log10(max(proxy[-1], 1e-12))) < 0.5:
            return {"time": time[after] - edge, "proxy": proxy, "window": window, "finals": finals}
    raise MeasurementError(f"the gain proxy is not within 0.5 dB of its final value after {BIAS_WINDOWS[-1] * 1e9:g} ns of the "
                           "longest bias window, so no turn-on time constant can be fitted")


LAST_TWO_STAGES = f"""\
xis1 c1p c1n b2p b2n vcc vb2 0 dband_interstage1
xis2 c2p c2n b3p b3n vcc vb3 0 dband_interstage2
xout c3p c3n rfout vcc 0 dband_balun_out
{CORE}{bases_on_bias(1)}{SUPPLY}"""


def large_signal(folder, header, netlist, amplitudes):
    """Stages 2 and 3 with their networks driven with a 140 GHz pull current at the stage-1
    collectors, stepped through amplitudes; returns the fundamental of rfout at the end of each step.

    Stage 2 is driven too because it runs two units a side against the output stage's three, and
    at the output stage's 1 dB point it carries a signal current of the order of its own bias
    current. Stage 1 works at the output level less the gain of two stages, so it is left linear.

    The first level is held for two steps and read in the second, because the step from rest rings
    for longer than a step between levels (the two interstage modes beat about 8 periods apart).
    """
    tone, length = stepped([amplitudes[0], *amplitudes], FREQUENCY, LARGE_STEP_PERIODS)
    step = 1 / FREQUENCY / LARGE_STEPS
    text = head("Stages 2 and 3 with their networks, large signal", header, netlist) + f"""\
{LAST_TWO_STAGES}bpullp c1p 0 i = {tone}
bpulln c1n 0 i = -{tone}
rload rfout 0 50
{CONTROL}tran {step:.6g} {(len(amplitudes) + 1) * length:.10g} 0 {step:.6g}
wrdata large.txt v(rfout)
.endc
.end
"""
    run_deck(folder, "large", text)
    _, data = read_table(Path(folder) / "large.txt")
    return step_fundamentals(data[:, 0], data[:, 1], FREQUENCY, length, len(amplitudes) + 1, LARGE_FIT_PERIODS)[1:]


def whole_s21(folder, header, netlist):
    """S-parameters of the whole amplifier from the project's sparam bench, which is rerun here."""
    text = (f"* whole amplifier, S-parameters\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'circuits/dband_amp.spice'}\n{sparam_bench()}")
    run_deck(folder, "whole", text)
    return read_touchstone(Path(folder) / "sparam.s2p")
