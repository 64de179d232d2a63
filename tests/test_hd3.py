import numpy as np
import pytest

from measure.hd3 import harmonics, hd3_at_level
from measure.records import MeasureError


def tone(third_dbc, amplitude=0.2, periods=4, per_period=1000, phase=0.7):
    step = 1e-6 / per_period
    time = np.arange(0, (periods + 2) * per_period) * step
    wave = amplitude * np.sin(2 * np.pi * 1e6 * time)
    wave += amplitude * 10 ** (third_dbc / 20) * np.sin(2 * np.pi * 3e6 * time + phase) + 0.05
    return time, wave


@pytest.mark.parametrize("third", [-40, -55.5])
def test_known_third_harmonic(third):
    first, third_found = harmonics(*tone(third), 1e6, 4)
    assert first == pytest.approx(0.2, rel=1e-6)
    assert 20 * np.log10(third_found / first) == pytest.approx(third, abs=0.01)


def test_a_second_harmonic_is_not_counted():
    time, wave = tone(-60)
    wave = wave + 0.02 * np.sin(2 * np.pi * 2e6 * time)
    first, third = harmonics(time, wave, 1e6, 4)
    assert 20 * np.log10(third / first) == pytest.approx(-60, abs=0.01)


def test_incoherent_step_is_refused():
    time = np.arange(0, 5000) * 0.9993e-9
    with pytest.raises(MeasureError, match="not coherent"):
        harmonics(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 4)


def test_uneven_record_is_refused():
    time = np.cumsum(np.random.default_rng(1).uniform(0.5e-9, 1.5e-9, 6000))
    with pytest.raises(MeasureError, match="uniform"):
        harmonics(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 4)


def test_short_record_is_refused():
    time, wave = tone(-50, periods=2)
    with pytest.raises(MeasureError, match="fewer than"):
        harmonics(time, wave, 1e6, 8)


def test_level_is_400_mvppd_peak_to_peak():
    assert hd3_at_level(0.2, 0.002) == pytest.approx(-40, abs=1e-9)


@pytest.mark.parametrize("first", [0.1981, 0.2019])
def test_level_within_one_percent_is_taken(first):
    assert hd3_at_level(first, first / 100) == pytest.approx(-40, abs=1e-9)


@pytest.mark.parametrize("first", [0.195, 0.205, 0.1, 0.4, 0.0])
def test_wrong_output_level_is_refused(first):
    with pytest.raises(MeasureError, match="mVppd"):
        hd3_at_level(first, 1e-4)
