"""Device margins: Vds - Vdsat of every bias, tail, bleed and CMFB device at the operating point."""

import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bias
from measure.decks import bench_deck, run
from measure.records import MeasureError, environment, read_values, report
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
        if which == "every" or (model, gate) in ((NMOS, "vbn"), (PMOS, "vbp")):
            chosen.append((name, model))
    if not chosen:
        raise MeasureError(f"no device held to the margin among {len(devices)} ({which})")
    return chosen


def devices_of(text):
    """[(label, ngspice path)] of every device held to the margin, in block order."""
    found = []
    for instance, cell, which in BLOCKS:
        _, devices = read_subckt(text, cell)
        for name, model in held(devices, which):
            found.append((f"{instance}.{name}", f"@n.xdut.xch.{instance}.{name}.n{model}"))
    return found


def control(found):
    lines = [".control"]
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


def main():
    root = Path.cwd()
    work = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    environment("SPICE_USERINIT_DIR")
    work.mkdir(parents=True, exist_ok=True)

    found = devices_of(netlist.read_text())
    log = run("margins.sp", work, bench_deck("device margins, code 5", header, netlist,
                                            (root / "bench/margins.sp").resolve(), control(found)))

    bias.check(read_values(log, list(bias.HALF_DESIGN_A)))
    values = read_values(log, [f"margin{index}" for index in range(len(found))])
    value, label = least(found, values)
    print(f"least margin: {label}")
    report(margin_min_mv=value, devices=len(found))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"margins: {error}")
