"""Parameters of model/dband_amp.va from the block runs of one corner, by the model's own equations."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from dband.io import MeasurementError
from dband.tone import dbm

FREQUENCY = 140e9
REFERENCE = 50.0

# Resonators of each block run, named by block. The input network is single-tuned; each interstage
# is a double-tuned transformer whose two modes sit either side of 140 GHz, so its block gets two.
BLOCKS = {1: ["1"], 2: ["2a", "2b"], 3: ["3a", "3b"]}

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


def ports(parameters):
    return complex(parameters["zin_re"], parameters["zin_im"]), complex(parameters["zout_re"], parameters["zout_im"])


def chain(frequency, parameters):
    """Open output voltage over the source's open voltage, before the tanh."""
    zin, _ = ports(parameters)
    gain = input_share(frequency, zin)
    for block, names in BLOCKS.items():
        gain = gain * parameters[f"g{block}"]
        for name in names:
            gain = gain * resonance(frequency, parameters[f"f{name}"], parameters[f"q{name}"])
    return gain


def model_s21(frequency, parameters):
    _, zout = ports(parameters)
    return 2 * chain(frequency, parameters) * output_share(frequency, zout)


def at(frequency, values, where=FREQUENCY):
    index = int(np.argmin(np.abs(frequency - where)))
    if abs(frequency[index] - where) > 1e6:
        raise MeasurementError(f"the block sweep has no point at {where / 1e9:g} GHz")
    return values[index]


def resonators(frequency, target, count, label):
    """Centres and Qs of count resonators in cascade by least squares on the magnitude in dB over
    the fit band, in rising order of centre; the gain makes the magnitude exact at 140 GHz, the
    model's operating frequency. Two resonators start from three placements round the block's peak,
    and the best fit is kept."""
    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if band.sum() < 10:
        raise MeasurementError(f"{label}: fewer than 10 points between {FIT_LOW / 1e9:g} and {FIT_HIGH / 1e9:g} GHz")
    level = 20 * np.log10(np.abs(target[band]))
    anchor = abs(at(frequency, target))

    def cascade(where, x):
        response = np.ones_like(np.asarray(where, dtype=complex))
        for k in range(count):
            response = response * resonance(where, x[2 * k] * 1e9, x[2 * k + 1])
        return response

    def error(x):
        return 20 * np.log10(anchor * np.abs(cascade(frequency[band], x)) / abs(cascade(FREQUENCY, x))) - level

    # start placements in GHz
    peak = frequency[band][np.argmax(level)] / 1e9
    if count == 1:
        starts = [[peak, 3.0]]
    else:
        starts = [[peak - 10, 4.0, peak + 10, 4.0], [peak - 30, 3.0, peak, 3.0], [peak, 3.0, peak + 30, 3.0]]
    lower, upper = [FIT_LOW / 2e9, 0.3] * count, [FIT_HIGH * 2 / 1e9, 50] * count
    best = None
    for start in starts:
        result = least_squares(error, np.clip(start, lower, upper), bounds=(lower, upper))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError(f"{label}: the resonator fit did not converge ({result.message})")

    pairs = sorted((best.x[2 * k] * 1e9, best.x[2 * k + 1]) for k in range(count))
    centres, qualities = [pair[0] for pair in pairs], [pair[1] for pair in pairs]
    gain = anchor / abs(cascade(FREQUENCY, best.x))
    residual = float(np.sqrt(np.mean(best.fun ** 2)))
    return centres, qualities, gain, residual


def fundamental_ratio(drive):
    """Fundamental of tanh(drive sin) over drive, by the trapezoid rule over one period."""
    phase = np.linspace(0, 2 * math.pi, 2049)
    return 2 * np.trapezoid(np.tanh(drive * np.sin(phase)) * np.sin(phase), phase) / (2 * math.pi) / drive


# tanh input amplitude over vsat where the fundamental is 1 dB below linear
TANH_1DB = brentq(lambda drive: 20 * math.log10(fundamental_ratio(drive)) + 1.0, 0.05, 5.0)


def tanh_drive(compression_db):
    """tanh input amplitude over vsat at which the fundamental is compression_db (negative) below linear."""
    return brentq(lambda drive: 20 * math.log10(fundamental_ratio(drive)) - compression_db, 1e-4, 200.0)


def one_db_drive(drives, outputs, label):
    """Drive at which the output falls 1 dB below linear, taking the lowest drive as linear.

    Each of the two steps that bracket 1 dB gives the drive at which a tanh through its own
    compression would reach 1 dB, and the two are interpolated in dB against the compression. A
    block that compresses like a tanh so gives its point exactly, whatever the step spacing. The
    point of a step compressed by little moves a lot with a small error in its compression, so a
    low step compressed by less than 0.3 dB is left out and the high step is used alone."""
    drives, outputs = np.asarray(drives, float), np.asarray(outputs, float)
    if drives.size < 3 or np.any(np.diff(drives) <= 0) or drives[0] <= 0:
        raise MeasurementError(f"{label}: drives must be at least three, positive and rising")
    if np.any(outputs <= 0):
        raise MeasurementError(f"{label}: an output tone is zero")
    compression = 20 * np.log10(outputs / drives) - 20 * np.log10(outputs[0] / drives[0])
    below = np.flatnonzero(compression <= -1)
    if below.size == 0:
        raise MeasurementError(f"{label}: the top step is {-compression[-1]:.3f} dB below linear, so the "
                               "drive never reaches 1 dB of compression")
    high = int(below[0])
    if high == 1:
        raise MeasurementError(f"{label}: the second step is already {-compression[1]:.3f} dB below the first, "
                               "so the first step is not a linear reference")
    low = high - 1

    def point(index):
        return 20 * math.log10(drives[index] * TANH_1DB / tanh_drive(compression[index]))

    if compression[low] > -0.3:
        return 10 ** (point(high) / 20)
    fraction = (compression[low] + 1) / (compression[low] - compression[high])
    return 10 ** ((point(low) + fraction * (point(high) - point(low))) / 20)


def compression_points(parameters):
    """Output and available input power in dBm at the model's 1 dB compression point, at 140 GHz.

    The resonators and the port are linear, so at a single tone the tanh sees a sine, and its
    fundamental reaches the port through the same output share as in small signal."""
    _, zout = ports(parameters)
    drive = TANH_1DB * parameters["vsat"]
    output = abs(output_share(FREQUENCY, zout)) * drive * fundamental_ratio(TANH_1DB)
    source = drive / abs(chain(FREQUENCY, parameters))
    return dbm(output), dbm(source / 2)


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


def parameters(stage1, stage2, stage3, bias, large, corner):
    """The model's parameter set, with the residuals of each fit."""
    frequency = stage1["frequency"]
    if not all(np.allclose(frequency, run["frequency"]) for run in (stage2, stage3)):
        raise MeasurementError("the stage runs use different frequency grids")
    zin = at(frequency, stage1["zin"])
    zout = at(frequency, stage3["zout"])
    if zin.real <= 0 or zout.real <= 0:
        raise MeasurementError(f"a port has a negative resistance at 140 GHz (zin {zin:.4g}, zout {zout:.4g})")

    # block 1 carries the source to the stage-1 current, block 2 on to the stage-2 current,
    # and block 3 on to the model's open output voltage
    targets = {1: stage1["transfer"] * stage1["vin_per_source"] / input_share(frequency, zin),
               2: stage2["transfer"],
               3: stage3["transfer"] / output_share(frequency, zout)}
    values, residuals = {}, {}
    for block, names in BLOCKS.items():
        centres, qualities, gain, residual = resonators(frequency, targets[block], len(names),
                                                        f"block {block} at {corner}")
        for name, centre, quality in zip(names, centres, qualities):
            values.update({f"f{name}": centre, f"q{name}": quality})
        values[f"g{block}"] = gain
        residuals[f"block{block}_rms_db"] = residual
    values.update({"zin_re": zin.real, "zin_im": zin.imag, "zout_re": zout.real, "zout_im": zout.imag})

    # compression: the pull current at 1 dB is a drive of the stage-2 resonators
    pull = one_db_drive(large["pulls"], large["outputs"], f"stages 2 and 3 large signal at {corner}")
    values["vsat"] = abs(at(frequency, targets[2] * targets[3])) * pull / TANH_1DB

    tau, crossing, residual_tau = time_constant(bias["time"], bias["proxy"], f"bias turn-on at {corner}")
    values["tau"] = tau
    residuals.update({"turn_on_rms": residual_tau, "bias_1db_ns": crossing * 1e9, "stage2_1db_pull_ma": pull * 1e3})
    return values, residuals


def card(values, name, comment):
    """A SPICE .model card of the parameter set."""
    fields = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return f"* {comment}\n.model {name} dband_amp {fields}\n"
