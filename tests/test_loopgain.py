import numpy as np
import pytest

from measure import loopgain
from measure.records import MeasureError

from helpers import write_table


def injections(frequency, dc_gain, poles, driver_ohm=5e3, load_farad=2e-12, sign=1):
    """Both injections into a loop whose driver has a finite output impedance and whose load is capacitive.

    Driver: open-circuit output -A(s) v_b behind driver_ohm. Load: load_farad to ground at b.
    Returns the recorded quantities and the true return ratio A Zi / (Zi + Zo).
    """
    s = 2j * np.pi * frequency
    gain = sign * dc_gain / np.prod([1 + s / (2 * np.pi * pole) for pole in poles], axis=0)
    load = 1 / (s * load_farad)
    ratio = driver_ohm / load
    voltage_b = 1 / (1 + gain + ratio) + 0j
    voltage_a = voltage_b - 1
    node = 1 / (1 / load + (1 + gain) / driver_ohm)
    current_b = node / load
    current_a = node * (1 + gain) / driver_ohm
    return (voltage_a, voltage_b, current_a, current_b), gain * load / (load + driver_ohm)


def test_return_ratio_is_recovered_with_loading():
    frequency = np.logspace(3, 10, 300)
    parts, true = injections(frequency, 300, [1e5, 2e8])
    assert loopgain.loop_gain(*parts) == pytest.approx(true, rel=1e-9)


def test_voltage_run_alone_is_wrong_with_loading():
    frequency = np.logspace(6, 9, 5)
    (voltage_a, voltage_b, _, _), true = injections(frequency, 300, [1e5, 2e8])
    assert not np.allclose(-voltage_a / voltage_b, true, rtol=0.05)


def test_two_pole_margin():
    frequency = np.logspace(2, 10, 4000)
    _, true = injections(frequency, 1000, [1e4, 1e7], driver_ohm=1e-3)
    margin, crossover, dc = loopgain.phase_margin(frequency, true)
    # unity crossing of 1000/((1+jf/1e4)(1+jf/1e7)) is near 7.86 MHz, where the phase is -128.2 deg
    assert crossover == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)
    assert dc == pytest.approx(60, abs=0.01)


def test_positive_feedback_is_refused():
    frequency = np.logspace(2, 10, 400)
    _, true = injections(frequency, 1000, [1e4, 1e7], driver_ohm=1e-3, sign=-1)
    with pytest.raises(MeasureError, match="not negative feedback"):
        loopgain.phase_margin(frequency, true)


def test_no_crossover_is_refused():
    frequency = np.logspace(2, 6, 100)
    _, true = injections(frequency, 1000, [1e4], driver_ohm=1e-3)
    with pytest.raises(MeasureError, match="stays above 1"):
        loopgain.phase_margin(frequency, true)


def write_loop(path, prefix, frequency, poles):
    (voltage_a, voltage_b, current_a, current_b), _ = injections(frequency, 1000, poles)
    write_table(path / f"{prefix}_voltage.txt", {"frequency": frequency, "va_re": voltage_a.real, "va_im": voltage_a.imag,
                                                 "vb_re": voltage_b.real, "vb_im": voltage_b.imag})
    write_table(path / f"{prefix}_current.txt", {"frequency": frequency, "ia_re": current_a.real, "ia_im": current_a.imag,
                                                 "ib_re": current_b.real, "ib_im": current_b.imag})


@pytest.mark.parametrize("floating, grounded", [([1e4, 1e9], [1e4, 1e7]), ([1e4, 1e7], [1e4, 1e9])])
def test_pm2_is_the_worse_load_in_either_order(tmp_path, capsys, floating, grounded):
    frequency = np.logspace(2, 10, 2000)
    write_loop(tmp_path, "loop1", frequency, [1e4, 1e9])
    write_loop(tmp_path, "loop2_floating", frequency, floating)
    write_loop(tmp_path, "loop2_grounded", frequency, grounded)
    (tmp_path / "run.log").write_text("i_tail1 = 5e-4\ni_tail2p = 8e-4\ni_tail2n = 8e-4\n")
    loopgain.main([str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worse = min(float(printed["loop2_floating_pm_deg"]), float(printed["loop2_grounded_pm_deg"]))
    assert float(printed["pm2_deg"]) == pytest.approx(worse)
    assert worse < 60 < float(printed["pm1_deg"])


def test_a_dead_bias_voids_the_loop_run(tmp_path):
    (tmp_path / "run.log").write_text("i_tail1 = 1e-9\ni_tail2p = 8e-4\ni_tail2n = 8e-4\n")
    with pytest.raises(MeasureError, match="bias is off: i_tail1 "):
        loopgain.main([str(tmp_path)])


def test_runs_on_different_frequencies_are_refused(tmp_path):
    write_loop(tmp_path, "loop1", np.logspace(2, 10, 200), [1e4, 1e9])
    other = tmp_path / "other"
    other.mkdir()
    write_loop(other, "loop1", np.logspace(2, 10, 201), [1e4, 1e9])
    (tmp_path / "loop1_current.txt").write_text((other / "loop1_current.txt").read_text())
    with pytest.raises(MeasureError, match="different frequencies"):
        loopgain.margin_of(tmp_path, "loop1")
