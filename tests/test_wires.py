import math
import re
from pathlib import Path

import pytest

from dband.io import MeasurementError
from dband.wires import LEADS, WIRES, amplifier_wires, bar_inductance, core_text, deck, flat_core, wire, wired_core

ROOT = Path(__file__).resolve().parents[1]
PORTS = "b1p b1n c1p c1n b2p b2n c2p c2n b3p b3n c3p c3n vb1 vb2 vb3 iref en vcc gnd"


def test_bar_inductance_of_a_long_thin_bar():
    # 1 mm by 1 um by 1 um: 0.2 nH/mm * (ln(2000/2) + 0.5 + 2/3000) = 1.4817 nH
    assert bar_inductance(1000.0, 1.0, 1.0) == pytest.approx(2e-7 * 1e-3 * (math.log(1000) + 0.5 + 2 / 3000), rel=1e-12)
    assert bar_inductance(1000.0, 1.0, 1.0) == pytest.approx(1.4817e-9, rel=1e-4)


def test_bar_inductance_grows_faster_than_length():
    short, double = bar_inductance(10.0, 1.0, 0.49), bar_inductance(20.0, 1.0, 0.49)
    assert 2 * short < double < 2.5 * short


def test_wire_resistance_is_sheet_times_squares(monkeypatch):
    monkeypatch.setitem(WIRES, "sample", [(5.05, 0.24, "Metal1"), (10.0, 1.0, "TopMetal1")])
    inductance, resistance = wire("sample")
    assert resistance == pytest.approx(0.110 * 5.05 / 0.24 + 0.018 * 10.0)
    assert inductance == pytest.approx(bar_inductance(5.05, 0.24, 0.42) + bar_inductance(10.0, 1.0, 2.0), rel=1e-12)


def test_every_stage_has_its_wires_in_the_table():
    names = [f"{kind}{stage}" for kind in ("emitter", "cbbase") for stage in "123"]
    names += [f"lead_{kind}{stage}" for stage in "123" for kind in "bc"]
    for name in names:
        inductance, resistance = wire(name)
        assert 0.1e-12 < inductance < 20e-12 and 0 < resistance < 10


def core(units_per_side=(2, 2, 3)):
    lines = [f".subckt dband_core {PORTS}"]
    number = 0
    for stage, count in zip((1, 2, 3), units_per_side):
        for side in "pn":
            for _ in range(count):
                lines.append(f"X{number} xs{stage}_m{stage}{side} b{stage}{side} gnd gnd npn13g2 nx=1")
                lines.append(f"X{number + 1} c{stage}{side} vcas{stage} xs{stage}_m{stage}{side} gnd npn13g2 nx=1")
                number += 2
    lines.append("X99 xbias_repc xbias_repb gnd gnd npn13g2 nx=1")
    lines.append(".ends dband_core")
    return "\n".join(lines) + "\n"


def test_every_unit_gets_its_side_wire():
    text = wired_core(core())
    assert ".subckt dband_core_wires " in text
    assert "X0 xs1_m1p b1p wiree1p gnd npn13g2 nx=1" in text
    assert "X1 c1p wireb1p xs1_m1p gnd npn13g2 nx=1" in text
    assert text.count(" wiree2n gnd npn13g2") == 2
    assert text.count(" wiree3p gnd npn13g2") == 3
    assert text.count(" wireb3n xs3_m3n ") == 3
    assert text.count(" wireb1n xs1_m1n ") == 2
    # the replica keeps its own emitter
    assert "X99 xbias_repc xbias_repb gnd gnd npn13g2 nx=1" in text
    for stage in "123":
        for side in "pn":
            assert f"lwe{stage}{side} wiree{stage}{side} " in text
            assert f"rwe{stage}{side} mwe{stage}{side} gnd " in text
            assert f"lwb{stage}{side} wireb{stage}{side} " in text
            assert f"rwb{stage}{side} mwb{stage}{side} vcas{stage} " in text


@pytest.mark.parametrize("units, message", [
    ((1, 2, 3), "2 CE units in stage 1, not 4"),
    ((2, 3, 3), "6 CE units in stage 2, not 4"),
    ((2, 2, 2), "4 CE units in stage 3, not 6"),
    ((2, 2, 4), "8 CB units in stage 3, not 6"),
])
def test_wrong_unit_count_fails(units, message):
    with pytest.raises(MeasurementError, match=message):
        wired_core(core(units))


def test_missing_unit_fails():
    text = core().replace("X0 xs1_m1p b1p gnd gnd npn13g2 nx=1\nX1 c1p vcas1 xs1_m1p gnd npn13g2 nx=1\n", "")
    with pytest.raises(MeasurementError, match="3 CE units in stage 1, not 4, 3 CB units in stage 1, not 4"):
        wired_core(text)


def schematic_netlist(tmp_path):
    """The core's schematics in one file, as signoff hands them to a command bench with --schematic."""
    names = ["dband_stage1", "dband_stage2", "dband_stage3", "dband_bias", "dband_core"]
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in names))
    return path


def test_schematic_core_is_flattened(tmp_path):
    text = core_text(schematic_netlist(tmp_path))
    assert "dband_stage" not in text
    assert "xs1_qce_p1 xs1_m1p b1p gnd gnd npn13G2 Nx=1" in text
    assert "xs3_qcb_n3 c3n vcas3 xs3_m3n gnd npn13G2 Nx=1" in text
    # the bypass keeps whatever size the stage schematic gives it, renamed as extraction names it
    bypass = re.search(r"^xcvcas_p vcas2 gnd (cap_cmim .*)$", (ROOT / "circuits/dband_stage2.spice").read_text(), re.M)
    assert f"xs2_cvcas_p vcas2 gnd {bypass[1].strip()}" in text
    assert "xbias iref en vcc gnd vb1 vb2 vb3 vcas1 vcas2 vcas3 dband_bias" in text
    wired = wired_core(text)
    assert wired.count(" wiree3n gnd npn13G2") == 3
    assert wired.count(" wireb2p xs2_m2p ") == 2


def test_flattening_joins_continuations_and_checks_ports():
    text = """.subckt dband_stage1 b1p b1n c1p c1n vcas1 gnd
xq c1p vcas1 m1p gnd npn13G2
+ Nx=1
r1 m1p gnd 1k
.ends dband_stage1
.subckt dband_core b1p b1n c1p c1n vcas1 gnd
xs1 b1p b1n c1p c1n vcas1 gnd dband_stage1
.ends dband_core
"""
    flat = flat_core(text)
    assert "xs1_q c1p vcas1 xs1_m1p gnd npn13G2 Nx=1" in flat
    assert "rs1_1 xs1_m1p gnd 1k" in flat
    with pytest.raises(MeasurementError, match="xs1 gives 5 nodes to dband_stage1, which has 6 ports"):
        flat_core(text.replace("xs1 b1p b1n c1p c1n vcas1 gnd", "xs1 b1p b1n c1p c1n vcas1"))


def test_leads_between_every_stage_pin_and_its_coil():
    text = amplifier_wires(PORTS.split())
    assert ".subckt dband_amp_wires rfin rfout vcc gnd iref en" in text
    assert "xcore kb1p kb1n kc1p kc1n kb2p kb2n kc2p kc2n kb3p kb3n kc3p kc3n vb1 vb2 vb3 iref en vcc gnd " \
           "dband_core_wires" in text
    assert "xout c3p c3n rfout vcc gnd dband_balun_out" in text
    assert len(LEADS) == 12
    for pin in LEADS:
        assert f"l{pin} {pin} m{pin} " in text and f"r{pin} m{pin} k{pin} " in text
    assert text.rstrip().endswith(".ends dband_amp_wires")


def test_core_without_a_lead_pin_fails():
    with pytest.raises(MeasurementError, match="the core has no pin c3n"):
        amplifier_wires(PORTS.replace(" c3n", "").split() + ["spare"])
    with pytest.raises(MeasurementError, match="gives 19 nodes to a core of 18 ports"):
        amplifier_wires(PORTS.replace(" c3n", "").split())


def test_wire_missing_from_the_table_fails():
    with pytest.raises(MeasurementError, match="no drawn wire emitter4"):
        wire("emitter4")


def test_sparam_deck_uses_the_wired_amplifier(tmp_path):
    text = deck("header.lib", schematic_netlist(tmp_path))
    assert "xamp rfin rfout vcc 0 iref en dband_amp_wires\n" in text
    assert "wrs2p sparam.s2p" in text
    assert ".include circuits/" not in text
    assert text.index(".ends dband_core_wires") < text.index(".ends dband_amp_wires") < text.index("xamp ")


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dband_balun_in rfin b1p b1n vb1 gnd\n.ends dband_balun_in\n")
    with pytest.raises(MeasurementError, match="no dband_core"):
        core_text(path)
