import numpy as np
import pytest

from measure import stage1_steps
from measure.records import MeasureError

VDD = 1.08
LINES = {0: (0, 0, 0), 1: (1, 0, 0), 2: (1, 1, 0), 3: (1, 1, 1)}


def write(tmp_path, gains_db, sequence=(0, 1, 2, 3), hold=4e-6, lines=LINES, tails=5e-4):
    time = np.arange(0, hold * len(sequence), 5e-9)
    vin = 5e-3 * np.sin(2 * np.pi * 1e6 * time)
    index = np.minimum((time / hold).astype(int), len(sequence) - 1)
    codes = np.array(sequence)[index]
    vo1 = 10 ** (np.array(gains_db)[codes] / 20) * vin
    switch = np.array([lines[code] for code in codes]).T * VDD
    table = np.column_stack([time, vin, vo1, *switch])
    np.savetxt(tmp_path / "stage1.txt", table, header="time vin vo1 sw0 sw1 sw2", comments="")
    (tmp_path / "run.log").write_text(f"i_tail1 = {tails}\ni_tail2p = 8e-4\ni_tail2n = 8e-4\n")
    return [str(tmp_path / "stage1.txt"), str(tmp_path / "run.log"), "--vdd", str(VDD)]


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("gains, worst", [([0, 6.3, 12, 18], 0.3), ([0, 6, 12, 17.2], 0.8)])
def test_worst_step_in_either_place(tmp_path, capsys, gains, worst):
    stage1_steps.main(write(tmp_path, gains))
    result = figures(capsys.readouterr().out)
    assert result["step_err_max_db"] == pytest.approx(worst, abs=2e-3)
    assert result["stage1_code3_db"] == pytest.approx(gains[3], abs=2e-3)


def test_a_factor_of_two_is_six_db(tmp_path, capsys):
    stage1_steps.main(write(tmp_path, [0, 0, 12, 18]))
    assert figures(capsys.readouterr().out)["step01_err_db"] == pytest.approx(6, abs=2e-3)


def test_thermometer_lines_give_the_code():
    lines = np.array([LINES[code] for code in (0, 1, 2, 3)]).T * VDD
    assert list(stage1_steps.thermometer(lines, VDD)) == [0, 1, 2, 3]


def test_a_line_out_of_order_is_no_code(tmp_path):
    lines = {**LINES, 2: (0, 1, 0)}
    with pytest.raises(MeasureError, match="code -1"):
        stage1_steps.main(write(tmp_path, [0, 6, 12, 18], lines=lines))


def test_a_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="never applies code 3"):
        stage1_steps.main(write(tmp_path, [0, 6, 12, 18], sequence=(0, 1, 2)))


def test_a_dead_bias_fails(tmp_path):
    with pytest.raises(MeasureError, match="bias is off"):
        stage1_steps.main(write(tmp_path, [0, 6, 12, 18], tails=1e-9))


def test_a_missing_record_fails(tmp_path):
    arguments = write(tmp_path, [0, 6, 12, 18])
    (tmp_path / "stage1.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        stage1_steps.main(arguments)


def test_an_inverted_code_has_no_in_phase_gain(tmp_path, capsys):
    # code 2 with its outputs swapped: the in-phase gain lands on the -120 dB floor
    path = write(tmp_path, [0, 6, 12, 18])
    record = np.loadtxt(path[0], skiprows=1)
    code2 = (record[:, 0] >= 8e-6) & (record[:, 0] < 12e-6)
    record[code2, 2] *= -1
    np.savetxt(path[0], record, header="time vin vo1 sw0 sw1 sw2", comments="")
    stage1_steps.main(path)
    result = figures(capsys.readouterr().out)
    assert result["stage1_code2_db"] == pytest.approx(-120)
    assert result["step_err_max_db"] > 100
