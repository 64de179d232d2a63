"""Figures of the decoder's run through the stock OpenROAD flow, from its reports."""

import argparse
import json
import re
import sys
from pathlib import Path

from .records import NUMBER, MeasureError, report

RESULTS = Path("ihp-sg13g2") / "clugain_dec" / "base"
OUTPUTS = ["sw1[2]", "sw1[1]", "sw1[0]", *[f"sw2[{bit}]" for bit in range(11, -1, -1)]]
TIMING = ["setup_slack_slow", "hold_slack_fast", "setup_slack_fast", "hold_slack_slow",
          "slew_violations", "capacitance_violations"]
REGISTERS = ["latches", "flip_flops"]
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives an unconstrained path a slack of about 1e30.
UNCONSTRAINED_NS = 1e6


def read_words(path, names):
    """The last 'name number' line for each name in an OpenROAD log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in names:
            if not re.fullmatch(NUMBER, words[1]):
                raise MeasureError(f"{path}: {words[0]} {words[1]} is not a number")
            found[words[0]] = float(words[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_timing(path):
    values = read_words(path, TIMING)
    ports = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "port":
            ports[words[1]] = words[2:]
    for name in OUTPUTS:
        if name not in ports:
            raise MeasureError(f"{path}: no slack for output {name}")
        slacks = ports[name]
        if not all(re.fullmatch(NUMBER, slack) and abs(float(slack)) < UNCONSTRAINED_NS for slack in slacks):
            raise MeasureError(f"{path}: output {name} is unconstrained (slacks {' '.join(slacks)})")
    for name in TIMING[:4]:
        if not abs(values[name]) < UNCONSTRAINED_NS:
            raise MeasureError(f"{path}: {name} {values[name]:g} is not the slack of a timed path")
    return values


def read_route_violations(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the detailed router did not finish")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}")
    count = metrics.get(ROUTE_KEY)
    if not isinstance(count, int) or count < 0:
        raise MeasureError(f"{path}: no count {ROUTE_KEY}")
    return count


def report_figures(flow):
    """Print the register count and route violations, then the timing, which fails last."""
    flow = Path(flow)
    registers = read_words(flow / "registers.log", REGISTERS)
    report(sequential_cells=int(registers["latches"] + registers["flip_flops"]),
           latches=int(registers["latches"]), flip_flops=int(registers["flip_flops"]))
    report(route_violations=read_route_violations(flow / "logs" / RESULTS / "5_2_route.json"))
    timing = read_timing(flow / "timing.log")
    report(setup_slack_ns=timing["setup_slack_slow"], hold_slack_ns=timing["hold_slack_fast"],
           setup_slack_fast_ns=timing["setup_slack_fast"], hold_slack_slow_ns=timing["hold_slack_slow"],
           slew_violations=int(timing["slew_violations"]),
           capacitance_violations=int(timing["capacitance_violations"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flow", help="the flow's work folder, build/flow")
    args = parser.parse_args(argv)
    report_figures(args.flow)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow: {error}")
