import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from dband.io import MeasurementError, read_touchstone
from dband.sparam import band_3db, check_grid, decibels, measure, mu_factors, mu_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# parallel RLC shunt of make_cases.py: S21 = 2 / (2 + Z0 Y), Y = G + j(wC - 1/(wL))
SHUNT_R = 100.0
SHUNT_C = 400e-15
SHUNT_F0 = 140e9
SHUNT_L = 1 / ((2 * math.pi * SHUNT_F0) ** 2 * SHUNT_C)
TOTAL_G = 1 / SHUNT_R + 2 / 50


def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "dband.sparam", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def shunt_edges(drop_db):
    # |S21|^2 drops by drop_db where |wC - 1/(wL)| = k (G + 2/Z0), k^2 = 10^(drop/10) - 1
    k = math.sqrt(10 ** (drop_db / 10) - 1)
    root = math.sqrt((k * TOTAL_G) ** 2 + 4 * SHUNT_C / SHUNT_L)
    return ((root - k * TOTAL_G) / (2 * SHUNT_C) / (2 * math.pi),
            (root + k * TOTAL_G) / (2 * SHUNT_C) / (2 * math.pi))


def shunt_s11_db(frequency):
    # S11 = S22 = -Z0 Y / (2 + Z0 Y)
    omega = 2 * math.pi * frequency
    admittance = 1 / SHUNT_R + 1j * (omega * SHUNT_C - 1 / (omega * SHUNT_L))
    return 20 * math.log10(abs(50 * admittance / (2 + 50 * admittance)))


def test_shunt_match_is_worst_at_the_lower_channel_end():
    # the shunt's reflection grows away from 140 GHz, a little faster below it
    assert shunt_s11_db(135e9) > shunt_s11_db(145e9) > shunt_s11_db(140e9) + 1
    assert shunt_s11_db(135e9) == pytest.approx(-6.209, abs=1e-3)


def test_shunt_half_power_width_formula():
    low, high = shunt_edges(10 * math.log10(2))
    assert high - low == pytest.approx(TOTAL_G / (2 * math.pi * SHUNT_C), rel=1e-12)
    assert math.sqrt(low * high) == pytest.approx(SHUNT_F0, rel=1e-12)


@pytest.mark.parametrize("name", ["rlc_shunt.s2p", "rlc_ngspice.s2p"])
def test_shunt_edges(name):
    network = read_touchstone(CASES / name)
    low, high = band_3db(network.f, decibels(network.s[:, 1, 0]))
    expected_low, expected_high = shunt_edges(3.0)
    width = expected_high - expected_low
    assert width == pytest.approx(19.847e9, rel=1e-3)
    assert low == pytest.approx(expected_low, abs=0.01 * width)
    assert high == pytest.approx(expected_high, abs=0.01 * width)
    assert high - low == pytest.approx(width, rel=0.01)
    assert high - low == pytest.approx(TOTAL_G / (2 * math.pi * SHUNT_C), rel=0.01)


def test_shunt_command():
    result = run("--file", str(CASES / "rlc_shunt.s2p"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == [
        "s21_db", "s11_db", "s22_db", "s11_band_db", "s22_band_db", "bw3db_ghz", "mu_min", "mu_min_ghz",
        "mu_above50_min", "mu_above50_ghz", "peak_ghz", "band_low_ghz", "band_high_ghz"]
    assert values["s21_db"] == pytest.approx(20 * math.log10(2 / (2 + 50 / SHUNT_R)), abs=1e-3)
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-3)
    assert values["s22_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-3)
    assert values["s11_band_db"] == pytest.approx(shunt_s11_db(135e9), abs=1e-4)
    assert values["s22_band_db"] == pytest.approx(shunt_s11_db(135e9), abs=1e-4)
    low, high = shunt_edges(3.0)
    assert values["bw3db_ghz"] == pytest.approx((high - low) / 1e9, rel=0.01)
    assert values["peak_ghz"] == pytest.approx(140, abs=1)
    assert values["band_low_ghz"] == pytest.approx(low / 1e9, rel=1e-3)
    assert values["band_high_ghz"] == pytest.approx(high / 1e9, rel=1e-3)
    assert values["mu_min"] >= 1 - 1e-6


def test_off_grid_f0_and_band_outside_f0():
    network = read_touchstone(CASES / "rlc_shunt.s2p")
    values = measure(network, 100.5e9, 1e9, 300e9)
    s21_db = decibels(network.s[:, 1, 0])
    assert values["s21_db"] == pytest.approx((s21_db[99] + s21_db[100]) / 2, abs=1e-9)
    assert values["bw3db_ghz"] == 0


def test_default_file_from_run_folder(tmp_path):
    shutil.copy(CASES / "rlc_shunt.s2p", tmp_path / "sparam.s2p")
    result = run("--only-mu", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["mu_min", "mu_min_ghz", "mu_above50_min", "mu_above50_ghz"]
    missing = run(env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert missing.returncode != 0 and missing.stdout == "" and "SIGNOFF_DIR" in missing.stderr


def test_band_reaching_sweep_end_is_reported():
    result = run("--file", str(CASES / "stable.s2p"))
    assert result.returncode == 0, result.stderr
    assert "reaches the sweep start 1 GHz" in result.stderr
    assert figures(result.stdout)["bw3db_ghz"] == 0


def mu_by_hand(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * s22.conjugate()) + abs(s12 * s21))
    return mu, mu_prime


def raw_line(path, frequency):
    for line in path.read_text().splitlines():
        cells = line.split()
        if cells and not line.startswith(("!", "#")) and float(cells[0]) == frequency:
            numbers = [float(cell) for cell in cells[1:]]
            s11, s21, s12, s22 = (complex(numbers[i], numbers[i + 1]) for i in range(0, 8, 2))
            return s11, s12, s21, s22
    raise AssertionError(f"{frequency} not in {path}")


# mu and mu' at 140 GHz, from the exact Y-parameters of make_cases.py
HAND_140 = {"stable": (1.495550, 1.538761), "unstable": (0.511860, 0.599745)}


@pytest.mark.parametrize("name, stable", [("stable", True), ("unstable", False)])
def test_mu_in_both_port_orders(name, stable):
    least = []
    for suffix in ["", "_swapped"]:
        path = CASES / f"{name}{suffix}.s2p"
        result = run("--file", str(path), "--only-mu")
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert list(values) == ["mu_min", "mu_min_ghz", "mu_above50_min", "mu_above50_ghz"]
        assert (values["mu_min"] > 1) == stable
        least.append(values["mu_min"])

        network = read_touchstone(path)
        index = list(network.f).index(140e9)
        mu, mu_prime = mu_factors(network.s)
        by_hand = mu_by_hand(*raw_line(path, 140e9))
        assert (mu[index], mu_prime[index]) == pytest.approx(by_hand, rel=1e-9)
        expected = HAND_140[name] if suffix == "" else HAND_140[name][::-1]
        assert (mu[index], mu_prime[index]) == pytest.approx(expected, abs=1e-4)
    assert least[0] == pytest.approx(least[1], rel=1e-5)


def test_truncated_last_number_passes_scikit_rf_alone():
    assert len(skrf.Network(str(CASES / "rlc_truncated.s2p")).f) == 300


@pytest.mark.parametrize("name", ["rlc_truncated.s2p", "rlc_short_line.s2p", "rlc_short_sweep.s2p"])
def test_truncated_touchstone_fails(name):
    result = run("--file", str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error:" in result.stderr
    with pytest.raises(MeasurementError):
        measure(read_touchstone(CASES / name), 140e9, 1e9, 300e9)


def damaged(tmp_path, change):
    lines = (CASES / "rlc_shunt.s2p").read_text().splitlines(keepends=True)
    path = tmp_path / "damaged.s2p"
    path.write_text("".join(change(lines)))
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:100] + [lines[100].replace("e-01", "e-0x", 1)] + lines[101:],
    lambda lines: lines[:100] + [lines[100].replace("e-01", "e+999", 1)] + lines[101:],
    lambda lines: lines[:100] + [lines[101], lines[100]] + lines[102:],
    lambda lines: [line for line in lines if not line.startswith("#")],
    lambda lines: lines[:8],
    lambda lines: [],
], ids=["letter", "infinite", "frequency_back", "no_option_line", "few_points", "empty"])
def test_damaged_touchstone_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        measure(read_touchstone(damaged(tmp_path, change)), 140e9, 1e9, 300e9)


def test_missing_file_and_f0_outside_sweep_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_touchstone(tmp_path / "absent.s2p")
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure(read_touchstone(CASES / "rlc_shunt.s2p"), 400e9, 1e9, 300e9)


# same two-port as stable.s2p, written by make_cases.py referenced to 75 ohm
def test_75_ohm_file_is_renormalised():
    at_50 = measure(read_touchstone(CASES / "stable.s2p"), 140e9, 1e9, 300e9)
    network = read_touchstone(CASES / "stable_75ohm.s2p")
    assert np.all(network.z0 == 50)
    at_75 = measure(network, 140e9, 1e9, 300e9)
    for name in ["s21_db", "s11_db", "s22_db"]:
        assert at_75[name] == pytest.approx(at_50[name], abs=1e-5)
    assert at_75["mu_min"] == pytest.approx(at_50["mu_min"], rel=1e-6)

    # taken as 50 ohm, the raw numbers are far off
    as_is = measure(skrf.Network(str(CASES / "stable_75ohm.s2p")), 140e9, 1e9, 300e9)
    for name in ["s21_db", "s11_db", "s22_db"]:
        assert abs(as_is[name] - at_50[name]) > 0.3
    assert abs(as_is["mu_min"] - at_50["mu_min"]) > 0.01


def test_75_ohm_command():
    at_50 = run("--file", str(CASES / "stable.s2p"))
    at_75 = run("--file", str(CASES / "stable_75ohm.s2p"))
    assert at_50.returncode == 0 and at_75.returncode == 0, at_75.stderr
    assert "renormalised to 50 ohm" in at_75.stderr
    values_50, values_75 = figures(at_50.stdout), figures(at_75.stdout)
    assert list(values_75) == list(values_50)
    for name in ["s21_db", "s11_db", "s22_db", "mu_min"]:
        assert values_75[name] == pytest.approx(values_50[name], rel=1e-5)


@pytest.mark.parametrize("impedance", ["0", "-50"])
def test_reference_impedance_not_positive_fails(tmp_path, impedance):
    path = damaged(tmp_path, lambda lines: [line.replace("R 50", f"R {impedance}") for line in lines])
    with pytest.raises(MeasurementError, match="reference impedance"):
        read_touchstone(path)


@pytest.mark.parametrize("only_mu", [[], ["--only-mu"]])
def test_all_zero_s_fails(only_mu):
    result = run("--file", str(CASES / "zero.s2p"), *only_mu)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error: mu or mu' is not finite at 300 of 300 points" in result.stderr


def test_mu_infinite_on_one_side_fails():
    # matched unilateral output: mu = 0.75/0, mu' = 2, so the least of the two would look stable
    s = np.zeros((3, 2, 2), complex)
    s[:, 0, 0] = 0.5
    s[:, 1, 0] = 2
    for matrix in [s, s[:, ::-1, ::-1]]:
        with pytest.raises(MeasurementError, match="not finite"):
            mu_factors(matrix)


@pytest.mark.parametrize("name", ["stable_0hz.s2p", "stable_negative.s2p"])
def test_frequency_not_positive_fails(name):
    path = CASES / name
    check_grid(skrf.Network(str(path)).f, 1e9)
    with pytest.raises(MeasurementError, match="is not positive"):
        read_touchstone(path)
    result = run("--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is not positive" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("rlc_missing_point.s2p", "not uniform: 2 GHz step after 199 GHz"),
    ("rlc_2ghz.s2p", "step 2 GHz is coarser than the largest allowed, 1 GHz"),
])
def test_grid_fails(name, message):
    network = read_touchstone(CASES / name)
    for only_mu in [False, True]:
        with pytest.raises(MeasurementError, match=message):
            measure(network, 140e9, 1e9, 300e9, only_mu)
    for only_mu in [[], ["--only-mu"]]:
        result = run("--file", str(CASES / name), *only_mu)
        assert result.returncode != 0
        assert result.stdout == ""
        assert message in result.stderr


def test_largest_step_option():
    result = run("--file", str(CASES / "rlc_2ghz.s2p"), "--largest-step", "2e9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s21_db"] == pytest.approx(20 * math.log10(2 / (2 + 50 / SHUNT_R)), abs=0.05)
    assert values["peak_ghz"] in (139, 141)


def test_grid_rounding_and_finer_steps_pass():
    frequency = np.arange(1, 301) * 1e9
    check_grid(frequency * (1 + 1e-7), 1e9)

    # 7-digit printing moves a point by up to 1.5e5 Hz near 300 GHz
    check_grid(np.round(frequency + 1.4e5 * np.sin(frequency)), 1e9)
    check_grid(frequency / 2, 1e9)


@pytest.mark.parametrize("swap", [False, True])
def test_least_mu_and_its_frequency(swap):
    # unilateral two-port: mu = 1/|S22| and mu' = 1/|S11|, so the least is 1/max(|S11|, |S22|)
    frequency = np.arange(1, 301) * 1e9
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = 2.0
    s[:, 0, 0] = 0.5
    s[:, 1, 1] = 0.3
    s[frequency == 5e9, 1, 1] = 0.95
    s[frequency == 80e9, 0, 0] = 0.9
    if swap:
        s = s[:, ::-1, ::-1]
    values = mu_figures(frequency, s, 50e9)
    assert values["mu_min"] == pytest.approx(1 / 0.95)
    assert values["mu_min_ghz"] == 5
    assert values["mu_above50_min"] == pytest.approx(1 / 0.9)
    assert values["mu_above50_ghz"] == 80


# fixed S of make_cases.py with unlike ports, so an exchange of S11 and S22 or of S21 and S12 is seen
AMPLIFIER = {"s11": cmath.rect(0.2, math.radians(60)), "s21": cmath.rect(10, math.radians(150)),
             "s12": cmath.rect(0.01, math.radians(30)), "s22": cmath.rect(0.5, math.radians(-45))}


def test_unlike_ports_known_answer():
    result = run("--file", str(CASES / "amplifier.s2p"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s21_db"] == pytest.approx(20.0, abs=1e-5)
    assert values["s11_db"] == pytest.approx(-13.9794, abs=1e-4)
    assert values["s22_db"] == pytest.approx(-6.0206, abs=1e-4)
    mu, mu_prime = mu_by_hand(AMPLIFIER["s11"], AMPLIFIER["s12"], AMPLIFIER["s21"], AMPLIFIER["s22"])
    assert mu != pytest.approx(mu_prime, rel=0.01)
    assert values["mu_min"] == pytest.approx(min(mu, mu_prime), rel=1e-5)


def test_channel_match_known_answer():
    # make_cases.py: S11 -8 dB at 137 GHz and -3 dB at 120 GHz, S22 -30 dB rising 2 dB a GHz above 140 GHz
    result = run("--file", str(CASES / "channel_match.s2p"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s11_db"] == pytest.approx(-20, abs=1e-4)
    assert values["s22_db"] == pytest.approx(-30, abs=1e-4)
    assert values["s11_band_db"] == pytest.approx(-8, abs=1e-4)
    assert values["s22_band_db"] == pytest.approx(-20, abs=1e-4)


def test_channel_match_follows_the_ports():
    network = read_touchstone(CASES / "channel_match.s2p")
    values = measure(network, 140e9, 1e9, 300e9)
    swapped = measure(network.flipped(), 140e9, 1e9, 300e9)
    assert (values["s11_band_db"], values["s22_band_db"]) == pytest.approx((-8, -20), abs=1e-4)
    assert (swapped["s11_band_db"], swapped["s22_band_db"]) == pytest.approx((-20, -8), abs=1e-4)


@pytest.mark.parametrize("band, s11, s22", [
    ((119e9, 121e9), -3, -30),
    ((136.5e9, 137.5e9), -8, -30),
    ((145.5e9, 146.5e9), -20, -17),
    ((100e9, 300e9), -3, -10),
], ids=["outside_channel", "off_grid_ends", "off_grid_slope", "wide"])
def test_channel_option(band, s11, s22):
    values = measure(read_touchstone(CASES / "channel_match.s2p"), 140e9, 1e9, 300e9, band=band)
    assert values["s11_band_db"] == pytest.approx(s11, abs=1e-4)
    assert values["s22_band_db"] == pytest.approx(s22, abs=1e-4)


@pytest.mark.parametrize("band", [(135e9, 301e9), (0.5e9, 145e9), (145e9, 135e9)])
def test_channel_outside_the_sweep_fails(band):
    with pytest.raises(MeasurementError, match="is not inside the sweep"):
        measure(read_touchstone(CASES / "channel_match.s2p"), 140e9, 1e9, 300e9, band=band)


def test_y_parameters_read_by_scikit_rf_alone_turn_gain_into_loss():
    network = skrf.Network(str(CASES / "amplifier_y.s2p"))
    assert decibels(network.s[:, 1, 0]).max() < 0


def test_y_parameter_file_fails():
    with pytest.raises(MeasurementError, match="Y-parameters, but only S-parameters are read"):
        read_touchstone(CASES / "amplifier_y.s2p")
    result = run("--file", str(CASES / "amplifier_y.s2p"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "amplifier_y.s2p:4: Y-parameters" in result.stderr


def option_line(tmp_path, line):
    lines = (CASES / "amplifier.s2p").read_text().splitlines(keepends=True)
    path = tmp_path / "options.s2p"
    path.write_text("".join(line + "\n" if text.startswith("#") else text for text in lines))
    return path


@pytest.mark.parametrize("line, message", [
    ("# Hz Z RI R 50", "Z-parameters"),
    ("# Hz H RI R 50", "H-parameters"),
    ("# Hz g RI R 50", "G-parameters"),
    ("# Hz y RI R 50", "Y-parameters"),
    ("# Hz S RI R 50 T", "'T' is not a Touchstone option"),
    ("# Hz S RI R", "R with no reference impedance"),
], ids=["z", "h", "g", "y_lower_case", "unknown", "no_impedance"])
def test_option_line_fails(tmp_path, line, message):
    with pytest.raises(MeasurementError, match=message):
        read_touchstone(option_line(tmp_path, line))


def test_option_line_in_lower_case_passes(tmp_path):
    network = read_touchstone(option_line(tmp_path, "# hz s ri r 50"))
    assert decibels(network.s[:, 1, 0]) == pytest.approx(20.0, abs=1e-5)


def test_mu_just_below_one_shows_the_miss():
    # |S12 S21| = 1.0000004 with matched ports, so mu = mu' = 0.9999996 at every point
    result = run("--file", str(CASES / "mu_miss.s2p"), "--only-mu")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["mu_min"] == pytest.approx(1 / 1.0000004, rel=1e-12)
    assert values["mu_min"] < 1
    assert values["mu_above50_min"] < 1
