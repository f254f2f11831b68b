import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dband.datasheet import CORNERS, read_parameters, read_values, values_table
from dband.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

VALUES = """row,where,value,unit,netlist
s21,tt,22.5,dB,schematic
s21,slow_cold,17.25,dB,schematic
s21,fast_cold,31.75,dB,schematic
power_enabled,tt,43.5,mW,schematic
current_disabled,fast_hot,0.0007,uA,schematic
gain_imbalance,tt sample 1,0.1,dB,schematic
gain_imbalance,tt sample 2,0.3,dB,schematic
gain_imbalance,slow_cold sample 1,0.45,dB,schematic
core_area,the bounding box of dband_core,32113.1452,um2,configured
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def touchstone(path, gain):
    frequency = np.arange(1, 301) * 1e9
    s21 = gain / (1 + 4j * (frequency / 140e9 - 140e9 / frequency))
    lines = ["# Hz S RI R 50"]
    for f, forward in zip(frequency, s21):
        cells = [0.2, 0.0, forward.real, forward.imag, 0.001, 0.0, 0.2, 0.0]
        lines.append(f"{f:.6e} " + " ".join(f"{cell:.9e}" for cell in cells))
    write(path, "\n".join(lines) + "\n")


def wakeup_table(path):
    time = np.arange(0, 800.01, 0.5) * 1e-9
    en = np.where(((time > 300e-9) & (time < 500e-9)) | (time > 600e-9), 1.2, 0.0)
    since = np.where(time > 300e-9, time - 300e-9, 0)
    current = np.where(en > 0, 1e-3 * (1 - np.exp(-since / 3e-9)), 0.0)
    rows = [" time v(en) i_vcc ic_c1p ic_c1n ic_c2p ic_c2n ic_c3p ic_c3n"]
    rows += [" ".join(f"{value:.9e}" for value in (t, e, 10 * c, c, c, 2 * c, 2 * c, 3 * c, 3 * c))
             for t, e, c in zip(time, en, current)]
    write(path, "\n".join(rows) + "\n")


def model_folder(folder, corner, gain):
    write(folder / "cells.spice", "* The cells of bench model\n* dband_core, extracted by Magic\n")
    touchstone(folder / "model.s2p", gain * 1.05)
    touchstone(folder / "sparam.s2p", gain)

    time = np.arange(0, 600) * 0.1e-9
    level = 0.04 * (1 - np.exp(-time / 3e-9))
    write(folder / "wake_envelope.txt", "time_after_edge_s tone_amplitude_v\n"
          + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, level)))

    # tanh limiter of 10 dBm saturated output
    pin = np.arange(-40.0, 6.01, 1.0)
    linear = 10 ** ((pin + 20 * math.log10(gain)) / 20)
    pout = 20 * np.log10(10 ** 0.5 * np.tanh(linear / 10 ** 0.5))
    write(folder.parent.parent / "model_compression" / corner / "model_compression.csv", "pin_dbm,pout_dbm,gain_db\n"
          + "".join(f"{a:.12g},{b:.12g},{b - a:.12g}\n" for a, b in zip(pin, pout)))

    values = {"f1": 128e9, "q1": 1.8, "g1": 0.03, "f2a": 131e9, "q2a": 4.0, "f2b": 152e9, "q2b": 5.0, "g2": 3.0,
              "f3a": 134e9, "q3a": 6.0, "f3b": 147e9, "q3b": 3.5, "g3": 400.0, "zin_re": 55.0,
              "zin_im": 7.0, "zout_re": 63.6, "zout_im": -29.5, "vsat": 2.1, "tau": 4.1e-9}
    write(folder / "parameters.json", json.dumps({"corner": corner, "values": values}))


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for number, corner in enumerate(CORNERS):
        gain = 10 + 2 * number
        for bench in ("sparam", "wakeup"):
            write(folder / "spec" / bench / corner / "cells.spice",
                  f"* The cells of bench {bench}\n* dband_core, extracted by Magic\n")
        touchstone(folder / "spec" / "sparam" / corner / "sparam.s2p", gain)
        wakeup_table(folder / "spec" / "wakeup" / corner / "wakeup_tran.txt")
        model_folder(folder / "spec" / "model" / corner, corner, gain)
    write(folder / "spec" / "values.csv", VALUES)
    write(folder / "report.json", json.dumps({"name": "dband_amp"}))
    return folder


def datasheet(run, out, compression):
    return subprocess.run([sys.executable, "-m", "dband.datasheet", "--run", str(run), "--out", str(out),
                           "--compression", str(compression)], cwd=ROOT, capture_output=True, text=True)


def table_rows(text):
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


def test_values_table(tmp_path):
    write(tmp_path / "values.csv", VALUES)
    rows = table_rows(values_table(read_values(tmp_path / "values.csv")))
    assert rows["s21"] == ["17.25", "22.5", "31.75", "dB", "schematic", "3 corners"]
    assert rows["power_enabled"] == ["43.5", "43.5", "43.5", "mW", "schematic", "tt"]
    assert rows["current_disabled"] == ["0.0007", "", "0.0007", "uA", "schematic", "fast_hot"]
    assert rows["gain_imbalance"] == ["0.1", "0.2", "0.45", "dB", "schematic", "3 samples at 2 corners"]
    assert rows["core_area"] == ["32113", "32113", "32113", "um2", "configured", "the bounding box of dband_core"]


@pytest.mark.parametrize("line, message", [
    ("s21,slow_hot,11.5,mW,schematic", "different units"),
    ("s21,slow_hot,eleven,dB,schematic", "'eleven' is not a number"),
    ("s21,tt,22.5,dB,schematic", "appears twice"),
    ("s21,slow_hot,11.5,dB", "4 cells"),
])
def test_bad_values(tmp_path, line, message):
    write(tmp_path / "values.csv", VALUES + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        values_table(read_values(tmp_path / "values.csv"))


def test_parameters_of_another_corner(run):
    with pytest.raises(MeasurementError, match="fitted at corner tt, found in the fast_hot folder"):
        read_parameters(run / "spec" / "model" / "tt" / "parameters.json", "fast_hot")


def test_plots_and_tables(run, tmp_path):
    result = datasheet(run, tmp_path / "plots", tmp_path / "none.csv")
    assert result.returncode == 0, result.stderr
    for name in ("sparam", "mu", "wakeup", "model", "compression"):
        assert (tmp_path / "plots" / f"{name}.png").read_bytes().startswith(b"\x89PNG")
    tables = (tmp_path / "plots" / "tables.md").read_text()
    assert tables.splitlines()[0].startswith(
        "Generated by `python3 -m dband.datasheet` from signoff run signoff/dband_amp.toml")
    assert tables.endswith(result.stdout)
    assert ("| fast_cold | 128 (1.8); 131 (4), 152 (5); 134 (6), 147 (3.5) | 0.03 | 3 | 400 | 55 + j7 | 63.6 - j29.5 "
            "| 2.1 | 4.1 |") in tables
    assert "no transistor compression curve" in result.stderr


def test_transistor_curve_that_is_wrong(run, tmp_path):
    write(tmp_path / "compression.csv", "pin_dbm,pout_dbm,gain_db\n-40,-18,22\n-30,-8,21\n")
    result = datasheet(run, tmp_path / "plots", tmp_path / "compression.csv")
    assert result.returncode == 1
    assert "gain 21 dB is not pout - pin" in result.stderr
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("missing", ["spec/model/fast_hot", "spec/model_compression/tt/model_compression.csv",
                                     "spec/wakeup/slow_cold/wakeup_tran.txt"])
def test_missing_input(run, tmp_path, missing):
    target = run / missing
    if target.is_dir():
        for path in sorted(target.iterdir()):
            path.unlink()
        target.rmdir()
    else:
        target.unlink()
    result = datasheet(run, tmp_path / "plots", tmp_path / "none.csv")
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and missing in result.stderr
    assert not (tmp_path / "plots").exists()
