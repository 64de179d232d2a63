import math

import pytest

from measure.records import MeasureError, read_values
from measure.decks import check_log
from measure.flicker import Flicker
from measure.stage1_noise import (NAMES, degeneration_half, figures, flicker_density,
                                  load_effective, simulator_flicker, thermal_density)


LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
s1_tail_a = 5.000000e-04
s1_bleed_a = 3.000000e-04
s1_id1_a = 5.000000e-04
s1_gm1_s = 1.000000e-02
s1_gmb_s = 1.000000e-03
s1_gds1_s = 4.000000e-04
s1_gm3_s = 2.000000e-03
s1_gds3_s = 2.500000e-05
s1_sfl1_a2 = 1.000000e-16
s1_sfl3_a2 = 3.000000e-17
s1_rl_ohm = 2.500000e+03
s1_rsense_ohm = 6.000000e+03
s1_rs0_ohm = 5.000000e+03
s1_rs1_ohm = 2.000000e+03
s1_rs2_ohm = 5.000000e+02
s1_gsw1_s = 1.000000e-02
s1_gsw2_s = 5.000000e-02
s1_gsw3_s = 2.500000e-01
s1_cm_v = 7.000000e-01
s1_gain = 8.000000e+00
s1_onoise_v = 2.400000e-08
"""


# a kit of round numbers near the lv devices' own
NMOS_FLICKER = Flicker(nfalw=7.616e25, nfblw=1.026e9, nfclw=-5e-8, lintnoi=-3.7e-8, alpnoi=1.869,
                       oxide_capacitance=0.0154)
PMOS_FLICKER = Flicker(nfalw=2.209e26, nfblw=5.723e8, nfclw=5.641e-7, lintnoi=1e-8, alpnoi=2.118,
                       oxide_capacitance=0.0175)
KIT = {"sg13_lv_nmos": NMOS_FLICKER, "sg13_lv_pmos": PMOS_FLICKER}
# one side: pair 200u/0.5u, bleed 240u/1u
GEOMETRY = {"pair": (100e-12, 0.5e-6), "bleed": (240e-12, 1e-6)}


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# formula terms, one at a time
def test_pair_term_alone():
    value = thermal_density(10e-3, 0.0, 0.0, math.inf, 300)
    assert value == pytest.approx(2.2090384e-18, rel=1e-6, abs=0)


def test_every_term():
    # pair 2.209e-18, bleed 4.418e-19, degeneration 3.314e-19, load 1.657e-19
    value = thermal_density(10e-3, 2e-3, 10.0, 2000.0, 300)
    assert value == pytest.approx(3.14787972e-18, rel=1e-6, abs=0)


def test_degeneration_counts_both_halves():
    value = thermal_density(10e-3, 0.0, 10.0, math.inf, 300) - thermal_density(10e-3, 0.0, 0.0, math.inf, 300)
    assert value == pytest.approx(3.3135576e-19, rel=1e-6, abs=0)


def test_swapped_gm_changes_answer():
    assert thermal_density(2e-3, 10e-3, 10.0, 2000.0, 300) > 3 * thermal_density(10e-3, 2e-3, 10.0, 2000.0, 300)


def test_flicker_of_pair_and_bleeds():
    # 2 x 1e-18 + 2 x (2/10)^2 x 4e-18
    assert flicker_density(1e-18, 4e-18, 10e-3, 2e-3) == pytest.approx(2.32e-18, rel=1e-9, abs=0)
    assert flicker_density(4e-18, 1e-18, 10e-3, 2e-3) == pytest.approx(8.08e-18, rel=1e-9, abs=0)


def test_simulator_flicker():
    assert simulator_flicker(1e-16, 3e-17, 10e-3, 1e6) == pytest.approx(2.6e-18, rel=1e-9, abs=0)


def test_degeneration_and_load():
    assert degeneration_half(5000, 2000, 500, 1e-2, 5e-2, 0.25) == pytest.approx(1.9794198, rel=1e-6)
    assert load_effective(2500, 6000, 25e-6) == pytest.approx(1690.14085, rel=1e-6)


# log excerpt with a known answer
# Worked by hand at 300 K: thermal 2.2090e-18 (pair) + 4.4181e-19 (bleeds) + 6.5589e-20
# (degeneration, 1.9794 ohm) + 1.3254e-19 (loads) = 2.8490e-18; flicker 2 x 1.7531e-18 (pair) +
# 2 x 0.04 x 3.5969e-18 (bleeds) = 3.7940e-18; total 6.6430e-18 V^2/Hz, 2.5774 nV/rtHz.
def test_log_figures(tmp_path):
    result = figures(read_values(write_log(tmp_path, LOG), NAMES), 26.85, KIT, GEOMETRY)
    assert result["hand_nv"] == pytest.approx(2.57740, abs=1e-4)
    assert result["hand_flicker_nv"] == pytest.approx(1.947823, abs=1e-4)
    assert result["sim_flicker_nv"] == pytest.approx(1.612452, abs=1e-4)
    assert result["sim_nv"] == pytest.approx(3.0, abs=1e-9)
    assert result["gm1_ms"] == pytest.approx(10.0, abs=1e-9)
    assert result["rs_ohm"] == pytest.approx(1.9794198, rel=1e-6)
    assert result["hand_err_db"] == pytest.approx(1.318786, abs=1e-4)


# bad input must fail
def test_missing_value(tmp_path):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("s1_gain"))
    with pytest.raises(MeasureError, match="s1_gain"):
        read_values(write_log(tmp_path, text), NAMES)


def test_garbled_value(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        read_values(write_log(tmp_path, LOG.replace("s1_gm3_s = 2.000000e-03", "s1_gm3_s = 2.0e-0x")), NAMES)


def test_ngspice_error():
    with pytest.raises(MeasureError, match="ngspice"):
        check_log(LOG + "Error: no such vector s1_gain\n")


def test_dead_bias(tmp_path):
    values = read_values(write_log(tmp_path, LOG.replace("s1_tail_a = 5.000000e-04", "s1_tail_a = 1.0e-09")), NAMES)
    with pytest.raises(MeasureError, match="bias is off"):
        figures(values, 27.0, KIT, GEOMETRY)


def test_a_failed_gmin_step_is_a_fallback_not_an_error():
    check_log(LOG + "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    with pytest.raises(MeasureError, match="source stepping failed"):
        check_log(LOG + "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
