"""HD3 of the Verilog-A model over code and output level, checked against the transistor hd3 bench."""

import argparse
import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.hd3 import TONE_HZ, harmonics
from model.fit import gate_lines, harmonic_ratio, model_deck, run
from measure.records import MeasureError, read_table

CODES = range(6)
LEVELS_MVPPD = [50, 100, 200, 300, 400, 600, 800]
CHECK_LEVEL_MVPPD = 400
# the hd3 bench's two rows at 1.08 V: code 5 (hd3) and code 0 (hd3_code0)
CHECK_ROWS = {5: "hd3", 0: "hd3_code0"}
TOLERANCE_DB = 3.0
PERIODS = 4
COLUMNS = ["corner", "code", "level_mvppd", "output_mvppd", "model_hd3_dbc", "transfer_hd3_dbc",
           "transistor_hd3_dbc", "difference_db", "check"]


def sweep_control():
    """Transients of the model for every code and level, the input set from its own 1 MHz gain."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    for code in CODES:
        lines += gate_lines(code)
        lines += ["ac lin 1 1meg 1meg",
                  "let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                  "set gain = $&gain"]
        for level in LEVELS_MVPPD:
            lines += [f"let wanted = {level / 2000} / $gain",
                      "alter @vdiff[sin] = [ 0 $&wanted 1meg ]",
                      "tran 1n 6u 0 1n",
                      "linearize v(outp) v(outn)",
                      "let vout = v(outp) - v(outn)",
                      f"wrdata hd3_{code}_{level}.txt vout",
                      "destroy all"]
    return lines + [".endc"]


def hd3_of_record(path):
    """Output level in mVppd and HD3 in dBc of one transient record."""
    columns = read_table(path, ["time", "vout"])
    first, third = harmonics(columns["time"], columns["vout"], TONE_HZ, PERIODS)
    if first <= 0:
        raise MeasureError(f"{path}: no tone at the output")
    return 2e3 * first, 20 * math.log10(max(third, 1e-15) / first)


def stage_codes(code):
    """Stage-1 and stage-2 codes of a channel code."""
    return min(code, 3), min(max(code - 3, 0), 2)


def transfer_hd3(stage1, stage2, peak):
    """HD3 in dBc of the two stages' DC transfers in cascade, for the tone that their small-signal
    gain maps to peak volts; each transfer is (vin, vout) and neither may be extrapolated."""
    first, second = CubicSpline(*stage1), CubicSpline(*stage2)
    amplitude = peak / (float(first(0.0, 1)) * float(second(0.0, 1)))
    if amplitude > min(-stage1[0][0], stage1[0][-1]):
        raise MeasureError(f"stage 1's DC transfer does not reach {2e3 * peak:.0f} mVppd at the output")
    middle = first(amplitude * np.array([-1.0, 1.0]))
    if middle[0] < stage2[0][0] or middle[1] > stage2[0][-1]:
        raise MeasureError(f"stage 2's DC transfer does not reach {2e3 * peak:.0f} mVppd at the output")
    _, ratio = harmonic_ratio(lambda x: second(first(x)), amplitude)
    return 20 * math.log10(max(abs(ratio), 1e-15))


def transistor_hd3(values_csv, corner):
    """HD3 of the hd3 bench's code-5 and code-0 rows at one corner, from signoff's values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the transistor run wrote no values")
    found = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            where = row.get("where", "").split()
            if not where or where[0] != corner:
                continue
            for code, name in CHECK_ROWS.items():
                if row.get("row") == name:
                    try:
                        found[code] = float(row["value"])
                    except (TypeError, ValueError):
                        raise MeasureError(f"{path}: {name} at {corner} is '{row.get('value')}', not a number")
    missing = [CHECK_ROWS[code] for code in CHECK_ROWS if code not in found or not math.isfinite(found[code])]
    if missing:
        raise MeasureError(f"{path}: no value of {', '.join(missing)} at {corner}")
    return found


def compare(model, transistor, tolerance=TOLERANCE_DB):
    """Difference model - transistors in dB and whether it lies within the tolerance."""
    difference = model - transistor
    return difference, "met" if abs(difference) <= tolerance else "missed"


def signoff_sim(bench, corner, out, extra=()):
    command = ["signoff", "sim", "signoff/clugain.toml", bench, "--corner", corner, *extra, "-j", "2",
               "--out", str(out)]
    print("$", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench} ") or line.startswith("row "):
            print("  " + line, flush=True)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr.strip()[-300:]}")


def model_sweep(corner, vdd, out, root):
    """Fit the model at the corner with the model bench, then sweep it; rows of the CSV."""
    signoff_sim("model", corner, out / "model", ["--at", f"vdd={vdd}"])
    runs = sorted((out / "model").rglob("model_run.json"))
    if len(runs) != 1:
        raise MeasureError(f"{out / 'model'}: {len(runs)} model runs, not one")
    fitted = json.loads(runs[0].read_text())
    if abs(fitted["vdd"] - vdd) > 1e-9:
        raise MeasureError(f"the model was fitted at {fitted['vdd']} V, not {vdd} V")

    work = (out / "sweep").resolve()
    work.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = fitted["spiceinit"]
    run("hd3_sweep.sp", work, model_deck(f"clugain model, HD3 sweep at {corner}", fitted["header"],
                                         fitted["parameters"], fitted["osdi"], sweep_control(), root))
    records = runs[0].parent
    rows = []
    for code in CODES:
        code1, code2 = stage_codes(code)
        transfers = []
        for name in (f"s1_dc_{code1}.txt", f"s2_dc_{code2}.txt"):
            columns = read_table(records / name, ["vin", "vout"])
            transfers.append((columns["vin"], columns["vout"]))
        for level in LEVELS_MVPPD:
            output, hd3 = hd3_of_record(work / f"hd3_{code}_{level}.txt")
            rows.append({"corner": corner, "code": code, "level_mvppd": level, "output_mvppd": output,
                         "model_hd3_dbc": hd3, "transfer_hd3_dbc": transfer_hd3(*transfers, level / 2000)})
    return rows


def check(rows, transistors, corner):
    """Fill the transistor columns at the check level; every check is written, met or missed."""
    for row in rows:
        if row["corner"] == corner and row["code"] in transistors and row["level_mvppd"] == CHECK_LEVEL_MVPPD:
            row["transistor_hd3_dbc"] = transistors[row["code"]]
            row["difference_db"], row["check"] = compare(row["model_hd3_dbc"], transistors[row["code"]])


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write_csv(path, rows, corners, vdd, made):
    source = (f"# generated by make hd3-sweep (model/hd3_sweep.py) at revision {made}: "
              f"model_hd3_dbc from the Verilog-A model fitted by the model bench at {' and '.join(corners)}, {vdd} V; "
              "transfer_hd3_dbc from the stage benches' DC transfers in cascade; transistor_hd3_dbc from the hd3 "
              "bench (stage 1 extracted, the other blocks schematic)")
    lines = [source, ",".join(COLUMNS)]
    for row in rows:
        cells = []
        for name in COLUMNS:
            value = row.get(name, "")
            cells.append(f"{value:.2f}" if isinstance(value, float) else str(value))
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def write_png(path, rows, corners, vdd, made):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(corners), figsize=(4 * len(corners), 3.4), sharey=True, dpi=90)
    axes = np.atleast_1d(axes)
    for axis, corner in zip(axes, corners):
        for code in CODES:
            points = [row for row in rows if row["corner"] == corner and row["code"] == code]
            line, = axis.plot([row["output_mvppd"] for row in points], [row["model_hd3_dbc"] for row in points],
                              marker=".", label=f"code {code}")
            axis.plot([row["level_mvppd"] for row in points], [row["transfer_hd3_dbc"] for row in points],
                      "--", color=line.get_color(), linewidth=0.8)
            checked = [row for row in points if "transistor_hd3_dbc" in row]
            axis.plot([row["output_mvppd"] for row in checked], [row["transistor_hd3_dbc"] for row in checked],
                      "x", color=line.get_color(), markersize=8)
        axis.set_xscale("log")
        axis.set_xticks(LEVELS_MVPPD, [str(level) for level in LEVELS_MVPPD], fontsize=7)
        axis.minorticks_off()
        axis.set_title(f"{corner}, {vdd} V", fontsize=9)
        axis.set_xlabel("output (mVppd)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("HD3 (dBc)")
    axes[0].legend(fontsize=7)
    figure.text(0.01, 0.01, f"solid: model; dashed: stage DC transfers in cascade; x: transistors (hd3 bench); make hd3-sweep at {made}",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Description": "generated by make hd3-sweep (model/hd3_sweep.py)"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_hot_rbcs")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--out", default="build/hd3_sweep")
    parser.add_argument("--csv", default="doc/hd3_sweep.csv")
    parser.add_argument("--png", default="doc/hd3_sweep.png")
    args = parser.parse_args(argv)
    root = Path.cwd()
    corners = args.corners.split(",")
    made = revision()

    rows = []
    for corner in corners:
        out = Path(args.out) / corner
        rows += model_sweep(corner, args.vdd, out, root)
        signoff_sim("hd3", corner, out / "hd3")
        check(rows, transistor_hd3(out / "hd3" / "spec" / "values.csv", corner), corner)

    checked = sum("check" in row for row in rows)
    if checked != len(corners) * len(CHECK_ROWS):
        raise MeasureError(f"{checked} checks made, not {len(corners) * len(CHECK_ROWS)}")
    write_csv(args.csv, rows, corners, args.vdd, made)
    write_png(args.png, rows, corners, args.vdd, made)
    misses = 0
    print(f"HD3 at {CHECK_LEVEL_MVPPD} mVppd and {args.vdd} V, model against transistors (within {TOLERANCE_DB} dB):")
    for row in rows:
        if "check" in row:
            print(f"  {row['corner']} code {row['code']}: model {row['model_hd3_dbc']:.1f} dBc, transistors "
                  f"{row['transistor_hd3_dbc']:.1f} dBc, difference {row['difference_db']:+.1f} dB, {row['check']}")
            misses += row["check"] != "met"
    if misses:
        sys.exit(f"hd3 sweep: {misses} check(s) missed; written to {args.csv}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError, KeyError, ValueError) as error:
        sys.exit(f"hd3 sweep: {error}")
