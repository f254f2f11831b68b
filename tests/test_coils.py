import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import coils  # noqa: E402


def test_search_meets_both_targets_in_its_place():
    coil = coils.choose("balun_out", (70.0, 15.0))
    primary, secondary = coil["windings"]["primary"], coil["windings"]["secondary"]
    assert primary.inductance_140 * 1e12 == pytest.approx(70.0, rel=coils.TOLERANCE)
    assert secondary.inductance_140 * 1e12 == pytest.approx(15.0, rel=coils.TOLERANCE)
    assert (primary.turns, secondary.turns) == (2, 1)
    assert coil["outer"] <= coils.floorplan.COILS["balun_out"]["side"]
    assert 0.3 < abs(coil["k"]) < 0.7


def test_search_fails_when_the_targets_need_a_larger_place():
    with pytest.raises(coils.TargetMissed) as miss:
        coils.choose("balun_in", (100.0, 100.0))
    assert miss.value.nearest[0] > coils.TOLERANCE


def test_committed_netlists_are_those_of_the_geometry_table():
    assert coils.write(check=True) == 0


def test_two_turn_winding_too_small_for_its_crossover_is_refused():
    least = coils.least_outer(2, 8.0)
    coils.Winding(least, 2, "TopMetal1", 8.0)
    with pytest.raises(SystemExit):
        coils.Winding(least - 0.5, 2, "TopMetal1", 8.0)


def test_square_loop_inductance_against_grover():
    # single square turn of 100 um side, 2 um wide on TopMetal1 (2 um thick), closed: Grover's
    # square loop 8e-7 a (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726) for a in metres
    side, width = 100.0, 2.0
    half = side / 2
    path = [(-half, -half), (half, -half), (half, half), (-half, half), (-half, -half)]
    value = coils.inductance_matrix(coils.Filaments().add(path, "TopMetal1", width, 0), 1)[0, 0]
    a, girth = side * 1e-6, (width + 2.0) * 1e-6
    expected = 8e-7 * a * (math.log(a / girth) + 0.2235 * girth / a + 0.726)
    assert value == pytest.approx(expected, rel=0.03)


def test_mirroring_a_coil_keeps_its_own_values():
    entry = dict(coils.geometry.TABLE["interstage2"], mirror=not coils.geometry.TABLE["interstage2"]["mirror"])
    own, mirrored = coils.design("interstage2", capacitance=False), coils.design("interstage2", entry, capacitance=False)
    assert mirrored["k"] == pytest.approx(own["k"]) and mirrored["kr"] == pytest.approx(own["kr"])


def test_coils_couple_through_their_loops_only():
    # a winding's common mode (its halves in opposite senses) and a lead pair's (both leads in)
    # see nothing of another coil, near or far
    for near in ("interstage1", "interstage2"):
        shares = {(one[2], other[2]): k for one, other, k in coils.coupling() if (one[0], other[0]) == ("balun_in", near)}
        assert shares
        for element in ("lsa", "llp1"):
            halves = shares.get((element, "lsa"), 0.0) - shares.get((element, "lsb"), 0.0)
            leads = shares.get((element, "llp1"), 0.0) + shares.get((element, "llp2"), 0.0)
            assert abs(halves) < 1e-9 and abs(leads) < 1e-9
            assert abs(shares.get((element, "lsa"), 0.0)) > 1e-5


def test_port_lead_returns_shrink_its_inductance():
    bare = coils.inductance_matrix(coils.Filaments().add(coils.geometry.port_lead()[2], "TopMetal2", 4.0, 0), 1)[0, 0]
    shielded, _ = coils.port_lead_values()
    assert 0.4 * bare < shielded < 0.8 * bare
