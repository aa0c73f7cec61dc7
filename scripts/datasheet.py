#!/usr/bin/env python3
"""The datasheet's table of rows, from a sign-off run (make datasheet).

Reads the rows and limits of signoff/vetref.toml (with its locked limits) and signoff/vr_core.toml,
and the figures of a finished `signoff run` of each (build/signoff/NAME/spec/values.csv and
report.json), and writes the table between the markers in doc/datasheet.md: each row with its limit,
its worst figure at each corner, what the figure comes from, and whether it is met. A row with no
figure in the run is written as not measured.
"""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold_lv", "ff_cold_hv")
BEGIN = "<!-- rows: written by scripts/datasheet.py (make datasheet); do not edit by hand -->"
END = "<!-- end of rows -->"
# Other tables spliced in from files: (begin marker, end marker, option)
TABLES = [
    ("<!-- area: written from make area -->", "<!-- end of area -->", "area",
     "From `make area` (scripts/area.py): device area summed from the block netlists in ip/ (schematic)."),
    ("<!-- branches: written from make plots -->", "<!-- end of branches -->", "branches", ""),
]

# What each bench's figure comes from. The whole-IP benches simulate the drawn core's extracted
# netlist and the other blocks' schematics.
SOURCE = {
    "model": "model, against the whole IP with the extracted core",
    "logic": "logic: Icarus, RTL and synthesised netlist",
    "flow": "logic: OpenROAD, routed",
    "tc_card": "characterisation: extracted core, kit resistors with each kit reading's body TC",
    "gradient": "schematic of vr_core at its drawn positions, other blocks' schematics",
    "noise": "extracted core, .noise estimate",
    "core": "extracted core alone",
}
WHOLE_IP = "whole IP, extracted core"


class DatasheetError(Exception):
    """A run or a configuration that can't be read."""


def load_rows(config_paths):
    """[[spec]] rows of the configurations and the files they include, in order."""
    rows = []
    for path in config_paths:
        path = pathlib.Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"can't read {path}: {error}") from None
        included = data.get("include")
        if included:
            rows += load_rows([ROOT / included])
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
            rows.append(row)
    return rows


def read_values(path):
    """{row: [(where, value)]} from a values.csv; a garbled file fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"no figures at {path}: run signoff first")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table (columns {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unparsed value {line['value']!r} of {line['row']}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def corner_of(where):
    """Corner name of a where-field: 'ss_cold cload=100p' -> 'ss_cold', 'tt sample 3' -> 'tt'."""
    match = re.match(r"([A-Za-z0-9_]+)", where)
    if not match:
        raise DatasheetError(f"unparsed where {where!r}")
    return match.group(1)


def worst(row, entries):
    """Worst figure at each corner: the largest against a max, the smallest against a min."""
    if "max" in row and "min" in row:
        raise DatasheetError(f"row {row['name']}: both limits; the table has one worst")
    pick = min if "min" in row else max
    by_corner = {}
    for where, value in entries:
        corner = corner_of(where)
        by_corner[corner] = value if corner not in by_corner else pick(by_corner[corner], value)
    return by_corner


def verdict(row, by_corner):
    if not by_corner:
        return "not measured"
    if "max" not in row and "min" not in row:
        return "printed"
    values = list(by_corner.values())
    met = all((("max" not in row) or v <= row["max"]) and (("min" not in row) or v >= row["min"]) for v in values)
    word = "met" if met else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return "printed"


def source_of(row):
    bench = row["figure"].split(".")[0]
    if row["figure"].endswith("area_um2"):
        return "drawn core, LVS"
    return SOURCE.get(bench, WHOLE_IP)


def number(value):
    """Four significant figures; areas and other large figures in whole units."""
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def table(rows, values, figures):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | samples | comes from | state |",
             "|" + "---|" * (len(CORNERS) + 5)]
    for row in rows:
        entries = values.get(row["name"], [])
        if not entries and row["figure"] in figures:
            entries = [("tt", figures[row["figure"]])]
        by_corner = worst(row, entries)
        cells = [number(by_corner[c]) if c in by_corner else "-" for c in CORNERS]
        samples = f"{row['samples']} ({row.get('statistic', 'each')})" if "samples" in row else ""
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines.append(f"| {row['name']}: {about} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {samples} | {source_of(row)} | {verdict(row, by_corner)} |")
    return "\n".join(lines)


def splice(document, rows_table, run_line, begin=BEGIN, end=END):
    """The document with the text between the markers replaced."""
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise DatasheetError(f"doc/datasheet.md must hold each of {begin} and {end} once, in order")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    lead = f"{run_line}\n\n" if run_line else ""
    return f"{head}{begin}\n{lead}{rows_table}\n{end}{tail}"


def table_file(path, what):
    """A markdown table from a file, with the line above it that names its run; an empty one fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"no {what} table at {path}")
    text = path.read_text().strip()
    if "|---" not in text:
        raise DatasheetError(f"{path}: no table")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--run", required=True, help="words naming the run, written above the table")
    parser.add_argument("--area", default=str(ROOT / "build" / "area.md"), help="make area's table")
    parser.add_argument("--branches", default=str(ROOT / "build" / "plots" / "branches.md"),
                        help="make plots' table of supply current by branch")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    try:
        rows = load_rows([ROOT / "signoff" / "vetref.toml"])
        core_rows = load_rows([ROOT / "signoff" / "vr_core.toml"])
        values = read_values(build / "vetref" / "spec" / "values.csv")
        core_values = read_values(build / "vr_core" / "spec" / "values.csv")
        report = json.loads((build / "vr_core" / "report.json").read_text())
        figures = report.get("figures", {})
        if "vr_core.area_um2" not in figures:
            raise DatasheetError("the vr_core report holds no vr_core.area_um2")
        area_row = {"name": "vr_core_area", "figure": "vr_core.area_um2", "unit": "um2",
                    "about": "Drawn core's area (LVS)"}
        text = table(rows, values, {}) + "\n" + "\n".join(
            table(core_rows + [area_row], core_values, figures).split("\n")[2:])
        document = splice(pathlib.Path(args.doc).read_text(), text, args.run)
        for begin, end, option, line in TABLES:
            document = splice(document, table_file(getattr(args, option), option), line, begin, end)
        pathlib.Path(args.doc).write_text(document)
    except (DatasheetError, OSError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(rows) + len(core_rows) + 1} rows written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
