"""Results table from a sign-off run"""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
MODEL_ROWS = {"model_phase_error", "model_amplitude_error", "p1db", "null_depth"}
LOGIC_ROWS = {"logic_bench", "logic_reset", "flow_violations", "flow_slack_slow", "flow_slack_fast"}
BEGIN = "results table: begin"
END = "results table: end"


def read_limits(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    limits = {}
    for row in data.get("spec", []):
        limits[row["name"]] = row
    if not limits:
        raise ValueError(f"{path} holds no [[spec]] row")
    return limits


def read_values(path):
    """Values of every row, grouped by row name, in the order printed"""
    text = pathlib.Path(path).read_text()
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise ValueError(f"{path} does not begin with the header of a values table")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise ValueError(f"{path}:{number} has {len(fields)} fields, not 5")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number} holds '{value}', not a number") from None
        if number_value != number_value:
            raise ValueError(f"{path}:{number} holds nan")
        values.setdefault(row, []).append((where, value, unit, netlist))
    if not values:
        raise ValueError(f"{path} holds no value")
    return values


def corner_of(where):
    """Corner of a value's place, such as tt or tt with a sample"""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or re.match(rf"^{corner}\b[^_]", where):
            return corner
    return None


def cell(entries):
    """One table cell: a single value, or the range of several samples"""
    if not entries:
        return ""
    unit = entries[0][2]
    numbers = sorted(float(value) for _, value, _, _ in entries)
    if len(entries) == 1:
        text = entries[0][1]
    else:
        text = f"{numbers[0]:g} to {numbers[-1]:g}"
    return f"{text} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"{row['min']:g} {unit} or more"
    elif "max" in row:
        text = f"{row['max']:g} {unit} or less"
    else:
        raise ValueError(f"row {row['name']} has no limit")
    return " ".join(text.split())


def source_of(name, entries):
    """Where a row's figures come from

    The element's blocks are schematics and its slices are extracted, which
    the values table writes as schematic or layout.
    """
    if name in MODEL_ROWS:
        return "model"
    if name in LOGIC_ROWS:
        return "logic"
    if name == "model_agreement":
        return "model and transistors"
    if name == "noise_figure":
        return "estimate from .noise and a transistor gain run"
    netlists = {netlist for _, _, _, netlist in entries}
    if netlists <= {"schematic", "layout"}:
        return "transistors, extracted slices"
    raise ValueError(f"row {name} comes from {', '.join(sorted(netlists))}, which the table cannot name")


def trim_codes(run):
    """Trim code that the search kept at each corner, from the match bench"""
    codes = {}
    for corner in CORNERS:
        log = pathlib.Path(run) / "spec" / "match" / corner / "command.log"
        if not log.is_file():
            raise ValueError(f"no match log at {log}")
        found = re.findall(r"^trim_code = (\d+)\s*$", log.read_text(), re.M)
        if len(found) != 1:
            raise ValueError(f"{log} prints {len(found)} trim codes, not one")
        codes[corner] = found[0]
    return codes


def table_rows(limits, values, codes):
    """Rows of the table: name, limit, one cell per corner, source"""
    rows = []
    for name, limit in limits.items():
        entries = values.get(name, [])
        if not entries:
            raise ValueError(f"row {name} has no value in the run")
        by_corner = {corner: [] for corner in CORNERS}
        for entry in entries:
            corner = corner_of(entry[0])
            if corner is None:
                raise ValueError(f"row {name} has a value at '{entry[0]}', which is no corner")
            by_corner[corner].append(entry)
        label = name + (" (stretch)" if limit.get("stretch") else "")
        rows.append([label, limit_text(limit)] + [cell(by_corner[c]) for c in CORNERS]
                    + [source_of(name, entries)])
    rows.append(["trim code kept by the search", "codes 1 to 6 wanted"] + [codes[c] for c in CORNERS]
                + ["transistors, extracted slices"])
    return rows


def markdown(rows, run_name):
    lines = [f"Figures of {run_name}.", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def restructured(rows, run_name):
    lines = [f"Figures of {run_name}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [["Row", "Limit"] + CORNERS + ["From"]] + rows:
        lines.append(f"   * - {row[0]}")
        for entry in row[1:]:
            lines.append(f"     - {entry}" if entry else "     -")
    return "\n".join(lines)


def replace_between(text, block, begin, end, where):
    pattern = re.compile(rf"(^[^\n]*{re.escape(begin)}[^\n]*\n)(.*?)(^[^\n]*{re.escape(end)}[^\n]*$)", re.M | re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{where} holds {len(found)} results blocks, not one")
    return pattern.sub(lambda match: match.group(1) + "\n" + block + "\n\n" + match.group(3), text)


def main(arguments):
    parser = argparse.ArgumentParser(description="results table from a sign-off run folder")
    parser.add_argument("run", help="run folder of signoff run signoff/beam.toml")
    parser.add_argument("name", help="name of the run, as the documents give it")
    parser.add_argument("--limits", default="signoff/beam.limits.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    options = parser.parse_args(arguments)
    try:
        limits = read_limits(options.limits)
        values = read_values(pathlib.Path(options.run) / "spec" / "values.csv")
        rows = table_rows(limits, values, trim_codes(options.run))
        for path, block in ((options.readme, markdown(rows, options.name)),
                            (options.datasheet, restructured(rows, options.name))):
            target = pathlib.Path(path)
            target.write_text(replace_between(target.read_text(), block, BEGIN, END, path))
            print(f"results_table: {len(rows)} rows written to {path}")
    except (OSError, ValueError, KeyError) as problem:
        print(f"results_table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
