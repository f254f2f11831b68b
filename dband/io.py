"""Readers for what the benches write, with the checks that stop a figure from bad input."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf


class MeasurementError(Exception):
    pass


def run_folder_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError(f"SIGNOFF_DIR is not set, so {name} has no folder; give its path")
    return Path(folder) / name


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read as text ({error})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty")

    # ngspice ends every line with a newline, so a missing one means the last line was cut
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline (file cut short)")
    return text


def parse_number(cell, where):
    try:
        value = float(cell)
    except ValueError:
        raise MeasurementError(f"{where}: '{cell}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{cell}' is not finite")
    return value


def check_option_line(line, where):
    """Units, format and reference of a Touchstone option line that holds S-parameters."""
    cells = line[1:].split()
    index = 0
    while index < len(cells):
        cell = cells[index].lower()
        if cell == "r":
            if index + 1 == len(cells):
                raise MeasurementError(f"{where}: option line ends at R with no reference impedance")
            parse_number(cells[index + 1], where)
            index += 2
            continue

        # scikit-rf scales Y and Z numbers by the reference impedance as it reads them, so an amplifier's
        # gain comes out as a loss; the benches write S alone, and any other parameter is refused
        if cell in ("y", "z", "h", "g"):
            raise MeasurementError(f"{where}: {cell.upper()}-parameters, but only S-parameters are read")
        if cell not in ("hz", "khz", "mhz", "ghz", "s", "db", "ma", "ri"):
            raise MeasurementError(f"{where}: '{cells[index]}' is not a Touchstone option")
        index += 1


def read_touchstone(path, least_points=5, impedance=50.0):
    text = read_text(path)

    # raw data lines, 9 numbers each
    option_lines = 0
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option_lines += 1
            if frequencies:
                raise MeasurementError(f"{path}:{number}: option line after data")
            check_option_line(line, f"{path}:{number}")
            continue
        cells = line.split()
        if len(cells) != 9:
            raise MeasurementError(f"{path}:{number}: {len(cells)} numbers where a 2-port line has 9")
        values = [parse_number(cell, f"{path}:{number}") for cell in cells]
        if values[0] <= 0:
            raise MeasurementError(f"{path}:{number}: frequency {cells[0]} is not positive")
        frequencies.append(values[0])
    if option_lines != 1:
        raise MeasurementError(f"{path}: {option_lines} option lines ('# Hz S RI R 50'), expected 1")
    if len(frequencies) < least_points:
        raise MeasurementError(f"{path}: {len(frequencies)} frequency points, at least {least_points} needed")

    # skrf reads the same text for units, format and reference impedance
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) != len(frequencies):
        raise MeasurementError(f"{path}: scikit-rf read {len(network.f)} points of {len(frequencies)}")
    if not np.all(np.diff(network.f) > 0):
        raise MeasurementError(f"{path}: frequency does not increase on every line")

    # reference impedance
    z0 = network.z0
    if not np.all(np.isfinite(z0)) or np.any(z0.imag != 0) or np.any(z0.real <= 0):
        raise MeasurementError(f"{path}: reference impedance {z0[0, 0]} ohm is not a positive resistance")
    if np.any(z0.real != impedance):
        print(f"note: {path} is referenced to {z0[0, 0].real:g} ohm, renormalised to {impedance:g} ohm",
              file=sys.stderr)
        network.renormalize(impedance)
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S-parameters not finite")
    return network


def read_table(path):
    text = read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    # header of vector names, as written with wr_vecnames
    names = lines[0][1]
    if all(is_number(cell) for cell in names):
        raise MeasurementError(f"{path}: no header line of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector names in the header")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header but no rows")

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(cells)} cells where the header names {len(names)}")
        rows.append([parse_number(cell, f"{path}:{number}") for cell in cells])
    return names, np.array(rows)


def is_number(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True


def mean_between(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def run_deck(folder, name, text):
    """Write NAME.sp in folder and run it in ngspice; an error, an aborted run or a stalled step fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", log, re.M | re.I):
        raise MeasurementError(f"ngspice failed on {deck}; see {name}.log")
    return log


def report(main):
    """Run main(arguments) and print its figures, or only an error and a non-zero exit."""
    try:
        figures = main(sys.argv[1:])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # every digit, since a rounded figure can land on its limit (mu 0.9999996 printed as 1)
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0
