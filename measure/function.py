"""Gain of each gain and fine code from the function bench's transient record."""

import argparse
import sys

import numpy as np

from .records import MeasureError, read_table, report
from .sine import in_phase_gain_db

# (G, F) in the order the bench applies them
VISITED = [(0, 0), (6, 0), (0, 5), (1, 0), (7, 0), (1, 3), (2, 0), (5, 0), (2, 5), (3, 0), (3, 7), (4, 0),
           (4, 6), (5, 3)]
PINS = ["g2", "g1", "g0", "f2", "f1", "f0"]
TONE_HZ = 1e6
WINDOW_PERIODS = 2
# Pins that switch together cross the threshold a few samples apart; runs this short are edges.
EDGE_S = 50e-9


def codes_of(pins, vdd):
    """Code at each sample from the pin voltages, most significant pin first; with the six pins
    (g2 g1 g0 f2 f1 f0) it is 8 G + F."""
    code = np.zeros(np.shape(pins[0]), dtype=int)
    for pin in pins:
        code = 2 * code + (np.asarray(pin) > vdd / 2)
    return code


def pin_code(gain_code, fine_code):
    return 8 * gain_code + fine_code


def nominal_db(code):
    """min(6 min(G, 5) + min(F, 5), 30) dB for the pin code 8 G + F."""
    return min(6 * min(code // 8, 5) + min(code % 8, 5), 30)


def segments(time, codes):
    """(code, start, end) for each run of one code."""
    edges = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate([[0], edges])
    ends = np.concatenate([edges, [len(codes)]])
    return [(int(codes[start]), time[start], time[end - 1]) for start, end in zip(starts, ends)]


def code_gains(time, stimulus, response, codes, frequency=TONE_HZ, periods=WINDOW_PERIODS,
               expected=tuple(pin_code(*visit) for visit in VISITED)):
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
    """Largest |gain - nominal| over the codes applied, in dB, and the code where it falls."""
    worst = max(gains, key=lambda code: abs(gains[code][0] - nominal_db(code)))
    return abs(gains[worst][0] - nominal_db(worst)), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    columns = read_table(args.record, ["time", "vin", "vout"] + PINS)
    codes = codes_of([columns[pin] for pin in PINS], args.vdd)
    gains = code_gains(columns["time"], columns["vin"], columns["vout"], codes)
    for gain_code, fine_code in VISITED:
        gain, phase = gains[pin_code(gain_code, fine_code)]
        report(**{f"gain_g{gain_code}_f{fine_code}_db": gain, f"phase_g{gain_code}_f{fine_code}_deg": phase})
    error, worst = worst_error(gains)
    report(gain_err_max_db=error, worst_gain_code=worst // 8, worst_fine_code=worst % 8)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"function: {error}")
