import numpy as np
import pytest

from measure import startup
from measure.records import MeasureError

DESIGN = {"i_tail1p": 0.5e-3, "i_tail1n": 0.5e-3, "i_tail2p": 0.8e-3, "i_tail2n": 0.8e-3}


def record(delays, tau=1e-6, ibias_at=0.0, end=40e-6):
    time = np.arange(0, end, 10e-9)
    columns = {"time": time, "vdd": 1.2 * np.clip(time / 1e-6, 0, 1)}
    columns["i_ibias"] = 10e-6 * np.clip((time - ibias_at) / 1e-6, 0, 1)
    for name, delay in zip(DESIGN, delays):
        if delay is None:
            columns[name] = 1e-9 * time / end
        else:
            columns[name] = DESIGN[name] * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))
    return columns


def test_known_settling_time():
    # 2% of final after ln(50) time constants; VDD is at 95% at 0.95 us
    settle, start = startup.t_settle(record([2e-6] * 4), 1.2)
    assert start == pytest.approx(0.95e-6, abs=2e-8)
    assert settle == pytest.approx(2e-6 + np.log(50) * 1e-6 - 0.95e-6, abs=3e-8)


@pytest.mark.parametrize("delays", [[2e-6, 2e-6, 2e-6, 6e-6], [6e-6, 2e-6, 2e-6, 2e-6]])
def test_the_latest_tail_counts_in_either_place(delays):
    settle, _ = startup.t_settle(record(delays), 1.2)
    assert settle == pytest.approx(6e-6 + np.log(50) * 1e-6 - 0.95e-6, abs=3e-8)


def test_time_counts_from_a_late_ibias():
    settle, start = startup.t_settle(record([21e-6] * 4, ibias_at=20e-6, end=60e-6), 1.2)
    assert start == pytest.approx(20.95e-6, abs=2e-8)
    assert settle == pytest.approx(21e-6 + np.log(50) * 1e-6 - 20.95e-6, abs=3e-8)


def test_a_dead_bias_has_no_time():
    with pytest.raises(MeasureError, match="never starts"):
        startup.t_settle(record([2e-6, None, 2e-6, 2e-6]), 1.2)


def test_a_short_record_is_refused():
    with pytest.raises(MeasureError, match="too soon"):
        startup.t_settle(record([2e-6] * 4, end=5e-6), 1.2)
