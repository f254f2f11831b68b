import math

import pytest

from dband.io import MeasurementError
from dband.wires import bar_inductance, core_text, wire, wired_core


def test_bar_inductance_of_a_long_thin_bar():
    # 1 mm by 1 um by 1 um: 0.2 nH/mm * (ln(2000/2) + 0.5 + 2/3000) = 1.4817 nH
    assert bar_inductance(1000.0, 1.0, 1.0) == pytest.approx(2e-7 * 1e-3 * (math.log(1000) + 0.5 + 2 / 3000), rel=1e-12)
    assert bar_inductance(1000.0, 1.0, 1.0) == pytest.approx(1.4817e-9, rel=1e-4)


def test_bar_inductance_grows_faster_than_length():
    short, double = bar_inductance(10.0, 1.0, 0.49), bar_inductance(20.0, 1.0, 0.49)
    assert 2 * short < double < 2.5 * short


def test_wire_resistance_is_sheet_times_squares():
    inductance, resistance = wire("cbbase1")
    assert resistance == pytest.approx(0.110 * 5.05 / 0.24)
    assert 1e-12 < inductance < 10e-12


def core(units_per_side=(3, 4)):
    lines = [".subckt dband_core b1p b1n c1p c1n b2p b2n c2p c2n vb1 vb2 iref en vcc gnd"]
    number = 0
    for stage, count in zip((1, 2), units_per_side):
        for side in "pn":
            for _ in range(count):
                lines.append(f"X{number} xs{stage}_m{stage}{side} b{stage}{side} gnd gnd npn13g2 nx=1")
                lines.append(f"X{number + 1} c{stage}{side} vcas{stage} xs{stage}_m{stage}{side} gnd npn13g2 nx=1")
                number += 2
    lines.append("X99 xbias_repc1 xbias_repb1 gnd gnd npn13g2 nx=1")
    lines.append(".ends dband_core")
    return "\n".join(lines) + "\n"


def test_every_unit_gets_its_side_wire():
    text = wired_core(core())
    assert ".subckt dband_core_wires " in text
    assert "X0 xs1_m1p b1p wiree1p gnd npn13g2 nx=1" in text
    assert "X1 c1p wireb1p xs1_m1p gnd npn13g2 nx=1" in text
    assert text.count(" wiree2n gnd npn13g2") == 4
    assert text.count(" wireb1n xs1_m1n ") == 3
    # the replica keeps its own emitter
    assert "X99 xbias_repc1 xbias_repb1 gnd gnd npn13g2 nx=1" in text
    for stage in "12":
        for side in "pn":
            assert f"lwe{stage}{side} wiree{stage}{side} " in text
            assert f"rwb{stage}{side} mwb{stage}{side} vcas{stage} " in text


def test_missing_unit_fails():
    text = core().replace("X0 xs1_m1p b1p gnd gnd npn13g2 nx=1\nX1 c1p vcas1 xs1_m1p gnd npn13g2 nx=1\n", "")
    with pytest.raises(MeasurementError, match="13 CE and 13 CB"):
        wired_core(text)


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dband_balun_in rfin b1p b1n vb1 gnd\n.ends dband_balun_in\n")
    with pytest.raises(MeasurementError, match="no dband_core"):
        core_text(path)
