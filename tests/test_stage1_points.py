from pathlib import Path

import pytest

from measure.records import MeasureError
from measure.stage1_points import chain, gate_geometry, points, probes, read_cell, spice_number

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
    assert len(names) == 17
    assert "let s1_id1_a = s1_id1_a + abs(@n.xdut.xch.xs1.x9.nsg13_lv_nmos[ids])" in lines


def test_gate_geometry_of_fingers():
    text = (CASES / "stage1_fingers.spice").read_text()
    groups = groups_of("stage1_fingers.spice")
    # two 100u/0.5u fingers of the pair, two 120u/1u of the bleed
    assert gate_geometry(text, "clugain_stage1", groups["pair"]) == (pytest.approx(100e-12, rel=1e-12, abs=0), 0.5e-6)
    assert gate_geometry(text, "clugain_stage1", groups["bleed"]) == (pytest.approx(240e-12, rel=1e-12, abs=0), 1e-6)


def test_gate_geometry_with_two_lengths_fails():
    text = (CASES / "stage1_fingers.spice").read_text().replace("X9 sn inn outp vss sg13_lv_nmos w=100u l=0.5u",
                                                                 "X9 sn inn outp vss sg13_lv_nmos w=100u l=1u")
    with pytest.raises(MeasureError, match="2 gate lengths"):
        gate_geometry(text, "clugain_stage1", ["x8", "x9"])


def test_gate_geometry_of_a_missing_device_fails():
    with pytest.raises(MeasureError, match="no line for x99"):
        gate_geometry((CASES / "stage1_fingers.spice").read_text(), "clugain_stage1", ["x8", "x99"])


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.5U", 0.5e-6), ("2.2e-9", 2.2e-9), ("1meg", 1e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_garbled_spice_number_fails():
    with pytest.raises(MeasureError, match="not a SPICE number"):
        spice_number("10uu")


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
