import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dband.compression import compression_point, measure
from dband.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = 140e9
STOP = 350e-12
SAMPLES_PER_PERIOD = 40

# output tone R tanh(k vs), with a small-signal gain of 4 (R k)^2 or 22.9 dB
SATURATION = 1.0
SLOPE = 7.0


def tanh_fundamental(drive, points=4096):
    """Fundamental amplitude of tanh(drive sin), over drive, on a fine uniform grid of one period."""
    angle = 2 * math.pi * np.arange(points) / points
    return 2 * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle)) / drive


def tanh_compression():
    """Input and output 1 dB points of the tanh model by bisection on its own gain curve."""
    low, high = 1e-3, 5.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if 20 * math.log10(tanh_fundamental(middle)) > -1:
            low = middle
        else:
            high = middle
    source = low / SLOPE
    output = SATURATION * low * tanh_fundamental(low)
    return 10 * math.log10(source ** 2 / 400 / 1e-3), 10 * math.log10(output ** 2 / 100 / 1e-3)


def levels(pin_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def write_table(path, columns, names):
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, pin_dbm, amplifier, settle=20e-12):
    amplitudes = levels(pin_dbm)
    write_table(folder / "compression_plan.txt",
                [np.arange(len(amplitudes)), amplitudes, np.full(len(amplitudes), STOP)],
                ["step", "amplitude", "stop"])
    time = np.linspace(0, STOP, round(STOP * FREQUENCY * SAMPLES_PER_PERIOD) + 1)
    for step, amplitude in enumerate(amplitudes):
        source = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
        output = amplifier(source) * (1 - np.exp(-time / settle))
        write_table(folder / f"compression_{step}.txt", [time, source, output], ["time", "v(src)", "v(rfout)"])


def tanh_amplifier(source):
    return SATURATION * np.tanh(SLOPE * source)


def linear_amplifier(source):
    return SLOPE * source


def fine_sweep():
    return [-50, -45, -40, -35, -30, -25, -22, *np.arange(-20, -9.5, 0.5)]


def test_tanh_compression_point(tmp_path):
    write_sweep(tmp_path, fine_sweep(), tanh_amplifier)
    figures = measure(tmp_path, curve=tmp_path / "compression.csv")
    input_point, output_point = tanh_compression()
    assert figures["gain_db"] == pytest.approx(10 * math.log10(4 * (SATURATION * SLOPE) ** 2), abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(input_point, abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(output_point, abs=0.05)
    assert figures["drift_db"] < 0.01

    lines = (tmp_path / "compression.csv").read_text().splitlines()
    assert lines[0] == "pin_dbm,pout_dbm,gain_db"
    assert len(lines) == 1 + len(fine_sweep())


def test_command_prints_figures_and_writes_curve(tmp_path):
    write_sweep(tmp_path, fine_sweep(), tanh_amplifier)
    result = subprocess.run([sys.executable, "-m", "dband.compression"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines()]
    assert names == ["op1db_dbm", "ip1db_dbm", "gain_db", "drift_db"]
    assert (tmp_path / "compression.csv").is_file()


def test_no_compression_fails(tmp_path):
    write_sweep(tmp_path, fine_sweep(), linear_amplifier)
    with pytest.raises(MeasurementError, match="never reaches 1 dB"):
        measure(tmp_path)
    result = subprocess.run([sys.executable, "-m", "dband.compression"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""


def test_table_cut_at_a_row_fails(tmp_path):
    write_sweep(tmp_path, fine_sweep(), tanh_amplifier)
    path = tmp_path / "compression_20.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    with pytest.raises(MeasurementError, match="before the planned stop"):
        measure(tmp_path)


def test_table_cut_in_a_line_fails(tmp_path):
    write_sweep(tmp_path, fine_sweep(), tanh_amplifier)
    path = tmp_path / "compression_12.txt"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasurementError, match="no newline"):
        measure(tmp_path)


def test_missing_step_fails(tmp_path):
    write_sweep(tmp_path, fine_sweep(), tanh_amplifier)
    (tmp_path / "compression_3.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        measure(tmp_path)


def test_source_that_did_not_change_fails(tmp_path):
    write_sweep(tmp_path, fine_sweep(), tanh_amplifier)
    plan = tmp_path / "compression_plan.txt"
    names, *rows = plan.read_text().splitlines()
    rows[5] = rows[5].replace(rows[5].split()[1], f"{1.1 * float(rows[5].split()[1]):.10e}")
    plan.write_text("\n".join([names, *rows]) + "\n")
    with pytest.raises(MeasurementError, match="source tone"):
        measure(tmp_path)


def test_unsettled_step_fails(tmp_path):
    write_sweep(tmp_path, fine_sweep(), tanh_amplifier, settle=100e-12)
    with pytest.raises(MeasurementError, match="has not settled"):
        measure(tmp_path)


def test_sweep_starting_in_compression_fails():
    pin = np.array([-30.0, -25, -20, -15])
    with pytest.raises(MeasurementError, match="small-signal range"):
        compression_point(pin, np.array([22.0, 21.7, 21.0, 19.0]), 3, 0.1)


def test_interpolation_between_bracketing_steps():
    pin = np.array([-40.0, -35, -30, -25, -20])
    gain = np.array([20.0, 20.0, 20.0, 19.5, 18.5])
    small_signal, input_point, output_point, bracket = compression_point(pin, gain, 3, 0.1)
    assert small_signal == 20.0
    assert bracket == (3, 4)
    assert input_point == pytest.approx(-22.5)
    assert output_point == pytest.approx(-22.5 + 19.0)
