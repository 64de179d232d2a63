"""Device margins: Vds - Vdsat of every bias, tail, bleed and CMFB device at the operating point,
and of the stages' signal devices over a period of a 400 mVppd output."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bias
from measure.decks import bench_deck, command_paths, run
from measure.hd3 import harmonics
from measure.records import MeasureError, read_table, read_values, report
from measure.stage1_points import NMOS, PMOS, read_subckt

STARTUP = "ibias"

# instance in clugain_channel, its cell, and which of its MOS devices are held to the margin
BLOCKS = [
    ("xbias", "clugain_bias", "every"),
    ("xcm1", "clugain_cmfb1", "every"),
    ("xcm2", "clugain_cmfb2", "every"),
    ("xs1", "clugain_stage1", "tails and bleeds"),
    ("xs2", "clugain_stage2", "tails and bleeds"),
]

# the offset loop's thin-oxide devices, held when a row turns the loop on; its enable inverter,
# switches and off-state pulls (gates on dcoc or dcob) stay out, and so do its thick-oxide
# devices, because held() takes sg13_lv devices only
LOOP = ("xdcoc", "clugain_dcoc")
ENABLE = ("dcoc", "dcob")

# Under signal only the loop's devices whose drains carry stage 1's swing (injector, its tails and
# the returns) are held. The integrator's nodes sit at megohms and take microseconds to settle
# after the tone starts, longer than the record, so the operating-point row holds them.
LOOP_SIGNAL_DRAINS = ("o1p", "o1n", "jp", "jn")

# under signal
STAGES = [("xs1", "clugain_stage1", "stage 1"), ("xs2", "clugain_stage2", "stage 2")]
CODES = (0, 5)
TONE_HZ = 1e6
OUTPUT_PPD_V = 0.4
OUTPUT_TOLERANCE = 0.01
STEP_S = 1e-9
FIRST_PERIODS = 2
PERIODS = 3
SETTLED_V = 1e-3


def held(devices, which):
    """The MOS devices of a block that the margin row covers: all of them, or a stage's NMOS on
    vbn (tails) and PMOS on vbp (bleeds). Shorted dummies stay out, and so does the start-up
    (every device with its gate or drain on ibias), which is off or a closed switch once the
    core runs."""
    chosen = []
    for name, nodes, model in devices:
        if model not in (NMOS, PMOS):
            continue
        drain, gate, source, _ = nodes
        if gate == source and drain == source:
            continue
        if STARTUP in (drain, gate):
            continue
        if which == "loop" and gate in ENABLE:
            continue
        if which in ("every", "loop") or (model, gate) in ((NMOS, "vbn"), (PMOS, "vbp")):
            chosen.append((name, model))
    if not chosen:
        raise MeasureError(f"no device held to the margin among {len(devices)} ({which})")
    return chosen


def loop_on():
    """Whether the row runs with the offset loop on (SIGNOFF_DCOC, 0 unless a row sets it)."""
    value = os.environ.get("SIGNOFF_DCOC", "0")
    try:
        level = float(value)
    except ValueError:
        level = None
    if level not in (0, 1):
        raise MeasureError(f"SIGNOFF_DCOC is {value!r}, not 0 or 1")
    return level == 1


def devices_of(text, loop=False):
    """[(label, ngspice path)] of every device held to the margin, in block order."""
    found = []
    blocks = BLOCKS + [(*LOOP, "loop")] if loop else BLOCKS
    for instance, cell, which in blocks:
        _, devices = read_subckt(text, cell)
        for name, model in held(devices, which):
            found.append((f"{instance}.{name}", f"@n.xdut.xch.{instance}.{name}.n{model}"))
    return found


def role(nodes, model):
    """What a stage's MOS device does, from its gate; None for a shorted dummy."""
    drain, gate, source, _ = nodes
    if gate == source and drain == source:
        return None
    if model == NMOS and gate in ("inp", "inn"):
        return "pair"
    if model == NMOS and gate == "vbn":
        return "tail"
    if model == PMOS and gate == "vbp":
        return "bleed"
    if model == NMOS and gate.startswith("sw"):
        return "switch"
    raise MeasureError(f"a {model} with gate on {gate} is no pair, tail, bleed or switch")


def signal_devices(text, loop=False):
    """[(label, ngspice path, group)] of the stages' pairs, tails and bleeds, and of the offset
    loop's devices when it runs. The switches work in triode by design and stay out."""
    found = []
    if loop:
        _, devices = read_subckt(text, LOOP[1])
        drains = {name: nodes[0] for name, nodes, _ in devices}
        for name, model in held(devices, "loop"):
            if drains[name] in LOOP_SIGNAL_DRAINS:
                found.append((f"{LOOP[0]}.{name}", f"@n.xdut.xch.{LOOP[0]}.{name}.n{model}", "offset loop"))
    for instance, cell, stage in STAGES:
        _, devices = read_subckt(text, cell)
        groups = set()
        for name, nodes, model in devices:
            if model not in (NMOS, PMOS):
                continue
            group = role(nodes, model)
            if group in ("pair", "tail", "bleed"):
                found.append((f"{instance}.{name}", f"@n.xdut.xch.{instance}.{name}.n{model}",
                              f"{stage} {group}"))
                groups.add(group)
        missing = {"pair", "tail", "bleed"} - groups
        if missing:
            raise MeasureError(f"{cell} has no {', '.join(sorted(missing))}")
    return found


def control(found, loop=False):
    lines = [f".param dcoc={int(loop)}", ".control"]
    for index, (_, path) in enumerate(found):
        lines.append(f"let margin{index} = abs({path}[vds]) - abs({path}[vdss])")
        lines.append(f"print margin{index}")
    lines.append(".endc")
    return lines


def least(found, values):
    """The smallest margin in mV and the device that has it."""
    margins = [(values[f"margin{index}"], label) for index, (label, _) in enumerate(found)]
    value, label = min(margins)
    return value * 1e3, label


def signal_control(found, code, amplitude, record, probes, loop=False):
    """A transient at one code. Without an amplitude the input is set from the small-signal gain
    and only the output is written; with one, every device's margin is written too."""
    lines = [f".param dcoc={int(loop)}", ".control", "set wr_singlescale", "set wr_vecnames", f"alterparam code = {code}", "reset"]
    if amplitude is None:
        lines += ["ac lin 1 1meg 1meg",
                  "let amplitude = 0.2 / abs((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                  "print amplitude",
                  "alterparam amplitude = $&amplitude"]
        periods, kept = FIRST_PERIODS, []
    else:
        lines.append(f"alterparam amplitude = {amplitude:.9g}")
        periods, kept = PERIODS, found
    lines.append("reset")

    # save only what the record and the bias printout read
    lines.append("save v(outp) v(outn) v(xdut.xch.o1p) v(xdut.xch.o1n) vdd#branch")
    for _, path, _ in kept:
        lines.append(f"save {path}[vds] {path}[vdss]")
    lines.append(f"tran {STEP_S:.3g} {periods / TONE_HZ:.6g} 0 {STEP_S:.3g}")

    lines.append("let vout = v(outp) - v(outn)")
    names = ["vout"]
    for index, (_, path, _) in enumerate(kept):
        lines.append(f"let margin{index} = abs({path}[vds]) - abs({path}[vdss])")
        names.append(f"margin{index}")
    lines.append(f"wrdata {record} {' '.join(names)}")
    lines += [".endc", f".include {probes}"]
    return lines


def output_ppd(time, vout):
    """Differential output in Vppd from the fundamental over the record's last period."""
    period = 1 / TONE_HZ
    if time[-1] - time[0] < period:
        raise MeasureError("the record is shorter than a period")
    count = 1000
    uniform = time[-1] - period + np.arange(count) * period / count
    first, _ = harmonics(uniform, np.interp(uniform, time, vout), TONE_HZ, 1)
    return 2 * first


def rescaled(amplitude, ppd):
    """The input amplitude that brings the output to 400 mVppd, from one run's level."""
    if not ppd > 0:
        raise MeasureError(f"the output carries no tone ({ppd:.3g} Vppd)")
    return amplitude * OUTPUT_PPD_V / ppd


def at_level(ppd):
    if abs(ppd / OUTPUT_PPD_V - 1) > OUTPUT_TOLERANCE:
        raise MeasureError(f"the output is {ppd * 1e3:.1f} mVppd, not {OUTPUT_PPD_V * 1e3:.0f} mVppd within "
                           f"{OUTPUT_TOLERANCE:.0%}")
    return ppd


def least_over_period(found, columns):
    """[(least margin in V over the last period, label, group)] for every device. A device whose
    least margin moved by more than 1 mV from the period before is not settled, and fails."""
    time = columns["time"]
    period = 1 / TONE_HZ
    if time[-1] - time[0] < 2 * period:
        raise MeasureError("the record holds fewer than two periods")
    last = time >= time[-1] - period
    before = (time >= time[-1] - 2 * period) & (time <= time[-1] - period)
    result = []
    for index, (label, _, group) in enumerate(found):
        margin = columns[f"margin{index}"]
        value = margin[last].min()
        if abs(value - margin[before].min()) > SETTLED_V:
            raise MeasureError(f"{label} is not settled: its least margin moved from "
                               f"{margin[before].min() * 1e3:.1f} to {value * 1e3:.1f} mV in a period")
        result.append((value, label, group))
    return result


def read_signal(record, found):
    """Every device's least margin over the record's last period, and the output level, which
    must be 400 mVppd within 1%."""
    columns = read_table(record, ["time", "vout"] + [f"margin{index}" for index in range(len(found))])
    ppd = at_level(output_ppd(columns["time"], columns["vout"]))
    return least_over_period(found, columns), ppd


def lowest(margins):
    """The entry of least margin; of equal ones, the first."""
    if not margins:
        raise MeasureError("no device margins to compare")
    return min(margins, key=lambda entry: entry[0])


def by_group(margins):
    """{group: (least margin, label)} over the devices of each group."""
    groups = {}
    for group in dict.fromkeys(entry[2] for entry in margins):
        value, label, _ = lowest([entry for entry in margins if entry[2] == group])
        groups[group] = (value, label)
    return groups


def signal_margins(work, header, netlist, root, found, code, loop=False):
    """Least margin of every device at one code, and the output level it was taken at."""
    bench = (root / "bench/margins_signal.sp").resolve()
    probes = (root / "bench/probes.spice").resolve()
    title = f"device margins under signal, code {code}"

    record = work / f"signal_code{code}_first.txt"
    log = run(f"signal_code{code}_first.sp", work,
              bench_deck(title, header, netlist, bench, signal_control(found, code, None, record.name, probes, loop)))
    bias.check(read_values(log, list(bias.HALF_DESIGN_A)))
    amplitude = read_values(log, ["amplitude"])["amplitude"]
    columns = read_table(record, ["time", "vout"])
    amplitude = rescaled(amplitude, output_ppd(columns["time"], columns["vout"]))

    record = work / f"signal_code{code}.txt"
    log = run(f"signal_code{code}.sp", work,
              bench_deck(title, header, netlist, bench, signal_control(found, code, amplitude, record.name, probes, loop)))
    bias.check(read_values(log, list(bias.HALF_DESIGN_A)))
    return read_signal(record, found)


def main():
    root, work, header, netlist = command_paths()
    text = netlist.read_text()

    loop = loop_on()

    # operating point at code 5
    found = devices_of(text, loop)
    log = run("margins.sp", work, bench_deck("device margins, code 5", header, netlist,
                                            (root / "bench/margins.sp").resolve(), control(found, loop)))
    bias.check(read_values(log, list(bias.HALF_DESIGN_A)))
    values = read_values(log, [f"margin{index}" for index in range(len(found))])
    value, label = least(found, values)
    print(f"least margin: {label}")

    # 400 mVppd at codes 0 and 5
    signal = signal_devices(text, loop)
    worst = None
    figures = {}
    for code in CODES:
        margins, ppd = signal_margins(work, header, netlist, root, signal, code, loop)
        for group, (group_value, group_label) in sorted(by_group(margins).items()):
            print(f"code {code}, {group}: {group_value * 1e3:.1f} mV ({group_label})")
        code_value, code_label, code_group = lowest(margins)
        figures[f"signal_margin_code{code}_mv"] = code_value * 1e3
        figures[f"vout_code{code}_mvppd"] = ppd * 1e3
        if worst is None or code_value < worst[0]:
            worst = (code_value, code_label, code_group, code)
    print(f"least margin under signal: {worst[1]} ({worst[2]}) at code {worst[3]}")

    report(margin_min_mv=value, devices=len(found), signal_margin_min_mv=worst[0] * 1e3,
           signal_devices=len(signal), **figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"margins: {error}")
