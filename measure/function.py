"""Gain of each code from the function bench's transient record."""

import argparse
import sys

import numpy as np

from .records import MeasureError, read_table, report
from .sine import in_phase_gain_db

NOMINAL_DB = [0, 6, 12, 18, 24, 30, 30, 30]
TONE_HZ = 1e6
WINDOW_PERIODS = 2
# Pins that switch together cross the threshold a few samples apart; runs this short are edges.
EDGE_S = 50e-9


def codes_of(pins, vdd):
    """Gain code at each sample, from the pin voltages (g2, g1, g0)."""
    bits = [np.asarray(pin) > vdd / 2 for pin in pins]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def segments(time, codes):
    """(code, start, end) for each run of one code."""
    edges = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate([[0], edges])
    ends = np.concatenate([edges, [len(codes)]])
    return [(int(codes[start]), time[start], time[end - 1]) for start, end in zip(starts, ends)]


def code_gains(time, stimulus, response, codes, frequency=TONE_HZ, periods=WINDOW_PERIODS, expected=range(8)):
    """{code: (in-phase gain dB, phase deg)} over the last periods of each code's run."""
    gains = {}
    window = periods / frequency
    for code, start, end in segments(time, codes):
        if end - start < EDGE_S:
            continue
        if end - start < 1.5 * window:
            raise MeasureError(f"code {code} is held for {(end - start) * 1e6:.2f} us, too short to settle and measure")
        if code in gains:
            raise MeasureError(f"code {code} is applied twice")
        chosen = (time >= end - window) & (time <= end)
        gains[code] = in_phase_gain_db(time[chosen], stimulus[chosen], response[chosen], frequency)
    if set(gains) - set(expected):
        raise MeasureError(f"the record holds code {', '.join(map(str, sorted(set(gains) - set(expected))))}, which it should not")
    missing = sorted(set(expected) - set(gains))
    if missing:
        raise MeasureError(f"the record never applies code {', '.join(map(str, missing))}")
    return gains


def worst_error(gains):
    """Largest |gain - nominal| over the eight codes, in dB."""
    return max(abs(gains[code][0] - NOMINAL_DB[code]) for code in range(8))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    columns = read_table(args.record, ["time", "vin", "vout", "g2", "g1", "g0"])
    codes = codes_of([columns["g2"], columns["g1"], columns["g0"]], args.vdd)
    gains = code_gains(columns["time"], columns["vin"], columns["vout"], codes)
    for code in range(8):
        gain, phase = gains[code]
        report(**{f"gain_code{code}_db": gain, f"phase_code{code}_deg": phase})
    report(gain_err_max_db=worst_error(gains))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"function: {error}")
