import pytest

from measure.mismatch import passes


@pytest.mark.parametrize("gain, error, result", [
    (29.5, 10, True),
    (28.0, 50, True),
    (27.9, 0, False),
    (30, 50.1, False),
    (30, -50.1, False),
    (30, -20, True),
])
def test_sample_pass(gain, error, result):
    assert passes(gain, error) is result
