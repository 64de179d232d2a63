"""Verilog-A model of clugain: fitted from stage benches and the offset loop's gain at the corner, then held to the
transistor channel."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bias, stage1_points
from measure.records import MeasureError, environment, read_table, read_values, report
from measure.decks import bench_deck, run

FREQUENCY = 1e6
NOISE_LOW_HZ = 1e5
# The cubic term is matched where the HD3 row is judged: 400 mVppd at the stage's output.
# The DC sweep runs 10% past 800 mVppd, the top of the HD3 sweep, so that the sweep can compare
# the cubic with the transfer itself without extrapolating.
MATCH_PEAK_V = 0.2
SWEEP_PEAK_V = 0.44
SWEEP_POINTS = 81
# a stage flat across the channel's band gets its pole this many band edges up
FLAT_REACH = 100

STAGE1_CODES = range(4)
STAGE2_CODES = range(13)
SETTINGS = range(31)
STAGE1_LINES = 3
STAGE2_LINES = 12

# Every setting once (G = 0 to 4 with F = 0 to 5, then G = 5), the codes G = 6 and 7, and F past 5.
PINS = ([(coarse, fine) for coarse in range(5) for fine in range(6)]
        + [(5, 0), (6, 0), (7, 0), (4, 7), (7, 7)])
# bandwidth, noise and the offset loop's corner at 30 dB, the rows' setting
BAND_PINS = (5, 0)
# the offset loop's gain and the closed loop's high-pass, 10 Hz to 1 MHz
LOOP_SWEEP = "ac dec 20 10 1meg"

PARAMETERS = (
    [f"{name}1_{code}" for name in ("a", "k", "nw", "nf") for code in STAGE1_CODES]
    + [f"fp1_{setting}" for setting in SETTINGS]
    + [f"{name}2_{code}" for name in ("a", "fp", "k", "nw", "nf") for code in STAGE2_CODES]
    + [f"fhp_{setting}" for setting in SETTINGS]
)
MODEL_CARD = "clugain_fit"

PARAMETER_FILE = "model_params.spice"
RUN_FILE = "model_run.json"
GAIN_FILE = "model_gain.csv"
LOOP_COLUMNS = ["frequency", "loop_re", "loop_im"]
HIGH_PASS_COLUMNS = ["frequency", "gain"]


# settings

def setting_of(coarse, fine):
    """The channel's setting in dB for the codes G and F on the gain pins."""
    return min(6 * min(coarse, 5) + min(fine, 5), 30)


def stage_codes(setting):
    """Stage 1's code (6 dB steps) and stage 2's setting (1 dB steps) of a channel setting."""
    code1 = min(setting // 6, 3)
    return code1, setting - 6 * code1


def pins_of(setting):
    """The codes G and F that give a setting with F at most 5."""
    coarse = min(setting // 6, 5)
    return coarse, setting - 6 * coarse


# fits

def value_at(frequency, values, at):
    """Value at one frequency, interpolated in log frequency; the record must span it."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a frequency record must rise and hold at least two points")
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the record from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses {at:.3g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), values))


def gain_and_pole(frequency, gain):
    """Pole where the gain has fallen 3 dB from its 1 MHz value (log interpolation), and the gain
    that gives the 1 MHz value behind that pole."""
    frequency, gain = np.asarray(frequency, float), np.abs(np.asarray(gain, float))
    if np.any(gain <= 0):
        raise MeasureError("a gain in the record is zero")
    level = value_at(frequency, 20 * np.log10(gain), FREQUENCY)
    above = frequency > FREQUENCY
    decibels = 20 * np.log10(gain[above]) - level + 3.0
    below = np.nonzero(decibels < 0)[0]
    if not below.size or below[0] == 0:
        raise MeasureError("the gain does not fall by 3 dB within the record above 1 MHz")
    index = below[0]
    span = frequency[above][index - 1:index + 1]
    edge = decibels[index - 1:index + 1]
    share = edge[0] / (edge[0] - edge[1])
    pole = math.exp(math.log(span[0]) + share * math.log(span[1] / span[0]))
    return 10 ** (level / 20) * math.hypot(1, FREQUENCY / pole), pole


def one_pole_db(frequency, level_db, pole):
    """Magnitude in dB of a single pole that passes level_db at 1 MHz."""
    frequency = np.asarray(frequency, float)
    return level_db + 10 * np.log10((1 + (FREQUENCY / pole) ** 2) / (1 + (frequency / pole) ** 2))


def band_pole(frequency, gain, top=None):
    """Gain and pole of the single pole that fits the stage's magnitude in dB, least squares, over
    every point of the record from 1 MHz up to top (default the stage's own -3 dB frequency).
    With top at the channel's band edge, a stage that is not single-pole is right where the
    channel's bandwidth is decided rather than at its own -3 dB point.

    A stage that does not fall across the band (stage 1 at code 0, whose tails' capacitance lifts
    its gain above 60 MHz) gets its pole at the top of the search, FLAT_REACH times the band edge,
    which keeps it flat over the band."""
    frequency, gain = np.asarray(frequency, float), np.abs(np.asarray(gain, float))
    if np.any(gain <= 0):
        raise MeasureError("a gain in the record is zero")
    if top is None:
        top = gain_and_pole(frequency, gain)[1]
    level = value_at(frequency, 20 * np.log10(gain), FREQUENCY)
    band = (frequency >= FREQUENCY * (1 - 1e-9)) & (frequency <= top * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"fewer than three points between 1 MHz and {top:.3g} Hz to fit a pole to")
    decibels = 20 * np.log10(gain[band])

    def misfit(log_pole):
        return float(np.sum((one_pole_db(frequency[band], level, math.exp(log_pole)) - decibels) ** 2))

    low, high = math.log(top / 10), math.log(top * FLAT_REACH)
    found = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    if not found.success or found.x - low < 1e-3:
        raise MeasureError(f"no single pole fits the record between 1 MHz and {top:.3g} Hz")
    pole = math.exp(min(found.x, high))
    return 10 ** (level / 20) * math.hypot(1, FREQUENCY / pole), pole


def band_edge(frequency, first, second):
    """-3 dB frequency of two stage records in cascade."""
    return gain_and_pole(frequency, np.abs(np.asarray(first, float) * np.asarray(second, float)))[1]


def noise_terms(frequency, density):
    """White level (V^2/Hz) and flicker coefficient (V^2 at 1 Hz) from input noise in V/rtHz at 100 kHz and 1 MHz."""
    low = value_at(frequency, np.log(density), NOISE_LOW_HZ)
    high = value_at(frequency, np.log(density), FREQUENCY)
    power_low, power_high = math.exp(2 * low), math.exp(2 * high)
    flicker = (power_low - power_high) / (1 / NOISE_LOW_HZ - 1 / FREQUENCY)
    if flicker < 0:
        raise MeasureError("the input noise is lower at 100 kHz than at 1 MHz, which is no flicker shape")
    return power_high - flicker / FREQUENCY, flicker


def harmonic_ratio(transfer, amplitude, samples=1024):
    """First harmonic and signed ratio of third to first harmonic of transfer(amplitude cos t)."""
    angle = 2 * np.pi * np.arange(samples) / samples
    output = transfer(amplitude * np.cos(angle))
    first = 2 * np.mean(output * np.cos(angle))
    third = 2 * np.mean(output * np.cos(3 * angle))
    return first, third / first


def cubic_term(vin, vout, peak=MATCH_PEAK_V):
    """k of y = a (x + k x^3) that gives the DC transfer's own HD3 for the input tone that the
    small-signal gain maps to peak volts, which is how the hd3 bench sets its tone.

    The transfer is read through a cubic spline of the sweep. A polynomial fit of the whole sweep
    is not used because the knee where the pairs reach triode spoils it (doc/design_notes.rst,
    Model).
    """
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.size < 11:
        raise MeasureError("a DC transfer needs at least 11 points")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the DC transfer's input must rise")
    transfer = CubicSpline(vin, vout)
    slope = float(transfer(0.0, 1))
    if slope <= 0:
        raise MeasureError("the DC transfer is inverted or dead")
    amplitude = peak / slope
    if amplitude > min(-vin[0], vin[-1]):
        raise MeasureError(f"the DC transfer does not reach {2e3 * peak:.0f} mVppd at the output")
    _, ratio = harmonic_ratio(transfer, amplitude)
    return 4 * ratio / (amplitude**2 * (1 - 3 * ratio))


def crossover(frequency, loop):
    """Unity-gain frequency of a loop gain record (complex), log interpolated. The loop must be
    negative feedback (positive real gain) and above 1 at the bottom of the record."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a frequency record must rise and hold at least two points")
    if not loop[0].real > 0:
        raise MeasureError(f"the offset loop's gain at {frequency[0]:.3g} Hz is {loop[0]:.3g}, "
                           "which is no negative feedback")
    magnitude = np.log(np.maximum(np.abs(loop), 1e-300))
    below = np.nonzero(magnitude <= 0)[0]
    if not below.size or below[0] == 0:
        raise MeasureError(f"the offset loop's gain does not cross 1 between {frequency[0]:.3g} and "
                           f"{frequency[-1]:.3g} Hz")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))


def high_pass_corner(frequency, gain):
    """Frequency below 1 MHz where the gain has fallen 3 dB from its 1 MHz value, the nearest
    such crossing to 1 MHz, log interpolated."""
    frequency, gain = np.asarray(frequency, float), np.abs(np.asarray(gain, float))
    if np.any(gain <= 0):
        raise MeasureError("a gain in the record is zero")
    level = value_at(frequency, 20 * np.log10(gain), FREQUENCY)
    under = frequency <= FREQUENCY * (1 + 1e-9)
    decibels = 20 * np.log10(gain[under]) - level + 3.0
    below = np.nonzero(decibels < 0)[0]
    if not below.size:
        raise MeasureError("the gain does not fall by 3 dB within the record below 1 MHz")
    index = below[-1]
    span = frequency[under][index:index + 2]
    edge = decibels[index:index + 2]
    share = edge[0] / (edge[0] - edge[1])
    return math.exp(math.log(span[0]) + share * math.log(span[1] / span[0]))


def gain_error(model_db, channel_db):
    """Worst |model - channel| over the settings, in dB."""
    if len(model_db) != len(channel_db) or not model_db:
        raise MeasureError("the model and the channel give different numbers of settings")
    return max(abs(model - channel) for model, channel in zip(model_db, channel_db))


# decks

def stage1_tail_probe(groups, instance):
    """ngspice expression for one stage-1 tail current, from the devices found by their nets."""
    return " + ".join(f"abs(@n.{instance}.{name}.nsg13_lv_nmos[ids])" for name in groups["tail"])


def levels(code, lines):
    """High or low for each switch line of a thermometer code, lowest line first."""
    return [code > line for line in range(lines)]


def line_lines(source, code, lines):
    """alter lines that put a thermometer code on the sources of one stage's switch lines."""
    return [f"alter {source}{line} dc = {'$high' if high else 0}" for line, high in enumerate(levels(code, lines))]


def analyses(prefix, output, record, transfer=None):
    """Noise sweep (gain, pole and input noise) and, where transfer names the code, the DC transfer."""
    lines = [
        f"noise v({output}p, {output}n) vdiff dec 10 100k 1g",
        "setplot previous",
        "let gain = onoise_spectrum / inoise_spectrum",
        f"wrdata {prefix}_noise_{record}.txt inoise_spectrum gain",
    ]
    if transfer is not None:
        # point 10 of the noise sweep is 1 MHz
        lines += [
            f"let reach = {SWEEP_PEAK_V} / gain[10]",
            "set reach = $&reach",
            f"let step = $reach / {(SWEEP_POINTS - 1) // 2}",
            "set step = $&step",
            "dc vdiff -$reach $reach $step",
            "let vin = v(inp) - v(inn)",
            f"let vout = v({output}p) - v({output}n)",
            f"wrdata {prefix}_dc_{transfer}.txt vin vout",
        ]
    return lines


def stage2_tail_lines(suffix, instance="xs2"):
    return [f"let i_tail2p_{suffix} = @n.{instance}.xmtp.nsg13_lv_nmos[ids]",
            f"let i_tail2n_{suffix} = @n.{instance}.xmtn.nsg13_lv_nmos[ids]"]


def stage1_tails():
    return [f"{kind}_c{setting}" for setting in SETTINGS for kind in ("i_tail1", "i_tail2p", "i_tail2n")]


def stage2_tails():
    return [f"{kind}_c{code}" for code in STAGE2_CODES for kind in ("i_tail2p", "i_tail2n")]


def stage1_control(groups):
    """Stage 1 at every setting, loaded by stage 2 at the setting's own stage-2 code; the DC
    transfer of each stage-1 code is taken where stage 2 is at 0 dB."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    tail = stage1_tail_probe(groups, "xs1")
    for setting in SETTINGS:
        code1, code2 = stage_codes(setting)
        lines.append(f"* setting {setting}")
        lines += line_lines("vsw", code1, STAGE1_LINES) + line_lines("vs2w", code2, STAGE2_LINES)
        lines += analyses("s1", "o1", setting, code1 if code2 == 0 else None)
        lines += [f"let i_tail1_c{setting} = {tail}", *stage2_tail_lines(f"c{setting}"),
                  f"print i_tail1_c{setting} i_tail2p_c{setting} i_tail2n_c{setting}", "destroy all"]
    return lines + [".endc"]


def stage2_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    for code in STAGE2_CODES:
        lines.append(f"* setting {code}")
        lines += line_lines("vsw", code, STAGE2_LINES)
        lines += analyses("s2", "out", code, code)
        lines += [*stage2_tail_lines(f"c{code}"), f"print i_tail2p_c{code} i_tail2n_c{code}", "destroy all"]
    return lines + [".endc"]


def pin_lines(coarse, fine=0):
    """alter lines that put the codes G and F on the gain pins, G2 and F2 first."""
    return [f"alter v{kind}{pin} dc = {'$high' if code >> pin & 1 else 0}"
            for kind, code in (("g", coarse), ("f", fine)) for pin in (2, 1, 0)]


def gain_name(side, coarse, fine):
    return f"{side}_g{coarse}f{fine}_db"


def comparison_control(side, pins=PINS):
    """The analyses that the model and the transistor channel share: the gain at 1 MHz at every
    pin setting, then bandwidth and noise at BAND_PINS, all with the offset loop open, and last
    the high-pass of the closed loop at BAND_PINS. Figures and records are named after side."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    for coarse, fine in pins:
        name = gain_name(side, coarse, fine)
        lines += pin_lines(coarse, fine)
        lines += ["ac lin 1 1meg 1meg", f"let {name} = db((v(outp) - v(outn)) / (v(inp) - v(inn)))", f"print {name}"]
    lines += pin_lines(*BAND_PINS)
    lines += bandwidth_lines(side)
    # a noise run at one frequency leaves its spectrum as the current plot
    lines += ["noise v(outp, outn) vdiff lin 1 1meg 1meg",
              f"let {side}_vn_1mhz_nv = inoise_spectrum * 1e9", f"print {side}_vn_1mhz_nv",
              "noise v(outp, outn) vdiff lin 1 10meg 10meg",
              f"let {side}_vn_10mhz_nv = inoise_spectrum * 1e9", f"print {side}_vn_10mhz_nv"]
    lines += ["alter vdcoc dc = $high", LOOP_SWEEP,
              "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
              f"wrdata {side}_high_pass.txt gain"]
    return lines + [".endc"]


def loop_control(groups):
    """The offset loop's gain at every setting, broken at the sense inputs, with the tail currents."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    tail = stage1_tail_probe(groups, "xdut.xs1")
    for setting in SETTINGS:
        lines.append(f"* setting {setting}")
        lines += pin_lines(*pins_of(setting))
        lines += [LOOP_SWEEP,
                  "let loop = -(v(outp) - v(outn)) / (v(senp) - v(senn))",
                  "let loop_re = real(loop)",
                  "let loop_im = imag(loop)",
                  f"wrdata dcoc_loop_{setting}.txt loop_re loop_im",
                  f"let i_tail1_c{setting} = {tail}", *stage2_tail_lines(f"c{setting}", "xdut.xs2"),
                  f"print i_tail1_c{setting} i_tail2p_c{setting} i_tail2n_c{setting}", "destroy all"]
    return lines + [".endc"]


def bandwidth_lines(prefix):
    """-3 dB frequency from the 1 MHz gain, in MHz, at the code already on the pins."""
    return [
        "ac dec 40 1meg 1g",
        "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        "meas ac gain_ref find gain at=1meg",
        "let corner = gain_ref - 3",
        "meas ac f3db when gain=corner fall=1",
        f"let {prefix}_f3db_mhz = f3db / 1e6",
        f"print {prefix}_f3db_mhz",
    ]


def bandwidth_error(model, channel):
    """|model - channel| of a bandwidth or a high-pass corner as a percentage of the channel's."""
    if not channel > 0 or not model > 0:
        raise MeasureError("a corner frequency is not positive")
    return 100 * abs(model - channel) / channel


def noise_error(model_nv, channel_nv):
    """Worst |model / channel| input noise in dB over the frequencies compared."""
    if len(model_nv) != len(channel_nv) or not model_nv:
        raise MeasureError("the model and the channel give different numbers of noise points")
    if min(model_nv) <= 0 or min(channel_nv) <= 0:
        raise MeasureError("an input noise density is not positive")
    return max(abs(20 * math.log10(model / channel)) for model, channel in zip(model_nv, channel_nv))


def model_deck(title, header, parameters, osdi, control, root):
    """A deck of the Verilog-A channel in the fixture, with the fitted model card."""
    return "\n".join([
        f"* {title}",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".include {header}",
        f".include {parameters}",
        f".include {(root / 'bench/model_va.sp').resolve()}",
        *control,
        ".end",
        "",
    ])


def write_parameters(path, values, corner):
    """The model card of the fitted values, one parameter a line."""
    missing = [name for name in PARAMETERS if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"no fitted value for {', '.join(missing)}")
    lines = [f"* clugain model parameters, generated at {corner} by model/fit.py", f".model {MODEL_CARD} clugain"]
    lines += [f"+ {name}={values[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# runs

def check_tails(values, names):
    """Every tail current printed by a block bench must reach half its design value."""
    dead = []
    for name in names:
        design = bias.HALF_DESIGN_A[name.rsplit("_c", 1)[0]]
        if not values[name] >= design:
            dead.append(f"{name} = {values[name]:.3g} A")
    if dead:
        raise MeasureError("bias is off: " + ", ".join(dead))


def stage_records(work, prefix, codes):
    return {code: read_table(work / f"{prefix}_noise_{code}.txt", ["frequency", "inoise_spectrum", "gain"])
            for code in codes}


def band_edges(first, second):
    """The channel's band edge at each setting, from the stage records in cascade: stage 1's record
    of that setting and stage 2's record of the setting's stage-2 code."""
    edges = {}
    for setting in first:
        one, two = first[setting], second[stage_codes(setting)[1]]
        if not np.array_equal(one["frequency"], two["frequency"]):
            raise MeasureError("the stage records were swept over different frequencies")
        edges[setting] = band_edge(one["frequency"], one["gain"], two["gain"])
    return edges


def stage_terms(work, prefix, stage, code, record, top):
    """Gain, cubic term and input noise of one stage at one of its codes, and the pole fitted from
    1 MHz up to top."""
    gain, pole = band_pole(record["frequency"], record["gain"], top)
    white, flicker = noise_terms(record["frequency"], record["inoise_spectrum"])
    transfer = read_table(work / f"{prefix}_dc_{code}.txt", ["vin", "vout"])
    terms = {f"a{stage}_{code}": gain, f"k{stage}_{code}": cubic_term(transfer["vin"], transfer["vout"]),
             f"nw{stage}_{code}": white, f"nf{stage}_{code}": flicker}
    return terms, pole


def fit(work):
    """Every model parameter from the block benches' records in work.

    Each pole is fitted up to the channel's band edge at the setting that it serves. Stage 1's
    pole is fitted at every setting, since stage 2's input loads it. Stage 2's setting k is fitted
    at channel setting 18 + k, with stage 1 at its top code, which is the one stage-1 code that
    every k meets and the one of the bandwidth row. The offset loop's corner at each setting is
    its loop gain's crossover."""
    first = stage_records(work, "s1", SETTINGS)
    second = stage_records(work, "s2", STAGE2_CODES)
    edges = band_edges(first, second)
    values = {}
    for setting in SETTINGS:
        record = first[setting]
        values[f"fp1_{setting}"] = band_pole(record["frequency"], record["gain"], edges[setting])[1]
    for code in STAGE1_CODES:
        terms, _ = stage_terms(work, "s1", 1, code, first[6 * code], edges[6 * code])
        values.update(terms)
    for code in STAGE2_CODES:
        terms, values[f"fp2_{code}"] = stage_terms(work, "s2", 2, code, second[code], edges[18 + code])
        values.update(terms)

    # The loop has one pole inside the band, so its closed-loop corner sits at the crossover to
    # within a few percent.
    for setting in SETTINGS:
        record = read_table(work / f"dcoc_loop_{setting}.txt", LOOP_COLUMNS)
        values[f"fhp_{setting}"] = crossover(record["frequency"], record["loop_re"] + 1j * record["loop_im"])
    return values


def write_gains(path, pins, model, channel):
    """The gain comparison at every pin setting as a table, for the record."""
    lines = ["# generated by model/fit.py: gain at 1 MHz, model against the transistor channel",
             "setting_db,coarse,fine,model_db,channel_db,difference_db"]
    for coarse, fine in pins:
        ours, theirs = model[gain_name("model", coarse, fine)], channel[gain_name("channel", coarse, fine)]
        lines.append(f"{setting_of(coarse, fine)},{coarse},{fine},{ours:.4f},{theirs:.4f},{ours - theirs:+.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    root = Path.cwd()
    work = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    corner = environment("SIGNOFF_CORNER")
    environment("SPICE_USERINIT_DIR")
    osdi = (root / "build/model/clugain.osdi").resolve()
    if not osdi.is_file():
        raise MeasureError(f"{osdi} is missing; run make model")
    work.mkdir(parents=True, exist_ok=True)

    # block benches
    groups = stage1_points.points(stage1_points.read_cell(netlist.read_text(), "clugain_stage1"))
    for name, title, control, tails in (
            ("model_stage1", "stage1 block bench", stage1_control(groups), stage1_tails()),
            ("model_stage2", "stage2 block bench", stage2_control(), stage2_tails()),
            ("model_dcoc", "offset loop gain", loop_control(groups), stage1_tails())):
        log = run(f"{name}.sp", work, bench_deck(f"clugain model, {title}", header, netlist,
                                                 (root / "bench" / name).with_suffix(".sp"), control))
        check_tails(read_values(log, tails), tails)

    # fit
    values = fit(work)
    parameters = work / PARAMETER_FILE
    write_parameters(parameters, values, corner)
    (work / RUN_FILE).write_text(json.dumps({
        "corner": corner, "vdd": float(environment("SIGNOFF_VDD")), "temp": float(environment("SIGNOFF_TEMP")),
        "header": str(header), "spiceinit": environment("SPICE_USERINIT_DIR"), "osdi": str(osdi),
        "parameters": str(parameters),
    }, indent=1) + "\n")

    # model, then the transistor channel that gave none of the parameters
    model_log = run("model_va.sp", work, model_deck("clugain model, gain and noise", header, parameters, osdi,
                                                    comparison_control("model"), root))
    channel_log = run("model_channel.sp", work, bench_deck("clugain model, the transistor channel", header, netlist,
                                                           (root / "bench/model_channel.sp").resolve(),
                                                           comparison_control("channel")))
    extras = ["vn_1mhz_nv", "vn_10mhz_nv", "f3db_mhz"]
    model = read_values(model_log, [gain_name("model", *pins) for pins in PINS]
                        + [f"model_{name}" for name in extras])
    channel = read_values(channel_log, [gain_name("channel", *pins) for pins in PINS]
                          + [f"channel_{name}" for name in extras] + list(bias.HALF_DESIGN_A))
    bias.check(channel)
    write_gains(work / GAIN_FILE, PINS, model, channel)

    model_db = [model[gain_name("model", *pins)] for pins in PINS]
    channel_db = [channel[gain_name("channel", *pins)] for pins in PINS]
    worst = max(range(len(PINS)), key=lambda index: abs(model_db[index] - channel_db[index]))
    noise_points = ["vn_1mhz_nv", "vn_10mhz_nv"]
    report(gain_err_max_db=gain_error(model_db, channel_db), gain_err_worst_setting_db=setting_of(*PINS[worst]),
           bw_err_pct=bandwidth_error(model["model_f3db_mhz"], channel["channel_f3db_mhz"]),
           noise_err_db=noise_error([model[f"model_{name}"] for name in noise_points],
                                    [channel[f"channel_{name}"] for name in noise_points]))
    for coarse in range(8):
        report(**{f"model_code{coarse}_db": model[gain_name("model", coarse, 0)],
                  f"channel_code{coarse}_db": channel[gain_name("channel", coarse, 0)]})
    report(**{f"{side}_{name}": figures[f"{side}_{name}"]
              for name in extras for side, figures in (("model", model), ("channel", channel))})

    # offset loop closed: the model's corner came from the loop gain, the channel's is measured here
    corners = {}
    for side in ("model", "channel"):
        record = read_table(work / f"{side}_high_pass.txt", HIGH_PASS_COLUMNS)
        corners[side] = high_pass_corner(record["frequency"], record["gain"])
    report(model_hp_err_pct=bandwidth_error(corners["model"], corners["channel"]), model_hp_khz=corners["model"] / 1e3,
           channel_hp_khz=corners["channel"] / 1e3, model_fhp_0_khz=values["fhp_0"] / 1e3,
           model_fhp_30_khz=values["fhp_30"] / 1e3)
    # named after the G code as the datasheet table reads them: both poles at 30 dB
    report(model_fp1_5_mhz=values["fp1_30"] / 1e6, model_fp2_2_mhz=values["fp2_12"] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError, ValueError) as error:
        sys.exit(f"model: {error}")
