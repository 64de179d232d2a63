import os
from pathlib import Path

import pytest

from measure.flicker import Flicker, corner_section, gate_density, kit_flicker, nv_per_rthz
from measure.records import MeasureError

CASES = Path(__file__).parent / "cases" / "kit_models"
EPS0 = 8.8541878128e-12


def header(section, library=CASES / "cornerMOSlv.lib"):
    return f"* run\n.lib {library} {section}\n.lib {library.parent / 'cornerRES.lib'} res_typ\n.temp 27\n"


# kit parameters
def test_typical_cards():
    kit = kit_flicker(header("mos_tt"))
    nmos, pmos = kit["sg13_lv_nmos"], kit["sg13_lv_pmos"]
    assert (nmos.nfalw, nmos.nfblw, nmos.nfclw, nmos.lintnoi, nmos.alpnoi) == (8e25, 1e9, -5e-8, -4e-8, 2.0)
    # 4 x 8.8542e-12 / 2.0e-9
    assert nmos.oxide_capacitance == pytest.approx(0.017708376, rel=1e-7, abs=0)
    # no alpnoi on the card: PSP's default of 2
    assert pmos.alpnoi == 2.0
    assert pmos.oxide_capacitance == pytest.approx(0.0141667005, rel=1e-7, abs=0)


def test_slow_corner_thickens_the_oxide():
    slow = kit_flicker(header("mos_ss"))["sg13_lv_nmos"]
    assert slow.oxide_capacitance == pytest.approx(0.017708376 / 1.04, rel=1e-7, abs=0)


def test_missing_section_fails():
    with pytest.raises(MeasureError, match="no section mos_ff"):
        kit_flicker(header("mos_ff"))


def test_corner_without_the_nmos_factor_fails():
    with pytest.raises(MeasureError, match="sg13g2_lv_nmos_toxo"):
        kit_flicker(header("mos_sf"))


def test_header_without_a_corner_fails():
    with pytest.raises(MeasureError, match="0 lv MOS corner sections"):
        corner_section("* run\n.temp 27\n")


def test_missing_library_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        kit_flicker(header("mos_tt", tmp_path / "cornerMOSlv.lib"))


def test_card_without_nfalw_fails(tmp_path):
    (tmp_path / "cornerMOSlv.lib").write_text((CASES / "cornerMOSlv.lib").read_text())
    cards = (CASES / "sg13g2_moslv_parm.lib").read_text().replace("nfalw         =  8.0e+25", "")
    (tmp_path / "sg13g2_moslv_parm.lib").write_text(cards)
    with pytest.raises(MeasureError, match="sg13g2_lv_nmos_psp has no nfalw"):
        kit_flicker(header("mos_tt", tmp_path / "cornerMOSlv.lib"))


def test_the_kit_on_this_machine():
    # the lv NMOS and PMOS cards of the kit that the benches load (NFALW typed from its cards)
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    kit = kit_flicker(header("mos_tt", library))
    assert kit["sg13_lv_nmos"].nfalw == 7.616e25
    assert kit["sg13_lv_pmos"].nfalw == 2.209e26


# the density, worked by hand
NMOS = Flicker(nfalw=7.616e25, nfblw=1.026e9, nfclw=-5e-8, lintnoi=-3.7e-8, alpnoi=1.869, oxide_capacitance=0.0154)


def test_gate_density_by_hand():
    # 200u/0.5u at 0.5 mA and 8 mS, 300 K, 1 MHz: length factor 1.148^-1.869 = 0.77262, N = 6.0075e15 m^-2,
    # NF = 0.77262e-12 / 1e-10 x (7.616e25 + 1.026e9 N) = 6.3605e23, phit q^2 NF / Cox^2 / f = 1.7798e-18
    density = gate_density(NMOS, 100e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e6)
    assert density == pytest.approx(1.77978e-18, rel=1e-5, abs=0)
    assert nv_per_rthz(density) == pytest.approx(1.334085, abs=1e-5)


def test_twice_the_area_halves_the_density():
    small = gate_density(NMOS, 100e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e6)
    large = gate_density(NMOS, 200e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e6)
    assert small / large == pytest.approx(2.0, abs=1e-12)


def test_density_falls_as_one_over_f():
    low = gate_density(NMOS, 100e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e5)
    high = gate_density(NMOS, 100e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e6)
    assert low / high == pytest.approx(10.0, abs=1e-9)


def test_negative_nfc_is_clipped():
    plain = Flicker(nfalw=7.616e25, nfblw=1.026e9, nfclw=0.0, lintnoi=-3.7e-8, alpnoi=1.869, oxide_capacitance=0.0154)
    assert gate_density(NMOS, 100e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e6) == \
        gate_density(plain, 100e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e6)


@pytest.mark.parametrize("bad", [0, 1, 2, 3, 4, 5])
def test_non_positive_input_fails(bad):
    arguments = [100e-12, 0.5e-6, 0.5e-3, 8e-3, 300.0, 1e6]
    arguments[bad] = 0.0
    with pytest.raises(MeasureError, match="positive"):
        gate_density(NMOS, *arguments)
