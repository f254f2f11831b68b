import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dband.io import MeasurementError
from dband.kick import deck, kicks, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# make_cases.py: late over first triangle of each kick, common mode then differential
CM_RATIO = {"vb1": 0.1, "vb2": 0.2, "vb3": 0.45, "vcas1": 0.05, "vcas2": 0.3, "vcas3": 0.15, "vcc": 0.4}
DM_RATIO = {"b1": 0.01, "c1": 0.02, "b2": 0.03, "c2": 0.04, "b3": 0.05, "c3": 0.35}


def test_known_ratios():
    values = measure(CASES / "kick_tran.txt")
    assert values["ring_ratio"] == pytest.approx(0.45, abs=1e-9)
    assert values["dm_ring_ratio"] == pytest.approx(0.35, abs=1e-9)
    for name, ratio in CM_RATIO.items():
        assert values[f"ring_{name}"] == pytest.approx(ratio, abs=1e-9)
    for name, ratio in DM_RATIO.items():
        assert values[f"dm_ring_{name}"] == pytest.approx(ratio, abs=1e-9)


def test_growing_differential_response_is_over_one():
    values = measure(CASES / "kick_growing_tran.txt")
    assert values["dm_ring_ratio"] == pytest.approx(1.6, abs=1e-9)
    assert values["dm_ring_b2"] == pytest.approx(1.6, abs=1e-9)
    assert values["ring_ratio"] == pytest.approx(0.45, abs=1e-9)


def test_run_cut_before_the_last_window_fails():
    with pytest.raises(MeasurementError, match="before the last window closes"):
        measure(CASES / "kick_cut_tran.txt")


def test_missing_column_fails(tmp_path):
    text = (CASES / "kick_tran.txt").read_text().replace("node_vcas2", "node_vcas9")
    (tmp_path / "kick.txt").write_text(text)
    with pytest.raises(MeasurementError, match="no column node_vcas2"):
        measure(tmp_path / "kick.txt")


def test_kick_that_moves_nothing_fails(tmp_path):
    # every signal flat: the first kick has no first swing to divide by
    lines = (CASES / "kick_tran.txt").read_text().splitlines()
    flat = [lines[0]] + [" ".join([line.split()[0]] + ["0"] * (len(line.split()) - 1)) for line in lines[1:]]
    (tmp_path / "kick.txt").write_text("\n".join(flat) + "\n")
    with pytest.raises(MeasurementError, match="the vb1 kick at 50 ps moves nothing"):
        measure(tmp_path / "kick.txt")


def test_garbled_table_fails(tmp_path):
    lines = (CASES / "kick_tran.txt").read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "kick.txt").write_text("".join(lines))
    with pytest.raises(MeasurementError, match=":41: .* is not a number"):
        measure(tmp_path / "kick.txt")


def charge(source):
    """Charge of a kick source's pwl in C."""
    numbers = [float(value.rstrip("pm")) * (1e-12 if value.endswith("p") else 1e-3 if value.endswith("m") else 1)
               for value in re.search(r"pwl\((.*)\)", source).group(1).split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def test_deck_kicks_every_node_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    names = ["dband_stage1", "dband_stage2", "dband_stage3", "dband_bias", "dband_core"]
    netlist.write_text("".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in names))
    text = deck("header.spice", netlist)
    sources = [line for line in text.splitlines() if line.startswith("ikick_")]
    assert len(sources) == 13 == len(kicks())
    assert "ikick_vb1 0 xamp.vb1 pwl(0 0 50p 0 50.25p 4m 50.75p 4m 51p 0)" in text
    assert "ikick_vcas3 0 xamp.xcore.vcas3 pwl(0 0 2550p 0 " in text
    assert "ikick_vcc 0 vcc pwl(0 0 3050p 0 " in text
    assert "ikick_b1 xamp.kb1n xamp.kb1p pwl(0 0 3550p 0 3550.25p 0.4m 3550.75p 0.4m 3551p 0)" in text
    assert "ikick_c3 xamp.kc3n xamp.kc3p pwl(0 0 6050p 0 " in text
    for source in sources:
        expected = 2e-15 if source.split()[1] == "0" else 0.2e-15
        assert charge(source) == pytest.approx(expected, rel=1e-9)
    assert "lsupply vsup vstrap 100p" in text and "rsupply vstrap vcc 0.5" in text
    assert "xamp rfin rfout vcc 0 iref en dband_amp_wires" in text
    assert ".options method=trap" in text
    assert "tran 0.4p 6550p 0 0.4p" in text


def test_command_without_bench_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "dband.kick"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set" in result.stderr
