"""The decoder's Icarus testbench: failures against the gain table and unknown outputs at power-up."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .records import MeasureError, read_values, report

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "clugain_dec.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "clugain_dec_tb.sv"

# twelve power-up codes, then both codes of each of the 4,096 ordered pairs of (G, F)
CHECKS = 12 + 2 * 64 * 64
FIGURES = ["checks", "failures", "unknown_outputs"]
TIMEOUT_S = 120


def run(command, log):
    tool = shutil.which(command[0])
    if tool is None:
        raise MeasureError(f"{command[0]} not found")
    try:
        result = subprocess.run([tool, *command[1:]], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} did not finish in {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}: {(result.stdout + result.stderr).strip()[-400:]}")
    return log


def read_figures(log):
    """The bench's counts; a bench that stopped before its last check is an error."""
    values = read_values(log, FIGURES)
    if values["checks"] != CHECKS:
        raise MeasureError(f"{log}: {values['checks']:.0f} checks, expected {CHECKS}")
    return {name: int(values[name]) for name in ("failures", "unknown_outputs")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    for source in (args.rtl, TESTBENCH):
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such file")
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    image = work / "clugain_dec_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), args.rtl, str(TESTBENCH)],
        work / "iverilog.log")
    log = run(["vvp", "-n", str(image)], work / "vvp.log")
    report(**read_figures(log))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")
