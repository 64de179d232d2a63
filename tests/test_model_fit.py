import math

import numpy as np
import pytest

from helpers import write_table
from model.fit import (BAND_PINS, PARAMETERS, PINS, band_edge, band_edges, band_pole, bandwidth_error, check_tails,
                       comparison_control, crossover, cubic_term, fit, gain_and_pole, gain_error, harmonic_ratio,
                       high_pass_corner, levels, loop_control, noise_error, noise_terms, pin_lines, pins_of,
                       setting_of, stage1_control, stage2_control, stage_codes, stage_terms, write_gains,
                       write_parameters)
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


def stage_record(gain, pole, frequency=FREQUENCY, white=1e-18, flicker=1e-12):
    return {"frequency": frequency, "gain": one_pole(gain, pole, frequency),
            "inoise_spectrum": np.sqrt(white + flicker / frequency)}


# Stage 1 falls from 200 to 80 MHz over the settings 0 to 30 (4 MHz a setting), stage 2 from 150 to
# 54 MHz over its settings 0 to 12 (8 MHz a setting). Each setting pairs stage 1's record of that
# setting with stage 2's record of its own stage-2 setting; the edges are the closed form of two
# poles in cascade, f^2 = (sqrt((a + b)^2 + 4ab) - (a + b)) / 2ab with a = 1/p1^2, b = 1/p2^2. At
# setting 30, p1 = 80 and p2 = 54 MHz give 41.17 MHz; stage 2 one setting off moves it 8.8%. The
# records run at 40 points a decade so that interpolation stays within 0.3%.
DENSE = np.logspace(5, 9, 161)
STAGE1_POLES = [200e6 - 4e6 * setting for setting in range(31)]
STAGE2_POLES = [150e6 - 8e6 * code for code in range(13)]
EDGES_MHZ = {0: 109.86, 5: 86.80, 6: 104.10, 11: 82.52, 17: 77.10, 18: 88.78, 23: 70.14, 24: 66.28, 29: 45.70,
             30: 41.17}


def test_band_edges_pair_each_setting_with_its_stage_records():
    first = {setting: stage_record(1.0, pole, DENSE) for setting, pole in enumerate(STAGE1_POLES)}
    second = {code: stage_record(1.0, pole, DENSE) for code, pole in enumerate(STAGE2_POLES)}
    edges = band_edges(first, second)
    assert sorted(edges) == list(range(31))
    for setting, edge in EDGES_MHZ.items():
        assert edges[setting] / 1e6 == pytest.approx(edge, rel=0.01)


def test_band_edges_of_records_on_different_sweeps_fail():
    first = {setting: stage_record(1.0, pole) for setting, pole in enumerate(STAGE1_POLES)}
    second = {code: stage_record(1.0, pole) for code, pole in enumerate(STAGE2_POLES)}
    second[12] = dict(second[12], frequency=second[12]["frequency"] * 1.01)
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


# offset loop
LOOP_FREQUENCY = np.logspace(1, 6, 101)


def loop_gain(dc_gain, unity, frequency=LOOP_FREQUENCY):
    """A one-pole loop of the given DC gain that crosses 1 at unity."""
    pole = unity / math.sqrt(dc_gain**2 - 1)
    return dc_gain / (1 + 1j * frequency / pole)


@pytest.mark.parametrize("dc_gain, unity", [(140.0, 1.68e3), (300.0, 4.2e3), (30.0, 9e3)])
def test_crossover_of_one_pole(dc_gain, unity):
    assert crossover(LOOP_FREQUENCY, loop_gain(dc_gain, unity)) == pytest.approx(unity, rel=1e-3)


def test_closed_loop_corner_sits_at_the_crossover():
    loop = loop_gain(140.0, 1.68e3)
    closed = 31.6 * np.abs(1 / (1 + loop))
    assert high_pass_corner(LOOP_FREQUENCY, closed) == pytest.approx(crossover(LOOP_FREQUENCY, loop), rel=0.03)


def test_positive_feedback_has_no_crossover():
    with pytest.raises(MeasureError, match="negative feedback"):
        crossover(LOOP_FREQUENCY, -loop_gain(140.0, 1.68e3))


@pytest.mark.parametrize("loop, message", [
    (loop_gain(1e4, 5e6), "cross 1"), (loop_gain(140.0, 1.68e3) / 500, "cross 1"),
    (np.zeros(101), "negative feedback")])
def test_loop_that_misses_1_fails(loop, message):
    with pytest.raises(MeasureError, match=message):
        crossover(LOOP_FREQUENCY, loop)


@pytest.mark.parametrize("corner", [1.7e3, 4.2e3, 9.5e3])
def test_high_pass_corner_of_one_zero(corner):
    ratio = LOOP_FREQUENCY / corner
    gain = 31.6 * ratio / np.sqrt(1 + ratio**2)
    # 3 dB down, not a factor of two in power, and the 1 MHz gain itself sits a hair under the top;
    # at 20 points a decade the interpolation stays within 0.3%
    level = 1 / math.sqrt(1 + (corner / 1e6) ** 2)
    expected = corner / math.sqrt(10 ** 0.3 / level**2 - 1)
    assert high_pass_corner(LOOP_FREQUENCY, gain) == pytest.approx(expected, rel=3e-3)


def test_flat_closed_loop_fails():
    with pytest.raises(MeasureError, match="3 dB"):
        high_pass_corner(LOOP_FREQUENCY, np.full(101, 31.6))


def test_closed_loop_record_without_1mhz_fails():
    with pytest.raises(MeasureError, match="misses"):
        high_pass_corner(LOOP_FREQUENCY[:90], np.abs(1 / (1 + loop_gain(140.0, 1.68e3, LOOP_FREQUENCY[:90]))))


def test_loop_bench_breaks_the_loop_at_every_setting():
    lines = loop_control({"tail": ["x1", "x2"]})
    setting = block(lines, "* setting 17")
    assert setting[1:7] == pin_lines(2, 5)
    assert "let loop = -(v(outp) - v(outn)) / (v(senp) - v(senn))" in setting
    assert "wrdata dcoc_loop_17.txt loop_re loop_im" in setting
    assert ("let i_tail1_c17 = abs(@n.xdut.xs1.x1.nsg13_lv_nmos[ids]) + abs(@n.xdut.xs1.x2.nsg13_lv_nmos[ids])"
            in setting)
    assert "let i_tail2p_c17 = @n.xdut.xs2.xmtp.nsg13_lv_nmos[ids]" in setting
    assert sum(line.startswith("wrdata dcoc_loop_") for line in lines) == 31
    assert not any("vdcoc" in line for line in lines)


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


def test_gain_error_needs_equal_settings():
    with pytest.raises(MeasureError):
        gain_error([0.0, 6.0], [0.0])


# settings
@pytest.mark.parametrize("coarse, fine, setting", [
    (0, 0, 0), (0, 5, 5), (0, 7, 5), (1, 0, 6), (2, 5, 17), (3, 0, 18), (4, 5, 29), (4, 7, 29), (5, 0, 30),
    (5, 3, 30), (6, 0, 30), (7, 7, 30)])
def test_setting_of_the_pins(coarse, fine, setting):
    assert setting_of(coarse, fine) == setting


@pytest.mark.parametrize("setting, codes", [
    (0, (0, 0)), (5, (0, 5)), (6, (1, 0)), (11, (1, 5)), (12, (2, 0)), (17, (2, 5)), (18, (3, 0)), (23, (3, 5)),
    (24, (3, 6)), (29, (3, 11)), (30, (3, 12))])
def test_stage_codes_of_a_setting(setting, codes):
    assert stage_codes(setting) == codes


def test_pins_of_a_setting():
    assert [pins_of(setting) for setting in (0, 5, 6, 17, 24, 29, 30)] == [
        (0, 0), (0, 5), (1, 0), (2, 5), (4, 0), (4, 5), (5, 0)]


def test_compared_pins_cover_every_setting_and_every_g_code():
    assert sorted({setting_of(*pins) for pins in PINS}) == list(range(31))
    assert all((coarse, 0) in PINS for coarse in range(8))
    assert len(PINS) == len(set(PINS))
    assert BAND_PINS == (5, 0)


def test_thermometer_lines():
    assert levels(0, 3) == [False, False, False]
    assert levels(1, 3) == [True, False, False]
    assert levels(2, 3) == [True, True, False]
    assert levels(5, 3) == [True, True, True]
    assert levels(12, 12) == [True] * 12
    assert levels(7, 12) == [True] * 7 + [False] * 5


def test_pin_lines_put_the_high_bit_first():
    assert pin_lines(4) == ["alter vg2 dc = $high", "alter vg1 dc = 0", "alter vg0 dc = 0",
                            "alter vf2 dc = 0", "alter vf1 dc = 0", "alter vf0 dc = 0"]
    assert pin_lines(1, 6) == ["alter vg2 dc = 0", "alter vg1 dc = 0", "alter vg0 dc = $high",
                               "alter vf2 dc = $high", "alter vf1 dc = $high", "alter vf0 dc = 0"]


def block(lines, start, end="destroy all"):
    """The lines of one setting in a control block, from its label to its cleanup."""
    first = lines.index(start)
    return lines[first:lines.index(end, first)]


def test_stage1_bench_drives_both_stages_at_each_setting():
    lines = stage1_control({"tail": ["xm1", "xm2"]})
    # 17 dB is stage 1 at code 2 and stage 2 at 5 dB
    setting = block(lines, "* setting 17")
    assert [line for line in setting if line.startswith("alter vsw")] == [
        "alter vsw0 dc = $high", "alter vsw1 dc = $high", "alter vsw2 dc = 0"]
    assert [line for line in setting if line.startswith("alter vs2w")] == (
        [f"alter vs2w{line} dc = $high" for line in range(5)] + [f"alter vs2w{line} dc = 0" for line in range(5, 12)])
    assert "wrdata s1_noise_17.txt inoise_spectrum gain" in setting
    assert not any("s1_dc_" in line for line in setting)
    # the transfer of each stage-1 code is taken with stage 2 at 0 dB
    assert [line for line in lines if line.startswith("wrdata s1_dc_")] == [
        f"wrdata s1_dc_{code}.txt vin vout" for code in range(4)]
    assert "wrdata s1_dc_3.txt vin vout" in block(lines, "* setting 18")
    assert sum(line.startswith("wrdata s1_noise_") for line in lines) == 31


def test_stage2_bench_drives_twelve_lines():
    lines = stage2_control()
    setting = block(lines, "* setting 7")
    assert [line for line in setting if line.startswith("alter")] == (
        [f"alter vsw{line} dc = $high" for line in range(7)] + [f"alter vsw{line} dc = 0" for line in range(7, 12)])
    assert "wrdata s2_dc_7.txt vin vout" in setting
    assert sum(line.startswith("wrdata s2_noise_") for line in lines) == 13


def test_model_and_channel_run_the_same_analyses():
    model, channel = comparison_control("model"), comparison_control("channel")
    assert [line.replace("model", "channel") for line in model] == channel
    assert "print channel_g2f7_db" not in channel
    assert "print channel_g4f7_db" in channel
    assert sum(line.startswith("ac lin 1 1meg 1meg") for line in channel) == len(PINS)
    # bandwidth and noise at G = 5, F = 0
    start = channel.index("ac dec 40 1meg 1g")
    assert channel[start - 6:start] == pin_lines(5, 0)
    # the offset loop closes only after the last noise run, and stays at G = 5, F = 0
    closing = channel.index("alter vdcoc dc = $high")
    assert closing > max(index for index, line in enumerate(channel) if line.startswith("noise"))
    assert not any(line.startswith("alter vg") or line.startswith("alter vf") for line in channel[closing:])
    assert channel[closing + 1] == "ac dec 20 10 1meg"
    assert "wrdata channel_high_pass.txt gain" in channel[closing:]


# bias and records
def test_dead_tail_fails():
    values = {"i_tail1_c0": 5e-4, "i_tail2p_c0": 8e-4, "i_tail2n_c0": 1e-9}
    with pytest.raises(MeasureError, match="i_tail2n_c0"):
        check_tails(values, list(values))
    check_tails({"i_tail1_c3": 5e-4}, ["i_tail1_c3"])


def write_transfer(path, gain, k):
    vin, vout = sweep(gain, k)
    write_table(path, {"v-sweep": vin, "vin": vin, "vout": vout})


def test_stage_terms_from_records(tmp_path):
    write_transfer(tmp_path / "s2_dc_4.txt", 4.0, -1.1)
    record = stage_record(4.0, 50e6, white=1.4e-17, flicker=7e-12)
    terms, pole = stage_terms(tmp_path, "s2", 2, 4, record, 40e6)
    assert sorted(terms) == ["a2_4", "k2_4", "nf2_4", "nw2_4"]
    assert terms["a2_4"] == pytest.approx(4.0, rel=1e-4)
    assert pole == pytest.approx(50e6, rel=1e-3)
    assert terms["k2_4"] == pytest.approx(-1.1, rel=1e-4)
    assert terms["nw2_4"] == pytest.approx(1.4e-17, rel=1e-6, abs=0)
    assert terms["nf2_4"] == pytest.approx(7e-12, rel=1e-6, abs=0)


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        stage_terms(tmp_path, "s2", 2, 0, stage_record(4.0, 50e6), 40e6)


# Records of a whole fit, each value telling where it came from. Stage 1's record at setting s has
# the pole 200 - 4s MHz, and a gain of 2^code (1 + 0.01 k) and white noise (1 + k) 1e-18 V^2/Hz,
# which are those of its own code only at k = 0. Stage 2's setting k has the gain 1 + k / 4, the
# pole 150 - 8k MHz, white noise (20 + k) 1e-18 V^2/Hz and the cubic term -k / 10. The offset
# loop at setting s crosses 1 at 1 + 0.1 s kHz.
def write_fit_records(folder):
    for setting in range(31):
        code1, code2 = stage_codes(setting)
        record = stage_record(2.0**code1 * (1 + 0.01 * code2), 200e6 - 4e6 * setting, white=(1 + code2) * 1e-18,
                              flicker=(1 + code1) * 1e-12)
        write_table(folder / f"s1_noise_{setting}.txt", record)
    for code in range(4):
        write_transfer(folder / f"s1_dc_{code}.txt", 2.0**code, 0.5 * code)
    for code in range(13):
        record = stage_record(1 + code / 4, 150e6 - 8e6 * code, white=(20 + code) * 1e-18, flicker=3e-12)
        write_table(folder / f"s2_noise_{code}.txt", record)
        write_transfer(folder / f"s2_dc_{code}.txt", 1 + code / 4, -code / 10)
    for setting in range(31):
        loop = loop_gain(200.0, 1e3 + 100 * setting)
        write_table(folder / f"dcoc_loop_{setting}.txt",
                    {"frequency": LOOP_FREQUENCY, "loop_re": loop.real, "loop_im": loop.imag})


def test_fit_takes_each_parameter_from_its_own_record(tmp_path):
    write_fit_records(tmp_path)
    values = fit(tmp_path)
    assert sorted(values) == sorted(PARAMETERS)
    for setting in (0, 5, 6, 17, 18, 24, 30):
        assert values[f"fp1_{setting}"] == pytest.approx(200e6 - 4e6 * setting, rel=1e-3)
    for code in range(4):
        assert values[f"a1_{code}"] == pytest.approx(2.0**code, rel=1e-4)
        assert values[f"k1_{code}"] == pytest.approx(0.5 * code, rel=1e-4, abs=1e-9)
        assert values[f"nw1_{code}"] == pytest.approx(1e-18, rel=1e-6, abs=0)
        assert values[f"nf1_{code}"] == pytest.approx((1 + code) * 1e-12, rel=1e-6, abs=0)
    for code in (0, 1, 6, 11, 12):
        assert values[f"a2_{code}"] == pytest.approx(1 + code / 4, rel=1e-4)
        assert values[f"fp2_{code}"] == pytest.approx(150e6 - 8e6 * code, rel=1e-3)
        assert values[f"k2_{code}"] == pytest.approx(-code / 10, rel=1e-4, abs=1e-9)
        assert values[f"nw2_{code}"] == pytest.approx((20 + code) * 1e-18, rel=1e-6, abs=0)
    for setting in (0, 5, 17, 30):
        assert values[f"fhp_{setting}"] == pytest.approx(1e3 + 100 * setting, rel=1e-3)


def test_fit_without_a_loop_record_fails(tmp_path):
    write_fit_records(tmp_path)
    (tmp_path / "dcoc_loop_30.txt").unlink()
    with pytest.raises(MeasureError, match="dcoc_loop_30"):
        fit(tmp_path)


def test_fit_without_a_stage1_setting_fails(tmp_path):
    write_fit_records(tmp_path)
    (tmp_path / "s1_noise_23.txt").unlink()
    with pytest.raises(MeasureError, match="s1_noise_23"):
        fit(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_fit_records(tmp_path)
    path = tmp_path / "s2_noise_12.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="cannot read"):
        fit(tmp_path)


def test_model_card(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(PARAMETERS)}
    write_parameters(tmp_path / "p.spice", values, "tt")
    lines = (tmp_path / "p.spice").read_text().splitlines()
    assert lines[1] == ".model clugain_fit clugain"
    assert lines[2] == "+ a1_0=1.000000000e+00"
    assert "+ fp1_30=" in "\n".join(lines) and "+ nf2_12=" in "\n".join(lines)
    assert "+ fhp_30=" in "\n".join(lines)
    assert len(lines) == 2 + 143
    del values["k2_11"]
    with pytest.raises(MeasureError, match="k2_11"):
        write_parameters(tmp_path / "p.spice", values, "tt")


def test_gain_table(tmp_path):
    pins = [(0, 3), (7, 7)]
    model = {"model_g0f3_db": 3.05, "model_g7f7_db": 30.1}
    channel = {"channel_g0f3_db": 3.0, "channel_g7f7_db": 30.25}
    write_gains(tmp_path / "gain.csv", pins, model, channel)
    lines = (tmp_path / "gain.csv").read_text().splitlines()
    assert lines[2:] == ["3,0,3,3.0500,3.0000,+0.0500", "30,7,7,30.1000,30.2500,-0.1500"]


def test_band_pole_of_a_stage_flat_over_the_band():
    # a zero at 100 MHz and poles at 400 MHz and 1 GHz: the gain rises above 60 MHz, and over
    # 1 to 40 MHz it is flat, so the pole goes to the top of the search
    zero = 1 + 1j * FREQUENCY / 100e6
    record = 1.0 * np.abs(zero / ((1 + 1j * FREQUENCY / 400e6) * (1 + 1j * FREQUENCY / 1e9)))
    gain, pole = band_pole(FREQUENCY, record, top=40e6)
    assert pole == pytest.approx(40e6 * 100, rel=1e-3)
    assert gain == pytest.approx(1.0, rel=1e-3)
