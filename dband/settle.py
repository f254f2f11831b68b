"""Wake-up settling of the collector currents after each enable edge, and supply figures."""

import argparse
import math
import os
import sys

import numpy as np

from dband.io import MeasurementError, mean_between, parse_number, read_table, report, run_folder_file


def crossings(time, values, level):
    """Times where values cross level going up, and going down, interpolated between samples."""
    below = values < level
    rising, falling = [], []
    for index in np.flatnonzero(below[:-1] != below[1:]) + 1:
        before, after = values[index - 1], values[index]
        moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
        (rising if below[index - 1] else falling).append(float(moment))
    return rising, falling


def edge_begin(time, moments, after, edge):
    """Where an edge leaves its old level: the sample at or before the last crossing of that level
    between after and edge."""
    earlier = [moment for moment in moments if after < moment <= edge]
    moment = earlier[-1] if earlier else edge
    return float(time[np.searchsorted(time, moment, side="right") - 1])


def enable_windows(time, en):
    """Enable windows from each rising edge, and disabled stretches before each rising edge."""
    # EN levels are the medians of each half, because the circuit kicks EN a few percent past its
    # settled high level at the edge, and a level taken from the peak is then left at once
    middle = 0.5 * en.max()
    if not (en >= middle).any() or not (en < middle).any():
        return [], []
    high, low = float(np.median(en[en >= middle])), float(np.median(en[en < middle]))
    swing = high - low
    rising, falling = crossings(time, en, low + 0.5 * swing)
    if not rising:
        return [], []

    # Windows and stretches stop at the last sample before EN has moved 1% of the way. The supply
    # current jumps by microamperes in the first picoseconds of an edge, and an average that reaches
    # the 10% point of EN takes in enough of it to move a nanoampere disabled reading by several nA.
    leaves_low, _ = crossings(time, en, low + 0.01 * swing)
    _, leaves_high = crossings(time, en, high - 0.01 * swing)
    windows = []
    for start in rising:
        stops = [moment for moment in falling if moment > start]
        windows.append((start, edge_begin(time, leaves_high, start, stops[0]) if stops else float(time[-1])))
    stretches = []
    for begin in ([float(time[0])] if en[0] < low + 0.5 * swing else []) + falling:
        ends = [moment for moment in rising if moment > begin]
        if ends:
            stretches.append((begin, edge_begin(time, leaves_low, begin, ends[0])))
    return windows, stretches


def settle_time(time, currents, finals, start, stop, band, label, least_window):
    """Time from start to the last moment any current lies outside band of its final value, and whether
    that time is only a lower bound."""
    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="right") - 1
    if last <= first:
        raise MeasurementError(f"{label}: no sample after the enable edge")

    names = list(currents)
    error = np.array([(currents[name][first:last + 1] - finals[name]) / abs(finals[name]) for name in names])
    outside = np.abs(error) > band

    # A current still outside the band when its window closes has not settled, so the window's length
    # is given as a lower bound. A short window (a run cut soon after an edge) would give a bound that
    # passes the row, so an unsettled window shorter than least_window gives no figure at all.
    worst = int(np.argmax(np.abs(error[:, -1])))
    if outside[worst, -1]:
        name = names[worst]
        length = (time[last] - start) * 1e9
        closed_by = "the run ends" if stop >= time[-1] else "EN falls"
        print(f"note: {label}: {name} ends at {currents[name][last]:.6g} A, {100 * error[worst, -1]:+.2f}% from its "
              f"final {finals[name]:.6g} A (band {100 * band:g}%), so it does not settle before {closed_by}; "
              f"the window's length {length:.4g} ns is a lower bound", file=sys.stderr)
        if length < least_window * 1e9:
            raise MeasurementError(
                f"{label}: the window closes {length:.4g} ns after the edge with {name} still moving, shorter "
                f"than the {least_window * 1e9:g} ns that an unsettled window needs to give a lower bound")
        return time[last] - start, True

    outside_anywhere = np.flatnonzero(outside.any(axis=0))
    if outside_anywhere.size == 0:
        return 0.0, False

    # each current leaving the band at the last outside sample crosses back in before the next
    j = outside_anywhere[-1]
    t0, t1 = time[first + j], time[first + j + 1]
    latest = t0
    for e0, e1 in zip(error[:, j], error[:, j + 1]):
        if abs(e0) > band:
            edge = np.sign(e0) * band
            latest = max(latest, t0 + (e0 - edge) / (e0 - e1) * (t1 - t0))
    return max(latest - start, 0.0), False


def settled_mean(time, supply, begin, end, band, label):
    """Mean over the last tenth of begin to end, whose two halves must agree within band."""
    start = end - 0.1 * (end - begin)
    middle = (start + end) / 2
    first = mean_between(time, supply, start, middle)
    second = mean_between(time, supply, middle, end)
    mean = (first + second) / 2
    if not abs(second - first) <= band * abs(mean):
        raise MeasurementError(
            f"{label} supply current is not settled: {first:.6g} A then {second:.6g} A over the halves of "
            f"{start * 1e9:.6g} to {end * 1e9:.6g} ns, more than {100 * band:g}% apart")
    return mean


def supply_figures(time, supply, vdd, windows, stretches, band):
    """enabled_mw and disabled_ua. A reading that has not settled gives no figure, so its rows read no
    value and fail, while the settling figures of the same run still stand."""
    if not stretches:
        raise MeasurementError("no disabled stretch before an enable edge, so no disabled current")
    longest = max(stretches, key=lambda stretch: stretch[1] - stretch[0])
    readings = {}
    for name, (begin, end) in (("enabled", windows[-1]), ("disabled", longest)):
        try:
            readings[name] = settled_mean(time, supply, begin, end, band, name)
        except MeasurementError as error:
            print(f"note: {error}, so {name} supply figures are not given", file=sys.stderr)

    # magnitudes are printed, so a disabled reading of the other sign would pass unseen
    if len(readings) == 2 and readings["enabled"] * readings["disabled"] < 0:
        raise MeasurementError(f"disabled supply current {readings['disabled']:.6g} A flows the other way from the "
                               f"enabled {readings['enabled']:.6g} A")
    figures = {}
    if "enabled" in readings:
        figures["enabled_mw"] = abs(readings["enabled"]) * vdd * 1e3
    if "disabled" in readings:
        figures["disabled_ua"] = abs(readings["disabled"]) * 1e6
    return figures


def collector_columns(names, prefix, path):
    found = [name for name in names[1:] if name.startswith(prefix)]
    if not found:
        raise MeasurementError(f"{path}: no column named {prefix}*")
    return found


def measure(tran_path, final_path, en_name, prefix, band, supply_name=None, vdd=None, least_window=40e-9):
    names, data = read_table(tran_path)
    final_names, final_data = read_table(final_path)
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{tran_path}: time ({names[0]}) does not increase")
    if len(final_data) != 1:
        raise MeasurementError(f"{final_path}: {len(final_data)} rows, expected 1 (the EN-high operating point)")

    # collector currents, the same set in both files
    collectors = collector_columns(names, prefix, tran_path)
    final_collectors = collector_columns(final_names, prefix, final_path)
    missing = sorted(set(collectors) ^ set(final_collectors))
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not in both {tran_path} and {final_path}")
    currents = {name: data[:, names.index(name)] for name in collectors}
    finals = {name: final_data[0, final_names.index(name)] for name in collectors}
    for name, value in finals.items():
        if value == 0:
            raise MeasurementError(f"{final_path}: final {name} is zero, so it has no {100 * band:g}% band")

    # enable edges at half the highest EN level
    if en_name not in names[1:]:
        raise MeasurementError(f"{tran_path}: no column {en_name}")
    en = data[:, names.index(en_name)]
    if en.max() <= 0:
        raise MeasurementError(f"{tran_path}: {en_name} never goes high")
    windows, stretches = enable_windows(time, en)
    if not windows:
        raise MeasurementError(f"{tran_path}: {en_name} has no rising edge, so no wake-up to time")

    results = [settle_time(time, currents, finals, start, stop, band, f"enable window {number} at {start * 1e9:g} ns",
                           least_window)
               for number, (start, stop) in enumerate(windows, start=1)]
    settles = [settle for settle, _ in results]
    worst = int(np.argmax(settles))
    figures = {"settle_ns": settles[worst] * 1e9}
    if results[worst][1]:
        print(f"note: settle_ns = {settles[worst] * 1e9:.6g} is a lower bound, the length of enable window "
              f"{worst + 1}, in which the currents do not settle", file=sys.stderr)
    for number, settle in enumerate(settles, start=1):
        figures[f"settle_window{number}_ns"] = settle * 1e9

    if supply_name:
        if supply_name not in names[1:]:
            raise MeasurementError(f"{tran_path}: no column {supply_name}")
        if vdd is None:
            raise MeasurementError("--supply needs the supply voltage from --vdd or SIGNOFF_VDD")
        if not (math.isfinite(vdd) and vdd > 0):
            raise MeasurementError(f"supply voltage {vdd:g} V is not positive, so it gives no power")
        supply = data[:, names.index(supply_name)]
        figures.update(supply_figures(time, supply, vdd, windows, stretches, band))
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m dband.settle", description=__doc__)
    parser.add_argument("--tran", help="transient table (default $SIGNOFF_DIR/wakeup_tran.txt)")
    parser.add_argument("--final", help="EN-high operating point table (default $SIGNOFF_DIR/wakeup_final.txt)")
    parser.add_argument("--en", default="v(en)", help="enable column")
    parser.add_argument("--prefix", default="ic_", help="start of every collector current column name")
    parser.add_argument("--band", type=float, default=0.02, help="settling band, a fraction of the final value")
    parser.add_argument("--least-window", type=float, default=40,
                        help="shortest enable window in ns that may end unsettled and give its length as a lower bound")
    parser.add_argument("--supply", help="supply current column; adds enabled_mw and disabled_ua")
    parser.add_argument("--vdd", type=float, help="supply voltage (default $SIGNOFF_VDD)")
    options = parser.parse_args(arguments)
    if not 0 < options.band < 1:
        parser.error("--band is a fraction between 0 and 1")
    if not options.least_window > 0:
        parser.error("--least-window is a positive time in ns")

    vdd = options.vdd
    if vdd is None and os.environ.get("SIGNOFF_VDD"):
        vdd = parse_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return measure(options.tran or run_folder_file("wakeup_tran.txt"),
                   options.final or run_folder_file("wakeup_final.txt"),
                   options.en, options.prefix, options.band, options.supply, vdd, options.least_window * 1e-9)


if __name__ == "__main__":
    sys.exit(report(main))
