import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dband.io import MeasurementError, read_table
from dband.settle import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# make_cases.py: settle = delay + tau ln(1/0.02) for each current, the worst current per window
LN50 = math.log(50)
WINDOW1_NS = max(1 + 2 * LN50, 0.5 + 1.5 * LN50)
WINDOW2_NS = max(0.5 + 1 * LN50, 1 + 1.5 * LN50)
ENABLED_MW = (5e-6 + 1e-3 + 2 * (3e-3 + 3.5e-3)) * 1.9 * 1e3
DISABLED_UA = 5.0

# the slow second window of make_cases.py: ic_stage1 in 1 ns + 4 ns ln(1/0.02)
LATE_WINDOW2_NS = 1 + 4 * LN50

# six collector currents: ic_c3n is the slowest in the first window, ic_c1p in the second
SIX_WINDOW1_NS = 1 + 2.5 * LN50
SIX_WINDOW2_NS = 1 + 2 * LN50


def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "dband.settle", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def case(tran, final="wakeup_final.txt"):
    return ["--tran", str(CASES / tran), "--final", str(CASES / final)]


def check_known_answer(values):
    assert list(values) == ["settle_ns", "settle_window1_ns", "settle_window2_ns", "enabled_mw", "disabled_ua"]
    assert values["settle_window1_ns"] == pytest.approx(WINDOW1_NS, abs=2e-3)
    assert values["settle_window2_ns"] == pytest.approx(WINDOW2_NS, abs=2e-3)
    assert values["settle_ns"] == pytest.approx(WINDOW1_NS, abs=2e-3)
    assert values["enabled_mw"] == pytest.approx(ENABLED_MW, rel=1e-5)
    assert values["disabled_ua"] == pytest.approx(DISABLED_UA, abs=1e-3)


@pytest.mark.parametrize("tran", ["wakeup_tran.txt", "wakeup_overshoot_tran.txt"])
def test_known_settling(tran):
    result = run(*case(tran), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode == 0, result.stderr
    check_known_answer(figures(result.stdout))


def test_default_files_and_vdd_from_run_folder():
    env = dict(os.environ, SIGNOFF_DIR=str(CASES), SIGNOFF_VDD="1.9")
    result = run("--supply", "i(vdd)", env=env)
    assert result.returncode == 0, result.stderr
    check_known_answer(figures(result.stdout))


def test_settling_without_supply():
    values = measure(CASES / "wakeup_tran.txt", CASES / "wakeup_final.txt", "v(en)", "ic_", 0.02)
    assert list(values) == ["settle_ns", "settle_window1_ns", "settle_window2_ns"]
    assert values["settle_ns"] == pytest.approx(WINDOW1_NS, abs=2e-3)


def test_falling_edge_is_not_an_enable_edge():
    result = run(*case("wakeup_falling_tran.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no rising edge" in result.stderr


def test_wrong_final_value_gives_the_window_as_lower_bound():
    # ic_stage2 ends 2.78% from the wrong final value, so neither window settles; the first closes
    # at the last sample before EN falls (70 ns), the second with the run
    result = run(*case("wakeup_tran.txt", "wakeup_wrong_final.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_window1_ns"] == pytest.approx(70 - 20.05, abs=1e-6)
    assert values["settle_window2_ns"] == pytest.approx(150 - 100.05, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(49.95, abs=1e-6)
    assert "ic_stage2" in result.stderr and "-2.78%" in result.stderr
    assert "before EN falls; the window's length 49.95 ns is a lower bound" in result.stderr
    assert "before the run ends; the window's length 49.95 ns is a lower bound" in result.stderr
    assert "note: settle_ns = 49.95 is a lower bound" in result.stderr


def test_six_collector_currents():
    result = run(*case("wakeup_six_tran.txt", "wakeup_six_final.txt"), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_window1_ns"] == pytest.approx(SIX_WINDOW1_NS, abs=2e-3)
    assert values["settle_window2_ns"] == pytest.approx(SIX_WINDOW2_NS, abs=2e-3)
    assert values["settle_ns"] == pytest.approx(SIX_WINDOW1_NS, abs=2e-3)
    assert values["enabled_mw"] == pytest.approx((5e-6 + 1e-3 + 16.79e-3) * 1.9 * 1e3, rel=1e-5)
    assert "lower bound" not in result.stderr


def test_each_current_counts():
    # without the slowest current of each window the figure drops to the next one's
    values = measure(CASES / "wakeup_six_tran.txt", CASES / "wakeup_six_final.txt", "v(en)", "ic_c", 0.02)
    assert values["settle_ns"] == pytest.approx(SIX_WINDOW1_NS, abs=2e-3)
    values = measure(CASES / "wakeup_six_tran.txt", CASES / "wakeup_six_final.txt", "v(en)", "ic_c1", 0.02)
    assert values["settle_window1_ns"] == pytest.approx(0.5 + 1.5 * LN50, abs=2e-3)
    assert values["settle_window2_ns"] == pytest.approx(SIX_WINDOW2_NS, abs=2e-3)
    values = measure(CASES / "wakeup_six_tran.txt", CASES / "wakeup_six_final.txt", "v(en)", "ic_c3", 0.02)
    assert values["settle_window1_ns"] == pytest.approx(SIX_WINDOW1_NS, abs=2e-3)
    assert values["settle_window2_ns"] == pytest.approx(0.5 + 1 * LN50, abs=2e-3)


def test_unsettled_run_gives_a_finite_lower_bound_that_fails_the_row():
    # ic_c2n is still 8.65% low (exp(-48.95 / 20)) when the run ends 49.95 ns after the second edge,
    # as with a much too large base bypass: the figure is that length, finite and over 20 ns
    result = run(*case("wakeup_six_slow_tran.txt", "wakeup_six_final.txt"), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert all(math.isfinite(value) for value in values.values())
    assert values["settle_window1_ns"] == pytest.approx(SIX_WINDOW1_NS, abs=2e-3)
    assert values["settle_window2_ns"] == pytest.approx(150 - 100.05, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(49.95, abs=1e-6)
    assert values["settle_ns"] > 20
    assert "ic_c2n" in result.stderr and "-8.65%" in result.stderr
    assert "before the run ends; the window's length 49.95 ns is a lower bound" in result.stderr
    assert "note: settle_ns = 49.95 is a lower bound, the length of enable window 2" in result.stderr


@pytest.mark.parametrize("tran", ["wakeup_garbled_tran.txt", "wakeup_short_row_tran.txt"])
def test_garbled_transient_fails(tran):
    result = run(*case(tran))
    assert result.returncode != 0
    assert result.stdout == ""
    assert ":201:" in result.stderr
    with pytest.raises(MeasurementError):
        measure(CASES / tran, CASES / "wakeup_final.txt", "v(en)", "ic_", 0.02)


TRAN = """ time v(en) ic_a
 0 0 0
 1e-9 0 0
 2e-9 1 1e-3
 3e-9 1 1e-3
"""
FINAL = """ en ic_a
 1 1e-3
"""


@pytest.mark.parametrize("tran, final, message", [
    (TRAN.replace(" time v(en) ic_a\n", ""), FINAL, "no header"),
    (TRAN.replace(" 2e-9", " 0.5e-9"), FINAL, "does not increase"),
    (TRAN.replace("ic_a", "iq_a"), FINAL, "no column named ic_"),
    (TRAN.replace("v(en)", "v(enable)"), FINAL, r"no column v\(en\)"),
    (TRAN.replace(" 2e-9 1", " 2e-9 0").replace(" 3e-9 1", " 3e-9 0"), FINAL, "never goes high"),
    (TRAN, FINAL.replace("ic_a", "ic_b"), "not in both"),
    (TRAN, FINAL + " 1 1e-3\n", "expected 1"),
    (TRAN, FINAL.replace(" 1e-3", " 0"), "is zero"),
    (TRAN.replace(" 3e-9 1 1e-3", " 3e-9 1 nan"), FINAL, "not finite"),
    (TRAN.rstrip("\n"), FINAL, "no newline"),
], ids=["no_header", "time_back", "no_collector", "no_en", "en_low", "names_differ", "final_rows",
        "final_zero", "nan", "cut_short"])
def test_bad_tables_fail(tmp_path, tran, final, message):
    (tmp_path / "tran.txt").write_text(tran)
    (tmp_path / "final.txt").write_text(final)
    with pytest.raises(MeasurementError, match=message):
        measure(tmp_path / "tran.txt", tmp_path / "final.txt", "v(en)", "ic_", 0.02)


def test_small_table_passes(tmp_path):
    (tmp_path / "tran.txt").write_text(TRAN)
    (tmp_path / "final.txt").write_text(FINAL)
    values = measure(tmp_path / "tran.txt", tmp_path / "final.txt", "v(en)", "ic_", 0.02)
    assert values["settle_ns"] == pytest.approx(0.48, abs=1e-9)


def test_missing_files_fail(tmp_path):
    result = run("--tran", str(tmp_path / "absent.txt"), "--final", str(CASES / "wakeup_final.txt"))
    assert result.returncode != 0 and result.stdout == "" and "no such file" in result.stderr
    result = run(*case("wakeup_tran.txt"), "--supply", "i(vdd)",
                 env={key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"})
    assert result.returncode != 0 and result.stdout == "" and "SIGNOFF_VDD" in result.stderr


def test_worst_settling_in_the_second_window():
    result = run(*case("wakeup_late_tran.txt"), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_window1_ns"] == pytest.approx(WINDOW1_NS, abs=2e-3)
    assert values["settle_window2_ns"] == pytest.approx(LATE_WINDOW2_NS, abs=2e-3)
    assert values["settle_ns"] == pytest.approx(LATE_WINDOW2_NS, abs=2e-3)
    assert values["enabled_mw"] == pytest.approx(ENABLED_MW, rel=1e-5)


def test_run_ending_soon_after_an_edge_fails():
    # the slow case cut 10 ns after the second edge, with ic_stage1 still 10.67% low (exp(-8.95 / 4)):
    # the window's 9.95 ns would pass the row as a lower bound, so there is no figure
    result = run(*case("wakeup_cut_tran.txt"), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ic_stage1" in result.stderr and "-10.67%" in result.stderr
    assert "closes 9.95 ns after the edge with ic_stage1 still moving, shorter than the 40 ns" in result.stderr

    # a shorter least window lets the same bound through, and still marks it
    result = run(*case("wakeup_cut_tran.txt"), "--least-window", "5")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_window1_ns"] == pytest.approx(WINDOW1_NS, abs=2e-3)
    assert values["settle_ns"] == pytest.approx(9.95, abs=1e-6)
    assert "note: settle_ns = 9.95 is a lower bound" in result.stderr


@pytest.mark.parametrize("value", ["0", "-40"])
def test_least_window_not_positive_fails(value):
    result = run(*case("wakeup_tran.txt"), "--least-window", value)
    assert result.returncode != 0 and result.stdout == "" and "--least-window" in result.stderr


def test_edge_kick_stays_out_of_the_supply_readings():
    # 12 mA through 1 pF while EN moves, from the first sample after each ramp starts
    names, data = read_table(CASES / "wakeup_kick_tran.txt")
    supply = dict(zip(data[:, 0].round(15), data[:, names.index("i(vdd)")]))
    assert supply[100.005e-9] == pytest.approx(-12e-3 - 5e-6, rel=1e-6)
    assert supply[100e-9] == pytest.approx(-5e-6, rel=1e-6)

    result = run(*case("wakeup_kick_tran.txt"), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode == 0, result.stderr
    check_known_answer(figures(result.stdout))


def test_disabled_current_still_moving_gives_no_figure():
    # the leak climbs 5 uA every 3 ns after 70 ns, so the halves of 97.0 to 100 ns differ by 2.5 uA;
    # disabled_ua is left out, so its row reads no value, and the settling figures still stand
    result = run(*case("wakeup_drifting_tran.txt"), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode == 0
    assert "disabled_ua" not in result.stdout
    assert re.search(r"^enabled_mw = ", result.stdout, re.M)
    assert float(re.search(r"^settle_ns = (\S+)", result.stdout, re.M)[1]) == pytest.approx(WINDOW1_NS, abs=2e-3)
    found = re.search(r"disabled supply current is not settled: (\S+) A then (\S+) A", result.stderr)
    assert found, result.stderr
    assert float(found[1]) == pytest.approx(-5e-6 * (1 + (97.7537 - 70) / 3), rel=1e-4)
    assert float(found[2]) == pytest.approx(-5e-6 * (1 + (99.2512 - 70) / 3), rel=1e-4)

    # the settling figures alone do not read the supply
    values = measure(CASES / "wakeup_drifting_tran.txt", CASES / "wakeup_final.txt", "v(en)", "ic_", 0.02)
    assert values["settle_ns"] == pytest.approx(WINDOW1_NS, abs=2e-3)


@pytest.mark.parametrize("vdd", ["0", "-1.9"])
def test_supply_not_positive_fails(vdd):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES), SIGNOFF_VDD=vdd)
    result = run("--supply", "i(vdd)", env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"supply voltage {vdd} V is not positive" in result.stderr
    with pytest.raises(MeasurementError, match="is not positive"):
        measure(CASES / "wakeup_tran.txt", CASES / "wakeup_final.txt", "v(en)", "ic_", 0.02, "i(vdd)", float(vdd))


def test_disabled_current_of_the_other_sign_fails(tmp_path):
    (tmp_path / "tran.txt").write_text(""" time v(en) ic_a i(vdd)
 0 0 0 1e-9
 1e-9 0 0 1e-9
 2e-9 1 1e-3 -1e-3
 3e-9 1 1e-3 -1e-3
""")
    (tmp_path / "final.txt").write_text(FINAL)
    with pytest.raises(MeasurementError, match="flows the other way"):
        measure(tmp_path / "tran.txt", tmp_path / "final.txt", "v(en)", "ic_", 0.02, "i(vdd)", 1.9)


def test_enable_overshoot_keeps_the_first_window(tmp_path):
    # EN kicked 1.5% past its high level for 1 ns after each rising edge, as the circuit does
    names, data = read_table(CASES / "wakeup_tran.txt")
    en = data[:, names.index("v(en)")]
    high = en.max()
    kicked = data.copy()
    for start in np.flatnonzero((en[:-1] < 0.5 * high) & (en[1:] >= 0.5 * high)) + 1:
        after = (data[:, 0] >= data[start, 0]) & (data[:, 0] < data[start, 0] + 1e-9) & (en >= 0.99 * high)
        kicked[after, names.index("v(en)")] = 1.015 * high
    path = tmp_path / "wakeup_en_kick_tran.txt"
    np.savetxt(path, kicked, header=" ".join(names), comments=" ", fmt="%.8e")
    result = run("--tran", str(path), "--final", str(CASES / "wakeup_final.txt"), "--supply", "i(vdd)", "--vdd", "1.9")
    assert result.returncode == 0, result.stderr
    check_known_answer(figures(result.stdout))
