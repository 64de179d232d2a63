import pytest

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
    assert lines[1] == ("let margin0 = abs(@n.xdut.xch.xbias.xm1.nsg13_lv_nmos[vds])"
                        " - abs(@n.xdut.xch.xbias.xm1.nsg13_lv_nmos[vdss])")
    assert lines[2] == "print margin0"
