"""Pass figure of one mismatch sample: gain at code 5 and output common mode."""

import argparse
import sys

from . import bias
from .records import MeasureError, read_values, report

GAIN_MIN_DB = 28.0
CM_ERROR_MAX_MV = 50.0


def passes(gain_db, cm_error_mv):
    return gain_db >= GAIN_MIN_DB and abs(cm_error_mv) <= CM_ERROR_MAX_MV


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    args = parser.parse_args(argv)
    values = read_values(args.log, ["gain_db", "cm_err_mv", *bias.HALF_DESIGN_A])
    bias.check(values)
    report(**{"pass": float(passes(values["gain_db"], values["cm_err_mv"]))})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"mismatch: {error}")
