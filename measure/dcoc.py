"""High-pass corner, peaking, 1 MHz gain shift and noise of the offset loop from the dcoc bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .records import MeasureError, read_table, read_values, report

SETTINGS = range(31)
# setting 30 is code 5 (G = 5, F = 0)
CODE5 = 30
IN_BAND_HZ = 1e6
CORNER_DB = 3.0
TABLE = "dcoc_table.txt"


def names(setting):
    return f"gain_on_setting{setting}_db", f"gain_off_setting{setting}_db"


def sweep_file(folder, setting):
    return Path(folder) / f"dcoc_setting{setting}.txt"


def in_band(frequency, gain_db):
    """Gain at 1 MHz, interpolated in log frequency."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep's frequencies must rise")
    if not frequency[0] <= IN_BAND_HZ <= frequency[-1]:
        raise MeasureError(f"the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not hold {IN_BAND_HZ:.3g} Hz")
    return float(np.interp(np.log(IN_BAND_HZ), np.log(frequency), gain_db))


def corner(frequency, gain_db):
    """The high-pass -3 dB corner in Hz: where the gain last rises through the 1 MHz gain less
    3 dB below 1 MHz, interpolated in log frequency."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    threshold = in_band(frequency, gain_db) - CORNER_DB
    low = frequency <= IN_BAND_HZ
    below = np.flatnonzero(low & (gain_db < threshold))
    if below.size == 0:
        raise MeasureError(f"no corner in the sweep: the gain at {frequency[0]:.3g} Hz is "
                           f"{gain_db[0]:.2f} dB, not below {threshold:.2f} dB")
    last = below[-1]
    if last + 1 >= frequency.size or frequency[last + 1] > IN_BAND_HZ:
        raise MeasureError(f"no corner in the sweep: the gain is still below {threshold:.2f} dB at "
                           f"{frequency[last]:.3g} Hz")
    share = (threshold - gain_db[last]) / (gain_db[last + 1] - gain_db[last])
    return float(np.exp(np.log(frequency[last]) + share * (np.log(frequency[last + 1]) - np.log(frequency[last]))))


def peaking(frequency, gain_db):
    """How far the gain between the corner and 1 MHz rises above the 1 MHz gain, in dB (0 if never)."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    reference = in_band(frequency, gain_db)
    band = (frequency >= corner(frequency, gain_db)) & (frequency <= IN_BAND_HZ)
    return max(float(gain_db[band].max()) - reference, 0.0)


def judge(rows):
    """Figures over the settings from {setting: (gain on, gain off, corner in Hz, peaking)}."""
    missing = [setting for setting in SETTINGS if setting not in rows]
    if missing:
        raise MeasureError(f"no result for setting {', '.join(map(str, missing))}")
    for setting, row in rows.items():
        if not all(np.isfinite(value) for value in row):
            raise MeasureError(f"setting {setting}: a value is not a number")
    widest = max(SETTINGS, key=lambda setting: rows[setting][2])
    shifts = {setting: rows[setting][0] - rows[setting][1] for setting in SETTINGS}
    shifted = max(SETTINGS, key=lambda setting: abs(shifts[setting]))
    peaked = max(SETTINGS, key=lambda setting: rows[setting][3])
    return {
        "f_hp_max_khz": rows[widest][2] / 1e3,
        "f_hp_max_setting": widest,
        "f_hp_code5_khz": rows[CODE5][2] / 1e3,
        "gain_shift_max_db": abs(shifts[shifted]),
        "gain_shift_worst_setting": shifted,
        "peaking_max_db": rows[peaked][3],
        "peaking_max_setting": peaked,
    }


def read_rows(folder, values):
    """{setting: (gain on, gain off, corner in Hz, peaking)} from the log's values and the sweeps."""
    rows = {}
    for setting in SETTINGS:
        on, off = (values[name] for name in names(setting))
        sweep = read_table(sweep_file(folder, setting), ["frequency", "gain_db"])
        try:
            found = corner(sweep["frequency"], sweep["gain_db"])
            peak = peaking(sweep["frequency"], sweep["gain_db"])
        except MeasureError as error:
            raise MeasureError(f"setting {setting}: {error}") from None
        rows[setting] = (on, off, found, peak)
    return rows


def write_table(path, rows):
    lines = ["setting gain_on_db gain_off_db f_hp_khz peaking_db"]
    for setting in sorted(rows):
        on, off, found, peak = rows[setting]
        lines.append(f"{setting} {on:.4f} {off:.4f} {found / 1e3:.4f} {peak:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    wanted = [name for setting in SETTINGS for name in names(setting)]
    values = read_values(Path(args.folder) / "run.log", wanted + ["vn_on_nv", "vn_off_nv"])

    rows = read_rows(args.folder, values)
    write_table(Path(args.folder) / TABLE, rows)
    for setting in SETTINGS:
        report(**{f"f_hp_setting{setting}_khz": rows[setting][2] / 1e3})
    figures = judge(rows)
    print(f"largest corner at setting {figures['f_hp_max_setting']} ({figures['f_hp_max_setting']} dB)")
    report(**figures)
    report(vn_1mhz_on_nv=values["vn_on_nv"], vn_1mhz_off_nv=values["vn_off_nv"],
           vn_rise_nv=values["vn_on_nv"] - values["vn_off_nv"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"dcoc: {error}")
