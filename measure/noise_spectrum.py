"""Input-referred noise at 1 MHz from the noise-spectrum bench's record."""

import argparse
import sys

import numpy as np

from . import bias
from .records import MeasureError, read_table, read_values, report


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log scales between the nearest points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(density <= 0):
        raise MeasureError("a noise density is not positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3g} Hz is outside the record ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def read_spectrum(folder):
    columns = read_table(f"{folder}/noise.txt", ["frequency", "vn"])
    return columns["frequency"], columns["vn"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    bias.check(read_values(f"{args.folder}/run.log", list(bias.HALF_DESIGN_A)))
    frequency, density = read_spectrum(args.folder)
    report(vn_1mhz_nv=density_at(frequency, density, 1e6) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise spectrum: {error}")
