"""Bias start-up time from the startup bench's record."""

import argparse
import sys

import numpy as np

from . import bias
from .records import MeasureError, read_table, report

IBIAS_A = 10e-6
# IBIAS counts from the first 5% of the reference current offered to the mirror, so a late IBIAS
# measures the core's own start-up, and a bias that never takes its IBIAS still has a start.
IBIAS_START = 0.05
SETTLED = 0.02
FINAL_WINDOW_S = 2e-6
# A core that never starts is given the record's length after the start, which must be long
# enough to fail any start-up limit we hold it to.
DEAD_RECORD_MIN_S = 20e-6
TAILS = list(bias.HALF_DESIGN_A)


class NeverStarts(MeasureError):
    pass


def first_time(time, signal, level):
    """First time the signal reaches level, or None."""
    reached = np.flatnonzero(np.asarray(signal) >= level)
    return time[reached[0]] if reached.size else None


def settle_time(time, current, half_design):
    """The later of the first pass of half_design and the last exit from 2% of the final value."""
    passed = first_time(time, current, half_design)
    if passed is None:
        raise NeverStarts(f"a tail current never reaches {half_design * 1e3:.3g} mA (peak {np.max(current) * 1e3:.3g} mA): the bias never starts")
    final = np.mean(current[time >= time[-1] - FINAL_WINDOW_S])
    outside = np.flatnonzero(np.abs(current - final) > SETTLED * abs(final))
    settled = time[min(outside[-1] + 1, time.size - 1)] if outside.size else time[0]
    return max(passed, settled)


def t_settle(columns, vdd):
    time = columns["time"]
    supply = first_time(time, columns["vdd"], 0.95 * vdd)
    reference = first_time(time, columns["i_offered"], IBIAS_START * IBIAS_A)
    if supply is None:
        raise MeasureError("VDD never reaches 95% of its final value")
    if reference is None:
        raise MeasureError(f"the offered IBIAS never reaches {IBIAS_START:.0%} of {IBIAS_A * 1e6:.0f} uA")
    start = max(supply, reference)
    if time[-1] - start < 5 * FINAL_WINDOW_S:
        raise MeasureError(f"the record ends {(time[-1] - start) * 1e6:.2f} us after VDD and IBIAS are up, too soon to call anything settled")
    try:
        worst = max(settle_time(time, columns[name], half) for name, half in bias.HALF_DESIGN_A.items())
    except NeverStarts:
        if time[-1] - start < DEAD_RECORD_MIN_S:
            raise
        return time[-1] - start, start, False
    return max(0.0, worst - start), start, True


def largest_tail(columns, window=FINAL_WINDOW_S):
    """The largest tail current over the last window of the record, as a share of its half design value."""
    time = columns["time"]
    if time[-1] - time[0] < 2 * window:
        raise MeasureError(f"the record is shorter than {2 * window * 1e6:.0f} us")
    late = time >= time[-1] - window
    return max(np.max(columns[name][late]) / half for name, half in bias.HALF_DESIGN_A.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--without-ibias", action="store_true",
                        help="IBIAS is left out: report how far the tails are from off, and no start-up time")
    args = parser.parse_args(argv)
    columns = read_table(args.record, ["time", "vdd", "i_offered", "i_ibias", *TAILS])
    if args.without_ibias:
        offered = max(np.max(np.abs(columns["i_offered"])), np.max(np.abs(columns["i_ibias"])))
        if offered > IBIAS_START * IBIAS_A:
            raise MeasureError(f"IBIAS reaches {offered * 1e6:.2f} uA in a record meant to have none")
        report(tail_of_half_design=largest_tail(columns))
        return
    settle, start, started = t_settle(columns, args.vdd)
    if started:
        late = columns["time"] >= columns["time"][-1] - FINAL_WINDOW_S
        bias.check({name: float(np.mean(columns[name][late])) for name in TAILS})
    else:
        print(f"startup: the bias never starts; t_settle_us is the record's {settle * 1e6:.1f} us after the start, a lower bound", file=sys.stderr)
    report(t_start_us=start * 1e6, t_settle_us=settle * 1e6, bias_started=float(started))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
