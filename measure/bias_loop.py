"""Loop gain of the bias's replica loop that sets vbn, broken at vbn with every gate on vbn as its load."""

import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bias, loopgain
from measure.decks import bench_deck, command_paths, run
from measure.records import MeasureError, read_table, read_values, report
from measure.stage1_points import NMOS, PMOS

CELL = "clugain_bias"
NET = "vbn"
DRIVE = "vbn_drive"
SUPPLIES = ("vdd", "vss")
LOOP = "bias_loop"
LOAD_FREQUENCY = 1e5
CURRENTS = ["i_ibias", "i_vbn_ref", *bias.HALF_DESIGN_A]

# The bench alters these by their flattened names.
BREAK = [f"vbreak {NET} {DRIVE} dc 0 ac 0", f"ibreak vss {NET} dc 0 ac 0"]


def joined(lines):
    """Lines with SPICE continuations joined to the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def side(words):
    """Which side of the break one element line of the bias cell is on ("drive", "load" or None if
    vbn is not on it), and its words as they go into the broken cell.

    A MOS whose drain or source is on vbn drives vbn and moves behind the break, with its gate
    where it is a diode. A MOS with only its gate on vbn stays on the load side with every tail,
    and so does a capacitor or resistor from vbn to a supply."""
    nodes = [word for word in words[1:] if "=" not in word]
    if NET not in nodes[:-1]:
        return None, words
    model = nodes[-1]
    if words[0][0].lower() == "x" and model in (NMOS, PMOS) and len(nodes) == 5:
        drain, gate, source, bulk = nodes[:4]
        if NET == bulk:
            raise MeasureError(f"{words[0]} has its bulk on {NET}")
        if NET not in (drain, source):
            return "load", words
        return "drive", [words[0]] + [DRIVE if word == NET and position < 4 else word
                                      for position, word in enumerate(words[1:])]
    others = [node for node in nodes[:-1] if node != NET]
    if others and all(node in SUPPLIES for node in others):
        return "load", words
    raise MeasureError(f"{words[0]} joins {NET} to {' '.join(others)}: no break at {NET} would open the loop through it")


def break_loop(text):
    """The netlist with the bias's vbn loop broken by a zero-volt source from vbn to vbn_drive and a
    current source into vbn, both at zero AC until the bench sets one; DC is unchanged."""
    lines = joined(text.splitlines())
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:1]] == [".subckt"] and line.split()[1:2] == [CELL]]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} subcircuits {CELL} in the netlist, not one")
    start = starts[0]
    if NET not in lines[start].split()[2:]:
        raise MeasureError(f"{CELL} has no port {NET}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"{CELL} has no .ends")
    if any(DRIVE in line.split() for line in lines[start:end]):
        raise MeasureError(f"{CELL} already has a net {DRIVE}")

    drivers, loads = [], []
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            body.append(line)
            continue
        where, words = side(words)
        if where == "drive":
            drivers.append(words[0])
        elif where == "load":
            loads.append(words[0])
        body.append(" ".join(words))
    if not drivers:
        raise MeasureError(f"no device of {CELL} drives {NET}")
    if not loads:
        raise MeasureError(f"no device of {CELL} senses {NET}, so {NET} closes no loop there")
    print(f"break at {NET}: {' '.join(drivers)} drive it, {' '.join(loads)} and every tail load it")
    return "\n".join(lines[:start + 1] + body + BREAK + lines[end:]) + "\n"


def load_capacitance(folder, frequency=LOAD_FREQUENCY):
    """Capacitance on the load side of the break in pF, from the voltage run's current into it."""
    table = read_table(f"{folder}/{LOOP}_voltage.txt", ["frequency", "vb_re", "vb_im", "iload_re", "iload_im"])
    if not table["frequency"][0] <= frequency <= table["frequency"][-1]:
        raise MeasureError(f"the voltage run does not reach {frequency:.3g} Hz")
    admittance = (table["iload_re"] + 1j * table["iload_im"]) / (table["vb_re"] + 1j * table["vb_im"])
    susceptance = np.interp(np.log(frequency), np.log(table["frequency"]), admittance.imag)
    return susceptance / (2 * np.pi * frequency) * 1e12


def single_crossover(frequency, gain):
    """Fail if the loop gain comes back above 1 after its first crossover."""
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude <= 1)
    if below.size and np.any(magnitude[below[0]:] > 1):
        again = below[0] + np.flatnonzero(magnitude[below[0]:] > 1)[0]
        raise MeasureError(f"the loop gain rises above 1 again at {frequency[again]:.3g} Hz")


def judge(folder, log):
    """Check the bias, then print the loop's margin, crossover, DC gain and load and the bias currents."""
    values = read_values(log, CURRENTS)
    bias.check(values)
    frequency, gain = loopgain.read_loop(folder, LOOP)
    margin, crossover, dc = loopgain.phase_margin(frequency, gain)
    single_crossover(frequency, gain)
    report(pm_deg=margin, crossover_mhz=crossover / 1e6, dc_db=dc, load_pf=load_capacitance(folder),
           **{f"{name}_ua": values[name] * 1e6 for name in CURRENTS})


def main():
    root, work, header, netlist = command_paths()

    broken = work / "cells_broken.spice"
    broken.write_text(break_loop(netlist.read_text()))
    log = run("bias_loop.sp", work, bench_deck("bias replica loop, code 5", header, broken.resolve(),
                                               (root / "bench/bias_loop.sp").resolve(), []))
    judge(work, log)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"bias loop: {error}")
