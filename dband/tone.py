"""Fundamental of a sampled tone, and power into a load."""

import math

import numpy as np

from dband.io import MeasurementError


def fundamental(time, values, frequency, start, periods):
    """Complex amplitude at frequency over whole periods from start, by the trapezoid rule on the samples."""
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop - 1e-3 / frequency:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the {periods} periods that end at {stop:.4g} s")
    grid = np.linspace(start, stop, 64 * periods + 1)
    sampled = np.interp(grid, time, values)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return complex(2 * np.trapezoid(sampled * phasor, grid) * frequency / periods)


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of this peak voltage across resistance."""
    if amplitude <= 0:
        raise MeasurementError(f"a tone of amplitude {amplitude:g} V has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)
