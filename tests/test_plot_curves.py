import numpy as np
import pytest

from curves import plot_curves
from measure.records import MeasureError

from helpers import write_table

BIAS_LOG = "i_tail1 = 5e-4\ni_tail2p = 8e-4\ni_tail2n = 8e-4\n"
CELLS = ("* The cells of bench x\n* clugain_stage1, extracted by Magic\n.subckt clugain_stage1 a\n* mirror\n.ends\n"
         "* clugain_bias\n.subckt clugain_bias a\n.ends\n")


def run_folder(path, cells=CELLS):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(cells)
    return path


# sources

def test_source_follows_the_cell_headings(tmp_path):
    folder = run_folder(tmp_path / "tt")
    assert plot_curves.cell_sources(folder) == {"clugain_stage1": "extracted", "clugain_bias": "schematic"}
    assert plot_curves.source_text([folder]) == "stage 1 extracted, other blocks schematic"


def test_all_schematic_runs_say_so(tmp_path):
    folder = run_folder(tmp_path / "tt", CELLS.replace(", extracted by Magic", ""))
    assert plot_curves.source_text([folder]) == "schematic"


def test_runs_of_different_netlists_are_refused(tmp_path):
    first = run_folder(tmp_path / "tt")
    second = run_folder(tmp_path / "ss_hot", CELLS.replace(", extracted by Magic", ""))
    with pytest.raises(MeasureError, match="different netlists"):
        plot_curves.source_text([first, second])


def test_a_run_without_cells_is_refused(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError, match="cells.spice: no such file"):
        plot_curves.source_text([tmp_path / "tt"])


# gain and noise

def response_runs(tmp_path, corners=("tt", "ss_hot"), skip=None):
    frequency = np.logspace(5, 9, 161)
    for corner in corners:
        folder = run_folder(tmp_path / corner)
        (folder / "run.log").write_text(BIAS_LOG + "f3db_mhz = 40.36\n")
        for code in range(8):
            if (corner, code) == skip:
                continue
            gain = plot_curves.NOMINAL_DB[code] - 10 * np.log10(1 + (frequency / 40e6) ** 2)
            write_table(folder / f"response_code{code}.txt", {"frequency": frequency, "gain": gain})
    return tmp_path


def test_response_plot_is_small(tmp_path):
    runs = response_runs(tmp_path / "runs")
    output = tmp_path / "gain.png"
    plot_curves.main(["response", str(runs), str(output), "--corners", "tt,ss_hot", "--command", "signoff run x"])
    assert 10_000 < output.stat().st_size < 150_000


def test_response_plot_needs_every_code(tmp_path):
    runs = response_runs(tmp_path / "runs", skip=("ss_hot", 6))
    with pytest.raises(MeasureError, match="response_code6.txt: no such file"):
        plot_curves.plot_response(runs, ["tt", "ss_hot"], tmp_path / "gain.png", "x")


def test_response_plot_needs_every_corner(tmp_path):
    runs = response_runs(tmp_path / "runs", corners=("tt",))
    with pytest.raises(MeasureError, match="ss_hot: no such run folder"):
        plot_curves.plot_response(runs, ["tt", "ss_hot"], tmp_path / "gain.png", "x")


def test_noise_plot_refuses_a_garbled_spectrum(tmp_path):
    folder = run_folder(tmp_path / "runs" / "tt")
    (folder / "noise.txt").write_text("frequency vn\n1e3 1e-9\n1e6 x\n1e8 1e-9\n")
    with pytest.raises(MeasureError, match="cannot read"):
        plot_curves.plot_noise(tmp_path / "runs", ["tt"], tmp_path / "noise.png", "x")


def test_noise_plot_is_small(tmp_path):
    frequency = np.logspace(3, 8, 101)
    for corner in ("tt", "ss_hot"):
        folder = run_folder(tmp_path / "runs" / corner)
        write_table(folder / "noise.txt", {"frequency": frequency, "vn": 3e-9 * np.sqrt(1 + 1e5 / frequency)})
    output = tmp_path / "noise.png"
    plot_curves.plot_noise(tmp_path / "runs", ["tt", "ss_hot"], output, "x")
    assert 10_000 < output.stat().st_size < 150_000


# loop gains

def write_loop(folder, loop, dc_gain, second_pole):
    """A two-pole loop, recorded as both injections into a break with an ideal driver."""
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency
    gain = dc_gain / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * second_pole)))
    # driver output impedance zero: v_b = 1/(1+T), v_a = v_b - 1, i_b = 0 + tiny, i_a = 1 - i_b
    voltage_b = 1 / (1 + gain)
    current_b = np.full_like(gain, 1e-9)
    write_table(folder / f"{loop}_voltage.txt", {"frequency": frequency, "va_re": (voltage_b - 1).real,
                                                 "va_im": (voltage_b - 1).imag, "vb_re": voltage_b.real,
                                                 "vb_im": voltage_b.imag})
    write_table(folder / f"{loop}_current.txt", {"frequency": frequency, "ia_re": (1 - current_b).real,
                                                 "ia_im": (1 - current_b).imag, "ib_re": current_b.real,
                                                 "ib_im": current_b.imag})


def loop_runs(tmp_path, poles):
    """poles maps corner to the second pole of (loop1, loop2_floating, loop2_grounded)."""
    for corner, (first, floating, grounded) in poles.items():
        folder = run_folder(tmp_path / corner)
        (folder / "run.log").write_text(BIAS_LOG)
        write_loop(folder, "loop1", 300, first)
        write_loop(folder, "loop2_floating", 100, floating)
        write_loop(folder, "loop2_grounded", 100, grounded)
    return tmp_path


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_worst_corner_is_the_lowest_margin_in_either_order(order):
    margins = {"a": 60.0, "b": 55.0}
    assert plot_curves.worst_corner({corner: margins[corner] for corner in order}) == "b"


def test_loop_margins_take_the_worse_stage_2_load(tmp_path):
    # the lower second pole eats more margin: 1e7 against 1e9
    runs = loop_runs(tmp_path, {"tt": (1e9, 1e9, 1e7), "ss_hot": (1e7, 1e7, 1e9)})
    margins = plot_curves.loop_margins(runs)
    assert margins["tt"]["loop2"] == pytest.approx(margins["tt"]["loop2_grounded"])
    assert margins["ss_hot"]["loop2"] == pytest.approx(margins["ss_hot"]["loop2_floating"])
    assert margins["ss_hot"]["loop1"] < 70 < margins["tt"]["loop1"]
    assert plot_curves.worst_corner({corner: loops["loop1"] for corner, loops in margins.items()}) == "ss_hot"


def test_loop_plot_is_small(tmp_path):
    runs = loop_runs(tmp_path / "runs", {"tt": (1e9, 1e9, 1e9), "ff_cold_rwcs": (1e7, 1e8, 1e8)})
    output = tmp_path / "loops.png"
    plot_curves.plot_loops(runs, output, "x")
    assert 10_000 < output.stat().st_size < 150_000


def test_loop_plot_needs_tt(tmp_path):
    runs = loop_runs(tmp_path / "runs", {"ss_hot": (1e9, 1e9, 1e9)})
    with pytest.raises(MeasureError, match="no tt run folder"):
        plot_curves.plot_loops(runs, tmp_path / "loops.png", "x")


def test_a_dead_bias_voids_the_loop_plot(tmp_path):
    runs = loop_runs(tmp_path / "runs", {"tt": (1e9, 1e9, 1e9)})
    (runs / "tt" / "run.log").write_text("i_tail1 = 1e-9\ni_tail2p = 8e-4\ni_tail2n = 8e-4\n")
    with pytest.raises(MeasureError, match="bias is off"):
        plot_curves.plot_loops(runs, tmp_path / "loops.png", "x")


# start-up

def startup_record(folder, delay_us):
    time = np.arange(0, (delay_us + 25) * 1e-6, 10e-9)
    ibias_at = delay_us * 1e-6
    columns = {"time": time, "vdd": 1.08 * np.clip(time / 1e-6, 0, 1),
               "i_offered": 10e-6 * np.clip((time - ibias_at) / 1e-6, 0, 1),
               "i_ibias": 10e-6 * np.clip((time - ibias_at) / 1e-6, 0, 1)}
    for name, design in (("i_tail1", 0.5e-3), ("i_tail2p", 0.8e-3), ("i_tail2n", 0.8e-3)):
        columns[name] = design * (1 - np.exp(-np.clip(time - ibias_at - 0.5e-6, 0, None) / 0.2e-6))
    write_table(folder / "startup.txt", columns)


def test_startup_plot_is_small(tmp_path):
    for delay in (0, 20):
        startup_record(run_folder(tmp_path / "runs" / f"ss_cold_ibias_delay_us_{delay}"), delay)
    output = tmp_path / "startup.png"
    plot_curves.plot_startup(tmp_path / "runs", "ss_cold", [0, 20], output, "x")
    assert 10_000 < output.stat().st_size < 150_000


def test_startup_plot_needs_the_late_run(tmp_path):
    startup_record(run_folder(tmp_path / "runs" / "ss_cold_ibias_delay_us_0"), 0)
    with pytest.raises(MeasureError, match="ss_cold_ibias_delay_us_20: no such run folder"):
        plot_curves.plot_startup(tmp_path / "runs", "ss_cold", [0, 20], tmp_path / "startup.png", "x")


# mismatch

def mismatch_runs(tmp_path, gains, offset_mv=4.0):
    for corner, values in gains.items():
        for number, gain in enumerate(values, 1):
            folder = run_folder(tmp_path / f"{corner}_sample_{number}")
            offset = offset_mv * (-1) ** number
            (folder / "run.log").write_text(f"cm_err_mv = 1.5\nout_offset_mv = {offset}\ngain_db = {gain}\n")
    return tmp_path


def test_sample_gains_keep_the_corners_apart(tmp_path):
    # ss_hot is a prefix of ss_hot_rbcs, and must not take its samples
    runs = mismatch_runs(tmp_path, {"ss_hot": [29.0, 29.2, 28.8], "ss_hot_rbcs": [28.5, 28.7, 28.6]})
    gains, offsets = plot_curves.sample_values(runs, "ss_hot", 3)
    assert sorted(gains) == [28.8, 29.0, 29.2]
    assert list(offsets) == [-4.0, 4.0, -4.0]
    figures = plot_curves.summary(gains)
    assert figures["mean"] == pytest.approx(29.0)
    assert figures["sigma"] == pytest.approx(0.2)
    assert figures["lowest"] == pytest.approx(28.8)


def test_a_missing_sample_is_refused(tmp_path):
    runs = mismatch_runs(tmp_path, {"ss_hot": [29.0, 29.2, 28.8]})
    with pytest.raises(MeasureError, match="3 sample folders, not 4"):
        plot_curves.sample_values(runs, "ss_hot", 4)


def test_a_garbled_sample_is_refused(tmp_path):
    runs = mismatch_runs(tmp_path, {"ss_hot": [29.0, 29.2, 28.8]})
    (runs / "ss_hot_sample_2" / "run.log").write_text("gain_db = failed\n")
    with pytest.raises(MeasureError, match="not a number"):
        plot_curves.sample_values(runs, "ss_hot", 3)


def test_offset_is_referred_to_the_input_through_each_gain():
    figures = plot_curves.offset_summary([20.0, 20.0, 40.0], [10.0, -10.0, 100.0])
    assert figures["output_sigma_mv"] == pytest.approx(np.std([10, -10, 100], ddof=1))
    assert figures["input_sigma_mv"] == pytest.approx(np.std([1.0, -1.0, 1.0], ddof=1))
    assert figures["output_largest_mv"] == 100.0


def test_a_sample_without_its_offset_is_refused(tmp_path):
    runs = mismatch_runs(tmp_path, {"tt": [29.0, 29.2]})
    (runs / "tt_sample_1" / "run.log").write_text("cm_err_mv = 1.5\ngain_db = 29.0\n")
    with pytest.raises(MeasureError, match="out_offset_mv"):
        plot_curves.sample_values(runs, "tt", 2)


def test_mismatch_plot_is_small(tmp_path):
    generator = np.random.default_rng(5)
    runs = mismatch_runs(tmp_path / "runs", {"ss_hot": generator.normal(29, 0.15, 30),
                                             "ss_hot_rbcs": generator.normal(28.7, 0.15, 30)})
    output = tmp_path / "mismatch.png"
    plot_curves.plot_mismatch(runs, ["ss_hot", "ss_hot_rbcs"], 30, output, "x")
    assert 10_000 < output.stat().st_size < 150_000


def test_the_limit_is_crossed_where_flicker_falls_through_it():
    frequency = np.logspace(3, 8, 51)
    density = 2.5e-9 * np.sqrt(1 + 1e6 / frequency)
    level = 2.5e-9 * np.sqrt(1 + 1e6 / 1e5)
    assert plot_curves.crossing_frequency(frequency, density, level) == pytest.approx(1e5, rel=1e-3)
    with pytest.raises(MeasureError, match="never falls"):
        plot_curves.crossing_frequency(frequency, density, 1e-12)


# residual offset with the loop on

def residual_runs(tmp_path, offsets):
    for corner, values in offsets.items():
        for number, offset in enumerate(values, 1):
            folder = run_folder(tmp_path / f"{corner}_sample_{number}")
            (folder / "run.log").write_text(f"offset_code0_mv = 0.1\nresidual_mv = {offset}\noffset_mv = {abs(offset)}\n")
    return tmp_path


def test_residual_offset_keeps_its_sign(tmp_path):
    runs = residual_runs(tmp_path, {"ss_hot": [0.5, -1.2, 0.3], "ss_hot_rbcs": [9.0, 9.0, 9.0]})
    assert list(plot_curves.residual_values(runs, "ss_hot", 3)) == [0.5, -1.2, 0.3]


def test_a_missing_residual_sample_is_refused(tmp_path):
    runs = residual_runs(tmp_path, {"tt": [0.5, -1.2]})
    with pytest.raises(MeasureError, match="2 sample folders, not 3"):
        plot_curves.residual_values(runs, "tt", 3)


def test_residual_plot_is_small(tmp_path):
    generator = np.random.default_rng(7)
    runs = residual_runs(tmp_path / "runs", {"tt": generator.normal(0, 0.4, 30), "ss_hot": generator.normal(0, 0.5, 30)})
    output = tmp_path / "residual.png"
    plot_curves.plot_residual(runs, ["tt", "ss_hot"], 30, output, "x")
    assert 10_000 < output.stat().st_size < 150_000
