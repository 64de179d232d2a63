"""Loop gains of the offset loop at every setting and of the integrator's level-shifted mirror,
and the integrator's own DC gain."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bias, loopgain
from measure.bias_loop import single_crossover
from measure.decks import bench_deck, command_paths, run
from measure.records import MeasureError, environment, read_table, read_values, report
from measure.stage1_points import NMOS, PMOS, joined_lines

SETTINGS = range(31)
CELL = "clugain_dcoc"
CHANNEL = "clugain_channel"
NET = "gl"
LOAD = "gl_load"
OPEN_CELL = "clugain_dcoc_gl_open"
OPEN_CHANNEL = "clugain_channel_gl_open"
OPEN_FILE = "mirror_open.spice"
MOS = (NMOS, PMOS, "sg13_hv_nmos", "sg13_hv_pmos")
PINS = ("vg2", "vg1", "vg0", "vf2", "vf1", "vf0")
# 0.1 Hz to 10 MHz at 10 points a decade
SWEEP = "ac dec 10 0.1 10meg"
INTEGRATOR = "xdut.xch.xdcoc.va"


def pin_levels(setting, vdd):
    """Levels of g2 g1 g0 f2 f1 f0 for setting N, driven as G = floor(N / 6), F = N - 6 G."""
    if setting not in SETTINGS:
        raise MeasureError(f"no setting {setting}")
    coarse, fine = divmod(setting, 6)
    bits = [(coarse >> 2) & 1, (coarse >> 1) & 1, coarse & 1, (fine >> 2) & 1, (fine >> 1) & 1, fine & 1]
    return [bit * vdd for bit in bits]


def offset_control(vdd):
    """Both injections at every setting, each run written to offset_settingN_{voltage,current}.txt."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for setting in SETTINGS:
        lines.append(f"* setting {setting}")
        lines += [f"alter {pin} dc = {level:g}" for pin, level in zip(PINS, pin_levels(setting, vdd))]

        lines += ["alter vinjp acmag = 0.5", "alter vinjn acmag = 0.5", SWEEP,
                  "let va = v(outp) - v(outn)", "let vb = v(senp) - v(senn)",
                  f"let vi = v({INTEGRATOR})",
                  "let va_re = real(va)", "let va_im = imag(va)",
                  "let vb_re = real(vb)", "let vb_im = imag(vb)",
                  "let vi_re = real(vi)", "let vi_im = imag(vi)",
                  f"wrdata offset_setting{setting}_voltage.txt va_re va_im vb_re vb_im vi_re vi_im",
                  "alter vinjp acmag = 0", "alter vinjn acmag = 0"]

        lines += ["alter iinjp acmag = 0.5", "alter iinjn acmag = 0.5", SWEEP,
                  "let ia = i(vinjp) + i(vinjn)",
                  "let ia_re = real(ia)", "let ia_im = imag(ia)",
                  "let ib_re = 1 - ia_re", "let ib_im = -ia_im",
                  f"wrdata offset_setting{setting}_current.txt ia_re ia_im ib_re ib_im",
                  "alter iinjp acmag = 0", "alter iinjn acmag = 0",
                  "destroy all"]
    lines.append(".endc")
    return lines


def subckt_span(lines, cell):
    """(first, last) line index of the one subcircuit named cell, .subckt to .ends."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} subcircuits {cell} in the netlist, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"{cell} has no .ends")
    return start, end


def nets_of(lines):
    """Every net named on the element lines of a subcircuit body."""
    nets = set()
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() in "xmrcvi":
            nets.update(word for word in words[1:-1] if "=" not in word)
    return nets


def split_gate_line(text):
    """A copy of the offset-loop cell named clugain_dcoc_gl_open, with gl split: the gates of every
    MOS that only has its gate on gl (the mirror) move to gl_load, and whatever drives gl (the
    follower's source, its current sink, the off-state pull-up) stays. Both nets become ports."""
    lines = joined_lines(text)
    start, end = subckt_span(lines, CELL)
    header = lines[start].split()
    if NET in header[2:]:
        raise MeasureError(f"{CELL} has {NET} as a port")
    body = lines[start + 1:end]
    if LOAD in nets_of(body):
        raise MeasureError(f"{CELL} already has a net {LOAD}")

    drivers, loads, copied = [], [], []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            copied.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if NET not in nodes[:-1]:
            copied.append(line)
            continue
        model = nodes[-1]
        if words[0][0].lower() == "x" and model in MOS and len(nodes) == 5:
            drain, gate, source, bulk = nodes[:4]
            if bulk == NET:
                raise MeasureError(f"{words[0]} has its bulk on {NET}")
            if NET in (drain, source):
                drivers.append(words[0])
                copied.append(line)
                continue
            loads.append(words[0])
            position = words.index(gate, 2)
            copied.append(" ".join(words[:position] + [LOAD] + words[position + 1:]))
            continue
        raise MeasureError(f"{words[0]} joins {NET} to {' '.join(node for node in nodes[:-1] if node != NET)}: "
                           f"no split of {NET} would open the mirror's loop through it")
    if not drivers:
        raise MeasureError(f"no device of {CELL} drives {NET}")
    if not loads:
        raise MeasureError(f"no gate of {CELL} is on {NET}, so {NET} closes no loop")
    print(f"split of {NET}: {' '.join(drivers)} drive it, {' '.join(loads)} take their gates from {LOAD}")
    return "\n".join([" ".join([".subckt", OPEN_CELL] + header[2:] + [NET, LOAD])] + copied
                     + [f".ends {OPEN_CELL}"]) + "\n"


def open_channel(text):
    """A copy of clugain_channel named clugain_channel_gl_open, whose offset-loop block is the
    split copy, with gl and gl_load brought out as two more ports."""
    lines = joined_lines(text)
    start, end = subckt_span(lines, CHANNEL)
    body = lines[start + 1:end]
    taken = nets_of(body) & {NET, LOAD}
    if taken:
        raise MeasureError(f"{CHANNEL} already has a net {' '.join(sorted(taken))}")
    blocks = [index for index, line in enumerate(body)
              if line.split()[:1] and line.split()[0][0].lower() == "x" and line.split()[-1] == CELL]
    if len(blocks) != 1:
        raise MeasureError(f"{len(blocks)} instances of {CELL} in {CHANNEL}, not one")
    block = blocks[0]
    words = body[block].split()
    body[block] = " ".join(words[:-1] + [NET, LOAD, OPEN_CELL])
    header = lines[start].split()
    return "\n".join([" ".join([".subckt", OPEN_CHANNEL] + header[2:] + [NET, LOAD])] + body
                     + [f".ends {OPEN_CHANNEL}"]) + "\n"


def integrator_gain(folder, setting):
    """|v(va) / (v(senp) - v(senn))| in dB at the lowest frequency of one setting's voltage run."""
    table = read_table(Path(folder) / f"offset_setting{setting}_voltage.txt",
                       ["frequency", "vb_re", "vb_im", "vi_re", "vi_im"])
    sense = table["vb_re"][0] + 1j * table["vb_im"][0]
    output = table["vi_re"][0] + 1j * table["vi_im"][0]
    if sense == 0:
        raise MeasureError(f"setting {setting}: no sense voltage at {table['frequency'][0]:.3g} Hz")
    return 20 * np.log10(abs(output / sense)), table["frequency"][0]


def offset_figures(folder):
    """Per-setting margin, crossover and low-frequency gain of the offset loop and the figures over all."""
    rows = {}
    for setting in SETTINGS:
        try:
            frequency, gain = loopgain.read_loop(folder, f"offset_setting{setting}")
            margin, crossover, dc = loopgain.phase_margin(frequency, gain)
            single_crossover(frequency, gain)
            integrator, lowest = integrator_gain(folder, setting)
        except MeasureError as error:
            raise MeasureError(f"setting {setting}: {error}") from None
        rows[setting] = (margin, crossover, dc, integrator)
    return rows, lowest


def judge_offset(rows):
    missing = [setting for setting in SETTINGS if setting not in rows]
    if missing:
        raise MeasureError(f"no loop gain for setting {', '.join(map(str, missing))}")
    least_margin = min(SETTINGS, key=lambda setting: rows[setting][0])
    fastest = max(SETTINGS, key=lambda setting: rows[setting][1])
    least_gain = min(SETTINGS, key=lambda setting: rows[setting][2])
    least_integrator = min(SETTINGS, key=lambda setting: rows[setting][3])
    return {
        "offset_pm_min_deg": rows[least_margin][0],
        "offset_pm_min_setting": least_margin,
        "offset_crossover_max_hz": rows[fastest][1],
        "offset_crossover_max_setting": fastest,
        "offset_loop_dc_db": rows[least_gain][2],
        "integrator_dc_db": rows[least_integrator][3],
    }


def main():
    root, work, header, netlist = command_paths()
    vdd = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    probes = list(bias.HALF_DESIGN_A)

    # offset loop at every setting
    log = run("offset_loop.sp", work, bench_deck(f"offset loop, 31 settings {corner}".strip(), header, netlist,
                                                 (root / "bench/dcoc_loop.sp").resolve(), offset_control(vdd)))
    bias.check(read_values(log, probes))
    rows, lowest = offset_figures(work)
    for setting in SETTINGS:
        margin, crossover, dc, integrator = rows[setting]
        report(**{f"offset_pm_setting{setting}_deg": margin, f"offset_crossover_setting{setting}_hz": crossover})
    figures = judge_offset(rows)
    print(f"least offset-loop margin at setting {figures['offset_pm_min_setting']}, "
          f"fastest crossover at setting {figures['offset_crossover_max_setting']}, "
          f"gains taken at {lowest:.3g} Hz")

    # the integrator's mirror, split at gl
    split = work / OPEN_FILE
    split.write_text(split_gate_line(netlist.read_text()) + open_channel((root / "netlist/clugain.spice").read_text()))
    log = run("mirror_loop.sp", work, bench_deck(f"integrator mirror loop, code 5 {corner}".strip(), header, netlist,
                                                 (root / "bench/dcoc_mirror.sp").resolve(),
                                                 [f".include {split.resolve()}"]))
    bias.check(read_values(log, probes))
    frequency, gain = loopgain.read_loop(work, "mirror")
    mirror_margin, mirror_crossover, mirror_dc = loopgain.phase_margin(frequency, gain)
    single_crossover(frequency, gain)

    report(**figures)
    report(mirror_pm_min_deg=mirror_margin, mirror_crossover_mhz=mirror_crossover / 1e6, mirror_dc_db=mirror_dc)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError, ValueError) as error:
        sys.exit(f"dcoc loop: {error}")
