"""Ringing after common-mode and differential charge kicks, amplifier with the drawn core wires."""

import sys

import numpy as np

from dband.io import MeasurementError, read_table, report, run_deck
from dband.wires import UNITS, bench_environment, coupling_cards, wired_amplifier

# kicked nodes, in the order of their windows
COMMON = {"vb1": "xamp.vb1", "vb2": "xamp.vb2", "vb3": "xamp.vb3", "vcas1": "xamp.xcore.vcas1",
          "vcas2": "xamp.xcore.vcas2", "vcas3": "xamp.xcore.vcas3", "vcc": "vcc"}
PINS = [f"{kind}{stage}" for stage in UNITS for kind in "bc"]

# Each kick has a window of 500 ps, nearly four times the slowest ringing time constant found
# (about 130 ps), so a decaying response is well down by its late part and an undamped one is not.
# The first swing is read over the first 170 ps, the late one over 330 to 490 ps.
START = 50e-12
WINDOW = 500e-12
FIRST = (0.0, 170e-12)
LATE = (330e-12, 490e-12)

# A pulse of 0.5 ps with 0.25 ps edges: 4 mA gives 2 fC. The differential kicks take a tenth of that,
# because 2 fC across a stage pin pair swings the stage-3 collectors by 0.4 to 0.8 V, far outside
# the small-signal range whose poles the ratio is meant to show.
PULSE = "0 0 {t0:g}p 0 {t1:g}p {current} {t2:g}p {current} {t3:g}p 0"
CURRENT = {"cm": "4m", "dm": "0.4m"}

# Trapezoidal integration, because Gear's own damping hides the very ringing that is looked for:
# with a 0.2 ps step Gear reads a lossless tank's late-over-first ratio as 0.64 at 140 GHz and 0.02
# at 250 GHz. The trapezoidal rule adds no damping at any step: at 0.3 ps it reads a lossless tank
# as 1.00 up to 300 GHz, and a tank whose true ratio is 0.20 as 0.21 to 0.23. A 0.4 ps step keeps a run
# of the extracted three-stage amplifier under 2 minutes a corner on a loaded machine.
STEP = 0.4e-12


def kicks():
    """(name, mode, start) of every kick, common mode first."""
    names = [(name, "cm") for name in COMMON] + [(pin, "dm") for pin in PINS]
    return [(name, mode, START + index * WINDOW) for index, (name, mode) in enumerate(names)]


def pulse(start, mode):
    t0 = round(start * 1e12, 3)
    return f"pwl({PULSE.format(t0=t0, t1=t0 + 0.25, t2=t0 + 0.75, t3=t0 + 1.0, current=CURRENT[mode])})"


def deck(header, netlist, step=STEP):
    sources = []
    for name, mode, start in kicks():
        if mode == "cm":
            sources.append(f"ikick_{name} 0 {COMMON[name]} {pulse(start, mode)}")
        else:
            sources.append(f"ikick_{name} xamp.k{name}n xamp.k{name}p {pulse(start, mode)}")
    stop = START + len(kicks()) * WINDOW
    kick_sources = "\n".join(sources)

    pins = " ".join(f"v(xamp.k{pin}{side})" for pin in PINS for side in "pn")
    nodes = " ".join(f"v({node})" for node in COMMON.values())
    modes = "\n".join(f"let cm_{pin} = (v(xamp.k{pin}p) + v(xamp.k{pin}n)) / 2\n"
                      f"let dm_{pin} = v(xamp.k{pin}p) - v(xamp.k{pin}n)" for pin in PINS)
    kicked = "\n".join(f"let node_{name} = v({node})" for name, node in COMMON.items())
    columns = " ".join([f"cm_{pin}" for pin in PINS] + [f"dm_{pin}" for pin in PINS]
                       + [f"node_{name}" for name in COMMON])
    return f"""* kicks into the amplifier with the drawn core wires
{wired_amplifier(header, netlist)}
xamp rfin rfout vcc 0 iref en dband_amp_wires
{coupling_cards()}
* supply through 100 pH and 0.5 ohm, a short strap to the pad ring
vdd vsup 0 {{vdd}}
lsupply vsup vstrap 100p
rsupply vstrap vcc 0.5

* reference and enable
vrail rail 0 1.5
iiref rail iref 100u
ven ensrc 0 {{ven}}
ren ensrc en 1k

* 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50

* common-mode kicks into each tap and vcas node, then differential ones across each stage pin pair
{kick_sources}

.options method=trap reltol=1e-4
.save {pins} {nodes}

.control
set wr_singlescale
set wr_vecnames
tran {step * 1e12:g}p {stop * 1e12:g}p 0 {step * 1e12:g}p
{modes}
{kicked}
wrdata kick.txt {columns}
.endc
.end
"""


def swing(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 samples from {start * 1e12:g} to {stop * 1e12:g} ps")
    return float(np.ptp(values[inside]))


def measure(path):
    names, data = read_table(path)
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: time ({names[0]}) does not increase")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    last = kicks()[-1][2] + LATE[1]
    if time[-1] < last * (1 - 1e-9):
        raise MeasurementError(f"{path}: the run ends at {time[-1] * 1e9:g} ns, before the last window closes "
                               f"at {last * 1e9:g} ns")

    figures, worst = {}, {"cm": 0.0, "dm": 0.0}
    for name, mode, start in kicks():
        signals = [f"{mode}_{pin}" for pin in PINS] + ([f"node_{name}"] if mode == "cm" else [])
        missing = [signal for signal in signals if signal not in columns]
        if missing:
            raise MeasurementError(f"{path}: no column {', '.join(missing)}")

        # Largest first and largest late swing over the mode's signals, each taken apart. A ratio per
        # signal would divide by the solver noise of a signal that the kick hardly reaches.
        first = max(swing(time, columns[signal], start + FIRST[0], start + FIRST[1]) for signal in signals)
        late = max(swing(time, columns[signal], start + LATE[0], start + LATE[1]) for signal in signals)
        if not first > 0:
            raise MeasurementError(f"{path}: the {name} kick at {start * 1e12:g} ps moves nothing")
        ratio = late / first
        figures[f"{'' if mode == 'cm' else 'dm_'}ring_{name}"] = ratio
        worst[mode] = max(worst[mode], ratio)
    return {"ring_ratio": worst["cm"], "dm_ring_ratio": worst["dm"], **figures}


def main(arguments):
    folder, header, netlist = bench_environment()
    run_deck(folder, "kick", deck(header, netlist))
    return measure(folder / "kick.txt")


if __name__ == "__main__":
    sys.exit(report(main))
