"""Results table of the README or the datasheet from the report of one `signoff run`.

Run as `python3 tools/results_table.py build/signoff/gyrstrip README.md` or
`... doc/datasheet.rst`. The table between the markers is replaced; the rest
is kept. The datasheet's table says where each figure comes from.
"""

import csv
import json
import os
import sys
import tomllib

MARKERS = {"md": ("<!-- results begin -->", "<!-- results end -->"),
           "rst": (".. results begin", ".. results end")}
BEGIN, END = MARKERS["md"]
CORNERS = ("tt", "ss_cold", "ff_hot")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "gyrstrip.limits.toml")
PROJECT = os.path.join(ROOT, "signoff", "gyrstrip.toml")

# Where the figures of a bench come from. Every transistor bench simulates
# the core extracted from its layout and the other blocks from their schematics.
SOURCES = {
    "model": "model, fitted to the blocks, against the transistor channel",
    "model_noise": "model against the transistor channel",
}
TRANSISTORS = "transistors, core extracted"


class ReportError(Exception):
    pass


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def number(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def spread(values):
    low, high = min(values), max(values)
    if number(low) == number(high):
        return number(low)
    return f"{number(low)} to {number(high)}"


def read_values(folder):
    """Values of each row by corner, and the netlists they were simulated on."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    values, netlists = {}, {}
    for number, record in enumerate(records, start=2):
        try:
            corner = record["where"].split()[0]
            value = float(record["value"])
            name = record["row"]
            netlist = record["netlist"]
        except (KeyError, IndexError, ValueError, AttributeError) as error:
            raise ReportError(f"{path} line {number}: {error}") from error
        values.setdefault(name, {}).setdefault(corner, []).append(value)
        netlists.setdefault(name, set()).add(netlist)
    if not values:
        raise ReportError(f"{path} holds no values")
    return values, netlists


def read_statuses(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read the spec items of {path}: {error}") from error
    return {item["name"]: item["status"] for item in items}


def source(row):
    if row["name"] == "loop_separation":
        return "model, fitted to the blocks"
    return SOURCES.get(row["figure"].split(".")[0], TRANSISTORS)


def rows_of(limits_path, project_path):
    rows = []
    for path in (limits_path, project_path):
        if path is None:
            continue
        with open(path, "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    return rows


def table(folder, limits_path=LIMITS, project_path=None, style="md"):
    rows = rows_of(limits_path, project_path)
    values, netlists = read_values(folder)
    statuses = read_statuses(folder)
    if style == "rst":
        lines = [".. list-table::", "   :header-rows: 1", "",
                 "   * - row", "     - limit", "     - tt", "     - ss_cold", "     - ff_hot", "     - source",
                 "     - status"]
    else:
        lines = ["| row | limit | tt | ss_cold | ff_hot | netlist | status |",
                 "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        label = f"{name} (stretch)" if row.get("stretch") else name
        by_corner = values.get(name, {})
        cells = [spread(by_corner[corner]) if corner in by_corner else "n/a" for corner in CORNERS]
        if not by_corner:
            cells = ["not measured"] * len(CORNERS)
        netlist = ", ".join(sorted(netlists.get(name, {"none"})))
        status = statuses.get(name)
        if status is None and row.get("stretch"):
            status = "stretch, gates nothing"
        if status is None:
            raise ReportError(f"the report has no verdict on row {name}")
        if style == "rst":
            fields = [label, limit_text(row), *cells, source(row), status]
            lines.append(f"   * - {fields[0]}")
            lines.extend(f"     - {field}" for field in fields[1:])
        else:
            lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | {netlist} | {status} |")
    return "\n".join(lines)


def replace_between(text, body, style="md"):
    begin, end = MARKERS[style]
    if begin not in text or end not in text:
        raise ReportError("the document lacks the results markers")
    head, rest = text.split(begin, 1)
    _old, tail = rest.split(end, 1)
    spacer = "\n\n" if style == "rst" else "\n"
    return f"{head}{begin}{spacer}{body}{spacer}{end}{tail}"


def main(arguments):
    if len(arguments) != 2:
        print("usage: results_table.py SIGNOFF_FOLDER DOCUMENT", file=sys.stderr)
        return 2
    folder, document = arguments
    style = "rst" if document.endswith(".rst") else "md"
    try:
        body = table(folder, LIMITS, PROJECT, style)
        with open(document) as handle:
            text = handle.read()
        text = replace_between(text, body, style)
    except (ReportError, OSError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    with open(document, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
