import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dband.io import MeasurementError, read_touchstone
from model import fit
from model.blocks import bypass_lines

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"

PARAMETERS = {"f1": 128e9, "q1": 1.8, "g1": 0.03, "f2": 138e9, "q2": 7.8, "g2": 1250.0,
              "zin_re": 55.0, "zin_im": 7.0, "zout_re": 63.6, "zout_im": -29.5, "vsat": 2.1, "tau": 4e-9}


def test_resonator_fit_recovers_its_own_curve():
    frequency = np.linspace(100e9, 180e9, 161)
    target = 0.03 * fit.resonance(frequency, 128e9, 1.8)
    centre, quality, gain, residual = fit.resonator(frequency, target, "synthetic")
    assert centre == pytest.approx(128e9, rel=1e-4)
    assert quality == pytest.approx(1.8, rel=1e-3)
    assert gain == pytest.approx(0.03, rel=1e-3)
    assert residual < 1e-3


def test_resonator_gain_is_exact_at_140_ghz():
    # two tanks fitted by one resonator: the shape is approximate, the 140 GHz level is not
    frequency = np.linspace(100e9, 180e9, 161)
    target = 500 * fit.resonance(frequency, 132e9, 6) * fit.resonance(frequency, 146e9, 6)
    centre, quality, gain, _ = fit.resonator(frequency, target, "two tanks")
    assert abs(gain * fit.resonance(140e9, centre, quality)) == pytest.approx(abs(fit.at(frequency, target)), rel=1e-9)


def test_tanh_1db_point():
    assert 20 * math.log10(fit.fundamental_ratio(fit.TANH_1DB)) == pytest.approx(-1.0, abs=1e-6)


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


def test_bypass_search_takes_the_tap_branch_only():
    text = (CASES / "blocks.spice").read_text()
    assert bypass_lines(text, "dband_balun_in", "vb1", "in") == [
        "xcb_in vb1 nb_in cap_cmim w=36.50u l=36.50u", "xrd_in nb_in 0 0 rppd w=30u l=0.5u"]
    with pytest.raises(MeasurementError, match="nothing hangs off vb2"):
        bypass_lines(text, "dband_interstage", "vb2", "is")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        bypass_lines(text, "dband_balun_out", "vcc", "out")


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
