import numpy as np
import pytest

from measure import function
from measure.records import MeasureError
from helpers import write_table

SEQUENCE = [0, 6, 1, 7, 2, 5, 3, 4]
VDD = 1.2


def record(gains_db, phase_deg=None, sequence=SEQUENCE, hold=4e-6):
    """A channel with the given gain per code, driven through the sequence, 1 MHz tone."""
    time = np.arange(0, hold * len(sequence), 5e-9)
    vin = 5e-3 * np.sin(2 * np.pi * 1e6 * time)
    index = np.minimum((time / hold).astype(int), len(sequence) - 1)
    codes = np.array(sequence)[index]
    gains = 10 ** (np.array(gains_db)[codes] / 20)
    phases = np.radians(np.array(phase_deg if phase_deg is not None else [0] * 8))[codes]
    vout = gains * 5e-3 * np.sin(2 * np.pi * 1e6 * time + phases) + 0.01
    pins = [VDD * ((codes >> bit) & 1) for bit in (2, 1, 0)]
    return time, vin, vout, codes, pins


def test_nominal_gains_have_no_error():
    time, vin, vout, codes, pins = record(function.NOMINAL_DB)
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    for code in range(8):
        assert found[code][0] == pytest.approx(function.NOMINAL_DB[code], abs=1e-3)


def test_a_factor_of_two_shows_as_six_db():
    gains = list(function.NOMINAL_DB)
    gains[3] -= 20 * np.log10(2)
    time, vin, vout, codes, pins = record(gains)
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[3][0] == pytest.approx(18 - 6.0206, abs=1e-3)
    assert found[4][0] == pytest.approx(24, abs=1e-3)


def test_an_inverted_code_lands_on_the_floor():
    time, vin, vout, codes, pins = record(function.NOMINAL_DB, phase_deg=[0, 0, 0, 0, 0, 180, 0, 0])
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[5][0] == pytest.approx(-120)
    assert abs(found[5][1]) == pytest.approx(180, abs=0.1)


def test_phase_lag_lowers_the_in_phase_gain():
    time, vin, vout, codes, pins = record(function.NOMINAL_DB, phase_deg=[60] * 8)
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[0][0] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert found[0][1] == pytest.approx(60, abs=0.01)


def test_pins_are_read_msb_first():
    codes = function.codes_of([np.array([VDD, 0]), np.array([0, 0]), np.array([0, VDD])], VDD)
    assert list(codes) == [4, 1]


def test_a_missing_code_is_an_error():
    time, vin, vout, codes, pins = record(function.NOMINAL_DB, sequence=[0, 6, 1, 7, 2, 5, 3])
    with pytest.raises(MeasureError, match="never applies code 4"):
        function.code_gains(time, vin, vout, function.codes_of(pins, VDD))


def test_a_short_hold_is_an_error():
    time, vin, vout, codes, pins = record(function.NOMINAL_DB, hold=2e-6)
    with pytest.raises(MeasureError, match="too short"):
        function.code_gains(time, vin, vout, function.codes_of(pins, VDD))


def test_edges_between_codes_are_skipped():
    time, vin, vout, codes, pins = record(function.NOMINAL_DB)
    # g1 rises 20 ns after g2 at the change from code 0 to code 6, so code 4 shows for 20 ns
    late = (time >= 4e-6) & (time < 4.02e-6)
    pins[1] = np.where(late, 0.0, pins[1])
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[4][0] == pytest.approx(24, abs=1e-3)


def run_main(tmp_path, capsys, gains_db, columns=None):
    time, vin, vout, codes, pins = record(gains_db)
    table = {"time": time, "vin": vin, "vout": vout, "g2": pins[0], "g1": pins[1], "g0": pins[2]}
    if columns is not None:
        table = columns(table)
    path = write_table(tmp_path / "function.txt", table)
    function.main([str(path), "--vdd", str(VDD)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(lines["gain_err_max_db"])


@pytest.mark.parametrize("first, second", [(+0.3, -0.7), (-0.7, +0.3), (+0.7, -0.3), (-0.3, +0.7)])
def test_the_worst_error_is_the_largest_magnitude_of_either_sign(tmp_path, capsys, first, second):
    gains = list(function.NOMINAL_DB)
    gains[2] += first
    gains[5] += second
    assert run_main(tmp_path, capsys, gains) == pytest.approx(0.7, abs=1e-3)


def test_the_worst_error_looks_past_code_0(tmp_path, capsys):
    gains = list(function.NOMINAL_DB)
    gains[0] += 0.1
    gains[7] -= 0.4
    assert run_main(tmp_path, capsys, gains) == pytest.approx(0.4, abs=1e-3)


def test_a_missing_column_fails(tmp_path, capsys):
    def drop(table):
        del table["g1"]
        return table

    with pytest.raises(MeasureError, match="no column g1"):
        run_main(tmp_path, capsys, function.NOMINAL_DB, drop)


def test_a_garbled_column_fails(tmp_path, capsys):
    time, vin, vout, codes, pins = record(function.NOMINAL_DB)
    path = write_table(tmp_path / "function.txt",
                       {"time": time, "vin": vin, "vout": vout, "g2": pins[0], "g1": pins[1], "g0": pins[2]})
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot read"):
        function.main([str(path), "--vdd", str(VDD)])
