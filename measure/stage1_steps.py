"""Stage 1's own gain steps, codes 0 to 3, from the stage1 bench's transient record."""

import argparse
import sys

import numpy as np

from . import bias
from .function import code_gains
from .records import MeasureError, read_table, read_values, report
from .steps import report_steps

CODES = range(4)
# A line pattern that is not a thermometer code may show for a sample or two on an edge.
INVALID = -1


def thermometer(lines, vdd):
    """Code at each sample from the switch lines sw[0], sw[1], sw[2]; INVALID where they are no
    thermometer code."""
    bits = np.array([np.asarray(line) > vdd / 2 for line in lines], dtype=int)
    codes = bits.sum(axis=0)
    valid = np.all(bits[1:] <= bits[:-1], axis=0)
    return np.where(valid, codes, INVALID)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("log")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    bias.check(read_values(args.log, list(bias.HALF_DESIGN_A)))
    columns = read_table(args.record, ["time", "vin", "vo1", "sw0", "sw1", "sw2"])
    codes = thermometer([columns["sw0"], columns["sw1"], columns["sw2"]], args.vdd)
    gains = code_gains(columns["time"], columns["vin"], columns["vo1"], codes, expected=CODES)
    for code in CODES:
        report(**{f"stage1_code{code}_db": gains[code][0]})
    report_steps([gains[code][0] for code in CODES])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stage1 steps: {error}")
