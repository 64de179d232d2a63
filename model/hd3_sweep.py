"""HD3 of the Verilog-A model over setting and output level, checked against the transistor hd3 bench."""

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
from model.fit import SETTINGS, harmonic_ratio, model_deck, pin_lines, pins_of, run, stage_codes
from measure.records import MeasureError, read_table

LEVELS_MVPPD = [50, 100, 200, 300, 400, 600, 800]
CHECK_LEVEL_MVPPD = 400
# the specification's HD3 limit at 400 mVppd
LIMIT_DBC = -40.0
# the hd3 bench's two rows at 1.08 V: code 5, 30 dB (hd3), and code 0, 0 dB (hd3_code0)
CHECK_ROWS = {30: "hd3", 0: "hd3_code0"}
TOLERANCE_DB = 3.0
PERIODS = 4
COLUMNS = ["corner", "setting_db", "coarse", "fine", "stage1_code", "stage2_setting", "level_mvppd", "output_mvppd",
           "model_hd3_dbc", "transfer_hd3_dbc", "limit", "transistor_hd3_dbc", "difference_db", "check"]


def sweep_levels(setting):
    """Output levels swept at a setting: all of them at the G codes (F = 0), the check level elsewhere."""
    return LEVELS_MVPPD if setting % 6 == 0 else [CHECK_LEVEL_MVPPD]


def sweep_control():
    """Transients of the model for every setting and level, the input set from its own 1 MHz gain."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let high = @vdd[dc]", "set high = $&high"]
    for setting in SETTINGS:
        lines += pin_lines(*pins_of(setting))
        lines += ["ac lin 1 1meg 1meg",
                  "let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                  "set gain = $&gain"]
        for level in sweep_levels(setting):
            lines += [f"let wanted = {level / 2000} / $gain",
                      "alter @vdiff[sin] = [ 0 $&wanted 1meg ]",
                      "tran 1n 6u 0 1n",
                      "linearize v(outp) v(outn)",
                      "let vout = v(outp) - v(outn)",
                      f"wrdata hd3_{setting}_{level}.txt vout",
                      "destroy all"]
    return lines + [".endc"]


def hd3_of_record(path):
    """Output level in mVppd and HD3 in dBc of one transient record."""
    columns = read_table(path, ["time", "vout"])
    first, third = harmonics(columns["time"], columns["vout"], TONE_HZ, PERIODS)
    if first <= 0:
        raise MeasureError(f"{path}: no tone at the output")
    return 2e3 * first, 20 * math.log10(max(third, 1e-15) / first)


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
    """HD3 of the hd3 bench's code-5 and code-0 rows at one corner, from signoff's values.csv, by setting."""
    path = Path(values_csv)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the transistor run wrote no values")
    found = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            where = row.get("where", "").split()
            if not where or where[0] != corner:
                continue
            for setting, name in CHECK_ROWS.items():
                if row.get("row") == name:
                    try:
                        found[setting] = float(row["value"])
                    except (TypeError, ValueError):
                        raise MeasureError(f"{path}: {name} at {corner} is '{row.get('value')}', not a number")
    missing = [name for setting, name in CHECK_ROWS.items() if setting not in found or not math.isfinite(found[setting])]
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
    for setting in SETTINGS:
        code1, code2 = stage_codes(setting)
        coarse, fine = pins_of(setting)
        transfers = []
        for name in (f"s1_dc_{code1}.txt", f"s2_dc_{code2}.txt"):
            columns = read_table(records / name, ["vin", "vout"])
            transfers.append((columns["vin"], columns["vout"]))
        for level in sweep_levels(setting):
            output, hd3 = hd3_of_record(work / f"hd3_{setting}_{level}.txt")
            rows.append({"corner": corner, "setting_db": setting, "coarse": coarse, "fine": fine,
                         "stage1_code": code1, "stage2_setting": code2, "level_mvppd": level, "output_mvppd": output,
                         "model_hd3_dbc": hd3, "transfer_hd3_dbc": transfer_hd3(*transfers, level / 2000)})
    return rows


def judge(rows):
    """Mark each row at the check level within or above the limit, by the model's HD3; return the
    (corner, setting) of those above."""
    above = []
    for row in rows:
        if row["level_mvppd"] == CHECK_LEVEL_MVPPD:
            row["limit"] = "above" if row["model_hd3_dbc"] > LIMIT_DBC else "within"
            if row["limit"] == "above":
                above.append((row["corner"], row["setting_db"]))
    return above


def check(rows, transistors, corner):
    """Fill the transistor columns at the check level; every check is written, met or missed."""
    for row in rows:
        setting = row["setting_db"]
        if row["corner"] == corner and setting in transistors and row["level_mvppd"] == CHECK_LEVEL_MVPPD:
            row["transistor_hd3_dbc"] = transistors[setting]
            row["difference_db"], row["check"] = compare(row["model_hd3_dbc"], transistors[setting])


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def above_text(above):
    if not above:
        return "none"
    return ", ".join(f"{corner} {setting} dB" for corner, setting in above)


def write_csv(path, rows, corners, vdd, made, above):
    source = (f"# generated by make hd3-sweep (model/hd3_sweep.py) at revision {made}: "
              f"model_hd3_dbc from the Verilog-A model fitted by the model bench at {' and '.join(corners)}, {vdd} V; "
              "transfer_hd3_dbc from the stage benches' DC transfers in cascade; transistor_hd3_dbc from the hd3 "
              "bench (stage 1 extracted, the other blocks schematic)")
    limit = (f"# limit: model_hd3_dbc at {CHECK_LEVEL_MVPPD} mVppd against {LIMIT_DBC:.0f} dBc; "
             f"settings above it: {above_text(above)}")
    lines = [source, limit, ",".join(COLUMNS)]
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

    figure, axes = plt.subplots(2, len(corners), figsize=(4 * len(corners), 6.4), sharey="row", dpi=90,
                                squeeze=False)
    for column, corner in enumerate(corners):
        # level sweep at the G codes
        axis = axes[0, column]
        for setting in SETTINGS[::6]:
            points = [row for row in rows if row["corner"] == corner and row["setting_db"] == setting]
            line, = axis.plot([row["output_mvppd"] for row in points], [row["model_hd3_dbc"] for row in points],
                              marker=".", label=f"{setting} dB")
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

        # every setting at the check level
        axis = axes[1, column]
        points = [row for row in rows if row["corner"] == corner and row["level_mvppd"] == CHECK_LEVEL_MVPPD]
        axis.plot([row["setting_db"] for row in points], [row["model_hd3_dbc"] for row in points], marker=".",
                  label="model")
        axis.plot([row["setting_db"] for row in points], [row["transfer_hd3_dbc"] for row in points], "--",
                  linewidth=0.8, label="transfers")
        checked = [row for row in points if "transistor_hd3_dbc" in row]
        axis.plot([row["setting_db"] for row in checked], [row["transistor_hd3_dbc"] for row in checked], "x",
                  markersize=8, label="transistors")
        axis.axhline(LIMIT_DBC, color="red", linewidth=0.8)
        axis.set_xticks(list(SETTINGS[::6]))
        axis.set_xlabel(f"setting (dB), {CHECK_LEVEL_MVPPD} mVppd")
        axis.grid(True, alpha=0.3)
    for row in range(2):
        axes[row, 0].set_ylabel("HD3 (dBc)")
        axes[row, 0].legend(fontsize=7)
    figure.text(0.01, 0.01, f"solid: model; dashed: stage DC transfers in cascade; x: transistors (hd3 bench); make hd3-sweep at {made}",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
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
    above = judge(rows)
    write_csv(args.csv, rows, corners, args.vdd, made, above)
    write_png(args.png, rows, corners, args.vdd, made)
    print(f"settings above {LIMIT_DBC:.0f} dBc at {CHECK_LEVEL_MVPPD} mVppd (model): {above_text(above)}")
    misses = 0
    print(f"HD3 at {CHECK_LEVEL_MVPPD} mVppd and {args.vdd} V, model against transistors (within {TOLERANCE_DB} dB):")
    for row in rows:
        if "check" in row:
            print(f"  {row['corner']} {row['setting_db']} dB: model {row['model_hd3_dbc']:.1f} dBc, transistors "
                  f"{row['transistor_hd3_dbc']:.1f} dBc, difference {row['difference_db']:+.1f} dB, {row['check']}")
            misses += row["check"] != "met"
    if misses:
        sys.exit(f"hd3 sweep: {misses} check(s) missed; written to {args.csv}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError, KeyError, ValueError) as error:
        sys.exit(f"hd3 sweep: {error}")
