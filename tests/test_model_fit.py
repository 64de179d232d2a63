import math

import numpy as np
import pytest

from helpers import write_table
from model.fit import (PARAMETERS, band_edge, band_edges, band_pole, bandwidth_error, check_tails, cubic_term,
                       fit_stage, gain_and_pole, gain_error, gate_lines, harmonic_ratio, levels, noise_error,
                       noise_terms, write_parameters)
from measure.records import MeasureError

FREQUENCY = np.logspace(5, 9, 41)


def one_pole(gain, pole, frequency=FREQUENCY):
    return gain / np.sqrt(1 + (frequency / pole) ** 2)


# gain and pole
@pytest.mark.parametrize("gain, pole", [(8.0, 100e6), (4.0, 50e6), (1.0, 366e6)])
def test_gain_and_pole_of_one_pole(gain, pole):
    found_gain, found_pole = gain_and_pole(FREQUENCY, one_pole(gain, pole))
    assert found_gain == pytest.approx(gain, rel=1e-4)
    assert found_pole == pytest.approx(pole, rel=0.01)


def test_no_pole_in_the_record_fails():
    with pytest.raises(MeasureError, match="3 dB"):
        gain_and_pole(FREQUENCY, one_pole(8.0, 5e9))


def test_record_without_1mhz_fails():
    with pytest.raises(MeasureError, match="misses"):
        gain_and_pole(FREQUENCY[12:], one_pole(8.0, 100e6, FREQUENCY[12:]))


def two_poles(gain, first, second, frequency=FREQUENCY):
    return gain / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_band_pole_of_one_pole_is_its_pole():
    gain, pole = band_pole(FREQUENCY, one_pole(8.0, 100e6))
    assert gain == pytest.approx(8.0, rel=1e-4)
    assert pole == pytest.approx(100e6, rel=1e-3)


def test_band_pole_of_two_poles_fits_the_band_not_the_corner():
    # 100 and 150 MHz: the -3 dB point is 76.6 MHz, and over 1 to 30 MHz the loss is that of one pole at
    # 1 / sqrt(1 / 100^2 + 1 / 150^2) = 83.2 MHz
    record = two_poles(4.0, 100e6, 150e6)
    _, corner = gain_and_pole(FREQUENCY, record)
    gain, pole = band_pole(FREQUENCY, record, top=30e6)
    assert corner == pytest.approx(76.6e6, rel=0.02)
    assert pole == pytest.approx(83.2e6, rel=0.02)
    assert gain == pytest.approx(4.0, rel=1e-3)
    band = (FREQUENCY >= 1e6) & (FREQUENCY <= 30e6)
    fitted = 20 * np.log10(one_pole(gain, pole, FREQUENCY[band]))
    assert np.max(np.abs(fitted - 20 * np.log10(record[band]))) < 0.02


def test_band_edge_of_two_stages_in_cascade():
    # two equal poles at 60 MHz give -3 dB at 60 MHz times sqrt(sqrt(2) - 1)
    edge = band_edge(FREQUENCY, one_pole(8.0, 60e6), one_pole(4.0, 60e6))
    assert edge == pytest.approx(60e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def stage_record(gain, pole):
    return {"frequency": FREQUENCY, "gain": one_pole(gain, pole), "inoise_spectrum": np.full(FREQUENCY.size, 1e-9)}


# Stage 1 falls from 200 to 80 MHz over channel codes 0 to 5, stage 2 from 70 to 45 MHz over its codes
# 0 to 2. Each channel code pairs stage 1's record of that code with stage 2's record of code - 3
# (0 below code 3); the edges are the closed form of two poles in cascade,
# f^2 = (sqrt((a + b)^2 + 4ab) - (a + b)) / 2ab with a = 1/p1^2, b = 1/p2^2.
STAGE1_POLES = [200e6, 150e6, 120e6, 100e6, 90e6, 80e6]
STAGE2_POLES = [70e6, 55e6, 45e6]
EDGES_MHZ = [63.31, 59.67, 56.07, 52.66, 43.40, 36.45]


def test_band_edges_pair_each_code_with_its_stage_records():
    first = {code: stage_record(2.0 ** min(code, 3), pole) for code, pole in enumerate(STAGE1_POLES)}
    second = {code: stage_record(2.0 ** code, pole) for code, pole in enumerate(STAGE2_POLES)}
    edges = band_edges(first, second)
    assert sorted(edges) == list(range(6))
    for code, edge in enumerate(EDGES_MHZ):
        assert edges[code] / 1e6 == pytest.approx(edge, rel=0.015)


def test_band_edges_of_records_on_different_sweeps_fail():
    first = {code: stage_record(1.0, pole) for code, pole in enumerate(STAGE1_POLES)}
    second = {code: stage_record(1.0, pole) for code, pole in enumerate(STAGE2_POLES)}
    second[0] = dict(second[0], frequency=second[0]["frequency"] * 1.01)
    with pytest.raises(MeasureError, match="different frequencies"):
        band_edges(first, second)


def test_band_pole_needs_points_in_the_band():
    with pytest.raises(MeasureError, match="three points"):
        band_pole(FREQUENCY, one_pole(8.0, 100e6), top=1.2e6)


@pytest.mark.parametrize("model, channel, error", [(42.0, 40.0, 5.0), (38.0, 40.0, 5.0), (40.0, 80.0, 50.0)])
def test_bandwidth_error_in_either_direction(model, channel, error):
    assert bandwidth_error(model, channel) == pytest.approx(error)


@pytest.mark.parametrize("model, channel, error", [
    ([3.25, 2.50], [3.25, 2.50], 0.0),
    ([3.25 * 10 ** (0.4 / 20), 2.50], [3.25, 2.50], 0.4),
    ([3.25, 2.50], [3.25, 2.50 * 10 ** (0.6 / 20)], 0.6),
    ([4.49, 2.50], [3.25, 2.50], 2.80726),
])
def test_noise_error_takes_the_worse_point(model, channel, error):
    assert noise_error(model, channel) == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("model, channel", [([3.2], [3.2, 2.5]), ([0.0, 2.5], [3.2, 2.5]), ([], [])])
def test_noise_error_of_bad_input_fails(model, channel):
    with pytest.raises(MeasureError):
        noise_error(model, channel)


def test_bandwidth_error_of_a_dead_channel_fails():
    with pytest.raises(MeasureError):
        bandwidth_error(40.0, 0.0)


# white and flicker noise
def test_noise_terms():
    white, flicker = 5.6e-18, 4.7e-12
    density = np.sqrt(white + flicker / FREQUENCY)
    found_white, found_flicker = noise_terms(FREQUENCY, density)
    assert found_white == pytest.approx(white, rel=1e-6, abs=0)
    assert found_flicker == pytest.approx(flicker, rel=1e-6, abs=0)


def test_noise_rising_with_frequency_fails():
    with pytest.raises(MeasureError, match="flicker"):
        noise_terms(FREQUENCY, np.sqrt(1e-17 + 1e-24 * FREQUENCY))


# cubic term
def sweep(gain, k, peak=0.4, points=41):
    reach = peak / gain
    vin = np.linspace(-reach, reach, points)
    return vin, gain * (vin + k * vin**3)


@pytest.mark.parametrize("k", [-5.5, -1.0, 0.05, 2.0])
def test_cubic_term_of_a_cubic(k):
    assert cubic_term(*sweep(8.0, k)) == pytest.approx(k, rel=1e-4, abs=1e-9)


def model_ratio(k, gain, peak=0.2):
    """HD3 ratio of y = gain (x + k x^3) for the tone that the small-signal gain maps to peak volts."""
    return harmonic_ratio(lambda x: gain * (x + k * x**3), peak / gain)[1]


def test_cubic_term_matches_hd3_of_tanh():
    # 0.5 tanh(4x) driven at 0.1 V gives -37.84 dBc (100000-point projection of the function itself)
    vin = np.linspace(-0.2, 0.2, 81)
    k = cubic_term(vin, 0.5 * np.tanh(4 * vin))
    assert k < 0
    assert 20 * np.log10(-model_ratio(k, 2.0)) == pytest.approx(-37.84, abs=0.05)


def test_cubic_term_sees_a_sharp_knee():
    # slope 1, then 0.5 beyond 0.18 V, driven at 0.2 V: -35.85 dBc, which a low-order fit of the
    # whole sweep misses
    vin = np.linspace(-0.4, 0.4, 81)
    vout = np.sign(vin) * np.minimum(np.abs(vin), 0.18 + 0.5 * (np.abs(vin) - 0.18))
    k = cubic_term(vin, vout)
    assert 20 * np.log10(-model_ratio(k, 1.0)) == pytest.approx(-35.85, abs=0.3)


def test_inverted_transfer_fails():
    vin, vout = sweep(4.0, -1.0)
    with pytest.raises(MeasureError, match="inverted"):
        cubic_term(vin, -vout)


def test_short_sweep_fails():
    vin, vout = sweep(4.0, -1.0, peak=0.15)
    with pytest.raises(MeasureError, match="400 mVppd"):
        cubic_term(vin, vout)


# worst gain difference
def test_gain_error_in_both_orders():
    assert gain_error([0.0, 6.0, 12.0], [0.1, 6.25, 12.0]) == pytest.approx(0.25)
    assert gain_error([0.0, 6.0, 12.0], [0.25, 6.1, 12.0]) == pytest.approx(0.25)
    assert gain_error([0.3, 6.0], [0.0, 6.0]) == pytest.approx(0.3)


def test_gain_error_needs_equal_codes():
    with pytest.raises(MeasureError):
        gain_error([0.0, 6.0], [0.0])


# codes
def test_thermometer_lines():
    assert levels(0, 3) == [False, False, False]
    assert levels(1, 3) == [True, False, False]
    assert levels(2, 3) == [True, True, False]
    assert levels(5, 3) == [True, True, True]


def test_gate_lines_put_g2_as_the_high_bit():
    assert gate_lines(4) == ["alter vg2 dc = $high", "alter vg1 dc = 0", "alter vg0 dc = 0"]
    assert gate_lines(1) == ["alter vg2 dc = 0", "alter vg1 dc = 0", "alter vg0 dc = $high"]


# bias and records
def test_dead_tail_fails():
    values = {"i_tail1_c0": 5e-4, "i_tail2p_c0": 8e-4, "i_tail2n_c0": 1e-9}
    with pytest.raises(MeasureError, match="i_tail2n_c0"):
        check_tails(values, list(values))
    check_tails({"i_tail1_c3": 5e-4}, ["i_tail1_c3"])


def write_stage(tmp_path, gain, pole, k, white, flicker, codes=(0,)):
    for code in codes:
        spectrum = np.sqrt(white + flicker / FREQUENCY)
        write_table(tmp_path / f"s2_noise_{code}.txt",
                    {"frequency": FREQUENCY, "inoise_spectrum": spectrum, "gain": one_pole(gain, pole)})
        vin, vout = sweep(gain, k)
        write_table(tmp_path / f"s2_dc_{code}.txt", {"v-sweep": vin, "vin": vin, "vout": vout})


def test_fit_stage_from_records(tmp_path):
    write_stage(tmp_path, 4.0, 50e6, -1.1, 1.4e-17, 7e-12)
    values = fit_stage(tmp_path, "s2", 2, [0], [0])
    assert values["a2_0"] == pytest.approx(4.0, rel=1e-4)
    assert values["fp2_0"] == pytest.approx(50e6, rel=0.01)
    assert values["k2_0"] == pytest.approx(-1.1, rel=1e-4)
    assert values["nw2_0"] == pytest.approx(1.4e-17, rel=1e-6, abs=0)
    assert values["nf2_0"] == pytest.approx(7e-12, rel=1e-6, abs=0)


def test_missing_transfer_fails(tmp_path):
    write_stage(tmp_path, 4.0, 50e6, -1.1, 1.4e-17, 7e-12)
    (tmp_path / "s2_dc_0.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        fit_stage(tmp_path, "s2", 2, [0], [0])


def test_garbled_record_fails(tmp_path):
    write_stage(tmp_path, 4.0, 50e6, -1.1, 1.4e-17, 7e-12)
    path = tmp_path / "s2_noise_0.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="cannot read"):
        fit_stage(tmp_path, "s2", 2, [0], [0])


def test_parameter_file(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(PARAMETERS)}
    write_parameters(tmp_path / "p.spice", values, "tt")
    text = (tmp_path / "p.spice").read_text()
    assert ".param a1_0 = 1.000000000e+00" in text
    assert text.count(".param") == len(PARAMETERS)
    del values["k2_1"]
    with pytest.raises(MeasureError, match="k2_1"):
        write_parameters(tmp_path / "p.spice", values, "tt")


def test_band_pole_of_a_stage_flat_over_the_band():
    # a zero at 100 MHz and poles at 400 MHz and 1 GHz: the gain rises above 60 MHz, and over
    # 1 to 40 MHz it is flat, so the pole goes to the top of the search
    zero = 1 + 1j * FREQUENCY / 100e6
    record = 1.0 * np.abs(zero / ((1 + 1j * FREQUENCY / 400e6) * (1 + 1j * FREQUENCY / 1e9)))
    gain, pole = band_pole(FREQUENCY, record, top=40e6)
    assert pole == pytest.approx(40e6 * 100, rel=1e-3)
    assert gain == pytest.approx(1.0, rel=1e-3)
