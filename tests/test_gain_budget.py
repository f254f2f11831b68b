import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import gain_budget  # noqa: E402

LIMITS = """
[[corner]]
name = "{0}"

[[corner]]
name = "{1}"

[[spec]]
name = "s21"
min = 12

[[spec]]
name = "gain_imbalance"
max = 0.5

[[spec]]
name = "phase_imbalance"
max = 5
"""

UNIT = "ic_ma = 1.0\nft_ghz = 300\nfmax_ghz = 400\nu_140_db = 9\nic_peak_ma = 2.5\nft_peak_ghz = 340\n"

# slow_hot: 10 dB bare and 10.5 dB with the wires; tt: 15 and 14.5 dB
CASCODES = {"slow_hot": (1.2, 10.0, 10.5), "tt": (1.3, 15.0, 14.5)}


def figures(output, label):
    """Numbers of the printed line that is label followed by numbers alone, n/m as None."""
    for line in output.splitlines():
        match = re.fullmatch(rf"\s*{re.escape(label)}((?:\s+(?:[-+]?[0-9.]+|n/m))+)(?: dB)?", line)
        if match:
            return [None if cell == "n/m" else float(cell) for cell in match.group(1).split()]
    raise AssertionError(f"no line '{label}' in the budget")


def cascode(current, bare, wired):
    return (f"ic_unit_ma = {current}\ngmax_bare_db = {bare}\ngmax_wires_db = {wired}\n"
            "k_bare = 3\nk_wires = 3\n")


@pytest.fixture
def budget(tmp_path, monkeypatch):
    # k^2 Q^2 = 8 gives coils of exactly half the power, so each network is -3.0103 - 0.5 dB
    monkeypatch.setattr(gain_budget, "COIL_Q", 16.0)
    monkeypatch.setattr(gain_budget, "COUPLINGS", {name: math.sqrt(8) / 16 for name in "abcd"})
    monkeypatch.setattr(gain_budget, "MATCHING_LOSS_DB", 0.5)
    monkeypatch.setattr(gain_budget, "EXTRACTION_DB_PER_STAGE", -0.5)
    monkeypatch.setattr(gain_budget, "SLOW_HOT_S21", {
        "corners": ("for the corners", 13.0, 12.0, "run"),
        "alone": ("alone", 16.0, None, "run"),
        "no_resonator": ("no resonator", 12.5, None, "run"),
        "coils_high": ("coils high", 12.4, None, "run"),
    })

    def run(order=("tt", "slow_hot"), cascodes=CASCODES, extra=()):
        (tmp_path / "limits.toml").write_text(LIMITS.format(*order))
        for corner, figures in cascodes.items():
            (tmp_path / f"unit_{corner}.txt").write_text(UNIT)
            (tmp_path / f"cascode_{corner}.txt").write_text(cascode(*figures))
        return gain_budget.main(["--units", str(tmp_path), "--limits", str(tmp_path / "limits.toml"), *extra])

    return run


@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_corner_line_has_three_stages_and_four_networks(budget, capsys, order):
    # slow_hot: 3 x 10 - 4 x 3.5103 - 3.0 band shaping - 1.5 extraction = 11.46 dB
    assert budget(order) == 0
    output = capsys.readouterr().out
    assert figures(output, "worst corner, slow_hot, extracted or with the wires, against 12") == [11.46]
    assert figures(output, "slow_hot") == [1.2, 10.0, 3.0, 10.5, 3.0, 12.96, 11.46, 12.96]
    assert figures(output, "tt") == [1.3, 15.0, 3.0, 14.5, 3.0, 27.96, 26.46, 24.96]
    assert "Corner line does not close: S21 at slow_hot is 11.46 dB, 0.54 dB short of 12 dB" in output
    assert "BUDGET DOES NOT CLOSE" in output


@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_worst_corner_follows_the_figures(budget, capsys, order):
    # tt lowest now, on its wired figure: 3 x 10.5 - 17.0412 - 1.5 = 12.96 dB
    swapped = {"tt": (1.3, 11.0, 10.5), "slow_hot": (1.2, 15.0, 14.5)}
    assert budget(order, swapped) == 0
    output = capsys.readouterr().out
    assert "worst corner, tt, extracted or with the wires" in output
    assert "Corner line closes: worst S21 12.96 dB at tt, 0.96 dB above 12 dB" in output


def test_slow_hot_line_from_measured_figures(budget, capsys):
    assert budget(extra=["--strict"]) == 1
    output = capsys.readouterr().out
    # coils high: 12.4 - 13.0 = -0.6 dB, taken onto the wired 12.0 dB as well
    assert figures(output, "band shaping for the corners") == [-3.0, None]
    assert figures(output, "without the port resonator") == [-0.5, None]
    assert figures(output, "every coil 5 percent high") == [-0.6, -0.6]
    assert figures(output, "S21 with every coil 5 percent high") == [12.4, 11.4]
    assert "shortfall with the wires and every coil 5 percent high: 0.60 dB against 12 dB" in output


def test_figure_not_yet_measured_is_printed_and_never_counted(budget, capsys, monkeypatch):
    monkeypatch.setitem(gain_budget.SLOW_HOT_S21, "coils_high", ("coils high", None, None, "make coils"))
    assert budget(extra=["--strict"]) == 1
    output = capsys.readouterr().out
    assert "not yet measured: coils high" in output
    assert "BUDGET DOES NOT CLOSE" in output
    assert budget(cascodes={"tt": (1.3, 16.0, 16.0), "slow_hot": (1.2, 16.0, 16.0)}, extra=["--strict"]) == 1
    assert "BUDGET OPEN" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty"),
    ("ic_unit_ma = 1.2\ngmax_bare_db = ten\n", "is not a number"),
    ("ic_unit_ma = 1.2\ngmax_bare_db = 10\ngmax_wires_db = 10\nk_bare = 3\nk_wires = 3", "cut short"),
    ("ic_unit_ma = 1.2\ngmax_bare_db = inf\ngmax_wires_db = 10\nk_bare = 3\nk_wires = 3\n", "not finite"),
    ("ic_unit_ma = 1.2\ngmax_bare_db = 10\nk_bare = 3\nk_wires = 3\n", "missing gmax_wires_db"),
    ("cascode: the base bias did not reach the stage's current\n", "not a 'name = number' line"),
])
def test_bad_figure_file_fails(budget, capsys, tmp_path, text, message):
    assert budget() == 0
    capsys.readouterr()
    path = tmp_path / "cascode_slow_hot.txt"
    path.unlink()
    if text is not None:
        path.write_text(text)
    arguments = ["--units", str(tmp_path), "--limits", str(tmp_path / "limits.toml")]
    assert gain_budget.main(arguments) == 2
    assert message in capsys.readouterr().err
