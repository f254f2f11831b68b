"""Gain, match, bandwidth and stability from a 2-port Touchstone file."""

import argparse
import sys

import numpy as np

from dband.io import MeasurementError, read_touchstone, report, run_folder_file


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def at_frequency(frequency, values_db, f0):
    # linear in dB between points; exact where f0 is on the grid
    return float(np.interp(f0, frequency, values_db))


def worst_in_band(frequency, values_db, low, high):
    """Highest of values_db from low to high, the grid points inside and both ends interpolated."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low / 1e9:g} to {high / 1e9:g} GHz is not inside the sweep "
                               f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    inside = values_db[(frequency > low) & (frequency < high)]
    ends = [at_frequency(frequency, values_db, low), at_frequency(frequency, values_db, high)]
    return float(max(np.max(inside, initial=-np.inf), *ends))


def mu_factors(s):
    """Edwards-Sinsky mu toward the load (port 2) and mu' toward the source (port 1)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    feedback = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + feedback)
        mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + feedback)

    # inf from a zero denominator would pass any lower limit
    bad = ~(np.isfinite(mu) & np.isfinite(mu_prime))
    if bad.any():
        raise MeasurementError(f"mu or mu' is not finite at {np.count_nonzero(bad)} of {len(bad)} points")
    return mu, mu_prime


def mu_least(frequency, least, lowest=0.0):
    """Least of the mu values at or above lowest, and its frequency."""
    inside = frequency >= lowest * (1 - 1e-9)
    if not inside.any():
        raise MeasurementError(f"no point at or above {lowest / 1e9:g} GHz")
    index = int(np.argmin(least[inside]))
    return float(least[inside][index]), float(frequency[inside][index])


def mu_figures(frequency, s, gain_floor):
    # At low frequency the coils make the amplifier nearly lossless and mu tends to 1 whatever
    # the transistors do, so the least mu where the amplifier has gain is given too.
    least = np.minimum(*mu_factors(s))
    value, where = mu_least(frequency, least)
    value_hf, where_hf = mu_least(frequency, least, gain_floor)
    return {"mu_min": value, "mu_min_ghz": where / 1e9,
            "mu_above50_min": value_hf, "mu_above50_ghz": where_hf / 1e9}


def edge(frequency, values_db, inside, outside, level):
    fraction = (level - values_db[outside]) / (values_db[inside] - values_db[outside])
    return frequency[outside] + fraction * (frequency[inside] - frequency[outside])


def note(text):
    print(text, file=sys.stderr)


def band_3db(frequency, s21_db, warn=note):
    """Edges of the contiguous band around the S21 peak within 3 dB of it."""
    peak = int(np.argmax(s21_db))
    level = s21_db[peak] - 3
    low = peak
    while low > 0 and s21_db[low - 1] >= level:
        low -= 1
    high = peak
    while high < len(frequency) - 1 and s21_db[high + 1] >= level:
        high += 1

    # a band that runs off the sweep gets the sweep end, never an extrapolated edge
    if low == 0:
        warn(f"note: the 3 dB band reaches the sweep start {frequency[0] / 1e9:g} GHz")
        low_edge = frequency[0]
    else:
        low_edge = edge(frequency, s21_db, low, low - 1, level)
    if high == len(frequency) - 1:
        warn(f"note: the 3 dB band reaches the sweep end {frequency[-1] / 1e9:g} GHz")
        high_edge = frequency[-1]
    else:
        high_edge = edge(frequency, s21_db, high, high + 1, level)
    return float(low_edge), float(high_edge)


def check_grid(frequency, largest_step):
    """A uniform sweep, as written by sp lin, no coarser than largest_step."""
    steps = np.diff(frequency)
    step = (frequency[-1] - frequency[0]) / len(steps)
    worst = int(np.argmax(np.abs(steps - step)))

    # ngspice prints 7 digits, so a 1 GHz step near 300 GHz can be off by 3e-4
    if abs(steps[worst] - step) > 1e-3 * step:
        raise MeasurementError(
            f"frequency grid is not uniform: {steps[worst] / 1e9:g} GHz step after "
            f"{frequency[worst] / 1e9:g} GHz, {step / 1e9:g} GHz on average (missing point?)")
    if step > largest_step * (1 + 1e-6):
        raise MeasurementError(
            f"frequency step {step / 1e9:g} GHz is coarser than the largest allowed, {largest_step / 1e9:g} GHz")


def measure(network, f0, start, stop, only_mu=False, largest_step=1e9, band=(135e9, 145e9)):
    frequency = network.f
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasurementError(f"f0 {f0 / 1e9:g} GHz is outside the sweep")
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise MeasurementError(
            f"sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz does not cover "
            f"{start / 1e9:g} to {stop / 1e9:g} GHz (file cut short?)")
    check_grid(frequency, largest_step)
    stability = mu_figures(frequency, network.s, 50e9)
    if only_mu:
        return stability

    s21_db = decibels(network.s[:, 1, 0])
    s11_db = decibels(network.s[:, 0, 0])
    s22_db = decibels(network.s[:, 1, 1])
    low_edge, high_edge = band_3db(frequency, s21_db)
    width = high_edge - low_edge if low_edge <= f0 <= high_edge else 0.0
    return {
        "s21_db": at_frequency(frequency, s21_db, f0),
        "s11_db": at_frequency(frequency, s11_db, f0),
        "s22_db": at_frequency(frequency, s22_db, f0),
        "s11_band_db": worst_in_band(frequency, s11_db, *band),
        "s22_band_db": worst_in_band(frequency, s22_db, *band),
        "bw3db_ghz": width / 1e9,
        **stability,
        "peak_ghz": float(frequency[np.argmax(s21_db)]) / 1e9,
        "band_low_ghz": low_edge / 1e9,
        "band_high_ghz": high_edge / 1e9,
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m dband.sparam", description=__doc__)
    parser.add_argument("--file", help="Touchstone file (default $SIGNOFF_DIR/sparam.s2p)")
    parser.add_argument("--f0", type=float, default=140e9,
                        help="frequency of s21_db, s11_db, s22_db in Hz, interpolated in dB off the grid")
    parser.add_argument("--start", type=float, default=1e9, help="lowest frequency the sweep must reach")
    parser.add_argument("--stop", type=float, default=300e9, help="highest frequency the sweep must reach")
    parser.add_argument("--largest-step", type=float, default=1e9,
                        help="coarsest frequency step allowed in Hz (the benches sweep in 1 GHz steps)")
    parser.add_argument("--band", type=float, nargs=2, default=[135e9, 145e9], metavar=("LOW", "HIGH"),
                        help="channel in Hz over which s11_band_db and s22_band_db give the worst match")
    parser.add_argument("--only-mu", action="store_true", help="print the mu figures alone")
    options = parser.parse_args(arguments)

    network = read_touchstone(options.file or run_folder_file("sparam.s2p"))
    return measure(network, options.f0, options.start, options.stop, options.only_mu, options.largest_step,
                   tuple(options.band))


if __name__ == "__main__":
    sys.exit(report(main))
