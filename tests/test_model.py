import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dband.io import MeasurementError, read_touchstone
from dband.tone import dbm
from model import fit
from model.bench import envelope
from model.blocks import bypass_lines

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"

PARAMETERS = {"f1": 128e9, "q1": 1.8, "g1": 0.03, "f2a": 131e9, "q2a": 4.0, "f2b": 152e9, "q2b": 5.0, "g2": 3.0,
              "f3a": 134e9, "q3a": 6.0, "f3b": 147e9, "q3b": 3.5, "g3": 400.0,
              "zin_re": 55.0, "zin_im": 7.0, "zout_re": 63.6, "zout_im": -29.5, "vsat": 2.1, "tau": 4e-9}

FREQUENCY = np.linspace(100e9, 180e9, 161)


def test_one_resonator_recovers_its_own_curve():
    target = 0.03 * fit.resonance(FREQUENCY, 128e9, 1.8)
    centres, qualities, gain, residual = fit.resonators(FREQUENCY, target, 1, "synthetic")
    assert centres[0] == pytest.approx(128e9, rel=1e-4)
    assert qualities[0] == pytest.approx(1.8, rel=1e-3)
    assert gain == pytest.approx(0.03, rel=1e-3)
    assert residual < 1e-3


@pytest.mark.parametrize("first, second", [((131e9, 4.0), (152e9, 6.0)), ((152e9, 6.0), (131e9, 4.0))])
def test_two_resonators_come_back_in_rising_order(first, second):
    target = 500 * fit.resonance(FREQUENCY, *first) * fit.resonance(FREQUENCY, *second)
    centres, qualities, gain, residual = fit.resonators(FREQUENCY, target, 2, "stagger pair")
    assert centres == pytest.approx([131e9, 152e9], rel=1e-3)
    assert qualities == pytest.approx([4.0, 6.0], rel=1e-2)
    assert gain == pytest.approx(500, rel=1e-3)
    assert residual < 1e-3


def test_resonator_gain_is_exact_at_140_ghz():
    # two tanks fitted by one resonator: the shape is approximate, the 140 GHz level is not
    target = 500 * fit.resonance(FREQUENCY, 132e9, 6) * fit.resonance(FREQUENCY, 146e9, 6)
    centres, qualities, gain, residual = fit.resonators(FREQUENCY, target, 1, "two tanks")
    assert residual > 0.1
    assert abs(gain * fit.resonance(140e9, centres[0], qualities[0])) == pytest.approx(
        abs(fit.at(FREQUENCY, target)), rel=1e-9)


def test_sweep_without_140_ghz_fails():
    frequency = np.linspace(100e9, 180e9, 150)
    with pytest.raises(MeasurementError, match="no point at 140 GHz"):
        fit.resonators(frequency, fit.resonance(frequency, 140e9, 2), 1, "off grid")


def test_tanh_1db_point():
    assert 20 * math.log10(fit.fundamental_ratio(fit.TANH_1DB)) == pytest.approx(-1.0, abs=1e-6)


def tanh_outputs(drives, vsat):
    return np.array([drive * fit.fundamental_ratio(drive / vsat) for drive in drives])


@pytest.mark.parametrize("offset_db", [0.0, 1.3, 2.7])
def test_one_db_drive_of_a_tanh_at_4_db_steps(offset_db):
    drives = 10 ** ((np.array([-40.0, -12, -8, -4, 0, 4]) + offset_db) / 20)
    vsat = 0.8
    drive = fit.one_db_drive(drives, tanh_outputs(drives, vsat), "tanh")
    assert 20 * math.log10(drive / (fit.TANH_1DB * vsat)) == pytest.approx(0, abs=0.01)


def clipper_ratio(drive):
    """Fundamental of a sine of this amplitude clipped at 1, over the amplitude."""
    if drive <= 1:
        return 1.0
    return 2 / math.pi * (math.asin(1 / drive) + math.sqrt(1 - drive ** -2) / drive)


def test_one_db_drive_of_a_hard_clipper():
    # a curve unlike a tanh: its own 1 dB point comes back within 0.2 dB from 2 dB steps
    expected = fit.brentq(lambda drive: 20 * math.log10(clipper_ratio(drive)) + 1, 1.0, 5.0)
    drives = 10 ** (np.array([-20.0, -6, -4, -2, 0, 2, 4, 6]) / 20)
    outputs = np.array([drive * clipper_ratio(drive) for drive in drives])
    assert 20 * math.log10(fit.one_db_drive(drives, outputs, "clipper") / expected) == pytest.approx(0, abs=0.2)


def test_one_db_drive_from_the_high_step_alone():
    # the low step of the bracket is uncompressed, so the high step's tanh point is taken
    drives = 10 ** (np.array([-20.0, -10, -4]) / 20)
    compression = fit.fundamental_ratio(2.0)
    outputs = drives * np.array([1.0, 1.0, compression])
    assert fit.one_db_drive(drives, outputs, "late knee") == pytest.approx(drives[2] * fit.TANH_1DB / 2.0, rel=1e-6)


def test_drive_that_never_compresses_fails():
    drives = 10 ** (np.array([-20.0, -10, -6, -4]) / 20)
    with pytest.raises(MeasurementError, match="never reaches 1 dB"):
        fit.one_db_drive(drives, 3 * drives, "linear")


def test_compressed_reference_fails():
    drives = 10 ** (np.array([-20.0, -10, -6, -4]) / 20)
    outputs = drives * 10 ** (np.array([0.0, -1.2, -2.0, -3.0]) / 20)
    with pytest.raises(MeasurementError, match="not a linear reference"):
        fit.one_db_drive(drives, outputs, "late start")


def test_drives_out_of_order_fail():
    drives = 10 ** (np.array([-20.0, -6, -10, -4]) / 20)
    with pytest.raises(MeasurementError, match="rising"):
        fit.one_db_drive(drives, tanh_outputs(drives, 0.3), "shuffled")


def test_closed_form_compression_point():
    # zout of 50 ohm takes half the open voltage, so the output at 1 dB is
    # 0.5 * 0.7127 * vsat * 10^(-1/20) = 0.3176 V for vsat = 1, or 0.04 dBm
    values = dict(PARAMETERS, zout_re=50.0, zout_im=0.0, vsat=1.0)
    output, source = fit.compression_points(values)
    assert output == pytest.approx(dbm(0.5 * fit.TANH_1DB * 10 ** (-1 / 20)), abs=1e-9)
    assert output == pytest.approx(0.04, abs=0.01)
    gain_db = 20 * math.log10(abs(fit.model_s21(fit.FREQUENCY, values)))
    assert output - source == pytest.approx(gain_db - 1, abs=1e-9)

    # twice the saturation voltage gives 6 dB more, the input point moves with it
    doubled = fit.compression_points(dict(values, vsat=2.0))
    assert doubled == pytest.approx((output + 20 * math.log10(2), source + 20 * math.log10(2)), abs=1e-9)


def test_turn_on_time_constant_from_the_1db_point():
    # a delayed fast rise: the pole comes within 1 dB where the proxy does
    time = np.linspace(0, 200e-9, 4001)
    proxy = np.where(time > 6e-9, 1 - np.exp(-(time - 6e-9) / 1e-9), 0.0)
    tau, crossing, _ = fit.time_constant(time, proxy, "synthetic")
    expected = 6e-9 + 1e-9 * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert crossing == pytest.approx(expected, abs=0.1e-9)
    assert tau * math.log(1 / (1 - 10 ** (-1 / 20))) == pytest.approx(crossing, rel=1e-9)


def test_turn_on_not_reached_fails():
    time = np.linspace(0, 200e-9, 4001)
    with pytest.raises(MeasurementError, match="still outside"):
        fit.time_constant(time, 0.5 * time / time[-1], "slow")


def test_envelope_follows_each_period():
    period = 1 / fit.FREQUENCY
    time = np.linspace(0, 20 * period, 20 * 80 + 1)
    # the step sits on a zero crossing, so no period mixes the two levels
    amplitude = np.where(np.arange(time.size) < 10 * 80, 0.1, 0.4)
    values = amplitude * np.sin(2 * math.pi * fit.FREQUENCY * time)
    levels = envelope(time, values, 0.0, 20)
    assert levels[:10] == pytest.approx(0.1, rel=1e-3)
    assert levels[10:] == pytest.approx(0.4, rel=1e-3)


def test_bypass_search_takes_the_tap_branch_only():
    text = (CASES / "blocks.spice").read_text()
    assert bypass_lines(text, "dband_balun_in", "vb1", "in") == [
        "xcb_in vb1 nb_in cap_cmim w=36.50u l=36.50u", "xrd_in nb_in 0 0 rppd w=30u l=0.5u"]
    with pytest.raises(MeasurementError, match="nothing hangs off vb2"):
        bypass_lines(text, "dband_interstage1", "vb2", "is1")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        bypass_lines(text, "dband_interstage2", "vb3", "is2")


def test_compiled_model_follows_its_equations(tmp_path):
    subprocess.run(["openvaf", str(ROOT / "model/dband_amp.va"), "-o", str(tmp_path / "dband_amp.osdi")],
                   check=True, capture_output=True)
    deck = tmp_path / "model.sp"
    deck.write_text(f"""* compiled model against fit.model_s21
{fit.card(PARAMETERS, "amp", "test parameters")}
namp rfin rfout en 0 amp
ven en 0 1.2
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
pre_osdi dband_amp.osdi
set num_threads=1
sp lin 81 100e9 180e9
let Rbase = 50
wrs2p model.s2p
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    network = read_touchstone(tmp_path / "model.s2p")
    expected = fit.model_s21(network.f, PARAMETERS)
    assert np.max(np.abs(network.s[:, 1, 0] - expected) / np.abs(expected)) < 1e-6
    zin = complex(PARAMETERS["zin_re"], PARAMETERS["zin_im"])
    assert fit.at(network.f, network.z[:, 0, 0]) == pytest.approx(zin, rel=1e-6)
