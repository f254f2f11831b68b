import math

import numpy as np
import pytest

from dband.io import MeasurementError
from dband.tone import dbm, fundamental, peak, step_fundamentals, stepped

FREQUENCY = 140e9


def test_peak_is_the_inverse_of_dbm():
    for power in (-40.0, 0.0, 7.5):
        assert dbm(peak(power)) == pytest.approx(power, abs=1e-12)


def test_fundamental_of_a_tone_with_a_harmonic():
    time = np.linspace(0, 100e-12, 20001)
    values = 0.3 * np.sin(2 * math.pi * FREQUENCY * time + 0.2) + 0.1 * np.sin(4 * math.pi * FREQUENCY * time)
    assert abs(fundamental(time, values, FREQUENCY, 20e-12, 10)) == pytest.approx(0.3, rel=1e-4)


def test_stepped_tone_is_read_back_step_by_step():
    amplitudes = [0.01, 0.1, 0.5]
    expression, length = stepped(amplitudes, FREQUENCY, 12)
    assert expression.startswith("pwl(time, 0, 0.01, ") and length == pytest.approx(12 / FREQUENCY)

    # the same waveform sampled in numpy
    time = np.linspace(0, 3 * length, 3 * 12 * 64 + 1)
    level = np.array(amplitudes)[np.minimum((time / length).astype(int), 2)]
    values = level * np.sin(2 * math.pi * FREQUENCY * time)
    assert step_fundamentals(time, values, FREQUENCY, length, 3, 4) == pytest.approx(amplitudes, rel=1e-3)


def test_run_shorter_than_its_steps_fails():
    time = np.linspace(0, 20e-12, 2001)
    with pytest.raises(MeasurementError, match="before the 4 periods"):
        step_fundamentals(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 12 / FREQUENCY, 2, 4)
