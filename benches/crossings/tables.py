"""Tables of doc/crossings.rst from what `signoff sim` printed in each crossing's log."""

import os
import re
import sys
import tomllib

BEGIN = ".. tables begin"
END = ".. tables end"
GRID_BEGIN = ".. grid begin"
GRID_END = ".. grid end"

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CONFIGURATION = os.path.join(HERE, "crossings.toml")
GRID = os.path.join(HERE, "pulse_grid.toml")

# Rows of the pulse grid, the hit on every channel first
GRID_ROWS = ("peaking_time", "peaking_time_lone_hit", "charge_gain", "charge_gain_lone_hit")

BENCHES = {
    "loop": ("Preamplifier and compensation loops (bench loop)", "gyr_preamp and gyr_comp"),
    "fast_loop": ("Compensation fast-path loop (bench fast_loop)", "gyr_comp"),
    "pulse": ("Pulse gain and peaking time (bench pulse)", "gyr_preamp, gyr_shaper and gyr_buffer"),
    "shaper_loop": ("Shaper amplifier loop (bench shaper_loop)", "gyr_shaper"),
    "power": ("Supply currents at rest (bench power)", "gyr_bias and the whole channel"),
}

# The power row gates at tt alone, so its table gives the value without a verdict.
REFERENCE_ONLY = {"power"}

ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: (\S+) (.*?) \((.*?)\) at (\S+)(.*)$")
RUN = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class LogError(Exception):
    pass


def read_log(path):
    """Rows, with verdict, worst value, unit, limit and range, and the runs' figures."""
    rows, runs = {}, []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        row = ROW.match(line)
        if row:
            name, verdict, worst, unit, limit, _corner, rest = row.groups()
            spread = re.search(r"values from (\S+) to ([^,\s]+)", rest)
            rows[name] = {
                "verdict": verdict,
                "worst": float(worst),
                "unit": unit,
                "limit": limit,
                "low": float(spread.group(1)) if spread else float(worst),
                "high": float(spread.group(2)) if spread else float(worst),
            }
            continue
        run = RUN.match(line)
        if run and "=" in run.group(4):
            figures = {}
            for pair in run.group(4).split(", "):
                key, _, value = pair.partition("=")
                figures[key] = float(value)
            runs.append({"at": run.group(3).strip(), "figures": figures})
    if not rows:
        tail = lines[-1] if lines else "empty log"
        raise LogError(f"{os.path.basename(path)}: no row was judged ({tail})")
    return rows, runs


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def span(row):
    if row["low"] == row["high"]:
        return number(row["low"])
    return f"{number(row['low'])} to {number(row['high'])}"


def grid(header, body):
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    text.append(rule)
    return text


def crossings(path=CONFIGURATION):
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def read_logs(folder, bench, corners):
    """Each corner's rows and runs from BENCH.CORNER.log (None where it gave none), the row
    names in order of appearance with their limits, and the corners without figures."""
    names, limits, body, failures = [], {}, [], []
    for corner in corners:
        path = os.path.join(folder, f"{bench}.{corner}.log")
        try:
            rows, runs = read_log(path)
        except (OSError, LogError) as error:
            failures.append(f"{corner}: {error}")
            body.append((corner, None, None))
            continue
        for name, row in rows.items():
            if name not in names:
                names.append(name)
            limits[name] = f"{row['limit']} {row['unit']}"
        body.append((corner, rows, runs))
    return body, names, limits, failures


def bench_table(folder, bench):
    title, blocks = BENCHES[bench]
    lines = [title, "~" * len(title), "", f"Stands for {blocks}.", ""]
    body, names, limits, failures = read_logs(folder, bench, crossings())
    extra = ["vdd_pre_ua", "vdd_ua"] if bench == "power" else []
    if bench in REFERENCE_ONLY:
        header = ["crossing"] + [f"{name} ({limits[name]} at tt only)" for name in names] + extra
    else:
        header = ["crossing"] + [f"{name} ({limits[name]})" for name in names] + extra
    table = []
    for crossing, rows, runs in body:
        if rows is None:
            table.append([crossing] + ["no result"] * (len(header) - 1))
            continue
        line = [crossing]
        for name in names:
            row = rows.get(name)
            if row is None:
                line.append("no result")
            elif bench in REFERENCE_ONLY:
                line.append(span(row))
            else:
                line.append(f"{span(row)} {row['verdict']}")
        for key in extra:
            line.append(number(runs[-1]["figures"][key]) if runs and key in runs[-1]["figures"] else "no result")
        table.append(line)
    lines += grid(header, table)
    for failure in failures:
        lines += ["", f"No figures came from {failure}."]
    lines += ["", "Command::", "",
              f"    signoff sim -j 1 --out build/crossings/{bench}/CROSSING "
              f"benches/crossings/crossings.toml {bench} --corner CROSSING", ""]
    return lines, failures


def tables(folder):
    lines, failures = [], []
    for bench in BENCHES:
        section, missing = bench_table(folder, bench)
        lines += section
        failures += missing
    return lines, failures


def all_corners(path=GRID):
    """The corners of a configuration, those of its included files first, as their TOML tables."""
    with open(path, "rb") as handle:
        configuration = tomllib.load(handle)
    corners = []
    if "include" in configuration:
        corners += all_corners(os.path.join(ROOT, configuration["include"]))
    return corners + configuration.get("corner", [])


def grid_table(folder, corners):
    """Gain and peaking time at every corner of the grid, from pulse.CORNER.log."""
    body, _names, limits, failures = read_logs(folder, "pulse", [corner["name"] for corner in corners])
    table = []
    for corner, (_name, rows, _runs) in zip(corners, body):
        line = [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                corner.get("res", "typical")]
        for row_name in GRID_ROWS:
            row = rows.get(row_name) if rows else None
            line.append(f"{span(row)} {row['verdict']}" if row else "no result")
        table.append(line)
    header = ["corner", "process", "supply", "temp", "passives"]
    header += [f"{row} ({limits[row]})" if row in limits else row for row in GRID_ROWS]
    lines = grid(header, table)
    for failure in failures:
        lines += ["", f"No figures came from {failure}."]
    lines += ["", "Command, for each corner::", "",
              "    signoff sim -j 1 --out build/pulse_grid/pulse/CORNER "
              "benches/crossings/pulse_grid.toml pulse --corner CORNER", ""]
    return lines, failures


def replace_block(document, lines, begin=BEGIN, end_marker=END):
    text = document.splitlines()
    try:
        start, end = text.index(begin), text.index(end_marker)
    except ValueError as error:
        raise LogError("the document lacks the table markers") from error
    if end < start:
        raise LogError("the table markers are out of order")
    return "\n".join(text[:start + 1] + [""] + lines + text[end:]) + "\n"


def main(arguments):
    if arguments == ["--grid-corners"]:
        print(" ".join(corner["name"] for corner in all_corners()))
        return 0
    pulse_grid = arguments[:1] == ["--grid"]
    if pulse_grid:
        arguments = arguments[1:]
    if len(arguments) != 2:
        print("usage: tables.py [--grid] LOGS DOCUMENT", file=sys.stderr)
        return 2
    folder, path = arguments
    try:
        if pulse_grid:
            lines, failures = grid_table(folder, all_corners())
            markers = (GRID_BEGIN, GRID_END)
        else:
            lines, failures = tables(folder)
            markers = (BEGIN, END)
        with open(path) as handle:
            document = replace_block(handle.read(), lines, *markers)
    except (OSError, LogError) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    with open(path, "w") as handle:
        handle.write(document)
    for failure in failures:
        print(f"tables.py: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
