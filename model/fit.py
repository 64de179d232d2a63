"""Verilog-A model of clugain: fitted from stage benches at the corner, then held to the transistor channel."""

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
# channel codes 4 and 5 hold stage 1 at its code 3 and only give its pole under stage 2's gain
STAGE1_POLE_CODES = range(6)
STAGE2_CODES = range(3)
CHANNEL_CODES = range(8)

PARAMETERS = (
    [f"a1_{code}" for code in STAGE1_CODES] + [f"a2_{code}" for code in STAGE2_CODES]
    + [f"fp1_{code}" for code in STAGE1_POLE_CODES] + [f"fp2_{code}" for code in STAGE2_CODES]
    + [f"k1_{code}" for code in STAGE1_CODES] + [f"k2_{code}" for code in STAGE2_CODES]
    + [f"nw1_{code}" for code in STAGE1_CODES] + [f"nf1_{code}" for code in STAGE1_CODES]
    + [f"nw2_{code}" for code in STAGE2_CODES] + [f"nf2_{code}" for code in STAGE2_CODES]
)

PARAMETER_FILE = "model_params.spice"
RUN_FILE = "model_run.json"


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


def gain_error(model_db, channel_db):
    """Worst |model - channel| over the codes, in dB."""
    if len(model_db) != len(channel_db) or not model_db:
        raise MeasureError("the model and the channel give different numbers of codes")
    return max(abs(model - channel) for model, channel in zip(model_db, channel_db))


# decks

def stage1_tail_probe(groups, instance):
    """ngspice expression for one stage-1 tail current, from the devices found by their nets."""
    return " + ".join(f"abs(@n.{instance}.{name}.nsg13_lv_nmos[ids])" for name in groups["tail"])


def levels(code, lines):
    """High or low for each switch line of a thermometer code, lowest line first."""
    return [code > line for line in range(lines)]


def analyses(prefix, output, code, reach_code):
    """Noise sweep (gain, pole and input noise) and, for a stage's own codes, the DC transfer."""
    lines = [
        f"noise v({output}p, {output}n) vdiff dec 10 100k 1g",
        "setplot previous",
        "let gain = onoise_spectrum / inoise_spectrum",
        f"wrdata {prefix}_noise_{code}.txt inoise_spectrum gain",
    ]
    if reach_code:
        # point 10 of the noise sweep is 1 MHz
        lines += [
            f"let reach = {SWEEP_PEAK_V} / gain[10]",
            "set reach = $&reach",
            f"let step = $reach / {(SWEEP_POINTS - 1) // 2}",
            "set step = $&step",
            "dc vdiff -$reach $reach $step",
            "let vin = v(inp) - v(inn)",
            f"let vout = v({output}p) - v({output}n)",
            f"wrdata {prefix}_dc_{code}.txt vin vout",
        ]
    return lines


def stage1_control(groups):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    tail = stage1_tail_probe(groups, "xs1")
    for code in STAGE1_POLE_CODES:
        stage1_lines = levels(min(code, 3), 3)
        stage2_lines = levels(max(code - 3, 0), 2)
        lines.append(f"* code {code}")
        for line, high in enumerate(stage1_lines):
            lines.append(f"alter vsw{line} dc = {'$high' if high else 0}")
        for line, high in enumerate(stage2_lines):
            lines.append(f"alter vs2w{line} dc = {'$high' if high else 0}")
        lines += analyses("s1", "o1", code, code in STAGE1_CODES)
        lines += [
            f"let i_tail1_c{code} = {tail}",
            f"let i_tail2p_c{code} = @n.xs2.xmtp.nsg13_lv_nmos[ids]",
            f"let i_tail2n_c{code} = @n.xs2.xmtn.nsg13_lv_nmos[ids]",
            f"print i_tail1_c{code} i_tail2p_c{code} i_tail2n_c{code}",
            "destroy all",
        ]
    return lines + [".endc"]


def stage2_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    for code in STAGE2_CODES:
        lines.append(f"* code {code}")
        for line, high in enumerate(levels(code, 2)):
            lines.append(f"alter vsw{line} dc = {'$high' if high else 0}")
        lines += analyses("s2", "out", code, True)
        lines += [
            f"let i_tail2p_c{code} = @n.xs2.xmtp.nsg13_lv_nmos[ids]",
            f"let i_tail2n_c{code} = @n.xs2.xmtn.nsg13_lv_nmos[ids]",
            f"print i_tail2p_c{code} i_tail2n_c{code}",
            "destroy all",
        ]
    return lines + [".endc"]


def gate_lines(code):
    """alter lines that put a code on the gain pins, G2 first."""
    return [f"alter vg{pin} dc = {'$high' if code >> pin & 1 else 0}" for pin in (2, 1, 0)]


def model_control():
    lines = [".control", "let high = @vdd[dc]", "set high = $&high"]
    for code in CHANNEL_CODES:
        lines += gate_lines(code)
        lines += ["ac lin 1 1meg 1meg",
                  f"let model_code{code}_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                  f"print model_code{code}_db"]
    lines += gate_lines(5)
    lines += bandwidth_lines("model")
    lines += ["noise v(outp, outn) vdiff lin 1 1meg 1meg",
              "let model_vn_1mhz_nv = inoise_spectrum * 1e9", "print model_vn_1mhz_nv",
              "noise v(outp, outn) vdiff lin 1 10meg 10meg",
              "let model_vn_10mhz_nv = inoise_spectrum * 1e9", "print model_vn_10mhz_nv", ".endc"]
    return lines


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


def bandwidth_error(model_mhz, channel_mhz):
    """|model - channel| bandwidth as a percentage of the channel's."""
    if not channel_mhz > 0 or not model_mhz > 0:
        raise MeasureError("a bandwidth is not positive")
    return 100 * abs(model_mhz - channel_mhz) / channel_mhz


def noise_error(model_nv, channel_nv):
    """Worst |model / channel| input noise in dB over the frequencies compared."""
    if len(model_nv) != len(channel_nv) or not model_nv:
        raise MeasureError("the model and the channel give different numbers of noise points")
    if min(model_nv) <= 0 or min(channel_nv) <= 0:
        raise MeasureError("an input noise density is not positive")
    return max(abs(20 * math.log10(model / channel)) for model, channel in zip(model_nv, channel_nv))


def model_deck(title, header, parameters, osdi, control, root):
    """A deck of the Verilog-A channel in the fixture, with the fitted parameter file."""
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
    missing = [name for name in PARAMETERS if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"no fitted value for {', '.join(missing)}")
    lines = [f"* clugain model parameters fitted at {corner} by model/fit.py"]
    lines += [f".param {name} = {values[name]:.9e}" for name in PARAMETERS]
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
    """The channel's band edge at each of its codes 0 to 5, from the stage records in cascade:
    stage 1's record of a channel code and stage 2's record of its own code."""
    edges = {}
    for code in STAGE1_POLE_CODES:
        one, two = first[code], second[max(code - 3, 0)]
        if not np.array_equal(one["frequency"], two["frequency"]):
            raise MeasureError("the stage records were swept over different frequencies")
        edges[code] = band_edge(one["frequency"], one["gain"], two["gain"])
    return edges


def fit_stage(work, prefix, stage, own_codes, pole_codes, tops=None):
    """The model parameters of one stage from its bench's records; each pole is fitted from 1 MHz
    up to tops[code] (default the stage's own -3 dB frequency)."""
    values = {}
    records = stage_records(work, prefix, pole_codes)
    for code in pole_codes:
        record = records[code]
        gain, pole = band_pole(record["frequency"], record["gain"], None if tops is None else tops[code])
        values[f"fp{stage}_{code}"] = pole
        if code in own_codes:
            white, flicker = noise_terms(record["frequency"], record["inoise_spectrum"])
            transfer = read_table(work / f"{prefix}_dc_{code}.txt", ["vin", "vout"])
            values[f"a{stage}_{code}"] = gain
            values[f"nw{stage}_{code}"] = white
            values[f"nf{stage}_{code}"] = flicker
            values[f"k{stage}_{code}"] = cubic_term(transfer["vin"], transfer["vout"])
    return values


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
    for name, control in (("model_stage1", stage1_control(groups)), ("model_stage2", stage2_control())):
        log = run(f"{name}.sp", work, bench_deck(f"clugain model, {name[6:]} block bench", header, netlist,
                                                 (root / "bench" / name).with_suffix(".sp"), control))
        if name == "model_stage1":
            tails = [f"{kind}_c{code}" for code in STAGE1_POLE_CODES for kind in ("i_tail1", "i_tail2p", "i_tail2n")]
        else:
            tails = [f"{kind}_c{code}" for code in STAGE2_CODES for kind in ("i_tail2p", "i_tail2n")]
        check_tails(read_values(log, tails), tails)

    # fit
    # Each pole is fitted up to the channel's band edge at the code it serves; stage 2's code k
    # serves channel code 3 + k, its widest band.
    edges = band_edges(stage_records(work, "s1", STAGE1_POLE_CODES), stage_records(work, "s2", STAGE2_CODES))
    values = fit_stage(work, "s1", 1, STAGE1_CODES, STAGE1_POLE_CODES, edges)
    values.update(fit_stage(work, "s2", 2, STAGE2_CODES, STAGE2_CODES,
                            {code: edges[3 + code] for code in STAGE2_CODES}))
    parameters = work / PARAMETER_FILE
    write_parameters(parameters, values, corner)
    (work / RUN_FILE).write_text(json.dumps({
        "corner": corner, "vdd": float(environment("SIGNOFF_VDD")), "temp": float(environment("SIGNOFF_TEMP")),
        "header": str(header), "spiceinit": environment("SPICE_USERINIT_DIR"), "osdi": str(osdi),
        "parameters": str(parameters),
    }, indent=1) + "\n")

    # model, then the transistor channel that gave none of the parameters
    model_log = run("model_va.sp", work, model_deck("clugain model, gain and noise", header, parameters, osdi,
                                                    model_control(), root))
    channel_log = run("model_channel.sp", work, bench_deck("clugain model, the transistor channel", header, netlist,
                                                           (root / "bench/model_channel.sp").resolve(), []))
    extras = ["vn_1mhz_nv", "vn_10mhz_nv", "f3db_mhz"]
    model = read_values(model_log, [f"model_code{code}_db" for code in CHANNEL_CODES]
                        + [f"model_{name}" for name in extras])
    channel = read_values(channel_log, [f"channel_code{code}_db" for code in CHANNEL_CODES]
                          + [f"channel_{name}" for name in extras] + list(bias.HALF_DESIGN_A))
    bias.check(channel)

    model_db = [model[f"model_code{code}_db"] for code in CHANNEL_CODES]
    channel_db = [channel[f"channel_code{code}_db"] for code in CHANNEL_CODES]
    noise_points = ["vn_1mhz_nv", "vn_10mhz_nv"]
    report(gain_err_max_db=gain_error(model_db, channel_db),
           bw_err_pct=bandwidth_error(model["model_f3db_mhz"], channel["channel_f3db_mhz"]),
           noise_err_db=noise_error([model[f"model_{name}"] for name in noise_points],
                                    [channel[f"channel_{name}"] for name in noise_points]))
    for code in CHANNEL_CODES:
        report(**{f"model_code{code}_db": model_db[code], f"channel_code{code}_db": channel_db[code]})
    report(**{f"{side}_{name}": figures[f"{side}_{name}"]
              for name in extras for side, figures in (("model", model), ("channel", channel))})
    report(model_fp1_5_mhz=values["fp1_5"] / 1e6, model_fp2_2_mhz=values["fp2_2"] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError, ValueError) as error:
        sys.exit(f"model: {error}")
