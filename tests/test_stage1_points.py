from pathlib import Path

import pytest

from measure.records import MeasureError
from measure.stage1_points import chain, points, probes, read_cell

CASES = Path(__file__).parent / "cases"


def groups_of(name):
    return points(read_cell((CASES / name).read_text(), "clugain_stage1"))


def test_schematic_devices():
    groups = groups_of("stage1_schematic.spice")
    assert groups["pair"] == ["xm2"]
    assert groups["bleed"] == ["xmb1"]
    assert groups["tail"] == ["xmt1"]
    assert groups["load"] == ["xrl1"]
    assert groups["rs1"] == ["xrs1p", "xrs1n"]
    assert groups["switch3"] == ["xms3"]


def test_extracted_fingers_and_segments():
    groups = groups_of("stage1_fingers.spice")
    # M2's two fingers, one drawn the other way round; M1's finger and the dummy stay out
    assert sorted(groups["pair"]) == ["x8", "x9"]
    assert sorted(groups["bleed"]) == ["x4", "x5"]
    assert sorted(groups["tail"]) == ["x11", "x12"]
    assert sorted(groups["load"]) == ["x0", "x1"]
    assert sorted(groups["rs0"]) == ["x14", "x15"]
    assert groups["rs1"] == ["x16", "x18", "x19"]
    assert groups["rs2"] == ["x20", "x22"]
    assert sorted(groups["switch3"]) == ["x23", "x24"]


def test_load_chain_is_the_positive_side():
    devices = read_cell((CASES / "stage1_fingers.spice").read_text(), "clugain_stage1")
    assert sorted(chain(devices, "vdd", "outn")) == ["x2", "x3"]


def test_probes_sum_every_finger():
    lines, names = probes(groups_of("stage1_fingers.spice"))
    gm = [line for line in lines if line.startswith("let s1_gm1_s")]
    assert gm == ["let s1_gm1_s = abs(@n.xdut.xch.xs1.x8.nsg13_lv_nmos[gm])",
                  "let s1_gm1_s = s1_gm1_s + abs(@n.xdut.xch.xs1.x9.nsg13_lv_nmos[gm])"]
    assert "let s1_rl_ohm = s1_rl_ohm + @n.xdut.xch.xs1.x1.nr1[r_dc]" in lines or \
        "let s1_rl_ohm = s1_rl_ohm + @n.xdut.xch.xs1.x0.nr1[r_dc]" in lines
    assert len(names) == 16


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        read_cell((CASES / "stage1_fingers.spice").read_text(), "clugain_stage2")


def test_wrong_ports_fail():
    text = (CASES / "stage1_fingers.spice").read_text().replace("vbp vbn vdd vss", "vbn vbp vdd vss", 1)
    with pytest.raises(MeasureError, match="has ports"):
        read_cell(text, "clugain_stage1")


def test_a_broken_chain_fails():
    text = (CASES / "stage1_fingers.spice").read_text().replace("X19 net_4 sn", "X19 net_9 sn")
    with pytest.raises(MeasureError, match="from d1n to sn"):
        points(read_cell(text, "clugain_stage1"))


def test_a_missing_group_fails():
    text = (CASES / "stage1_fingers.spice").read_text().replace("sw[1] d2n", "sw[2] d2n")
    with pytest.raises(MeasureError, match="switch2"):
        points(read_cell(text, "clugain_stage1"))
