import numpy as np
import pytest

from measure import startup
from measure.records import MeasureError

DESIGN = {"i_tail1": 0.5e-3, "i_tail2p": 0.8e-3, "i_tail2n": 0.8e-3}


def record(delays, tau=1e-6, ibias_at=0.0, end=40e-6):
    time = np.arange(0, end, 10e-9)
    columns = {"time": time, "vdd": 1.2 * np.clip(time / 1e-6, 0, 1)}
    columns["i_offered"] = 10e-6 * np.clip((time - ibias_at) / 1e-6, 0, 1)
    columns["i_ibias"] = columns["i_offered"].copy()
    for name, delay in zip(DESIGN, delays):
        if delay is None:
            columns[name] = 1e-9 * time / end
        else:
            columns[name] = DESIGN[name] * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))
    return columns


def test_known_settling_time():
    # 2% of final after ln(50) time constants; VDD is at 95% at 0.95 us
    settle, start, _ = startup.t_settle(record([2e-6] * 3), 1.2)
    assert start == pytest.approx(0.95e-6, abs=2e-8)
    assert settle == pytest.approx(2e-6 + np.log(50) * 1e-6 - 0.95e-6, abs=3e-8)


@pytest.mark.parametrize("delays", [[2e-6, 2e-6, 6e-6], [6e-6, 2e-6, 2e-6]])
def test_the_latest_tail_counts_in_either_place(delays):
    settle, _, _ = startup.t_settle(record(delays), 1.2)
    assert settle == pytest.approx(6e-6 + np.log(50) * 1e-6 - 0.95e-6, abs=3e-8)


def test_time_counts_from_a_late_ibias():
    # IBIAS ramps over 1 us from 20 us, so its first 5% is at 20.05 us
    settle, start, _ = startup.t_settle(record([21e-6] * 3, ibias_at=20e-6, end=60e-6), 1.2)
    assert start == pytest.approx(20.05e-6, abs=2e-8)
    assert settle == pytest.approx(21e-6 + np.log(50) * 1e-6 - 20.05e-6, abs=3e-8)


def test_a_core_that_starts_before_a_late_ibias_reads_zero():
    settle, start, _ = startup.t_settle(record([2e-6] * 3, ibias_at=20e-6, end=60e-6), 1.2)
    assert start == pytest.approx(20.05e-6, abs=2e-8)
    assert settle == 0


def test_a_dead_bias_reads_the_whole_record():
    # the record runs 40 us, and VDD is up at 0.95 us
    settle, _, started = startup.t_settle(record([2e-6, None, 2e-6]), 1.2)
    assert not started
    assert settle == pytest.approx(40e-6 - 10e-9 - 0.95e-6, abs=2e-8)


def test_a_dead_bias_in_a_short_record_has_no_time():
    with pytest.raises(MeasureError, match="never starts"):
        startup.t_settle(record([2e-6, None, 2e-6], end=15e-6), 1.2)


def test_a_bias_that_never_takes_ibias_counts_from_the_offered_current():
    columns = record([None] * 3, ibias_at=20e-6, end=60e-6)
    columns["i_ibias"] = np.zeros_like(columns["time"])
    settle, start, started = startup.t_settle(columns, 1.2)
    assert not started
    assert start == pytest.approx(20.05e-6, abs=2e-8)
    assert settle == pytest.approx(60e-6 - 10e-9 - 20.05e-6, abs=3e-8)


def test_a_record_without_offered_ibias_is_refused():
    columns = record([2e-6] * 3, ibias_at=1.0)
    with pytest.raises(MeasureError, match="offered IBIAS never"):
        startup.t_settle(columns, 1.2)


def test_a_short_record_is_refused():
    with pytest.raises(MeasureError, match="too soon"):
        startup.t_settle(record([2e-6] * 3, end=5e-6), 1.2)


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_an_absent_ibias_reports_the_largest_tail(tmp_path, capsys):
    columns = record([None, None, None], ibias_at=1.0)
    columns["i_tail2n"] = np.full_like(columns["time"], 4e-5)
    write_record(tmp_path / "startup.txt", columns)
    startup.main([str(tmp_path / "startup.txt"), "--vdd", "1.2", "--without-ibias"])
    # 40 uA against half of 0.8 mA
    assert "tail_of_half_design = 0.1\n" in capsys.readouterr().out


def test_a_dead_bias_prints_a_failing_time(tmp_path, capsys):
    write_record(tmp_path / "startup.txt", record([2e-6, None, 2e-6]))
    startup.main([str(tmp_path / "startup.txt"), "--vdd", "1.2"])
    out = capsys.readouterr().out
    assert "bias_started = 0\n" in out
    settle = float(out.split("t_settle_us = ")[1].split()[0])
    assert settle == pytest.approx(39.04, abs=0.02)


def test_an_absent_ibias_refuses_a_record_with_ibias(tmp_path):
    write_record(tmp_path / "startup.txt", record([2e-6] * 3))
    with pytest.raises(MeasureError, match="meant to have none"):
        startup.main([str(tmp_path / "startup.txt"), "--vdd", "1.2", "--without-ibias"])


def test_a_bias_that_starts_and_dies_voids_the_run(tmp_path):
    columns = record([2e-6] * 3)
    columns["i_tail2p"] = np.where(columns["time"] > 30e-6, 1e-6, columns["i_tail2p"])
    write_record(tmp_path / "startup.txt", columns)
    with pytest.raises(MeasureError, match="bias is off"):
        startup.main([str(tmp_path / "startup.txt"), "--vdd", "1.2"])
