import numpy as np
import pytest

from helpers import write_table

from measure import margins
from measure.records import MeasureError

BIAS = """.subckt clugain_bias ibias vbn vdd vss
XMP1 core_n core_p vdd vdd sg13_lv_pmos w=40u l=2u ng=8 m=1
XM1 drain_1 core_n vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XMX ibias core_n vss vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1
XMS core_p ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XRB rb_top vss vss rsil w=0.5e-6 l=88.9e-6 m=1 b=0
.ends
"""
CMFB = """.subckt {cell} outp outn vcm vbp vbn vdd vss
XMA mirror sense tail vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMT tail vbn vss vss sg13_lv_nmos w=18u l=3u ng=2 m=1
.ends
"""
STAGE = """.subckt {cell} inp inn outp outn sw[1] sw[0] vbp vbn vdd vss
X0 outn vbp vdd vdd sg13_lv_pmos w=10u l=1u
X1 outn inp sp vss sg13_lv_nmos w=10u l=0.5u
X2 sp vbn vss vss sg13_lv_nmos w=9u l=3u
X3 vss vss vss vss sg13_lv_nmos w=9u l=3u
X4 sp sw[0] sn vss sg13_lv_nmos w=9u l=0.13u
.ends
"""


def netlist():
    return (BIAS + CMFB.format(cell="clugain_cmfb1") + CMFB.format(cell="clugain_cmfb2")
            + STAGE.format(cell="clugain_stage1") + STAGE.format(cell="clugain_stage2"))


def test_devices_held_and_left_out():
    labels = [label for label, _ in margins.devices_of(netlist())]
    # the start-up (MX, MS) and the stages' pair, switch and dummy stay out
    assert labels == ["xbias.xmp1", "xbias.xm1", "xcm1.xma", "xcm1.xmt", "xcm2.xma", "xcm2.xmt",
                      "xs1.x0", "xs1.x2", "xs2.x0", "xs2.x2"]


def test_paths_name_the_model():
    found = dict(margins.devices_of(netlist()))
    assert found["xbias.xmp1"] == "@n.xdut.xch.xbias.xmp1.nsg13_lv_pmos"
    assert found["xs1.x2"] == "@n.xdut.xch.xs1.x2.nsg13_lv_nmos"


def test_missing_block_fails():
    with pytest.raises(MeasureError):
        margins.devices_of(netlist().replace("clugain_cmfb2", "clugain_other"))


@pytest.mark.parametrize("values, label", [
    ({"margin0": -0.013, "margin1": 0.120, "margin2": 0.045}, "xbias.xm2"),
    ({"margin0": 0.045, "margin1": 0.120, "margin2": -0.013}, "xcm1.xmt"),
    ({"margin0": 0.045, "margin1": 0.030, "margin2": 0.120}, "xs1.x2"),
])
def test_least_picks_the_smallest_signed_margin(values, label):
    found = [("xbias.xm2", ""), ("xs1.x2", ""), ("xcm1.xmt", "")]
    value, picked = margins.least(found, values)
    assert picked == label
    assert value == pytest.approx(min(values.values()) * 1e3)


def test_control_prints_each_margin_in_volts():
    lines = margins.control([("xbias.xm1", "@n.xdut.xch.xbias.xm1.nsg13_lv_nmos")])
    assert lines[:2] == [".param dcoc=0", ".control"]
    assert lines[2] == ("let margin0 = abs(@n.xdut.xch.xbias.xm1.nsg13_lv_nmos[vds])"
                        " - abs(@n.xdut.xch.xbias.xm1.nsg13_lv_nmos[vdss])")
    assert lines[3] == "print margin0"


LOOP_CELL = """.subckt clugain_dcoc outp outn dcoc o1p o1n vbn vcm vdd vss
XMSW vbn dcoc vbs vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMVR va dcob vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMJ1 o1p va jp vss sg13_lv_nmos w=40u l=4u ng=2 m=1
XMRP o1p rd vdd vdd sg13_lv_pmos w=16u l=4u ng=4 m=1
.ends
"""


def test_loop_devices_leave_out_the_enable_switches():
    _, devices = margins.read_subckt(LOOP_CELL, "clugain_dcoc")
    assert margins.held(devices, "loop") == [("xmj1", "sg13_lv_nmos"), ("xmrp", "sg13_lv_pmos")]


def test_loop_state_comes_from_the_row(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DCOC", raising=False)
    assert not margins.loop_on()
    monkeypatch.setenv("SIGNOFF_DCOC", "1")
    assert margins.loop_on()
    monkeypatch.setenv("SIGNOFF_DCOC", "1.0")
    assert margins.loop_on()
    monkeypatch.setenv("SIGNOFF_DCOC", "on")
    with pytest.raises(margins.MeasureError):
        margins.loop_on()


# under signal

def test_signal_devices_are_pairs_tails_and_bleeds():
    found = margins.signal_devices(netlist())
    # the switch (X4) and the dummy (X3) stay out
    assert [(label, group) for label, _, group in found] == [
        ("xs1.x0", "stage 1 bleed"), ("xs1.x1", "stage 1 pair"), ("xs1.x2", "stage 1 tail"),
        ("xs2.x0", "stage 2 bleed"), ("xs2.x1", "stage 2 pair"), ("xs2.x2", "stage 2 tail")]
    assert found[1][1] == "@n.xdut.xch.xs1.x1.nsg13_lv_nmos"


def test_a_device_of_no_known_role_fails():
    text = netlist().replace("X4 sp sw[0] sn", "X4 sp vcas sn", 1)
    with pytest.raises(MeasureError, match="vcas"):
        margins.signal_devices(text)


def test_a_stage_without_its_pair_fails():
    text = netlist().replace("X1 outn inp sp", "X1 outn vss sp", 1)
    with pytest.raises(MeasureError):
        margins.signal_devices(text)


PERIOD = 1e-6
STEP = 1e-9


def record(path, margins_v, periods=3, ppd=0.4):
    """A record of the given margin waveforms (functions of time) and a 1 MHz output at ppd."""
    time = np.arange(round(periods * PERIOD / STEP) + 1) * STEP
    columns = {"time": time, "vout": ppd / 2 * np.sin(2 * np.pi * time / PERIOD + 0.3)}
    for index, wave in enumerate(margins_v):
        columns[f"margin{index}"] = wave(time)
    return write_table(path, columns)


def swing(centre, depth, phase=0.0):
    return lambda time: centre - depth * np.cos(2 * np.pi * time / PERIOD + phase)


DEVICES = [("xs1.x7", "", "stage 1 pair"), ("xs2.xmtp", "", "stage 2 tail")]


def test_known_least_margin_over_a_period(tmp_path):
    path = record(tmp_path / "r.txt", [swing(0.100, 0.068, 0.4), swing(0.200, 0.157, 1.1)])
    found, ppd = margins.read_signal(path, DEVICES)
    assert [label for _, label, _ in found] == ["xs1.x7", "xs2.xmtp"]
    assert found[0][0] * 1e3 == pytest.approx(32.0, abs=0.01)
    assert found[1][0] * 1e3 == pytest.approx(43.0, abs=0.01)
    assert ppd * 1e3 == pytest.approx(400.0, abs=0.01)


@pytest.mark.parametrize("waves, label, least_mv", [
    ([swing(0.100, 0.068), swing(0.200, 0.157)], "xs1.x7", 32.0),
    ([swing(0.200, 0.157), swing(0.100, 0.068)], "xs2.xmtp", 32.0),
    ([swing(0.050, 0.070), swing(0.200, 0.157)], "xs1.x7", -20.0),
])
def test_the_least_device_is_picked_in_either_order(tmp_path, waves, label, least_mv):
    found, _ = margins.read_signal(record(tmp_path / "r.txt", waves), DEVICES)
    value, picked, _ = margins.lowest(found)
    assert picked == label
    assert value * 1e3 == pytest.approx(least_mv, abs=0.01)


def test_a_dip_in_the_first_period_does_not_count(tmp_path):
    def start(time):
        return swing(0.100, 0.020)(time) - 0.090 * (time < 0.5 * PERIOD)

    found, _ = margins.read_signal(record(tmp_path / "r.txt", [start, swing(0.2, 0.1)]), DEVICES)
    assert found[0][0] * 1e3 == pytest.approx(80.0, abs=0.01)


def test_a_margin_still_moving_fails(tmp_path):
    def drifting(time):
        return swing(0.100, 0.020)(time) - 0.005 * time / PERIOD

    with pytest.raises(MeasureError, match="not settled"):
        margins.read_signal(record(tmp_path / "r.txt", [drifting, swing(0.2, 0.1)]), DEVICES)


def test_a_missing_margin_vector_fails(tmp_path):
    path = record(tmp_path / "r.txt", [swing(0.1, 0.05)])
    with pytest.raises(MeasureError, match="margin1"):
        margins.read_signal(path, DEVICES)


def test_a_garbled_record_fails(tmp_path):
    path = record(tmp_path / "r.txt", [swing(0.1, 0.05), swing(0.2, 0.1)])
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot read"):
        margins.read_signal(path, DEVICES)


def test_a_short_record_fails(tmp_path):
    path = record(tmp_path / "r.txt", [swing(0.1, 0.05), swing(0.2, 0.1)], periods=1.5)
    with pytest.raises(MeasureError, match="two periods"):
        margins.read_signal(path, DEVICES)


@pytest.mark.parametrize("ppd", [0.390, 0.405, 0.2])
def test_an_output_off_400_mvppd_fails(tmp_path, ppd):
    path = record(tmp_path / "r.txt", [swing(0.1, 0.05), swing(0.2, 0.1)], ppd=ppd)
    with pytest.raises(MeasureError, match="mVppd"):
        margins.read_signal(path, DEVICES)


def test_output_level_is_the_fundamental():
    time = np.arange(3001) * STEP
    vout = 0.2 * np.sin(2 * np.pi * time / PERIOD) + 0.002 * np.sin(6 * np.pi * time / PERIOD) + 0.01
    assert margins.output_ppd(time, vout) * 1e3 == pytest.approx(400.0, abs=0.01)


def test_rescale_from_the_measured_level():
    assert margins.rescaled(0.2, 0.380) == pytest.approx(0.2 * 0.4 / 0.380, rel=1e-12, abs=0)
    assert margins.rescaled(0.05, 0.800) == pytest.approx(0.025, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        margins.rescaled(0.2, 0.0)


@pytest.mark.parametrize("entries, label", [
    ([(0.045, "xs1.x2", "stage 1 pair"), (0.032, "xs2.xm1", "stage 2 pair")], "xs2.xm1"),
    ([(0.032, "xs2.xm1", "stage 2 pair"), (0.045, "xs1.x2", "stage 1 pair")], "xs2.xm1"),
])
def test_lowest_and_by_group_in_either_order(entries, label):
    assert margins.lowest(entries)[1] == label
    groups = margins.by_group(entries + [(0.020, "xs1.x9", "stage 1 pair")])
    assert groups == {"stage 1 pair": (0.020, "xs1.x9"), "stage 2 pair": (0.032, "xs2.xm1")}


def test_first_run_sets_the_input_from_the_small_signal_gain():
    lines = margins.signal_control([("xs1.x1", "@n.p", "stage 1 pair")], 0, None, "first.txt", "probes.spice")
    assert "alterparam code = 0" in lines
    assert "alterparam amplitude = $&amplitude" in lines
    assert not any("@n.p" in line for line in lines)
    assert lines[-1] == ".include probes.spice"


def test_second_run_saves_and_writes_each_margin():
    lines = margins.signal_control([("xs1.x1", "@n.p", "stage 1 pair"), ("xs2.xm1", "@n.q", "stage 2 pair")],
                                   5, 0.0125, "signal.txt", "probes.spice")
    assert "alterparam amplitude = 0.0125" in lines
    assert "save @n.q[vds] @n.q[vdss]" in lines
    assert "let margin1 = abs(@n.q[vds]) - abs(@n.q[vdss])" in lines
    assert "wrdata signal.txt vout margin0 margin1" in lines
    assert "tran 1e-09 3e-06 0 1e-09" in lines


def test_under_signal_the_loop_holds_its_devices_on_stage_1s_swing():
    found = margins.signal_devices(netlist() + LOOP_CELL, loop=True)
    assert [label for label, _, group in found if group == "offset loop"] == ["xdcoc.xmj1", "xdcoc.xmrp"]
