"""Bias start-up time from the startup bench's record."""

import argparse
import sys

import numpy as np

from . import bias
from .records import MeasureError, read_table, report

IBIAS_A = 10e-6
SETTLED = 0.02
FINAL_WINDOW_S = 2e-6
TAILS = list(bias.HALF_DESIGN_A)


def first_time(time, signal, level):
    """First time the signal reaches level, or None."""
    reached = np.flatnonzero(np.asarray(signal) >= level)
    return time[reached[0]] if reached.size else None


def settle_time(time, current, half_design):
    """The later of the first pass of half_design and the last exit from 2% of the final value."""
    passed = first_time(time, current, half_design)
    if passed is None:
        raise MeasureError(f"a tail current never reaches {half_design * 1e3:.3g} mA (peak {np.max(current) * 1e3:.3g} mA): the bias never starts")
    final = np.mean(current[time >= time[-1] - FINAL_WINDOW_S])
    outside = np.flatnonzero(np.abs(current - final) > SETTLED * abs(final))
    settled = time[min(outside[-1] + 1, time.size - 1)] if outside.size else time[0]
    return max(passed, settled)


def t_settle(columns, vdd):
    time = columns["time"]
    supply = first_time(time, columns["vdd"], 0.95 * vdd)
    reference = first_time(time, columns["i_ibias"], 0.95 * IBIAS_A)
    if supply is None or reference is None:
        raise MeasureError("VDD or IBIAS never reaches 95% of its final value")
    start = max(supply, reference)
    if time[-1] - start < 5 * FINAL_WINDOW_S:
        raise MeasureError(f"the record ends {(time[-1] - start) * 1e6:.2f} us after VDD and IBIAS are up, too soon to call anything settled")
    worst = max(settle_time(time, columns[name], half) for name, half in bias.HALF_DESIGN_A.items())
    return max(0.0, worst - start), start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    columns = read_table(args.record, ["time", "vdd", "i_ibias", *TAILS])
    settle, start = t_settle(columns, args.vdd)
    report(t_start_us=start * 1e6, t_settle_us=settle * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
