"""HD3 from a coherent record of whole periods."""

import argparse
import sys

import numpy as np

from . import bias
from .records import MeasureError, read_table, read_values, report

TONE_HZ = 1e6
OUTPUT_PPD_V = 0.4
# The deck rescales its input once from the measured fundamental, which lands within 0.2%.
OUTPUT_TOLERANCE = 0.01


def harmonics(time, signal, frequency, periods):
    """Amplitudes of the fundamental and the third harmonic over the last whole periods of a uniform record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    steps = np.diff(time)
    if time.size < 64 or steps.min() <= 0 or steps.max() - steps.min() > 1e-6 * steps.mean():
        raise MeasureError("the record must be uniform in time, with at least 64 samples")
    per_period = round(1 / (frequency * steps.mean()))
    if abs(per_period * frequency * steps.mean() - 1) > 1e-6:
        raise MeasureError("the sample step does not divide the period, so the record is not coherent")
    count = per_period * periods
    if count > signal.size:
        raise MeasureError(f"the record holds fewer than {periods} periods")
    spectrum = np.fft.rfft(signal[-count:]) * 2 / count
    return abs(spectrum[periods]), abs(spectrum[3 * periods])


def hd3_at_level(first, third):
    """HD3 in dBc from the two amplitudes, once the output is at the row's level."""
    if abs(2 * first / OUTPUT_PPD_V - 1) > OUTPUT_TOLERANCE:
        raise MeasureError(f"the output is {2e3 * first:.1f} mVppd, not {OUTPUT_PPD_V * 1e3:.0f} mVppd within 1%")
    return 20 * np.log10(max(third, 1e-12) / first)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("log")
    parser.add_argument("--periods", type=int, default=4)
    args = parser.parse_args(argv)
    bias.check(read_values(args.log, list(bias.HALF_DESIGN_A)))
    columns = read_table(args.record, ["time", "vout"])
    first, third = harmonics(columns["time"], columns["vout"], TONE_HZ, args.periods)
    report(vout_ppd_mv=2e3 * first, hd3_dbc=hd3_at_level(first, third))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"hd3: {error}")
