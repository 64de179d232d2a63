"""Gain steps from the gain bench's per-code gains."""

import argparse
import sys

from . import bias
from .records import MeasureError, read_values, report

STEP_DB = 6.0
CODES = range(6)


def step_errors(gains):
    """|step - 6 dB| for each step between neighbouring codes."""
    return [abs(gains[code + 1] - gains[code] - STEP_DB) for code in range(len(gains) - 1)]


def report_steps(gains):
    """Print each step's error and the worst, for gains of neighbouring codes from code 0."""
    errors = step_errors(gains)
    for code, error in enumerate(errors):
        report(**{f"step{code}{code + 1}_err_db": error})
    report(step_err_max_db=max(errors))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--prefix", default="gain_code", help="name of each code's gain, before the code")
    parser.add_argument("--codes", type=int, default=len(CODES), help="codes from 0 that step by 6 dB")
    args = parser.parse_args(argv)
    if args.codes < 2:
        raise MeasureError("at least two codes are needed for a step")
    names = [f"{args.prefix}{code}_db" for code in range(args.codes)]
    values = read_values(args.log, names + list(bias.HALF_DESIGN_A))
    bias.check(values)
    report_steps([values[name] for name in names])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"gain steps: {error}")
