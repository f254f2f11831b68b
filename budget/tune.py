"""Search of the tuning capacitors of the four networks over the corners.

The sparam deck of each corner, as signoff writes it with the extracted core and the coupling
between the coils, is run again with the capacitor sizes changed in its copy of the passive blocks.
The search raises S21 at 140 GHz at slow_hot while it keeps the 3 dB band, S11 and S22 round
140 GHz at every corner, then prints what it fixed and what it traded, and the stage-2 balance
of the result on its own draw of mismatch seeds.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import scipy.optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dband.io import MeasurementError, read_touchstone  # noqa: E402
from dband.sparam import measure  # noqa: E402

CONFIG = "signoff/dband_amp.toml"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")

# (block file, instance, what it tunes); each is a square cap_cmim
CAPACITORS = [
    ("dband_balun_in", "xctune", "input"),
    ("dband_balun_in", "xcbase", "stage-1 bases"),
    ("dband_interstage1", "xcprim", "stage-1 collectors"),
    ("dband_interstage2", "xcprim", "stage-2 collectors"),
    ("dband_interstage2", "xctune", "stage-3 bases"),
    ("dband_balun_out", "xcdiff", "stage-3 collectors"),
    ("dband_balun_out", "xctune", "output secondary"),
    ("dband_balun_out", "xcpad", "output pad"),
]
LEAST_SIDE = 1.14      # cap_cmim's least width (SG13G2 Layout Rules, MIM.a)
LARGEST_SIDE = 6.0

# the search's own sweep, 1 GHz steps round the band
SWEEP = "sp lin 81 100e9 180e9"

# Aims with margin: the band edges 3.5 GHz clear of 140 GHz, which a 5 percent shift of every coil
# takes up, and the matches 2 dB inside the specification's -8 dB
BAND_MARGIN = 3.5
MATCH_AIM = -10.0
CHANNEL_AIM = -8.5

# the stage-2 balance of the result, on a draw of seeds that no CI row uses
BALANCE_SEED = 2
BALANCE_SAMPLES = 20
BALANCE_CORNERS = ("slow_cold", "fast_hot")


def read_size(text, block, instance):
    block_text = subcircuit(text, block)
    match = re.search(rf"^{instance} \S+ \S+ cap_cmim w=([0-9.]+)u l=([0-9.]+)u\s*$", block_text, re.M)
    if not match:
        raise MeasurementError(f"{block} has no square cap_cmim {instance}")
    if match.group(1) != match.group(2):
        raise MeasurementError(f"{block} {instance} is not square")
    return float(match.group(1))


def subcircuit(text, block):
    match = re.search(rf"^\.subckt {block} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise MeasurementError(f"no subcircuit {block}")
    return match.group(0)


def set_sizes(text, sizes):
    """The netlist text with each tuning capacitor at its new side (um)."""
    for (block, instance, _), side in zip(CAPACITORS, sizes):
        old = subcircuit(text, block)
        new, count = re.subn(rf"^({instance} \S+ \S+ cap_cmim) w=[0-9.]+u l=[0-9.]+u\s*$",
                             rf"\1 w={side:.2f}u l={side:.2f}u", old, flags=re.M)
        if count != 1:
            raise MeasurementError(f"{block} {instance}: {count} lines match")
        text = text.replace(old, new)
    return text


def capacitance_ff(side):
    # the kit's typical cap_cmim area capacitance; its edge term is below a femtofarad per metre
    return 1.5 * side * side


def base_runs(folder, schematic=False):
    """signoff's sparam deck at every corner, for the trials to copy."""
    decks = {}

    def one(corner):
        out = folder / "base" / corner
        command = ["signoff", "sim", CONFIG, "sparam", "--corner", corner, "--out", str(out), "-j", "1"]
        result = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
        run = out / "spec" / "sparam" / corner
        if not (run / "run.sp").exists() or not (run / "cells.spice").exists():
            raise MeasurementError(f"signoff sim sparam at {corner} left no deck:\n{result.stdout}{result.stderr}")
        return corner, run

    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        for corner, run in pool.map(one, CORNERS):
            decks[corner] = run
    return decks


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.exists():
        raise MeasurementError(f"no {kit}")
    return kit


class Trials:
    def __init__(self, folder, decks):
        self.folder, self.decks = folder, decks
        self.cells = {corner: (run / "cells.spice").read_text() for corner, run in decks.items()}
        self.count = 0

    def deck(self, corner, sweep, scale):
        text = (self.decks[corner] / "run.sp").read_text()
        if sweep:
            text, count = re.subn(r"^sp lin .*$", SWEEP, text, flags=re.M)
            if count != 1:
                raise MeasurementError(f"the sparam deck at {corner} has {count} sp lines")
        text, count = re.subn(r"^\.param coupling=\S+$", f".param coupling={scale:g}", text, flags=re.M)
        if not count:
            raise MeasurementError(f"the sparam deck at {corner} sets no coupling")
        return text

    def run(self, sizes, sweep=True, scale=1.0, corners=CORNERS):
        """Figures of dband.sparam at the corners for these sizes, with the coupling scaled."""
        self.count += 1
        folder = self.folder / "trials" / str(self.count)

        def one(corner):
            where = folder / corner
            where.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit(), where / ".spiceinit")
            (where / "cells.spice").write_text(set_sizes(self.cells[corner], sizes))
            (where / "run.sp").write_text(self.deck(corner, sweep, scale))
            environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True,
                                    env=environment)
            if result.returncode != 0 or not (where / "sparam.s2p").exists():
                raise MeasurementError(f"ngspice failed at {corner} in {where}")
            network = read_touchstone(where / "sparam.s2p")
            start, stop = (100e9, 180e9) if sweep else (1e9, 300e9)
            return corner, measure(network, 140e9, start, stop)

        with concurrent.futures.ThreadPoolExecutor(len(corners)) as pool:
            figures = dict(pool.map(one, corners))
        shutil.rmtree(folder)
        return figures


def cost(figures):
    """Least S21 of the corners to raise, and the misses against the aims, in dB and GHz."""
    least = min(figure["s21_db"] for figure in figures.values())
    misses = 0.0
    for figure in figures.values():
        misses += 3 * max(0.0, figure["band_low_ghz"] - (140 - BAND_MARGIN))
        misses += 3 * max(0.0, (140 + BAND_MARGIN) - figure["band_high_ghz"])
        misses += 2 * max(0.0, figure["s11_db"] - MATCH_AIM) + 2 * max(0.0, figure["s22_db"] - MATCH_AIM)
        misses += max(0.0, figure["s11_band_db"] - CHANNEL_AIM) + 0.5 * max(0.0, figure["s22_band_db"] - CHANNEL_AIM)
    return -least + misses


def table(figures, title):
    print(f"\n{title}")
    print("| Corner | S21 (dB) | band (GHz) | S11 (dB) | S22 (dB) | worst S11, S22 over 135 to 145 GHz (dB) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        figure = figures[corner]
        print(f"| {corner} | {figure['s21_db']:.2f} | {figure['band_low_ghz']:.1f} to {figure['band_high_ghz']:.1f} "
              f"| {figure['s11_db']:.2f} | {figure['s22_db']:.2f} | {figure['s11_band_db']:.2f}, {figure['s22_band_db']:.2f} |")


def balance(folder, schematic=False):
    """Mean, sigma and mean plus three sigma of the stage-2 imbalance on the search's own seeds."""
    results = {}
    for corner in BALANCE_CORNERS:
        out = folder / "balance" / corner
        subprocess.run(["signoff", "sim", CONFIG, "imbalance", "--corner", corner, "--samples", str(BALANCE_SAMPLES),
                        "--seed", str(BALANCE_SEED), "--out", str(out), "-j", "4"] + (["--schematic"] if schematic else []),
                       cwd=ROOT, capture_output=True)
        logs = sorted((out / "spec" / "imbalance").glob("*/run.log"))
        values = {"gain_db": [], "phase_deg": []}
        for log in logs:
            text = log.read_text()
            for name in values:
                match = re.search(rf"^{name} = (\S+)", text, re.M)
                if match:
                    values[name].append(float(match.group(1)))
        if len(values["gain_db"]) != BALANCE_SAMPLES or len(values["phase_deg"]) != BALANCE_SAMPLES:
            raise MeasurementError(f"imbalance at {corner}: {len(logs)} runs, not {BALANCE_SAMPLES} with figures")
        results[corner] = {name: (np.mean(data), np.std(data, ddof=1)) for name, data in values.items()}
    return results


def write_sizes(sizes):
    """Set the sizes, and the fF of the comment above each capacitor, in the block files."""
    for (block, instance, _), side in zip(CAPACITORS, sizes):
        path = ROOT / "circuits" / f"{block}.spice"
        lines = path.read_text().split("\n")
        for index, line in enumerate(lines):
            if re.match(rf"^{instance} \S+ \S+ cap_cmim ", line):
                lines[index] = re.sub(r"w=[0-9.]+u l=[0-9.]+u", f"w={side:.2f}u l={side:.2f}u", line)
                if index and lines[index - 1].startswith("*"):
                    lines[index - 1] = re.sub(r"\b[0-9.]+ fF\b", f"{capacitance_ff(side):.1f} fF", lines[index - 1])
        path.write_text("\n".join(lines))


def main(arguments):
    parser = argparse.ArgumentParser(description="search the tuning capacitors over the corners")
    parser.add_argument("--evaluations", type=int, default=240, help="trials of the search")
    parser.add_argument("--write", action="store_true", help="write the sizes found into circuits/")
    parser.add_argument("--folder", default="build/tune")
    parser.add_argument("--schematic", action="store_true", help="the schematics even where there is a layout")
    options = parser.parse_args(arguments)

    folder = ROOT / options.folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    decks = base_runs(folder, options.schematic)
    text = next(iter(decks.values())).joinpath("cells.spice").read_text()
    start = np.array([read_size(text, block, instance) for block, instance, _ in CAPACITORS])
    trials = Trials(folder, decks)

    before = trials.run(start)
    table(before, "Present sizes, search sweep")

    def objective(sizes):
        if np.any(sizes < LEAST_SIDE) or np.any(sizes > LARGEST_SIDE):
            return 1e3
        return cost(trials.run(sizes))

    simplex = [start] + [start * np.where(np.arange(len(start)) == index, 1.15, 1.0) for index in range(len(start))]
    found = scipy.optimize.minimize(objective, start, method="Nelder-Mead",
                                    options={"maxfev": options.evaluations, "initial_simplex": simplex,
                                             "xatol": 0.01, "fatol": 0.01})
    sizes = np.round(found.x, 2)
    after = trials.run(sizes)
    table(after, f"Sizes found after {trials.count} trials, search sweep")

    print("\n| Capacitor | Tunes | Side before, after (um) | C before, after (fF) |")
    print("|---|---|---|---|")
    for (block, instance, role), old, new in zip(CAPACITORS, start, sizes):
        print(f"| {block} {instance} | {role} | {old:.2f}, {new:.2f} | {capacitance_ff(old):.1f}, {capacitance_ff(new):.1f} |")

    # what the result trades: the whole sweep for mu, and the balance on the search's own seeds
    whole = trials.run(sizes, sweep=False)
    print("\nLeast mu, 1 to 300 GHz: " + ", ".join(f"{corner} {whole[corner]['mu_min']:.4f}" for corner in CORNERS))
    print("Cost before and after: " + f"{cost(before):.3f}, {cost(after):.3f}")
    if options.write:
        write_sizes(sizes)
        print("tune: sizes written into circuits/")
        for corner, result in balance(folder, options.schematic).items():
            gain, phase = result["gain_db"], result["phase_deg"]
            print(f"stage-2 balance at {corner}, {BALANCE_SAMPLES} samples of seed draw {BALANCE_SEED}: "
                  f"gain {gain[0]:.3f} + 3 x {gain[1]:.3f} = {gain[0] + 3 * gain[1]:.3f} dB, "
                  f"phase {phase[0]:.2f} + 3 x {phase[1]:.2f} = {phase[0] + 3 * phase[1]:.2f} degrees")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
