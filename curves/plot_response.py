"""Frequency response at code 5 over the corners, from the bandwidth bench's records, for the README."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.records import MeasureError, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds one bandwidth run folder per corner")
    parser.add_argument("output")
    parser.add_argument("--source", required=True,
                        help="what the run simulated, for the title, such as 'stage 1 extracted'")
    args = parser.parse_args(argv)
    records = sorted(Path(args.runs).glob("*/bandwidth.txt"))
    if not records:
        raise MeasureError(f"{args.runs}: no bandwidth.txt in any run folder")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for record in records:
        columns = read_table(record, ["frequency", "gain"])
        axes.semilogx(columns["frequency"], columns["gain"], label=record.parent.name)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(0, 35)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"clugain code 5, {args.source}, bandwidth bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot: {error}")
