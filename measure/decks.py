"""Writing and running the decks that a command bench builds around $SIGNOFF_NETLIST."""

import re
import subprocess
from pathlib import Path

from .records import MeasureError, environment

# A failed gmin step is one of ngspice's fallbacks on the way to an operating point; the
# solution it lands on is checked by the tail current.
FALLBACK = re.compile(r"gmin stepping failed", re.IGNORECASE)


def check_log(text):
    """Fail on anything ngspice reports as an error or a failed analysis."""
    for line in text.splitlines():
        if FALLBACK.search(line):
            continue
        if re.search(r"\berror\b|\bfailed\b|fatal|timestep too small", line, re.IGNORECASE):
            raise MeasureError(f"ngspice: {line.strip()}")


def bench_deck(title, header, netlist, bench, control):
    """A deck of the corner's header, the simulated netlist, one bench file and a control block."""
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", f".include {bench}",
                      *control, ".end", ""])


def run(deck, work, text):
    """Write and run one deck in work; any ngspice error fails the bench."""
    path = work / deck
    path.write_text(text)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, timeout=900)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(log.read_text(errors="replace"))
    return log


def command_paths():
    """The project root, and the run folder (made here), corner header and simulated netlist that
    signoff gives a command bench."""
    root = Path.cwd()
    work = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    environment("SPICE_USERINIT_DIR")
    work.mkdir(parents=True, exist_ok=True)
    return root, work, header, netlist
