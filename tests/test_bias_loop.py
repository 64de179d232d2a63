import numpy as np
import pytest

from measure import bias_loop
from measure.records import MeasureError

from helpers import write_table

BIAS = """* clugain_bias
.subckt clugain_bias ibias vcm vbn vdd vss
XMP3 top core_p vdd vdd sg13_lv_pmos w=360u l=2u ng=72 m=1
XMRP top vcm ref_drain vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMREF ref_drain vbn vss vss sg13_lv_nmos w=72u l=3u ng=8 m=1
XMLS vbn vbn top vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMVB vbn vbn vss vss sg13_lv_nmos w=9u l=3u ng=1 m=1
.ends
.subckt clugain_cmfb1 outp outn vcm vbp vbn vdd vss
XMT tail vbn vss vss sg13_lv_nmos w=18u l=3u ng=2 m=1
.ends
"""

CURRENTS = "i_ibias = 1.0113e-05\ni_vbn_ref = 5.0603e-05\ni_tail1 = 5.0548e-04\ni_tail2p = 8.0427e-04\ni_tail2n = 8.0427e-04\n"


def cell_lines(text):
    start = text.index(".subckt clugain_bias")
    return text[start:text.index(".ends", start)].splitlines()


def test_drivers_move_behind_the_break_and_gates_stay():
    lines = cell_lines(bias_loop.break_loop(BIAS))
    assert "XMLS vbn_drive vbn_drive top vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u" in lines
    assert "XMVB vbn_drive vbn_drive vss vss sg13_lv_nmos w=9u l=3u ng=1 m=1" in lines
    assert "XMREF ref_drain vbn vss vss sg13_lv_nmos w=72u l=3u ng=8 m=1" in lines
    assert lines[-2:] == ["vbreak vbn vbn_drive dc 0 ac 0", "ibreak vss vbn dc 0 ac 0"]


def test_other_cells_are_left_alone():
    text = bias_loop.break_loop(BIAS)
    assert text[text.index(".subckt clugain_cmfb1"):] == BIAS[BIAS.index(".subckt clugain_cmfb1"):]


def test_a_capacitor_to_ground_stays_with_the_load():
    text = BIAS.replace("XMVB", "XCV vbn vss cap_cmim w=30u l=30u\nXMVB")
    assert "XCV vbn vss cap_cmim w=30u l=30u" in cell_lines(bias_loop.break_loop(text))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("clugain_bias", "clugain_ref"), "0 subcircuits"),
    (lambda text: text + text[:text.index(".subckt clugain_cmfb1")], "2 subcircuits"),
    (lambda text: text.replace("ibias vcm vbn vdd", "ibias vcm vb vdd", 1), "no port vbn"),
    (lambda text: text.replace("XMLS vbn vbn", "XMLS vb vbn").replace("XMVB vbn vbn", "XMVB vb vb"), "drives vbn"),
    (lambda text: text.replace("ref_drain vbn", "ref_drain vb"), "senses vbn"),
    (lambda text: text.replace("XMVB", "XCC top vbn cap_cmim w=30u l=30u\nXMVB"), "XCC joins vbn to top"),
    (lambda text: text.replace("XMP3 top", "XMP3 vbn_drive"), "already has a net vbn_drive"),
])
def test_a_netlist_that_cannot_be_broken_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        bias_loop.break_loop(change(BIAS))


def record(folder, frequency, driver, load, gm):
    """Both runs of a break between a driver side a (impedance driver, driven by -gm v_b) and a load side b.

    The loop's return ratio is gm times driver parallel load, whichever side holds which impedance.
    """
    voltage_b = 1 / (1 + driver / load + gm * driver)
    voltage_a = voltage_b - 1
    write_table(folder / "bias_loop_voltage.txt", {
        "frequency": frequency, "va_re": voltage_a.real, "va_im": voltage_a.imag,
        "vb_re": voltage_b.real, "vb_im": voltage_b.imag,
        "iload_re": (voltage_b / load).real, "iload_im": (voltage_b / load).imag})
    node = 1 / (1 / driver + gm + 1 / load)
    current_a = node * (1 / driver + gm)
    current_b = node / load
    write_table(folder / "bias_loop_current.txt", {
        "frequency": frequency, "ia_re": current_a.real, "ia_im": current_a.imag,
        "ib_re": current_b.real, "ib_im": current_b.imag})
    (folder / "run.log").write_text(CURRENTS)


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# 1000 / ((1 + jf/10 kHz)(1 + jf/10 MHz)): crossover near 7.86 MHz, phase there -128.1 deg,
# so 51.9 deg of margin; the 10 MHz pole is 199 ohm against 80 pF.
FARAD = 80e-12
OHM = 1 / (2 * np.pi * 1e7 * FARAD)


def known_loop(frequency):
    s = 2j * np.pi * frequency
    gm = 1000 / OHM / (1 + s / (2 * np.pi * 1e4))
    return OHM + 0j * s, 1 / (s * FARAD), gm


@pytest.mark.parametrize("order", ["diode to gates", "gates to diode"])
def test_known_margin_in_both_break_orders(tmp_path, capsys, order):
    frequency = np.logspace(1, 10, 1800)
    diode, gates, gm = known_loop(frequency)
    driver, load = (diode, gates) if order == "diode to gates" else (gates, diode)
    record(tmp_path, frequency, driver, load, gm)
    bias_loop.judge(tmp_path, tmp_path / "run.log")
    printed = figures(capsys)
    assert printed["pm_deg"] == pytest.approx(51.9, abs=0.3)
    assert printed["crossover_mhz"] == pytest.approx(7.86, rel=0.01)
    assert printed["dc_db"] == pytest.approx(60, abs=0.01)
    expected_pf = 80 if order == "diode to gates" else 0
    assert printed["load_pf"] == pytest.approx(expected_pf, abs=0.5)


def test_currents_are_printed_in_microamperes(tmp_path, capsys):
    frequency = np.logspace(1, 10, 400)
    record(tmp_path, frequency, *known_loop(frequency))
    bias_loop.judge(tmp_path, tmp_path / "run.log")
    printed = figures(capsys)
    assert printed["i_vbn_ref_ua"] == pytest.approx(50.603)
    assert printed["i_ibias_ua"] == pytest.approx(10.113)
    assert printed["i_tail1_ua"] == pytest.approx(505.48)


def test_a_dead_bias_voids_the_run(tmp_path):
    frequency = np.logspace(1, 10, 400)
    record(tmp_path, frequency, *known_loop(frequency))
    (tmp_path / "run.log").write_text(CURRENTS.replace("i_tail2n = 8.0427e-04", "i_tail2n = 3e-09"))
    with pytest.raises(MeasureError, match="bias is off: i_tail2n"):
        bias_loop.judge(tmp_path, tmp_path / "run.log")


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "bias_loop_current.txt").unlink(), "no such file"),
    (lambda folder: (folder / "run.log").unlink(), "no such file"),
    (lambda folder: (folder / "run.log").write_text(CURRENTS.replace("i_vbn_ref", "i_vbn")), "no value for i_vbn_ref"),
    (lambda folder: (folder / "bias_loop_voltage.txt").write_text(
        (folder / "bias_loop_voltage.txt").read_text().replace("e+", "x", 1)), "cannot read"),
    (lambda folder: (folder / "bias_loop_voltage.txt").write_text(
        (folder / "bias_loop_voltage.txt").read_text().replace(" iload_im", "")), "cannot read"),
    (lambda folder: (folder / "bias_loop_voltage.txt").write_text(
        (folder / "bias_loop_voltage.txt").read_text().splitlines()[0] + "\n"), "fewer than two rows"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, spoil, message):
    frequency = np.logspace(1, 10, 400)
    record(tmp_path, frequency, *known_loop(frequency))
    spoil(tmp_path)
    with pytest.raises(MeasureError, match=message):
        bias_loop.judge(tmp_path, tmp_path / "run.log")


def test_a_second_crossover_fails():
    frequency = np.logspace(1, 10, 900)
    s = 2j * np.pi * frequency
    gain = 1000 / (1 + s / (2 * np.pi * 1e4)) + 5 * (s / (2 * np.pi * 1e9)) ** 2 / (1 + s / (2 * np.pi * 1e9)) ** 2
    with pytest.raises(MeasureError, match="rises above 1 again"):
        bias_loop.single_crossover(frequency, gain)
    bias_loop.single_crossover(frequency, 1000 / (1 + s / (2 * np.pi * 1e4)))


def test_the_load_frequency_must_be_in_the_run(tmp_path):
    frequency = np.logspace(6, 10, 200)
    record(tmp_path, frequency, *known_loop(frequency))
    with pytest.raises(MeasureError, match="does not reach"):
        bias_loop.load_capacitance(tmp_path)
