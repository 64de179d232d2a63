import numpy as np
import pytest

from measure import function
from measure.records import MeasureError
from helpers import write_table

SEQUENCE = [function.pin_code(*visit) for visit in function.VISITED]
VDD = 1.2
# nominal gain of each applied code, worked by hand from the gain table
NOMINAL = {0: 0, 48: 30, 5: 5, 8: 6, 56: 30, 11: 9, 16: 12, 40: 30, 21: 17, 24: 18, 31: 23, 32: 24,
           38: 29, 43: 30}


def record(gains_db, phase_deg=None, sequence=SEQUENCE, hold=4e-6):
    """A channel with the given gain per pin code, driven through the sequence, 1 MHz tone."""
    time = np.arange(0, hold * len(sequence), 5e-9)
    vin = 5e-3 * np.sin(2 * np.pi * 1e6 * time)
    index = np.minimum((time / hold).astype(int), len(sequence) - 1)
    codes = np.array(sequence)[index]
    gains = 10 ** (np.array([gains_db.get(code, -200) for code in codes]) / 20)
    phase = phase_deg or {}
    phases = np.radians(np.array([phase.get(code, 0) for code in codes]))
    vout = gains * 5e-3 * np.sin(2 * np.pi * 1e6 * time + phases) + 0.01
    pins = [VDD * ((codes >> bit) & 1) for bit in (5, 4, 3, 2, 1, 0)]
    return time, vin, vout, codes, pins


def test_the_visited_codes_and_their_nominal_gains():
    assert {code: function.nominal_db(code) for code in SEQUENCE} == NOMINAL


@pytest.mark.parametrize("gain_code, fine_code, nominal", [
    (0, 0, 0), (0, 1, 1), (0, 5, 5), (0, 6, 5), (0, 7, 5), (1, 0, 6), (3, 5, 23), (4, 5, 29), (4, 7, 29),
    (5, 0, 30), (5, 5, 30), (6, 3, 30), (7, 7, 30),
])
def test_gain_table(gain_code, fine_code, nominal):
    assert function.nominal_db(function.pin_code(gain_code, fine_code)) == nominal


def test_nominal_gains_have_no_error():
    time, vin, vout, codes, pins = record(NOMINAL)
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    for code in SEQUENCE:
        assert found[code][0] == pytest.approx(NOMINAL[code], abs=1e-3)
    assert function.worst_error(found)[0] == pytest.approx(0, abs=1e-3)


def test_a_factor_of_two_shows_as_six_db():
    gains = dict(NOMINAL)
    gains[24] -= 20 * np.log10(2)
    time, vin, vout, codes, pins = record(gains)
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[24][0] == pytest.approx(18 - 6.0206, abs=1e-3)
    assert found[32][0] == pytest.approx(24, abs=1e-3)


def test_an_inverted_code_lands_on_the_floor():
    time, vin, vout, codes, pins = record(NOMINAL, phase_deg={40: 180})
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[40][0] == pytest.approx(-120)
    assert abs(found[40][1]) == pytest.approx(180, abs=0.1)


def test_phase_lag_lowers_the_in_phase_gain():
    time, vin, vout, codes, pins = record(NOMINAL, phase_deg={code: 60 for code in SEQUENCE})
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[0][0] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert found[0][1] == pytest.approx(60, abs=0.01)


def test_pins_are_read_msb_first():
    codes = function.codes_of([np.array([VDD, 0]), np.array([0, 0]), np.array([0, VDD])], VDD)
    assert list(codes) == [4, 1]
    fine = function.codes_of([np.array([VDD]), np.array([0]), np.array([0]),
                              np.array([0]), np.array([VDD]), np.array([VDD])], VDD)
    assert list(fine) == [8 * 4 + 3]


def test_a_missing_code_is_an_error():
    time, vin, vout, codes, pins = record(NOMINAL, sequence=SEQUENCE[:-1])
    with pytest.raises(MeasureError, match="never applies code 43"):
        function.code_gains(time, vin, vout, function.codes_of(pins, VDD))


def test_a_code_applied_twice_is_an_error():
    time, vin, vout, codes, pins = record(NOMINAL, sequence=SEQUENCE + [0])
    with pytest.raises(MeasureError, match="code 0 is applied twice"):
        function.code_gains(time, vin, vout, function.codes_of(pins, VDD))


def test_a_short_hold_is_an_error():
    time, vin, vout, codes, pins = record(NOMINAL, hold=2e-6)
    with pytest.raises(MeasureError, match="too short"):
        function.code_gains(time, vin, vout, function.codes_of(pins, VDD))


def test_edges_between_codes_are_skipped():
    time, vin, vout, codes, pins = record(NOMINAL)
    # g1 rises 20 ns after g2 at the change from (0, 0) to (6, 0), so (4, 0) shows for 20 ns
    late = (time >= 4e-6) & (time < 4.02e-6)
    pins[1] = np.where(late, 0.0, pins[1])
    found = function.code_gains(time, vin, vout, function.codes_of(pins, VDD))
    assert found[32][0] == pytest.approx(24, abs=1e-3)


def run_main(tmp_path, capsys, gains_db, columns=None):
    time, vin, vout, codes, pins = record(gains_db)
    table = {"time": time, "vin": vin, "vout": vout}
    table.update(zip(function.PINS, pins))
    if columns is not None:
        table = columns(table)
    path = write_table(tmp_path / "function.txt", table)
    function.main([str(path), "--vdd", str(VDD)])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("first, second", [(+0.3, -0.7), (-0.7, +0.3), (+0.7, -0.3), (-0.3, +0.7)])
def test_the_worst_error_is_the_largest_magnitude_of_either_sign(tmp_path, capsys, first, second):
    gains = dict(NOMINAL)
    gains[16] += first
    gains[40] += second
    assert float(run_main(tmp_path, capsys, gains)["gain_err_max_db"]) == pytest.approx(0.7, abs=1e-3)


def test_the_worst_error_names_a_fine_code(tmp_path, capsys):
    gains = dict(NOMINAL)
    gains[0] += 0.1
    gains[31] -= 0.4
    lines = run_main(tmp_path, capsys, gains)
    assert float(lines["gain_err_max_db"]) == pytest.approx(0.4, abs=1e-3)
    assert (lines["worst_gain_code"], lines["worst_fine_code"]) == ("3", "7")
    assert float(lines["gain_g3_f7_db"]) == pytest.approx(22.6, abs=1e-3)


def test_a_missing_column_fails(tmp_path, capsys):
    def drop(table):
        del table["f1"]
        return table

    with pytest.raises(MeasureError, match="no column f1"):
        run_main(tmp_path, capsys, NOMINAL, drop)


def test_a_garbled_column_fails(tmp_path, capsys):
    time, vin, vout, codes, pins = record(NOMINAL)
    table = {"time": time, "vin": vin, "vout": vout}
    table.update(zip(function.PINS, pins))
    path = write_table(tmp_path / "function.txt", table)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot read"):
        function.main([str(path), "--vdd", str(VDD)])
