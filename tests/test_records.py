import pytest

from measure.records import MeasureError, read_table, read_values


def test_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time vout \n0 1.5\n1e-9 -2e-3\n2e-9 3\n")
    columns = read_table(path, ["vout", "time"])
    assert list(columns["vout"]) == [1.5, -2e-3, 3]
    assert columns["time"][1] == 1e-9


@pytest.mark.parametrize("text, message", [
    ("time vout\n0 1\n1 2\n2 3\n", "no column vin"),
    ("time vin\n0 1\n1 x\n2 3\n", "cannot read"),
    ("time vin\n0 1\n1 2 3\n2 3\n", "cannot read"),
    ("time vin\n0 1\n", "fewer than two rows"),
    ("time vin\n0 1\n1 nan\n2 3\n", "cannot read"),
])
def test_table_refuses_garbled_records(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path, ["time", "vin"])


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "none.txt", ["time"])


def test_values_take_the_last_print(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gain_db = 1.0\nnoise\ngain_db = 2.5e+01\nother = 3\n")
    assert read_values(path, ["gain_db"]) == {"gain_db": 25.0}


@pytest.mark.parametrize("text", ["gain_db = failed\n", "other = 1\n", "gain_db = nan\n"])
def test_values_refuse_missing_or_garbled(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_values(path, ["gain_db"])


def test_environment_refuses_an_unset_or_empty_variable(monkeypatch):
    from measure.records import environment
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert environment("SIGNOFF_CORNER") == "tt"
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    with pytest.raises(MeasureError, match="SIGNOFF_CORNER is not set"):
        environment("SIGNOFF_CORNER")
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(MeasureError, match="SIGNOFF_CORNER is not set"):
        environment("SIGNOFF_CORNER")
