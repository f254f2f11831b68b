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


def peak(power_dbm, resistance=50.0):
    """Peak voltage of a sine that puts power_dbm into resistance."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def stepped(amplitudes, frequency, periods):
    """A behavioural-source expression for a tone held periods at each amplitude in turn; each step
    starts at a zero crossing. Returns the expression and the length of one step."""
    length = periods / frequency
    points = ", ".join(f"{index * length:.10g}, {value:.6g}, {(index + 1) * length - 1e-15:.10g}, {value:.6g}"
                       for index, value in enumerate(amplitudes))
    return f"pwl(time, {points}) * sin(2 * pi * {frequency:.10g} * time)", length


def step_fundamentals(time, values, frequency, length, count, periods):
    """Amplitude of the fundamental over the last periods of each of count steps of this length."""
    return np.array([abs(fundamental(time, values, frequency, (index + 1) * length - periods / frequency, periods))
                     for index in range(count)])
