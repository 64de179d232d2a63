"""The datasheet's table of every row at every corner, typed out of the runs' spec/values.csv."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from measure.records import MeasureError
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


BEGIN_MARK = "<!-- the table below is typed out by make datasheet-table -->"
END_MARK = "<!-- end of the typed-out table -->"


def splice(document, table):
    """The document with the text between its two table marks replaced by the table."""
    if document.count(BEGIN_MARK) != 1 or document.count(END_MARK) != 1:
        raise MeasureError("the document must hold each table mark exactly once")
    head, rest = document.split(BEGIN_MARK)
    _, tail = rest.split(END_MARK)
    if END_MARK in head:
        raise MeasureError("the end mark stands before the begin mark")
    return f"{head}{BEGIN_MARK}\n{table}{END_MARK}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", help="configuration, once each (default: both of signoff/)")
    parser.add_argument("--build", default="build", help="the build folder that holds signoff/NAME/spec/values.csv")
    parser.add_argument("-o", "--output", help="file to write; standard output without it")
    parser.add_argument("--splice", help="a document whose table marks the table goes between")
    args = parser.parse_args(argv)
    table = build_table(args.config or CONFIGS, args.build)
    if args.splice:
        path = Path(args.splice)
        try:
            document = path.read_text()
        except OSError as error:
            raise MeasureError(f"{path}: {error}") from error
        path.write_text(splice(document, table))
    elif args.output:
        Path(args.output).write_text(table)
    else:
        sys.stdout.write(table)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet table: {error}")
