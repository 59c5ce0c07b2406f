#!/usr/bin/env python3
# ============================================================================
# datasheet_table.py   characteristics table from signoff's run folders
# ============================================================================
"""Writes the datasheet's table of rows between its two marker lines, from
the values.csv and table.md that `signoff run` leaves for each configuration.
The status column is signoff's own."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- rows: written by doc/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of rows -->"

# benches whose filter transconductors run from the extracted core
EXTRACTED_CORE = {"trimmed", "whole", "model"}
SOURCES = {"logic": "RTL", "flow": "routed block"}
TYPICAL = ("tt", "tt temp=27")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows and their figures
# ----------------------------------------------------------------------------
def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    include = data.get("include")
    if include:
        rows = rows_of(include) + rows
    return rows


def read_values(spec):
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing: run signoff first")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, ValueError):
                raise TableError(f"{path}: unreadable line {line}") from None
    return values


def read_status(spec):
    path = Path(spec) / "table.md"
    if not path.is_file():
        raise TableError(f"{path} is missing: run signoff first")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]
    return status


def source(row, core):
    bench = row["figure"].split(".")[0]
    if core:
        return "extracted"
    if row["name"] == "model_hd3_stretch":
        return "model"
    if row["name"] == "model_agreement":
        return "model and extracted core"
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted core" if bench in EXTRACTED_CORE else "schematic"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def worst(row, values):
    """The typical figure: of several at tt, the one nearest its limit."""
    if row.get("min") is None:
        return max(values)
    if row.get("max") is None:
        return min(values)
    return values[0]


def figure(value):
    return f"{value:.4g}"


def table(configurations):
    lines = ["| Row | Condition | Limit | Min | Typical | Max | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config, spec, core in configurations:
        values = read_values(spec)
        status = read_status(spec)
        for row in rows_of(config):
            found = values.get(row["name"])
            if not found:
                raise TableError(f"{spec}: no value of row {row['name']}")
            numbers = [value for _, value in found]
            typical = [value for where, value in found if where in TYPICAL]
            if row["about"] not in status:
                raise TableError(f"{spec}/table.md has no status of {row['name']}")
            lines.append("| " + " | ".join([
                row["name"], row["about"], limit(row), figure(min(numbers)),
                figure(worst(row, typical)) if typical else "", figure(max(numbers)),
                row.get("unit", ""), source(row, core), status[row["about"]]]) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter-spec", default="build/signoff/claritytune/spec")
    parser.add_argument("--core-spec", default="build/signoff/claritytune_core/spec")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    try:
        text = table([("signoff/claritytune.toml", args.filter_spec, False),
                      ("signoff/claritytune_core.toml", args.core_spec, True)])
        path = Path(args.datasheet)
        document = path.read_text()
        pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
        if not pattern.search(document):
            raise TableError(f"{path} has no marker lines for the table")
        path.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", document))
    except (TableError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_table: wrote {text.count(chr(10)) - 1} rows into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
