"""Datasheet plots and tables from the last sign-off run."""

import argparse
import csv
import io
import json
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from dband.compression import compression_point
from dband.io import MeasurementError, mean_between, parse_number, read_table, read_text, read_touchstone, report
from dband.settle import enable_windows
from dband.sparam import at_frequency, decibels, mu_factors

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COLOURS = dict(zip(CORNERS, ["tab:blue", "tab:cyan", "tab:purple", "tab:orange", "tab:red"]))

# frequencies and limits
F0 = 140e9
BAND = (100e9, 180e9)
SWEEP = (1e9, 300e9)
S21_LEAST_DB = 12.0
MATCH_MOST_DB = -8.0
WAKE_LIMIT = 20e-9
WAKE_DB = 1.0
MODEL_AGREEMENT_DB = 1.0
OP1DB_LEAST_DBM = -3.0

# wake-up windows
WAKE_SHOWN = 29e-9
FINAL_SPAN = 10e-9

SIZE = (6, 4)
DPI = 100

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CURVE_COLUMNS = ["pin_dbm", "pout_dbm", "gain_db"]
ENVELOPE_COLUMNS = ["time_after_edge_s", "tone_amplitude_v"]
WAKE_COLUMNS = ["v(en)", "ic_c1p", "ic_c1n", "ic_c2p", "ic_c2n", "ic_c3p", "ic_c3n"]
MODEL_RESONATORS = {1: ["1"], 2: ["2a", "2b"], 3: ["3a", "3b"]}
MODEL_KEYS = ([f"{kind}{name}" for names in MODEL_RESONATORS.values() for name in names for kind in "fq"]
              + [f"g{block}" for block in MODEL_RESONATORS]
              + ["zin_re", "zin_im", "zout_re", "zout_im", "vsat", "tau"])


# run folders

def corner_folders(run, bench):
    folders = {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such folder, so bench {bench} has no {corner} run to plot")
        folders[corner] = folder
    return folders


def run_name(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        return f"run folder {run}"
    name = read_json(path).get("name")
    if not isinstance(name, str) or not name:
        raise MeasurementError(f"{path}: no run name in it")
    return f"signoff run signoff/{name}.toml"


def core_netlist(folders):
    """Whether every corner simulated the extracted core, from the first lines of its cells.spice."""
    extracted = ["* dband_core, extracted" in read_text(folder / "cells.spice") for folder in folders.values()]
    if all(extracted):
        return "extracted core"
    if not any(extracted):
        return "schematic core"
    raise MeasurementError(f"{next(iter(folders.values())).parent}: some corners simulated the extracted core "
                           "and some the schematic")


# inputs

def read_json(path):
    # json.dump ends without a newline, so read_text's check for a cut line does not apply
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        content = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasurementError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(content, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    return content


def read_network(path, start, stop):
    network = read_touchstone(path)
    if network.f[0] > start * (1 + 1e-9) or network.f[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: sweep {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz does not "
                               f"cover {start / 1e9:g} to {stop / 1e9:g} GHz")
    return network


def read_csv(path, columns):
    rows = list(csv.reader(io.StringIO(read_text(path))))
    if not rows or [cell.strip() for cell in rows[0]] != columns:
        raise MeasurementError(f"{path}: header is not {','.join(columns)}")
    body = []
    for number, cells in enumerate(rows[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(columns):
            raise MeasurementError(f"{path}:{number}: {len(cells)} cells where the header names {len(columns)}")
        body.append((number, [cell.strip() for cell in cells]))
    if not body:
        raise MeasurementError(f"{path}: header but no rows")
    return body


def read_curve(path):
    rows = read_csv(path, CURVE_COLUMNS)
    pin, pout, gain = np.array([[parse_number(cell, f"{path}:{number}") for cell in cells]
                                for number, cells in rows]).T
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"{path}: input power does not rise from row to row")
    worst = int(np.argmax(np.abs(pout - pin - gain)))
    if abs(pout[worst] - pin[worst] - gain[worst]) > 1e-3:
        raise MeasurementError(f"{path}: gain {gain[worst]:g} dB is not pout - pin at {pin[worst]:g} dBm in")
    return pin, pout, gain


def curve(path, colour, style):
    """Curve, its small-signal gain and its 1 dB point, with the same settings as the benches."""
    pin, pout, gain = read_curve(path)
    try:
        small_signal, input_point, output_point, _ = compression_point(pin, gain, 3, 0.1)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return pin, pout, gain, colour, style, (small_signal, input_point, output_point)


def read_values(path):
    entries = []
    seen = set()
    for number, (row, where, value, unit, netlist) in read_csv(path, VALUES_COLUMNS):
        if not row or not where:
            raise MeasurementError(f"{path}:{number}: empty row or where")
        if (row, where) in seen:
            raise MeasurementError(f"{path}:{number}: {row} at {where} appears twice")
        seen.add((row, where))
        entries.append({"row": row, "where": where, "value": parse_number(value, f"{path}:{number}"),
                        "unit": unit, "netlist": netlist})
    return entries


def read_parameters(path, corner):
    content = read_json(path)
    if not isinstance(content.get("values"), dict):
        raise MeasurementError(f"{path}: no values object")
    if content.get("corner") != corner:
        raise MeasurementError(f"{path}: fitted at corner {content.get('corner')}, found in the {corner} folder")
    values = {}
    for key in MODEL_KEYS:
        if key not in content["values"]:
            raise MeasurementError(f"{path}: no value {key}")
        values[key] = parse_number(str(content["values"][key]), f"{path}: {key}")
    return values


def stage_wakeup(path):
    """Stage currents over their final values against time from the first EN edge, and that edge."""
    names, data = read_table(path)
    missing = [name for name in WAKE_COLUMNS if name not in names[1:]]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time ({names[0]}) does not increase")
    column = {name: data[:, names.index(name)] for name in WAKE_COLUMNS}
    if column["v(en)"].max() <= 0:
        raise MeasurementError(f"{path}: v(en) never goes high")
    windows, _ = enable_windows(time, column["v(en)"])
    if not windows:
        raise MeasurementError(f"{path}: v(en) has no rising edge")
    edge, stop = windows[0]
    if stop - edge < WAKE_SHOWN + FINAL_SPAN:
        raise MeasurementError(f"{path}: the enable window from {edge * 1e9:.4g} ns is {(stop - edge) * 1e9:.4g} ns "
                               f"long, too short for {WAKE_SHOWN * 1e9:g} ns and a final value")

    # final value: mean over the last 10 ns of the window
    stages = {}
    for stage, pair in (("stage 1", ("ic_c1p", "ic_c1n")), ("stage 2", ("ic_c2p", "ic_c2n")), ("stage 3", ("ic_c3p", "ic_c3n"))):
        current = column[pair[0]] + column[pair[1]]
        final = mean_between(time, current, stop - FINAL_SPAN, stop)
        if final <= 0:
            raise MeasurementError(f"{path}: {stage} current ends at {final:.4g} A, not a positive final value")
        stages[stage] = current / final
    shown = (time >= edge) & (time <= edge + WAKE_SHOWN)
    return time[shown] - edge, {stage: values[shown] for stage, values in stages.items()}, edge


def envelope_wakeup(path):
    """Model output tone over its final value in dB, against time from the EN edge."""
    names, data = read_table(path)
    if names != ENVELOPE_COLUMNS:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(ENVELOPE_COLUMNS)}")
    time, level = data.T
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if time[-1] < WAKE_SHOWN + FINAL_SPAN:
        raise MeasurementError(f"{path}: ends {time[-1] * 1e9:.4g} ns after the edge, too short for "
                               f"{WAKE_SHOWN * 1e9:g} ns and a final value")
    final = mean_between(time, level, time[-1] - FINAL_SPAN, time[-1])
    if final <= 0:
        raise MeasurementError(f"{path}: the tone ends at {final:.4g} V, not a positive final value")
    shown = time <= WAKE_SHOWN
    return time[shown], 20 * np.log10(np.maximum(level[shown], 1e-30) / final)


# tables

def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.3e}"
    return text


def impedance(real, imaginary):
    sign = "-" if imaginary < 0 else "+"
    return f"{number(real)} {sign} j{number(abs(imaginary))}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def parameters_table(parameters):
    header = ["Corner", "Resonators, GHz (Q), by stage", "g1 (A/V)", "g2 (A/A)", "g3 (V/A)", "Zin at 140 GHz (ohm)",
              "Zout at 140 GHz (ohm)", "vsat (V)", "tau (ns)"]
    rows = []
    for corner, p in parameters.items():
        resonators = "; ".join(", ".join(f"{number(p['f' + name] / 1e9)} ({number(p['q' + name])})" for name in names)
                               for names in MODEL_RESONATORS.values())
        rows.append([corner, resonators, *(number(p[f"g{block}"]) for block in MODEL_RESONATORS),
                     impedance(p["zin_re"], p["zin_im"]), impedance(p["zout_re"], p["zout_im"]),
                     number(p["vsat"]), number(p["tau"] * 1e9)])
    return markdown(header, rows)


def sample_corner(where):
    words = where.split()
    if len(words) == 3 and words[0] in CORNERS and words[1] == "sample" and words[2].isdigit():
        return words[0]
    return None


def summary(row, entries):
    """Least, typical and greatest value of one row, and where it was measured."""
    values = np.array([entry["value"] for entry in entries])
    places = [entry["where"] for entry in entries]
    corners = [where for where in places if where in CORNERS]
    samples = [where for where in places if sample_corner(where)]
    others = len(places) - len(corners) - len(samples)
    if bool(corners) + bool(samples) + bool(others) > 1:
        raise MeasurementError(f"values of {row} mix corners, mismatch samples and other places")

    if samples:
        typical = [entry["value"] for entry in entries if sample_corner(entry["where"]) == "tt"]
        sampled = sorted({sample_corner(where) for where in samples}, key=CORNERS.index)
        where = f"{len(samples)} samples at {len(sampled)} corners" if len(sampled) > 1 else \
            f"{len(samples)} samples at {sampled[0]}"
        return values.min(), np.mean(typical) if typical else None, values.max(), where
    if corners:
        typical = [entry["value"] for entry in entries if entry["where"] == "tt"]
        where = f"{len(corners)} corners" if len(corners) > 1 else corners[0]
        return values.min(), typical[0] if typical else None, values.max(), where

    # a value at no corner (an area, say) holds at every corner
    return values.min(), values[0] if len(values) == 1 else None, values.max(), ", ".join(places)


def values_table(entries):
    rows = {}
    for entry in entries:
        rows.setdefault(entry["row"], []).append(entry)
    table = []
    for row, group in rows.items():
        units = {entry["unit"] for entry in group}
        if len(units) > 1:
            raise MeasurementError(f"values of {row} are in different units ({', '.join(sorted(units))})")
        least, typical, greatest, where = summary(row, group)
        netlists = " and ".join(sorted({entry["netlist"] for entry in group}))
        table.append([row, number(least), "" if typical is None else number(typical), number(greatest),
                      units.pop(), netlists, where])
    return markdown(["Row", "Min", "Typical (tt)", "Max", "Unit", "Netlist", "Measured at"], table)


def tables(parameters, entries):
    return "\n".join([
        "## Model parameters", "",
        "Fitted at each corner by the model bench. The port impedances are the fitted values at 140 GHz.", "",
        parameters_table(parameters), "",
        "## Sign-off values", "",
        "Min and max are taken over every corner (or mismatch sample) at which the row is measured. Typical is "
        "the tt value, and for mismatch rows the mean of the tt samples.", "",
        values_table(entries), ""])


# plots

def figure(rows=1, columns=1, **options):
    fig = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(fig)
    return fig, fig.subplots(rows, columns, **options)


def finish(fig, title, footnote, path):
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, footnote, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)


def in_band(network):
    inside = (network.f >= BAND[0]) & (network.f <= BAND[1])
    return network.f[inside] / 1e9, network.s[inside]


def plot_sparam(networks, footnote, path):
    fig, axes = figure(1, 3, sharex=True)
    panels = [("|S21|", 1, 0, S21_LEAST_DB), ("|S11|", 0, 0, MATCH_MOST_DB), ("|S22|", 1, 1, MATCH_MOST_DB)]
    for axis, (label, out, into, limit) in zip(axes, panels):
        for corner, network in networks.items():
            frequency, s = in_band(network)
            axis.plot(frequency, decibels(s[:, out, into]), color=COLOURS[corner], lw=1, label=corner)
            at_f0 = at_frequency(network.f, decibels(network.s[:, out, into]), F0)
            axis.plot(F0 / 1e9, at_f0, "o", color=COLOURS[corner], ms=3)
        axis.axhline(limit, color="k", ls="--", lw=0.8)
        axis.axvline(F0 / 1e9, color="0.6", ls=":", lw=0.8)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB", fontsize=8)
    axes[0].legend(fontsize=6, loc="lower center")
    finish(fig, "S-parameters, limits dashed, 140 GHz marked", footnote, path)


def plot_mu(networks, footnote, path):
    fig, axis = figure()
    for corner, network in networks.items():
        axis.plot(network.f / 1e9, np.minimum(*mu_factors(network.s)), color=COLOURS[corner], lw=1, label=corner)
    axis.axhline(1.0, color="k", ls="--", lw=0.8, label="mu = 1")
    axis.set_xlim(SWEEP[0] / 1e9, SWEEP[1] / 1e9)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("least of mu and mu'", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(fig, "Stability factor mu, enabled", footnote, path)


def plot_wakeup(stages, envelopes, edge, footnote, path):
    fig, (left, right) = figure(1, 2, sharex=True)
    for corner, (time, currents, _) in stages.items():
        left.plot(time * 1e9, currents["stage 1"], color=COLOURS[corner], lw=1, label=corner)
        left.plot(time * 1e9, currents["stage 2"], color=COLOURS[corner], lw=1, ls="--")
        left.plot(time * 1e9, currents["stage 3"], color=COLOURS[corner], lw=1, ls=":")
    left.plot([], [], color="0.4", lw=1, label="stage 1")
    left.plot([], [], color="0.4", lw=1, ls="--", label="stage 2")
    left.plot([], [], color="0.4", lw=1, ls=":", label="stage 3")
    left.set_ylabel("collector current / final", fontsize=8)
    left.set_title("transistors", fontsize=9)
    left.legend(fontsize=6, loc="lower right")

    for corner, (time, level_db) in envelopes.items():
        right.plot(time * 1e9, level_db, color=COLOURS[corner], lw=1, label=corner)
    right.axhspan(-WAKE_DB, WAKE_DB, color="tab:green", alpha=0.15, label=f"{WAKE_DB:g} dB band")
    right.set_ylim(-10, 3)
    right.set_ylabel("output tone / final (dB)", fontsize=8)
    right.set_title("model, 140 GHz tone", fontsize=9)
    right.legend(fontsize=6, loc="lower right")

    for axis in (left, right):
        axis.axvline(WAKE_LIMIT * 1e9, color="k", ls="--", lw=0.8)
        axis.set_xlim(0, WAKE_SHOWN * 1e9)
        axis.set_xlabel("time from EN edge (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    finish(fig, f"Wake-up after the EN edge at {edge * 1e9:.0f} ns, {WAKE_LIMIT * 1e9:g} ns limit dashed",
           footnote, path)


def plot_model(models, wholes, footnote, path):
    fig, (left, right) = figure(1, 2, sharex=True)
    for corner in CORNERS:
        frequency, whole = in_band(wholes[corner])
        model_frequency, model = in_band(models[corner])
        left.plot(frequency, decibels(whole[:, 1, 0]), color=COLOURS[corner], lw=1, label=corner)
        left.plot(model_frequency, decibels(model[:, 1, 0]), color=COLOURS[corner], lw=1, ls="--")
        difference = np.interp(frequency, model_frequency, decibels(model[:, 1, 0])) - decibels(whole[:, 1, 0])
        right.plot(frequency, difference, color=COLOURS[corner], lw=1)
    left.plot([], [], color="0.4", lw=1, label="transistors")
    left.plot([], [], color="0.4", lw=1, ls="--", label="model")
    left.set_ylabel("|S21| (dB)", fontsize=8)
    left.legend(fontsize=6, ncol=2)

    # the agreement is judged at 140 GHz alone
    for limit in (-MODEL_AGREEMENT_DB, MODEL_AGREEMENT_DB):
        right.plot([F0 / 1e9 - 3, F0 / 1e9 + 3], [limit, limit], color="k", ls="--", lw=0.8)
    right.set_ylabel("model less transistors (dB)", fontsize=8)
    right.set_ylim(-6, 6)
    for axis in (left, right):
        axis.axvline(F0 / 1e9, color="0.6", ls=":", lw=0.8)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    finish(fig, f"|S21| of the model and of the transistors, {MODEL_AGREEMENT_DB:g} dB limit at 140 GHz dashed",
           footnote, path)


def plot_compression(curves, footnote, path):
    fig, (left, right) = figure(1, 2, sharex=True)
    for label, (pin, pout, gain, colour, style, (small_signal, input_point, output_point)) in curves.items():
        left.plot(pin, pout, color=colour, lw=1, ls=style, label=label)
        left.plot(input_point, output_point, "o", color=colour, ms=4)
        right.plot(pin, gain, color=colour, lw=1, ls=style, label=label)
        right.plot(input_point, small_signal - 1, "o", color=colour, ms=4)
    left.axhline(OP1DB_LEAST_DBM, color="k", ls="--", lw=0.8, label="stretch limit")
    left.set_ylabel("output power (dBm)", fontsize=8)
    left.legend(fontsize=6)
    right.set_ylabel("gain (dB)", fontsize=8)
    right.legend(fontsize=6)
    for axis in (left, right):
        axis.set_xlabel("available input power (dBm)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    finish(fig, f"Compression at 140 GHz, 1 dB points marked, {OP1DB_LEAST_DBM:g} dBm output limit dashed", footnote, path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m dband.datasheet", description=__doc__)
    parser.add_argument("--run", default="build/signoff/dband_amp", help="sign-off run folder")
    parser.add_argument("--compression", default="build/compression_run/compression.csv",
                        help="transistor compression curve at tt (pin_dbm,pout_dbm,gain_db)")
    parser.add_argument("--out", default="doc/plots", help="folder of the PNG files and tables.md")
    options = parser.parse_args(arguments)
    run = Path(options.run)
    if not run.is_dir():
        raise MeasurementError(f"{run}: no such run folder")
    name = run_name(run)

    # every input is read before anything is written
    sparam = corner_folders(run, "sparam")
    wakeup = corner_folders(run, "wakeup")
    model = corner_folders(run, "model")
    model_compression = corner_folders(run, "model_compression")
    networks = {corner: read_network(folder / "sparam.s2p", *SWEEP) for corner, folder in sparam.items()}
    stages = {corner: stage_wakeup(folder / "wakeup_tran.txt") for corner, folder in wakeup.items()}
    envelopes = {corner: envelope_wakeup(folder / "wake_envelope.txt") for corner, folder in model.items()}
    models = {corner: read_network(folder / "model.s2p", *BAND) for corner, folder in model.items()}
    wholes = {corner: read_network(folder / "sparam.s2p", *BAND) for corner, folder in model.items()}
    parameters = {corner: read_parameters(folder / "parameters.json", corner) for corner, folder in model.items()}
    entries = read_values(run / "spec" / "values.csv")

    curves = {}
    for corner, folder in model_compression.items():
        curves[f"model {corner}"] = curve(folder / "model_compression.csv", COLOURS[corner], "--")
    transistors = Path(options.compression)
    compression_note = f"model: {name}, bench model_compression, every corner"
    if transistors.is_file():
        curves["transistors tt"] = curve(transistors, COLOURS["tt"], "-")
        compression_note += "; transistors: make compression, tt"
    else:
        print(f"note: {transistors}: no transistor compression curve, so compression.png shows the model alone",
              file=sys.stderr)
        compression_note += f"; no transistor curve ({transistors} missing)"

    sparam_note = f"{name}, {core_netlist(sparam)}, every corner"
    wakeup_note = f"{name}: transistors ({core_netlist(wakeup)}) and model, every corner"
    model_note = f"{name}, bench model ({core_netlist(model)}), every corner"
    text = tables(parameters, entries)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_sparam(networks, sparam_note, out / "sparam.png")
    plot_mu(networks, sparam_note, out / "mu.png")
    plot_wakeup(stages, envelopes, stages["tt"][2], wakeup_note, out / "wakeup.png")
    plot_model(models, wholes, model_note, out / "model.png")
    plot_compression(curves, compression_note, out / "compression.png")
    source = name if name.endswith(str(run)) else f"{name} ({run})"
    (out / "tables.md").write_text(f"Generated by `python3 -m dband.datasheet` from {source}.\n\n{text}")
    print(text, end="")
    return {}


if __name__ == "__main__":
    sys.exit(report(main))
