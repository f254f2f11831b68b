"""Output and input 1 dB compression from a stepped-power sweep of one tone."""

import argparse
import sys
from pathlib import Path

import numpy as np

from dband.io import MeasurementError, read_table, report, run_folder_file
from dband.tone import dbm, fundamental

PLAN_COLUMNS = ["step", "amplitude", "stop"]


def read_plan(path):
    names, data = read_table(path)
    if names != PLAN_COLUMNS:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(PLAN_COLUMNS)}")
    steps, amplitudes, stops = data.T
    if not np.array_equal(steps, np.arange(len(steps))):
        raise MeasurementError(f"{path}: steps are not numbered 0, 1, 2 and so on")
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError(f"{path}: source amplitudes must be positive and rise from step to step")
    if np.any(stops <= 0):
        raise MeasurementError(f"{path}: a step has no positive stop time")
    return amplitudes, stops


def step_tones(path, amplitude, stop, frequency, window, source, output):
    """Source and output fundamentals over the last window periods before stop, and over the window before."""
    names, data = read_table(path)
    for name in (source, output):
        if name not in names[1:]:
            raise MeasurementError(f"{path}: no column {name}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time ({names[0]}) does not increase")

    # the step must reach its planned stop, or the window would sit early in the settling
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.6g} s, before the planned stop {stop:.6g} s")

    start = stop - window / frequency
    earlier = start - window / frequency
    if earlier < time[0]:
        raise MeasurementError(f"{path}: shorter than the two windows of {window} periods it needs")
    vs = data[:, names.index(source)]
    vout = data[:, names.index(output)]
    source_amplitude = abs(fundamental(time, vs, frequency, start, window))

    # a source tone off the plan means the alter of the sine did not apply
    if abs(source_amplitude / amplitude - 1) > 0.01:
        raise MeasurementError(f"{path}: source tone is {source_amplitude:.6g} V, the plan gives {amplitude:.6g} V")
    last = abs(fundamental(time, vout, frequency, start, window))
    before = abs(fundamental(time, vout, frequency, earlier, window))
    return source_amplitude, last, before


def sweep(folder, frequency, window, source, output):
    amplitudes, stops = read_plan(Path(folder) / "compression_plan.txt")
    pin, pout, drift = [], [], []
    for step, (amplitude, stop) in enumerate(zip(amplitudes, stops)):
        source_amplitude, last, before = step_tones(Path(folder) / f"compression_{step}.txt", amplitude, stop,
                                                    frequency, window, source, output)

        # available power of a source of open-circuit amplitude Vs behind 50 ohm is (Vs/2)^2 / (2 * 50)
        pin.append(dbm(source_amplitude / 2))
        pout.append(dbm(last))
        drift.append(abs(pout[-1] - dbm(before)))
    return np.array(pin), np.array(pout), np.array(drift)


def compression_point(pin, gain, linear_steps, spread):
    """Small-signal gain from the lowest steps, and the input and output power where gain is 1 dB below it."""
    if len(pin) < linear_steps + 1:
        raise MeasurementError(f"{len(pin)} steps, at least {linear_steps + 1} needed")
    lowest = gain[:linear_steps]
    if lowest.max() - lowest.min() > spread:
        raise MeasurementError(
            f"gain at the {linear_steps} lowest steps spans {lowest.max() - lowest.min():.3f} dB (more than "
            f"{spread:g} dB), so the sweep does not start in the small-signal range")
    small_signal = float(lowest.mean())
    target = small_signal - 1

    # first step from the bottom at or below the target, interpolated in input power
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasurementError(
            f"gain at the top step ({pin[-1]:.2f} dBm in) is {small_signal - gain[-1]:.3f} dB below the "
            f"small-signal {small_signal:.3f} dB, so the sweep never reaches 1 dB of compression")
    high = int(below[0])
    low = high - 1
    fraction = (gain[low] - target) / (gain[low] - gain[high])
    input_point = pin[low] + fraction * (pin[high] - pin[low])
    return small_signal, float(input_point), float(input_point + target), (low, high)


def write_curve(path, pin, pout, gain):
    lines = ["pin_dbm,pout_dbm,gain_db"]
    lines += [",".join(f"{value:.4f}" for value in row) for row in zip(pin, pout, gain)]
    Path(path).write_text("\n".join(lines) + "\n")


def measure(folder, frequency=140e9, window=8, source="v(src)", output="v(rfout)", linear_steps=3,
            spread=0.1, drift_limit=0.05, curve=None):
    pin, pout, drift = sweep(folder, frequency, window, source, output)
    gain = pout - pin

    # curve first, so a sweep that never compresses still leaves it
    if curve is not None:
        write_curve(curve, pin, pout, gain)
    small_signal, input_point, output_point, (low, high) = compression_point(pin, gain, linear_steps, spread)

    # A step behind the figures whose output still moves by more than drift_limit between its
    # last two windows has not settled, and its gain would shift the point.
    for step in [*range(linear_steps), low, high]:
        if drift[step] > drift_limit:
            raise MeasurementError(
                f"step {step} ({pin[step]:.2f} dBm in) moves {drift[step]:.3f} dB between its last two windows "
                f"of {window} periods (more than {drift_limit:g} dB), so it has not settled")
    return {"op1db_dbm": output_point, "ip1db_dbm": input_point, "gain_db": small_signal,
            "drift_db": float(drift.max())}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m dband.compression", description=__doc__)
    parser.add_argument("--folder", help="folder of compression_plan.txt and the step tables (default $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=140e9, help="tone frequency in Hz")
    parser.add_argument("--window", type=int, default=8, help="whole periods in each window")
    parser.add_argument("--source", default="v(src)", help="source column, open-circuit behind 50 ohm")
    parser.add_argument("--output", default="v(rfout)", help="output column, across the 50 ohm load")
    parser.add_argument("--linear-steps", type=int, default=3, help="lowest steps that give the small-signal gain")
    parser.add_argument("--spread", type=float, default=0.1, help="largest gain spread over those steps, dB")
    parser.add_argument("--drift", type=float, default=0.05, help="largest output change between windows, dB")
    parser.add_argument("--csv", help="curve file (default compression.csv in the folder)")
    options = parser.parse_args(arguments)
    if options.window < 1 or options.linear_steps < 1:
        parser.error("--window and --linear-steps are at least 1")

    folder = options.folder or run_folder_file("compression_plan.txt").parent
    curve = options.csv or Path(folder) / "compression.csv"
    return measure(folder, options.frequency, options.window, options.source, options.output,
                   options.linear_steps, options.spread, options.drift, curve)


if __name__ == "__main__":
    sys.exit(report(main))
