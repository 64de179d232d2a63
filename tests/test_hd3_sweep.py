import numpy as np
import pytest

from helpers import write_table
from model.hd3_sweep import (LEVELS_MVPPD, above_text, check, compare, hd3_of_record, judge, sweep_control,
                             sweep_levels, transfer_hd3, transistor_hd3, write_csv)
from measure.records import MeasureError

VALUES = """\
row,where,value,unit,netlist
hd3,tt vdd=1.08,-58.4952,dBc,schematic
hd3_stretch,tt vdd=1.08,-58.4952,dBc,schematic
hd3_code0,tt code=0 vdd=1.08,-52.1483,dBc,schematic
hd3,ss_hot_rbcs,-55.0,dBc,schematic
hd3_code0,ss_hot_rbcs code=0,-48.3,dBc,schematic
"""


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_transistor_rows_by_corner(tmp_path):
    path = write_values(tmp_path, VALUES)
    assert transistor_hd3(path, "tt") == {30: pytest.approx(-58.4952, abs=0), 0: pytest.approx(-52.1483, abs=0)}
    assert transistor_hd3(path, "ss_hot_rbcs") == {30: pytest.approx(-55.0, abs=0), 0: pytest.approx(-48.3, abs=0)}


def test_missing_row_fails(tmp_path):
    path = write_values(tmp_path, "\n".join(line for line in VALUES.splitlines() if "hd3_code0,tt" not in line))
    with pytest.raises(MeasureError, match="hd3_code0 at tt"):
        transistor_hd3(path, "tt")


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path, VALUES.replace("-58.4952", "n/a"))
    with pytest.raises(MeasureError, match="not a number"):
        transistor_hd3(path, "tt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        transistor_hd3(tmp_path / "values.csv", "tt")


def test_compare_in_both_directions():
    assert compare(-55.0, -57.9) == (pytest.approx(2.9), "met")
    assert compare(-57.9, -55.0) == (pytest.approx(-2.9), "met")
    assert compare(-60.0, -55.0) == (pytest.approx(-5.0), "missed")
    assert compare(-50.0, -55.0) == (pytest.approx(5.0), "missed")


def test_a_miss_is_written_into_its_row():
    rows = [{"corner": "tt", "setting_db": setting, "level_mvppd": level, "model_hd3_dbc": -60.0}
            for setting in (0, 17, 30) for level in (200, 400)]
    check(rows, {0: -52.0, 30: -59.0}, "tt")
    checked = [row for row in rows if "check" in row]
    assert [(row["setting_db"], row["check"]) for row in checked] == [(0, "missed"), (30, "met")]
    assert all(row["level_mvppd"] == 400 for row in checked)


def test_settings_above_the_limit_are_named():
    rows = [{"corner": corner, "setting_db": setting, "level_mvppd": level, "model_hd3_dbc": hd3}
            for corner, setting, level, hd3 in [
                ("tt", 0, 400, -41.0), ("tt", 0, 800, -30.0), ("tt", 5, 400, -39.9), ("ss_hot_rbcs", 0, 400, -38.2),
                ("ss_hot_rbcs", 12, 400, -40.0), ("ss_hot_rbcs", 30, 400, -55.0)]]
    above = judge(rows)
    assert above == [("tt", 5), ("ss_hot_rbcs", 0)]
    assert [row.get("limit") for row in rows] == ["within", None, "above", "above", "within", "within"]
    assert above_text(above) == "tt 5 dB, ss_hot_rbcs 0 dB"
    assert above_text([]) == "none"


def test_csv_names_the_settings_above(tmp_path):
    rows = [{"corner": "tt", "setting_db": 5, "coarse": 0, "fine": 5, "stage1_code": 0, "stage2_setting": 5,
             "level_mvppd": 400, "output_mvppd": 399.7, "model_hd3_dbc": -39.5, "transfer_hd3_dbc": -39.9}]
    write_csv(tmp_path / "hd3.csv", rows, ["tt"], 1.08, "abc123", judge(rows))
    lines = (tmp_path / "hd3.csv").read_text().splitlines()
    assert lines[1].endswith("settings above it: tt 5 dB")
    assert lines[3] == "tt,5,0,5,0,5,400,399.70,-39.50,-39.90,above,,,"


def test_hd3_of_a_known_record(tmp_path):
    step = 1e-9
    time = np.arange(6001) * step
    wave = 0.2 * np.sin(2 * np.pi * 1e6 * time) + 0.2 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3e6 * time + 1.0)
    path = write_table(tmp_path / "hd3.txt", {"time": time, "vout": wave})
    level, hd3 = hd3_of_record(path)
    assert level == pytest.approx(400, rel=1e-6)
    assert hd3 == pytest.approx(-50, abs=0.01)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "hd3.txt"
    path.write_text("time vout\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(MeasureError):
        hd3_of_record(path)


def test_sweep_writes_every_setting_at_400_and_every_level_at_the_g_codes():
    lines = sweep_control()
    records = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert [f"hd3_{setting}_400.txt" in records for setting in range(31)] == [True] * 31
    for setting in (0, 6, 12, 18, 24, 30):
        assert [f"hd3_{setting}_{level}.txt" in records for level in LEVELS_MVPPD] == [True] * len(LEVELS_MVPPD)
    assert "hd3_17_800.txt" not in records
    assert len(records) == 6 * len(LEVELS_MVPPD) + 25
    # 17 dB is G = 2, F = 5
    first = lines.index("alter vg2 dc = 0", lines.index("wrdata hd3_16_400.txt vout"))
    assert lines[first:first + 6] == ["alter vg2 dc = 0", "alter vg1 dc = $high", "alter vg0 dc = 0",
                                      "alter vf2 dc = $high", "alter vf1 dc = 0", "alter vf0 dc = $high"]


def test_sweep_levels():
    assert sweep_levels(0) == LEVELS_MVPPD
    assert sweep_levels(30) == LEVELS_MVPPD
    assert sweep_levels(29) == [400]


def cubic(gain, k, reach, points=81):
    vin = np.linspace(-reach, reach, points)
    return vin, gain * (vin + k * vin**3)


def test_transfer_of_two_stages():
    # a linear stage of 4 and a cubic stage of 2 with k = -2: at 400 mVppd out the cubic stage is
    # driven at 0.1 V, so HD3 = (k 0.01 / 4) / (1 + 0.75 k 0.01) = -0.00508, -45.9 dBc
    linear = cubic(4.0, 0.0, 0.06)
    compressive = cubic(2.0, -2.0, 0.22)
    assert transfer_hd3(linear, compressive, 0.2) == pytest.approx(-45.88, abs=0.02)
    # the same cubic stage first, behind the linear one: driven at 0.025 V, 24 dB lower
    assert transfer_hd3(cubic(2.0, -2.0, 0.06), cubic(4.0, 0.0, 0.22), 0.2) == pytest.approx(-70.09, abs=0.02)


def test_transfer_that_falls_short_fails():
    with pytest.raises(MeasureError, match="stage 1"):
        transfer_hd3(cubic(4.0, 0.0, 0.02), cubic(2.0, -2.0, 0.22), 0.2)
    with pytest.raises(MeasureError, match="stage 2"):
        transfer_hd3(cubic(4.0, 0.0, 0.06), cubic(2.0, -2.0, 0.05), 0.2)
