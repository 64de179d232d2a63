import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import dcoc, dcoc_loop
from measure.records import MeasureError

from helpers import write_table

ROOT = Path(__file__).resolve().parents[1]
# 10 Hz to 100 MHz at 20 points a decade, as the bench sweeps
FREQUENCY = np.logspace(1, 8, 141)


def high_pass(frequency, corner_hz, quality=None, gain_db=0.0):
    """Gain in dB of a first-order high-pass, or a second-order one of the given Q."""
    s = 1j * frequency / corner_hz
    response = s / (1 + s) if quality is None else s ** 2 / (s ** 2 + s / quality + 1)
    return gain_db + 20 * np.log10(np.abs(response))


# corner and peaking

@pytest.mark.parametrize("corner_hz", [1.7e3, 4.2e3, 9.5e3])
def test_first_order_corner(corner_hz):
    found = dcoc.corner(FREQUENCY, high_pass(FREQUENCY, corner_hz, gain_db=30))
    assert found == pytest.approx(corner_hz, rel=0.01)
    assert dcoc.peaking(FREQUENCY, high_pass(FREQUENCY, corner_hz)) == pytest.approx(0, abs=1e-4)


def test_second_order_peaking():
    # Q = 1 peaks by Q / sqrt(1 - 1 / (4 Q^2)), 1.25 dB, at 1.41 times the pole
    frequency = np.logspace(1, 8, 1401)
    gain = high_pass(frequency, 2e3, quality=1.0)
    assert dcoc.peaking(frequency, gain) == pytest.approx(1.249, abs=0.005)
    assert dcoc.corner(frequency, gain) < 2e3


def test_peaking_above_1_mhz_is_not_counted():
    gain = high_pass(FREQUENCY, 2e3) + np.where(FREQUENCY > 5e6, 2.0, 0.0)
    assert dcoc.peaking(FREQUENCY, gain) == pytest.approx(0, abs=1e-4)


def test_a_sweep_that_starts_above_the_corner_fails():
    frequency = FREQUENCY[FREQUENCY >= 2e4]
    with pytest.raises(MeasureError, match="no corner"):
        dcoc.corner(frequency, high_pass(frequency, 2e3))


def test_a_dc_coupled_response_has_no_corner():
    with pytest.raises(MeasureError, match="no corner"):
        dcoc.corner(FREQUENCY, np.full(FREQUENCY.size, 30.0))


def test_a_sweep_short_of_1_mhz_fails():
    frequency = FREQUENCY[FREQUENCY <= 5e5]
    with pytest.raises(MeasureError, match="does not hold"):
        dcoc.corner(frequency, high_pass(frequency, 2e3))


# figures over the settings

def rows(shift=-0.05):
    return {setting: (float(setting), float(setting) - shift, 1e3 + 100 * setting, 0.05) for setting in range(31)}


def test_figures_name_their_settings():
    table = rows()
    table[12] = (12.0, 12.08, 1.2e3, 0.11)
    figures = dcoc.judge(table)
    assert figures["f_hp_max_khz"] == pytest.approx(4.0)
    assert figures["f_hp_max_setting"] == 30
    assert figures["f_hp_code5_khz"] == pytest.approx(4.0)
    assert figures["gain_shift_max_db"] == pytest.approx(0.08)
    assert figures["gain_shift_worst_setting"] == 12
    assert figures["peaking_max_db"] == pytest.approx(0.11)
    assert figures["peaking_max_setting"] == 12


def test_a_missing_setting_fails():
    table = rows()
    del table[17]
    with pytest.raises(MeasureError, match="setting 17"):
        dcoc.judge(table)


def test_a_value_that_is_not_a_number_fails():
    table = rows()
    table[3] = (3.0, float("nan"), 1.3e3, 0.05)
    with pytest.raises(MeasureError, match="setting 3"):
        dcoc.judge(table)


# the post script on a run folder

def write_run(folder, skip_log=None, skip_sweep=None, flat=None):
    lines = ["i_tail1 = 5e-4", "i_tail2p = 8e-4", "i_tail2n = 8e-4", "vn_on_nv = 3.28", "vn_off_nv = 3.25"]
    for setting in range(31):
        if setting != skip_log:
            lines += [f"gain_on_setting{setting}_db = {setting - 0.05}", f"gain_off_setting{setting}_db = {setting}"]
        if setting != skip_sweep:
            gain = np.full(FREQUENCY.size, float(setting)) if setting == flat else \
                high_pass(FREQUENCY, 1e3 + 100 * setting, gain_db=setting - 0.05)
            write_table(folder / f"dcoc_setting{setting}.txt", {"frequency": FREQUENCY, "gain_db": gain})
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_folder_figures_and_table(tmp_path, capsys):
    write_run(tmp_path)
    dcoc.main([str(tmp_path)])
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["f_hp_max_khz"]) == pytest.approx(4.0, rel=0.01)
    assert printed["f_hp_max_setting"] == "30"
    assert float(printed["gain_shift_max_db"]) == pytest.approx(0.05)
    assert float(printed["vn_rise_nv"]) == pytest.approx(0.03)
    assert "largest corner at setting 30" in out
    table = (tmp_path / "dcoc_table.txt").read_text().splitlines()
    assert table[0].split() == ["setting", "gain_on_db", "gain_off_db", "f_hp_khz", "peaking_db"]
    assert len(table) == 32


@pytest.mark.parametrize("spoil, message", [
    (dict(skip_log=9), "gain_on_setting9_db"),
    (dict(skip_sweep=21), "dcoc_setting21.txt: no such file"),
    (dict(flat=4), "setting 4: no corner"),
])
def test_a_missing_or_cornerless_setting_fails(tmp_path, spoil, message):
    write_run(tmp_path, **spoil)
    with pytest.raises(MeasureError, match=message):
        dcoc.main([str(tmp_path)])


def test_a_noise_value_that_is_not_a_number_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("vn_on_nv = 3.28", "vn_on_nv = nan"))
    with pytest.raises(MeasureError, match="not a number"):
        dcoc.main([str(tmp_path)])


# the loop bench's settings and netlist copies

@pytest.mark.parametrize("setting, bits", [(0, "000000"), (5, "000101"), (6, "001000"), (29, "100101"), (30, "101000")])
def test_pin_levels(setting, bits):
    assert dcoc_loop.pin_levels(setting, 1.2) == [1.2 * int(bit) for bit in bits]


def test_offset_control_covers_every_setting():
    lines = dcoc_loop.offset_control(1.08)
    for setting in range(31):
        assert f"wrdata offset_setting{setting}_voltage.txt va_re va_im vb_re vb_im vi_re vi_im" in lines
        assert f"wrdata offset_setting{setting}_current.txt ia_re ia_im ib_re ib_im" in lines
    assert lines.count(dcoc_loop.SWEEP) == 62


CELL = """* cells
.subckt clugain_dcoc outp outn dcoc o1p o1n vbn vcm vdd vss
XRSP outp ip vss rhigh w=0.5e-6 l=50e-6 m=1 b=0
XMGU gl dcoc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMFS gl bn vss vss sg13_hv_nmos w=32u l=4u ng=1
XMI1 dd ip si vss sg13_hv_nmos w=100u l=4u ng=4
XMLD dd gl vdd vdd sg13_lv_pmos w=0.5u l=45u ng=1
XMLO va gl vdd vdd sg13_lv_pmos
+ w=0.5u l=45u ng=1
XMF vdd dd gl vss sg13_lv_nmos w=4u l=2u ng=1
XCDD dd vdd cap_cmim w=11.5e-6 l=11.5e-6 m=1
.ends
.subckt clugain_bias ibias vcm vbn vdd vss
XMVB vbn vbn vss vss sg13_lv_nmos w=9u l=3u ng=1
.ends
"""


def cell_lines(text):
    return text[text.index(".subckt clugain_dcoc_gl_open"):].splitlines()


def test_the_gate_line_is_split_at_the_mirror():
    lines = cell_lines(dcoc_loop.split_gate_line(CELL))
    assert lines[0] == ".subckt clugain_dcoc_gl_open outp outn dcoc o1p o1n vbn vcm vdd vss gl gl_load"
    assert "XMLD dd gl_load vdd vdd sg13_lv_pmos w=0.5u l=45u ng=1" in lines
    assert "XMLO va gl_load vdd vdd sg13_lv_pmos w=0.5u l=45u ng=1" in lines
    assert "XMF vdd dd gl vss sg13_lv_nmos w=4u l=2u ng=1" in lines
    assert "XMFS gl bn vss vss sg13_hv_nmos w=32u l=4u ng=1" in lines
    assert "XMGU gl dcoc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1" in lines
    assert "XCDD dd vdd cap_cmim w=11.5e-6 l=11.5e-6 m=1" in lines
    assert lines[-1] == ".ends clugain_dcoc_gl_open"
    assert "clugain_bias" not in dcoc_loop.split_gate_line(CELL)


def test_the_product_channel_takes_the_copy():
    text = (ROOT / "netlist/clugain.spice").read_text() + CELL
    channel = dcoc_loop.open_channel(text)
    assert channel.splitlines()[0].endswith("senp senn vdd vss gl gl_load")
    assert "xdcoc senp senn dcoc o1p o1n vbn vcm vdd vss gl gl_load clugain_dcoc_gl_open" in channel
    assert channel.rstrip().endswith(".ends clugain_channel_gl_open")
    assert channel.count("clugain_dcoc_gl_open") == 1


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("clugain_dcoc outp", "clugain_ref outp"), "0 subcircuits clugain_dcoc"),
    (lambda text: text.replace("vdd vss\nXRSP", "vdd vss gl\nXRSP"), "has gl as a port"),
    (lambda text: text.replace("XCDD dd vdd", "XCDD dd gl"), "XCDD joins gl to dd"),
    (lambda text: text.replace("XMI1 dd ip si", "XMI1 gl_load ip si"), "already has a net gl_load"),
    (lambda text: text.replace("XMGU gl", "XMGU gu").replace("XMFS gl", "XMFS gs").replace("XMF vdd dd gl", "XMF vdd dd gf"),
     "no device of clugain_dcoc drives gl"),
    (lambda text: text.replace("XMLD dd gl", "XMLD dd dd").replace("XMLO va gl", "XMLO va dd"), "no gate"),
])
def test_a_cell_that_cannot_be_split_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        dcoc_loop.split_gate_line(change(CELL))


CHANNEL = """.subckt clugain_channel inp inn outp outn dcoc senp senn vdd vss
xs1 inp inn o1p o1n vdd vss clugain_stage1
xdcoc senp senn dcoc o1p o1n vbn vcm vdd vss clugain_dcoc
.ends clugain_channel
"""


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xdcoc senp", "xdcoc senp senn dcoc o1p o1n vbn vcm vdd vss clugain_dcoc\nxdcoc2 senp"),
     "2 instances"),
    (lambda text: text.replace("clugain_dcoc\n", "clugain_dcoc_ref\n"), "0 instances"),
    (lambda text: text.replace("o1p o1n vdd", "o1p gl vdd", 1), "already has a net gl"),
])
def test_a_channel_that_cannot_take_the_copy_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        dcoc_loop.open_channel(change(CHANNEL))


# the offset loop's figures from its records

def write_loop(folder, setting, crossover_hz, integrator_db):
    """Both runs of a break whose driver side is a 1 ohm source and whose load side is open, with a
    one-pole loop of 40 dB at DC and the given crossover."""
    frequency = np.logspace(-1, 7, 81)
    pole = crossover_hz / np.sqrt(1e4 - 1)
    gain = 100 / (1 + 1j * frequency / pole)
    voltage_b = np.ones(frequency.size, complex) / (1 + gain)
    voltage_a = voltage_b - 1
    integrator = voltage_b * 10 ** (integrator_db / 20)
    write_table(folder / f"offset_setting{setting}_voltage.txt", {
        "frequency": frequency, "va_re": voltage_a.real, "va_im": voltage_a.imag,
        "vb_re": voltage_b.real, "vb_im": voltage_b.imag, "vi_re": integrator.real, "vi_im": integrator.imag})
    write_table(folder / f"offset_setting{setting}_current.txt", {
        "frequency": frequency, "ia_re": np.ones(frequency.size), "ia_im": np.zeros(frequency.size),
        "ib_re": np.zeros(frequency.size) + 1e-30, "ib_im": np.zeros(frequency.size)})


def test_offset_figures_name_the_worst_setting(tmp_path):
    for setting in range(31):
        write_loop(tmp_path, setting, 1e3 + 100 * setting, 58 - 0.1 * (setting == 7))
    rows, lowest = dcoc_loop.offset_figures(tmp_path)
    figures = dcoc_loop.judge_offset(rows)
    assert lowest == pytest.approx(0.1)
    assert figures["offset_pm_min_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1e4 - 1))), abs=0.05)
    assert figures["offset_crossover_max_hz"] == pytest.approx(4e3, rel=0.01)
    assert figures["offset_crossover_max_setting"] == 30
    assert figures["offset_loop_dc_db"] == pytest.approx(40, abs=0.01)
    assert figures["integrator_dc_db"] == pytest.approx(57.9, abs=0.001)


def test_a_missing_loop_record_fails(tmp_path):
    for setting in range(31):
        if setting != 11:
            write_loop(tmp_path, setting, 2e3, 58)
    with pytest.raises(MeasureError, match="setting 11: .*no such file"):
        dcoc_loop.offset_figures(tmp_path)


def test_too_few_loop_rows_fail():
    with pytest.raises(MeasureError, match="setting 30"):
        dcoc_loop.judge_offset({setting: (90.0, 2e3, 40.0, 58.0) for setting in range(30)})


def test_the_post_script_exits_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.dcoc", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("dcoc: ")


def test_the_loop_bench_needs_its_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.dcoc_loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
