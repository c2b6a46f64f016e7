"""Results table of a sign-off run, per corner, from the tool's spec/values.csv and report.json."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
STRETCH = re.compile(r"^stretch row (\S+), (met|missed)\b")


def load(run_folder):
    folder = Path(run_folder)
    values = folder / "spec" / "values.csv"
    report = folder / "report.json"
    for path in (values, report):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
    rows = {}
    with values.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{values}: not a values table")
        for record in reader:
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError as error:
                raise ValueError(f"{values}: row {record['row']}: {record['value']!r} is no number") from error
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "values": {}})
            entry["values"].setdefault(corner, []).append(value)
    spec = json.loads(report.read_text())["checks"]["spec"]
    status = {item["name"]: item["status"] for item in spec["items"]}

    # stretch rows gate nothing, so the tool gives them a note instead of an item
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            status[match.group(1)] = f"stretch, {match.group(2)}"
    return rows, status


def _cell(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def table(rows, status, order):
    lines = ["| Row | Unit | tt | slow | fast | Status |", "|---|---|---|---|---|---|"]
    for name in order:
        entry = rows.get(name, {"unit": "", "values": {}})
        cells = [_cell(entry["values"].get(corner, [])) for corner in CORNERS]
        lines.append(f"| {name} | {entry['unit']} | " + " | ".join(cells) + f" | {status.get(name, 'not run')} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shaper.results")
    parser.add_argument("run", help="the run folder, e.g. build/signoff/shaper")
    arguments = parser.parse_args(argv)
    try:
        rows, status = load(arguments.run)
    except (ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    order = list(status) + [name for name in rows if name not in status]
    print(table(rows, status, order))
    return 0


if __name__ == "__main__":
    sys.exit(main())
