"""Bias check shared by every bench: a run whose bias is off is void."""

import argparse
import sys

from .records import MeasureError, read_values

# Half of each current's design value at tt; a tail below it means the bias or a loop is dead.
# i_tail1 is the mean of the two stage-1 tails, from the supply balance.
HALF_DESIGN_A = {
    "i_tail1": 0.25e-3,
    "i_tail2p": 0.40e-3,
    "i_tail2n": 0.40e-3,
}


def check(values):
    """Raise if any tail current is below half its design value."""
    dead = [f"{name} = {values[name]:.3g} A" for name, half in HALF_DESIGN_A.items() if not values[name] >= half]
    if dead:
        raise MeasureError("bias is off: " + ", ".join(dead))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    args = parser.parse_args(argv)
    check(read_values(args.log, list(HALF_DESIGN_A)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bias check: {error}")
