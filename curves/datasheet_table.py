"""The datasheet's table of every row at every corner, typed out of the runs' spec/values.csv."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from measure import fine
from measure.records import MeasureError, read_values
from measure.sources import source_phrase

CONFIGS = ["signoff/clugain.toml", "signoff/clugain_stage1.toml"]
HEADER = ["row", "where", "value", "unit", "netlist"]
COMMAND = "make datasheet-table"

# benches that simulate no transistors: their source follows from the figure's bench
LOGIC_SOURCES = {"logic": "RTL, Icarus", "flow": "routed netlist, OpenROAD"}


# configuration

def load_config(path, root=Path(".")):
    """The configuration with its includes, and the rows that it adds itself."""
    path = Path(path)
    try:
        own = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    include = own.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        included = load_config(root / name, root)
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += included[key]
        merged["library"].update(included["library"])
        merged.setdefault("kind", included.get("kind"))
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += own.get(key, [])
    merged["library"].update(own.get("library", {}))
    if "kind" in own:
        merged["kind"] = own["kind"]
    merged["name"] = own.get("name", path.stem)
    merged["path"] = str(path)
    merged["own_rows"] = [spec["name"] for spec in own.get("spec", [])]
    if not merged["corner"] or not merged["spec"]:
        raise MeasureError(f"{path}: no corners or no rows")
    return merged


def netlist_source(config):
    """What the transistor benches of a configuration simulate."""
    if config.get("kind") == "analog":
        return "extracted"
    cells = set(config["library"].get("cells", []))
    drawn = {cell["name"] for cell in config["cell"] if "layout" in cell}
    return source_phrase(drawn, cells - drawn)


def row_source(config, spec):
    bench = spec["figure"].split(".")[0]
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    if bench == "model":
        return "model against " + netlist_source(config).split(",")[0]
    return netlist_source(config)


# values

def read_values_csv(path, corners):
    """Entries of a values.csv as (row, corner, qualifier, value, unit); anything unreadable fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise MeasureError(f"{path}: header {header}, not {','.join(HEADER)}")
        entries = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value '{text}' is not finite")
            match = re.fullmatch(r"(\w+)(?:,?\s+(.*))?", where.strip())
            if not row or not match or match[1] not in corners:
                raise MeasureError(f"{path}:{number}: cannot read row '{row}' at '{where}'")
            entries.append((row, match[1], (match[2] or "").strip(), value, unit))
    return entries


def margin(spec, value):
    """How far a value is inside the row's limits, in the row's unit; negative when it misses."""
    inside = math.inf
    if "max" in spec:
        inside = min(inside, spec["max"] - value)
    if "min" in spec:
        inside = min(inside, value - spec["min"])
    return inside


def worst(spec, entries):
    """The entry with the least margin; the first of equals."""
    if not entries:
        raise MeasureError(f"{spec['name']}: nothing to compare")
    return min(entries, key=lambda entry: margin(spec, entry[3]))


# table

def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return " and ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def conditions_text(spec):
    parts = []
    for name, values in spec.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        parts.append(f"{name} = {', '.join(f'{value:g}' for value in values)}")
    if "samples" in spec:
        statistic = spec.get("statistic")
        parts.append(f"{spec['samples']} samples" + (f", {statistic}" if statistic else ", every one"))
    return "; ".join(parts)


def corner_cell(spec, entries):
    """The worst figure at one corner, naming the point when the corner has several."""
    chosen = worst(spec, entries)
    text = f"{chosen[3]:.4g}"
    if len({entry[3] for entry in entries}) > 1 and chosen[2]:
        text += f" ({chosen[2]})"
    return text, margin(spec, chosen[3]) >= 0


def verdict(spec, judged, missing):
    if not judged:
        return "not run"
    if not all(judged):
        word = "no"
    elif missing:
        word = f"yes where run, {len(missing)} not run"
    else:
        word = "yes"
    return word + (" (stretch)" if spec.get("stretch") else "")


def table_rows(config, entries, corners):
    """One line for every row of the configuration, in its order."""
    known = {spec["name"] for spec in config["spec"]}
    stray = sorted({entry[0] for entry in entries} - known)
    if stray:
        raise MeasureError(f"{config['path']}: values.csv has rows that the configuration lacks: {', '.join(stray)}")
    lines = []
    for spec in config["spec"]:
        for entry in entries:
            if entry[0] == spec["name"] and spec.get("unit") and entry[4] and entry[4] != spec["unit"]:
                raise MeasureError(f"{spec['name']}: unit {entry[4]} in values.csv, {spec['unit']} in the configuration")
        required = spec.get("corners", [corner["name"] for corner in config["corner"]])
        cells, judged, missing = [], [], []
        for corner in corners:
            here = [entry for entry in entries if entry[0] == spec["name"] and entry[1] == corner]
            if here:
                text, met = corner_cell(spec, here)
                cells.append(text)
                judged.append(met)
            elif corner in required:
                cells.append("not run")
                missing.append(corner)
            else:
                cells.append("n/a")
        lines.append([f"`{spec['name']}`", conditions_text(spec), limit_text(spec), *cells,
                      verdict(spec, judged, missing), row_source(config, spec)])
    return lines


def read_report(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error


def layout_rows(config, report, corners):
    """DRC and LVS of a drawn block, from the run's report, which has no figure for them in values.csv."""
    lines = []
    for check, limit in (("drc", "no violation"), ("lvs", "match")):
        if report is None:
            result = "not run"
        else:
            try:
                found = report["checks"][check]
                texts = "; ".join(item["text"] for item in found["items"])
                result = ("yes" if found["status"] == "pass" else "no") + f" ({texts})"
            except (KeyError, TypeError) as error:
                raise MeasureError(f"{config['path']}: the report has no readable {check} check ({error})") from error
        lines.append([f"`{check}`", ", ".join(config["library"].get("cells", [])), limit,
                      *["n/a"] * len(corners), result, "layout"])
    return lines


def run_text(values_path, config):
    report = Path(values_path).parent.parent / "report.json"
    if not Path(values_path).is_file():
        return f"{config['path']} (no {values_path}, so its rows are not run)"
    if report.is_file():
        verdict_word = read_report(report).get("verdict")
        if not isinstance(verdict_word, str):
            raise MeasureError(f"{report}: no verdict")
        return f"{values_path} (`signoff run {config['path']}`, {verdict_word})"
    return f"{values_path} (a partial run of {config['path']}, without report.json)"


def build_table(config_paths, build, root=Path(".")):
    configs = [load_config(root / path, root) for path in config_paths]
    for config, path in zip(configs, config_paths):
        config["path"] = path
    corners = list(dict.fromkeys(corner["name"] for config in configs for corner in config["corner"]))
    values = [Path(build) / "signoff" / config["name"] / "spec" / "values.csv" for config in configs]
    if not any(path.is_file() for path in values):
        raise MeasureError("no values.csv: " + ", ".join(map(str, values)))
    lines = []
    for config, path in zip(configs, values):
        entries = read_values_csv(path, corners) if path.is_file() else []
        lines += table_rows(config, entries, corners)
        if config.get("kind") == "analog":
            report = path.parent.parent / "report.json"
            lines += layout_rows(config, read_report(report) if report.is_file() else None, corners)
    runs = " and ".join(run_text(path, config) for config, path in zip(configs, values))
    text = [f"Generated by `{COMMAND}` (curves/datasheet_table.py) from {runs}.", ""]
    heading = ["Row", "Conditions", "Limit", *corners, "Met", "Source"]
    text.append("| " + " | ".join(heading) + " |")
    text.append("|" + "---|" * len(heading))
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def summary_table(config_paths, build, root=Path(".")):
    """One line a row: its limit, its worst figure over the corners and where, for the README."""
    configs = [load_config(root / path, root) for path in config_paths]
    for config, path in zip(configs, config_paths):
        config["path"] = path
    corners = list(dict.fromkeys(corner["name"] for config in configs for corner in config["corner"]))
    lines, runs = [], []
    for config in configs:
        path = Path(build) / "signoff" / config["name"] / "spec" / "values.csv"
        entries = read_values_csv(path, corners)
        runs.append(run_text(path, config))
        for spec in config["spec"]:
            here = [entry for entry in entries if entry[0] == spec["name"]]
            if not here:
                lines.append([f"`{spec['name']}`", limit_text(spec), "not run", "", "not run", row_source(config, spec)])
                continue
            chosen = worst(spec, here)
            where = chosen[1] + (f" ({chosen[2]})" if chosen[2] and len({entry[3] for entry in here}) > 1 else "")
            lines.append([f"`{spec['name']}`", limit_text(spec), f"{chosen[3]:.4g}", where,
                          "yes" if margin(spec, chosen[3]) >= 0 else "no", row_source(config, spec)])
    text = [f"Generated by `{COMMAND}` (curves/datasheet_table.py) from {' and '.join(runs)}.", ""]
    heading = ["Row", "Limit", "Worst", "Where", "Met", "Source"]
    text.append("| " + " | ".join(heading) + " |")
    text.append("|" + "---|" * len(heading))
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


# the stage1_noise bench's figures at each corner, from its command log
NOISE_FIGURES = [("gm1_ms", "gm1", "{:.2f} mS"), ("gm3_ms", "gm3", "{:.2f} mS"), ("gmb_ms", "gmb", "{:.2f} mS"),
                 ("rl_eff_ohm", "RL_eff", "{:.0f} ohm"), ("rs_ohm", "Rs", "{:.1f} ohm"),
                 ("hand_flicker_nv", "Hand flicker", "{:.2f} nV/rtHz"), ("sim_flicker_nv", ".noise flicker", "{:.2f} nV/rtHz"),
                 ("hand_nv", "Hand", "{:.2f} nV/rtHz"), ("sim_nv", ".noise", "{:.2f} nV/rtHz"),
                 ("hand_err_db", "Difference", "{:.2f} dB")]
NOISE_BENCH = "stage1_noise"


def read_figures(path, names):
    """name = value lines of a command log; every name must be there once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"{path}: {len(values)} lines of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {values[0]} is not a number") from None
    return found


def bench_table(config_path, build, bench, columns, what, root=Path(".")):
    """One line a corner of the figures that a command bench of the channel's run printed."""
    config = load_config(root / config_path, root)
    folder = Path(build) / "signoff" / config["name"] / "spec" / bench
    report = Path(build) / "signoff" / config["name"] / "report.json"
    if not report.is_file():
        raise MeasureError(f"{report}: no such file, so the {bench} table has no whole run")
    verdict_word = read_report(report).get("verdict")
    names = [name for name, _, _ in columns]
    text = [f"Generated by `{COMMAND}` (curves/datasheet_table.py) from the {bench} bench of "
            f"`signoff run {config_path}` ({verdict_word}), {what}.", ""]
    heading = ["Corner", *[title for _, title, _ in columns]]
    text.append("| " + " | ".join(heading) + " |")
    text.append("|" + "---|" * len(heading))
    for corner in (corner["name"] for corner in config["corner"]):
        figures = read_figures(folder / corner / "command.log", names)
        text.append("| " + " | ".join([corner, *[form.format(figures[name]) for name, _, form in columns]]) + " |")
    return "\n".join(text) + "\n"


def noise_table(config_path, build, root=Path(".")):
    """The noise technique's figures at every corner of the channel's run."""
    config = load_config(root / config_path, root)
    return bench_table(config_path, build, NOISE_BENCH, NOISE_FIGURES,
                       f"{netlist_source(config)}, code 5, 1 MHz", root)


MODEL_FIGURES = [("gain_err_max_db", "model_gain", "{:.3f} dB"), ("model_f3db_mhz", "Model bandwidth", "{:.1f} MHz"),
                 ("channel_f3db_mhz", "Transistors' bandwidth", "{:.1f} MHz"),
                 ("model_vn_1mhz_nv", "Model noise, 1 MHz", "{:.2f} nV/rtHz"),
                 ("channel_vn_1mhz_nv", "Transistors' noise, 1 MHz", "{:.2f} nV/rtHz"),
                 ("model_vn_10mhz_nv", "Model noise, 10 MHz", "{:.2f} nV/rtHz"),
                 ("channel_vn_10mhz_nv", "Transistors' noise, 10 MHz", "{:.2f} nV/rtHz"),
                 ("noise_err_db", "model_noise", "{:.3f} dB"),
                 ("model_fp1_5_mhz", "Stage-1 pole, code 5", "{:.0f} MHz"),
                 ("model_fp2_2_mhz", "Stage-2 pole, code 5", "{:.0f} MHz"),
                 ("model_hp_khz", "Model high-pass, code 5", "{:.2f} kHz"),
                 ("channel_hp_khz", "Transistors' high-pass, code 5", "{:.2f} kHz"),
                 ("model_hp_err_pct", "model_hp", "{:.1f}%")]


def model_table(config_path, build, root=Path(".")):
    """The model bench's comparison with the transistor channel at every corner."""
    config = load_config(root / config_path, root)
    return bench_table(config_path, build, "model", MODEL_FIGURES,
                       f"model against {netlist_source(config).split(',')[0]}", root)


DCOC_FIGURES = [("dcoc", "post.log", "f_hp_setting0_khz", "Corner at 0 dB", "{:.2f} kHz"),
                ("dcoc", "post.log", "f_hp_max_khz", "dcoc_corner (largest)", "{:.2f} kHz"),
                ("dcoc", "post.log", "peaking_max_db", "Peaking", "{:.2f} dB"),
                ("dcoc", "post.log", "gain_shift_max_db", "dcoc_gain_shift", "{:.3f} dB"),
                ("dcoc", "post.log", "vn_1mhz_on_nv", "Noise, loop on", "{:.2f} nV/rtHz"),
                ("dcoc", "post.log", "vn_rise_nv", "Rise", "{:.3f} nV/rtHz"),
                ("dcoc_loop", "command.log", "offset_pm_min_deg", "offset_loop_phase_margin", "{:.1f} deg"),
                ("dcoc_loop", "command.log", "offset_loop_dc_db", "Loop gain at DC", "{:.1f} dB"),
                ("dcoc_loop", "command.log", "integrator_dc_db", "integrator_dc_gain", "{:.1f} dB"),
                ("dcoc_loop", "command.log", "mirror_pm_min_deg", "mirror_loop_phase_margin", "{:.1f} deg")]


def dcoc_table(config_path, build, root=Path(".")):
    """The offset loop's figures at every corner of the channel's run, from its two benches."""
    config = load_config(root / config_path, root)
    folder = Path(build) / "signoff" / config["name"] / "spec"
    report = Path(build) / "signoff" / config["name"] / "report.json"
    if not report.is_file():
        raise MeasureError(f"{report}: no such file, so the offset loop's table has no whole run")
    text = [f"Generated by `{COMMAND}` (curves/datasheet_table.py) from the dcoc and dcoc_loop benches of "
            f"`signoff run {config_path}` ({read_report(report).get('verdict')}), {netlist_source(config)}, "
            "loop on.", ""]
    heading = ["Corner", *[title for _, _, _, title, _ in DCOC_FIGURES]]
    text.append("| " + " | ".join(heading) + " |")
    text.append("|" + "---|" * len(heading))
    for corner in (corner["name"] for corner in config["corner"]):
        cells = [corner]
        for bench, log in dict.fromkeys((bench, log) for bench, log, _, _, _ in DCOC_FIGURES):
            wanted = [entry for entry in DCOC_FIGURES if entry[:2] == (bench, log)]
            figures = read_figures(folder / bench / corner / log, [name for _, _, name, _, _ in wanted])
            cells += [form.format(figures[name]) for _, _, name, _, form in wanted]
        text.append("| " + " | ".join(cells) + " |")
    return "\n".join(text) + "\n"


FINE_BENCH = "fine"


def fine_records(folder, corners):
    """{corner: (gains, bandwidths, noise)} over the 31 settings, from each corner's run log."""
    records = {}
    for corner in corners:
        names = [name for setting in fine.SETTINGS for name in fine.names(setting)]
        values = read_values(Path(folder) / corner / "run.log", names)
        records[corner] = tuple([values[fine.names(setting)[index]] for setting in fine.SETTINGS] for index in range(3))
    return records


def fine_table(config_path, build, root=Path(".")):
    """Gain, step, bandwidth and noise of every setting at tt, with the worst step and the least
    bandwidth over the corners."""
    config = load_config(root / config_path, root)
    folder = Path(build) / "signoff" / config["name"] / "spec" / FINE_BENCH
    report = Path(build) / "signoff" / config["name"] / "report.json"
    if not report.is_file():
        raise MeasureError(f"{report}: no such file, so the fine table has no whole run")
    corners = [corner["name"] for corner in config["corner"]]
    typical = corners[0]
    records = fine_records(folder, corners)
    text = [f"Generated by `{COMMAND}` (curves/datasheet_table.py) from the fine bench of "
            f"`signoff run {config_path}` ({read_report(report).get('verdict')}), "
            f"{netlist_source(config)}, 1 MHz. A step is the gain from the setting below.", ""]
    heading = ["Setting", "G, F", f"Gain at {typical}", f"Step at {typical}", "Worst step error", f"Noise at {typical}",
               "Worst noise", f"-3 dB at {typical}", "Least -3 dB"]
    text.append("| " + " | ".join(heading) + " |")
    text.append("|" + "---|" * len(heading))
    for setting in fine.SETTINGS:
        gain_code, fine_code = min(setting // 6, 5), setting - 6 * min(setting // 6, 5)
        gains, bandwidths, noise = records[typical]
        cells = [f"{setting} dB", f"{gain_code}, {fine_code}", f"{gains[setting]:.2f} dB"]
        if setting:
            errors = {corner: abs(records[corner][0][setting] - records[corner][0][setting - 1] - 1.0) for corner in corners}
            worst_corner = max(errors, key=errors.get)
            carry = " (carry)" if setting - 1 in fine.CARRIES else ""
            cells += [f"{gains[setting] - gains[setting - 1]:.3f} dB{carry}", f"{errors[worst_corner]:.3f} dB ({worst_corner})"]
        else:
            cells += ["", ""]
        noisiest = max(corners, key=lambda corner: records[corner][2][setting])
        narrowest = min(corners, key=lambda corner: records[corner][1][setting])
        cells += [f"{noise[setting]:.2f} nV/rtHz", f"{records[noisiest][2][setting]:.2f} nV/rtHz ({noisiest})",
                  f"{bandwidths[setting]:.1f} MHz", f"{records[narrowest][1][setting]:.1f} MHz ({narrowest})"]
        text.append("| " + " | ".join(cells) + " |")
    return "\n".join(text) + "\n"


MARKS = {
    "table": ("<!-- the table below is typed out by make datasheet-table -->", "<!-- end of the typed-out table -->"),
    "summary": ("<!-- the summary below is typed out by make datasheet-table -->", "<!-- end of the typed-out summary -->"),
    "noise": ("<!-- the noise table below is typed out by make datasheet-table -->", "<!-- end of the typed-out noise table -->"),
    "model": ("<!-- the model table below is typed out by make datasheet-table -->", "<!-- end of the typed-out model table -->"),
    "fine": ("<!-- the fine table below is typed out by make datasheet-table -->", "<!-- end of the typed-out fine table -->"),
    "dcoc": ("<!-- the offset-loop table below is typed out by make datasheet-table -->", "<!-- end of the typed-out offset-loop table -->"),
}
BEGIN_MARK, END_MARK = MARKS["table"]


def splice(document, table, kind="table"):
    """The document with the text between its two marks of one kind replaced by the table."""
    begin, end = MARKS[kind]
    if document.count(begin) != 1 or document.count(end) != 1:
        raise MeasureError(f"the document must hold each {kind} mark exactly once")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    if end in head:
        raise MeasureError(f"the {kind} end mark stands before its begin mark")
    return f"{head}{begin}\n{table}{end}{tail}"


def marks_in(document):
    """The kinds of table whose begin mark the document holds."""
    kinds = [kind for kind, (begin, _) in MARKS.items() if begin in document]
    if not kinds:
        raise MeasureError("the document holds no table mark")
    return kinds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", help="configuration, once each (default: both of signoff/)")
    parser.add_argument("--build", default="build", help="the build folder that holds signoff/NAME/spec/values.csv")
    parser.add_argument("-o", "--output", help="file to write; standard output without it")
    parser.add_argument("--splice", action="append", help="a document whose marks the tables go between, once each")
    args = parser.parse_args(argv)
    configs = args.config or CONFIGS
    makers = {"table": lambda: build_table(configs, args.build),
              "summary": lambda: summary_table(configs, args.build),
              "noise": lambda: noise_table(configs[0], args.build),
              "model": lambda: model_table(configs[0], args.build),
              "fine": lambda: fine_table(configs[0], args.build),
              "dcoc": lambda: dcoc_table(configs[0], args.build)}
    if args.splice:
        for name in args.splice:
            path = Path(name)
            try:
                document = path.read_text()
            except OSError as error:
                raise MeasureError(f"{path}: {error}") from error
            for kind in marks_in(document):
                document = splice(document, makers[kind](), kind)
            path.write_text(document)
        return
    table = makers["table"]()
    if args.output:
        Path(args.output).write_text(table)
    else:
        sys.stdout.write(table)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet table: {error}")
