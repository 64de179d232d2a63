"""Fine steps, carries, bandwidth and noise over the 31 gain settings of the fine bench."""

import argparse
import sys

from . import bias
from .records import MeasureError, read_values, report

SETTINGS = range(31)
# Stage 1 steps up 6 dB and stage 2 down 5 dB at once on these steps, so they carry stage 1's
# own 6 dB step error and are judged apart.
CARRIES = (5, 11, 17)


def names(setting):
    return (f"gain_setting{setting}_db", f"f3db_setting{setting}_mhz", f"vn_setting{setting}_nv")


def step_errors(gains):
    """{N: |gain(N + 1) - gain(N) - 1 dB|} for the steps from setting N."""
    return {setting: abs(gains[setting + 1] - gains[setting] - 1.0) for setting in range(len(gains) - 1)}


def judge(gains, bandwidths):
    """Worst fine step and carry with the setting each starts from, and the least bandwidth."""
    if len(gains) != len(SETTINGS) or len(bandwidths) != len(SETTINGS):
        raise MeasureError(f"expected {len(SETTINGS)} settings, got {len(gains)} gains and {len(bandwidths)} bandwidths")
    errors = step_errors(gains)
    fine = {setting: error for setting, error in errors.items() if setting not in CARRIES}
    carries = {setting: errors[setting] for setting in CARRIES}
    worst_fine = max(fine, key=fine.get)
    worst_carry = max(carries, key=carries.get)
    narrowest = min(range(len(bandwidths)), key=lambda setting: bandwidths[setting])
    return {
        "fine_step_err_max_db": fine[worst_fine],
        "fine_step_worst_from": worst_fine,
        "carry_err_max_db": carries[worst_carry],
        "carry_worst_from": worst_carry,
        "f3db_min_mhz": bandwidths[narrowest],
        "f3db_min_setting": narrowest,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    args = parser.parse_args(argv)
    wanted = [name for setting in SETTINGS for name in names(setting)]
    values = read_values(args.log, wanted + list(bias.HALF_DESIGN_A))
    bias.check(values)

    gains = [values[names(setting)[0]] for setting in SETTINGS]
    bandwidths = [values[names(setting)[1]] for setting in SETTINGS]
    for setting, error in step_errors(gains).items():
        report(**{f"step{setting}_err_db": error})
    report(**judge(gains, bandwidths))
    report(vn_max_nv=max(values[names(setting)[2]] for setting in SETTINGS))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"fine: {error}")
