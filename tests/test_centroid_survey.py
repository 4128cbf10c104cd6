import pytest

from eleva import GeometryError, Unit
from tools.centroid_survey import survey, worst_offset

UNIT = Unit(w=1, l=0.5)


@pytest.mark.parametrize("ratio", [(1, 2, 6, 2), (2, 1, 6, 2), (2, 6, 2, 1)])
def test_worst_branch_is_found_wherever_it_stands(ratio):
    # The lone unit sits 0.5 pitch and one break (630 nm) from the centre, over a pitch of 860 nm
    assert worst_offset(ratio, UNIT) == pytest.approx((430 + 630) / 860, abs=0.01)


def test_even_counts_sit_on_the_centre():
    assert worst_offset((4, 2, 2, 2, 2), UNIT) == 0


def test_survey_counts_each_ratio_once():
    misses, total, (offset, ratio) = survey(2, 3, UNIT)
    assert total == 9
    assert misses == sum(worst_offset(r, UNIT) > 1 for r in [(a, b) for a in (1, 2, 3) for b in (1, 2, 3)])
    assert offset == max(worst_offset((a, b), UNIT) for a in (1, 2, 3) for b in (1, 2, 3))


def test_no_more_misses_than_listed():
    misses, total, _ = survey(5, 6, UNIT)
    assert total == 9324
    assert misses <= 1170


def test_refused_ratio():
    with pytest.raises(GeometryError):
        worst_offset((1, 0), UNIT)
