import numpy as np
import pytest

from measure import noise_spectrum
from measure.records import MeasureError

from helpers import write_table

BIAS_LOG = "i_tail1 = 5e-4\ni_tail2p = 8e-4\ni_tail2n = 8e-4\n"


def test_flicker_slope_is_interpolated_on_log_scales():
    # 1/f power gives density ~ f^-1/2, a straight line on log scales through 1 MHz
    frequency = np.array([1e5, 1e7])
    density = 1e-8 * np.sqrt(1e3 / frequency)
    assert noise_spectrum.density_at(frequency, density, 1e6) == pytest.approx(1e-8 * np.sqrt(1e-3), rel=1e-12, abs=0)


def test_the_point_itself_is_read_back():
    frequency = np.logspace(3, 8, 101)
    density = np.full_like(frequency, 3e-9)
    density[frequency > 1.01e6] = 6e-9
    assert noise_spectrum.density_at(frequency, density, 1e6) == pytest.approx(3e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("frequency, density, message", [
    ([1e3, 1e5], [1e-9, 1e-9], "outside the record"),
    ([1e3, 1e7, 1e7], [1e-9, 1e-9, 1e-9], "must rise"),
    ([1e3, 1e7], [1e-9, 0], "not positive"),
])
def test_bad_spectra_are_refused(frequency, density, message):
    with pytest.raises(MeasureError, match=message):
        noise_spectrum.density_at(frequency, density, 1e6)


def test_main_reports_nanovolts(tmp_path, capsys):
    frequency = np.logspace(3, 8, 101)
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "vn": np.full_like(frequency, 4.2e-9)})
    (tmp_path / "run.log").write_text(BIAS_LOG)
    noise_spectrum.main([str(tmp_path)])
    assert capsys.readouterr().out == "vn_1mhz_nv = 4.2\n"


def test_main_refuses_a_missing_record(tmp_path):
    (tmp_path / "run.log").write_text(BIAS_LOG)
    with pytest.raises(MeasureError, match="no such file"):
        noise_spectrum.main([str(tmp_path)])


def test_main_refuses_a_garbled_record(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency vn\n1e3 1e-9\n1e6 nan\n1e8 1e-9\n")
    (tmp_path / "run.log").write_text(BIAS_LOG)
    with pytest.raises(MeasureError, match="cannot read"):
        noise_spectrum.main([str(tmp_path)])
