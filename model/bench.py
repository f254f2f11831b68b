"""Model bench at one corner: block runs, fit, OpenVAF, model runs and the whole amplifier's S21."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from dband.compression import compression_point
from dband.io import MeasurementError, read_table, read_touchstone, report, run_deck
from dband.tone import dbm, fundamental, peak, step_fundamentals, stepped
from model import blocks, fit

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model/dband_amp.va"

FREQUENCY = fit.FREQUENCY
PERIOD = 1 / FREQUENCY

# stage-2 drive, as linear output power into 50 ohm
LARGE_DBM = np.arange(-12.0, 12.01, 2.0)

# Gear needs about 160 steps a period at 140 GHz; at 32 it damps the resonators by 0.75 dB.
STEPS_PER_PERIOD = 160

# model wake-up: tone level, EN edge and run after the edge
WAKE_TONE_DBM = -40.0
WAKE_EDGE = 1e-9
WAKE_RUN = 60e-9

# model compression: available input power steps, periods a step, periods read at its end
SWEEP_DBM = np.arange(-40.0, 6.01, 1.0)
SWEEP_PERIODS = 30
SWEEP_READ = 10


def compile_model(folder):
    target = Path(folder) / "dband_amp.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}; see openvaf.log")
    return target


def model_deck(header, title, osdi, card, body, control):
    return f"""* {title}
.include {header}
{card}
namp rfin rfout en 0 dband_amp_fit
{body}
.options method=gear reltol=1e-4
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def source_amplitude(available_dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return 2 * peak(available_dbm, fit.REFERENCE)


def model_sparameters(folder, header, osdi, card):
    body = """ven ensrc 0 {ven}
ren ensrc en 1k
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50"""
    control = "op\nsp lin 300 1e9 300e9\nlet Rbase = 50\nwrs2p model.s2p"
    run_deck(folder, "model_sparam", model_deck(header, "Model S-parameters", osdi, card, body, control))
    return read_touchstone(Path(folder) / "model.s2p")


def envelope(time, values, start, count):
    """Fundamental amplitude over each of count periods from start."""
    return np.array([abs(fundamental(time, values, FREQUENCY, start + index * PERIOD, 1)) for index in range(count)])


def model_wakeup(folder, header, osdi, card):
    """Time from the EN edge until the output tone stays within 1 dB of its level with EN held high."""
    amplitude = source_amplitude(WAKE_TONE_DBM)
    step = PERIOD / STEPS_PER_PERIOD
    stop = WAKE_EDGE + WAKE_RUN
    tone = f"""vsource source 0 dc 0 sin(0 {amplitude:.6g} {FREQUENCY:.6g})
rsource source rfin 50
rload rfout 0 50"""

    # steady state: EN high from the start
    body = f"ven ensrc 0 {{ven}}\nren ensrc en 1k\n{tone}"
    control = f"tran {step:.6g} {40 * PERIOD:.10g} 0 {step:.6g}\nwrdata steady.txt v(rfout)"
    run_deck(folder, "model_steady", model_deck(header, "Model tone, EN high", osdi, card, body, control))
    _, data = read_table(Path(folder) / "steady.txt")
    steady = abs(fundamental(data[:, 0], data[:, 1], FREQUENCY, 20 * PERIOD, 20))

    # wake-up: 100 ps EN edge through 1 kohm
    body = (f"ven ensrc 0 pwl(0 0 {WAKE_EDGE:.6g} 0 {WAKE_EDGE + 100e-12:.6g} {{ven}})\n"
            f"ren ensrc en 1k\n{tone}")
    control = f"tran {step:.6g} {stop:.10g} 0 {step:.6g}\nwrdata wake.txt v(en) v(rfout)"
    run_deck(folder, "model_wake", model_deck(header, "Model wake-up with a 140 GHz tone", osdi, card, body, control))
    _, data = read_table(Path(folder) / "wake.txt")
    time, en, output = data[:, 0], data[:, 1], data[:, 2]
    high = np.flatnonzero(en >= 0.5 * en.max())
    if high.size == 0:
        raise MeasurementError("wake.txt: EN never goes high")
    edge = time[high[0]]

    count = int((time[-1] - edge) / PERIOD)
    level = envelope(time, output, edge, count)
    error_db = 20 * np.log10(np.maximum(level, 1e-30) / steady)
    outside = np.flatnonzero(np.abs(error_db) > fit.WAKE_DB)
    np.savetxt(Path(folder) / "wake_envelope.txt", np.column_stack([np.arange(count) * PERIOD, level]),
               header="time_after_edge_s tone_amplitude_v", comments="")
    if outside.size and outside[-1] == count - 1:
        # the tone is still outside at the end, so the run's length is a lower bound
        print(f"note: the model's tone is {error_db[-1]:.2f} dB from steady state when the run ends "
              f"{(time[-1] - edge) * 1e9:.4g} ns after the EN edge; wakeup_ns is a lower bound", file=sys.stderr)
        return (time[-1] - edge) * 1e9
    return 0.0 if outside.size == 0 else (outside[-1] + 1) * PERIOD * 1e9


def model_compression(folder, header, osdi, card):
    """Output power against available input power, a step each, and the output 1 dB point."""
    tone, length = stepped([source_amplitude(level) for level in SWEEP_DBM], FREQUENCY, SWEEP_PERIODS)
    body = f"""ven ensrc 0 {{ven}}
ren ensrc en 1k
bsource source 0 v = {tone}
rsource source rfin 50
rload rfout 0 50"""
    step = PERIOD / STEPS_PER_PERIOD
    control = f"tran {step:.6g} {len(SWEEP_DBM) * length:.10g} 0 {step:.6g}\nwrdata sweep.txt v(rfout)"
    run_deck(folder, "model_sweep", model_deck(header, "Model compression sweep at 140 GHz", osdi, card, body, control))
    _, data = read_table(Path(folder) / "sweep.txt")
    outputs = step_fundamentals(data[:, 0], data[:, 1], FREQUENCY, length, len(SWEEP_DBM), SWEEP_READ)
    output_dbm = np.array([dbm(value) for value in outputs])
    np.savetxt(Path(folder) / "model_compression.csv", np.column_stack([SWEEP_DBM, output_dbm, output_dbm - SWEEP_DBM]),
               delimiter=",", header="pin_dbm,pout_dbm,gain_db", comments="")
    _, ip1db, op1db, _ = compression_point(SWEEP_DBM, output_dbm - SWEEP_DBM, 3, 0.1)
    return op1db, ip1db


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not folder.is_dir() or not header or not netlist or not corner:
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set by the bench")
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())

    # block runs
    stage1 = blocks.stage1(folder, header, netlist)
    stage2 = blocks.stage2(folder, header, netlist)
    bias = blocks.bias(folder, header, netlist)
    small_signal = abs(fit.at(stage2["frequency"], stage2["transfer"]))
    pulls = np.array([peak(level, fit.REFERENCE) / small_signal for level in LARGE_DBM])
    large = {"pulls": pulls, "outputs": blocks.large_signal(folder, header, netlist, pulls)}

    # fit and the parameter set
    values, residuals = fit.parameters(stage1, stage2, bias, large, corner)
    card = fit.card(values, "dband_amp_fit", f"Generated by model/bench.py from the block runs at {corner} "
                    "(bench model of signoff/dband_amp.toml)")
    (folder / f"dband_amp_{corner}.model").write_text(card)
    (folder / "parameters.json").write_text(json.dumps({"corner": corner, "values": values, "residuals": residuals,
                                                        "bias_window_ns": bias["window"] * 1e9}, indent=1))

    # the model against the transistors
    osdi = compile_model(folder)
    model = model_sparameters(folder, header, osdi, card)
    whole = blocks.whole_s21(folder, header, netlist)
    s21_model = 20 * math.log10(abs(fit.at(model.f, model.s[:, 1, 0])))
    s21_whole = 20 * math.log10(abs(fit.at(whole.f, whole.s[:, 1, 0])))
    wakeup = model_wakeup(folder, header, osdi, card)
    op1db, ip1db = model_compression(folder, header, osdi, card)

    figures = {"s21_error_db": abs(s21_model - s21_whole), "wakeup_ns": wakeup, "op1db_dbm": op1db,
               "ip1db_dbm": ip1db, "s21_model_db": s21_model, "s21_transistors_db": s21_whole,
               "tau_ns": values["tau"] * 1e9, "f1_ghz": values["f1"] / 1e9, "q1": values["q1"],
               "f2_ghz": values["f2"] / 1e9, "q2": values["q2"], "vsat_v": values["vsat"]}
    figures.update(residuals)
    return figures


if __name__ == "__main__":
    sys.exit(report(main))
