import pytest

from measure.steps import step_errors


def test_exact_steps():
    assert step_errors([0, 6, 12, 18, 24, 30]) == pytest.approx([0] * 5)


@pytest.mark.parametrize("gains, worst", [
    ([0, 6.4, 12, 18, 24, 30], 0.4),
    ([0, 6, 12, 18, 24, 29.3], 0.7),
    ([-1, 6, 12, 18, 24, 30], 1.0),
    ([0, 3, 12, 18, 24, 30], 3.0),
])
def test_worst_step_in_either_place(gains, worst):
    assert max(step_errors(gains)) == pytest.approx(worst)


def test_a_missing_step_counts():
    assert max(step_errors([0, 6, 6, 12, 18, 24])) == pytest.approx(6)
