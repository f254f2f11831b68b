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
    assert 0.3 < coil["k"] < 0.7


def test_search_fails_when_the_targets_need_a_larger_place():
    with pytest.raises(coils.TargetMissed) as miss:
        coils.choose("balun_in", (100.0, 100.0))
    assert miss.value.nearest[0] > coils.TOLERANCE
