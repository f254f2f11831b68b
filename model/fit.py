"""Parameters of model/dband_amp.va from the block runs of one corner, by the model's own equations."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from dband.compression import compression_point
from dband.io import MeasurementError

FREQUENCY = 140e9
REFERENCE = 50.0

# band of the resonator fits around 140 GHz
FIT_LOW, FIT_HIGH = 120e9, 160e9

# the model's tone must come within this of steady state
WAKE_DB = 1.0


def resonance(frequency, centre, quality):
    return 1 / (1 + 1j * quality * (frequency / centre - centre / frequency))


def port_admittance(frequency, impedance):
    """Admittance at frequency of the model's port: G with C or L, matching impedance at 140 GHz."""
    admittance = 1 / impedance
    susceptance = admittance.imag * (frequency / FREQUENCY if admittance.imag > 0 else FREQUENCY / frequency)
    return admittance.real + 1j * susceptance


def input_share(frequency, zin):
    """V(rfin) over the open voltage of a 50 ohm source."""
    return 1 / (1 + REFERENCE * port_admittance(frequency, zin))


def output_share(frequency, zout):
    """V(rfout) into 50 ohm over the model's open output voltage."""
    return (1 / zout).real / (port_admittance(frequency, zout) + 1 / REFERENCE)


def model_s21(frequency, parameters):
    p = parameters
    zin = complex(p["zin_re"], p["zin_im"])
    zout = complex(p["zout_re"], p["zout_im"])
    return (2 * input_share(frequency, zin) * p["g1"] * resonance(frequency, p["f1"], p["q1"])
            * p["g2"] * resonance(frequency, p["f2"], p["q2"]) * output_share(frequency, zout))


def at(frequency, values, where=FREQUENCY):
    index = int(np.argmin(np.abs(frequency - where)))
    if abs(frequency[index] - where) > 1e6:
        raise MeasurementError(f"the block sweep has no point at {where / 1e9:g} GHz")
    return values[index]


def resonator(frequency, target, label):
    """Centre and Q by least squares on the magnitude in dB over the fit band; the gain makes the
    magnitude exact at 140 GHz, the model's operating frequency."""
    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if band.sum() < 10:
        raise MeasurementError(f"{label}: fewer than 10 points between {FIT_LOW / 1e9:g} and {FIT_HIGH / 1e9:g} GHz")
    level = 20 * np.log10(np.abs(target[band]))
    anchor = abs(at(frequency, target))

    def shape(centre, quality):
        return 20 * np.log10(anchor * np.abs(resonance(frequency[band], centre, quality))
                             / abs(resonance(FREQUENCY, centre, quality)))

    peak = frequency[band][np.argmax(level)]
    start = [peak / 1e9, 3.0]
    result = least_squares(lambda x: shape(x[0] * 1e9, x[1]) - level, start,
                           bounds=([FIT_LOW / 2e9, 0.3], [FIT_HIGH * 2 / 1e9, 50]))
    if not result.success:
        raise MeasurementError(f"{label}: the resonator fit did not converge ({result.message})")
    centre, quality = result.x[0] * 1e9, result.x[1]
    gain = anchor / abs(resonance(FREQUENCY, centre, quality))
    residual = float(np.sqrt(np.mean(result.fun ** 2)))
    return centre, quality, gain, residual


def fundamental_ratio(drive):
    """Fundamental of tanh(drive sin) over drive, by the trapezoid rule over one period."""
    phase = np.linspace(0, 2 * math.pi, 2049)
    return 2 * np.trapezoid(np.tanh(drive * np.sin(phase)) * np.sin(phase), phase) / (2 * math.pi) / drive


# tanh input amplitude over vsat where the fundamental is 1 dB below linear
TANH_1DB = brentq(lambda drive: 20 * math.log10(fundamental_ratio(drive)) + 1.0, 0.05, 5.0)


def time_constant(time, proxy, label):
    """Time constant of 1 - exp(-t/tau) that comes within 1 dB of gain when the block's gain proxy
    last does. The generator's enable path delays the rise by several ns and then the proxy
    rises fast, which no single pole follows; a least-squares pole over the whole rise would put
    the 1 dB point about twice as late as the block's, and the 1 dB point is what the model is for."""
    if time.size < 20:
        raise MeasurementError(f"{label}: {time.size} samples after the EN edge")
    outside = np.flatnonzero(np.abs(20 * np.log10(np.maximum(proxy, 1e-12))) > WAKE_DB)
    if outside.size == 0:
        raise MeasurementError(f"{label}: the gain proxy is within {WAKE_DB:g} dB from the EN edge on")
    if outside[-1] == time.size - 1:
        raise MeasurementError(f"{label}: the gain proxy is still outside {WAKE_DB:g} dB when the run ends")
    crossing = time[outside[-1] + 1]
    tau = crossing / math.log(1 / (1 - 10 ** (-WAKE_DB / 20)))
    model = 1 - np.exp(-time / tau)
    return tau, crossing, float(np.sqrt(np.mean((model - proxy) ** 2)))


def parameters(stage1, stage2, bias, large, corner):
    """The model's parameter set, with the residuals of each fit."""
    frequency = stage1["frequency"]
    if not np.allclose(frequency, stage2["frequency"]):
        raise MeasurementError("the two stage runs use different frequency grids")
    zin = at(frequency, stage1["zin"])
    zout = at(frequency, stage2["zout"])
    if zin.real <= 0 or zout.real <= 0:
        raise MeasurementError(f"a port has a negative resistance at 140 GHz (zin {zin:.4g}, zout {zout:.4g})")

    # resonator 1 carries stage 1 from the source, resonator 2 the rest to the model's output voltage
    first = stage1["transfer"] * stage1["vin_per_source"] / input_share(frequency, zin)
    second = stage2["transfer"] / output_share(frequency, zout)
    f1, q1, g1, residual1 = resonator(frequency, first, f"stage 1 at {corner}")
    f2, q2, g2, residual2 = resonator(frequency, second, f"stage 2 at {corner}")

    # compression: the pull current at 1 dB is a resonator-2 drive, so vsat follows from g2
    drive_db = 20 * np.log10(large["pulls"])
    try:
        _, pull_db, _, _ = compression_point(drive_db, 20 * np.log10(large["outputs"]) - drive_db, 3, 0.1)
    except MeasurementError as error:
        raise MeasurementError(f"stage 2 large signal at {corner}: {error}") from None
    pull = 10 ** (pull_db / 20)
    vsat = g2 * abs(resonance(FREQUENCY, f2, q2)) * pull / TANH_1DB

    tau, crossing, residual_tau = time_constant(bias["time"], bias["proxy"], f"bias turn-on at {corner}")
    values = {"f1": f1, "q1": q1, "g1": g1, "f2": f2, "q2": q2, "g2": g2,
              "zin_re": zin.real, "zin_im": zin.imag, "zout_re": zout.real, "zout_im": zout.imag,
              "vsat": vsat, "tau": tau}
    residuals = {"resonator1_rms_db": residual1, "resonator2_rms_db": residual2, "turn_on_rms": residual_tau,
                 "bias_1db_ns": crossing * 1e9,
                 "stage2_1db_pull_ma": pull * 1e3}
    return values, residuals


def card(values, name, comment):
    """A SPICE .model card of the parameter set."""
    fields = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return f"* {comment}\n.model {name} dband_amp {fields}\n"
