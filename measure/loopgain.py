"""Loop gain and phase margin of a CM loop from a double injection at one break point.

The break point sits between the driver side (a, the CMFB output) and the load side (b, the bleed gates).
A voltage run injects between them and gives Tv = -v(a)/v(b); a current run injects into b and gives
Ti = i_a/i_b, the current into the driver side over the current into the load side. Then
T = (Tv Ti - 1)/(Tv + Ti + 2), exact for a linear loop whatever the impedances at the break.
"""

import argparse
import sys

import numpy as np

from . import bias
from .records import MeasureError, read_table, read_values, report


def loop_gain(voltage_a, voltage_b, current_a, current_b):
    """Return ratio T from the two injections (complex arrays over frequency)."""
    voltage_ratio = -np.asarray(voltage_a) / np.asarray(voltage_b)
    current_ratio = np.asarray(current_a) / np.asarray(current_b)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, crossover in Hz, DC loop gain in dB) of a negative-feedback loop."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasureError(f"the loop is not negative feedback at {frequency[0]:.3g} Hz (phase {np.angle(gain[0], deg=True):.0f} deg)")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {20 * np.log10(magnitude[0]):.1f} dB at {frequency[0]:.3g} Hz, so there is no crossover")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    high = below[0]
    low = high - 1
    phase = np.unwrap(np.angle(gain))
    share = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossover = np.exp(np.log(frequency[low]) + share * (np.log(frequency[high]) - np.log(frequency[low])))
    phase_at = phase[low] + share * (phase[high] - phase[low])
    return 180 + np.degrees(phase_at), crossover, 20 * np.log10(magnitude[0])


def read_loop(folder, loop):
    """Frequency and return ratio of one loop from its voltage and current runs."""
    voltage = read_table(f"{folder}/{loop}_voltage.txt", ["frequency", "va_re", "va_im", "vb_re", "vb_im"])
    current = read_table(f"{folder}/{loop}_current.txt", ["frequency", "ia_re", "ia_im", "ib_re", "ib_im"])
    if voltage["frequency"].shape != current["frequency"].shape or not np.allclose(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{loop}: the voltage and current runs have different frequencies")
    parts = [voltage["va_re"] + 1j * voltage["va_im"], voltage["vb_re"] + 1j * voltage["vb_im"],
             current["ia_re"] + 1j * current["ia_im"], current["ib_re"] + 1j * current["ib_im"]]
    return voltage["frequency"], loop_gain(*parts)


def margin_of(folder, loop):
    """Phase margin, crossover and DC gain of one loop from its voltage and current runs."""
    return phase_margin(*read_loop(folder, loop))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    bias.check(read_values(f"{args.folder}/run.log", list(bias.HALF_DESIGN_A)))
    margins = {}
    for loop in ("loop1", "loop2_floating", "loop2_grounded"):
        margin, crossover, dc = margin_of(args.folder, loop)
        margins[loop] = margin
        report(**{f"{loop}_pm_deg": margin, f"{loop}_crossover_mhz": crossover / 1e6, f"{loop}_dc_db": dc})
    report(pm1_deg=margins["loop1"], pm2_deg=min(margins["loop2_floating"], margins["loop2_grounded"]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop gain: {error}")
